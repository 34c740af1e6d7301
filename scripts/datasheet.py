"""The datasheet's curves (`make datasheet`), outside CI.

Each plot's benches run once through `signoff sim` on datasheet/kanso_rail_datasheet.toml (the
regulator's configuration, the supply-rejection sweep bench, the ramp deck at each corner's own
supply and typical corners at -20 and 100 C), which simulates kanso_rail_core as drawn and
extracted. The script reads the tables and logs that the decks write in the run folders
(build/datasheet/PLOT/spec/BENCH/RUN/), draws one small PNG a plot into the output folder, and
writes curves.md there: for each plot its command, commit, date and the figures read off its
curves. The layout plot, docs/layout.png, is made by `make layout` and only linked. `--only
ground,ramp` makes some of the plots, into a folder other than docs/datasheet, whose curves.md
then holds those plots alone.

`signoff sim` exits with 1 when a row is missed (the stretch rows are); that is a result here, not
a failure. Any other exit, a run folder that is missing or extra, a table or log that can't be
read, a run on the core's schematic in place of its extraction, or a ramp or ground run at another
supply than its corner's stops the script with an error.
"""
import argparse
import datetime
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import post  # noqa: E402
from measure.waveforms import MeasureError, _phase, read_table  # noqa: E402

CONFIG = "datasheet/kanso_rail_datasheet.toml"
RUNS = "build/datasheet"
JOBS = 2
LOCKED = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
EXTREMES = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = ["tt_cold", "tt", "tt_hot"]
# the second line of the cells file of a run on the drawn core's extraction
EXTRACTED = "* kanso_rail_core, extracted by Magic"
PSRR_FREQUENCIES = [1.0, 1e3, 1e5, 1e6, 1e7]
GROUND_LOADS = ["20u", "50u", "100u", "200u", "500u", "1m", "2m"]
RAMP_TIMES = ["10u", "20u", "50u", "200u", "1m"]
# benches/ramp.sp: VIN starts rising at 2 us
RAMP_START = 2e-6
# the retention curves: time from each RET edge (us), and the figures of measure.post.ret in the
# table's order, each with its worst ('min' or 'max') and its heading
RET_WINDOW = (-2, 25)
RET_FIGURES = [("entry_min_v", "min", "lowest after entry"), ("entry_settle_us", "max", "entry settling"),
               ("exit_max_v", "max", "highest after exit"), ("exit_settle_us", "max", "exit settling"),
               ("startup_peak_v", "max", "start-up peak"), ("startup_settle_us", "max", "start-up settling")]
PNG_LIMIT = 60_000
US = 1e-6

