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


# --- hm_ota: Ipu tanh(Gm Vd / Ipu) above the offset, Ipd tanh(Gm Vd / Ipd) below, and the release
# boost Iboost (1 + tanh((Vd - Vboost) / Wboost)) / 2

KNOWN_BOOST = {"iboost": 6e-6, "vboost": 0.045, "wboost": 2e-3}


def ota_table(gm=100e-6, ipu=2e-6, ipd=6e-6, voff=2e-3, gmu=25e-6, **boost):
    """The OTA's output current and its boost switch's current, as the ota deck writes them."""
    b = {**KNOWN_BOOST, **boost}
    vd = np.arange(-0.5, 0.5 + 1e-9, 0.25e-3)
    current = model.ota_current(vd - voff, gm, ipu, ipd, b["iboost"], b["vboost"], b["wboost"], gmu)
    return vd, current, b["iboost"] * model.boost_share(vd - voff, b["vboost"], b["wboost"])


def test_ota_fit_known_answer():
    fit = model.fit_ota(*ota_table())
    assert fit["gm"] == pytest.approx(100e-6, rel=0.01)
    assert fit["ipu"] == pytest.approx(2e-6, rel=0.01)
    assert fit["ipd"] == pytest.approx(6e-6, rel=0.01)
    assert fit["voff"] == pytest.approx(2e-3, abs=0.1e-3)
    assert fit["iboost"] == pytest.approx(6e-6, rel=0.01)
    assert fit["vboost"] == pytest.approx(0.045, abs=0.2e-3)
    assert fit["wboost"] == pytest.approx(2e-3, rel=0.1)
    assert fit["gmu"] == pytest.approx(25e-6, rel=0.02)
    assert fit["ipd_sat_ratio"] == pytest.approx(1.0, abs=0.01)
    assert fit["ipu_sat_ratio"] == pytest.approx(1.0, abs=0.01)
    assert fit["boost_sat_ratio"] == pytest.approx(1.0, abs=0.01)


def test_ota_fit_follows_the_mirror_share():
    assert model.fit_ota(*ota_table(gmu=40e-6))["gmu"] == pytest.approx(40e-6, rel=0.02)
    assert model.fit_ota(*ota_table(gmu=10e-6))["gmu"] == pytest.approx(10e-6, rel=0.05)


def test_pull_up_known_answer():
    gm, ipu, gmu = 100e-6, 2e-6, 20e-6
    h = 1e-7
    assert model.pull_up(h, gm, ipu, gmu) / h == pytest.approx(gm, rel=1e-3)
    assert model.pull_up(1.0, gm, ipu, gmu) == pytest.approx(ipu, rel=1e-6)
    # at 50 mV: 1 uA tanh(80 uS 50 mV / 1 uA) + 1 uA tanh(20 uS 50 mV / 1 uA)
    assert model.pull_up(0.05, gm, ipu, gmu) == pytest.approx(1e-6 * (np.tanh(4.0) + np.tanh(1.0)), rel=1e-6)


def test_ota_fit_tells_pull_up_from_pull_down():
    fit = model.fit_ota(*ota_table(ipu=3e-6, ipd=12e-6))
    assert fit["ipu"] == pytest.approx(3e-6, rel=0.01)
    assert fit["ipd"] == pytest.approx(12e-6, rel=0.01)


def test_ota_fit_tells_mirror_from_boost():
    fit = model.fit_ota(*ota_table(ipu=4e-6, iboost=2e-6))
    assert fit["ipu"] == pytest.approx(4e-6, rel=0.01)
    assert fit["iboost"] == pytest.approx(2e-6, rel=0.01)


def test_ota_fit_follows_the_boost_threshold_and_width():
    fit = model.fit_ota(*ota_table(vboost=0.09, wboost=4e-3))
    assert fit["vboost"] == pytest.approx(0.09, abs=0.2e-3)
    assert fit["wboost"] == pytest.approx(4e-3, rel=0.1)


def test_ota_fit_gm_not_halved():
    assert model.fit_ota(*ota_table(gm=50e-6))["gm"] == pytest.approx(50e-6, rel=0.01)


