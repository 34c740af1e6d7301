"""The wake detector's trade: undershoot at ss_hot, 1.5 V against quiescent current at tt, for rest tails.

hm_ota's tail copies PB 1:8, and PB's current is the bias mirror's PB leg, xmn_leg (w=2u l=36u,
62 nA, a tail of 0.5 uA at rest); enable_ss's xmn_pref_leg, the hold's reference leg, has the same
size. For each rest tail both legs are 36 um x 0.5 uA / tail long (their current goes as W/L; W
kept), snapped to the kit's 5 nm grid, with the wake detector (xwake in kanso_rail_core) and
without it. Each point is a copy of the project under build/wake/ with those netlists edited,
simulated from its netlists (--schematic) with the iq bench at tt and the step bench at ss_hot,
1.5 V, without mismatch. The netlists so written are build outputs and are not committed. The start
leg (xmn_start_leg, off at rest) stays at its design size, 2 um by 18 um, at every point.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import textwrap
from datetime import date

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from boost_sweep import read_values, run  # noqa: E402
from measure.waveforms import MeasureError  # noqa: E402
from split_sweep import copy_with_netlists  # noqa: E402

TAILS_UA = [0.5, 0.625, 0.75, 0.875, 1.0]
# the design: both legs 36 um long at a rest tail of 0.5 uA
DESIGN_LENGTH_UM = 36
DESIGN_TAIL_UA = 0.5
GRID_NM = 5
# (netlist file, instance) of the two legs
LEGS = [("netlist/bias_mirror.spice", "xmn_leg"), ("netlist/enable_ss.spice", "xmn_pref_leg")]
CORE = "netlist/kanso_rail_core.spice"
WAKE = "xwake"
STEP_AT = "ss_hot vdd=1.5"
# the stretch rows: quiescent_stretch and undershoot_stretch of signoff/kanso_rail.limits.toml
STRETCH_IQ_UA = 4
STRETCH_UNDERSHOOT_MV = 180


def leg_length(tail_ua):
    """The legs' L for a rest tail of `tail_ua` uA, as SPICE text: 36 um x 0.5 / tail on a 5 nm grid."""
    nm = round(DESIGN_LENGTH_UM * 1000 * DESIGN_TAIL_UA / tail_ua / GRID_NM) * GRID_NM
    return f"{nm / 1000:g}u"


