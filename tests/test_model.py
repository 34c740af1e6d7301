"""Known answers for the model bench's fits and readers (measure/model.py), and the model itself."""

import os
import re
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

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


# --- the supply-ramp feed-forward: the held output's extra current per V/s of rising VIN

def feed_forward_run(cff=33e-12, slope=0.09e6, vdd=1.8, lag=0.3e-6):
    """VIN ramped from 0.5 V to vdd at `slope` and held, the output current a static part that grows
    with VIN (an output conductance) and, once VIN passes 1.1 V, cff times the slope through a
    first-order lag of `lag`; the DC sweep's static part alone. Returns the fit's arguments."""
    end = (vdd - 0.5) / slope
    t = np.linspace(0, end + 3e-6, 8001)
    vin = np.minimum(0.5 + slope * t, vdd)
    static = lambda v: 2e-9 + 40e-9 * (v - 1.5)
    on = (1.1 - 0.5) / slope
    extra = np.where((t > on) & (t <= end), cff * slope * (1 - np.exp(-np.maximum(t - on, 0) / lag)), 0.0)
    vin_dc = np.arange(vdd - 0.16, vdd + 0.01 + 1e-9, 1e-3)
    return t, vin, static(vin) + extra, vin_dc, static(vin_dc), end - 0.15 / slope, end


def test_feed_forward_known_answer():
    assert model.fit_feed_forward(*feed_forward_run()) == pytest.approx(33e-12, rel=0.01)
    assert model.fit_feed_forward(*feed_forward_run(cff=10e-12, slope=0.36e6, vdd=1.5)) == \
        pytest.approx(10e-12, rel=0.01)


def test_feed_forward_follows_a_doubled_capacitor_not_the_slope():
    one = model.fit_feed_forward(*feed_forward_run())
    assert model.fit_feed_forward(*feed_forward_run(cff=66e-12)) == pytest.approx(2 * one, rel=0.01)
    assert model.fit_feed_forward(*feed_forward_run(slope=0.18e6)) == pytest.approx(one, rel=0.01)


def test_feed_forward_refuses_garbage():
    t, vin, current, vin_dc, current_dc, start, end = feed_forward_run()
    # a pull-down while VIN rises: the feed-forward's sign swapped
    static = np.interp(vin, vin_dc, current_dc, left=current_dc[0])
    with pytest.raises(MeasureError, match="does not pull the gate up"):
        model.fit_feed_forward(t, vin, 2 * static - current, vin_dc, current_dc, start, end)
    # VIN falling over the window, within the DC sweep
    window = (t >= start) & (t <= end)
    falling = np.where(window, vin[window].min() + vin[window].max() - vin, vin)
    with pytest.raises(MeasureError, match="does not rise"):
        model.fit_feed_forward(t, falling, current, vin_dc, current_dc, start, end)
    with pytest.raises(MeasureError, match="outside the run"):
        model.fit_feed_forward(t, vin, current, vin_dc, current_dc, end, start)
    with pytest.raises(MeasureError, match="outside the DC sweep"):
        model.fit_feed_forward(t, vin, current, vin_dc[vin_dc > 1.75], current_dc[vin_dc > 1.75], start, end)
    bad = current.copy()
    bad[7000] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        model.fit_feed_forward(t, vin, bad, vin_dc, current_dc, start, end)
    with pytest.raises(MeasureError, match="one finite value"):
        model.fit_feed_forward(t, vin, current[:-1], vin_dc, current_dc, start, end)
    with pytest.raises(MeasureError, match="rising sweep"):
        model.fit_feed_forward(t[:10], vin[:10], current[:10], vin_dc, current_dc, start, end)


# --- ret_level: the select's threshold, the precharge path's R and C, the retention level's error

def ret_sweep(vret=0.55, wret=0.02, vdd=1.8):
    """RET_H over RET swept up from GND, as the ret_level deck gives it."""
    ret = np.arange(0, 1.2 + 1e-9, 1e-3)
    return ret, vdd * 0.5 * (1 + np.tanh((ret - vret) / wret))


def test_ret_select_known_answer():
    vret, wret = model.fit_ret_select(*ret_sweep(), 1.8)
    assert vret == pytest.approx(0.55, abs=0.5e-3)
    assert wret == pytest.approx(0.02, rel=0.05)
    vret, wret = model.fit_ret_select(*ret_sweep(vret=0.7, wret=0.04, vdd=1.5), 1.5)
    assert vret == pytest.approx(0.7, abs=0.5e-3)
    assert wret == pytest.approx(0.04, rel=0.05)


def test_ret_select_of_a_latch_gets_the_least_width():
    ret, _ = ret_sweep()
    vret, wret = model.fit_ret_select(ret, np.where(ret >= 0.6, 1.8, 0.0), 1.8)
    assert vret == pytest.approx(0.6, abs=1e-3)
    assert wret == model.W_RET_MIN


