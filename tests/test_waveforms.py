import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import post
from measure.waveforms import (
    MeasureError, gain_margin, mean_level, nearest_phase_approach, overshoot, phase_margin, read_table,
    rising_crossings, settle_time, tian_loop_gain, undershoot, worst_phase_margin)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# table reading

def test_read_table_reads_numbers(tmp_path):
    write(tmp_path / "a.txt", [(0, 1.0), (1e-6, 1.1)])
    table = read_table(tmp_path / "a.txt", 2)
    assert table.shape == (2, 2) and table[1, 1] == pytest.approx(1.1)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt", 2)


def test_read_table_garbled_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_table(os.path.join(CASES, "garbled_step.txt"), 2)


def test_read_table_wrong_columns_fails(tmp_path):
    write(tmp_path / "a.txt", [(0, 1.0, 2.0), (1, 1.0, 2.0)])
    with pytest.raises(MeasureError, match="fields"):
        read_table(tmp_path / "a.txt", 2)


def test_read_table_empty_fails(tmp_path):
    (tmp_path / "a.txt").write_text("\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "a.txt", 2)


# levels and edges

def test_mean_level_of_a_ramp():
    t = np.linspace(0, 1, 101)
    assert mean_level(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)
    assert mean_level(t, 2 * t, 0.5, 1.0) == pytest.approx(1.5)


def test_undershoot_takes_the_higher_level_in_either_order():
    assert undershoot(1.20, 1.19, 1.00) == pytest.approx(0.20)
    assert undershoot(1.19, 1.20, 1.00) == pytest.approx(0.20)


def test_overshoot_takes_the_lower_level_in_either_order():
    assert overshoot(1.20, 1.19, 1.50) == pytest.approx(0.31)
    assert overshoot(1.19, 1.20, 1.50) == pytest.approx(0.31)


def test_rising_crossings_of_a_sine():
    # 0.6 + 0.3 sin(2 pi t) rises through 0.6 at t = 0, 1, 2 and falls through it at 0.5, 1.5, 2.5
    t = np.linspace(-0.25, 2.75, 3001)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * t)
    assert rising_crossings(t, v, 0.6) == pytest.approx([0.0, 1.0, 2.0], abs=1e-6)


def test_rising_crossings_ignore_a_falling_edge():
    t = np.linspace(0, 1, 101)
    assert rising_crossings(t, 1.2 - 1.2 * t, 0.6) == []
    assert rising_crossings(t, 1.2 * t, 0.6) == pytest.approx([0.5])


def test_rising_crossings_count_ripple_on_the_level_once():
    # settles onto the level with 10 mV of ripple, then falls to 0 V and rises again: two starts
    t = np.linspace(0, 3, 3001)
    v = np.where(t < 1, 0.6 * t, 0.6 + 0.01 * np.sin(2 * np.pi * 40 * t))
    v = np.where(t < 2, v, np.where(t < 2.5, 0.0, 1.2))
    assert len(rising_crossings(t, v, 0.6)) == 2


def test_rising_crossings_without_a_waveform_fail():
    with pytest.raises(MeasureError):
        rising_crossings(np.array([0.0]), np.array([0.0]), 0.6)


def test_settle_time_of_an_exponential():
    tau, t_edge = 2e-6, 1e-6
    t = np.linspace(0, 30e-6, 30001)
    v = np.where(t < t_edge, 0.0, 1.2 * (1 - np.exp(-(t - t_edge) / tau)))
    # 2% of the final value is reached after tau ln(50)
    assert settle_time(t, v, t_edge, 1.2) == pytest.approx(tau * math.log(50), rel=2e-3)


def test_settle_time_counts_a_late_excursion():
    t = np.linspace(0, 10e-6, 10001)
    v = np.full_like(t, 1.2)
    v[(t > 6e-6) & (t < 7e-6)] = 1.3
    assert settle_time(t, v, 1e-6, 1.2) == pytest.approx(6e-6, abs=2e-9)


def test_settle_time_never_settled_fails():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(t, 1.2 + t * 1e5, 0.0, 1.2)


# loop

def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def expected_margin(dc_gain, pole1, pole2):
    # unity crossing of |T| solved on a fine grid, then the phase there
    f = np.logspace(0, 10, 2000001)
    magnitude = dc_gain / np.sqrt((1 + (f / pole1) ** 2) * (1 + (f / pole2) ** 2))
    fc = f[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(fc / pole1) + math.atan(fc / pole2))