def instance_line(lines, name):
    """The index of the one line of `lines` that is instance `name`; none or two fail."""
    found = [k for k, line in enumerate(lines) if line.split(maxsplit=1)[:1] == [name]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines of instance {name}, expected 1")
    return found[0]


def with_length(text, name, length):
    """Netlist text with instance `name` at L = `length` in place of the design's 36 um, all else kept."""
    lines = text.splitlines()
    k = instance_line(lines, name)
    lines[k], count = re.subn(rf"(\sl=){DESIGN_LENGTH_UM}u(?=\s|$)", rf"\g<1>{length}", lines[k])
    if count != 1:
        raise MeasureError(f"{name} is not at l={DESIGN_LENGTH_UM}u: {lines[k]}")
    return "\n".join(lines) + "\n"


def without_wake(text):
    """kanso_rail_core text with the wake detector's instance line taken out."""
    lines = text.splitlines()
    k = instance_line(lines, WAKE)
    if k + 1 < len(lines) and lines[k + 1].startswith("+"):
        raise MeasureError(f"{WAKE} continues on the next line: {lines[k + 1]}")
    del lines[k]
    return "\n".join(lines) + "\n"


def edited(originals, tail_ua, wake):
    """{netlist file: text} of a point: both legs at the tail's length, the core without xwake if not `wake`."""
    texts = {path: with_length(originals[path], name, leg_length(tail_ua)) for path, name in LEGS}
    texts[CORE] = originals[CORE] if wake else without_wake(originals[CORE])
    return texts


def figure(values, row, where):
    """The one value of `row` at `where` in read_values' rows; none, two, or one not finite fail."""
    points = [value for at, value in values.get(row, []) if at == where]
    if len(points) != 1:
        raise MeasureError(f"{len(points)} values of {row} at {where}, expected 1")
    if not math.isfinite(points[0]):
        raise MeasureError(f"{row} at {where} is {points[0]}")
    return points[0]


def build(folder, texts):
    """A fresh copy of the project in `folder` with `texts` written over its netlists, and the core's
    schematic made from them."""
    copy_with_netlists(folder, texts)
    schematic = os.path.join(folder, "build/lvs/kanso_rail_core.spice")
    with open(schematic) as handle:
        made = handle.read()
    for path, text in texts.items():
        if text not in made:
            raise MeasureError(f"{schematic} does not hold the edited {path}")


def source():
    """The commit, and the files of the copied folders that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "uncommitted"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "netlist", "benches", "measure", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.splitlines()
    paths = [line[3:] for line in changed if line.strip()]
    return f"commit {commit}" + (f" with uncommitted changes to {', '.join(paths)}" if paths else "")


def table(results):
    """results: [(tail, wake, iq, undershoot, overshoot)]; Markdown lines."""
    lines = ["| rest tail (uA) | PB and PREF legs | wake path | quiescent at tt, 1.8 V, 20 uA (uA) "
             "| undershoot at ss_hot, 1.5 V (mV) | overshoot at ss_hot, 1.5 V (mV) |",
             "|---|---|---|---|---|---|"]
    for tail, wake, iq, under, over in results:
        mark = " (the design)" if tail == DESIGN_TAIL_UA and wake else ""
        lines.append(f"| {tail:g}{mark} | w=2u l={leg_length(tail)} | {'yes' if wake else 'no'} | {iq:.2f} "
                     f"| {under:.1f} | {over:.1f} |")
    return lines


def plot(results, path, heading):
    """Undershoot against quiescent current, a line with the wake path and one without, the stretch
    limits drawn; `heading` at the top names the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.6))
    for wake, colour, label in [(True, "#1f77b4", "with the wake path"), (False, "#d62728", "without it")]:
        points = [(iq, under, tail) for tail, has_wake, iq, under, _ in results if has_wake == wake]
        ax.plot([p[0] for p in points], [p[1] for p in points], "o-", color=colour, label=label)
        for iq, under, tail in points:
            ax.annotate(f"{tail:g}", (iq, under), textcoords="offset points", xytext=(4, 4), fontsize=7,
                        color=colour)
    ax.axvline(STRETCH_IQ_UA, color="0.4", linestyle="--", linewidth=1)
    ax.axhline(STRETCH_UNDERSHOOT_MV, color="0.4", linestyle="--", linewidth=1)
    ax.text(STRETCH_IQ_UA, ax.get_ylim()[1], f" stretch {STRETCH_IQ_UA} uA", fontsize=7, color="0.3", va="top")
    ax.text(ax.get_xlim()[0], STRETCH_UNDERSHOOT_MV, f" stretch {STRETCH_UNDERSHOOT_MV} mV", fontsize=7,
            color="0.3", va="bottom")
    ax.set_xlabel("quiescent current at tt, 1.8 V, 20 uA (uA)")
    ax.set_ylabel("undershoot at ss_hot, 1.5 V (mV)")
    ax.set_title("Load step 20 uA to 2 mA in 1 us, 300 pF, on the schematic; points labelled by rest tail (uA)",
                 fontsize=9)
    ax.grid(True, color="0.9")
    ax.legend(fontsize=8, loc="upper right")
    fig.text(0.01, 0.99, textwrap.fill(heading, 130), fontsize=6.5, color="0.35", ha="left", va="top")
    fig.tight_layout(rect=(0, 0, 1, 0.94))
    fig.savefig(path, dpi=100, metadata={"Software": "scripts/wake_sweep.py (make wake-sweep)",
                                         "Description": heading})
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--plot", required=True)
    args = parser.parse_args()

    originals = {}
    for path in [CORE] + [path for path, _ in LEGS]:
        with open(os.path.join(ROOT, path)) as handle:
            originals[path] = handle.read()

    results = []
    for tail in TAILS_UA:
        for wake in (True, False):
            folder = os.path.join(ROOT, "build", "wake", f"tail_{tail:.3f}ua_{'wake' if wake else 'nowake'}")
            build(folder, edited(originals, tail, wake))
            run(folder, "iq", "tt")
            run(folder, "step", "ss_hot", "--at", "vdd=1.5")
            iq = figure(read_values(folder, "iq"), "quiescent", "tt")
            step = read_values(folder, "step")
            results.append((tail, wake, iq, figure(step, "undershoot", STEP_AT), figure(step, "overshoot", STEP_AT)))

    made_from = source()
    heading = f"Generated by make wake-sweep (scripts/wake_sweep.py) on {date.today()}, {made_from}; do not edit"
    plot(results, os.path.join(ROOT, args.plot), heading)
    with open(os.path.join(ROOT, args.out), "w") as handle:
        handle.write("# The wake detector's trade\n\n")
        handle.write(f"Generated by `make wake-sweep` (scripts/wake_sweep.py) on {date.today()}, {made_from}; "
                     "do not edit. For each rest tail of hm_ota, the bias mirror's PB leg (xmn_leg) and "
                     "enable_ss's reference leg (xmn_pref_leg) at w=2u and L = 36 um x 0.5 uA / tail on the 5 nm "
                     "grid, with the wake detector (xwake) and without it: `signoff sim signoff/kanso_rail.toml iq "
                     "--corner tt --schematic --samples 0` and `signoff sim signoff/kanso_rail.toml step --corner "
                     "ss_hot --schematic --samples 0 --at vdd=1.5` on the netlists. The start leg stays at the "
                     "design's 2 um by 18 um. The quiescent current is the row's (tt, 1.8 V, 20 uA, bench bias "
                     "included); the step is 20 uA to 2 mA and back in 1 us, 300 pF. The stretch rows ask for "
                     f"at most {STRETCH_IQ_UA} uA and {STRETCH_UNDERSHOOT_MV} mV.\n\n")
        handle.write("\n".join(table(results)) + "\n\n")
        handle.write(f"![Undershoot against quiescent current]({os.path.basename(args.plot)})\n")
    print(open(os.path.join(ROOT, args.out)).read())


if __name__ == "__main__":
    main()