# what each plot simulates: benches, corners, and the points of each corner (--at); "fixed" sets
# parameters the plot does not sweep (ret = 0 where rows of the same bench also run in retention,
# which signoff sim would otherwise run too)
PLOTS = {
    "step": {"benches": ["step"], "corners": LOCKED, "at": {"vdd": ["1.5", "1.8"]}},
    "startup": {"benches": ["startup"], "corners": EXTREMES,
                "at": {"vdd": ["1.5", "1.8"], "iload": ["20u", "2m"]}},
    # the corner's own supply: no vdd here
    "ramp": {"benches": ["ramp_curve"], "corners": EXTREMES, "at": {"iload": ["20u"], "tramp": RAMP_TIMES}},
    # both supplies, as the ret rows; the curves are each corner's own supply, the table both
    "ret": {"benches": ["ret"], "corners": LOCKED, "at": {"vdd": ["1.5", "1.8"], "iload": ["20u", "2m"]}},
    "loop": {"benches": ["loop"], "corners": ["tt"], "at": {"vdd": ["1.8"], "iload": ["20u", "2m"]},
             "fixed": {"ret": "0"}},
    "psrr": {"benches": ["psrr_sweep", "psrr"], "corners": ["tt"],
             "at": {"vdd": ["1.5", "1.8"], "iload": ["1m"]}},
    # the iq bench runs at 2 mA too (ground_current), so the load is named here
    "iq": {"benches": ["iq"], "corners": TEMPERATURES,
           "at": {"vdd": ["1.5", "1.65", "1.8"], "iload": ["20u"]}, "fixed": {"ret": "0"}},
    "ground": {"benches": ["iq_curve"], "corners": LOCKED, "at": {"iload": GROUND_LOADS}},
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


# ---- reading runs and tables

def spice_number(text):
    """A SPICE number with an optional scale suffix (20u, 2m, 1meg, 1.65); anything else fails."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_conditions(text):
    """Process, passives, temperature and parameters from the head of a run deck that signoff
    wrote: '* run at PROCESS, VDD V, TEMP C[, res R, cap C, hbt H]', then .temp and .param lines, up
    to '.include cells.spice'."""
    lines = text.splitlines()
    match = (re.fullmatch(r"\* run at (\w+), (\S+) V, (\S+) C((?:, \w+ \w+)*)", lines[0].strip())
             if lines else None)
    if not match:
        raise MeasureError("the run deck does not start with '* run at PROCESS, VDD V, TEMP C'")
    passives = dict(item.split() for item in match.group(4).split(",")[1:])
    temp, params = None, {}
    for line in lines[1:]:
        line = line.strip()
        if line.lower() == ".include cells.spice":
            break
        if line.lower().startswith(".temp "):
            temp = float(line.split()[1])
        elif line.lower().startswith(".param "):
            for item in line.split()[1:]:
                name, _, value = item.partition("=")
                params[name.lower()] = spice_number(value)
    else:
        raise MeasureError("the run deck has no '.include cells.spice' after its head")
    if temp is None or "vdd" not in params:
        raise MeasureError("the run deck's head sets no .temp or no vdd")
    if not (math.isclose(temp, float(match.group(3))) and math.isclose(params["vdd"], float(match.group(2)))):
        raise MeasureError("the run deck's head line and its .temp or vdd disagree")
    return {"process": match.group(1), "passives": passives, "temp": temp, "params": params}


def corner_of(run_name, corners):
    """The corner of a run folder (CORNER or CORNER_PARAM_VALUE...): the longest name that fits."""
    fits = [corner for corner in corners if run_name == corner or run_name.startswith(corner + "_")]
    if not fits:
        raise MeasureError(f"run {run_name} is at none of the corners {', '.join(corners)}")
    return max(fits, key=len)


def extracted(folder):
    """True where the run simulated the drawn core's extraction; a missing cells file fails."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            head = [handle.readline().strip() for _ in range(2)]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    return head[1] == EXTRACTED


def collect(spec_folder, bench, corners, at, corner_table):
    """The runs of a bench, one for each corner and combination of `at`, keyed by (corner, values
    of `at` as numbers in the order of `at`). A run missing, extra, on the schematic, or at another
    temperature or process than its corner's fails."""
    folder = os.path.join(spec_folder, bench)
    try:
        names = sorted(os.listdir(folder))
    except OSError as error:
        raise MeasureError(f"{folder}: {error.strerror}") from None
    runs = {}
    for name in names:
        run = os.path.join(folder, name)
        corner = corner_of(name, corners)
        try:
            with open(os.path.join(run, "run.sp")) as handle:
                conditions = read_conditions(handle.read())
        except OSError as error:
            raise MeasureError(f"{run}/run.sp: {error.strerror}") from None
        defined = corner_table[corner]
        passives = {kind: defined[kind] for kind in ("res", "cap", "hbt") if kind in defined}
        if (conditions["process"] != defined["process"] or conditions["passives"] != passives
                or not math.isclose(conditions["temp"], defined["temp"])):
            raise MeasureError(f"{run}: {conditions['process']} {conditions['passives']} at "
                               f"{conditions['temp']:g} C is not corner {corner}")
        if not extracted(run):
            raise MeasureError(f"{run}: not the drawn core's extraction")
        try:
            key = (corner,) + tuple(conditions["params"][p] for p in at)
        except KeyError as error:
            raise MeasureError(f"{run}: no parameter {error}") from None
        if key in runs:
            raise MeasureError(f"{run}: a second run at {key}")
        runs[key] = {"folder": run, "temp": conditions["temp"], **conditions["params"]}
    wanted = {(corner,) + tuple(spice_number(v) for v in values)
              for corner in corners for values in itertools.product(*at.values())}
    found = set(runs)
    if not _same_points(found, wanted):
        raise MeasureError(f"{folder}: runs at {sorted(found)}, expected {sorted(wanted)}")
    return runs


def _same_points(found, wanted):
    def rounded(keys):
        return {(k[0],) + tuple(float(f"{x:.6g}") for x in k[1:]) for k in keys}
    return rounded(found) == rounded(wanted) and len(found) == len(wanted)


def read_complex_table(path):
    """A wrdata table of one complex vector: frequency, real, imaginary a line."""
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def psrr_db(ratio):
    """Supply rejection in dB from the output's response to 1 V of supply (complex ratio)."""
    magnitude = np.abs(ratio)
    if np.any(magnitude <= 0):
        raise MeasureError("output response of zero: no rejection figure")
    return -20.0 * np.log10(magnitude)


def value_at(frequency, values, wanted, tolerance=0.01):
    """The value at the sweep's point nearest `wanted`, which must lie within `tolerance` (relative)."""
    frequency = np.asarray(frequency)
    k = int(np.argmin(np.abs(np.log(frequency / wanted))))
    if abs(frequency[k] / wanted - 1.0) > tolerance:
        raise MeasureError(f"no point of the sweep at {wanted:g} Hz (nearest {frequency[k]:g} Hz)")
    return float(values[k])


def worst(items, pick):
    """(label, value) of the largest ('max') or smallest ('min') value of (label, value) pairs."""
    items = list(items)
    if not items:
        raise MeasureError("no values to pick from")
    if pick not in ("max", "min"):
        raise ValueError(pick)
    return (max if pick == "max" else min)(items, key=lambda item: item[1])


def corners_of(config):
    """Every [[corner]] of a configuration and the files it includes, by name."""
    table = {}

    def read(path):
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(include)
        for corner in data.get("corner", []):
            table[corner["name"]] = corner

    read(config)
    return table


def at_corner_supply(runs, corner_table):
    """Fails unless every run is at its own corner's supply."""
    for key, run in sorted(runs.items()):
        supply = corner_table[key[0]]["vdd"]
        if not math.isclose(run["vdd"], supply):
            raise MeasureError(f"{run['folder']}: VIN {run['vdd']:g} V, not corner {key[0]}'s {supply:g} V")


def chosen_plots(text):
    """The plots named in `--only` (commas between them), in the order of PLOTS; every plot without it."""
    if text is None:
        return list(PLOTS)
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        raise RuntimeError(f"--only {text!r}: not a plot: {', '.join(unknown)} (plots: {', '.join(PLOTS)})")
    return [plot for plot in PLOTS if plot in names]


# ---- running

def sim(plot, out_folder):
    """`signoff sim` for one plot; the command as text and the time it started."""
    spec = PLOTS[plot]
    command = ["signoff", "sim", CONFIG, *spec["benches"], "--corner", ",".join(spec["corners"]),
               "--samples", "0", "-j", str(JOBS), "--out", out_folder]
    for name, values in spec["at"].items():
        command += ["--at", f"{name}={','.join(values)}"]
    for name, value in spec.get("fixed", {}).items():
        command += ["--at", f"{name}={value}"]
    started = datetime.datetime.now(datetime.timezone.utc)
    print(f"datasheet: {' '.join(command)}", file=sys.stderr, flush=True)
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    text = f"{done.stdout}\n{done.stderr}"
    if done.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} exited {done.returncode}:\n{text}")
    missed = [line.removeprefix("row ").split(";")[0].replace(", missed:", ":")
              for line in done.stdout.splitlines() if re.match(r"row \w+, missed", line)]
    if done.returncode == 1 and not missed:
        raise RuntimeError(f"{' '.join(command)} exited 1 with no missed row:\n{text}")
    if "on the schematic" in done.stdout:
        raise RuntimeError(f"{' '.join(command)} simulated a schematic:\n{text}")
    return " ".join(command), started.strftime("%Y-%m-%d %H:%M UTC"), missed


