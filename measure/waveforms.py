"""Figures of the regulator's benches, from the tables that the decks write."""

import math

import numpy as np

VOUT_NOMINAL = 1.2


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file of `columns` numbers a line; fail on anything else."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        rows.append(values)
    return np.array(rows)


def _span(t, start, stop):
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    return mask


def mean_level(t, v, start, stop):
    """Time-weighted mean of v over [start, stop]."""
    mask = _span(t, start, stop)
    return float(np.trapezoid(v[mask], t[mask]) / (t[mask][-1] - t[mask][0]))


def settled_level(t, v, start, stop, ripple=0.01):
    """Mean of v over [start, stop], which must be flat to within `ripple` peak to peak."""
    mask = _span(t, start, stop)
    swing = float(v[mask].max() - v[mask].min())
    if swing > ripple:
        raise MeasureError(f"not settled between {start:g} and {stop:g} s: {swing * 1e3:.1f} mV peak to peak")
    return mean_level(t, v, start, stop)


def lowest(t, v, start, stop):
    return float(v[_span(t, start, stop)].min())


def highest(t, v, start, stop):
    return float(v[_span(t, start, stop)].max())


def rising_crossings(t, v, level, rearm=0.05):
    """Times at which v rises through level. A crossing counts again only once v has fallen more
    than `rearm` below level, so ripple on the level itself counts once."""
    if len(t) < 2 or len(t) != len(v):
        raise MeasureError("no waveform to count crossings on")
    times = []
    armed = v[0] < level
    for k in range(1, len(t)):
        if armed and v[k - 1] < level <= v[k]:
            share = (level - v[k - 1]) / (v[k] - v[k - 1])
            times.append(float(t[k - 1] + share * (t[k] - t[k - 1])))
            armed = False
        elif v[k] < level - rearm:
            armed = True
    return times


def undershoot(level_before, level_after, low):
    """Drop below the worse (higher) of the settled levels on either side of the edge."""
    return max(level_before, level_after) - low


def overshoot(level_before, level_after, high):
    """Rise above the worse (lower) of the settled levels on either side of the edge."""
    return high - min(level_before, level_after)


def settle_time(t, v, t_edge, final, band=0.02):
    """Time from t_edge until v stays within band * final of final."""
    outside = np.abs(v - final) > band * abs(final)
    outside &= t >= t_edge
    if outside[-1]:
        raise MeasureError("still outside the band at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the crossing back into the band
    t0, t1 = t[last], t[last + 1]
    e0 = abs(v[last] - final) - band * abs(final)
    e1 = abs(v[last + 1] - final) - band * abs(final)
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - t_edge)


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two runs of a Tian probe.

    The probe is `vprobe A B 0` from the driving side A to the driven input B, with `iprobe 0 B`
    injecting into B. Each run gives (v(B), i(vprobe)) as complex arrays: the voltage run puts 1 V of
    ac on vprobe, the current run 1 A on iprobe. The result is positive at low frequency for
    negative feedback.
    """
    vv, iv = voltage_run
    vi, ii = current_run
    return -1.0 / (1.0 - 1.0 / (2.0 * (iv * vi - vv * ii) - vv - ii))


def _phase(gain):
    """Unwrapped phase of the loop gain in radians, near zero at the lowest frequency."""
    phase = np.unwrap(np.angle(gain))
    return phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi))


def _unity_crossings(frequency, gain):
    """(frequency, phase in rad) at every unity crossing of |gain|, interpolated in log-log."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain below unity at the lowest frequency")
    level = np.log(magnitude)
    phase = _phase(gain)
    crossings = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[k] / (level[k] - level[k + 1])
        x = np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k]))
        crossings.append((math.exp(x), phase[k] + share * (phase[k + 1] - phase[k])))
    if not crossings:
        raise MeasureError("loop gain never falls below unity")
    return crossings


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of the loop gain, and that frequency.

    gain is the loop gain with positive real part at low frequency (negative feedback).
    """
    crossing, phase = _unity_crossings(frequency, gain)[0]
    return float(180.0 + math.degrees(phase)), crossing


def worst_phase_margin(frequency, gain):
    """Lowest phase margin in degrees over every unity crossing, each phase taken modulo 360 deg."""
    margins = [(math.degrees(phase) + 360.0) % 360.0 - 180.0
               for _, phase in _unity_crossings(frequency, gain)]
    return float(min(margins))


def gain_margin(frequency, gain):
    """Lowest gain margin in dB over every frequency where the phase passes an odd multiple of -180 deg.

    A crossing where the loop gain is above unity gives a negative margin.
    """
    turns = (np.degrees(_phase(gain)) + 180.0) / 360.0
    level = np.log(np.abs(gain))
    margins = []
    for k in range(len(frequency) - 1):
        low, high = sorted((turns[k], turns[k + 1]))
        for edge in range(math.floor(low) + 1, math.floor(high) + 1):
            share = (edge - turns[k]) / (turns[k + 1] - turns[k])
            margins.append(-20.0 / math.log(10) * (level[k] + share * (level[k + 1] - level[k])))
    if not margins:
        raise MeasureError("the loop phase never reaches -180 deg in the sweep")
    return float(min(margins))


def nearest_phase_approach(frequency, gain):
    """Where the phase never passes -180 deg: the gain margin in dB at the frequency above the first
    unity crossing where the phase comes nearest to an odd multiple of -180 deg, that distance in
    degrees, and that frequency. The true margin is larger (no crossing); this is the margin that a
    small extra phase lag would leave.
    """
    first, _ = _unity_crossings(frequency, gain)[0]
    above = frequency > first
    if not np.any(above):
        raise MeasureError("no point of the sweep lies above the unity crossing")
    gap = np.abs((np.degrees(_phase(gain)) % 360.0) - 180.0)
    k = np.flatnonzero(above)[np.argmin(gap[above])]
    return float(-20.0 * np.log10(np.abs(gain[k]))), float(gap[k]), float(frequency[k])
