import importlib.util
import os

import pytest

from measure.waveforms import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("split_sweep", os.path.join(ROOT, "scripts/split_sweep.py"))
split_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(split_sweep)

OTA = """* load
xmn_diode1 NFB NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_split1 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_split2 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_split3 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
xmn_down1 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
"""


def gates(text):
    return [line.split()[2] for line in text.splitlines() if line.startswith("xmn_split")]


def test_regate_to_the_plain_mirror():
    assert gates(split_sweep.regate(OTA, 0)) == ["NFB", "NFB", "NFB"]


def test_regate_keeps_the_first_units_on_nref():
    assert gates(split_sweep.regate(OTA, 2)) == ["NREF", "NREF", "NFB"]


def test_regate_touches_nothing_else():
    other = [line for line in split_sweep.regate(OTA, 0).splitlines() if not line.startswith("xmn_split")]
    assert other == [line for line in OTA.splitlines() if not line.startswith("xmn_split")]


def test_the_design_has_split_units():
    with open(os.path.join(ROOT, "netlist/hm_ota.spice")) as handle:
        assert len(split_sweep.split_units(handle.read())) == 3


def values_csv(tmp_path, rows):
    folder = tmp_path / "build/signoff/kanso_rail.sim.step/spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},tt vdd={vdd},{value},mV,schematic"
                                                for row, vdd, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def test_row_value_takes_the_worst_in_either_order(tmp_path):
    values_csv(tmp_path, [("undershoot", 1.5, 120.0), ("undershoot", 1.8, 130.0), ("overshoot", 1.5, 90.0),
                          ("overshoot", 1.8, 80.0)])
    assert split_sweep.row_value(tmp_path, "undershoot", 2) == 130.0
    assert split_sweep.row_value(tmp_path, "overshoot", 2) == 90.0


def test_row_value_with_a_run_missing_fails(tmp_path):
    values_csv(tmp_path, [("undershoot", 1.8, 130.0)])
    with pytest.raises(MeasureError):
        split_sweep.row_value(tmp_path, "undershoot", 2)


def test_row_value_without_a_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        split_sweep.row_value(tmp_path, "undershoot", 2)