# ---- plots and figures

def corner_label(name, corner_table):
    corner = corner_table[name]
    passives = corner.get("res")
    text = f"{name} ({corner['temp']:g} C"
    return text + (f", passives {passives})" if passives else ")")


def nearest(values, value):
    """Index of the value nearest `value` (a parameter read back from a run deck)."""
    return int(np.argmin([abs(v - value) for v in values]))


COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e"]
STYLES = {1.5: "-", 1.65: "-.", 1.8: "--"}


def style(vdd):
    """Line style of a supply: solid at 1.5 V, dashed at 1.8 V."""
    return STYLES[min(STYLES, key=lambda v: abs(v - vdd))]


def save(fig, path, commit, caption):
    """The figure as a PNG of 128 colours, 700 px wide, with its caption line and a note of what
    generated it (in the image and in its text chunks); more than PNG_LIMIT bytes fails."""
    from PIL import Image, PngImagePlugin
    fig.text(0.01, 0.008, caption, fontsize=7, color="0.3", ha="left", va="bottom")
    fig.text(0.99, 0.008, f"scripts/datasheet.py, {commit}", fontsize=6.5, color="0.45", ha="right",
             va="bottom")
    fig.set_dpi(100)
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "scripts/datasheet.py (make datasheet)")
    info.add_text("Description", f"generated by scripts/datasheet.py at commit {commit}; do not edit")
    image.quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(path, optimize=True, pnginfo=info)
    size = os.path.getsize(path)
    if size > PNG_LIMIT:
        raise RuntimeError(f"{path}: {size} bytes, more than {PNG_LIMIT}")


def pyplot():
    """matplotlib's pyplot on the file-only backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_step(runs, corner_table, path, commit):
    plt = pyplot()
    rows = []
    fig, axes = plt.subplots(2, 2, figsize=(7, 5.6), sharey=True)
    windows = [(48, 58, "20 uA to 2 mA at 50 us"), (98, 114, "2 mA to 20 uA at 100 us")]
    for (corner, vdd), run in sorted(runs.items(), key=lambda item: (item[0][1], LOCKED.index(item[0][0]))):
        figures = dict(post.step(run["folder"]))
        rows.append((corner, vdd, figures))
        table = read_table(os.path.join(run["folder"], "step.txt"), 2)
        t, v = table[:, 0] / US, table[:, 1]
        row = nearest([1.5, 1.8], vdd)
        for col, (start, stop, _) in enumerate(windows):
            mask = (t >= start) & (t <= stop)
            axes[row][col].plot(t[mask], v[mask], color=COLOURS[LOCKED.index(corner)], lw=1.1,
                                label=corner_label(corner, corner_table) if row == col == 0 else None)
    for row, vdd in enumerate([1.5, 1.8]):
        for col, (start, stop, title) in enumerate(windows):
            ax = axes[row][col]
            ax.set_xlim(start, stop)
            ax.grid(alpha=0.3)
            ax.set_title(f"VIN {vdd:g} V, {title}", fontsize=9)
            if col == 0:
                ax.set_ylabel("VOUT (V)")
            if row == 1:
                ax.set_xlabel("time (us)")
            ax.set_xticks(range(start, stop, 2))
    fig.suptitle("Load step 20 uA - 2 mA - 20 uA, 1 us edges, 300 pF", fontsize=11, y=0.985)
    fig.legend(loc="upper center", ncol=3, fontsize=7.5, frameon=False, bbox_to_anchor=(0.5, 0.95))
    fig.subplots_adjust(left=0.09, right=0.98, top=0.82, bottom=0.115, hspace=0.4, wspace=0.06)
    save(fig, path, commit, "Five locked corners, extracted kanso_rail_core, VIN 1.5 V and 1.8 V")
    plt.close(fig)
    return rows


def finish_transient(fig, axes, titles, xlabel, suptitle, top, bottom, ncol=3, wspace=0.06, fontsize=11):
    """The titles, axis labels and grid of a row of VOUT panels, the figure's title, its legend on top
    and its margins."""
    for ax, title in zip(axes, titles):
        ax.set_title(title, fontsize=9)
        ax.set_xlabel(xlabel)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    fig.suptitle(suptitle, fontsize=fontsize, y=0.985)
    fig.legend(loc="upper center", ncol=ncol, fontsize=7, frameon=False, bbox_to_anchor=(0.5, 0.93))
    fig.subplots_adjust(left=0.09, right=0.98, top=top, bottom=bottom, wspace=wspace)


def plot_startup(runs, corner_table, path, commit):
    plt = pyplot()
    rows = []
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.9), sharey=True)
    loads = [20e-6, 2e-3]
    order = sorted(runs.items(), key=lambda item: (item[0][2], EXTREMES.index(item[0][0]), item[0][1]))
    for (corner, vdd, iload), run in order:
        figures = dict(post.startup(run["folder"]))
        table = read_table(os.path.join(run["folder"], "startup.txt"), 2)
        t, v = table[:, 0] / US, table[:, 1]
        low = worst(zip(t, v), "min")
        figures["vout_low_mv"], figures["low_us"] = 1e3 * low[1], low[0]
        rows.append((corner, vdd, iload, figures))
        ax = axes[nearest(loads, iload)]
        mask = t <= 25
        ax.plot(t[mask], v[mask], color=COLOURS[EXTREMES.index(corner)], ls=style(vdd), lw=1.1,
                label=f"{corner_label(corner, corner_table)}, {vdd:g} V" if nearest(loads, iload) == 0 else None)
    finish_transient(fig, axes, [f"load {iload} (resistor)" for iload in ("20 uA", "2 mA")], "time (us)",
                     "Start-up from EN (edge at 2 us), 300 pF", top=0.74, bottom=0.19)
    save(fig, path, commit, "tt and the two extremes, extracted kanso_rail_core; VIN 1.5 V solid, 1.8 V dashed")
    plt.close(fig)
    return rows


def plot_loop(runs, path, commit):
    plt = pyplot()
    rows = []
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5.0), sharex=True)
    for colour, ((corner, vdd, iload), run) in zip(COLOURS, sorted(runs.items(), key=lambda i: i[0][2])):
        figures = dict(post.loop(run["folder"]))
        rows.append((corner, vdd, iload, figures))
        frequency, gain = post.loop_gain(run["folder"])
        label = (f"{load_label(iload)}: unity at {figures['ugf_khz']:.0f} kHz, "
                 f"phase margin {figures['pm_deg']:.1f} deg")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, lw=1.2, label=label)
        phase.semilogx(frequency, np.degrees(_phase(gain)), color=colour, lw=1.2)
        for ax in (magnitude, phase):
            ax.axvline(figures["ugf_khz"] * 1e3, color=colour, lw=0.8, ls=":")
    magnitude.axhline(0, color="0.4", lw=0.8)
    phase.axhline(-180, color="0.4", lw=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_yticks(range(-270, 1, 45))
    for ax in (magnitude, phase):
        ax.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=8, loc="lower left")
    fig.suptitle("Loop gain (Tian probe at FB), tt, 1.8 V, 27 C, 300 pF", fontsize=11)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path, commit, "Extracted kanso_rail_core; the loop broken between FB_DIV and FB_AMP")
    plt.close(fig)
    return rows


def psrr_figures(run, dc_run):
    """Rejection at the datasheet's frequencies, the lowest of the sweep and where, the phase of
    the output's response at 1 Hz, and benches/psrr.sp's figure at the same point, which must
    agree with the sweep's 1 Hz point."""
    post.regulating(post.printed_value(os.path.join(run["folder"], "run.log"), "vout_v"),
                    "at the operating point")
    frequency, ratio = read_complex_table(os.path.join(run["folder"], "psrr_sweep.txt"))
    rejection = psrr_db(ratio)
    at = {f: value_at(frequency, rejection, f) for f in PSRR_FREQUENCIES}
    lowest_f, lowest = worst(zip(frequency, rejection), "min")
    single = post.printed_value(os.path.join(dc_run["folder"], "run.log"), "psrr_db")
    if abs(single - at[1.0]) > 0.1:
        raise MeasureError(f"benches/psrr.sp gives {single:.2f} dB, the sweep {at[1.0]:.2f} dB at 1 Hz")
    phase_1hz = math.degrees(np.angle(ratio[int(np.argmin(np.abs(frequency - 1.0)))]))
    return frequency, rejection, {"at": at, "lowest": (lowest_f, lowest), "psrr_sp": single,
                                  "phase_1hz": phase_1hz}


