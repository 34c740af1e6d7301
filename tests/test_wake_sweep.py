import importlib.util
import os

import pytest

from measure.waveforms import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("wake_sweep", os.path.join(ROOT, "scripts/wake_sweep.py"))
wake_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake_sweep)

MIRROR = """* PB leg
xmn_leg LEG IBIAS GND GND sg13_hv_nmos w=2u l=36u ng=1
xmn_leg_switch PB EN_I LEG GND sg13_hv_nmos w=1u l=0.45u ng=1
xmn_start_leg START_LEG IBIAS GND GND sg13_hv_nmos w=2u l=36u ng=1
"""

CORE = """* error amplifier
xota VIN GND REFF FB_AMP GATE PB SENSE VREF READY_I NFB FB_LOW RET_H hm_ota
* the wake detector
xwake VIN GND VOUT PB NFB wake_detector
xpass VIN GATE VOUT SENSE pass_device
"""


def test_leg_lengths_on_the_grid():
    # 36 um x 0.5 / tail; 20.5714 um snaps to 20.57 um
    assert [wake_sweep.leg_length(tail) for tail in wake_sweep.TAILS_UA] == ["36u", "28.8u", "24u", "20.57u", "18u"]


def test_twice_the_tail_halves_the_pb_leg():
    lines = wake_sweep.with_length(MIRROR, "xmn_leg", wake_sweep.leg_length(1.0)).splitlines()
    assert lines[1] == "xmn_leg LEG IBIAS GND GND sg13_hv_nmos w=2u l=18u ng=1"
    # the switch and the start leg are kept
    assert lines[0] == "* PB leg" and lines[2:] == MIRROR.splitlines()[2:]


def test_the_pref_leg_at_0_875():
    text = "xmp_pref PREF PREF VIN VIN sg13_hv_pmos w=2u l=4u ng=1\n" \
           "xmn_pref_leg PREF_LEG IBIAS GND GND sg13_hv_nmos w=2u l=36u ng=1\n"
    assert wake_sweep.with_length(text, "xmn_pref_leg", "20.57u").splitlines() == [
        "xmp_pref PREF PREF VIN VIN sg13_hv_pmos w=2u l=4u ng=1",
        "xmn_pref_leg PREF_LEG IBIAS GND GND sg13_hv_nmos w=2u l=20.57u ng=1"]


def test_a_missing_leg_fails():
    with pytest.raises(MeasureError):
        wake_sweep.with_length(MIRROR.replace("xmn_leg ", "xmn_legs "), "xmn_leg", "18u")


def test_a_leg_twice_fails():
    with pytest.raises(MeasureError):
        wake_sweep.with_length(MIRROR + "xmn_leg LEG2 IBIAS GND GND sg13_hv_nmos w=2u l=36u ng=1\n", "xmn_leg", "18u")


def test_a_leg_not_at_36_um_fails():
    # the lengths are scaled from the design's 36 um; nor may w=2u or l=36n pass for it
    for length in ["l=18u", "l=36n", "l=360u"]:
        with pytest.raises(MeasureError):
            wake_sweep.with_length(MIRROR.replace("w=2u l=36u", f"w=2u {length}"), "xmn_leg", "18u")


def test_without_wake_takes_the_instance_line_out():
    assert wake_sweep.without_wake(CORE).splitlines() == [
        "* error amplifier",
        "xota VIN GND REFF FB_AMP GATE PB SENSE VREF READY_I NFB FB_LOW RET_H hm_ota",
        "* the wake detector",
        "xpass VIN GATE VOUT SENSE pass_device"]


def test_no_wake_instance_fails():
    with pytest.raises(MeasureError):
        wake_sweep.without_wake(wake_sweep.without_wake(CORE))


def test_two_wake_instances_fail():
    with pytest.raises(MeasureError):
        wake_sweep.without_wake(CORE + "xwake VIN GND VOUT PB NFB2 wake_detector\n")


def test_a_continued_wake_instance_fails():
    with pytest.raises(MeasureError):
        wake_sweep.without_wake(CORE.replace("PB NFB wake_detector", "PB NFB\n+ wake_detector"))


def test_the_design_is_the_sweep_at_0_5_with_the_wake_path():
    originals = {}
    for path in [wake_sweep.CORE] + [path for path, _ in wake_sweep.LEGS]:
        with open(os.path.join(ROOT, path)) as handle:
            originals[path] = handle.read()
    assert wake_sweep.edited(originals, 0.5, True) == originals
    without = wake_sweep.edited(originals, 1.0, False)
    core = originals[wake_sweep.CORE].splitlines()
    assert without[wake_sweep.CORE].splitlines() == [line for line in core if not line.startswith("xwake ")]
    assert len(without[wake_sweep.CORE].splitlines()) == len(core) - 1
    assert "xmn_leg LEG IBIAS GND GND sg13_hv_nmos w=2u l=18u ng=1" in without["netlist/bias_mirror.spice"]
    assert "xmn_pref_leg PREF_LEG IBIAS GND GND sg13_hv_nmos w=2u l=18u ng=1" in without["netlist/enable_ss.spice"]


def values_csv(tmp_path, bench, rows):
    folder = tmp_path / f"build/signoff/kanso_rail.sim.{bench}/spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,schematic" for row, where, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def test_figures_at_their_point(tmp_path):
    values_csv(tmp_path, "step", [("undershoot", "ss_hot vdd=1.5", 153.0), ("overshoot", "ss_hot vdd=1.5", 192.8),
                                  ("undershoot_stretch", "ss_hot vdd=1.5", 153.0)])
    values = wake_sweep.read_values(tmp_path, "step")
    assert wake_sweep.figure(values, "undershoot", "ss_hot vdd=1.5") == 153.0
    assert wake_sweep.figure(values, "overshoot", "ss_hot vdd=1.5") == 192.8


def test_a_figure_at_another_point_fails(tmp_path):
    values_csv(tmp_path, "step", [("undershoot", "ss_hot vdd=1.8", 140.0)])
    with pytest.raises(MeasureError):
        wake_sweep.figure(wake_sweep.read_values(tmp_path, "step"), "undershoot", "ss_hot vdd=1.5")


def test_a_missing_figure_fails(tmp_path):
    values_csv(tmp_path, "iq", [("ground_current", "tt iload=2m vdd=1.8", 9.4)])
    with pytest.raises(MeasureError):
        wake_sweep.figure(wake_sweep.read_values(tmp_path, "iq"), "quiescent", "tt")


def test_a_figure_twice_fails(tmp_path):
    values_csv(tmp_path, "iq", [("quiescent", "tt", 3.8), ("quiescent", "tt", 4.1)])
    with pytest.raises(MeasureError):
        wake_sweep.figure(wake_sweep.read_values(tmp_path, "iq"), "quiescent", "tt")


@pytest.mark.parametrize("garbled", ["3.8 uA", "", "nan", "inf"])
def test_a_garbled_figure_fails(tmp_path, garbled):
    values_csv(tmp_path, "iq", [("quiescent", "tt", garbled)])
    with pytest.raises(MeasureError):
        wake_sweep.figure(wake_sweep.read_values(tmp_path, "iq"), "quiescent", "tt")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        wake_sweep.read_values(tmp_path, "iq")
