import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import post
from measure.waveforms import (
    MeasureError, mean_level, overshoot, phase_margin, read_table, settle_time, tian_loop_gain,
    undershoot)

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


def test_phase_margin_below_unity_fails():
    f = np.logspace(0, 9, 100)
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, 0.5, 1e3, 1e6))


def test_phase_margin_never_crossing_fails():
    f = np.logspace(0, 2, 100)
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, 1e6, 1e6, 1e7))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed; CI installs it")
def test_tian_probe_on_a_known_loop(tmp_path):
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


# the step bench's figures, end to end on a made-up waveform

def step_waveform(light, heavy, dip, peak):
    t = np.arange(0, 150e-6, 20e-9)
    v = np.where(t < 50e-6, light, np.where(t < 100e-6, heavy, light - 0.002))
    v = v - dip * np.exp(-((t - 52e-6) / 1e-6) ** 2) + peak * np.exp(-((t - 102e-6) / 1e-6) ** 2)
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


def test_step_outside_the_window_prints_no_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "step.txt", step_waveform(1.700, 1.690, 0.150, 0.100))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "step"]) == 1
    assert "undershoot_mv" not in capsys.readouterr().out


def test_step_garbled_table_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "garbled_step.txt"), tmp_path / "step.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "step"]) == 1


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