def ground_points(runs, corners):
    """(corner, VIN, load, ground current in uA) of each iq run, in the order of `corners`, then by
    load. The deck prints iq_ua only while the output regulates, so a run without it fails."""
    points = []
    for (corner, iload), run in runs.items():
        log = os.path.join(run["folder"], "run.log")
        post.regulating(post.printed_value(log, "vout_v"), "at the operating point")
        points.append((corner, run["vdd"], iload, post.printed_value(log, "iq_ua")))
    return sorted(points, key=lambda point: (corners.index(point[0]), point[2]))


def ground_at(points, load):
    """(corner, ground current) at `load`, one for each corner of the points; a corner without it fails."""
    found = []
    for corner in dict.fromkeys(point[0] for point in points):
        at = [point[3] for point in points if point[0] == corner and math.isclose(point[2], load, rel_tol=1e-6)]
        if len(at) != 1:
            raise MeasureError(f"{corner}: {len(at)} ground currents at {load_label(load)}, expected 1")
        found.append((corner, at[0]))
    return found


def settle_reference(edge, tramp):
    """Where benches/ramp.sp counts settling from, read off its printed edge (s): 'start' or 'end' of
    the ramp; any other edge fails."""
    for name, at in (("start", RAMP_START), ("end", RAMP_START + tramp)):
        if math.isclose(edge, at, rel_tol=1e-6, abs_tol=1e-12):
            return name
    raise MeasureError(f"edge at {edge / US:g} us is neither the start ({RAMP_START / US:g} us) nor the end "
                       f"({(RAMP_START + tramp) / US:g} us) of a {tramp / US:g} us ramp")


def ramp_figures(run):
    """VOUT against time from the ramp's start (s, V) of a ramp run, and its figures: those of
    measure.post.ramp and where its settling counts from."""
    folder = run["folder"]
    figures = dict(post.ramp(folder))
    edge = post.printed_value(os.path.join(folder, "run.log"), "edge_us") * US
    figures["from"] = settle_reference(edge, run["tramp"])
    table = read_table(os.path.join(folder, "ramp.txt"), 2)
    t, v = table[:, 0], table[:, 1]
    if t[-1] <= RAMP_START + run["tramp"]:
        raise MeasureError(f"{folder}: the run ends at {t[-1] / US:g} us, before the ramp does")
    return t - RAMP_START, v, figures


def ret_figures(run):
    """VOUT against time (s, V) of a ret run and the figures of measure.post.ret, which fails on a
    level settled outside 3% of 0.9 V after the start-up or the entry, or of 1.2 V after the exit."""
    folder = run["folder"]
    figures = dict(post.ret(folder))
    table = read_table(os.path.join(folder, "ret.txt"), 2)
    return table[:, 0], table[:, 1], figures


def ret_worst(rows):
    """The worst of each figure of RET_FIGURES over (corner, VIN, load, figures) rows, as
    (where, value) by name."""
    where = [(f"{c}, {v:g} V, {load_label(i)}", f) for c, v, i, f in rows]
    return {name: worst(((w, f[name]) for w, f in where), pick) for name, pick, _ in RET_FIGURES}