def test_ret_select_refuses_garbage():
    ret, ret_h = ret_sweep()
    with pytest.raises(MeasureError, match="not set"):
        model.fit_ret_select(ret, 0.3 * ret_h, 1.8)
    with pytest.raises(MeasureError, match="outside retention"):
        model.fit_ret_select(ret, np.full_like(ret, 1.8), 1.8)
    # the select set by a falling RET: the sweep read backwards
    with pytest.raises(MeasureError, match="rising sweep"):
        model.fit_ret_select(ret[::-1], ret_h, 1.8)
    bad = ret_h.copy()
    bad[(ret > 0.3) & (ret < 0.31)] = 1.8
    with pytest.raises(MeasureError, match="times"):
        model.fit_ret_select(ret, bad, 1.8)
    bad[700] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_ret_select(ret, bad, 1.8)


def test_series_rc_known_answer():
    omega = 2 * np.pi * 100e3
    resistance, capacitance = model.series_rc(1 / (125e3 + 1 / (1j * omega * 9.6e-12)), omega)
    assert resistance == pytest.approx(125e3, rel=1e-9)
    assert capacitance == pytest.approx(9.6e-12, rel=1e-9)
    # an inductor in place of the capacitor, a resistor of the wrong sign, nothing at all
    with pytest.raises(MeasureError, match="not a resistor and a capacitor"):
        model.series_rc(1 / (125e3 + 1j * omega * 1e-3), omega)
    with pytest.raises(MeasureError, match="not a resistor and a capacitor"):
        model.series_rc(1 / (-125e3 + 1 / (1j * omega * 9.6e-12)), omega)
    for admittance in (0, complex("nan")):
        with pytest.raises(MeasureError, match="no series"):
            model.series_rc(admittance, omega)


def test_level_error_known_answer():
    # 1% at one load and 0.2% at the other, in either order: the worse
    assert model.level_error_pct([0.909, 0.9018], [0.9, 0.9]) == pytest.approx(1.0)
    assert model.level_error_pct([0.9018, 0.909], [0.9, 0.9]) == pytest.approx(1.0)
    # in % of the transistors' level, not the model's
    assert model.level_error_pct([0.9], [0.88]) == pytest.approx(100 * 0.02 / 0.88)


def test_level_error_refuses_a_level_out_of_retention():
    with pytest.raises(MeasureError, match="model"):
        model.level_error_pct([1.2, 0.9], [0.9, 0.9])
    with pytest.raises(MeasureError, match="transistors"):
        model.level_error_pct([0.9, 0.9], [0.9, 1.2])
    with pytest.raises(MeasureError, match="not within"):
        model.level_error_pct([float("nan")], [0.9])
    with pytest.raises(MeasureError, match="levels"):
        model.level_error_pct([0.9], [0.9, 0.9])
    with pytest.raises(MeasureError, match="levels"):
        model.level_error_pct([], [])


# --- the start leg: the tail doubled once FB is Vlow below REF

def start_sweep(kstart=1.0, vlow=0.041, wlow=2e-3, rest=0.46e-6):
    """The tail over FB swept below REF, with the start leg on FB_LOW and without, as the start deck gives it."""
    vd = np.arange(-0.35, 0.05 + 1e-9, 0.25e-3)
    off = rest * (1 - 0.02 * vd)
    return vd, off * (1 + kstart * 0.5 * (1 + np.tanh((-vd - vlow) / wlow))), off


def test_start_known_answer():
    fit = model.fit_start(*start_sweep())
    assert fit["kstart"] == pytest.approx(1.0, rel=1e-3)
    assert fit["vlow"] == pytest.approx(0.041, abs=0.2e-3)
    assert fit["wlow"] == pytest.approx(2e-3, rel=0.1)
    # half the leg and a threshold twice as far, and back: each figure follows its own
    fit = model.fit_start(*start_sweep(kstart=0.5, vlow=0.082, wlow=4e-3))
    assert fit["kstart"] == pytest.approx(0.5, rel=1e-3)
    assert fit["vlow"] == pytest.approx(0.082, abs=0.2e-3)
    assert fit["wlow"] == pytest.approx(4e-3, rel=0.1)


def test_start_of_a_latch_gets_the_least_width():
    vd, _, off = start_sweep()
    fit = model.fit_start(vd, off * np.where(vd < -0.041, 2.0, 1.0), off)
    assert fit["vlow"] == pytest.approx(0.041, abs=0.3e-3)
    assert fit["wlow"] == model.W_LOW_MIN


def test_start_refuses_garbage():
    vd, on, off = start_sweep()
    # the leg on above REF and off below it: the sign swapped
    with pytest.raises(MeasureError, match="adds"):
        model.fit_start(vd, off * (1 + 0.5 * (1 + np.tanh((vd - 0.041) / 2e-3))), off)
    # with and without swapped: the leg takes current away
    with pytest.raises(MeasureError, match="adds"):
        model.fit_start(vd, off, on)
    with pytest.raises(MeasureError, match="operating point"):
        model.fit_start(*start_sweep(vlow=-0.01))
    with pytest.raises(MeasureError, match="does not reach"):
        model.fit_start(vd[vd > -0.2], on[vd > -0.2], off[vd > -0.2])
    bad = on.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_start(vd, bad, off)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_start(vd, on, -off)
    with pytest.raises(MeasureError, match="rising sweep"):
        model.fit_start(vd, on[:-1], off)


