"""Figures of the transient and loop benches, printed as `name = value` after each run."""

import os
import re
import sys

import numpy as np

from measure.waveforms import (
    VOUT_NOMINAL, MeasureError, gain_margin, highest, lowest, mean_level, overshoot,
    nearest_phase_approach, phase_margin, read_table, rising_crossings, settle_time, settled_level,
    tian_loop_gain, undershoot, worst_phase_margin)

US = 1e-6

# edge times of the decks, in seconds
STEP_RISE, STEP_FALL, STEP_END = 50 * US, 100 * US, 150 * US
WAKE_RISE, WAKE_END = 20 * US, 50 * US
STARTUP_EN, STARTUP_END = 2 * US, 60 * US
FUNC_EN, FUNC_RISE, FUNC_FALL, FUNC_OFF, FUNC_END = 5 * US, 60 * US, 110 * US, 160 * US, 200 * US
RET_EN, RET_EXIT, RET_ENTRY, RET_END = 2 * US, 40 * US, 80 * US, 130 * US
RET_FUNC_ON, RET_FUNC_FALL, RET_FUNC_STEP, RET_FUNC_RELEASE = 40 * US, 80 * US, 120 * US, 160 * US
RET_FUNC_END = 240 * US
# the retention level: the nominal output scaled as REFF is (ret_level)
VOUT_RETENTION = 0.9
SETTLED = 5 * US


def printed_value(log, name):
    """The last `name = value` line that ngspice printed in the run log."""
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{log}: {error.strerror}") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{log}: no '{name} = ' line")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasureError(f"{log}: '{name} = {found[-1]}' is not a number") from None


def regulating(vout, where, nominal=VOUT_NOMINAL):
    low, high = 0.97 * nominal, 1.03 * nominal
    if not low <= vout <= high:
        raise MeasureError(f"output {vout:.4f} V {where} is outside {low:.4g} to {high:.4g} V: no figure")


def load_on(t, v, rise, end):
    """Settled light level before the load edge at `rise`, settled heavy level before `end`, and
    the undershoot between them in mV."""
    light = settled_level(t, v, rise - SETTLED, rise)
    heavy = settled_level(t, v, end - SETTLED, end)
    for level, where in ((light, "before the step"), (heavy, "at 2 mA")):
        regulating(level, where)
    return light, heavy, 1e3 * undershoot(light, heavy, lowest(t, v, rise, end))


def step(folder):
    table = read_table(os.path.join(folder, "step.txt"), 2)
    t, v = table[:, 0], table[:, 1]
    light_before, heavy, undershoot_mv = load_on(t, v, STEP_RISE, STEP_FALL)
    light_after = settled_level(t, v, STEP_END - SETTLED, STEP_END)
    regulating(light_after, "after the release")
    high = highest(t, v, STEP_FALL, STEP_END)
    # the pull-up boost can carry the gate past its light-load level: a dip after the peak
    release = (t >= STEP_FALL) & (t <= STEP_END)
    peak_time = t[release][np.argmax(v[release])]
    dip = light_after - lowest(t, v, peak_time, STEP_END)
    return [("vout_v", light_before),
            ("undershoot_mv", undershoot_mv),
            ("overshoot_mv", 1e3 * overshoot(heavy, light_after, high)),
            ("release_dip_mv", 1e3 * dip)]


def wake(folder):
    """The load step alone, 20 uA to 2 mA: the edge that the wake detector acts on."""
    table = read_table(os.path.join(folder, "wake.txt"), 2)
    t, v = table[:, 0], table[:, 1]
    light, _, undershoot_mv = load_on(t, v, WAKE_RISE, WAKE_END)
    return [("vout_v", light), ("undershoot_mv", undershoot_mv)]


def startup(folder):
    table = read_table(os.path.join(folder, "startup.txt"), 2)
    t, v = table[:, 0], table[:, 1]
    final = settled_level(t, v, STARTUP_END - SETTLED, STARTUP_END)
    regulating(final, "at the end of the start-up")
    return [("vout_v", final),
            ("settle_us", settle_time(t, v, STARTUP_EN, final) / US),
            ("vout_peak_v", highest(t, v, STARTUP_EN, STARTUP_END)),
            ("vout_floor_v", lowest(t, v, STARTUP_EN, STARTUP_END))]


def delayed_startup(folder, name, count_starts=False):
    """Start-up from an edge that the deck prints as `edge_us`: the VIN ramp, or a late bias. The
    starts are the times the output rises through half its level: a power-up hold that releases and
    clears again starts it more than once."""
    edge = printed_value(os.path.join(folder, "run.log"), "edge_us") * US
    table = read_table(os.path.join(folder, f"{name}.txt"), 2)
    t, v = table[:, 0], table[:, 1]
    end = t[-1]
    if not 0 <= edge < end - SETTLED:
        raise MeasureError(f"edge at {edge / US:g} us is outside the run")
    final = settled_level(t, v, end - SETTLED, end)
    regulating(final, "at the end of the run")
    figures = [("vout_v", final),
               ("settle_us", settle_time(t, v, edge, final) / US),
               ("vout_peak_v", highest(t, v, 0.0, end))]
    if count_starts:
        figures.append(("starts", len(rising_crossings(t, v, VOUT_NOMINAL / 2))))
    return figures


def ramp(folder):
    return delayed_startup(folder, "ramp", count_starts=True)


def latebias(folder):
    return delayed_startup(folder, "latebias")


