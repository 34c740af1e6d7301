"""Known answers for the model bench's fits and readers (measure/model.py), and the model itself."""

import os
import re
import subprocess

import numpy as np
import pytest

from measure import model
from measure.waveforms import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UT = 0.025852  # V, at 27 C


# --- hm_ota: Ipu tanh(Gm Vd / Ipu) above the offset, Ipd tanh(Gm Vd / Ipd) below

def ota_table(gm=100e-6, ipu=8e-6, ipd=6e-6, voff=2e-3):
    vd = np.arange(-0.5, 0.5 + 1e-9, 0.5e-3)
    return vd, model.ota_current(vd - voff, gm, ipu, ipd)


def test_ota_fit_known_answer():
    vd, current = ota_table()
    fit = model.fit_ota(vd, current)
    assert fit["gm"] == pytest.approx(100e-6, rel=0.01)
    assert fit["ipu"] == pytest.approx(8e-6, rel=0.01)
    assert fit["ipd"] == pytest.approx(6e-6, rel=0.01)
    assert fit["voff"] == pytest.approx(2e-3, abs=0.1e-3)
    assert fit["ipd_sat_ratio"] == pytest.approx(1.0, abs=0.01)


def test_ota_fit_tells_pull_up_from_pull_down():
    vd, current = ota_table(ipu=3e-6, ipd=12e-6)
    fit = model.fit_ota(vd, current)
    assert fit["ipu"] == pytest.approx(3e-6, rel=0.01)
    assert fit["ipd"] == pytest.approx(12e-6, rel=0.01)


def test_ota_fit_gm_not_halved():
    vd, current = ota_table(gm=50e-6)
    assert model.fit_ota(vd, current)["gm"] == pytest.approx(50e-6, rel=0.01)


def test_ota_current_continuous_in_value_and_slope():
    h = 1e-7
    left, zero, right = model.ota_current([-h, 0.0, h], 100e-6, 8e-6, 3e-6)
    assert zero == 0
    assert (right - zero) / h == pytest.approx((zero - left) / h, rel=1e-3)


def test_ota_fit_refuses_a_swapped_sign():
    vd, current = ota_table()
    with pytest.raises(MeasureError, match="upwards"):
        model.fit_ota(vd, -current)


def test_ota_fit_refuses_a_short_sweep():
    vd, current = ota_table()
    inside = np.abs(vd) < 0.2
    with pytest.raises(MeasureError, match="does not reach"):
        model.fit_ota(vd[inside], current[inside])


def test_ota_fit_refuses_garbage():
    vd, current = ota_table()
    current[100] = np.nan
    with pytest.raises(MeasureError):
        model.fit_ota(vd, current)
    with pytest.raises(MeasureError):
        model.fit_ota(vd[:5], current[:5])


# --- pass_device: EKV law

KNOWN_EKV = {"is": 160e-6, "vt": 0.57, "n": 1.35, "lambda": 0.15, "theta": 0.2}


def ekv_table(**overrides):
    p = {**KNOWN_EKV, **overrides}
    vsg, vsd = np.meshgrid(np.arange(0.40, 0.95, 0.01), np.arange(0.1, 0.85, 0.05))
    current = model.ekv_current(vsg, vsd, p["is"], p["vt"], p["n"], p["lambda"], p["theta"], UT)
    return vsg.ravel(), vsd.ravel(), current.ravel()


def test_ekv_fit_known_answer():
    params, rms, worst = model.fit_ekv(*ekv_table(), UT)
    for name, value in KNOWN_EKV.items():
        assert params[name] == pytest.approx(value, rel=0.02), name
    assert rms < 0.1 and worst < 0.5


def test_ekv_fit_follows_a_doubled_current():
    vsg, vsd, current = ekv_table()
    params, _, _ = model.fit_ekv(vsg, vsd, 2 * current, UT)
    reference, _, _ = model.fit_ekv(vsg, vsd, current, UT)
    ratio = (model.ekv_current(0.8, 0.5, params["is"], params["vt"], params["n"], params["lambda"], params["theta"], UT)
             / model.ekv_current(0.8, 0.5, reference["is"], reference["vt"], reference["n"], reference["lambda"],
                                 reference["theta"], UT))
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_ekv_fit_refuses_garbage():
    vsg, vsd, current = ekv_table()
    bad = current.copy()
    bad[7] = -1e-6
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_ekv(vsg, vsd, bad, UT)
    with pytest.raises(MeasureError):
        model.fit_ekv(vsg[:5], vsd[:5], current[:5], UT)