def start_transient(tlow=540e-9, tstart=640e-9, vlow=0.041, wlow=1.4e-3, kstart=1.0, rest=0.46e-6):
    """FB stepped 25 mV past the start leg's threshold and back as the start deck does it, the static tail,
    and the tail through the model's start leg."""
    hold, edge = 10e-6, 0.1e-6
    t = np.arange(0, 3 * hold + 2 * edge, 2e-9)
    depth = vlow + model.START_OVERDRIVE
    vd = np.interp(t, [0, hold, hold + edge, 2 * hold + edge, 2 * hold + 2 * edge, 3 * hold + 2 * edge],
                   [0, 0, -depth, -depth, 0, 0])
    static = rest * (1 + kstart * 0.5 * (1 + np.tanh((-vd - vlow) / wlow)))
    tail = rest * (1 + kstart * model.start_model_share(t, vd, vlow, wlow, tlow, tstart))
    return t, vd, tail, static, 2 * hold + edge


def test_start_lag_known_answer():
    t, vd, tail, static, turn = start_transient()
    tlow, tstart, mean_delay, delay = model.fit_start_lag(t, vd, tail, static, turn, 0.041)
    assert tlow == pytest.approx(540e-9, rel=0.05)
    assert tstart == pytest.approx(640e-9, rel=0.05)
    assert mean_delay == pytest.approx(540e-9 / 2 + 640e-9, rel=0.03)
    # a slew twice as slow, and a lag twice as long: each figure follows its own
    t, vd, tail, static, turn = start_transient(tlow=1080e-9)
    assert model.fit_start_lag(t, vd, tail, static, turn, 0.041)[0] == pytest.approx(1080e-9, rel=0.05)
    t, vd, tail, static, turn = start_transient(tstart=1280e-9)
    assert model.fit_start_lag(t, vd, tail, static, turn, 0.041)[1] == pytest.approx(1280e-9, rel=0.05)


def test_start_model_share_slews_then_lags():
    t = np.arange(0, 4e-6, 1e-9)
    vd = np.where(t > 1e-6, -0.1, 0.0)
    share = model.start_model_share(t, vd, 0.041, 1e-3, 600e-9, 400e-9)
    # nothing until FB_LOW has slewed half its swing, 300 ns after the step; then the lag of 400 ns
    assert np.interp(1.25e-6, t, share) < 0.01
    assert np.interp(1.3e-6 + 400e-9, t, share) == pytest.approx(1 - np.exp(-1), abs=0.03)
    # at twice the bias FB_LOW slews twice as fast
    fast = model.start_model_share(t, vd, 0.041, 1e-3, 600e-9, 400e-9, k=2.0)
    assert np.interp(1.15e-6 + 400e-9, t, fast) == pytest.approx(1 - np.exp(-1), abs=0.03)