def plot_psrr(runs, dc_runs, path, commit):
    plt = pyplot()
    rows = []
    fig, ax = plt.subplots(figsize=(7, 3.9))
    for colour, (key, run) in zip(COLOURS, sorted(runs.items())):
        corner, vdd, iload = key
        frequency, rejection, figures = psrr_figures(run, dc_runs[key])
        rows.append((corner, vdd, iload, figures))
        ax.semilogx(frequency, rejection, color=colour, lw=1.3, label=f"VIN {vdd:g} V")
        ax.plot(PSRR_FREQUENCIES, [figures["at"][f] for f in PSRR_FREQUENCIES], "o", color=colour, ms=3.5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    ax.set_title("Supply rejection, tt, 27 C, 1 mA, 300 pF", fontsize=11)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, path, commit, "Extracted kanso_rail_core; -20 log10 |v(VOUT)| per volt on the supply source")
    plt.close(fig)
    return rows


def plot_iq(runs, path, commit):
    plt = pyplot()
    points = []
    for (corner, vdd, _), run in runs.items():
        points.append((run["temp"], vdd, post.printed_value(os.path.join(run["folder"], "run.log"), "iq_ua")))
    fig, ax = plt.subplots(figsize=(7, 3.6))
    for colour, vdd in zip(COLOURS, [1.5, 1.65, 1.8]):
        line = sorted((temp, iq) for temp, v, iq in points if math.isclose(v, vdd))
        ax.plot([p[0] for p in line], [p[1] for p in line], "o", ls=style(vdd), color=colour, lw=1.2,
                label=f"VIN {vdd:g} V")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("quiescent current (uA)")
    ax.set_xticks([-20, 27, 100])
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("Quiescent current at 20 uA load, tt, 1 uA bias included", fontsize=11)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, path, commit, "Extracted kanso_rail_core; input current less load current, mean of 50 to 100 us")
    plt.close(fig)
    return sorted(points)


def plot_ground(runs, corner_table, path, commit):
    plt = pyplot()
    at_corner_supply(runs, corner_table)
    points = ground_points(runs, LOCKED)
    fig, ax = plt.subplots(figsize=(7, 3.9))
    for colour, corner in zip(COLOURS, LOCKED):
        line = [(iload, current, vdd) for c, vdd, iload, current in points if c == corner]
        ax.semilogx([p[0] for p in line], [p[1] for p in line], "o", ls="-", color=colour, lw=1.2, ms=3.5,
                    label=f"{corner_label(corner, corner_table)}, {line[0][2]:g} V")
    loads = sorted({point[2] for point in points})
    ax.set_xticks(loads)
    ax.set_xticklabels([load_label(load) for load in loads])
    ax.minorticks_off()
    ax.set_ylim(0, 1.1 * max(point[3] for point in points))
    ax.set_xlabel("load current")
    ax.set_ylabel("ground current (uA)")
    ax.grid(alpha=0.3)
    fig.suptitle("Ground current against load, each corner at its own supply", fontsize=11, y=0.985)
    fig.legend(loc="upper center", ncol=3, fontsize=7, frameon=False, bbox_to_anchor=(0.5, 0.93))
    fig.subplots_adjust(left=0.09, right=0.98, top=0.78, bottom=0.19)
    save(fig, path, commit, "Extracted kanso_rail_core; input current less load current, mean of 50 to 100 us")
    plt.close(fig)
    return points


def plot_ramp(runs, corner_table, path, commit):
    plt = pyplot()
    at_corner_supply(runs, corner_table)
    ramps = sorted({key[2] for key in runs})
    fig, axes = plt.subplots(1, len(ramps), figsize=(7, 3.9), sharey=True)
    rows, ends = [], [0.0] * len(ramps)
    order = sorted(runs.items(), key=lambda item: (item[0][2], EXTREMES.index(item[0][0])))
    for (corner, iload, tramp), run in order:
        t, v, figures = ramp_figures(run)
        rows.append((corner, run["vdd"], tramp, figures))
        column = ramps.index(tramp)
        ends[column] = max(ends[column], t[-1])
        axes[column].plot(t / US, v, color=COLOURS[EXTREMES.index(corner)], lw=1.1,
                          label=f"{corner_label(corner, corner_table)}, {run['vdd']:g} V" if column == 0 else None)
    supplies = sorted({row[1] for row in rows})
    for column, (ax, tramp) in enumerate(zip(axes, ramps)):
        for vdd in supplies:
            ax.plot([-RAMP_START / US, 0.0, tramp / US, ends[column] / US], [0.0, 0.0, vdd, vdd], color="0.55",
                    ls=":", lw=1.0, label="supply source" if column == 0 and vdd == supplies[0] else None)
        ax.set_xlim(-RAMP_START / US, ends[column] / US)
    finish_transient(fig, axes, [f"ramp of {time_label(tramp)}" for tramp in ramps], "time (us)",
                     "VIN ramped from 0 with EN tied to VIN, 20 uA (resistor), 300 pF; time from the ramp's start",
                     top=0.76, bottom=0.19, ncol=4, wspace=0.08, fontsize=10)
    save(fig, path, commit, "Extracted kanso_rail_core, each corner at its own supply")
    plt.close(fig)
    return rows


