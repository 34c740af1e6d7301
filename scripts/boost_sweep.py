"""The load boost's ratio: quiescent current, step and loop figures against the number of copy units.

hm_ota's load boost sinks copies of the pass device's sense current from PB: each copy unit
`xmn_boostN PB SENSE GND GND ...` adds a sixteenth of the sense current to PB, eight times that
to the tail. Each ratio is a copy of the project under build/boost/ with hm_ota's copy units
written out N times (N = 0: no boost), simulated from its netlists (--schematic) with the iq
bench at tt and the step and loop benches at the five corners, without mismatch. The netlists so
written are build outputs and are not committed. The triode Rz of kanso_rail_core stays as drawn
at every ratio: it follows the sense current, not the copies.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from datetime import date

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from measure.waveforms import MeasureError  # noqa: E402
from split_sweep import copy_with_ota  # noqa: E402

CONFIG = "signoff/kanso_rail.toml"
CORNERS = "tt,ss_cold,ff_hot,ss_hot,ff_cold"
RATIOS = [0, 1, 2, 4]
COPY_LINE = re.compile(r"^xmn_boost\d+ PB SENSE GND GND (.*)$")

# (row, bench, worst is the largest?, unit, heading)
ROWS = [("quiescent", "iq", True, "uA", "quiescent, 20 uA"),
        ("ground_current", "iq", True, "uA", "ground current, 2 mA"),
        ("undershoot", "step", True, "mV", "undershoot"),
        ("overshoot", "step", True, "mV", "overshoot"),
        ("release_dip", "step", True, "mV", "release dip"),
        ("phase_margin_all", "loop", False, "deg", "phase margin"),
        ("gain_margin", "loop", False, "dB", "gain margin")]


def copy_units(text):
    return [line for line in text.splitlines() if COPY_LINE.match(line)]


def with_copies(text, count):
    """hm_ota text with its boost copy units written out `count` times, where the first one stood."""
    units = copy_units(text)
    if not units:
        raise MeasureError("hm_ota has no boost copy unit (xmn_boostN PB SENSE GND GND ...)")
    sizes = {COPY_LINE.match(line).group(1) for line in units}
    if len(sizes) != 1:
        raise MeasureError(f"hm_ota's boost copy units differ in size: {sorted(sizes)}")
    size = sizes.pop()
    out = []
    for line in text.splitlines():
        if COPY_LINE.match(line):
            if line == units[0]:
                out.extend(f"xmn_boost{k} PB SENSE GND GND {size}" for k in range(1, count + 1))
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def read_values(folder, bench):
    """Rows of a `signoff sim` run's values.csv: {row: [(where, value), ...]}."""
    path = os.path.join(folder, f"build/signoff/kanso_rail.sim.{bench}/spec/values.csv")
    try:
        with open(path) as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = {}
    for record in records:
        try:
            value = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: unreadable line {record}") from None
        values.setdefault(record["row"], []).append((record["where"], value))
    return values


def worst(values, row, largest, count, corner=None):
    """The worst (where, value) of a row, over its `count` points (at one corner, if given)."""
    points = [(where, value) for where, value in values.get(row, [])
              if corner is None or where.split()[0] == corner]
    if len(points) != count:
        raise MeasureError(f"{len(points)} values of {row}{' at ' + corner if corner else ''}, expected {count}")
    return (max if largest else min)(points, key=lambda point: point[1])


# points a row has at one corner in these runs: the quiescent row one (20 uA, the corner's supply),
# the ground current and the step rows two supplies, the loop rows two supplies and three loads
POINTS = {"quiescent": 1, "ground_current": 2, "undershoot": 2, "overshoot": 2, "release_dip": 2,
          "phase_margin_all": 6, "gain_margin": 6}


def run(folder, bench, corners, *at):
    # exit 1 is a missed row (the stretch rows and ota_gain may miss); the figures are checked where read
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corners, "--schematic",
                             "--samples", "0", *at, "-j", "2"], cwd=folder, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise MeasureError(f"signoff sim {bench} in {folder} failed:\n{result.stdout}{result.stderr}")


def table(results, chosen):
    """results: [(ratio, {row: ((where, value) at tt, (where, value) worst)})]; Markdown lines."""
    lines = ["| copies | " + " | ".join(f"{heading} ({unit})" for _, _, _, unit, heading in ROWS) + " |",
             "|---|" + "---|" * len(ROWS)]
    for ratio, figures in results:
        mark = " (the design)" if ratio == chosen else ""
        cells = []
        for row, *_ in ROWS:
            (_, at_tt), (where, value) = figures[row]
            if row == "quiescent":
                cells.append(f"{at_tt:.2f}")
            else:
                cells.append(f"{at_tt:.1f}; {value:.1f} at {where}")
        lines.append(f"| {ratio}{mark} | " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    with open(os.path.join(ROOT, "netlist/hm_ota.spice")) as handle:
        original = handle.read()
    chosen = len(copy_units(original))
    if not chosen:
        raise SystemExit("hm_ota has no boost copy units")

    results = []
    for ratio in RATIOS:
        folder = os.path.join(ROOT, "build", "boost", f"copies_{ratio}")
        copy_with_ota(folder, with_copies(original, ratio))
        run(folder, "iq", CORNERS)
        run(folder, "step", CORNERS)
        run(folder, "loop", CORNERS)
        figures = {}
        for row, bench, largest, _, _ in ROWS:
            values = read_values(folder, bench)
            at_tt = worst(values, row, largest, POINTS[row], "tt")
            # the specification sets the quiescent current at tt alone
            overall = at_tt if row == "quiescent" else worst(values, row, largest, 5 * POINTS[row])
            figures[row] = (at_tt, overall)
        results.append((ratio, figures))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "netlist", "benches", "measure", "signoff"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    source = f"commit {commit}" + (" with uncommitted changes to the netlists or benches" if dirty else "")
    with open(os.path.join(ROOT, args.out), "w") as handle:
        handle.write("# The load boost's ratio\n\n")
        handle.write("Written by `make boost-sweep` (scripts/boost_sweep.py): for each number of hm_ota's boost "
                     "copy units (each sinks from PB a sixteenth of the sense current, which a finger of 1/2000 of "
                     "the pass device's width carries; 0 is no boost), `signoff sim signoff/kanso_rail.toml iq|step|loop --corner "
                     f"{CORNERS} --schematic --samples 0` on the netlists. Run on {date.today()}, {source}. "
                     "The triode Rz beside the rppd Rz follows the sense current at every ratio.\n\n")
        handle.write("Each cell: the figure at tt (the worse of 1.5 and 1.8 V, and for the loop of 20 uA, 200 uA "
                     "and 2 mA); then the worst over the five corners and where. The quiescent current is the row's "
                     "(tt, 1.8 V, 20 uA); the ground current is the input current less the load at 2 mA.\n\n")
        handle.write("\n".join(table(results, chosen)) + "\n")
    print(open(os.path.join(ROOT, args.out)).read())


if __name__ == "__main__":
    main()