def test_start_lag_refuses_garbage():
    t, vd, tail, static, turn = start_transient()
    # FB that never passes the threshold
    with pytest.raises(MeasureError, match="does not pass"):
        model.fit_start_lag(t, vd, tail, static, turn, 0.2)
    # the tail ahead of the comparator: static and lagged swapped
    with pytest.raises(MeasureError, match="leads"):
        model.fit_start_lag(t, vd, static, tail, turn, 0.041)
    # a tail that jumps a third of its way as FB passes the threshold: faster than any slew and lag
    early = static / 3 + 2 / 3 * model.lag(t, static, 1e-6)
    with pytest.raises(MeasureError, match="no slew and lag"):
        model.fit_start_lag(t, vd, early, static, turn, 0.041)
    bad = tail.copy()
    bad[7000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_start_lag(t, vd, bad, static, turn, 0.041)
    with pytest.raises(MeasureError, match="rising sweep"):
        model.fit_start_lag(t[::-1], vd, tail, static, turn, 0.041)


# --- the wake detector: the common gate and the sink at SRC, and the pull-down onto the gate

KNOWN_WAKE = {"iw": 31e-9, "iswc": 58e-9, "vwc": 0.0234, "isws": 60e-9, "vws": 0.031}


def test_ekv_inverse_known_answer():
    y = np.array([1e-3, 0.5, 2.0, 50.0])
    assert model._ln2exp(model.ekv_inverse(y)) == pytest.approx(y, rel=1e-9)
    # weak inversion: F(x) = e^x (1 - e^(x / 2)) and more, so F^-1(y) = ln y + sqrt(y)
    assert model.ekv_inverse(1e-6) == pytest.approx(np.log(1e-6) + 1e-3, abs=1e-5)
    # strong inversion: F(x) = x^2 / 4, so F^-1(y) = 2 sqrt(y)
    assert model.ekv_inverse(1e4) == pytest.approx(200.0, rel=1e-6)


def test_wake_currents_known_answer():
    w = KNOWN_WAKE
    cg, sink = model.wake_currents(0.0, 1.0, **w)
    assert cg == pytest.approx(31e-9, rel=1e-9) and sink == pytest.approx(31e-9, rel=1e-9)
    # at twice the bias both carry twice the rest current at the rest point uk
    uk = w["vws"] * (model.ekv_inverse(62e-9 / 60e-9) - model.ekv_inverse(31e-9 / 60e-9))
    cg, sink = model.wake_currents(uk, 2.0, **w)
    assert cg == pytest.approx(62e-9, rel=1e-9) and sink == pytest.approx(62e-9, rel=1e-9)
    # 50 mV of sag coupled onto SRC: the common gate's x grows by 0.05 / vwc, the sink's falls by 0.05 / vws
    def ekv(specific, x):
        return specific * np.log1p(np.exp(x / 2)) ** 2

    x_cg, x_sink = (2 * np.log(np.expm1(np.sqrt(31e-9 / specific))) for specific in (58e-9, 60e-9))
    cg, sink = model.wake_currents(-0.05, 1.0, **w)
    assert cg == pytest.approx(ekv(58e-9, x_cg + 0.05 / 0.0234), rel=1e-9)
    assert sink == pytest.approx(ekv(60e-9, x_sink - 0.05 / 0.031), rel=1e-9)
    assert cg > 3 * 31e-9 and sink < 31e-9 / 3


def wake_sweep(gw=16.5, cut=0.49e-6, **overrides):
    """SRC swept as the wake deck does it, with its rest point at 0.54 V: (SRC, common gate, sink, OTA output)."""
    w = {**KNOWN_WAKE, **overrides}
    vsrc = np.arange(0.05, 1.0 + 1e-9, 1e-3)
    cg, sink = model.wake_currents(vsrc - 0.54, 1.0, **w)
    # the pull-down grows with the detector's excess, and loses at most its rest current below it
    drop = gw * (cg - w["iw"])
    iout = 5e-9 - np.where(drop > 0, drop, -cut * np.tanh(-drop / cut))
    return vsrc, cg, sink, iout


def test_wake_known_answer():
    fit = model.fit_wake(*wake_sweep())
    assert fit["v0"] == pytest.approx(0.54, abs=1e-5)
    for name, value in KNOWN_WAKE.items():
        assert fit[name] == pytest.approx(value, rel=0.01), name
    assert fit["gw"] == pytest.approx(16.5, rel=1e-3)
    below = 31e-9 - model.wake_currents(0.15, 1.0, **KNOWN_WAKE)[0]
    assert fit["cut"] == pytest.approx(0.49e-6 * np.tanh(16.5 * below / 0.49e-6), rel=1e-3)
    assert fit["cg_worst_pct"] < 0.1 and fit["sink_worst_pct"] < 0.1


def test_wake_follows_its_gain_and_slopes():
    fit = model.fit_wake(*wake_sweep(gw=33.0, vwc=0.0468, vws=0.0155))
    assert fit["gw"] == pytest.approx(33.0, rel=1e-3)
    assert fit["vwc"] == pytest.approx(0.0468, rel=0.01)
    assert fit["vws"] == pytest.approx(0.0155, rel=0.01)


def test_wake_refuses_garbage():
    vsrc, cg, sink, iout = wake_sweep()
    # the common gate's and the sink's currents swapped: the detector's current rises through the sink's
    with pytest.raises(MeasureError, match="fall through once"):
        model.fit_wake(vsrc, sink, cg, iout)
    # the detector pulling the gate up
    with pytest.raises(MeasureError, match="pulls the gate up"):
        model.fit_wake(vsrc, cg, sink, -iout)
    with pytest.raises(MeasureError, match="does not reach"):
        model.fit_wake(vsrc[vsrc > 0.4], cg[vsrc > 0.4], sink[vsrc > 0.4], iout[vsrc > 0.4])
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_wake(vsrc, cg - 40e-9, sink, iout)
    bad = iout.copy()
    bad[300] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_wake(vsrc, cg, sink, bad)
    with pytest.raises(MeasureError, match="rising sweep"):
        model.fit_wake(vsrc[::-1], cg, sink, iout)
    # a sink that falls as SRC rises, beside a detector that still crosses it once
    flat = np.full_like(cg, 31e-9) * np.exp(-(vsrc - 0.54) / 0.5)
    with pytest.raises(MeasureError, match="sink's current falls"):
        model.fit_wake(vsrc, cg, flat, iout)


def test_lag_of_known_answer():
    frequency = np.geomspace(1e3, 1e9, 241)
    for tau in (100e-9, 200e-9):
        response = 16.5 / (1 + 2j * np.pi * frequency * tau)
        assert model.lag_of(frequency, response, "x") == pytest.approx(tau, rel=0.01)
    # two poles: (1 + w^2 a)(1 + w^2 b) = 2 at the -3 dB point, a and b the time constants squared
    response = 1 / ((1 + 2j * np.pi * frequency * 100e-9) * (1 + 2j * np.pi * frequency * 50e-9))
    a, b = 100e-9 ** 2, 50e-9 ** 2
    w2 = (np.sqrt((a + b) ** 2 + 4 * a * b) - (a + b)) / (2 * a * b)
    assert model.lag_of(frequency, response, "x") == pytest.approx(1 / np.sqrt(w2), rel=0.01)


def test_lag_of_refuses_garbage():
    frequency = np.geomspace(1e3, 1e9, 241)
    response = 1 / (1 + 2j * np.pi * frequency * 100e-9)
    with pytest.raises(MeasureError, match="does not fall"):
        model.lag_of(frequency[:100], response[:100], "x")
    with pytest.raises(MeasureError, match="rising"):
        model.lag_of(frequency[::-1], response, "x")
    bad = response.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError, match="positive number"):
        model.lag_of(frequency, bad, "x")


