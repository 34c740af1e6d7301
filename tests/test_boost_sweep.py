import importlib.util
import os

import pytest

from measure.waveforms import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("boost_sweep", os.path.join(ROOT, "scripts/boost_sweep.py"))
boost_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(boost_sweep)

OTA = """* load boost
xmn_sdiode1 SENSE SENSE GND GND sg13_hv_nmos w=2u l=4u ng=1
xmn_boost1 PB SENSE GND GND sg13_hv_nmos w=1u l=4u ng=1
xmn_boost2 PB SENSE GND GND sg13_hv_nmos w=1u l=4u ng=1
* release boost
xmp_cmp X PB VIN VIN sg13_hv_pmos w=3u l=4u ng=1
"""


def test_no_boost_takes_every_copy_out():
    text = boost_sweep.with_copies(OTA, 0)
    assert boost_sweep.copy_units(text) == []
    assert [line for line in text.splitlines()] == [line for line in OTA.splitlines() if "xmn_boost" not in line]


def test_four_copies_in_place_of_two():
    text = boost_sweep.with_copies(OTA, 4)
    lines = text.splitlines()
    assert boost_sweep.copy_units(text) == [f"xmn_boost{k} PB SENSE GND GND sg13_hv_nmos w=1u l=4u ng=1"
                                            for k in range(1, 5)]
    # where the first copy stood: after the sense diode, before the release boost
    assert lines.index("xmn_boost1 PB SENSE GND GND sg13_hv_nmos w=1u l=4u ng=1") == 2
    assert lines[-1].startswith("xmp_cmp ")


def test_copies_of_two_sizes_fail():
    with pytest.raises(MeasureError):
        boost_sweep.with_copies(OTA.replace("xmn_boost2 PB SENSE GND GND sg13_hv_nmos w=1u",
                                            "xmn_boost2 PB SENSE GND GND sg13_hv_nmos w=2u"), 2)


def test_no_copy_unit_fails():
    with pytest.raises(MeasureError):
        boost_sweep.with_copies("* nothing\n", 2)


def test_the_design_has_two_copies():
    with open(os.path.join(ROOT, "netlist/hm_ota.spice")) as handle:
        assert len(boost_sweep.copy_units(handle.read())) == 2


def values_csv(tmp_path, bench, rows):
    folder = tmp_path / f"build/signoff/kanso_rail.sim.{bench}/spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def test_worst_is_the_lowest_margin_and_the_largest_step(tmp_path):
    values_csv(tmp_path, "loop", [("gain_margin", "tt iload=2m vdd=1.8", 15.0),
                                  ("gain_margin", "ff_cold iload=2m vdd=1.8", 13.5),
                                  ("gain_margin", "tt iload=20u vdd=1.8", 29.0)])
    values = boost_sweep.read_values(tmp_path, "loop")
    assert boost_sweep.worst(values, "gain_margin", False, 3) == ("ff_cold iload=2m vdd=1.8", 13.5)
    assert boost_sweep.worst(values, "gain_margin", True, 3) == ("tt iload=20u vdd=1.8", 29.0)
    assert boost_sweep.worst(values, "gain_margin", False, 2, "tt") == ("tt iload=2m vdd=1.8", 15.0)


def test_a_missing_point_fails(tmp_path):
    values_csv(tmp_path, "step", [("undershoot", "tt vdd=1.8", 170.0)])
    values = boost_sweep.read_values(tmp_path, "step")
    with pytest.raises(MeasureError):
        boost_sweep.worst(values, "undershoot", True, 2, "tt")


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        boost_sweep.read_values(tmp_path, "step")


def test_a_garbled_value_fails(tmp_path):
    values_csv(tmp_path, "step", [("undershoot", "tt vdd=1.8", "17o.0")])
    with pytest.raises(MeasureError):
        boost_sweep.read_values(tmp_path, "step")
