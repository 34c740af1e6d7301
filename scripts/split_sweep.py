"""Load step and OTA gain at tt for several splits a of the hm_ota, at equal current.

Each split is a copy of the project under build/split/ with hm_ota's split units regated: a unit
`xmn_splitN NFB NREF ...` is gated from NREF (share a); written `NFB NFB` it becomes a diode (share
1 - a). The netlists so written are build outputs and are not committed.
"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from datetime import date

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.post import printed_value  # noqa: E402
from measure.waveforms import MeasureError  # noqa: E402

CONFIG = "signoff/kanso_rail.toml"
COPIED = ["netlist", "benches", "measure", "signoff"]
# built files that signoff/kanso_rail.toml loads ([spice] osdi), copied as they are
BUILT = ["build/model/kanso_rail.osdi"]
SPLIT_LINE = re.compile(r"^(xmn_split\d+) NFB (NREF|NFB) ")


def split_units(text):
    return [line for line in text.splitlines() if SPLIT_LINE.match(line)]


def regate(text, gated):
    """hm_ota text with the first `gated` split units on NREF and the rest as diodes."""
    out, seen = [], 0
    for line in text.splitlines():
        match = SPLIT_LINE.match(line)
        if match:
            gate = "NREF" if seen < gated else "NFB"
            line = f"{match.group(1)} NFB {gate} " + line[match.end():]
            seen += 1
        out.append(line)
    return "\n".join(out) + "\n"


def row_value(folder, row, count):
    """The worst (largest) of a row's values, which must number `count`, one for each run."""
    path = os.path.join(folder, "build/signoff/kanso_rail.sim.step/spec/values.csv")
    try:
        with open(path) as handle:
            values = [r for r in csv.DictReader(handle) if r["row"] == row]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(values) != count:
        raise MeasureError(f"{path}: {len(values)} values of {row}, expected {count}")
    return max(float(r["value"]) for r in values)


def copy_with_ota(folder, ota_text):
    """A fresh copy of the sources and the compiled model in `folder`, with hm_ota's netlist
    replaced by `ota_text` and the core's schematic (every subcircuit in one file) made from it."""
    copy_with_netlists(folder, {"netlist/hm_ota.spice": ota_text})


def copy_with_netlists(folder, texts):
    """A fresh copy of the sources and the compiled model in `folder`, with `texts` ({path: text})
    written over its netlists and the core's schematic (every subcircuit in one file) made from them."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    for name in COPIED:
        shutil.copytree(os.path.join(ROOT, name), os.path.join(folder, name))
    for name in BUILT:
        if not os.path.isfile(os.path.join(ROOT, name)):
            raise SystemExit(f"{name} is missing: make model")
        os.makedirs(os.path.dirname(os.path.join(folder, name)), exist_ok=True)
        shutil.copy(os.path.join(ROOT, name), os.path.join(folder, name))
    for path, text in texts.items():
        with open(os.path.join(folder, path), "w") as handle:
            handle.write(text)
    shutil.copy(os.path.join(ROOT, "Makefile"), folder)
    subprocess.run(["make", "-s", "lvs-netlist"], cwd=folder, check=True)


def run(folder, bench):
    # exit 1 is a missed row (ota_gain misses at every split); the figures are checked where read
    # --schematic: the drawn core's layout holds the chosen split only, so each split is simulated
    # from its netlists
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--schematic"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise MeasureError(f"signoff sim {bench} in {folder} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    with open(os.path.join(ROOT, "netlist/hm_ota.spice")) as handle:
        original = handle.read()
    units = split_units(original)
    total = len(units) + sum(1 for line in original.splitlines() if line.startswith("xmn_diode"))
    chosen = sum(1 for line in units if " NREF " in line)
    if not units or total < 2:
        raise SystemExit("hm_ota has no split units to regate")

    rows = []
    for gated in range(len(units) + 1):
        share = gated / total
        folder = os.path.join(ROOT, "build", "split", f"a_{share:.2f}")
        copy_with_ota(folder, regate(original, gated))
        run(folder, "step")
        run(folder, "ota")
        log = os.path.join(folder, "build/signoff/kanso_rail.sim.ota/spec/ota/tt/run.log")
        rows.append((share, gated == chosen, row_value(folder, "undershoot", 2),
                     row_value(folder, "overshoot", 2), printed_value(log, "gain_min_db"),
                     printed_value(log, "i_pulldown_ua"), printed_value(log, "i_ota_ua")))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "uncommitted"
    with open(os.path.join(ROOT, args.out), "w") as handle:
        handle.write("# The split a at equal current\n\n")
        handle.write("Written by `make split-sweep` (scripts/split_sweep.py): the step bench (20 uA to 2 mA "
                     "and back, 1 us edges, 300 pF; the worse of 1.5 V and 1.8 V) and the ota bench (1.8 V) at tt, "
                     "27 C, on the schematic, for each split of hm_ota's FB-side load at equal current. "
                     f"Run on {date.today()}, commit {commit}.\n\n")
        handle.write("| a | undershoot (mV) | overshoot (mV) | OTA gain, lowest for OUT 0.15 V to VIN - 0.45 V (dB) "
                     "| OTA pull-down, FB 100 mV low (uA) | OTA current (uA) |\n|---|---|---|---|---|---|\n")
        for share, is_chosen, under, over, gain, pulldown, current in rows:
            mark = " (the design)" if is_chosen else ""
            handle.write(f"| {share:.2f}{mark} | {under:.1f} | {over:.1f} | {gain:.1f} | {pulldown:.2f} "
                         f"| {current:.2f} |\n")
    print(open(os.path.join(ROOT, args.out)).read())


if __name__ == "__main__":
    main()