def test_gate_levels_known_answer():
    vdd = 1.8
    vg = np.arange(0.0, vdd, 1e-3)
    vsg = vdd - vg
    current = model.ekv_current(vsg, 0.6, **{"is_": 160e-6, "vt": 0.57, "n": 1.35, "lam": 0.15, "theta": 0.2, "ut": UT})
    light, heavy = model.gate_levels(vg, current, vdd)
    for level, target in ((light, model.I_LIGHT), (heavy, model.I_HEAVY)):
        got = model.ekv_current(level, 0.6, 160e-6, 0.57, 1.35, 0.15, 0.2, UT)
        assert got == pytest.approx(target, rel=0.01)
    with pytest.raises(MeasureError, match="does not reach"):
        model.gate_levels(vg, current * 1e-3, vdd)


# --- readers and the deck's changes

NETLIST = """* extracted
.subckt kanso_rail_core VIN VOUT GND EN VREF IBIAS FB_DIV FB_AMP
X78 gate cc_zero cap_cmim l=65.8u w=65.8u
X190 gate cc_zero cap_cmim l=65.8u
+ w=65.8u
X82 VIN xota_ffn cap_cmim l=30u w=30u
X206 VOUT cc_zero GND rppd l=38u w=1u b=0
Cw119 VIN gate 8.11715e-14
Cw133 VOUT gate 2.96167e-14
Cw140 cc_zero gate 30f
Cw48 GND gate 4.66916e-14
Cw165 gate xota_x 9.24096e-15
Cw3 EN IBIAS 2.8486e-15
.ends
"""


def test_compensation_devices_read():
    caps, resistor = model.compensation_devices(NETLIST)
    assert caps == [("65.8u", "65.8u"), ("65.8u", "65.8u")]
    assert resistor == ("1u", "38u", "0")


def test_compensation_devices_missing_fails():
    with pytest.raises(MeasureError, match="cap_cmim"):
        model.compensation_devices(NETLIST.replace("cc_zero cap_cmim", "other cap_cmim"))
    with pytest.raises(MeasureError, match="rppd"):
        model.compensation_devices(NETLIST.replace("X206", "* X206"))


def test_gate_wiring_known_answer():
    sums = model.gate_wiring(NETLIST)
    assert sums["vin"] == pytest.approx(81.1715e-15)
    assert sums["vout"] == pytest.approx(29.6167e-15)
    assert sums["cc_zero"] == pytest.approx(30e-15)
    assert sums["other"] == pytest.approx(46.6916e-15 + 9.24096e-15)


def test_gate_wiring_garbled_fails():
    with pytest.raises(MeasureError, match="not a SPICE number"):
        model.gate_wiring(NETLIST.replace("8.11715e-14", "8.1x"))
    with pytest.raises(MeasureError, match="no wiring"):
        model.gate_wiring("* nothing\nR1 a b 1k\n")


def test_spice_number():
    assert model.spice_number("65.8u") == pytest.approx(65.8e-6)
    assert model.spice_number("0.12m") == pytest.approx(0.12e-3)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("3e-16") == pytest.approx(3e-16)
    assert model.spice_number("2pF") == pytest.approx(2e-12)