def plot_ret(runs, corner_table, path, commit):
    plt = pyplot()
    rows = []
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.9), sharey=True)
    edges = [post.RET_ENTRY / US, post.RET_EXIT / US]
    order = sorted(runs.items(), key=lambda item: (LOCKED.index(item[0][0]), item[0][1], item[0][2]))
    for (corner, vdd, iload), run in order:
        t, v, figures = ret_figures(run)
        rows.append((corner, vdd, iload, figures))
        if not math.isclose(vdd, corner_table[corner]["vdd"]):
            continue
        colour, line = COLOURS[LOCKED.index(corner)], "-" if iload < 1e-4 else "--"
        for ax, edge, part in zip(axes, edges, ["entry", "exit"]):
            x = t / US - edge
            mask = (x >= RET_WINDOW[0]) & (x <= RET_WINDOW[1])
            ax.plot(x[mask], v[mask], color=colour, ls=line, lw=1.1,
                    label=f"{corner_label(corner, corner_table)}, {vdd:g} V"
                    if part == "entry" and line == "-" else None)
            # where it settles: the figure of the table
            settle = figures[f"{part}_settle_us"]
            ax.plot(settle, np.interp(settle, x, v), "o", color=colour, ms=3)
    for load, line in (("20 uA", "-"), ("2 mA", "--")):
        axes[0].plot([], [], color="0.3", ls=line, lw=1.1, label=load)
    axes[0].plot([], [], "o", color="0.3", ms=3, label="settled within 2%")
    for ax in axes:
        ax.set_xlim(*RET_WINDOW)
    finish_transient(fig, axes, [f"entry: RET rising at {edges[0]:g} us", f"exit: RET falling at {edges[1]:g} us"],
                     "time from the RET edge (us)",
                     "Retention entry (1.2 V to 0.9 V) and exit, RET driven from VOUT, 300 pF", top=0.71, bottom=0.17)
    save(fig, path, commit, "Five locked corners, extracted kanso_rail_core, each at its own supply; "
         "20 uA solid, 2 mA dashed")
    plt.close(fig)
    return rows


# ---- the Markdown

def step_section(rows):
    lines = ["| corner | VIN | VOUT at 20 uA | undershoot | overshoot | release dip |",
             "|---|---|---|---|---|---|"]
    for corner, vdd, f in rows:
        lines.append(f"| {corner} | {vdd:g} V | {f['vout_v']:.4f} V | {f['undershoot_mv']:.1f} mV | "
                     f"{f['overshoot_mv']:.1f} mV | {f['release_dip_mv']:.1f} mV |")
    largest = []
    for name, words in (("undershoot_mv", "undershoot"), ("overshoot_mv", "overshoot"),
                        ("release_dip_mv", "release dip")):
        where, value = worst(((f"{c}, {v:g} V", f[name]) for c, v, f in rows), "max")
        largest.append(f"{words} {value:.1f} mV ({where})")
    return lines + ["", "Largest " + "; ".join(largest) + "."]


def startup_section(rows):
    lines = ["| corner | VIN | load | settled VOUT | settling from EN (2%) | highest VOUT | lowest VOUT |",
             "|---|---|---|---|---|---|---|"]
    for corner, vdd, iload, f in rows:
        lines.append(f"| {corner} | {vdd:g} V | {load_label(iload)} | {f['vout_v']:.4f} V | "
                     f"{f['settle_us']:.2f} us | {f['vout_peak_v']:.4f} V | "
                     f"{f['vout_low_mv']:.1f} mV at {f['low_us']:.2f} us |")
    where = [(f"{c}, {v:g} V, {load_label(i)}", f) for c, v, i, f in rows]
    slow = worst(((w, f["settle_us"]) for w, f in where), "max")
    high = worst(((w, f["vout_peak_v"]) for w, f in where), "max")
    low = worst(((w, f["vout_low_mv"]) for w, f in where), "min")
    lines += ["", f"Longest settling {slow[1]:.2f} us ({slow[0]}); highest output {high[1]:.4f} V ({high[0]}); "
              f"lowest output {low[1]:.1f} mV ({low[0]})."]
    return lines


def loop_section(rows):
    lines = ["| load | DC loop gain | unity-gain frequency | phase margin | "
             "lowest phase margin, every unity crossing | gain margin |",
             "|---|---|---|---|---|---|"]
    notes = []
    for corner, vdd, iload, f in rows:
        load = load_label(iload)
        margin = f"{f['gain_margin_db']:.1f} dB"
        if f["gm_phase_gap_deg"] > 0:
            margin += " (at the phase's nearest approach to -180 deg)"
            notes.append(f"At {load} the phase never passes -180 deg; it comes within "
                         f"{f['gm_phase_gap_deg']:.1f} deg.")
        lines.append(f"| {load} | {f['dc_gain_db']:.1f} dB | {f['ugf_khz']:.1f} kHz | {f['pm_deg']:.1f} deg | "
                     f"{f['pm_all_deg']:.1f} deg | {margin} |")
    return lines + ([""] + notes if notes else [])


def frequency_label(frequency):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def load_label(iload):
    return f"{iload * 1e6:g} uA" if iload < 1e-3 else f"{iload * 1e3:g} mA"


def psrr_section(rows):
    head = " | ".join(frequency_label(f) for f in PSRR_FREQUENCIES)
    lines = [f"| VIN | {head} | lowest in the sweep | benches/psrr.sp |",
             "|---|" + "---|" * (len(PSRR_FREQUENCIES) + 2)]
    for corner, vdd, iload, f in rows:
        cells = " | ".join(f"{f['at'][x]:.1f} dB" for x in PSRR_FREQUENCIES)
        lowest_f, lowest = f["lowest"]
        lines.append(f"| {vdd:g} V | {cells} | {lowest:.1f} dB at {lowest_f / 1e6:.2f} MHz | "
                     f"{f['psrr_sp']:.1f} dB |")
    below = [f"{vdd:g} V" for _, vdd, _, f in rows if f["lowest"][1] < 0]
    phases = ", ".join(f"{f['phase_1hz']:.0f} deg at {vdd:g} V" for _, vdd, _, f in rows)
    lines += ["", "The last column is benches/psrr.sp (the psrr_dc row's bench, one AC point at 1 Hz) at the "
              "same point; it agrees with the sweep's 1 Hz point. The output's response to the supply already "
              f"has a phase of {phases} at 1 Hz: the rejection is falling there, from a corner below 1 Hz."]
    if below:
        lines += ["", f"Below 0 dB (at {', '.join(below)}) the output's ripple is larger than the supply's."]
    return lines