def test_wake_lag_known_answer():
    # 45 ns of mirror and 75 ns of NFB's pole at rest; at ten times the current NFB's is 7.5 ns
    twake, twfix = model.fit_wake_lag(120e-9, 45e-9 + 7.5e-9, 10.0)
    assert twake == pytest.approx(120e-9, rel=1e-9) and twfix == pytest.approx(45e-9, rel=1e-9)
    twake, twfix = model.fit_wake_lag(200e-9, 55e-9 + 145e-9 / 4, 4.0)
    assert twake == pytest.approx(200e-9, rel=1e-9) and twfix == pytest.approx(55e-9, rel=1e-9)


def test_wake_lag_refuses_garbage():
    # rest and deep swapped: a lag that grows with its current
    with pytest.raises(MeasureError, match="grows"):
        model.fit_wake_lag(52.5e-9, 120e-9, 10.0)
    # quicker than one over its current
    with pytest.raises(MeasureError, match="faster"):
        model.fit_wake_lag(120e-9, 5e-9, 10.0)
    with pytest.raises(MeasureError, match="too close"):
        model.fit_wake_lag(120e-9, 100e-9, 1.2)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_wake_lag(float("nan"), 50e-9, 10.0)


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
.subckt kanso_rail_core VIN VOUT GND EN VREF IBIAS RET FB_DIV FB_AMP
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
Cw10 GND nfb 4.7e-14
Cw11 nfb xota_nref 1.6e-14
Cw12 gate nfb 1.5e-15
Cw13 fb_low pb 3.9e-15
Cw14 nfb xwake_det 2e-15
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
    # the wiring to hm_ota's own nets, inner ones and NFB, goes with the ota decks, not with the rest
    assert sums["ota"] == pytest.approx(9.24096e-15 + 1.5e-15, rel=1e-6)
    assert sums["other"] == pytest.approx(46.6916e-15, rel=1e-6)


def test_ota_wiring_known_answer():
    caps = model.ota_wiring(NETLIST)
    assert sorted(caps) == sorted([("OUT", "X", pytest.approx(9.24096e-15, rel=1e-6)),
                                   ("GND", "X", pytest.approx(9.21072e-15, rel=1e-6)),
                                   ("NREF", "X", pytest.approx(2e-15, rel=1e-6)),
                                   ("NUP", "GND", pytest.approx(3e-15, rel=1e-6)),
                                   ("REF", "TAIL", pytest.approx(6.17579e-15, rel=1e-6)),
                                   # NFB and FB_LOW are pins, but hm_ota's own nets: to GND, to an inner
                                   # net, to a pin, and to the wake detector's net taken to GND
                                   ("GND", "NFB", pytest.approx(47e-15, rel=1e-6)),
                                   ("NFB", "NREF", pytest.approx(16e-15, rel=1e-6)),
                                   ("OUT", "NFB", pytest.approx(1.5e-15, rel=1e-6)),
                                   ("FB_LOW", "PB", pytest.approx(3.9e-15, rel=1e-6)),
                                   ("NFB", "GND", pytest.approx(2e-15, rel=1e-6))])


def test_ota_wiring_missing_or_garbled_fails():
    with pytest.raises(MeasureError, match="own nets"):
        model.ota_wiring(NETLIST.replace("xota_", "xbias_").replace("nfb", "xbias_nfb").replace("fb_low", "xbias_low"))
    # NFB's wiring alone is hm_ota's too
    assert model.ota_wiring(NETLIST.replace("xota_", "xbias_")) != []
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
.subckt kanso_rail_core VIN VOUT GND EN VREF IBIAS RET FB_DIV FB_AMP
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
    swapped = model.swap_dut(text, "ndut VIN VOUT 0 EN VREF IBIAS RET kanso_rail_va")
    assert "ndut VIN VOUT 0 EN VREF IBIAS RET kanso_rail_va" in swapped
    assert not re.search(r"^xdut ", swapped, re.M)
    assert model.CORE_INCLUDE not in model.swap_core_include(text, "* none")
    with pytest.raises(MeasureError, match="0 DUT lines"):
        model.swap_dut(swapped, "x")
    with pytest.raises(MeasureError, match="2 DUT lines"):
        model.swap_dut(text + "xdut a b c kanso_rail\n", "x")


