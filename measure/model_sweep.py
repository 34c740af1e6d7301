"""The model over load steps and edge times, at the corner signoff gives (a command bench).

    python3 -m measure.model_sweep

Run by `signoff sim sweeps/kanso_rail_sweeps.toml model_sweep` (scripts/model_sweeps.py, `make
model-sweeps`), never in CI. It fits the model's parameters at the corner exactly as the model bench
does (measure/model.py), then runs the model on benches/step.sp with the step's height and edge
time changed: from 20 uA to each total load of STEPS and back, with both edges EDGE long. At the
points of CHECKED it runs the extracted core on the same deck too. It writes sweep.csv in
$SIGNOFF_DIR (one line a point: edge_s, load_a, source, undershoot_mv, overshoot_mv) and prints
the worst of each, and exits non-zero when any simulation, read or fit fails.
"""
import csv
import os
import re
import sys

from measure import model
from measure.waveforms import MeasureError

LIGHT = 20e-6                                   # A, the deck's light load (rlight)
EDGES = [100e-9, 300e-9, 1e-6, 3e-6, 10e-6]     # s, both edges of the step
STEPS = [0.2e-3, 0.5e-3, 1e-3, 2e-3]            # A, total load during the step
CHECKED = [(100e-9, 2e-3), (1e-6, 0.5e-3), (10e-6, 2e-3)]   # also run on the transistors
ISTEP = re.compile(r"^istep VOUT 0 pwl\(.*\)$", re.MULTILINE)


def step_source(edge, load):
    """The deck's step source for a total load during the step and an edge time: rising at 50 us and
    falling at 100 us, as measure.post.step reads them."""
    if not 0 < edge <= 10e-6 or not LIGHT < load:
        raise MeasureError(f"no step of {edge:g} s edges to {load:g} A")
    height = load - LIGHT
    return (f"istep VOUT 0 pwl(0 0 50u 0 {50e-6 + edge:.6g} {height:.6g} "
            f"100u {height:.6g} {100e-6 + edge:.6g} 0)")


def with_step(body, edge, load):
    """The step deck's body with its one step source swapped."""
    new, count = ISTEP.subn(step_source(edge, load), body)
    if count != 1:
        raise MeasureError(f"the step deck has {count} step sources, not one")
    return new


class SweepBench(model.Bench):
    """The model bench, its step deck changed to the point being run."""
    point = None

    def step_text(self):
        title, body = super().step_text()
        return title, with_step(body, *self.point)


def main():
    rows = []
    try:
        bench, netlist_text = model.corner_bench(SweepBench)
        params, _ = model.fit_corner(bench, netlist_text)
        for edge in EDGES:
            for load in STEPS:
                bench.point = (edge, load)
                runs = [("model", bench.step_model(params))]
                if (edge, load) in CHECKED:
                    runs.append(("transistors", bench.step_transistors()))
                for source, figures in runs:
                    rows.append((edge, load, source, figures["undershoot_mv"], figures["overshoot_mv"]))
    except (MeasureError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(bench.folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["edge_s", "load_a", "source", "undershoot_mv", "overshoot_mv"])
        writer.writerows(rows)
    modelled = [row for row in rows if row[2] == "model"]
    print(f"model_worst_undershoot_mv = {max(row[3] for row in modelled):.6g}")
    print(f"model_worst_overshoot_mv = {max(row[4] for row in modelled):.6g}")
    print(f"points = {len(modelled)}")
    print(f"checked = {len(rows) - len(modelled)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
