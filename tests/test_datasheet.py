import importlib.util
import math
import os

import numpy as np
import pytest

from measure.waveforms import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "scripts/datasheet.py"))
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

HEAD = """* run at ss, 1.5 V, 100 C, res bcs, cap bcs, hbt bcs
.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1 reltol=1e-4
.temp 100
.param vdd=1.5
.param iload=2m
.include cells.spice
.param iload=20u
"""

CORNERS = {"tt": {"process": "tt", "temp": 27},
           "tt_cold": {"process": "tt", "temp": -20},
           "ss_hot": {"process": "ss", "temp": 100, "res": "bcs", "cap": "bcs", "hbt": "bcs"}}


# SPICE numbers and the run deck's head

@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("2m", 2e-3), ("1meg", 1e6), ("1.65", 1.65),
                                         ("1e-3", 1e-3), ("10k", 1e4), ("-0.5", -0.5)])
def test_spice_number(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "2x", "m", "1.2.3", "20 u"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasureError):
        datasheet.spice_number(text)


def test_conditions_read_from_the_head_only():
    conditions = datasheet.read_conditions(HEAD)
    assert conditions["process"] == "ss"
    assert conditions["passives"] == {"res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert conditions["temp"] == 100
    # the deck's own .param after the cells is not the run's point
    assert conditions["params"] == {"vdd": pytest.approx(1.5), "iload": pytest.approx(2e-3)}


def test_conditions_of_a_typical_run_have_no_passives():
    text = "* run at tt, 1.8 V, -20 C\n.temp -20\n.param vdd=1.8\n.include cells.spice\n"
    conditions = datasheet.read_conditions(text)
    assert conditions["passives"] == {} and conditions["temp"] == -20


@pytest.mark.parametrize("text", [
    "",
    HEAD.replace("* run at", "* at"),
    HEAD.replace(".temp 100", ".temp 27"),
    HEAD.replace(".param vdd=1.5", ".param vdd=1.8"),
    HEAD.replace(".include cells.spice", "* no cells"),
    HEAD.replace(".param vdd=1.5\n", ""),
])
def test_garbled_head_fails(text):
    with pytest.raises(MeasureError):
        datasheet.read_conditions(text)


def test_corner_of_a_run_folder_is_the_longest_name():
    corners = ["tt", "tt_cold", "tt_hot"]
    assert datasheet.corner_of("tt_cold_vdd_1.5", corners) == "tt_cold"
    assert datasheet.corner_of("tt_vdd_1.5", corners) == "tt"
    assert datasheet.corner_of("tt", corners) == "tt"
    assert datasheet.corner_of("ss_hot_iload_2m_vdd_1.5", ["ss_cold", "ss_hot"]) == "ss_hot"


def test_corner_of_an_unknown_run_fails():
    with pytest.raises(MeasureError):
        datasheet.corner_of("ff_vdd_1.8", ["tt", "ff_hot"])


# run folders

def make_run(folder, head, cells=datasheet.EXTRACTED):
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(head)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(f"* The cells of bench x\n{cells}\n.subckt kanso_rail_core\n")


def tt_head(vdd, temp=27):
    return f"* run at tt, {vdd} V, {temp} C\n.temp {temp}\n.param vdd={vdd}\n.include cells.spice\n"


def test_collect_keys_each_run_by_corner_and_point(tmp_path):
    make_run(tmp_path / "iq" / "tt_vdd_1.5", tt_head(1.5))
    make_run(tmp_path / "iq" / "tt_cold_vdd_1.5", tt_head(1.5, -20))
    runs = datasheet.collect(tmp_path, "iq", ["tt", "tt_cold"], {"vdd": ["1.5"]}, CORNERS)
    assert sorted(runs) == [("tt", 1.5), ("tt_cold", 1.5)]
    assert runs[("tt_cold", 1.5)]["temp"] == -20


def test_collect_a_missing_run_fails(tmp_path):
    make_run(tmp_path / "iq" / "tt_vdd_1.5", tt_head(1.5))
    with pytest.raises(MeasureError, match="expected"):
        datasheet.collect(tmp_path, "iq", ["tt"], {"vdd": ["1.5", "1.8"]}, CORNERS)


def test_collect_a_run_on_the_schematic_fails(tmp_path):
    make_run(tmp_path / "iq" / "tt_vdd_1.5", tt_head(1.5), cells="* kanso_rail_core, schematic")
    with pytest.raises(MeasureError, match="extraction"):
        datasheet.collect(tmp_path, "iq", ["tt"], {"vdd": ["1.5"]}, CORNERS)


def test_collect_a_run_at_another_temperature_fails(tmp_path):
    make_run(tmp_path / "iq" / "tt_cold_vdd_1.5", tt_head(1.5, 27))
    with pytest.raises(MeasureError, match="not corner tt_cold"):
        datasheet.collect(tmp_path, "iq", ["tt_cold"], {"vdd": ["1.5"]}, CORNERS)


def test_collect_a_run_with_other_passives_fails(tmp_path):
    make_run(tmp_path / "step" / "ss_hot_vdd_1.5", HEAD.replace("res bcs", "res wcs"))
    with pytest.raises(MeasureError, match="not corner ss_hot"):
        datasheet.collect(tmp_path, "step", ["ss_hot"], {"vdd": ["1.5"]}, CORNERS)


def test_collect_without_a_bench_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.collect(tmp_path, "iq", ["tt"], {"vdd": ["1.5"]}, CORNERS)


# the complex table and the rejection

def write_sweep(path, frequency, ratio):
    with open(path, "w") as handle:
        for f, r in zip(frequency, ratio):
            handle.write(f" {f:.10e} {r.real:.10e} {r.imag:.10e} \n")


def test_complex_table_read(tmp_path):
    write_sweep(tmp_path / "s.txt", [1.0, 10.0], [1e-3 + 2e-3j, -4e-3 + 0j])
    frequency, ratio = datasheet.read_complex_table(tmp_path / "s.txt")
    assert list(frequency) == [1.0, 10.0]
    assert ratio[0] == pytest.approx(1e-3 + 2e-3j) and ratio[1] == pytest.approx(-4e-3)


def test_complex_table_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_complex_table(tmp_path / "none.txt")


def test_complex_table_garbled_fails(tmp_path):
    (tmp_path / "s.txt").write_text(" 1.0 1e-3 2e-3\n 10.0 nan? 1e-3\n")
    with pytest.raises(MeasureError):
        datasheet.read_complex_table(tmp_path / "s.txt")


def test_complex_table_of_magnitudes_only_fails(tmp_path):
    (tmp_path / "s.txt").write_text(" 1.0 1e-3\n 10.0 2e-3\n")
    with pytest.raises(MeasureError, match="fields"):
        datasheet.read_complex_table(tmp_path / "s.txt")


def test_psrr_in_db_from_a_known_ratio():
    assert datasheet.psrr_db(np.array([1e-3]))[0] == pytest.approx(60.0, abs=1e-9)
    # |3 + 4j| = 5: the magnitude, not the real part
    assert datasheet.psrr_db(np.array([3e-3 + 4e-3j]))[0] == pytest.approx(46.0206, abs=1e-4)
    # twice the output is 6 dB less rejection
    assert datasheet.psrr_db(np.array([2e-3]))[0] == pytest.approx(53.9794, abs=1e-4)
    # more output than supply is a negative rejection
    assert datasheet.psrr_db(np.array([-10.0 + 0j]))[0] == pytest.approx(-20.0, abs=1e-9)


def test_psrr_of_a_zero_response_fails():
    with pytest.raises(MeasureError):
        datasheet.psrr_db(np.array([1e-3, 0.0]))


def test_value_at_a_sweep_point():
    frequency = 10.0 ** (np.arange(0, 141) / 20)
    values = np.log10(frequency)
    assert datasheet.value_at(frequency, values, 1e3) == pytest.approx(3.0)
    assert datasheet.value_at(frequency, values, 1.0) == pytest.approx(0.0)
    assert datasheet.value_at(frequency, values, 1e7) == pytest.approx(7.0)


@pytest.mark.parametrize("wanted", [30.0, 1e8, 0.1])
def test_value_at_no_sweep_point_fails(wanted):
    with pytest.raises(MeasureError):
        datasheet.value_at(np.array([1.0, 10.0, 100.0]), np.array([1.0, 2.0, 3.0]), wanted)


# picking the worst

@pytest.mark.parametrize("items", [[("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]])
def test_worst_picks_in_either_order(items):
    assert datasheet.worst(items, "max") == ("b", 3.0)
    assert datasheet.worst(items, "min") == ("a", 1.0)


def test_worst_of_a_curve_keeps_its_sign():
    t = np.linspace(0, 10, 11)
    v = np.array([0.0, 0.0, -0.036, -0.01, 0.2, 0.6, 1.0, 1.25, 1.21, 1.2, 1.2])
    assert datasheet.worst(zip(t, v), "min") == (2.0, -0.036)
    assert datasheet.worst(zip(t, v), "max") == (7.0, 1.25)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        datasheet.worst([], "max")


# the rejection figures of a run, against the single-point bench

def psrr_runs(tmp_path, single_db):
    sweep, single = tmp_path / "sweep", tmp_path / "single"
    sweep.mkdir()
    single.mkdir()
    frequency = 10.0 ** (np.arange(0, 141) / 20)
    # the output's response rises from 1e-5 with a zero at 1 Hz: 97 dB at 1 Hz, 40 dB at 1 kHz
    write_sweep(sweep / "psrr_sweep.txt", frequency, 1e-5 * (1 + 1j * frequency))
    (sweep / "run.log").write_text("vout_v = 1.2002\n")
    (single / "run.log").write_text(f"vout_v = 1.2002\npsrr_db = {single_db}\n")
    return {"folder": str(sweep)}, {"folder": str(single)}


def test_psrr_figures_of_a_known_response(tmp_path):
    run, single = psrr_runs(tmp_path, 96.99)
    _, _, figures = datasheet.psrr_figures(run, single)
    assert figures["at"][1.0] == pytest.approx(100 - 20 * math.log10(math.sqrt(2)), abs=1e-6)
    assert figures["at"][1e3] == pytest.approx(40.0, abs=1e-3)
    assert figures["at"][1e7] == pytest.approx(-40.0, abs=1e-3)
    assert figures["lowest"] == (pytest.approx(1e7), pytest.approx(-40.0, abs=1e-3))
    assert figures["phase_1hz"] == pytest.approx(45.0)


def test_psrr_figures_disagreeing_with_the_single_point_fail(tmp_path):
    run, single = psrr_runs(tmp_path, 90.0)
    with pytest.raises(MeasureError, match="psrr.sp"):
        datasheet.psrr_figures(run, single)


def test_psrr_figures_without_regulation_fail(tmp_path):
    run, single = psrr_runs(tmp_path, 96.99)
    (tmp_path / "sweep" / "run.log").write_text("vout_v = 0.4\n")
    with pytest.raises(MeasureError, match="outside"):
        datasheet.psrr_figures(run, single)