@pytest.mark.parametrize("pole2", [1e6, 3e5])
def test_phase_margin_of_a_two_pole_loop(pole2):
    f = np.logspace(0, 9, 721)
    margin, _ = phase_margin(f, two_pole(f, 1000, 1e3, pole2))
    assert margin == pytest.approx(expected_margin(1000, 1e3, pole2), abs=0.3)


@pytest.mark.parametrize("margin", [phase_margin, worst_phase_margin])
def test_phase_margin_below_unity_fails(margin):
    f = np.logspace(0, 9, 100)
    with pytest.raises(MeasureError):
        margin(f, two_pole(f, 0.5, 1e3, 1e6))


@pytest.mark.parametrize("margin", [phase_margin, worst_phase_margin])
def test_phase_margin_never_crossing_fails(margin):
    f = np.logspace(0, 2, 100)
    with pytest.raises(MeasureError):
        margin(f, two_pole(f, 1e6, 1e6, 1e7))


def test_tian_probe_on_a_known_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test and is not on PATH"
    deck = os.path.join(CASES, "tian_two_pole.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    voltage = read_table(tmp_path / "tian_voltage.txt", 6)
    current = read_table(tmp_path / "tian_current.txt", 6)
    f = voltage[:, 0]
    gain = tian_loop_gain((voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 4] + 1j * voltage[:, 5]),
                          (current[:, 1] + 1j * current[:, 2], current[:, 4] + 1j * current[:, 5]))
    # 1000 in the amplifier, 0.5 in the divider, 1 MOhm against 50 kOhm at the probe
    expected = two_pole(f, 1000 * 0.5 / 1.05, 1e3, 1e6)
    assert np.max(np.abs(gain / expected - 1)) < 1e-3
    margin, _ = phase_margin(f, gain)
    assert margin == pytest.approx(expected_margin(1000 * 0.5 / 1.05, 1e3, 1e6), abs=0.3)


def test_margins_of_three_equal_poles():
    # the phase reaches -180 deg at sqrt(3) p, where |T| = 2 / 8
    f = np.logspace(0, 9, 901)
    s = 2j * np.pi * f / (2 * np.pi * 1e5)
    gain = 2 / (1 + s) ** 3
    assert gain_margin(f, gain) == pytest.approx(20 * math.log10(4), abs=0.05)
    x = math.sqrt(2 ** (2 / 3) - 1)
    assert worst_phase_margin(f, gain) == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)
    assert phase_margin(f, gain)[0] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)


def piecewise_loop(magnitude_db, phase_deg):
    """Loop gain with magnitude (dB) and phase (deg) straight in log frequency between the given
    (decade, value) corners, on a grid of 0.01 decade that holds every corner."""
    decades = np.round(np.arange(0, 8.001, 0.01), 2)
    level = np.interp(decades, *zip(*magnitude_db))
    phase = np.interp(decades, *zip(*phase_deg))
    return 10 ** decades, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


# three unity crossings at 10^3.4286, 10^5.6667 and 10^6.1111 Hz
SHELF = [(0, 60), (4, -10), (5, -10), (6, 5), (7, -40), (8, -80)]


def test_worst_phase_margin_at_a_later_crossing():
    f, gain = piecewise_loop(SHELF, [(0, 0), (2, -90), (5, -90), (6, -170), (7, -250), (8, -300)])
    # phases -90, -143.33 and -178.89 deg at the three crossings
    assert phase_margin(f, gain)[0] == pytest.approx(90, abs=0.01)
    assert worst_phase_margin(f, gain) == pytest.approx(180 - 170 - 80 / 9, abs=0.01)


def test_worst_phase_margin_at_the_first_crossing():
    f, gain = piecewise_loop(SHELF, [(0, 0), (2, -90), (3, -150), (4, -170), (5, -100), (6, -120),
                                     (7, -200), (8, -250)])
    # phases -158.57, -113.33 and -128.89 deg at the three crossings
    assert worst_phase_margin(f, gain) == pytest.approx(180 - 150 - 20 * 3 / 7, abs=0.01)


def test_gain_margin_at_the_first_of_three_phase_crossings():
    f, gain = piecewise_loop([(0, 40), (6, -20), (8, -100)],
                             [(0, 0), (2, -90), (4, -90), (5, -200), (6, -150), (7, -250), (8, -270)])
    # -180 deg at 10^4.818 (-8.18 dB), 10^5.4 (-14 dB) and 10^6.3 Hz (-32 dB)
    assert gain_margin(f, gain) == pytest.approx(90 / 11, abs=0.01)


