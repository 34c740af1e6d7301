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


# choosing plots

def test_only_keeps_the_order_of_the_plots():
    assert datasheet.chosen_plots(None) == list(datasheet.PLOTS)
    assert datasheet.chosen_plots("ground,ramp") == ["ramp", "ground"]
    assert datasheet.chosen_plots(" iq ") == ["iq"]


@pytest.mark.parametrize("text", ["", "ground,", "grond", "ramp,bode"])
def test_only_an_unknown_plot_fails(text):
    with pytest.raises(RuntimeError, match="not a plot"):
        datasheet.chosen_plots(text)


@pytest.mark.parametrize("args", [["--only", "ramp"], ["--only", "ramp", "--out", "docs/datasheet/"],
                                  ["--only", "grond", "--out", "build/none"]])
def test_only_into_the_datasheet_or_of_an_unknown_plot_fails_before_any_run(args):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/datasheet.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "--only" in done.stderr and "signoff sim" not in done.stderr


# the corner's own supply

SUPPLIES = {"tt": {"vdd": 1.8}, "ss_cold": {"vdd": 1.5}}


def test_runs_at_their_corners_supply_pass():
    datasheet.at_corner_supply({("tt", 2e-3): {"folder": "a", "vdd": 1.8},
                                ("ss_cold", 2e-3): {"folder": "b", "vdd": 1.5}}, SUPPLIES)


def test_a_run_at_another_supply_fails():
    with pytest.raises(MeasureError, match="not corner ss_cold"):
        datasheet.at_corner_supply({("tt", 2e-3): {"folder": "a", "vdd": 1.8},
                                    ("ss_cold", 2e-3): {"folder": "b", "vdd": 1.8}}, SUPPLIES)


# ground current

def ground_runs(tmp_path, logs):
    """iq runs keyed (corner, load) from {(corner, vdd, load): run.log text}, in the order given."""
    runs = {}
    for number, ((corner, vdd, load), text) in enumerate(logs.items()):
        folder = tmp_path / f"run{number}"
        folder.mkdir()
        (folder / "run.log").write_text(text)
        runs[(corner, load)] = {"folder": str(folder), "vdd": vdd}
    return runs


def iq_log(current, vout=1.2003):
    return f"vout_v = {vout}\niq_ua = {current}\n"


# ss_cold is higher at 20 uA, tt at 2 mA
GROUND = {("tt", 1.8, 2e-3): iq_log(9.25), ("ss_cold", 1.5, 20e-6): iq_log(6.40),
          ("tt", 1.8, 20e-6): iq_log(5.98), ("ss_cold", 1.5, 2e-3): iq_log(8.10),
          ("tt", 1.8, 200e-6): iq_log(6.60), ("ss_cold", 1.5, 200e-6): iq_log(7.05)}


def test_ground_points_in_corner_then_load_order(tmp_path):
    points = datasheet.ground_points(ground_runs(tmp_path, GROUND), ["tt", "ss_cold"])
    assert [(c, v, i) for c, v, i, _ in points] == [
        ("tt", 1.8, 20e-6), ("tt", 1.8, 200e-6), ("tt", 1.8, 2e-3),
        ("ss_cold", 1.5, 20e-6), ("ss_cold", 1.5, 200e-6), ("ss_cold", 1.5, 2e-3)]
    assert [g for *_, g in points] == [5.98, 6.60, 9.25, 6.40, 7.05, 8.10]


@pytest.mark.parametrize("text", ["vout_v = 1.2003\n", "vout_v = 1.2003\niq_ua = 5.9e\n",
                                  "vout_v = 0.31\niq_ua = 2.1\n", "iq_ua = 5.98\n"])
def test_ground_points_of_a_bad_log_fail(tmp_path, text):
    logs = dict(GROUND)
    logs[("tt", 1.8, 200e-6)] = text
    with pytest.raises(MeasureError):
        datasheet.ground_points(ground_runs(tmp_path, logs), ["tt", "ss_cold"])


def test_ground_points_of_a_missing_log_fail(tmp_path):
    runs = ground_runs(tmp_path, GROUND)
    os.remove(os.path.join(runs[("ss_cold", 2e-3)]["folder"], "run.log"))
    with pytest.raises(MeasureError):
        datasheet.ground_points(runs, ["tt", "ss_cold"])


def test_ground_at_a_load():
    points = [("tt", 1.8, 20e-6, 5.98), ("tt", 1.8, 2e-3, 9.25), ("ss_cold", 1.5, 20e-6, 6.40),
              ("ss_cold", 1.5, 2e-3, 8.10)]
    assert datasheet.ground_at(points, 20e-6) == [("tt", 5.98), ("ss_cold", 6.40)]
    assert datasheet.ground_at(points, 2e-3) == [("tt", 9.25), ("ss_cold", 8.10)]