def test_dc_deck_in_retention_on_the_model_and_the_transistors():
    """The dc deck with ret = 1 and 2 mA: on the model, its instance with RET and none of the lines that
    name the transistors' inner nets; on the transistors, the netlist in place of the core's include."""
    bench = model.Bench("folder", "header.spice", "cells.spice", ROOT, 1.8, 27.0)
    _, body = bench.deck_text(model.DC_DECK)
    deck = model.swap_param(model.swap_param(body, "ret", 1), "iload", "2m")
    deck = model.swap_control(deck, ".control\nop\nwrdata ret.txt v(vout)\n.endc")
    assert re.search(r"^\.param ret=1$", deck, re.M) and re.search(r"^\.param iload=2m$", deck, re.M)
    assert "echo" not in deck and deck.count(".control") == 1
    transistors = bench.on_dut(deck, None)
    assert ".include cells.spice" in transistors and "xdut.xcore.reff" in transistors
    params = {name: 1.0 for name, _, _ in model.PRINTED}
    on_model = bench.on_dut(deck, params)
    assert "xdut." not in on_model.lower() and model.CORE_INCLUDE not in on_model
    instance = re.search(r"^ndut (.*) kanso_rail_va ", on_model, re.M)[1].split()
    with open(os.path.join(ROOT, "model", "kanso_rail.va")) as handle:
        ports = re.search(r"^module kanso_rail\((.*)\);", handle.read(), re.M)[1].split(", ")
    assert ports[-1] == "RET" and len(instance) == len(ports) == 7 and instance[-1] == "RET"
    with pytest.raises(MeasureError, match="param vdd"):
        model.swap_param(body, "vdd", 1.5)
    with pytest.raises(MeasureError, match=".control"):
        model.swap_control(deck.replace(".endc", ""), ".control\n.endc")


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
ndut VIN VOUT 0 EN VREF IBIAS 0 kanso_rail_va gm=100u ipu=8u ipd=8u go=80n vsgq=0.65 is=160u vt=0.57 n=1.35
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


def run_model_op(tmp_path, name, vin, instance, load="rload VOUT 0 1.2k", probes="v(vout) i(vin)", ret="0"):
    """The compiled model at one operating point, EN tied to VIN, RET on the node `ret` (GND: retention
    off): the printed values of probes."""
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
ndut VIN VOUT 0 EN VREF IBIAS {ret} kanso_rail_va {MODEL_PARAMS} {instance}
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


def run_model_meas(tmp_path, name, text, names):
    """A deck of the compiled model written to `name`.sp and run: the value of each `meas` in names."""
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {key: re.findall(rf"^{key}\s*=\s*(\S+)", done.stdout, re.M) for key in names}
    assert all(len(values) == 1 for values in found.values()), done.stdout
    return {key: float(values[0]) for key, values in found.items()}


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
    goes from 1 to 2 through two equal lags of Tsense / 2, so t after the step the supply current
    still lacks 3 uA (1 + 2 t / Tsense) e^(-2 t / Tsense) of its final value: 3 uA 3 e^-2 = 1.22 uA
    Tsense = 20 us after it (one lag of Tsense would leave 1.10 uA), and with Tsense = 40 us, 3 uA 2 e^-1
    = 2.21 uA (one lag: 1.82 uA)."""
    osdi = os.path.join(ROOT, "build", "model", "kanso_rail.osdi")
    assert os.path.isfile(osdi), "build/model/kanso_rail.osdi is missing: make model"

    def shortfall(tsense):
        found = run_model_meas(tmp_path, "lag", f"""kanso_rail model: the tail's lag
.model kanso_rail_va kanso_rail
vin VIN 0 1.8
ven EN 0 1.8
vref VREF 0 0.6
vbias BSUPPLY 0 1.8
ibias BSUPPLY IBIAS 1u
iload VOUT 0 pwl(0 0 5u 0 5.1u 1m)
cload VOUT 0 300p
ndut VIN VOUT 0 EN VREF IBIAS 0 kanso_rail_va {MODEL_PARAMS} ksense=1m tsense={tsense}
.control
pre_osdi {osdi}
tran 20n 600u 0 200n
meas tran early find i(vin) at=25u
meas tran late find i(vin) at=600u
.endc
.end
""", ("early", "late"))
        # i(vin) is negative: the supply's current flows out of its + node
        return found["early"] - found["late"]

    assert shortfall("20u") == pytest.approx(3e-6 * 3 * np.exp(-2), rel=0.03)
    assert shortfall("40u") == pytest.approx(3e-6 * 2 * np.exp(-1), rel=0.03)


def test_model_feed_forward_pulls_the_gate_up_while_vin_rises(tmp_path):
    """The regulator at 1 mA, VIN ramped from 1.5 to 1.8 V in 3 us and back in 3 us. Rising at 0.1 V/us,
    VIN lifts the output far less with Cff = 30 pF (3 uA more pull-up, about what Cc = 26 pF takes
    to follow VIN) than without; falling, it moves nothing: the two runs dip alike."""
    osdi = os.path.join(ROOT, "build", "model", "kanso_rail.osdi")
    assert os.path.isfile(osdi), "build/model/kanso_rail.osdi is missing: make model"

    def swing(cff):
        found = run_model_meas(tmp_path, "ff", f"""kanso_rail model: the feed-forward