def test_read_vectors(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n")
    scale, (a, b) = model.read_vectors(str(path), 2)
    assert list(scale) == [0, 1] and list(a) == [1, 3] and list(b) == [2, 4]
    path.write_text(" 0 1 0 2\n 1 3 2 4\n")
    with pytest.raises(MeasureError, match="another scale"):
        model.read_vectors(str(path), 2)
    path.write_text(" 0 1 0 2\n 1 3 1\n")
    with pytest.raises(MeasureError):
        model.read_vectors(str(path), 2)
    with pytest.raises(MeasureError):
        model.read_vectors(str(tmp_path / "missing.txt"), 2)


def test_read_complex_and_row(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 1 2 1e6 3 -4\n")
    frequency, (a, b) = model.read_complex(str(path), 2)
    assert frequency[0] == 1e6 and a[0] == 1 + 2j and b[0] == 3 - 4j
    path.write_text("1e6 1 nan\n")
    with pytest.raises(MeasureError):
        model.read_row(str(path), 3)
    path.write_text("")
    with pytest.raises(MeasureError):
        model.read_row(str(path), 3)


def test_step_deck_swaps():
    with open(os.path.join(ROOT, model.STEP_DECK)) as handle:
        text = handle.read()
    swapped = model.swap_dut(text, "ndut VIN VOUT 0 EN VREF IBIAS kanso_rail_va")
    assert "ndut VIN VOUT 0 EN VREF IBIAS kanso_rail_va" in swapped
    assert not re.search(r"^xdut ", swapped, re.M)
    assert model.CORE_INCLUDE not in model.swap_core_include(text, "* none")
    with pytest.raises(MeasureError, match="0 DUT lines"):
        model.swap_dut(swapped, "x")
    with pytest.raises(MeasureError, match="2 DUT lines"):
        model.swap_dut(text + "xdut a b c kanso_rail\n", "x")


def test_undershoot_error_known_answer():
    assert model.undershoot_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.undershoot_error_pct(90.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        model.undershoot_error_pct(90.0, 0.0)


# --- the model itself

def test_model_is_continuous_time_only():
    with open(os.path.join(ROOT, "model", "kanso_rail.va")) as handle:
        code = re.sub(r"//.*", "", handle.read())
    for word in ("@", "cross", "above", "timer", "transition", "idtmod", "absdelay", "initial_step", "final_step",
                 "last_crossing", "slew"):
        assert not re.search(rf"(?<![\w$]){re.escape(word)}(?!\w)", code), word


def test_model_parameters_are_instance_parameters_with_units():
    with open(os.path.join(ROOT, "model", "kanso_rail.va")) as handle:
        lines = [line for line in handle if re.search(r"\bparameter\s+real\b", line)]
    names = set()
    for line in lines:
        assert '(* type = "instance" *)' in line, line
        assert re.search(r"//\s*(S|A|V|s|F|Ohm|1|1/V)\b", line), line
        names.add(re.search(r"real\s+(\w+)", line)[1])
    assert names == {name for name, _, _ in model.PRINTED}


def test_model_regulates_and_its_ota_sign(tmp_path):
    """The compiled model at two DC points: VOUT at VREF (rtop + rbot) / rbot, which holds only if OUT rises
    when FB rises above REF (design review R1). The model must be built (make model)."""
    osdi = os.path.join(ROOT, "build", "model", "kanso_rail.osdi")
    assert os.path.isfile(osdi), "build/model/kanso_rail.osdi is missing: make model"
    deck = tmp_path / "dc.sp"
    deck.write_text(f"""kanso_rail model at one DC point
.model kanso_rail_va kanso_rail
vin VIN 0 1.8
ven EN 0 1.8
vref VREF 0 0.6
ibias VIN IBIAS 1u
iload VOUT 0 1m
ndut VIN VOUT 0 EN VREF IBIAS kanso_rail_va gm=100u ipu=8u ipd=8u go=80n vsgq=0.65 is=160u vt=0.57 n=1.35
+ lambda=0.15 theta=0.2 rtop=600k rbot=600k
.control
pre_osdi {osdi}
op
print v(vout)
alter vref dc = 0.55
op
print v(vout)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    values = [float(v) for v in re.findall(r"^v\(vout\) = (\S+)", done.stdout, re.M)]
    assert len(values) == 2, done.stdout
    assert values[0] == pytest.approx(1.2, abs=0.01)
    assert values[1] == pytest.approx(1.1, abs=0.01)


def test_bench_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    """A check that can't run fails: no folder, header or netlist from signoff means exit 1."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert model.main() == 1
    assert "missing" in capsys.readouterr().err