def test_gain_margin_at_the_last_of_three_phase_crossings():
    f, gain = piecewise_loop([(0, 40), (4, -20), (6, -4), (7, -44), (8, -84)],
                             [(0, 0), (2, -90), (3, -170), (4, -190), (5, -170), (6, -175), (7, -225),
                              (8, -300)])
    # -180 deg at 10^3.5 (-12.5 dB), 10^4.5 (-16 dB) and 10^6.1 Hz (-8 dB)
    assert gain_margin(f, gain) == pytest.approx(8, abs=0.01)


def test_gain_margin_is_negative_where_the_gain_is_above_unity():
    f, gain = piecewise_loop([(0, 40), (5, -10), (8, -70)], [(0, 0), (1, -200), (2, -90), (8, -100)])
    # -180 deg at 10^0.9 Hz, where the gain is 40 - 9 = 31 dB
    assert gain_margin(f, gain) == pytest.approx(-31, abs=0.01)


def test_gain_margin_without_a_phase_crossing_fails():
    f = np.logspace(0, 9, 100)
    with pytest.raises(MeasureError):
        gain_margin(f, two_pole(f, 1000, 1e3, 1e6))


# two approaches of the phase toward -180 deg above the unity crossing at 10^4 Hz: to -175 deg
# (5 deg away) at 10^5 Hz, where the gain is -20 dB, and to -165 deg (15 deg away) at 10^6.5 Hz,
# where it is -35 dB; the nearer approach sets the figure whichever comes first
NEAR_FIRST = ([(0, 80), (4, 0), (5, -20), (6.5, -35), (8, -60)],
              [(0, 0), (2, -90), (4, -120), (5, -175), (6, -120), (6.5, -165), (7, -120), (8, -150)])
NEAR_LAST = ([(0, 80), (4, 0), (5, -35), (6.5, -20), (8, -60)],
             [(0, 0), (2, -90), (4, -120), (5, -165), (6, -120), (6.5, -175), (7, -120), (8, -150)])


@pytest.mark.parametrize("corners, decade", [(NEAR_FIRST, 5), (NEAR_LAST, 6.5)])
def test_nearest_phase_approach_picks_the_nearer_in_either_order(corners, decade):
    f, gain = piecewise_loop(*corners)
    with pytest.raises(MeasureError):
        gain_margin(f, gain)
    margin, gap, frequency = nearest_phase_approach(f, gain)
    assert margin == pytest.approx(20, abs=0.01)
    assert gap == pytest.approx(5, abs=0.01)
    assert frequency == pytest.approx(10 ** decade, rel=1e-6)


def test_nearest_phase_approach_ignores_the_phase_below_the_unity_crossing():
    # the phase comes to -179 deg at 10^2 Hz with 60 dB of gain: not a margin; above the unity
    # crossing at 10^5 Hz it comes to -160 deg at 10^6 Hz, where the gain is -10 dB
    f, gain = piecewise_loop([(0, 80), (5, 0), (6, -10), (8, -50)],
                             [(0, 0), (2, -179), (4, -100), (6, -160), (8, -120)])
    margin, gap, frequency = nearest_phase_approach(f, gain)
    assert (margin, gap) == (pytest.approx(10, abs=0.01), pytest.approx(20, abs=0.01))
    assert frequency == pytest.approx(1e6, rel=1e-6)


def test_nearest_phase_approach_with_no_unity_crossing_fails():
    f = np.logspace(0, 2, 100)
    with pytest.raises(MeasureError):
        nearest_phase_approach(f, two_pole(f, 1e6, 1e6, 1e7))


# the step bench's figures, end to end on a made-up waveform

def step_waveform(light, heavy, dip, peak, release_dip=0.0):
    t = np.arange(0, 150e-6, 20e-9)
    v = np.where(t < 50e-6, light, np.where(t < 100e-6, heavy, light - 0.002))
    v = v - dip * np.exp(-((t - 52e-6) / 1e-6) ** 2) + peak * np.exp(-((t - 102e-6) / 1e-6) ** 2)
    v = v - release_dip * np.exp(-((t - 106e-6) / 1e-6) ** 2)
    return np.column_stack([t, v])