.model kanso_rail_va kanso_rail
vin VIN 0 pwl(0 1.5 20u 1.5 23u 1.8 60u 1.8 63u 1.5)
ven EN 0 1.8
vref VREF 0 0.6
vbias BSUPPLY 0 1.8
ibias BSUPPLY IBIAS 1u
iload VOUT 0 1m
cload VOUT 0 300p
ndut VIN VOUT 0 EN VREF IBIAS 0 kanso_rail_va {MODEL_PARAMS} cc=26p cff={cff}
.control
pre_osdi {osdi}
tran 10n 100u 0 20n
meas tran rest find v(vout) at=19u
meas tran high max v(vout) from=20u to=40u
meas tran low min v(vout) from=60u to=100u
.endc
.end
""", ("rest", "high", "low"))
        return found["high"] - found["rest"], found["rest"] - found["low"]

    rise_without, fall_without = swing("0")
    rise_with, fall_with = swing("30p")
    assert rise_without > 0.01
    assert rise_with < 0.5 * rise_without
    assert fall_with == pytest.approx(fall_without, rel=0.05, abs=1e-3)


WAKE_PARAMS = "cw=2p iw=31n iswc=58n vwc=23.4m isws=60n vws=31m gw=16.5"


def test_model_wake_rests_at_the_operating_point(tmp_path):
    """At rest (k = 1) SRC sits at its rest point, and the wake path moves neither the output nor the
    supply current."""
    probes = "v(vout) i(vin) v(ndut#wake)"
    with_wake = run_model_op(tmp_path, "wake", 1.8, WAKE_PARAMS, probes=probes)
    without = run_model_op(tmp_path, "nowake", 1.8, WAKE_PARAMS.replace("gw=16.5", "gw=0"), probes=probes)
    assert with_wake["v(ndut#wake)"] == pytest.approx(0, abs=1e-6)
    assert with_wake["v(vout)"] == pytest.approx(without["v(vout)"], abs=20e-6)
    assert with_wake["i(vin)"] == pytest.approx(without["i(vin)"], rel=1e-4)


def test_model_wake_node_follows_the_output_slope(tmp_path):
    """The regulator off (k = 1, the pass device off) and VOUT on a source ramped down at 0.1 V/us, then up:
    once settled, Cw dVOUT/dt flows through SRC, so the common gate carries Cw 0.1 V/us more than the sink
    on the fall and less on the rise. SRC's level at the end of each ramp solves that with the model's
    currents (wake_currents)."""
    osdi = os.path.join(ROOT, "build", "model", "kanso_rail.osdi")
    assert os.path.isfile(osdi), "build/model/kanso_rail.osdi is missing: make model"
    found = run_model_meas(tmp_path, "wake_slope", f"""kanso_rail model: the wake node on a ramped output