def test_ota_current_continuous_in_value_and_slope():
    h = 1e-7
    left, zero, right = model.ota_current([-h, 0.0, h], 100e-6, 8e-6, 3e-6, 6e-6, 0.05, 2e-3)
    assert zero == pytest.approx(0, abs=1e-15)
    assert (right - zero) / h == pytest.approx((zero - left) / h, rel=1e-3)
    # the boost adds its current past its threshold, smoothly
    vd = [0.03, 0.05, 0.07]
    boost = model.ota_current(vd, 100e-6, 2e-6, 3e-6, 6e-6, 0.05, 2e-3) - model.ota_current(vd, 100e-6, 2e-6, 3e-6)
    assert boost == pytest.approx([0, 3e-6, 6e-6], abs=1e-12)


def test_fit_boost_refuses_garbage():
    vd, _, boost = ota_table()
    with pytest.raises(MeasureError, match="does not reach"):
        model.fit_boost(vd[vd < 0.3], boost[vd < 0.3], 2e-3)
    bad = boost.copy()
    bad[:1000] = 3e-6
    with pytest.raises(MeasureError, match="on below the offset"):
        model.fit_boost(vd, bad, 2e-3)
    bad = boost.copy()
    bad[2300] = 0
    with pytest.raises(MeasureError, match="times"):
        model.fit_boost(vd, bad, 2e-3)
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_boost(vd, np.where(vd > 0.2, np.inf, boost), 2e-3)


def test_ota_fit_refuses_a_swapped_sign():
    vd, current, boost = ota_table()
    with pytest.raises(MeasureError, match="upwards"):
        model.fit_ota(vd, -current, boost)


def test_ota_fit_refuses_a_boost_of_the_wrong_sign_or_side():
    vd, current, boost = ota_table()
    with pytest.raises(MeasureError, match="boost carries"):
        model.fit_ota(vd, current, -boost)
    # a boost that is on below REF and off above it
    with pytest.raises(MeasureError):
        model.fit_ota(vd, current, boost[::-1])
    with pytest.raises(MeasureError, match="boost carries"):
        model.fit_ota(vd, current, np.zeros_like(boost))


def test_ota_fit_refuses_a_short_sweep():
    vd, current, boost = ota_table()
    inside = np.abs(vd) < 0.2
    with pytest.raises(MeasureError, match="does not reach"):
        model.fit_ota(vd[inside], current[inside], boost[inside])