def iq_section(points):
    temps = sorted({p[0] for p in points})
    supplies = sorted({p[1] for p in points})
    lines = ["| temperature | " + " | ".join(f"VIN {v:g} V" for v in supplies) + " |",
             "|---|" + "---|" * len(supplies)]
    for temp in temps:
        cells = " | ".join(f"{iq:.2f} uA" for t, v, iq in points if t == temp)
        lines.append(f"| {temp:g} C | {cells} |")
    low = worst(((f"{t:g} C, {v:g} V", iq) for t, v, iq in points), "min")
    high = worst(((f"{t:g} C, {v:g} V", iq) for t, v, iq in points), "max")
    lines += ["", f"Lowest {low[1]:.2f} uA ({low[0]}); highest {high[1]:.2f} uA ({high[0]})."]
    return lines


def time_label(seconds):
    return f"{seconds * 1e6:g} us" if seconds < 1e-3 else f"{seconds * 1e3:g} ms"


RAMP_FROM = {"start": "the ramp's start", "end": "VIN reaching its supply"}


def ramp_section(rows):
    lines = ["| corner | VIN | ramp | settled VOUT | highest VOUT | settling (2%) | counted from | starts |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, vdd, tramp, f in rows:
        lines.append(f"| {corner} | {vdd:g} V | {time_label(tramp)} | {f['vout_v']:.4f} V | "
                     f"{f['vout_peak_v']:.4f} V | {f['settle_us']:.2f} us | {RAMP_FROM[f['from']]} | "
                     f"{f['starts']:g} |")
    where = [(f"{c}, {v:g} V, {time_label(r)} ramp", f) for c, v, r, f in rows]
    high = worst(((w, f["vout_peak_v"]) for w, f in where), "max")
    slow = worst(((f"{w}, from {RAMP_FROM[f['from']]}", f["settle_us"]) for w, f in where), "max")
    most = worst(((w, f["starts"]) for w, f in where), "max")
    return lines + ["", f"Highest output {high[1]:.4f} V ({high[0]}); longest settling {slow[1]:.2f} us "
                    f"({slow[0]}); most starts (rises through 0.6 V) {most[1]:g} ({most[0]})."]


def ground_section(points):
    loads = sorted({point[2] for point in points})
    columns = [ground_at(points, load) for load in loads]
    supply = {corner: vdd for corner, vdd, _, _ in points}
    lines = ["| corner | VIN | " + " | ".join(load_label(load) for load in loads) + " |",
             "|---|---|" + "---|" * len(loads)]
    for row, (corner, _) in enumerate(columns[0]):
        cells = " | ".join(f"{column[row][1]:.2f} uA" for column in columns)
        lines.append(f"| {corner} | {supply[corner]:g} V | {cells} |")
    light = worst(ground_at(points, 20e-6), "max")
    heavy = worst(ground_at(points, 2e-3), "max")
    high = worst(((f"{c}, {load_label(i)}", current) for c, _, i, current in points), "max")
    return lines + ["", f"Highest at 20 uA {light[1]:.2f} uA ({light[0]}); at 2 mA {heavy[1]:.2f} uA "
                    f"({heavy[0]}); over every load {high[1]:.2f} uA ({high[0]})."]


def ret_value(name, value):
    return f"{value:.4f} V" if name.endswith("_v") else f"{value:.2f} us"


def ret_section(rows):
    """Each corner's worst of every figure over its supplies and loads, then the worst of all and where."""
    lines = ["| corner | " + " | ".join(heading for *_, heading in RET_FIGURES) + " |",
             "|---|" + "---|" * len(RET_FIGURES)]
    for corner in dict.fromkeys(row[0] for row in rows):
        at = ret_worst([row for row in rows if row[0] == corner])
        cells = " | ".join(ret_value(name, at[name][1]) for name, *_ in RET_FIGURES)
        lines.append(f"| {corner} | {cells} |")
    every = ret_worst(rows)
    words = "; ".join(f"{heading} {ret_value(name, every[name][1])} ({every[name][0]})"
                      for name, _, heading in RET_FIGURES)
    return lines + ["", f"Worst of all: {words}."]


def commit_of():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True, cwd=ROOT).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":(exclude)docs/datasheet"], capture_output=True, text=True, check=True,
                             cwd=ROOT).stdout.strip()
    return f"{commit} with uncommitted changes" if changed else commit


def layout_record():
    done = subprocess.run(["git", "log", "-1", "--format=%h %cs", "--", "docs/layout.png"],
                          capture_output=True, text=True, check=True, cwd=ROOT).stdout.split()
    if len(done) != 2:
        raise RuntimeError("docs/layout.png is not committed")
    return done