def func(folder):
    table = read_table(os.path.join(folder, "func.txt"), 4)
    t, v, iref = table[:, 0], table[:, 1], table[:, 3]
    worst = 0.0
    for stop in (FUNC_RISE, FUNC_FALL, FUNC_OFF):
        start = stop - SETTLED
        settled_level(t, v, start, stop)
        error = max(abs(highest(t, v, start, stop) - VOUT_NOMINAL),
                    abs(lowest(t, v, start, stop) - VOUT_NOMINAL))
        worst = max(worst, error)
    return [("vout_v", mean_level(t, v, FUNC_RISE - SETTLED, FUNC_RISE)),
            ("vout_err_pct", 100 * worst / VOUT_NOMINAL)] + power_down(t, v, iref, FUNC_END)


def power_down(t, v, iref, end):
    """The output's and the VREF pin's current's largest magnitudes over the last 5 us before `end`
    (the clamp holds VOUT a few nV either side of GND)."""
    mask = (t >= end - SETTLED) & (t <= end)
    if np.count_nonzero(mask) < 2:
        raise MeasureError("no points late in power-down")
    return [("vout_off_v", float(np.abs(v[mask]).max())), ("i_vref_off_na", 1e9 * float(np.abs(iref[mask]).max()))]


def ret(folder):
    """Start-up with RET high, exit from retention (RET falling) and entry into it (RET rising).
    Each part must end settled within 3% of its level (0.9 V, 1.2 V, 0.9 V), or no figure is
    printed; each settle time runs from its edge until the output stays within 2% of the level settled
    at the end of its part; the start-up's peak, the exit's highest and the entry's lowest output are over
    the whole part."""
    table = read_table(os.path.join(folder, "ret.txt"), 2)
    t, v = table[:, 0], table[:, 1]
    figures = []
    for name, edge, end, extreme, nominal in (("startup", RET_EN, RET_EXIT, "peak", VOUT_RETENTION),
                                              ("exit", RET_EXIT, RET_ENTRY, "max", VOUT_NOMINAL),
                                              ("entry", RET_ENTRY, RET_END, "min", VOUT_RETENTION)):
        part = (t >= edge) & (t <= end)
        level = settled_level(t, v, end - SETTLED, end)
        regulating(level, f"at the end of the {name}", nominal)
        value = lowest(t, v, edge, end) if extreme == "min" else highest(t, v, edge, end)
        figures += [(f"{name}_{extreme}_v", value),
                    (f"{name}_settle_us", settle_time(t[part], v[part], edge, level) / US),
                    (f"{name}_level_v", level)]
    return figures


def ret_func(folder):
    """Enable, 1.2 V, RET high, 0.9 V, RET low, 1.2 V, the 2 mA step: the worst settled error of the
    four levels, each over the 5 us before the next edge, in % of the level wanted. Then RET high
    again and EN low: the output and the VREF pin's current over the last 5 us, as func's."""
    table = read_table(os.path.join(folder, "ret_func.txt"), 4)
    t, v = table[:, 0], table[:, 1]
    worst = 0.0
    for stop, wanted in ((RET_FUNC_ON, VOUT_NOMINAL), (RET_FUNC_FALL, VOUT_RETENTION),
                         (RET_FUNC_STEP, VOUT_NOMINAL), (RET_FUNC_RELEASE, VOUT_NOMINAL)):
        start = stop - SETTLED
        settled_level(t, v, start, stop)
        error = max(abs(highest(t, v, start, stop) - wanted), abs(lowest(t, v, start, stop) - wanted))
        worst = max(worst, error / wanted)
    return [("vout_err_pct", 100 * worst)] + power_down(t, v, table[:, 3], RET_FUNC_END)


def loop_gain(folder):
    """Frequencies and complex loop gain from the two probe tables of a loop run."""
    runs = []
    for name in ("loop_voltage.txt", "loop_current.txt"):
        table = read_table(os.path.join(folder, name), 6)
        runs.append((table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]))
    (frequency, vv, iv), (frequency_i, vi, ii) = runs
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i):
        raise MeasureError("the two probe runs have different frequencies")
    return frequency, tian_loop_gain((vv, iv), (vi, ii))


def loop(folder):
    # the deck prints ret = 1 in retention, where the output regulates at 0.9 V
    log = os.path.join(folder, "run.log")
    nominal = VOUT_RETENTION if printed_value(log, "ret") == 1 else VOUT_NOMINAL
    regulating(printed_value(log, "vout_v"), "at the operating point", nominal)
    frequency, gain = loop_gain(folder)
    margin, crossing = phase_margin(frequency, gain)
    # where the phase never passes -180 deg in the sweep, the margin at its nearest approach, and
    # how near it came (0 where it does pass)
    try:
        margin_db, gap_deg = gain_margin(frequency, gain), 0.0
    except MeasureError as error:
        if "never reaches -180" not in str(error):
            raise
        margin_db, gap_deg, _ = nearest_phase_approach(frequency, gain)
    return [("pm_deg", margin), ("ugf_khz", crossing / 1e3),
            ("pm_all_deg", worst_phase_margin(frequency, gain)),
            ("gain_margin_db", margin_db), ("gm_phase_gap_deg", gap_deg),
            ("dc_gain_db", 20 * np.log10(abs(gain[0])))]


BENCHES = {"step": step, "wake": wake, "startup": startup, "func": func, "loop": loop, "ramp": ramp,
           "latebias": latebias, "ret": ret, "ret_func": ret_func}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