def test_ota_fit_refuses_garbage():
    vd, current, boost = ota_table()
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        model.fit_ota(vd, bad, boost)
    bad = boost.copy()
    bad[2000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_ota(vd, current, bad)
    with pytest.raises(MeasureError):
        model.fit_ota(vd, current, boost[:-1])
    with pytest.raises(MeasureError):
        model.fit_ota(vd[:5], current[:5], boost[:5])


# --- the boost's switching time

def test_lag_known_answer():
    t = np.linspace(0, 5e-6, 5001)
    step = model.lag(t, np.where(t > 0, 1.0, 0.0), 1e-6)
    assert np.interp(1e-6, t, step) == pytest.approx(1 - np.exp(-1), rel=1e-3)
    # a ramp comes out tau late
    ramp = model.lag(t, 1e6 * t, 0.5e-6)
    assert ramp[-1] == pytest.approx(1e6 * (t[-1] - 0.5e-6), rel=1e-3)


def boost_transient(tboost=600e-9, tota=80e-9, vboost=0.05, wboost=2e-3, iboost=6e-6):
    """Vd ramped at 0.1 V/us from 0 to 0.2 V and back, and the boost that the model makes of it."""
    t = np.arange(0, 13e-6, 2e-9)
    vd = np.interp(t, [0, 3e-6, 5e-6, 8e-6, 10e-6, 13e-6], [0, 0, 0.2, 0.2, 0, 0])
    return t, vd, iboost * model.boost_model_share(t, vd, vboost, wboost, tboost, tota)


def test_boost_time_known_answer():
    t, vd, boost = boost_transient()
    tboost, on, off = model.fit_boost_time(t, vd, boost, 6e-6, 0.05, 2e-3, 80e-9)
    assert tboost == pytest.approx(600e-9, rel=0.02)
    # a step through the lags: half of it after about (tboost + tota) ln 2 at least
    assert 0.4e-6 < on < 0.8e-6 and 0.4e-6 < off < 0.8e-6


def test_boost_time_follows_a_doubled_lag():
    t, vd, boost = boost_transient(tboost=1.2e-6)
    assert model.fit_boost_time(t, vd, boost, 6e-6, 0.05, 2e-3, 80e-9)[0] == pytest.approx(1.2e-6, rel=0.02)


def test_boost_time_refuses_garbage():
    t, vd, boost = boost_transient()
    with pytest.raises(MeasureError, match="passes half"):
        model.fit_boost_time(t, vd, np.zeros_like(boost), 6e-6, 0.05, 2e-3, 80e-9)
    with pytest.raises(MeasureError, match="passes half"):
        model.fit_boost_time(t, vd, 6e-6 - boost, 6e-6, 0.05, 2e-3, 80e-9)
    # faster than the inner poles alone
    with pytest.raises(MeasureError, match="faster"):
        model.fit_boost_time(t, vd, boost, 6e-6, 0.05, 2e-3, 2e-6)
    bad = boost.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_boost_time(t, vd, bad, 6e-6, 0.05, 2e-3, 80e-9)
    with pytest.raises(MeasureError):
        model.fit_boost_time(t[::-1], vd, boost, 6e-6, 0.05, 2e-3, 80e-9)


# --- the load boost: the tail's growth per ampere of pass current, and its lag

def sense_sweep(ratio=6.3e-4, i0=0.92e-6, curve=0.0):
    """The tail over a gate sweep, pass current falling from past 2 mA to off, as the sense deck writes it."""
    ipass = np.concatenate((np.geomspace(2.3e-3, 1e-9, 400), [1e-11]))
    return ipass, i0 + ratio * ipass + curve * ipass ** 2


def test_sense_ratio_known_answer():
    ratio, errors = model.fit_sense_ratio(*sense_sweep(), 0.92e-6)
    assert ratio == pytest.approx(6.3e-4, rel=1e-3)
    for error in errors.values():
        assert error == pytest.approx(0, abs=0.01)


def test_sense_ratio_follows_a_doubled_ratio_and_reports_a_bent_tail():
    assert model.fit_sense_ratio(*sense_sweep(ratio=12.6e-4), 0.92e-6)[0] == pytest.approx(12.6e-4, rel=1e-3)
    # a tail that bends up: the line through rest and 2 mA runs over it at 200 uA
    ipass, tail = sense_sweep(ratio=4e-4, curve=0.1)
    ratio, errors = model.fit_sense_ratio(ipass, tail, 0.92e-6)
    assert ratio == pytest.approx(4e-4 + 0.1 * 2e-3, rel=1e-3)
    expected = 100 * (0.92e-6 + ratio * 200e-6 - (0.92e-6 + 4e-4 * 200e-6 + 0.1 * 200e-6 ** 2)) / (
        0.92e-6 + 4e-4 * 200e-6 + 0.1 * 200e-6 ** 2)
    assert errors["check"] == pytest.approx(expected, rel=1e-3)
    assert errors["check"] > 1
    assert errors["heavy"] == pytest.approx(0, abs=1e-6)


def test_sense_ratio_refuses_garbage():
    ipass, tail = sense_sweep()
    # a swapped sign: the tail falls as the pass current grows
    with pytest.raises(MeasureError, match="does not grow"):
        model.fit_sense_ratio(*sense_sweep(ratio=-1e-4), 0.92e-6)
    with pytest.raises(MeasureError, match="does not reach"):
        model.fit_sense_ratio(ipass[ipass < 1.5e-3], tail[ipass < 1.5e-3], 0.92e-6)
    with pytest.raises(MeasureError, match="not off"):
        model.fit_sense_ratio(ipass[ipass > 1e-4], tail[ipass > 1e-4], 0.92e-6)
    with pytest.raises(MeasureError, match="not the OTA's own"):
        model.fit_sense_ratio(ipass, tail, 1.84e-6)
    bad = tail.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_sense_ratio(ipass, bad, 0.92e-6)
    with pytest.raises(MeasureError, match="equal length"):
        model.fit_sense_ratio(ipass, tail[:-1], 0.92e-6)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_sense_ratio(ipass, tail - 1e-6, 0.92e-6)


def sense_transient(tau=530e-9, hold=10e-6, edge=0.1e-6):
    """The static tail stepped up and back down as the sense lag deck does it, and the tail through a lag."""
    t = np.arange(0, 3 * hold + 2 * edge, 2e-9)
    static = np.interp(t, [0, hold, hold + edge, 2 * hold + edge, 2 * hold + 2 * edge, 3 * hold + 2 * edge],
                       [0.93e-6, 0.93e-6, 2.2e-6, 2.2e-6, 0.93e-6, 0.93e-6])
    return t, model.lag(t, static, tau), static, 2 * hold + edge


def test_sense_lag_known_answer():
    t, tail, static, turn = sense_transient()
    tau, rise, fall = model.fit_sense_lag(t, tail, static, turn)
    assert tau == pytest.approx(530e-9, rel=0.01)
    assert rise == pytest.approx(530e-9, rel=0.01) and fall == pytest.approx(530e-9, rel=0.01)
    assert model.fit_sense_lag(*sense_transient(tau=1.06e-6))[0] == pytest.approx(1.06e-6, rel=0.01)


def test_sense_lag_refuses_garbage():
    t, tail, static, turn = sense_transient()
    # the tail ahead of the pass current
    with pytest.raises(MeasureError, match="leads"):
        model.fit_sense_lag(t, static, tail, turn)
    # a lag too long for the holds to settle
    with pytest.raises(MeasureError, match="not settled"):
        model.fit_sense_lag(*sense_transient(tau=4e-6))
    with pytest.raises(MeasureError, match="rise"):
        model.fit_sense_lag(t, 3.13e-6 - tail, 3.13e-6 - static, turn)
    with pytest.raises(MeasureError, match="turn back"):
        model.fit_sense_lag(t, tail, static, t[-1] + 1e-6)
    with pytest.raises(MeasureError, match="does not match"):
        model.fit_sense_lag(t, tail, static[:-1], turn)
    bad = tail.copy()
    bad[100] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_sense_lag(t, bad, static, turn)


# --- the power-up hold: VIN at which EN_I rises, EN tied to VIN

def release_ramp(vready=1.232, wready=4e-3, vdd=1.8):
    vin = np.linspace(0, vdd, 5001)
    en_i = vin * 0.5 * (1 + np.tanh((vin - vready) / wready))
    # below the thresholds the logic has no levels
    en_i = np.where(vin < 0.6, 0.6 * vin, en_i)
    return vin, en_i


def test_release_known_answer():
    vready, wready = model.fit_release(*release_ramp(), 1.8)
    assert vready == pytest.approx(1.232, abs=0.2e-3)
    assert wready == pytest.approx(4e-3, rel=0.05)
    vready, wready = model.fit_release(*release_ramp(vready=1.343, wready=8e-3, vdd=1.5), 1.5)
    assert vready == pytest.approx(1.343, abs=0.2e-3)
    assert wready == pytest.approx(8e-3, rel=0.05)


def test_release_of_a_latch_gets_the_least_width():
    vin, _ = release_ramp()
    en_i = np.where(vin >= 1.232, vin, 0.0)
    vready, wready = model.fit_release(vin, en_i, 1.8)
    assert vready == pytest.approx(1.232, abs=1e-3)
    assert wready == model.W_READY_MIN


def test_release_refuses_garbage():
    vin, en_i = release_ramp()
    with pytest.raises(MeasureError, match="not let go"):
        model.fit_release(vin, 0.01 * en_i, 1.8)
    with pytest.raises(MeasureError, match="does not hold"):
        model.fit_release(vin, vin, 1.8)
    with pytest.raises(MeasureError, match="short of the supply"):
        model.fit_release(vin[vin < 1.5], en_i[vin < 1.5], 1.8)
    # a glitch: EN_I up, down and up again
    bad = en_i.copy()
    bad[(vin > 1.0) & (vin < 1.01)] = 1.0
    with pytest.raises(MeasureError, match="times"):
        model.fit_release(vin, bad, 1.8)
    bad = en_i.copy()
    bad[4000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_release(vin, bad, 1.8)
    with pytest.raises(MeasureError, match="rising sweep"):
        model.fit_release(vin[::-1], en_i[::-1], 1.8)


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
Cw109 GND xota_x 9.21072e-15
Cw7 xota_nref xota_x 2f
Cw8 xota_nup xenable_off 3e-15
Cw9 reff xota_tail 6.17579e-15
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
    assert sums["vin"] == pytest.approx(81.1715e-15, rel=1e-6)
    assert sums["vout"] == pytest.approx(29.6167e-15, rel=1e-6)
    assert sums["cc_zero"] == pytest.approx(30e-15, rel=1e-6)
    # the wiring to hm_ota's inner nets goes with the ota decks, not with the rest
    assert sums["ota"] == pytest.approx(9.24096e-15, rel=1e-6)
    assert sums["other"] == pytest.approx(46.6916e-15, rel=1e-6)


def test_ota_wiring_known_answer():
    caps = model.ota_wiring(NETLIST)
    assert sorted(caps) == sorted([("OUT", "X", pytest.approx(9.24096e-15, rel=1e-6)),
                                   ("GND", "X", pytest.approx(9.21072e-15, rel=1e-6)),
                                   ("NREF", "X", pytest.approx(2e-15, rel=1e-6)),
                                   ("NUP", "GND", pytest.approx(3e-15, rel=1e-6)),
                                   ("REF", "TAIL", pytest.approx(6.17579e-15, rel=1e-6))])


def test_ota_wiring_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="inner net"):
        model.ota_wiring(NETLIST.replace("xota_", "xbias_"))
    with pytest.raises(MeasureError, match="not a SPICE number"):
        model.ota_wiring(NETLIST.replace("9.21072e-15", "9.2q"))


def test_wired_subcircuit():
    leaf = "* leaf\n.subckt hm_ota VIN GND OUT\nm1 NREF X VIN GND x\n.ends hm_ota\n"
    text = model.wired_subcircuit(leaf, [("OUT", "X", 9e-15), ("NREF", "GND", 2e-15)])
    lines = text.splitlines()
    assert lines[-1] == ".ends hm_ota"
    assert "cwire0 OUT X 9e-15" in lines and "cwire1 NREF GND 2e-15" in lines
    assert lines.index("cwire0 OUT X 9e-15") > lines.index("m1 NREF X VIN GND x")
    with pytest.raises(MeasureError, match="NUP"):
        model.wired_subcircuit(leaf, [("NUP", "GND", 2e-15)])
    with pytest.raises(MeasureError, match=".ends"):
        model.wired_subcircuit(leaf + ".subckt other a\n.ends other\n", [])
    with pytest.raises(MeasureError, match=".ends"):
        model.wired_subcircuit("* no subcircuit\n", [])


def test_device_current():
    assert model.device_current("xota", "xmp_bsw", "p") == "@n.xota.xmp_bsw.nsg13_hv_pmos[ids]"
    assert model.device_current("xota", "xmn_up1", "n") == "@n.xota.xmn_up1.nsg13_hv_nmos[ids]"


SCHEMATIC = """* schematic
.subckt kanso_rail_core VIN VOUT GND EN VREF IBIAS FB_DIV FB_AMP
xcc1 GATE CC_ZERO cap_cmim w=65.8u l=65.8u
xota VIN GND REFF FB_AMP GATE PB hm_ota
.ends
"""


def test_schematic_has_no_wiring():
    assert not model.extracted(SCHEMATIC) and model.extracted(NETLIST)
    assert model.ota_wiring(SCHEMATIC) == []
    assert sum(model.gate_wiring(SCHEMATIC).values()) == 0


def test_gate_wiring_garbled_fails():
    with pytest.raises(MeasureError, match="not a SPICE number"):
        model.gate_wiring(NETLIST.replace("8.11715e-14", "8.1x"))
    with pytest.raises(MeasureError, match="no wiring"):
        model.gate_wiring("* nothing on gate\nR1 a b 1k\nCw1 a b 1f\n")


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


def test_overshoot_error_known_answer():
    assert model.overshoot_error_pct(130.6, 200.6) == pytest.approx(34.895, rel=1e-4)
    assert model.overshoot_error_pct(240.0, 200.0) == pytest.approx(20.0)
    with pytest.raises(MeasureError, match="overshoot"):
        model.overshoot_error_pct(90.0, -5.0)
    with pytest.raises(MeasureError, match="not a number"):
        model.overshoot_error_pct(float("nan"), 200.0)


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


MODEL_PARAMS = ("gm=100u ipu=2u gmu=20u ipd=8u go=80n vsgq=0.65 is=160u vt=0.57 n=1.35 lambda=0.15 theta=0.2 "
                "rtop=600k rbot=600k iq=3u itail=1u")


def run_model_op(tmp_path, name, vin, instance, load="rload VOUT 0 1.2k", probes="v(vout) i(vin)"):
    """The compiled model at one operating point, EN tied to VIN: the printed values of probes."""
    osdi = os.path.join(ROOT, "build", "model", "kanso_rail.osdi")
    assert os.path.isfile(osdi), "build/model/kanso_rail.osdi is missing: make model"
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"""kanso_rail model: {name}
.model kanso_rail_va kanso_rail
vin VIN 0 {vin}
ven EN 0 {vin}
vref VREF 0 0.6
vbias BSUPPLY 0 {vin}
ibias BSUPPLY IBIAS 1u
{load}
ndut VIN VOUT 0 EN VREF IBIAS kanso_rail_va {MODEL_PARAMS} {instance}
.control
pre_osdi {osdi}
op
print {probes}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for probe in probes.split():
        found = re.findall(rf"^{re.escape(probe)} = (\S+)", done.stdout, re.M)
        assert len(found) == 1, done.stdout
        values[probe] = float(found[0])
    return values


def test_model_power_up_hold(tmp_path):
    """V_ready = 1.3 V: off at VIN = 1.2 V (gate at VIN, no output), on at 1.5 V; V_ready = 0 is no hold."""
    held = run_model_op(tmp_path, "held", 1.2, "vready=1.3 wready=10m")
    assert abs(held["v(vout)"]) < 0.01
    released = run_model_op(tmp_path, "released", 1.5, "vready=1.3 wready=10m")
    assert released["v(vout)"] == pytest.approx(1.2, abs=0.01)
    free = run_model_op(tmp_path, "free", 1.2, "vready=0")
    assert free["v(vout)"] > 1.0


def test_model_load_tracking_bias(tmp_path):
    """1/N = 1/1000 with I0 = 1 uA at 1 mA of load: the tail scale k = 1 + 1 mA / 1000 / 1 uA = 2, so the
    OTA's 3 uA of supply current doubles and the sense leg adds 1 uA: 4 uA more than with 1/N = 0."""
    load = "iload VOUT 0 0.999m"
    base = run_model_op(tmp_path, "base", 1.8, "ksense=0", load=load)
    boosted = run_model_op(tmp_path, "boosted", 1.8, "ksense=1m", load=load)
    assert boosted["v(vout)"] == pytest.approx(1.2, abs=0.01)
    # the pass device carries the 0.999 mA load and the divider's 1 uA
    extra = -(boosted["i(vin)"] - base["i(vin)"])
    assert extra == pytest.approx(3e-6 + 1e-6, rel=0.01)


def test_model_tail_follows_the_load_with_its_lag(tmp_path):
    """1/N = 1/1000, I0 = 1 uA, Iq = 3 uA, the load stepped from nothing to 1 mA at 5 us: the tail's scale
    goes from 1 to 2 through the lag Tsense, so Tsense after the step the supply current still lacks
    3 uA e^-1 = 1.10 uA of its final value. With Tsense = 40 us the shortfall 20 us after the step is
    3 uA e^-0.5 = 1.82 uA."""
    osdi = os.path.join(ROOT, "build", "model", "kanso_rail.osdi")
    assert os.path.isfile(osdi), "build/model/kanso_rail.osdi is missing: make model"

    def shortfall(tsense):
        deck = tmp_path / "lag.sp"
        deck.write_text(f"""kanso_rail model: the tail's lag
.model kanso_rail_va kanso_rail
vin VIN 0 1.8
ven EN 0 1.8
vref VREF 0 0.6
vbias BSUPPLY 0 1.8
ibias BSUPPLY IBIAS 1u
iload VOUT 0 pwl(0 0 5u 0 5.1u 1m)
cload VOUT 0 300p
ndut VIN VOUT 0 EN VREF IBIAS kanso_rail_va {MODEL_PARAMS} ksense=1m tsense={tsense}
.control
pre_osdi {osdi}
tran 20n 600u 0 200n
meas tran early find i(vin) at=25u
meas tran late find i(vin) at=600u
.endc
.end
""")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
        assert done.returncode == 0, done.stdout + done.stderr
        found = {name: re.findall(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M) for name in ("early", "late")}
        assert all(len(values) == 1 for values in found.values()), done.stdout
        # i(vin) is negative: the supply's current flows out of its + node
        return float(found["early"][0]) - float(found["late"][0])

    assert shortfall("20u") == pytest.approx(3e-6 * np.exp(-1), rel=0.05)
    assert shortfall("40u") == pytest.approx(3e-6 * np.exp(-0.5), rel=0.05)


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