@pytest.mark.parametrize("points", [
    [("tt", 1.8, 20e-6, 5.98), ("ss_cold", 1.5, 2e-3, 8.10)],
    [("tt", 1.8, 2e-3, 9.25), ("tt", 1.8, 2e-3, 9.30), ("ss_cold", 1.5, 2e-3, 8.10)],
])
def test_ground_at_a_load_missing_or_twice_fails(points):
    with pytest.raises(MeasureError):
        datasheet.ground_at(points, 2e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_ground_section_picks_the_highest_in_either_order(tmp_path, reverse):
    corners = ["ss_cold", "tt"] if reverse else ["tt", "ss_cold"]
    points = datasheet.ground_points(ground_runs(tmp_path, GROUND), corners)
    lines = datasheet.ground_section(points)
    assert lines[0] == "| corner | VIN | 20 uA | 200 uA | 2 mA |"
    assert "| tt | 1.8 V | 5.98 uA | 6.60 uA | 9.25 uA |" in lines
    assert "| ss_cold | 1.5 V | 6.40 uA | 7.05 uA | 8.10 uA |" in lines
    assert lines[-1] == ("Highest at 20 uA 6.40 uA (ss_cold); at 2 mA 9.25 uA (tt); over every load 9.25 uA "
                         "(tt, 2 mA).")


# the VIN ramp

@pytest.mark.parametrize("edge, tramp, where", [(2e-6, 10e-6, "start"), (52e-6, 50e-6, "end"),
                                                (1002e-6, 1e-3, "end"), (2e-6, 1e-3, "start")])
def test_settle_reference(edge, tramp, where):
    assert datasheet.settle_reference(edge, tramp) == where


@pytest.mark.parametrize("edge, tramp", [(4e-6, 10e-6), (1e-6, 10e-6), (102e-6, 50e-6), (0.0, 50e-6)])
def test_settle_reference_of_another_edge_fails(edge, tramp):
    with pytest.raises(MeasureError):
        datasheet.settle_reference(edge, tramp)


def ramp_run(tmp_path, tramp, edge_us):
    """A ramp run: VOUT 0 until 2 us, up to 1.25 V at 12 us, down to 1.2 V at 32 us, then flat to
    tramp + 50 us; it leaves the 2% band (1.224 V) for the last time at 22.4 us."""
    folder = tmp_path / "ramp"
    folder.mkdir()
    t = np.arange(0, round((tramp + 50e-6) / 10e-9) + 1) * 10e-9
    v = np.interp(t, [0, 2e-6, 12e-6, 32e-6, t[-1]], [0.0, 0.0, 1.25, 1.2, 1.2])
    np.savetxt(folder / "ramp.txt", np.column_stack([t, v]), fmt=" %.8e")
    (folder / "run.log").write_text(f"edge_us = {edge_us}\n")
    return {"folder": str(folder), "tramp": tramp, "vdd": 1.8}


def test_ramp_figures_from_the_start(tmp_path):
    t, v, figures = datasheet.ramp_figures(ramp_run(tmp_path, 10e-6, 2))
    assert t[0] == pytest.approx(-2e-6) and t[-1] == pytest.approx(58e-6)
    assert v[np.argmin(np.abs(t - 10e-6))] == pytest.approx(1.25, abs=1e-6)
    assert figures["vout_peak_v"] == pytest.approx(1.25, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(20.4, abs=0.02)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["from"] == "start"


def test_ramp_figures_from_the_end(tmp_path):
    _, _, figures = datasheet.ramp_figures(ramp_run(tmp_path, 20e-6, 22))
    # 22.4 us less the ramp's end at 22 us
    assert figures["settle_us"] == pytest.approx(0.4, abs=0.02)
    assert figures["from"] == "end"


@pytest.mark.parametrize("edge_us", [4, 12, "two"])
def test_ramp_figures_with_a_wrong_edge_fail(tmp_path, edge_us):
    with pytest.raises(MeasureError):
        datasheet.ramp_figures(ramp_run(tmp_path, 20e-6, edge_us))


def damage_table(table, damage, bad_line):
    """Take a run's table away, or add a line that is no pair of numbers; False for other damage."""
    if damage == "no table":
        os.remove(table)
    elif damage == "garbled":
        with open(table, "a") as handle:
            handle.write(bad_line)
    else:
        return False
    return True


@pytest.mark.parametrize("damage", ["no log", "no table", "garbled", "short"])
def test_ramp_figures_of_a_damaged_run_fail(tmp_path, damage):
    run = ramp_run(tmp_path, 10e-6, 2)
    if damage == "no log":
        os.remove(os.path.join(run["folder"], "run.log"))
    elif not damage_table(os.path.join(run["folder"], "ramp.txt"), damage, " 6.0e-05 nan\n"):
        # a run that stops before the ramp ends
        run["tramp"] = 1e-3
    with pytest.raises(MeasureError):
        datasheet.ramp_figures(run)


RAMP_ROWS = [
    ("tt", 1.8, 10e-6, {"vout_v": 1.2005, "vout_peak_v": 1.2052, "settle_us": 11.6, "from": "start", "starts": 1}),
    ("ff_hot", 1.8, 50e-6, {"vout_v": 1.2006, "vout_peak_v": 1.3650, "settle_us": 3.2, "from": "end", "starts": 3}),
    ("ss_cold", 1.5, 1e-3, {"vout_v": 1.2004, "vout_peak_v": 1.2010, "settle_us": 14.9, "from": "end", "starts": 2}),
]


@pytest.mark.parametrize("rows", [RAMP_ROWS, RAMP_ROWS[::-1]])
def test_ramp_section_picks_the_worst_in_either_order(rows):
    lines = datasheet.ramp_section(rows)
    assert "| ff_hot | 1.8 V | 50 us | 1.2006 V | 1.3650 V | 3.20 us | VIN reaching its supply | 3 |" in lines
    assert "| tt | 1.8 V | 10 us | 1.2005 V | 1.2052 V | 11.60 us | the ramp's start | 1 |" in lines
    assert "| ss_cold | 1.5 V | 1 ms | 1.2004 V | 1.2010 V | 14.90 us | VIN reaching its supply | 2 |" in lines
    assert lines[-1] == ("Highest output 1.3650 V (ff_hot, 1.8 V, 50 us ramp); longest settling 14.90 us "
                         "(ss_cold, 1.5 V, 1 ms ramp, from VIN reaching its supply); most starts (rises through "
                         "0.6 V) 3 (ff_hot, 1.8 V, 50 us ramp).")


# retention

def ret_run(tmp_path, name="ret", startup=0.9, exit=1.2, entry=0.9, vdd=1.8, iload=20e-6):
    """A ret run: 0 V until 2 us, up to startup + 0.05 V at 4 us, startup at 8 us; from 40 us up to
    exit + 0.04 V at 42 us, exit at 46 us; from 80 us down to entry - 0.06 V at 84 us, entry at 92 us;
    flat to 130 us. At the levels given it leaves the 2% band for the last time at 6.56, 43.6 and
    89.6 us: settling of 4.56 us from EN, 3.6 us from the exit, 9.6 us from the entry."""
    folder = tmp_path / name
    folder.mkdir()
    t = np.arange(0, 13001) * 10e-9
    corners = np.array([0, 2, 4, 8, 40, 42, 46, 80, 84, 92, 130]) * 1e-6
    levels = [0.0, 0.0, startup + 0.05, startup, startup, exit + 0.04, exit, exit, entry - 0.06, entry, entry]
    v = np.interp(t, corners, levels)
    np.savetxt(folder / "ret.txt", np.column_stack([t, v]), fmt=" %.8e")
    return {"folder": str(folder), "vdd": vdd, "iload": iload}


def test_ret_figures_of_a_known_run(tmp_path):
    t, v, figures = datasheet.ret_figures(ret_run(tmp_path))
    assert t[-1] == pytest.approx(130e-6)
    assert v[np.argmin(np.abs(t - 84e-6))] == pytest.approx(0.84, abs=1e-6)
    assert figures["startup_peak_v"] == pytest.approx(0.95, abs=1e-6)
    assert figures["exit_max_v"] == pytest.approx(1.24, abs=1e-6)
    assert figures["entry_min_v"] == pytest.approx(0.84, abs=1e-6)
    assert figures["startup_settle_us"] == pytest.approx(4.56, abs=0.02)
    assert figures["exit_settle_us"] == pytest.approx(3.6, abs=0.02)
    assert figures["entry_settle_us"] == pytest.approx(9.6, abs=0.02)


@pytest.mark.parametrize("levels", [
    # RET taken the other way: 1.2 V in the start-up and after the entry, 0.9 V after the exit
    {"startup": 1.2, "exit": 0.9, "entry": 1.2},
    # no retention level: the entry stays at 1.2 V less 0.1 V
    {"entry": 1.1},
    {"exit": 1.0},
])
def test_ret_figures_at_wrong_levels_fail(tmp_path, levels):
    with pytest.raises(MeasureError, match="outside"):
        datasheet.ret_figures(ret_run(tmp_path, **levels))


@pytest.mark.parametrize("damage", ["no table", "garbled", "short"])
def test_ret_figures_of_a_damaged_run_fail(tmp_path, damage):
    run = ret_run(tmp_path)
    table = os.path.join(run["folder"], "ret.txt")
    if not damage_table(table, damage, " 1.3001e-04 0.9x\n"):
        # a run that stops before the end of the entry
        with open(table) as handle:
            lines = handle.readlines()
        with open(table, "w") as handle:
            handle.writelines(lines[:10001])
    with pytest.raises(MeasureError):
        datasheet.ret_figures(run)


def ret_figure_set(entry_min, entry_settle, exit_max, exit_settle, peak, settle):
    return {"entry_min_v": entry_min, "entry_settle_us": entry_settle, "exit_max_v": exit_max,
            "exit_settle_us": exit_settle, "startup_peak_v": peak, "startup_settle_us": settle}


# tt: its 2 mA run is lower after entry and slower to exit, its 20 uA run the rest; ss_hot worst of all
# but the entry settling and the exit's highest
RET_ROWS = [
    ("tt", 1.8, 20e-6, ret_figure_set(0.9011, 16.37, 1.2008, 7.01, 0.9011, 7.02)),
    ("tt", 1.5, 2e-3, ret_figure_set(0.9005, 14.54, 1.2000, 7.09, 0.9006, 6.70)),
    ("ss_hot", 1.8, 2e-3, ret_figure_set(0.8990, 12.30, 1.2005, 4.90, 0.9220, 8.54)),
    ("ss_hot", 1.5, 20e-6, ret_figure_set(0.9002, 14.85, 1.2006, 6.90, 0.9170, 4.46)),
]


@pytest.mark.parametrize("rows", [RET_ROWS, RET_ROWS[::-1]])
def test_ret_worst_in_either_order(rows):
    every = datasheet.ret_worst(rows)
    assert every["entry_min_v"] == ("ss_hot, 1.8 V, 2 mA", 0.8990)
    assert every["entry_settle_us"] == ("tt, 1.8 V, 20 uA", 16.37)
    assert every["exit_max_v"] == ("tt, 1.8 V, 20 uA", 1.2008)
    assert every["exit_settle_us"] == ("tt, 1.5 V, 2 mA", 7.09)
    assert every["startup_peak_v"] == ("ss_hot, 1.8 V, 2 mA", 0.9220)
    assert every["startup_settle_us"] == ("ss_hot, 1.8 V, 2 mA", 8.54)


@pytest.mark.parametrize("rows", [RET_ROWS, RET_ROWS[::-1]])
def test_ret_section_holds_each_corners_worst(rows):
    lines = datasheet.ret_section(rows)
    assert lines[0] == ("| corner | lowest after entry | entry settling | highest after exit | exit settling "
                        "| start-up peak | start-up settling |")
    assert "| tt | 0.9005 V | 16.37 us | 1.2008 V | 7.09 us | 0.9011 V | 7.02 us |" in lines
    assert "| ss_hot | 0.8990 V | 14.85 us | 1.2006 V | 6.90 us | 0.9220 V | 8.54 us |" in lines
    assert len(lines) == 6
    assert lines[-1] == ("Worst of all: lowest after entry 0.8990 V (ss_hot, 1.8 V, 2 mA); entry settling "
                         "16.37 us (tt, 1.8 V, 20 uA); highest after exit 1.2008 V (tt, 1.8 V, 20 uA); exit "
                         "settling 7.09 us (tt, 1.5 V, 2 mA); start-up peak 0.9220 V (ss_hot, 1.8 V, 2 mA); "
                         "start-up settling 8.54 us (ss_hot, 1.8 V, 2 mA).")


def test_plot_ret_reads_every_run_in_corner_order(tmp_path):
    corners = {"tt": {"temp": 27, "vdd": 1.8}}
    runs = {("tt", 1.8, 2e-3): ret_run(tmp_path, "a", entry=0.905, iload=2e-3),
            ("tt", 1.5, 20e-6): ret_run(tmp_path, "b", vdd=1.5)}
    rows = datasheet.plot_ret(runs, corners, tmp_path / "ret.png", "abc1234")
    assert [row[:3] for row in rows] == [("tt", 1.5, 20e-6), ("tt", 1.8, 2e-3)]
    assert rows[1][3]["entry_min_v"] == pytest.approx(0.845, abs=1e-6)
    assert 0 < os.path.getsize(tmp_path / "ret.png") <= datasheet.PNG_LIMIT


@pytest.mark.parametrize("plot, fixed", [("loop", "ret=0"), ("iq", "ret=0"), ("step", None)])
def test_sim_sets_the_fixed_parameters(monkeypatch, plot, fixed):
    seen = {}

    class Done:
        returncode, stdout, stderr = 0, "", ""

    def run(command, **kwargs):
        seen["command"] = command
        return Done()

    monkeypatch.setattr(datasheet.subprocess, "run", run)
    datasheet.sim(plot, "build/nowhere")
    pairs = [seen["command"][k + 1] for k, word in enumerate(seen["command"]) if word == "--at"]
    assert (fixed in pairs) if fixed else not any(pair.startswith("ret=") for pair in pairs)