SECTIONS = [
    ("step", "Load step", "VOUT for a load step from 20 uA to 2 mA at 50 us and back at 100 us (1 us edges, "
     "benches/step.sp), at the five locked corners and VIN 1.5 and 1.8 V. Undershoot: the higher settled level "
     "either side of the step less the lowest output; overshoot: the highest output after the release less "
     "the lower settled level; release dip: the settled output less the lowest output after the release peak "
     "(measure/post.py)."),
    ("startup", "Start-up from EN", "VOUT from the EN edge at 2 us (benches/startup.sp), resistive loads of "
     "20 uA and 2 mA, at tt and the two extremes (ss_cold, ff_hot), VIN 1.5 and 1.8 V. Settling: from the EN "
     "edge until VOUT stays within 2% of its settled value."),
    ("ramp", "VIN ramp", "VOUT with VIN ramped from 0 to the corner's supply in "
     + ", ".join(time_label(spice_number(t)) for t in RAMP_TIMES[:-1])
     + f" and {time_label(spice_number(RAMP_TIMES[-1]))} from 2 us, EN tied to VIN (benches/ramp.sp), a "
     "resistive load of 20 uA, at tt and the two extremes (ss_cold, ff_hot), each at its own supply. Time from "
     "the ramp's start; dotted, the supply source. Highest output: over the whole run; settling: until VOUT "
     "stays within 2% of its settled value, counted from the ramp's start for the 10 us ramp and from VIN "
     "reaching its supply for the slower ones, as the deck prints its edge (measure/post.py)."),
    ("ret", "Retention", "VOUT at the RET edges of benches/ret.sp: enabled at 2 us with RET high (0.9 V), RET "
     "low at 40 us (exit to 1.2 V) and high again at 80 us (entry to 0.9 V), RET driven from VOUT by an inverter "
     "pair as the domain's logic would, loads of 20 uA and 2 mA, at the five locked corners and VIN 1.5 and "
     "1.8 V. The curves are each corner at its own supply, time from the RET edge, a dot where each settles; the "
     "table holds each corner's worst over both supplies and both loads. Settling: from its edge (EN for the "
     "start-up) until VOUT stays within 2% of the level settled at the end of its part; lowest, highest and "
     "peak: over the whole part (measure/post.py)."),
    ("loop", "Loop gain", "Loop gain and phase from the Tian probe between FB_DIV and FB_AMP (benches/loop.sp, "
     "measure.waveforms.tian_loop_gain as in measure/post.py), tt, VIN 1.8 V, 27 C, 20 uA and 2 mA."),
    ("psrr", "Supply rejection", "Supply rejection from 1 Hz to 10 MHz (benches/psrr_sweep.sp: the circuit of "
     "benches/psrr.sp with 20 points a decade), tt, 27 C, 1 mA, VIN 1.5 and 1.8 V: -20 log10 |v(VOUT)| for "
     "1 V of ac on the supply source, ahead of its 0.5 Ohm."),
    ("iq", "Quiescent current", "Input current less load current at 20 uA (benches/iq.sp, the 1 uA bench bias "
     "included), tt at -20, 27 and 100 C (corners tt_cold, tt, tt_hot) and VIN 1.5, 1.65 and 1.8 V."),
    ("ground", "Ground current", "Input current less load current (benches/iq.sp, mean of 50 to 100 us, the 1 uA "
     "bench bias included) against a load current of 20 uA to 2 mA, at the five locked corners, each at its own "
     "supply."),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", default="docs/datasheet")
    parser.add_argument("--only", help=f"these plots, with commas between them ({', '.join(PLOTS)})")
    args = parser.parse_args()
    plots = chosen_plots(args.only)
    out = os.path.join(ROOT, args.out)
    # a subset's curves.md would stand in docs/datasheet for the whole datasheet
    if args.only is not None and os.path.realpath(out) == os.path.realpath(os.path.join(ROOT, "docs/datasheet")):
        raise RuntimeError("--only writes a curves.md of some plots alone: give --out a folder other than "
                           "docs/datasheet")
    os.makedirs(out, exist_ok=True)
    commit = commit_of()
    corner_table = corners_of(CONFIG)
    records, results = {}, {}
    for plot in plots:
        spec = PLOTS[plot]
        runs_folder = os.path.join(RUNS, plot)
        records[plot] = sim(plot, runs_folder)
        spec_folder = os.path.join(ROOT, runs_folder, "spec")
        runs = {bench: collect(spec_folder, bench, spec["corners"], spec["at"], corner_table)
                for bench in spec["benches"]}
        path = os.path.join(out, f"{plot}.png")
        if plot == "step":
            results[plot] = plot_step(runs["step"], corner_table, path, commit)
        elif plot == "startup":
            results[plot] = plot_startup(runs["startup"], corner_table, path, commit)
        elif plot == "ramp":
            results[plot] = plot_ramp(runs["ramp_curve"], corner_table, path, commit)
        elif plot == "loop":
            results[plot] = plot_loop(runs["loop"], path, commit)
        elif plot == "psrr":
            results[plot] = plot_psrr(runs["psrr_sweep"], runs["psrr"], path, commit)
        elif plot == "iq":
            results[plot] = plot_iq(runs["iq"], path, commit)
        elif plot == "ground":
            results[plot] = plot_ground(runs["iq_curve"], corner_table, path, commit)
        elif plot == "ret":
            results[plot] = plot_ret(runs["ret"], corner_table, path, commit)
    writers = {"step": step_section, "startup": startup_section, "ramp": ramp_section, "loop": loop_section,
               "psrr": psrr_section, "iq": iq_section, "ground": ground_section, "ret": ret_section}
    layout_commit, layout_date = layout_record()
    lines = ["# kanso_rail: the datasheet's curves", "",
             "Generated by scripts/datasheet.py (`make datasheet`); do not edit. Every curve is from "
             f"`signoff sim` on {CONFIG} (signoff/kanso_rail.toml with a supply-rejection sweep bench, the "
             "ramp deck at each corner's own supply and typical corners at -20 and 100 C), which simulates "
             "kanso_rail_core as drawn (layout/kanso_rail_core.py) and extracted by Magic, capacitance only, "
             "with 300 pF of cap_cmim on VOUT; the script read the tables and logs that the decks wrote in the "
             "run folders. Voltages, currents and times are as the benches print them.", ""]
    if args.only is not None:
        lines += [f"These are the plots {', '.join(plots)} alone (`--only`), not the whole datasheet.", ""]
    for plot, title, words in SECTIONS:
        if plot not in plots:
            continue
        command, date, missed = records[plot]
        lines += [f"## {title}", "", f"![{title}]({plot}.png)", "", words, "",
                  f"Made by `{command}` at commit {commit}, {date}."]
        if missed:
            lines += ["", "Rows that signoff reported missed on these runs: " + "; ".join(missed) + "."]
        lines += [""] + writers[plot](results[plot]) + [""]
    if args.only is None:
        lines += ["## Layout", "", "![kanso_rail_core layout](../layout.png)", "",
                  "docs/layout.png, made by `make layout` (layout/kanso_rail_core.py) and linked here, not "
                  f"redrawn: last committed at {layout_commit}, {layout_date}.", ""]
    with open(os.path.join(out, "curves.md"), "w") as handle:
        handle.write("\n".join(lines))
    print(f"datasheet: {len(plots)} plots and curves.md written to {args.out}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