def test_step_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "step.txt", step_waveform(1.200, 1.190, 0.150, 0.100))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "step"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    # dip from the heavy level is 150 mV, the light level sits 10 mV above it
    assert float(printed["undershoot_mv"]) == pytest.approx(160, abs=1)
    # peak above the heavy level: 100 mV plus the 8 mV that the released level sits above it
    assert float(printed["overshoot_mv"]) == pytest.approx(100 + 8, abs=1)
    assert float(printed["release_dip_mv"]) == pytest.approx(0, abs=0.5)


def test_release_dip_after_the_peak(tmp_path, monkeypatch, capsys):
    # a 60 mV dip 4 us after the release peak; the load-on dip of 150 mV before it is not counted
    write(tmp_path / "step.txt", step_waveform(1.200, 1.190, 0.150, 0.100, release_dip=0.060))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "step"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["release_dip_mv"]) == pytest.approx(60, abs=1)
    assert float(printed["overshoot_mv"]) == pytest.approx(108, abs=1)


def test_step_outside_the_window_prints_no_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "step.txt", step_waveform(1.700, 1.690, 0.150, 0.100))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "step"]) == 1
    assert "undershoot_mv" not in capsys.readouterr().out


def test_step_garbled_table_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "garbled_step.txt"), tmp_path / "step.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "step"]) == 1


# the wake bench: the load step alone, edge at 20 us

def wake_waveform(light, heavy, dip):
    t = np.arange(0, 50e-6, 20e-9)
    v = np.where(t < 20e-6, light, heavy) - dip * np.exp(-((t - 23e-6) / 1e-6) ** 2)
    return np.column_stack([t, v])


@pytest.mark.parametrize("light, heavy", [(1.200, 1.190), (1.190, 1.200)])
def test_wake_undershoot_from_the_higher_level(tmp_path, monkeypatch, capsys, light, heavy):
    # the lowest point at 1.040 V: 160 mV below the higher level in either order (150 mV below the
    # lower one)
    write(tmp_path / "wake.txt", wake_waveform(light, heavy, heavy - 1.040))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "wake"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["undershoot_mv"]) == pytest.approx(160, abs=1)
    assert float(printed["vout_v"]) == pytest.approx(light, abs=1e-4)


def test_wake_outside_the_window_prints_no_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "wake.txt", wake_waveform(0.0, 0.0, 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "wake"]) == 1
    assert "undershoot_mv" not in capsys.readouterr().out


def test_wake_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "wake"]) == 1


def test_printed_value_missing_fails(tmp_path):
    (tmp_path / "run.log").write_text("vout_v = 1.2\n")
    assert post.printed_value(tmp_path / "run.log", "vout_v") == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        post.printed_value(tmp_path / "run.log", "gate_v")


def test_an_oscillating_level_is_not_settled(tmp_path, monkeypatch, capsys):
    table = step_waveform(1.200, 1.190, 0.150, 0.100)
    ringing = table[:, 0] > 100e-6
    table[ringing, 1] += 0.05 * np.sin(2 * np.pi * 150e3 * table[ringing, 0])
    write(tmp_path / "step.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "step"]) == 1
    assert "overshoot_mv" not in capsys.readouterr().out


# the startup bench's figures

def startup_waveform(floor, early_dip=0.0):
    t = np.arange(0, 60e-6, 20e-9)
    rise = np.where(t < 5e-6, 0.0, 1.2 * (1 - np.exp(-(t - 5e-6) / 2e-6)))
    dip = floor * np.exp(-((t - 3.5e-6) / 0.5e-6) ** 2)
    # a dip before the EN edge at 2 us, which must not count
    before = early_dip * np.exp(-((t - 1e-6) / 0.2e-6) ** 2)
    return np.column_stack([t, rise + dip + before])


def test_startup_floor_after_the_enable_edge(tmp_path, monkeypatch, capsys):
    write(tmp_path / "startup.txt", startup_waveform(-0.025, early_dip=-0.100))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "startup"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["vout_floor_v"]) == pytest.approx(-0.025, abs=0.5e-3)
    # 2% of 1.2 V is reached 2 us ln(50) after the rise begins, 3 us after the edge
    assert float(printed["settle_us"]) == pytest.approx(3 + 2 * math.log(50), abs=0.05)


def test_startup_floor_above_ground(tmp_path, monkeypatch, capsys):
    write(tmp_path / "startup.txt", startup_waveform(+0.010))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "startup"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    # the output never leaves 0 V before the rise, and never goes below it
    assert float(printed["vout_floor_v"]) == pytest.approx(0.0, abs=0.5e-3)