.model kanso_rail_va kanso_rail
vin VIN 0 1.8
ven EN 0 0
vref VREF 0 0.6
vbias BSUPPLY 0 1.8
ibias BSUPPLY IBIAS 1u
vout VOUT 0 pwl(0 1.8 10u 1.8 15u 1.3 20u 1.3 25u 1.8)
ndut VIN VOUT 0 EN VREF IBIAS 0 kanso_rail_va {MODEL_PARAMS} {WAKE_PARAMS}
.control
pre_osdi {osdi}
tran 5n 25u 0 5n
meas tran rest find v(ndut#wake) at=9.9u
meas tran fall find v(ndut#wake) at=14.9u
meas tran rise find v(ndut#wake) at=24.9u
.endc
.end
""", ("rest", "fall", "rise"))
    wake = {"iw": 31e-9, "iswc": 58e-9, "vwc": 23.4e-3, "isws": 60e-9, "vws": 31e-3}

    def level(excess):
        return brentq(lambda u: np.subtract(*model.wake_currents(u, 1.0, **wake)) - excess, -0.5, 0.5)

    fall, rise = level(2e-12 * 0.1e6), level(-2e-12 * 0.1e6)
    assert fall < -0.05 and rise > 0.02
    assert found["rest"] == pytest.approx(0, abs=1e-4)
    assert found["fall"] == pytest.approx(fall, abs=0.5e-3)
    assert found["rise"] == pytest.approx(rise, abs=0.5e-3)


def test_model_start_leg_below_ref_only(tmp_path):
    """kstart = 1: in dropout (VIN 1.1 V, FB far below REF) the start leg doubles the tail, so the OTA's
    3 uA of supply current doubles; regulating at 1.8 V it is off and changes nothing."""
    load = "iload VOUT 0 0.5m"
    low = {kstart: run_model_op(tmp_path, f"dropout{kstart}", 1.1, f"kstart={kstart} vlow=41m tlow=0.5u",
                                load=load, probes="v(vout) v(ndut#fb) i(vin)") for kstart in (0, 1)}
    assert low[1]["v(ndut#fb)"] < 0.6 - 0.041
    assert -(low[1]["i(vin)"] - low[0]["i(vin)"]) == pytest.approx(3e-6, rel=0.01)
    high = {kstart: run_model_op(tmp_path, f"regulating{kstart}", 1.8, f"kstart={kstart} vlow=41m tlow=0.5u",
                                 load=load) for kstart in (0, 1)}
    assert high[1]["v(vout)"] == pytest.approx(1.2, abs=0.01)
    assert high[1]["i(vin)"] == pytest.approx(high[0]["i(vin)"], abs=0.05e-6)


RET_PARAMS = "rsh=1.47meg vret=0.6 wret=10m"


def test_model_retention_level(tmp_path):
    """Rsh = 3 Rss (490 kOhm, the default) puts REFF at 0.6 V x 3/4 = 0.45 V in retention and the output at
    0.9 V, whether RET comes from a source or from the output itself (as the domain drives it); below Vret,
    and with RET on GND, 1.2 V. In retention the ramp capacitor's top plate sits on REFF, outside it on
    VREF."""
    probes = "v(vout) v(ndut#reff) v(ndut#xt)"
    def level(name, ret, source="", instance=RET_PARAMS):
        load = f"rload VOUT 0 1.2k\n{source}"
        return run_model_op(tmp_path, name, 1.8, instance, load=load, probes=probes, ret=ret)

    off = level("off", "0")
    assert off["v(vout)"] == pytest.approx(1.2, abs=2e-3)
    assert off["v(ndut#xt)"] == pytest.approx(0.6, abs=1e-4)
    held = level("held", "RET", "vret RET 0 0.9")
    assert held["v(vout)"] == pytest.approx(0.9, abs=2e-3)
    assert held["v(ndut#reff)"] == pytest.approx(0.45, abs=1e-3)
    assert held["v(ndut#xt)"] == pytest.approx(held["v(ndut#reff)"], abs=1e-4)
    assert level("domain", "VOUT")["v(vout)"] == pytest.approx(0.9, abs=2e-3)
    # RET at 0.5 V: below a threshold of 0.6 V, above one of 0.4 V
    assert level("below", "RET", "vret RET 0 0.5")["v(vout)"] == pytest.approx(1.2, abs=2e-3)
    above = level("above", "RET", "vret RET 0 0.5", RET_PARAMS.replace("vret=0.6", "vret=0.4"))
    assert above["v(vout)"] == pytest.approx(0.9, abs=2e-3)


def test_model_release_boost_held_off_in_retention(tmp_path):
    """The output held at 1.6 V, FB 0.2 V or more above REF: the pull-up saturated at Ipu = 2 uA and the
    boost fully on, so the OTA's current (IOTA, 1 V = 1 A) is Ipu + Iboost = 8 uA with RET low and Ipu
    alone in retention."""
    probes = "v(ndut#iota)"
    load = "vhold VOUT 0 1.6\nvret RET 0 0.9"
    low = run_model_op(tmp_path, "boost", 1.8, RET_PARAMS + " iboost=6u", load=load, probes=probes)
    high = run_model_op(tmp_path, "boost_off", 1.8, RET_PARAMS + " iboost=6u", load=load, probes=probes,
                        ret="RET")
    assert low["v(ndut#iota)"] == pytest.approx(8e-6, rel=1e-3)
    assert high["v(ndut#iota)"] == pytest.approx(2e-6, rel=1e-3)


# --- the decks against the leaves' ports

def subcircuit_ports(text):
    """{name: number of ports} of every .subckt in a netlist's text."""
    return {words[1].lower(): len(words) - 2 for words in (line.split() for line in text.splitlines())
            if words and words[0].lower() == ".subckt"}


class DeckRecorder(model.Bench):
    """The model bench that writes its decks and runs none of them."""

    class Stop(Exception):
        pass

    def __init__(self, folder):
        super().__init__(str(folder), "header.spice", "cells.spice", ROOT, 1.8, 27.0)
        self.wired_ota = os.path.join(ROOT, "netlist", "hm_ota.spice")
        self.decks = {}

    def run(self, name, body, title=None, subfolder=None):
        self.decks[name] = body
        raise self.Stop


def test_decks_give_every_leaf_its_ports(tmp_path):
    """Each instance of a subcircuit in the bench's decks has as many nodes as the leaf has ports (the
    ports that fdae247 added to hm_ota, bias_mirror and enable_ss once stopped every deck)."""
    ports = {}
    for cell in ("bias_mirror", "enable_ss", "ret_level", "hm_ota", "wake_detector", "pass_device", "fb_divider",
                 "kanso_rail"):
        with open(os.path.join(ROOT, "netlist", f"{cell}.spice")) as handle:
            ports.update(subcircuit_ports(handle.read()))
    with open(os.path.join(ROOT, "benches", "fixture.spice")) as handle:
        ports.update(subcircuit_ports(handle.read()))
    bench = DeckRecorder(tmp_path)
    calls = [("ota", (0.65,)), ("ota_boost_time", (0.65, 0.0, 0.04, 1e-3, 1e-6, 1e-7)), ("ota_supply", (0.65,)),
             ("sense_tail", (0.8, 0.65)), ("sense_lag", (0.5, 0.8, 0.65)), ("wake", (0.65,)),
             ("wake_lag", (0.65, 0.54)),
             ("start_static", (0.65,)), ("start_lag", (0.65, 0.0, 0.041)), ("release", (NETLIST,)),
             ("passives", (NETLIST,)), ("ret_level", ()), ("retention_levels", ())]
    for method, args in calls:
        with pytest.raises(DeckRecorder.Stop):
            getattr(bench, method)(*args)
    assert len(bench.decks) == len(calls)
    for name, body in bench.decks.items():
        ports.update(subcircuit_ports(body))
        instances = 0
        for line in model._netlist_lines(body):
            words = [word for word in line.split() if "=" not in word]
            if words[0].lower().startswith("x") and words[-1].lower() in ports:
                assert len(words) - 2 == ports[words[-1].lower()], f"{name}: {line}"
                instances += 1
        assert instances >= 2, name
    # the wake deck holds SRC through its copy of the leaf
    assert ports[model.WAKE_EXPOSED] == ports["wake_detector"] + 1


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
