import importlib.util
import os

import pytest

from measure import model_sweep
from measure.waveforms import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("model_sweeps", os.path.join(ROOT, "scripts/model_sweeps.py"))
model_sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_sweeps)

DECK = """* a step deck
rlight VOUT 0 60k
istep VOUT 0 pwl(0 0 50u 0 51u 1.98m 100u 1.98m 101u 0)
"""


def test_step_source_height_and_edges():
    # 0.5 mA total over the 20 uA light load; 300 ns edges at 50 us and 100 us
    assert model_sweep.step_source(300e-9, 0.5e-3) == \
        "istep VOUT 0 pwl(0 0 50u 0 5.03e-05 0.00048 100u 0.00048 0.0001003 0)"


def test_with_step_swaps_the_one_source():
    body = model_sweep.with_step(DECK, 10e-6, 2e-3)
    assert "istep VOUT 0 pwl(0 0 50u 0 6e-05 0.00198 100u 0.00198 0.00011 0)" in body
    assert "51u 1.98m" not in body and "rlight VOUT 0 60k" in body


@pytest.mark.parametrize("deck", [DECK.replace("istep", "* istep"), DECK + DECK.splitlines()[2] + "\n"])
def test_with_step_needs_exactly_one_source(deck):
    with pytest.raises(MeasureError):
        model_sweep.with_step(deck, 1e-6, 1e-3)


@pytest.mark.parametrize("edge, load", [(0, 1e-3), (20e-6, 1e-3), (1e-6, 10e-6)])
def test_step_source_refuses_what_the_deck_cannot_hold(edge, load):
    with pytest.raises(MeasureError):
        model_sweep.step_source(edge, load)


SWEEP = """edge_s,load_a,source,undershoot_mv,overshoot_mv
1e-06,0.002,model,120.0,150.0
1e-06,0.002,transistors,100.0,200.0
1e-07,0.0005,model,50.0,60.0
"""


def test_read_sweep_and_the_difference_in_both_directions(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(SWEEP)
    rows = model_sweeps.read_sweep(path)
    assert rows[1] == (1e-06, 0.002, "transistors", 100.0, 200.0)
    text = model_sweeps.tables({"tt": rows})
    assert "| tt | 100 ns | 0.5 mA | 50.0 | 60.0 |" in text
    # model 20% over the transistors' undershoot, 25% under their overshoot
    assert "| tt | 1 us | 2 mA | 120.0 mV | 100.0 mV | +20.0% | 150.0 mV | 200.0 mV | -25.0% |" in text


@pytest.mark.parametrize("text", [
    SWEEP.replace("model,120.0", "modle,120.0"),            # garbled source
    SWEEP.replace("50.0,60.0", "50.0"),                      # short line
    SWEEP.replace("edge_s", "edge"),                         # wrong header
    "\n".join(SWEEP.splitlines()[:2]) + "\n1e-07,0.0005,model,5x,60\n",   # not a number
    "edge_s,load_a,source,undershoot_mv,overshoot_mv\n1e-06,0.002,model,120.0,150.0\n",  # no check
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_sweeps.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        model_sweeps.read_sweep(tmp_path / "sweep.csv")