# the ramp bench's starts

def ramp_waveform(restarts):
    """VIN ramp from 2 us; the output rises to 1.1 V and is pulled back to 0 V `restarts` times,
    each over 10 us, before it starts for good."""
    t = np.arange(0, 100e-6, 20e-9)
    v = np.zeros_like(t)
    for k in range(restarts):
        start = 5e-6 + 10e-6 * k
        inside = (t >= start) & (t < start + 10e-6)
        v[inside] = np.minimum(1.1, 1.1 * (t[inside] - start) / 4e-6) * (t[inside] < start + 8e-6)
    start = 5e-6 + 10e-6 * restarts
    v = np.where(t >= start, 1.2 * (1 - np.exp(-(t - start) / 2e-6)), v)
    return np.column_stack([t, v])


@pytest.mark.parametrize("restarts", [0, 3])
def test_ramp_counts_each_start(tmp_path, monkeypatch, capsys, restarts):
    write(tmp_path / "ramp.txt", ramp_waveform(restarts))
    (tmp_path / "run.log").write_text("edge_us = 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "ramp"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["starts"]) == restarts + 1


def test_ramp_garbled_table_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "garbled_step.txt"), tmp_path / "ramp.txt")
    (tmp_path / "run.log").write_text("edge_us = 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "ramp"]) == 1
    assert "starts" not in capsys.readouterr().out


# the retention bench: start-up with RET high at 2 us, exit at 40 us, entry at 80 us, end at 130 us

def ret_waveform(startup_peak=0.0, exit_peak=0.0, entry_dip=0.0, exit_tau=2e-6, entry_tau=4e-6):
    """0 V until 2 us, then up to 0.9 V with a bump of `startup_peak` at 20 us; from 40 us an
    exponential rise to 1.2 V with a bump of `exit_peak` at 60 us; from 80 us an exponential fall
    to 0.9 V with a dip of `entry_dip` at 110 us."""
    t = np.arange(0, 130e-6, 20e-9)
    v = np.where(t < 2e-6, 0.0, 0.9 * (1 - np.exp(-(t - 2e-6) / 1e-6)))
    v = v + startup_peak * np.exp(-((t - 20e-6) / 0.5e-6) ** 2)
    v = np.where(t < 40e-6, v, 1.2 - 0.3 * np.exp(-(t - 40e-6) / exit_tau)
                 + exit_peak * np.exp(-((t - 60e-6) / 0.5e-6) ** 2))
    v = np.where(t < 80e-6, v, 0.9 + 0.3 * np.exp(-(t - 80e-6) / entry_tau)
                 - entry_dip * np.exp(-((t - 110e-6) / 0.5e-6) ** 2))
    return np.column_stack([t, v])


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)}


def test_ret_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ret.txt", ret_waveform(startup_peak=0.05, exit_peak=0.04, entry_dip=0.06))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "ret"]) == 0
    printed = printed_figures(capsys)
    assert printed["startup_peak_v"] == pytest.approx(0.95, abs=0.002)
    assert printed["exit_max_v"] == pytest.approx(1.2 + 0.04, abs=0.003)
    assert printed["entry_min_v"] == pytest.approx(0.9 - 0.06, abs=0.003)
    assert printed["startup_level_v"] == pytest.approx(0.9, abs=1e-3)
    assert printed["exit_level_v"] == pytest.approx(1.2, abs=1e-3)
    assert printed["entry_level_v"] == pytest.approx(0.9, abs=1e-3)


def test_ret_settle_times_from_their_own_edges(tmp_path, monkeypatch, capsys):
    # within 2%: exit tau 2 us, 0.3 V from 1.2 V, ln(0.3 / 0.024) tau; entry tau 4 us, ln(0.3 / 0.018) tau
    write(tmp_path / "ret.txt", ret_waveform(exit_tau=2e-6, entry_tau=4e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "ret"]) == 0
    printed = printed_figures(capsys)
    assert printed["exit_settle_us"] == pytest.approx(2 * math.log(0.3 / 0.024), abs=0.05)
    assert printed["entry_settle_us"] == pytest.approx(4 * math.log(0.3 / 0.018), abs=0.05)
    # from the EN edge at 2 us: 0.9 V with tau 1 us, ln(0.9 / 0.018) tau
    assert printed["startup_settle_us"] == pytest.approx(math.log(0.9 / 0.018), abs=0.05)


def ret_func_waveform(error_nominal, error_retention, iref_off=0.5e-9):
    """Levels before 40 us at 1.2 V + error_nominal, 40 to 80 us at 0.9 V + error_retention, 1.2 V
    after, the 2 mA step from 120 to 160 us at 1.2 V, 0.9 V from 170 us and off from 200 us with a
    time constant of 5 us; the VREF pin's current 2 uA while on, iref_off after 210 us."""
    t = np.arange(0, 240e-6, 20e-9)
    v = np.where(t < 40e-6, 1.2 + error_nominal, np.where(t < 80e-6, 0.9 + error_retention, 1.2))
    v = np.where(t < 170e-6, v, np.where(t < 200e-6, 0.9, 0.9 * np.exp(-(t - 200e-6) / 5e-6)))
    iref = np.where(t < 210e-6, 2e-6, iref_off)
    return np.column_stack([t, v, t, iref])


@pytest.mark.parametrize("nominal, retention, worst_pct", [
    (0.012, 0.0045, 1.0),     # 1% at 1.2 V, 0.5% at 0.9 V
    (0.006, -0.018, 2.0)])    # 0.5% at 1.2 V, 2% under 0.9 V
def test_ret_func_worst_error_in_either_order(tmp_path, monkeypatch, capsys, nominal, retention, worst_pct):
    write(tmp_path / "ret_func.txt", ret_func_waveform(nominal, retention))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "ret_func"]) == 0
    printed = printed_figures(capsys)
    assert printed["vout_err_pct"] == pytest.approx(worst_pct, abs=0.01)
    # off from 200 us: the output at 235 us, seven time constants down, and the pin's 0.5 nA
    assert printed["vout_off_v"] == pytest.approx(0.9 * math.exp(-7), rel=0.02)
    assert printed["i_vref_off_na"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("vout, nominal, ok", [(0.9, post.VOUT_RETENTION, True), (1.2, post.VOUT_RETENTION, False),
                                               (1.2, post.VOUT_NOMINAL, True), (0.9, post.VOUT_NOMINAL, False)])
def test_regulating_window_follows_the_level(vout, nominal, ok):
    if ok:
        post.regulating(vout, "here", nominal)
    else:
        with pytest.raises(MeasureError):
            post.regulating(vout, "here", nominal)


def test_loop_without_its_mode_line_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("vout_v = 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "loop"]) == 1


@pytest.mark.parametrize("bench, figure", [("startup", "vout_floor_v"), ("ret", "entry_min_v"),
                                           ("ret_func", "vout_err_pct")])
def test_missing_table_fails(tmp_path, monkeypatch, capsys, bench, figure):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", bench]) == 1
    assert figure not in capsys.readouterr().out


@pytest.mark.parametrize("bench, figure", [("startup", "vout_floor_v"), ("ret", "entry_min_v"),
                                           ("ret_func", "vout_err_pct")])
def test_garbled_table_fails(tmp_path, monkeypatch, capsys, bench, figure):
    shutil.copy(os.path.join(CASES, "garbled_step.txt"), tmp_path / f"{bench}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", bench]) == 1
    assert figure not in capsys.readouterr().out


@pytest.mark.parametrize("swap", ["inverted", "stuck"])
def test_ret_at_a_wrong_level_prints_no_figure(tmp_path, monkeypatch, capsys, swap):
    table = ret_waveform()
    if swap == "inverted":      # RET read the wrong way round: 1.2 V where 0.9 V belongs and back
        table[:, 1] = np.where(table[:, 0] < 2e-6, 0.0, 2.1 - table[:, 1])
    else:                       # never leaves 1.2 V
        table[:, 1] = np.where(table[:, 0] < 2e-6, 0.0, 1.2)
    write(tmp_path / "ret.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "ret"]) == 1
    assert "entry_min_v" not in capsys.readouterr().out


def test_ret_func_output_off_below_ground_counts_by_its_size(tmp_path, monkeypatch, capsys):
    table = ret_func_waveform(0.0, 0.0)
    off = table[:, 0] >= 230e-6
    table[off, 1] = -0.02       # 20 mV under GND late in power-down
    write(tmp_path / "ret_func.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "ret_func"]) == 0
    assert printed_figures(capsys)["vout_off_v"] == pytest.approx(0.02, abs=1e-6)
