"""The Verilog-A model of kanso_rail (model/kanso_rail.va) against the transistors, at one corner.

The command bench `model` runs this once per corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models,
temperature, corner, vdd) included in every deck it writes:

1. hm_ota with bias_mirror and wake_detector (at rest on the nominal output), the start leg off and
   the output held: Gm, Go, the input offset, the mirror's pull-up, the release boost and the
   pull-down currents read with 400 mV of input (saturated, design review R19), the mirror's own
   share of Gm and the boost's threshold and width from the same sweep, the boost's switching time
   from FB ramped through its threshold and back, the inner poles' time constant, the output
   capacitance, the supply current and the tail current;
   the start leg: the tail over FB swept below REF with the leg on FB_LOW and without (its size,
   threshold and width), and FB stepped past the threshold and back (FB_LOW's slew and PB's lag);
   the wake detector: its coupled node SRC held and swept (a copy of the leaf with SRC as a port),
   for the common gate's and the sink's EKV branches, its rest current and the pull-down onto the
   gate per ampere of detector current; its coupling capacitor from an ac run; the lag from SRC to the
   OTA's output current at the rest point and with the detector at about ten times its rest current;
   the load boost: pass_device's sense finger into hm_ota's SENSE, the gate swept from past the 2 mA
   level to VIN, for the tail's growth per ampere of pass current (1/N), and stepped between the
   20 uA and 2 mA levels, for the lag with which the tail follows (Tsense);
   the power-up hold: enable_ss, hm_ota, wake_detector and bias_mirror joined as in the core, with the
   bench's bias and reference sources, EN tied to VIN and VIN ramped slowly, for the VIN at which the
   hold lets go (V_ready);
   the supply-ramp feed-forward: VIN ramped with the output held below it and FB at REF, against the
   same held output over VIN swept at DC, for the pull-up per V/s of VIN (Cff);
2. pass_device alone: its drain current over the gate and drain voltages of 20 uA and 2 mA and
   between them, fitted by the EKV law; its gate and drain capacitances at both operating points;
3. the passives: Cc and Rz as extracted ($SIGNOFF_NETLIST), the gate's wiring capacitance read from
   the same netlist, fb_divider, and enable_ss with its hold let go (threshold, gate pull-up,
   soft-start R and C);
   the ota decks carry the wiring that the same netlist puts on hm_ota's inner nets (none when
   signoff gives the schematic, --schematic);
   ret_level alone: in retention with REFF held, the shunt; outside it with VREF driven in ac, the
   precharge resistor and the ramp capacitor in series; RET swept up, the select's threshold and width;
4. the step deck (benches/step.sp) twice: on the model, and on the extracted core (or the schematic);
5. the dc deck (benches/dc.sp) with ret = 1 at 20 uA and 2 mA, on the model and on the same netlist:
   the retention level.

It prints `name = value` lines: undershoot_err_pct, overshoot_err_pct, ret_level_err_pct, the step
and retention figures of both runs and every parameter. Any failed simulation, read or fit exits
non-zero.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq, curve_fit, least_squares

from measure import post
from measure.waveforms import MeasureError, read_table

K_OVER_Q = 8.617333262e-5  # V/K

# the OTA's inputs: REF at the reference; Ipd and Ipu are read this far either side (R19 asks for
# 300 mV or more), and the pull-down's Gm is fitted over this span below the offset
VREF = 0.6
READ_INPUT = 0.4
SATURATED_INPUT = 0.3
FIT_SPAN = 0.3

# the boost's switching time: FB ramped from REF to REF + BOOST_SWING and back at BOOST_RAMP, about
# FB's slope when the load is released in 1 us, with each level held BOOST_HOLD
BOOST_SWING = 0.2
BOOST_RAMP = 0.1e6
BOOST_HOLD = 3e-6
BOOST_STEP = 1e-9

# the release boost's switch and the tail's devices in hm_ota, whose drain currents the ota decks
# read (the kit's MOS is a subcircuit around one PSP instance)
BOOST_SWITCH = "xmp_bsw"
TAIL_DEVICES = ("xmp_tail1", "xmp_tail2", "xmp_tail3", "xmp_tail4")
KIT_DEVICE = {"p": "nsg13_hv_pmos", "n": "nsg13_hv_nmos"}

# hm_ota in the flat extraction of kanso_rail_core: its inner nets' prefix and its pins' nets
OTA_PREFIX = "xota_"
OTA_PINS = {"vin": "VIN", "gnd": "GND", "reff": "REF", "fb_amp": "FB", "gate": "OUT", "pb": "PB",
            "sense": "SENSE", "vref": "VREF", "ready_i": "READY_I", "nfb": "NFB", "fb_low": "FB_LOW",
            "ret_h": "BOOST_OFF"}
# hm_ota's pins that are its own nets in the core, shared only with the wake detector's injection and
# the start leg's switches: their wiring goes with hm_ota's inner nets'
OTA_OWN = ("nfb", "fb_low")

# the load boost: the pass device's gate swept from SENSE_BEYOND past its 2 mA level to VIN in
# SENSE_STEP; the tail is checked against the model's at I_CHECK
SENSE_BEYOND = 0.02
SENSE_STEP = 1e-3
I_CHECK = 200e-6
# the tail's lag: the gate stepped from the 20 uA level to the 2 mA level and back in SENSE_EDGE,
# each level held SENSE_HOLD (about 15 of the lag's time constants), longest step SENSE_TRAN_STEP
SENSE_EDGE = 0.1e-6
SENSE_HOLD = 10e-6
SENSE_TRAN_STEP = 5e-9
# the power-up hold, let go in the enable decks that need the regulator on: each READY_I takes this
# current, four times the replica's 62 nA at rest
READY_CURRENT = 0.25e-6
# the hold's release: VIN ramped from 0 to the supply in RELEASE_RAMP with EN tied to it, longest
# step RELEASE_STEP. EN_I is read from RELEASE_FLOOR of VIN up, past the hv thresholds (0.77 V at
# most, 27 C): below, the logic has no levels (EN_I is 61% of VIN at 0.5 V, ss_cold). The release
# is a latch's edge, sharper than the ramp resolves; the model's smooth factor gets at least
# W_READY_MIN, a 150th of the hold's margin at the lowest supply (1.343 V at ss_cold, 1.5 V)
RELEASE_RAMP = 1e-3
RELEASE_STEP = 200e-9
RELEASE_FLOOR = 0.8
W_READY_MIN = 1e-3
# the feed-forward: VIN ramped from GND to FF_TOP at FF_SLOPE (a 20 us ramp to 1.8 V) and held
# FF_HOLD, longest step FF_STEP. Its diode conducts only once the capacitor has lifted its node to a
# threshold, 0.6 to 0.9 V of VIN into the ramp, so Cff is read over the ramp's last FF_SWING against
# the same output held over VIN swept at DC in FF_DC_STEP. FF_TOP is the top of the input range at
# every corner: on a ramp to 1.5 V the OTA was still gaining headroom over the last 0.15 V at ss_cold
# (12 pF against 34 pF at tt)
FF_TOP = 1.8
FF_SLOPE = 0.09e6
FF_HOLD = 3e-6
FF_STEP = 5e-9
FF_SWING = 0.15
FF_DC_STEP = 1e-3

# the wake detector: its coupled node SRC held by a source, in a copy of the leaf that has it as a
# port (WAKE_EXPOSED), and swept over WAKE_SWEEP in WAKE_STEP with the OTA at rest. Around SRC's rest
# point the common gate is fitted over WAKE_CG_SPAN (down past the deepest sag that the capacitor
# couples onto it), the sink over WAKE_SINK_SPAN (up past the rise of a release), the pull-down
# onto the gate over WAKE_GAIN_SPAN (the detector above its rest current); the pull-down that a
# detector under its rest current takes away is read WAKE_CUT above the rest point
WAKE_EXPOSED = "wake_detector_src"
WAKE_NODE = "SRC"
WAKE_DETECTOR, WAKE_SINK = "xmn_cg", "xmn_sink"
WAKE_SWEEP = (0.05, 1.0)
WAKE_STEP = 1e-3
WAKE_CG_SPAN = (-0.25, 0.1)
WAKE_SINK_SPAN = (-0.1, 0.2)
WAKE_GAIN_SPAN = (-0.15, 0.0)
WAKE_CUT = 0.15
# the wake path's lag, from SRC driven in ac to the OTA's output current, at the rest point and
# WAKE_LAG_DEPTH below it, where the detector carries about ten times its rest current
WAKE_LAG_DEPTH = 0.1
# the start leg: FB swept from START_DEPTH and 50 mV below REF to 50 mV above it in START_STEP, with
# the leg on FB_LOW and without; the leg's size is read START_DEPTH below the offset. Its timing: FB
# stepped START_OVERDRIVE past the leg's threshold and back in SENSE_EDGE, each level held SENSE_HOLD,
# about as far as the step's sag takes it (15 to 35 mV at tt): FB_LOW slews on the difference of two
# currents, faster the further FB goes; the tail's start is where it has made START_EARLY of its
# change. The FB_LOW comparator is a latch's edge, sharper than the sweep resolves: Wlow is at least
# W_LOW_MIN. In the model FB_LOW slews, its share within LOW_ROUND of its end rounded off, and the leg
# switches over LOW_ROUND of it
START_DEPTH = 0.3
START_STEP = 0.25e-3
START_OVERDRIVE = 0.025
START_EARLY = 0.1
W_LOW_MIN = 1e-3
LOW_ROUND = 0.05

# the pass device's two operating points and the grid the fit covers around them
I_LIGHT, I_HEAVY = 20e-6, 2e-3
VOUT_NOMINAL = 1.2

# frequency at which capacitances are read from an ac run
F_CAP = 1e6

# ret_level alone: in retention (RET and VOUT at the retention level) REFF held at RET_SCALE of VREF,
# the shunt's current; outside it (VOUT nominal, RET on GND) VREF driven in ac at F_PRE, near the
# corner of the precharge resistor and the ramp capacitor (about 130 kHz) so that both are read, with
# REFF held at VREF; then RET swept from GND to the nominal output in RET_STEP. The select is a
# latch's edge, sharper than the sweep resolves: the model's share gets a width of at least W_RET_MIN
RET_SCALE = 0.75
F_PRE = 100e3
RET_STEP = 1e-3
W_RET_MIN = 10e-3
# the retention level: the dc deck with ret = 1 at I_LIGHT and I_HEAVY. A level, of the model or of
# the transistors, further than RET_WINDOW of VOUT_RETENTION from it has not entered retention (or
# does not regulate): no figure
DC_DECK = "benches/dc.sp"
RET_WINDOW = 0.1

# the lines of benches/step.sp that the two step runs change
STEP_DECK = "benches/step.sp"
CORE_INCLUDE = "netlist/kanso_rail_core.spice"
DUT_PREFIX = "xdut "

# parameters of model/kanso_rail.va, in order, with the unit and scale they are printed in
PRINTED = [
    ("gm", "gm_us", 1e6), ("ipu", "ipu_ua", 1e6), ("gmu", "gmu_us", 1e6), ("ipd", "ipd_ua", 1e6),
    ("voff", "voff_mv", 1e3), ("iboost", "iboost_ua", 1e6), ("vboost", "vboost_mv", 1e3),
    ("wboost", "wboost_mv", 1e3), ("tboost", "tboost_ns", 1e9),
    ("go", "go_ns", 1e9), ("vsgq", "vsgq_v", 1), ("tota", "tota_ns", 1e9), ("cota", "cota_ff", 1e15),
    ("iq", "iq_ua", 1e6), ("rbias", "rbias_kohm", 1e-3), ("itail", "itail_ua", 1e6),
    ("ksense", "ksense", 1), ("tsense", "tsense_ns", 1e9), ("vready", "vready_v", 1), ("wready", "wready_mv", 1e3),
    ("kstart", "kstart", 1), ("vlow", "vlow_mv", 1e3), ("wlow", "wlow_mv", 1e3), ("tlow", "tlow_ns", 1e9),
    ("tstart", "tstart_ns", 1e9), ("cff", "cff_pf", 1e12),
    ("cw", "cw_pf", 1e12), ("iw", "iw_na", 1e9), ("iswc", "iswc_na", 1e9), ("vwc", "vwc_mv", 1e3),
    ("isws", "isws_na", 1e9), ("vws", "vws_mv", 1e3), ("gw", "gw", 1), ("twake", "twake_ns", 1e9),
    ("twfix", "twfix_ns", 1e9),
    ("is", "is_ua", 1e6), ("vt", "vt_v", 1), ("n", "n", 1), ("lambda", "lambda_per_v", 1),
    ("theta", "theta_per_v", 1), ("cgs", "cgs_pf", 1e12), ("cgd", "cgd_pf", 1e12), ("cds", "cds_pf", 1e12),
    ("cc", "cc_pf", 1e12), ("rz", "rz_kohm", 1e-3), ("rtop", "rtop_kohm", 1e-3), ("rbot", "rbot_kohm", 1e-3),
    ("ken", "ken", 1), ("wen", "wen_mv", 1e3), ("gpu", "gpu_us", 1e6), ("rss", "rss_kohm", 1e-3),
    ("css", "css_pf", 1e12), ("rsw", "rsw_kohm", 1e-3),
    ("vret", "vret_v", 1), ("wret", "wret_mv", 1e3), ("rsh", "rsh_kohm", 1e-3), ("cx", "cx_pf", 1e12),
    ("rpre", "rpre_kohm", 1e-3),
]

_SPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                          r"unable to open|no such command|undefined parameter|is not a valid", re.I | re.M)


# ---------------------------------------------------------------------------------------------
# reading

def read_rows(path, columns):
    """An ngspice wrdata file of one row or more (an op, or an ac run at one frequency), each of
    `columns` finite numbers."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: no row")
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: not finite")
    return rows


def read_row(path, columns):
    """The one row of an ngspice wrdata file written after `op`."""
    rows = read_rows(path, columns)
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows, expected one")
    return rows[0]


def read_vectors(path, vectors):
    """An ngspice wrdata file of `vectors` real vectors: (scale, [vector, ...])."""
    table = read_table(path, 2 * vectors)
    scale = table[:, 0]
    for k in range(1, vectors):
        if not np.allclose(table[:, 2 * k], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: vector {k + 1} has another scale")
    return scale, [table[:, 2 * k + 1] for k in range(vectors)]


def distinct_times(t, vectors):
    """A transient's time points and vectors with the repeats dropped: the simulator's own time points
    may repeat at the breakpoints. Returns (t, [vector, ...])."""
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], [vector[keep] for vector in vectors]


def read_complex(path, vectors):
    """An ngspice wrdata file of `vectors` complex vectors: (frequency, [vector, ...])."""
    table = read_rows(path, 3 * vectors)
    return table[:, 0], [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]


def spice_number(text):
    """A SPICE number with its scale suffix: 65.8u, 0.12m, 3.0724e-16, 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?:f|ohm|v|a|s)?", text.strip(), re.I)
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}[match[2].lower() if match[2] else None]
    return float(match[1]) * scale


def _netlist_lines(text):
    """The netlist's element lines, continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def compensation_devices(text):
    """Cc and Rz as extracted: the cap_cmim instances between GATE and CC_ZERO and the rppd between
    CC_ZERO and VOUT, as (list of `w l` pairs, list of (w, l)). Fails if either is missing."""
    caps, resistors = [], []
    for line in _netlist_lines(text):
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 4:
            continue
        nodes = {word.lower() for word in words[1:3]}
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "cap_cmim" in (word.lower() for word in words) and nodes == {"gate", "cc_zero"}:
            caps.append((params["w"], params["l"]))
        if "rppd" in (word.lower() for word in words) and nodes == {"cc_zero", "vout"}:
            resistors.append((params["w"], params["l"], params.get("b", "0")))
    if not caps:
        raise MeasureError("no cap_cmim between gate and cc_zero in the netlist")
    if len(resistors) != 1:
        raise MeasureError(f"{len(resistors)} rppd between cc_zero and VOUT in the netlist, expected 1")
    return caps, resistors[0]


def _wiring(text):
    """The extracted wiring capacitors: (node, node, farads), node names in lower case."""
    caps = []
    for line in _netlist_lines(text):
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        a, b = words[1].lower(), words[2].lower()
        if a != b:
            caps.append((a, b, spice_number(words[3])))
    return caps


def extracted(text):
    """Whether the netlist carries wiring: an extraction has capacitor elements, a schematic none (its
    capacitors are cap_cmim devices)."""
    return any(line.split()[0].lower().startswith("c") for line in _netlist_lines(text))


def ota_own(node):
    """Whether a net of the flat extraction is hm_ota's own: an inner net or one of OTA_OWN."""
    return node.startswith(OTA_PREFIX) or node in OTA_OWN


def gate_wiring(text):
    """The extracted wiring capacitors on GATE, summed by the other node: to VIN, to VOUT, across Cc
    (to cc_zero), to hm_ota's own nets (which the ota decks carry, ota_wiring) and to the rest
    (taken to GND). A schematic has none; an extraction with none on GATE fails."""
    sums = {"vin": 0.0, "vout": 0.0, "cc_zero": 0.0, "ota": 0.0, "other": 0.0}
    if not extracted(text):
        return sums
    found = 0
    for a, b, farads in _wiring(text):
        if "gate" not in (a, b):
            continue
        other = b if a == "gate" else a
        if ota_own(other):
            other = "ota"
        sums[other if other in sums else "other"] += farads
        found += 1
    if not found:
        raise MeasureError("no wiring capacitor on gate in the netlist")
    return sums


def ota_wiring(text):
    """The extracted wiring capacitors on hm_ota's own nets (its inner nets, xota_NET in the flat
    extraction, and OTA_OWN), as (node, node, farads) in hm_ota's own names: the other end on one of
    its pins, on another of its nets, or on GND (any other net of the core). A schematic has none; an
    extraction with none fails."""
    if not extracted(text):
        return []
    def inside(node):
        if node.startswith(OTA_PREFIX):
            return node[len(OTA_PREFIX):].upper()
        return OTA_PINS.get(node, "GND")

    caps = [(inside(a), inside(b), farads) for a, b, farads in _wiring(text) if ota_own(a) or ota_own(b)]
    caps = [(a, b, farads) for a, b, farads in caps if a != b]
    if not caps:
        raise MeasureError(f"no wiring capacitor on hm_ota's own nets ({OTA_PREFIX}*, {', '.join(OTA_OWN)}) in the "
                           "netlist")
    return caps


def wired_subcircuit(leaf_text, caps):
    """A leaf's subcircuit text with wiring capacitors added before its one .ends line. Fails on a
    net that the leaf does not have."""
    lines = leaf_text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise MeasureError(f"{len(ends)} .ends lines in the leaf, expected 1")
    nets = {word.upper() for line in _netlist_lines(leaf_text) for word in line.split()}
    for a, b, _ in caps:
        for net in (a, b):
            if net not in nets:
                raise MeasureError(f"the extraction's net {net} is not in the leaf")
    added = ["* wiring as extracted"] + [f"cwire{k} {a} {b} {farads:.6g}" for k, (a, b, farads) in enumerate(caps)]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def exposed_subcircuit(leaf_text, name, nets):
    """A leaf's one subcircuit under the new `name`, with its inner `nets` added to its ports, so that a
    deck can hold them. Fails on a net that the leaf does not have or already has as a port."""
    lines = leaf_text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise MeasureError(f"{len(heads)} .subckt and {len(ends)} .ends lines in the leaf, expected 1 each")
    head = lines[heads[0]].split()
    ports = {word.upper() for word in head[2:]}
    inner = {word.upper() for line in _netlist_lines(leaf_text) for word in line.split()[1:]} - ports
    for net in nets:
        if net.upper() not in inner:
            raise MeasureError(f"{net} is not an inner net of the leaf")
    lines[heads[0]] = " ".join([".subckt", name] + head[2:] + list(nets))
    lines[ends[0]] = f".ends {name}"
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# fits

def boost_share(vd, vboost, wboost):
    """The share of the release boost that is on: (1 + tanh((Vd - Vboost) / Wboost)) / 2."""
    return 0.5 * (1 + np.tanh((np.asarray(vd, dtype=float) - vboost) / wboost))


def pull_up(vd, gm, ipu, gmu):
    """The mirror's pull-up above the offset: half of Ipu, the rest current, taken from the pull-down
    at the fast rate Gm - Gmu, and the other half added by the pair at the slow rate Gmu."""
    half = 0.5 * ipu
    return half * (np.tanh((gm - gmu) * vd / half) + np.tanh(gmu * vd / half))


def ota_current(vd, gm, ipu, ipd, iboost=0.0, vboost=0.05, wboost=0.002, gmu=None):
    """hm_ota's output current into GATE for Vd = FB - REF - Voff, held (model/kanso_rail.va): the
    mirror's pull-up or the pull-down, and the release boost. Without gmu, Gmu = Gm / 2."""
    vd = np.asarray(vd, dtype=float)
    gmu = gm / 2 if gmu is None else gmu
    main = np.where(vd > 0, pull_up(np.maximum(vd, 0), gm, ipu, gmu), ipd * np.tanh(gm * np.minimum(vd, 0) / ipd))
    return main + iboost * boost_share(vd, vboost, wboost)


def _check_sweep(vd, values, what):
    vd = np.asarray(vd, dtype=float)
    values = np.asarray(values, dtype=float)
    if vd.ndim != 1 or vd.shape != values.shape or len(vd) < 20 or np.any(np.diff(vd) <= 0):
        raise MeasureError(f"the {what} is not a rising sweep of 20 points or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"the {what} holds a value that is not finite")
    return vd, values


def rising_edges(x, share, what):
    """Where `share` rises through a quarter, a half and three quarters along `x`, each by linear
    interpolation; a share that passes a level other than exactly once upwards fails (`what`
    names it, with {level} for the level)."""
    edges = []
    for level in (0.25, 0.5, 0.75):
        above = share >= level
        ups = np.nonzero(np.diff(above.astype(int)) > 0)[0]
        downs = np.nonzero(np.diff(above.astype(int)) < 0)[0]
        if len(ups) != 1 or len(downs):
            raise MeasureError(what.format(level=f"{100 * level:.0f}%") + f" {len(ups)} times upwards and "
                               f"{len(downs)} times downwards, expected once upwards")
        k = ups[0]
        edges.append(float(x[k] + (level - share[k]) * (x[k + 1] - x[k]) / (share[k + 1] - share[k])))
    return edges


def fit_boost(vd, boost, voff):
    """Iboost, Vboost and Wboost of the release boost from its switch's current over Vd = FB - REF.

    Iboost is read READ_INPUT above the offset; Vboost (from the offset) is where half of it flows,
    and Wboost matches the span from a quarter to three quarters of it, which the model's
    (1 + tanh((Vd - Vboost) / Wboost)) / 2 covers in 2 atanh(1/2) Wboost.
    """
    vd, boost = _check_sweep(vd, boost, "boost sweep")
    if vd[0] > voff - READ_INPUT or vd[-1] < voff + READ_INPUT:
        raise MeasureError(f"the boost sweep does not reach {READ_INPUT * 1e3:.0f} mV either side of the offset")
    iboost = float(np.interp(voff + READ_INPUT, vd, boost))
    if not iboost > 0:
        raise MeasureError(f"the boost carries {iboost:.3g} A with FB {READ_INPUT * 1e3:.0f} mV above REF")
    share = boost / iboost
    resting = float(np.interp(voff, vd, share))
    if abs(resting) > 0.05 or abs(float(np.interp(voff - READ_INPUT, vd, share))) > 0.05:
        raise MeasureError(f"the boost is on below the offset: {100 * resting:.1f}% of it at FB = REF")
    quarter, half, three_quarters = rising_edges(vd, share, "the boost passes {level} of its current")
    vboost = half - voff
    if not vboost > 0:
        raise MeasureError(f"the boost turns on {-vboost * 1e3:.1f} mV below the offset")
    wboost = (three_quarters - quarter) / (2 * math.atanh(0.5))
    return {"iboost": iboost, "vboost": vboost, "wboost": wboost,
            "boost_sat_ratio": float(np.interp(voff + SATURATED_INPUT, vd, boost)) / iboost}


def fit_ota(vd, current, boost):
    """Offset, Ipu, Ipd, Gm and the release boost from the OTA's output current and its boost switch's
    current over Vd = FB - REF (output held).

    The total pull-up and Ipd are read READ_INPUT either side of the offset; Ipu is the total less the
    boost there, the mirror's own; the boost from fit_boost. Gm is fitted to the pull-down side,
    Ipd tanh(Gm Vd / Ipd), over FIT_SPAN below the offset. Returns a dict with the saturation ratios
    (current at SATURATED_INPUT over current at READ_INPUT) too.
    """
    vd, current = _check_sweep(vd, current, "OTA sweep")
    crossings = np.nonzero(np.diff(np.sign(current)) > 0)[0]
    if len(crossings) != 1:
        raise MeasureError(f"the OTA current crosses zero upwards {len(crossings)} times, expected once "
                           "(OUT must rise when FB rises above REF)")
    k = crossings[0]
    voff = float(vd[k] - current[k] * (vd[k + 1] - vd[k]) / (current[k + 1] - current[k]))
    if vd[0] > voff - READ_INPUT or vd[-1] < voff + READ_INPUT:
        raise MeasureError(f"the OTA sweep does not reach {READ_INPUT * 1e3:.0f} mV either side of the offset")

    def at(x):
        return float(np.interp(x, vd, current))

    release = fit_boost(vd, boost, voff)
    boost = np.asarray(boost, dtype=float)
    ipu, ipd = at(voff + READ_INPUT) - release["iboost"], -at(voff - READ_INPUT)
    if ipu <= 0 or ipd <= 0:
        raise MeasureError(f"saturated currents of the wrong sign: Ipu {ipu:.3g} A, Ipd {ipd:.3g} A")
    side = (vd <= voff) & (vd >= voff - FIT_SPAN)
    if np.count_nonzero(side) < 10:
        raise MeasureError("fewer than 10 points on the pull-down side")
    slope0 = (at(voff + 1e-3) - at(voff - 1e-3)) / 2e-3
    if slope0 <= 0:
        raise MeasureError("the OTA's transconductance at the offset is not positive")
    try:
        (gm,), _ = curve_fit(lambda x, g: ipd * np.tanh(g * (x - voff) / ipd), vd[side], current[side],
                             p0=[slope0], bounds=([0], [np.inf]))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the Gm fit failed: {error}") from None
    fitted = ipd * np.tanh(gm * (vd[side] - voff) / ipd)
    rms = float(np.sqrt(np.mean((fitted - current[side]) ** 2)) / ipd)
    # Gmu from the pull-up side below the boost, the boost's own tail included; the two halves trade
    # places at Gmu = Gm / 2, so the slow one is taken as the mirror's
    up = (vd > voff) & (vd <= voff + release["vboost"] - 3 * release["wboost"])
    if np.count_nonzero(up) < 10:
        raise MeasureError("fewer than 10 points on the pull-up side below the boost")
    x_up = vd[up] - voff
    boost_up = release["iboost"] * boost_share(x_up, release["vboost"], release["wboost"])
    try:
        # in amperes the residuals are too small for the fit's tolerances: fit in units of Ipu
        (share,), _ = curve_fit(lambda x, r: (pull_up(x, gm, ipu, r * gm) + boost_up) / ipu, x_up, current[up] / ipu,
                                p0=[0.25], bounds=([1e-3], [0.5]))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the Gmu fit failed: {error}") from None
    gmu = share * gm
    fitted_up = pull_up(x_up, gm, ipu, gmu) + boost_up
    rms_up = float(np.sqrt(np.mean((fitted_up - current[up]) ** 2)) / ipu)
    mirror_saturated = at(voff + SATURATED_INPUT) - float(np.interp(voff + SATURATED_INPUT, vd, boost))
    return {"voff": voff, "ipu": ipu, "ipd": ipd, "gm": float(gm), "gm_slope": float(slope0),
            "gm_fit_rms_pct": 100 * rms, "gmu": float(gmu), "gmu_fit_rms_pct": 100 * rms_up, **release,
            "ipd_sat_ratio": -at(voff - SATURATED_INPUT) / ipd, "ipu_sat_ratio": mirror_saturated / ipu}


def lag(t, u, tau):
    """u through a first-order lag of time constant tau, from rest at u[0]; exact for u linear
    between the samples."""
    t, u = np.asarray(t, dtype=float), np.asarray(u, dtype=float)
    y = np.empty_like(u)
    y[0] = u[0]
    for k in range(1, len(u)):
        h = t[k] - t[k - 1]
        a = math.exp(-h / tau)
        slope = (u[k] - u[k - 1]) / h
        # the lag's response to a ramp: it trails the input by tau
        y[k] = u[k] - slope * tau + a * (y[k - 1] - u[k - 1] + slope * tau)
    return y


def _crossings(t, share):
    """The times at which share passes 1/2 upwards, then downwards, once each."""
    above = share >= 0.5
    ups = np.nonzero(np.diff(above.astype(int)) > 0)[0]
    downs = np.nonzero(np.diff(above.astype(int)) < 0)[0]
    if len(ups) != 1 or len(downs) != 1 or downs[0] < ups[0]:
        raise MeasureError(f"the boost passes half its current {len(ups)} times upwards and {len(downs)} times "
                           "downwards, expected once each, upwards first")
    times = []
    for k in (ups[0], downs[0]):
        times.append(float(t[k] + (0.5 - share[k]) * (t[k + 1] - t[k]) / (share[k + 1] - share[k])))
    return times


def boost_model_share(t, vd, vboost, wboost, tboost, tota):
    """The model's boost, as a share of Iboost, at the OTA's held output: the share of the static
    curve through the boost's lag and the inner poles' lag."""
    return lag(t, lag(t, boost_share(vd, vboost, wboost), tboost), tota)


def fit_boost_time(t, vd, boost, iboost, vboost, wboost, tota):
    """Tboost from the boost switch's current while Vd = FB - REF - Voff is ramped up through the
    threshold and back: the lag that puts the model's two half-current times, summed, where the
    transistors' are. Returns (tboost, the transistors' delays on and off against the static curve)."""
    t, boost = _check_sweep(t, boost, "boost's transient")
    t, vd = _check_sweep(t, vd, "boost's transient")
    if not iboost > 0:
        raise MeasureError(f"the boost current {iboost:g} A is not positive")
    measured = _crossings(t, boost / iboost)
    static = _crossings(t, boost_share(vd, vboost, wboost))
    target = sum(measured)

    def late(tau):
        return sum(_crossings(t, boost_model_share(t, vd, vboost, wboost, tau, tota))) - target

    # a lag as long as the hold still lets the model's boost pass half before FB falls back
    low, high = 1e-3 * tota, BOOST_HOLD
    if late(low) > 0:
        raise MeasureError("the boost switches faster than the OTA's inner poles: no lag of its own fits")
    if late(high) < 0:
        raise MeasureError(f"the boost switches over {high * 1e9:.0f} ns late: no lag fits")
    try:
        tboost = brentq(late, low, high, xtol=1e-12, rtol=1e-4)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the boost's lag fit failed: {error}") from None
    return float(tboost), measured[0] - static[0], measured[1] - static[1]


def _ln2exp(x):
    """F(x) = ln^2(1 + e^(x / 2)), the EKV interpolation."""
    return np.logaddexp(0.0, np.asarray(x) / 2.0) ** 2


def ekv_current(vsg, vsd, is_, vt, n, lam, theta, ut):
    """The pass device's drain current (model/kanso_rail.va)."""
    vsg, vsd = np.asarray(vsg, dtype=float), np.asarray(vsd, dtype=float)
    vp = (vsg - vt) / n
    vov = 2 * n * ut * np.logaddexp(0.0, (vsg - vt) / (2 * n * ut))
    return is_ * (_ln2exp(vp / ut) - _ln2exp((vp - vsd) / ut)) * (1 + lam * np.abs(vsd)) / (1 + theta * vov)


def fit_ekv(vsg, vsd, current, ut):
    """Is, Vt, n, lambda and theta of the EKV law, fitted to the drain current in log (relative error).
    Returns (dict, rms relative error in %, worst relative error in %)."""
    vsg, vsd, current = (np.ravel(np.asarray(a, dtype=float)) for a in (vsg, vsd, current))
    if not (vsg.shape == vsd.shape == current.shape) or len(current) < 20:
        raise MeasureError("the pass device table needs 20 points or more, of equal length")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise MeasureError("the pass device table holds a current that is not positive")
    if np.ptp(vsg) < 0.05 or np.ptp(vsd) < 0.05:
        raise MeasureError("the pass device table spans too little of VSG or VSD")
    log_current = np.log(current)

    def residual(x):
        log_is, vt, n, lam, theta = x
        return np.log(ekv_current(vsg, vsd, math.exp(log_is), vt, n, lam, theta, ut)) - log_current

    best = None
    for vt0 in (0.3, 0.5, 0.7):
        start = [math.log(1e-3), vt0, 1.3, 0.1, 0.2]
        # the specific current from the largest point with the other guesses
        k = int(np.argmax(current))
        guess = ekv_current(vsg[k], vsd[k], 1.0, vt0, 1.3, 0.1, 0.2, ut)
        start[0] = math.log(current[k] / guess) if guess > 0 else start[0]
        try:
            result = least_squares(residual, start, bounds=([-40, -0.5, 1.0, 0.0, 0.0], [10, 2.0, 4.0, 5.0, 10.0]),
                                   x_scale=[1, 0.1, 0.1, 0.1, 0.1], max_nfev=2000)
        except ValueError as error:
            raise MeasureError(f"the EKV fit failed: {error}") from None
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise MeasureError(f"the EKV fit did not converge: {best.message}")
    log_is, vt, n, lam, theta = best.x
    error = np.expm1(np.abs(best.fun))
    params = {"is": math.exp(log_is), "vt": float(vt), "n": float(n), "lambda": float(lam), "theta": float(theta)}
    return params, float(100 * np.sqrt(np.mean(error ** 2))), float(100 * error.max())


def fit_sense_ratio(ipass, itail, i0):
    """The load boost's 1/N, the tail current's growth per ampere of pass current, from the tail over
    a sweep of the pass device's gate: from the pass device off (the OTA at rest) to I_HEAVY.

    The model's tail is I0 + 1/N Ipass, with I0 the tail at rest (`i0`, read with SENSE on ground);
    its error against the transistors' at I_LIGHT, I_CHECK and I_HEAVY is returned in % of the
    latter, with 1/N."""
    ipass, itail = np.asarray(ipass, dtype=float), np.asarray(itail, dtype=float)
    if ipass.ndim != 1 or ipass.shape != itail.shape or len(ipass) < 20:
        raise MeasureError("the sense sweep needs 20 points or more of pass and tail current, of equal length")
    if not (np.all(np.isfinite(ipass)) and np.all(np.isfinite(itail))):
        raise MeasureError("the sense sweep holds a value that is not finite")
    order = np.argsort(ipass)
    ipass, itail = ipass[order], itail[order]
    if np.any(np.diff(ipass) <= 0):
        raise MeasureError("the sense sweep's pass current repeats a value")
    if not ipass[0] < 0.01 * I_LIGHT:
        raise MeasureError(f"the sense sweep's pass device carries {ipass[0]:.3g} A at rest, not off")
    if ipass[-1] < I_HEAVY:
        raise MeasureError(f"the sense sweep does not reach {I_HEAVY:g} A of pass current")
    if not (np.all(itail > 0) and i0 > 0):
        raise MeasureError("a tail current that is not positive")
    rest = itail[0]
    if abs(rest - i0) > 0.05 * i0:
        raise MeasureError(f"the tail at rest, {rest:.4g} A, is not the OTA's own {i0:.4g} A")
    heavy = float(np.interp(I_HEAVY, ipass, itail))
    ratio = (heavy - rest) / (I_HEAVY - ipass[0])
    if not ratio > 0:
        raise MeasureError(f"the tail does not grow with the pass current: {ratio:.3g} A/A")
    errors = {}
    for name, level in (("light", I_LIGHT), ("check", I_CHECK), ("heavy", I_HEAVY)):
        measured = float(np.interp(level, ipass, itail))
        errors[name] = 100 * (i0 + ratio * level - measured) / measured
    return float(ratio), errors


def fit_sense_lag(t, tail, static, turn):
    """The mean delay with which the tail follows a step of its input up and, from `turn` on, back
    down; `static` is the tail that the static sweep gives at each instant's input. Tsense, with the
    pass current as the input (the model's two equal lags); the start leg's, with FB stepped through
    its threshold (fit_start_lag).

    For a first-order lag y of u, Tsense dy/dt = u - y, so over an edge that starts and ends settled
    the area between u and y is Tsense times y's change, and for lags in cascade the sum of their time
    constants times it: Tsense is the two edges' areas, in size,
    over the sizes of their changes. Returns (Tsense, Tsense of the rising edge, of the falling edge)."""
    t, tail = _check_sweep(t, tail, "tail's transient")
    static = np.asarray(static, dtype=float)
    if static.shape != tail.shape or not np.all(np.isfinite(static)):
        raise MeasureError("the static tail does not match the tail's transient")
    if not t[0] < turn < t[-1]:
        raise MeasureError("the tail's transient does not turn back inside its span")
    areas, changes = [], []
    for part in (t < turn, t >= turn):
        x, y, u = t[part], tail[part], static[part]
        change = y[-1] - y[0]
        for end, what in ((0, "start"), (-1, "end")):
            if abs(y[end] - u[end]) > 0.01 * abs(change):
                raise MeasureError(f"the tail is not settled at the {what} of an edge: {y[end]:.4g} A against "
                                   f"{u[end]:.4g} A")
        areas.append(float(np.trapezoid(u - y, x)))
        changes.append(change)
    if not (changes[0] > 0 > changes[1]):
        raise MeasureError("the tail does not rise with its input and fall back with it")
    taus = [area / change for area, change in zip(areas, changes)]
    if not all(tau > 0 for tau in taus):
        raise MeasureError(f"the tail leads its input: lags of {taus[0]:.3g} and {taus[1]:.3g} s")
    return (areas[0] - areas[1]) / (changes[0] - changes[1]), taus[0], taus[1]


def fit_release(vin, en_i, vdd):
    """V_ready and W_ready of the power-up hold from EN_I over a slow VIN ramp with EN tied to VIN.

    V_ready is the VIN at which EN_I passes half of VIN, read above RELEASE_FLOOR; W_ready matches the
    span in which it goes from a quarter to three quarters of VIN, which the model's
    (1 + tanh((V(VIN) - V_ready) / W_ready)) / 2 covers in 2 atanh(1/2) W_ready, and is at least
    W_READY_MIN."""
    vin, en_i = _check_sweep(vin, en_i, "VIN ramp")
    if vin[-1] < vdd - 1e-3:
        raise MeasureError(f"the VIN ramp ends at {vin[-1]:.3f} V, short of the supply {vdd:.3f} V")
    window = vin >= RELEASE_FLOOR
    if np.count_nonzero(window) < 20:
        raise MeasureError(f"fewer than 20 points of the VIN ramp above {RELEASE_FLOOR} V")
    v, share = vin[window], en_i[window] / vin[window]
    if share[0] >= 0.25:
        raise MeasureError(f"EN_I is {100 * share[0]:.0f}% of VIN at {v[0]:.2f} V: the hold does not hold")
    if share[-1] < 0.9:
        raise MeasureError(f"the hold has not let go at {v[-1]:.3f} V (EN_I {100 * share[-1]:.0f}% of VIN)")
    return tanh_step(v, share, "EN_I passes {level} of VIN on the ramp", W_READY_MIN)


def fit_feed_forward(t, vin, current, vin_dc, current_dc, start, end):
    """Cff, the feed-forward's pull-up per V/s of VIN, from the output current while VIN rises, from
    `start` to `end`, less the same held output's current at each VIN at DC: the mean extra current
    there against VIN's slope. Cff is positive: the feed-forward pulls the gate up."""
    t, vin = _check_sweep(t, vin, "feed-forward transient")
    current = np.asarray(current, dtype=float)
    if current.shape != t.shape or not np.all(np.isfinite(current)):
        raise MeasureError("the feed-forward's output current is not one finite value a time point")
    vin_dc, current_dc = _check_sweep(vin_dc, current_dc, "feed-forward DC sweep")
    if not start < end or start < t[0] or end > t[-1]:
        raise MeasureError(f"the ramp from {start:g} to {end:g} s lies outside the run")
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 20:
        raise MeasureError(f"fewer than 20 points from {start:g} to {end:g} s")
    if vin[window].min() < vin_dc[0] or vin[window].max() > vin_dc[-1]:
        raise MeasureError("the ramp's VIN lies outside the DC sweep")
    slope = float(np.polyfit(t[window], vin[window], 1)[0])
    if not slope > 0:
        raise MeasureError(f"VIN does not rise over the ramp (slope {slope:g} V/s)")
    extra = current[window] - np.interp(vin[window], vin_dc, current_dc)
    cff = float(np.trapezoid(extra, t[window]) / (t[window][-1] - t[window][0]) / slope)
    if not cff > 0:
        raise MeasureError(f"the feed-forward does not pull the gate up: {cff:.3g} F")
    return cff


def fit_ret_select(ret, ret_h, vdd):
    """Vret and Wret of the retention select from RET_H (0 or VIN) over RET swept up from GND.

    Vret is the RET at which RET_H passes half of VIN; Wret matches the span in which it goes from a
    quarter to three quarters of VIN, which the model's (1 + tanh((V(RET) - Vret) / Wret)) / 2 covers
    in 2 atanh(1/2) Wret, and is at least W_RET_MIN."""
    ret, ret_h = _check_sweep(ret, ret_h, "RET sweep")
    share = ret_h / vdd
    if share[0] >= 0.1:
        raise MeasureError(f"RET_H is {100 * share[0]:.0f}% of VIN with RET on GND: the select is set outside retention")
    if share[-1] <= 0.9:
        raise MeasureError(f"RET_H is {100 * share[-1]:.0f}% of VIN with RET at {ret[-1]:.3f} V: the select is not set")
    return tanh_step(ret, share, "RET_H passes {level} of VIN as RET rises", W_RET_MIN)


def tanh_step(x, share, what, width_min):
    """The centre and width of (1 + tanh((x - centre) / width)) / 2 matched to a rising share: the
    centre where it passes a half, the width from its quarter to its three quarters (2 atanh(1/2)
    widths of the tanh), at least width_min."""
    quarter, half, three_quarters = rising_edges(x, share, what)
    return half, max((three_quarters - quarter) / (2 * math.atanh(0.5)), width_min)


def series_rc(admittance, omega):
    """The resistance and capacitance in series that have this admittance at omega: (R, C)."""
    if not (np.isfinite(admittance) and admittance != 0 and omega > 0):
        raise MeasureError(f"no series R and C from an admittance of {admittance} S at {omega:g} rad/s")
    impedance = 1 / complex(admittance)
    if not (impedance.real > 0 and impedance.imag < 0):
        raise MeasureError(f"the impedance {impedance:.4g} Ohm is not a resistor and a capacitor in series")
    return impedance.real, -1 / (omega * impedance.imag)


def level_error_pct(model_levels, transistor_levels):
    """The worst of the model's retention levels against the transistors', load by load, in % of the
    latter. A level further than RET_WINDOW from VOUT_RETENTION has not entered retention: it fails."""
    if len(model_levels) != len(transistor_levels) or not len(model_levels):
        raise MeasureError(f"{len(model_levels)} model levels against {len(transistor_levels)} transistor levels")
    worst = 0.0
    for model_level, transistor_level in zip(model_levels, transistor_levels):
        for who, level in (("model", model_level), ("transistors", transistor_level)):
            if not (math.isfinite(level) and abs(level - post.VOUT_RETENTION) <= RET_WINDOW * post.VOUT_RETENTION):
                raise MeasureError(f"the {who}' retention level {level} V is not within {100 * RET_WINDOW:.0f}% of "
                                   f"{post.VOUT_RETENTION} V")
        worst = max(worst, 100 * abs(model_level - transistor_level) / transistor_level)
    return worst


def fit_start(vd, tail_on, tail_off):
    """kstart, Vlow and Wlow of the start leg from the tail over FB swept below REF (Vd = FB - REF -
    Voff), with the leg on FB_LOW and without.

    kstart is the share of the PB leg that the start leg adds, tail_on / tail_off - 1, read
    START_DEPTH below the offset. Vlow is how far below the offset half of it is on, and Wlow matches
    the span from a quarter to three quarters of it, which the model's
    (1 + tanh((-Vd - Vlow) / Wlow)) / 2 covers in 2 atanh(1/2) Wlow, and is at least W_LOW_MIN."""
    vd, tail_on = _check_sweep(vd, tail_on, "start sweep")
    _, tail_off = _check_sweep(vd, tail_off, "start sweep")
    if np.any(tail_on <= 0) or np.any(tail_off <= 0):
        raise MeasureError("the start sweep holds a tail current that is not positive")
    if vd[0] > -START_DEPTH or vd[-1] < 0:
        raise MeasureError(f"the start sweep does not reach from {START_DEPTH * 1e3:.0f} mV below the offset to it")
    extra = tail_on / tail_off - 1
    kstart = float(np.interp(-START_DEPTH, vd, extra))
    if not kstart > 0:
        raise MeasureError(f"the start leg adds {kstart:.3g} of the PB leg {START_DEPTH * 1e3:.0f} mV below REF")
    share = extra / kstart
    resting = float(np.interp(0.0, vd, share))
    if abs(resting) > 0.05:
        raise MeasureError(f"the start leg is on at the operating point: {100 * resting:.1f}% of it at FB = REF")
    # FB falling: the share rises along -Vd
    quarter, half, three_quarters = rising_edges(-vd[::-1], share[::-1], "the start leg passes {level} of its current")
    if not half > 0:
        raise MeasureError(f"the start leg turns on {-half * 1e3:.1f} mV above the offset")
    return {"kstart": kstart, "vlow": half,
            "wlow": max((three_quarters - quarter) / (2 * math.atanh(0.5)), W_LOW_MIN)}


def lag_of(frequency, response, what):
    """The time constant 1 / (2 pi f3) of a response over an ac sweep, f3 where its magnitude has fallen
    by 3 dB from the sweep's first point, interpolated in log-log; `what` names it in a failure."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.abs(np.asarray(response))
    if frequency.shape != magnitude.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: not a rising ac sweep of two points or more")
    if not (np.all(np.isfinite(magnitude)) and np.all(magnitude > 0)):
        raise MeasureError(f"{what}: a magnitude that is not a positive number")
    low = magnitude[0]
    below = np.nonzero(magnitude < low / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise MeasureError(f"{what} does not fall by 3 dB in the ac sweep")
    k = below[0]
    share = ((math.log(low / math.sqrt(2)) - math.log(magnitude[k - 1]))
             / (math.log(magnitude[k]) - math.log(magnitude[k - 1])))
    f3 = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return 1 / (2 * math.pi * f3)


def fit_wake_lag(tau_rest, tau_deep, ratio):
    """Twake and Twfix of the wake path's lag, tau = Twfix + (Twake - Twfix) Irest / Idown: NFB's pole,
    whose time constant goes as one over its diode's current, and the mirror's and the rest, which do
    not. From the lag at the rest point and with the pull-down at `ratio` times its rest current."""
    for name, value in (("at rest", tau_rest), ("deep", tau_deep)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"the wake path's lag {name} {value:g} s is not positive")
    if not ratio > 1.5:
        raise MeasureError(f"the deep point carries {ratio:.3g} times the rest pull-down: too close to rest")
    scaling = (tau_rest - tau_deep) / (1 - 1 / ratio)
    if scaling < 0:
        raise MeasureError(f"the wake path's lag grows with its current: {tau_rest * 1e9:.0f} ns at rest, "
                           f"{tau_deep * 1e9:.0f} ns at {ratio:.2f} times it")
    if scaling > tau_rest:
        raise MeasureError(f"the wake path's lag falls faster than one over its current: {tau_rest * 1e9:.0f} ns at "
                           f"rest, {tau_deep * 1e9:.0f} ns at {ratio:.2f} times it")
    return float(tau_rest), float(tau_rest - scaling)


def start_model_share(t, vd, vlow, wlow, tlow, tstart, k=1.0):
    """The model's start leg, as the share of it that is on, over Vd(t) (model/kanso_rail.va): FB_LOW's
    share c slews towards the comparator's (1 + tanh((-Vd - Vlow) / Wlow)) / 2 at k / Tlow, rounded off
    within LOW_ROUND of it; the leg switches as c passes a half, over LOW_ROUND; PB follows through a lag
    of Tstart. Integrated on the time points of t, from rest."""
    t, vd = np.asarray(t, dtype=float), np.asarray(vd, dtype=float)
    target = 0.5 * (1 + np.tanh((-vd - vlow) / wlow))
    c = np.empty_like(t)
    c[0] = target[0]
    for n in range(1, len(t)):
        h = t[n] - t[n - 1]
        # in steps short against the rounding's own time constant, Tlow LOW_ROUND / k
        steps = max(1, int(math.ceil(h / (0.2 * tlow * LOW_ROUND / k))))
        x = c[n - 1]
        for _ in range(steps):
            x += h / steps * k / tlow * math.tanh((target[n] - x) / LOW_ROUND)
        c[n] = x
    return lag(t, 0.5 * (1 + np.tanh((c - 0.5) / LOW_ROUND)), tstart)


def fit_start_lag(t, vd, tail, static, turn, vlow):
    """Tlow and Tstart of the start leg from the tail while FB is stepped below REF and, from `turn`
    on, back (Vd = FB - REF - Voff); `static` is the tail that the static sweep gives at each instant.

    FB_LOW slews at its PB copy's current, and the start switch turns on at its threshold: in the model
    the leg switches Tlow / 2 after Vd passes -Vlow, and PB follows through a lag of Tstart. So on the
    rising edge the mean delay A, the area between the static and the lagged tail over the change
    (fit_sense_lag), is Tlow / 2 + Tstart, and the time D from the crossing until the tail has made
    START_EARLY of its change is Tlow / 2 + Tstart ln(1 / (1 - START_EARLY)). Returns (Tlow, Tstart,
    A, D)."""
    t, vd = _check_sweep(t, vd, "start leg's transient")
    _, mean_delay, _ = fit_sense_lag(t, tail, static, turn)
    first = t < turn
    below = np.nonzero(first & (vd <= -vlow))[0]
    if not len(below) or below[0] == 0:
        raise MeasureError(f"FB does not pass {vlow * 1e3:.1f} mV below the offset on the first edge")
    k = below[0]
    crossing = float(t[k - 1] + (-vlow - vd[k - 1]) * (t[k] - t[k - 1]) / (vd[k] - vd[k - 1]))
    y = np.asarray(tail, dtype=float)[first]
    share = (y - y[0]) / (y[-1] - y[0])
    late = np.nonzero((t[first] > crossing) & (share >= START_EARLY))[0]
    if not len(late):
        raise MeasureError(f"the tail does not make {100 * START_EARLY:.0f}% of its change after FB passes the "
                           "threshold")
    n = late[0]
    early = float(t[n - 1] + (START_EARLY - share[n - 1]) * (t[n] - t[n - 1]) / (share[n] - share[n - 1]))
    delay = early - crossing
    tstart = (mean_delay - delay) / (1 - math.log(1 / (1 - START_EARLY)))
    tlow = 2 * (mean_delay - tstart)
    if not (tstart > 0 and tlow > 0):
        raise MeasureError(f"no slew and lag give the start leg's mean delay {mean_delay * 1e9:.0f} ns and its start "
                           f"{delay * 1e9:.0f} ns after the threshold")
    return float(tlow), float(tstart), float(mean_delay), float(delay)


def ekv_inverse(y):
    """F^-1(y) = 2 ln(e^sqrt(y) - 1), the inverse of the EKV interpolation F, for y > 0."""
    return 2 * np.log(np.expm1(np.sqrt(np.asarray(y, dtype=float))))


def wake_currents(u, k, iw, iswc, vwc, isws, vws):
    """The wake detector's common gate and sink currents (model/kanso_rail.va), with SRC u above its
    rest point at k = 1 and the bias at k times its rest current. The sink, a diode, carries
    isws F(F^-1(iw / isws) + u / vws), and k iw at uk; the common gate, on the stack's gate,
    carries iswc F(F^-1(k iw / iswc) - (u - uk) / vwc), k iw at uk too. Returns (common gate, sink)."""
    u = np.asarray(u, dtype=float)
    uk = vws * (ekv_inverse(k * iw / isws) - ekv_inverse(iw / isws))
    return (iswc * _ln2exp(ekv_inverse(k * iw / iswc) - (u - uk) / vwc),
            isws * _ln2exp(ekv_inverse(iw / isws) + u / vws))


def fit_wake_branch(u, current, iw, sign, span, what):
    """The specific current and slope voltage of one of the wake detector's devices, the common gate
    (sign -1: falls as SRC rises) or the sink (sign +1), in is F(F^-1(iw / is) + sign u / slope), fitted
    in log over `span` of u. Returns (is, slope, rms and worst relative error in %)."""
    inside = (u >= span[0]) & (u <= span[1])
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"fewer than 20 points of the {what} in its span")
    x, y = u[inside], current[inside]
    if not sign * (y[-1] - y[0]) > 0:
        raise MeasureError(f"the {what} {'rises' if sign < 0 else 'falls'} as SRC rises")

    def residual(p):
        specific = math.exp(p[0])
        return np.log(specific * _ln2exp(ekv_inverse(iw / specific) + sign * x / p[1])) - np.log(y)

    try:
        result = least_squares(residual, [math.log(2 * iw), 0.03],
                               bounds=([math.log(iw) - 10, 1e-3], [math.log(iw) + 10, 0.3]), x_scale=[1, 0.01])
    except ValueError as error:
        raise MeasureError(f"the {what} fit failed: {error}") from None
    if not result.success:
        raise MeasureError(f"the {what} fit did not converge: {result.message}")
    error = np.expm1(np.abs(result.fun))
    return (math.exp(result.x[0]), float(result.x[1]), float(100 * np.sqrt(np.mean(error ** 2))),
            float(100 * error.max()))


def fit_wake(vsrc, icg, isink, iout):
    """The wake detector's parameters from SRC, its coupled node, swept with the OTA at rest and the
    gate held: the common gate's current, the sink's, and the OTA's output current into the gate.

    The rest point is where the two currents are equal: iw. Each is fitted by its EKV branch around it
    (fit_wake_branch). gw is the pull-down onto the gate per ampere of detector current above iw (the
    PMOS mirror's two copies into NFB, eight pull-down units on it); the cut, the pull-up that a
    detector under its rest current leaves (its cancel then takes NFB's own current), is read
    WAKE_CUT above the rest point."""
    vsrc, icg = _check_sweep(vsrc, icg, "wake sweep")
    _, isink = _check_sweep(vsrc, isink, "wake sweep")
    _, iout = _check_sweep(vsrc, iout, "wake sweep")
    if np.any(icg <= 0) or np.any(isink <= 0):
        raise MeasureError("the wake sweep holds a detector or sink current that is not positive")
    excess = icg - isink
    falls = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    rises = np.nonzero((excess[:-1] <= 0) & (excess[1:] > 0))[0]
    if len(falls) != 1 or len(rises):
        raise MeasureError(f"as SRC rises the detector's current falls through the sink's {len(falls)} times and "
                           f"rises through it {len(rises)} times, expected to fall through once")
    k = falls[0]
    v0 = float(vsrc[k] + excess[k] * (vsrc[k + 1] - vsrc[k]) / (excess[k] - excess[k + 1]))
    low = v0 + min(WAKE_CG_SPAN[0], WAKE_SINK_SPAN[0], WAKE_GAIN_SPAN[0])
    high = v0 + max(WAKE_CG_SPAN[1], WAKE_SINK_SPAN[1], WAKE_CUT)
    if vsrc[0] > low or vsrc[-1] < high:
        raise MeasureError(f"the wake sweep does not reach from {low:.3f} V to {high:.3f} V around SRC's rest "
                           f"{v0:.3f} V")
    u = vsrc - v0
    iw = float(np.interp(v0, vsrc, icg))
    iswc, vwc, cg_rms, cg_worst = fit_wake_branch(u, icg, iw, -1, WAKE_CG_SPAN, "detector's current")
    isws, vws, sink_rms, sink_worst = fit_wake_branch(u, isink, iw, 1, WAKE_SINK_SPAN, "sink's current")
    rest = float(np.interp(v0, vsrc, iout))
    side = (u >= WAKE_GAIN_SPAN[0]) & (u <= WAKE_GAIN_SPAN[1])
    gw = -float(np.polyfit(icg[side] - iw, iout[side] - rest, 1)[0])
    if not gw > 0:
        raise MeasureError(f"the detector's current pulls the gate up: {-gw:.3g} A/A")
    return {"iw": iw, "iswc": iswc, "vwc": vwc, "isws": isws, "vws": vws, "gw": gw, "v0": v0,
            "cut": float(np.interp(v0 + WAKE_CUT, vsrc, iout)) - rest, "cg_rms_pct": cg_rms,
            "cg_worst_pct": cg_worst, "sink_rms_pct": sink_rms, "sink_worst_pct": sink_worst}


def gate_levels(vg, current, vdd):
    """VSG of the pass device at I_LIGHT and I_HEAVY, from a sweep of its gate (current rising as the gate falls)."""
    vg, current = np.asarray(vg, dtype=float), np.asarray(current, dtype=float)
    levels = []
    for target in (I_LIGHT, I_HEAVY):
        above = current >= target
        if above.all() or not above.any():
            raise MeasureError(f"the gate sweep does not reach {target:g} A")
        k = np.nonzero(np.diff(above.astype(int)) != 0)[0][-1]
        x0, x1 = math.log(current[k]), math.log(current[k + 1])
        share = (math.log(target) - x0) / (x1 - x0)
        levels.append(vdd - float(vg[k] + share * (vg[k + 1] - vg[k])))
    return levels


def swap_dut(text, replacement):
    """benches/step.sp's text with its DUT line (`xdut ... kanso_rail`) replaced; fails unless there is one."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.lower().startswith(DUT_PREFIX)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} DUT lines in the step deck, expected 1")
    lines[found[0]] = replacement
    return "\n".join(lines) + "\n"


def swap_core_include(text, replacement):
    """The step deck with its include of the core's netlist replaced (by nothing, or another include)."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.lower().startswith(".include") and CORE_INCLUDE in line]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} includes of {CORE_INCLUDE} in the step deck, expected 1")
    lines[found[0]] = replacement
    return "\n".join(lines) + "\n"


def swap_param(text, name, value):
    """A deck's text with its one `.param NAME=...` line set to value; fails unless there is one."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if re.fullmatch(rf"\.param\s+{name}\s*=.*", line.strip(), re.I)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines .param {name}= in the deck, expected 1")
    lines[found[0]] = f".param {name}={value}"
    return "\n".join(lines) + "\n"


def swap_control(text, control):
    """A deck's text with its one .control block, through its .endc, replaced by `control`."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasureError(f"{len(starts)} .control and {len(ends)} .endc lines in the deck, expected one block")
    return "\n".join(lines[:starts[0]] + control.splitlines() + lines[ends[0] + 1:]) + "\n"


def step_error_pct(model, transistors, what):
    """The model's step figure against the transistors', in % of the latter."""
    if not (math.isfinite(model) and math.isfinite(transistors)):
        raise MeasureError(f"the {what} is not a number: model {model}, transistors {transistors}")
    if not transistors > 0:
        raise MeasureError(f"the transistors' {what} {transistors:g} mV is not positive")
    return 100 * abs(model - transistors) / transistors


def undershoot_error_pct(model, transistors):
    return step_error_pct(model, transistors, "undershoot")


def overshoot_error_pct(model, transistors):
    return step_error_pct(model, transistors, "overshoot")


def device_current(instance, device, polarity):
    """The ngspice vector of the drain current of a kit MOS `device` inside the top-level `instance`."""
    return f"@n.{instance}.{device}.{KIT_DEVICE[polarity]}[ids]"


def ota_copy(tag, fb, out, sense="0", start_leg=False, wake="WAKE", src=None):
    """One hm_ota with a bias mirror and a wake detector of its own, joined as in the core: instances
    xbias{tag}, xota{tag} and xwake{tag}, nets IBIAS{tag}, PB{tag}, NFB{tag} and FB_LOW{tag}. The wake
    detector sees the net `wake` as its output (at rest on a held level); with `src` its coupled node
    is that net (WAKE_EXPOSED, exposed_subcircuit). The start leg is off (START on ground, as once the
    pass device conducts), and with start_leg FB_LOW switches it as in the core."""
    low = f"FB_LOW{tag}" if start_leg else "0"
    detector = f"NFB{tag} {src} {WAKE_EXPOSED}" if src else f"NFB{tag} wake_detector"
    return f"""ibias{tag} BSUPPLY IBIAS{tag} 1u
xbias{tag} VIN 0 IBIAS{tag} EN_I 0 {low} PB{tag} bias_mirror
xota{tag} VIN 0 REF {fb} {out} PB{tag} {sense} REF 0 NFB{tag} FB_LOW{tag} 0 hm_ota
xwake{tag} VIN 0 {wake} PB{tag} {detector}"""


# ---------------------------------------------------------------------------------------------
# simulations

class Bench:
    """Writes and runs the decks of one corner in one folder."""

    def __init__(self, folder, header, netlist, root, vdd, temp):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.vdd, self.ut = vdd, K_OVER_Q * (temp + 273.15)

    def run(self, name, body, title=None, subfolder=None):
        where = os.path.join(self.folder, subfolder) if subfolder else self.folder
        os.makedirs(where, exist_ok=True)
        deck = os.path.join(where, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"{title or 'kanso_rail model bench: ' + name}\n.include {self.header}\n{body}\n.end\n")
        log = os.path.join(where, f"{name}.log")
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck], cwd=where, stdout=out, stderr=subprocess.STDOUT)
        with open(log) as handle:
            text = handle.read()
        errors = [line.strip() for line in text.splitlines() if _SPICE_ERROR.search(line)]
        if done.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit code {done.returncode}"
            raise MeasureError(f"{name}: ngspice failed: {detail} (see {log})")
        return where

    def leaf(self, cell):
        path = os.path.join(self.root, "netlist", f"{cell}.spice")
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing")
        return f".include {path}"

    # -- hm_ota --------------------------------------------------------------------------------
    def wire_ota(self, netlist_text):
        """hm_ota with the wiring that the extraction puts on its inner nets, for the ota decks."""
        path = os.path.join(self.root, "netlist", "hm_ota.spice")
        try:
            with open(path) as handle:
                leaf = handle.read()
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
        caps = ota_wiring(netlist_text)
        os.makedirs(self.folder, exist_ok=True)
        self.wired_ota = os.path.join(self.folder, "hm_ota_wired.spice")
        with open(self.wired_ota, "w") as handle:
            handle.write(wired_subcircuit(leaf, caps))
        return sum(farads for _, _, farads in caps)

    def ota_fixture(self, supply="{vdd}"):
        """The leaves (hm_ota with its extracted wiring, wire_ota), the supply (its value or waveform
        `supply`), REF and the nominal output for the wake detector (WAKE), as the ota decks share them;
        each deck adds its copies (ota_copy)."""
        if not getattr(self, "wired_ota", None):
            raise MeasureError("hm_ota's wiring is not read yet")
        return f"""{self.leaf('bias_mirror')}
.include {self.wired_ota}
{self.leaf('wake_detector')}
* supply of the OTA, its wake detector and the bias leg; each 1 uA bias from its own source, so that
* i(vsupply) is theirs
vsupply VIN 0 {supply}
vbsupply BSUPPLY 0 {{vdd}}
* EN_I at VIN, as in the core while the regulator is on
ven EN_I VIN 0
vref REF 0 {VREF}
vwake WAKE 0 {VOUT_NOMINAL}
"""

    def ota(self, vsgq):
        """hm_ota and bias_mirror, OUT held at VIN - vsgq: its sweep, its Go, its ac response."""
        vgq = self.vdd - vsgq
        body = self.ota_fixture() + f"""* SENSE on ground in both copies: the OTA at its rest point, without the load boost
* copy 1: FB swept, OUT held at the gate's level between 20 uA and 2 mA
vfb FB 0 dc {VREF} ac 1
vout OUT 0 dc {vgq:.6f}
{ota_copy('', 'FB', 'OUT')}
* copy 2: FB at REF, OUT swept (Go) and driven in ac (output capacitance)
vfb2 FB2 0 {VREF}
vout2 OUT2 0 dc {vgq:.6f} ac 1
{ota_copy('2', 'FB2', 'OUT2')}
.control
save i(vout) {device_current('xota', BOOST_SWITCH, 'p')}
dc vfb {VREF - READ_INPUT - 0.1} {VREF + READ_INPUT + 0.1} 0.25m
wrdata ota_sweep.txt i(vout) {device_current('xota', BOOST_SWITCH, 'p')}
save all
dc vout2 {vgq - 0.05:.6f} {vgq + 0.05:.6f} 1m
wrdata ota_go.txt i(vout2)
ac dec 20 1k 1g
wrdata ota_ac.txt i(vout) i(vout2)
.endc
"""
        where = self.run("ota", body)
        fb, (current, boost) = read_vectors(os.path.join(where, "ota_sweep.txt"), 2)
        fit = fit_ota(fb - VREF, current, boost)
        out, (current2,) = read_vectors(os.path.join(where, "ota_go.txt"), 1)
        go = -float(np.polyfit(out, current2, 1)[0])
        if not go > 0:
            raise MeasureError(f"the OTA's output conductance {go:g} S is not positive")
        frequency, (gm_ac, y_out) = read_complex(os.path.join(where, "ota_ac.txt"), 2)
        tota = lag_of(frequency, gm_ac, "the OTA's transconductance")
        # -i(vout2) is the current into the OTA's output from the driven source
        kc = int(np.argmin(np.abs(frequency - F_CAP)))
        cout = float(-y_out[kc].imag / (2 * math.pi * frequency[kc]))
        if not cout > 0:
            raise MeasureError(f"the OTA's output capacitance {cout:g} F is not positive")
        return {**fit, "go": go, "tota": tota, "cout": cout}

    def ota_boost_time(self, vsgq, voff, vboost, wboost, iboost, tota):
        """hm_ota and bias_mirror, OUT held at VIN - vsgq, FB ramped through the boost's threshold and
        back: Tboost, and the delays on and off."""
        rise = BOOST_SWING / BOOST_RAMP
        points = [(0, VREF), (BOOST_HOLD, VREF), (BOOST_HOLD + rise, VREF + BOOST_SWING),
                  (2 * BOOST_HOLD + rise, VREF + BOOST_SWING), (2 * BOOST_HOLD + 2 * rise, VREF),
                  (3 * BOOST_HOLD + 2 * rise, VREF)]
        pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
        switch = device_current("xota", BOOST_SWITCH, "p")
        body = self.ota_fixture() + f"""vfb FB 0 pwl({pwl})
vout OUT 0 {self.vdd - vsgq:.6f}
{ota_copy('', 'FB', 'OUT')}
.control
save v(fb) {switch}
tran {BOOST_STEP:g} {points[-1][0]:.6g} 0 {BOOST_STEP:g}
wrdata ota_boost.txt v(fb) {switch}
.endc
"""
        where = self.run("ota_boost", body)
        t, (fb, boost) = distinct_times(*read_vectors(os.path.join(where, "ota_boost.txt"), 2))
        return fit_boost_time(t, fb - VREF - voff, boost, iboost, vboost, wboost, tota)

    def ota_feed_forward(self, vsgq):
        """hm_ota and bias_mirror, FB at REF and OUT held vsgq under VIN (at GND while VIN is lower), VIN
        ramped from GND to FF_TOP at FF_SLOPE (ota_ff) and swept over its last FF_SWING at DC
        (ota_ff_dc): Cff (fit_feed_forward)."""
        end = FF_TOP / FF_SLOPE
        start = end - FF_SWING / FF_SLOPE
        low = FF_TOP - FF_SWING
        pwl = f"pwl(0 0 {end:.6g} {FF_TOP:g} {end + FF_HOLD:.6g} {FF_TOP:g})"
        held = f"""vfb FB 0 {VREF}
* OUT held vsgq under VIN; i(vout) is the OTA's current into it, as in the ota deck
bout OUT_HELD 0 v = max(v(VIN) - {vsgq:.6f}, 0)
vout OUT OUT_HELD 0
{ota_copy('', 'FB', 'OUT')}
"""
        body = self.ota_fixture(pwl) + held + f""".control
save v(vin) i(vout)
tran {FF_STEP:g} {end + FF_HOLD:.6g} 0 {FF_STEP:g}
wrdata ota_ff.txt v(vin) i(vout)
.endc
"""
        where = self.run("ota_ff", body)
        t, (vin, current) = distinct_times(*read_vectors(os.path.join(where, "ota_ff.txt"), 2))
        body = self.ota_fixture() + held + f""".control
save i(vout)
dc vsupply {low - 0.01:.6f} {FF_TOP + 0.01:.6f} {FF_DC_STEP:g}
wrdata ota_ff_dc.txt i(vout)
.endc
"""
        where = self.run("ota_ff_dc", body)
        vin_dc, (current_dc,) = read_vectors(os.path.join(where, "ota_ff_dc.txt"), 1)
        return fit_feed_forward(t, vin, current, vin_dc, current_dc, start, end)

    def ota_supply(self, vsgq):
        """Supply current of one hm_ota, its wake detector and the bias mirror at rest (FB at REF, OUT held
        at VIN - vsgq), the IBIAS pin's voltage and the OTA's tail current."""
        tail = " ".join(device_current("xota", device, "p") for device in TAIL_DEVICES)
        body = self.ota_fixture() + f"""vfb FB 0 {VREF}
{ota_copy('', 'FB', 'OUT')}
vout OUT 0 {self.vdd - vsgq:.6f}
.control
save i(vsupply) v(ibias) {tail}
op
wrdata ota_iq.txt i(vsupply) v(ibias) {tail}
.endc
"""
        where = self.run("ota_iq", body)
        op = read_row(os.path.join(where, "ota_iq.txt"), 2 * (2 + len(TAIL_DEVICES)))
        itail = float(sum(op[5::2]))
        if not itail > 0:
            raise MeasureError(f"the OTA's tail current {itail:g} A is not positive")
        return -op[1], op[3], itail

    def sense_tail(self, vsg_heavy, vsgq):
        """pass_device, hm_ota and bias_mirror, the sense finger's drain on hm_ota's SENSE and the pass
        device's on the nominal output, FB at REF and OUT held at VIN - vsgq: the gate swept from past the
        2 mA level to VIN (the pass device off, the OTA at rest). Returns (pass current, tail current)."""
        tail = [device_current("xota", device, "p") for device in TAIL_DEVICES]
        body = self.ota_fixture() + f"""{self.leaf('pass_device')}
vfb FB 0 {VREF}
vout OUT 0 {self.vdd - vsgq:.6f}
{ota_copy('', 'FB', 'OUT', sense='SENSE')}
vg GATE 0 {{vdd}}
vd DRAIN 0 {VOUT_NOMINAL}
xpass VIN GATE DRAIN SENSE pass_device
.control
save i(vd) {' '.join(tail)}
dc vg {self.vdd - vsg_heavy - SENSE_BEYOND:.6f} {self.vdd} {SENSE_STEP:g}
wrdata sense_tail.txt i(vd) {' '.join(tail)}
.endc
"""
        where = self.run("sense_tail", body)
        _, (ipass, *tails) = read_vectors(os.path.join(where, "sense_tail.txt"), 1 + len(TAIL_DEVICES))
        return ipass, np.sum(tails, axis=0)

    def sense_lag(self, vsg_light, vsg_heavy, vsgq):
        """The sense_tail deck with the gate stepped from the 20 uA level to the 2 mA level and back:
        (time, pass current, tail current)."""
        light, heavy = self.vdd - vsg_light, self.vdd - vsg_heavy
        points = [(0, light), (SENSE_HOLD, light), (SENSE_HOLD + SENSE_EDGE, heavy),
                  (2 * SENSE_HOLD + SENSE_EDGE, heavy), (2 * SENSE_HOLD + 2 * SENSE_EDGE, light),
                  (3 * SENSE_HOLD + 2 * SENSE_EDGE, light)]
        pwl = " ".join(f"{time:.6g} {level:.6f}" for time, level in points)
        tail = [device_current("xota", device, "p") for device in TAIL_DEVICES]
        body = self.ota_fixture() + f"""{self.leaf('pass_device')}
vfb FB 0 {VREF}
vout OUT 0 {self.vdd - vsgq:.6f}
{ota_copy('', 'FB', 'OUT', sense='SENSE')}
vg GATE 0 pwl({pwl})
vd DRAIN 0 {VOUT_NOMINAL}
xpass VIN GATE DRAIN SENSE pass_device
.control
save i(vd) {' '.join(tail)}
tran {SENSE_TRAN_STEP:g} {points[-1][0]:.6g} 0 {SENSE_TRAN_STEP:g}
wrdata sense_lag.txt i(vd) {' '.join(tail)}
.endc
"""
        where = self.run("sense_lag", body)
        t, (ipass, *tails) = distinct_times(*read_vectors(os.path.join(where, "sense_lag.txt"),
                                                          1 + len(TAIL_DEVICES)))
        return t, ipass, np.sum(tails, axis=0)

    def wake(self, vsgq):
        """hm_ota, its wake detector and bias mirror at rest (FB at REF, OUT held at VIN - vsgq), the
        detector's coupled node SRC held by a source (WAKE_EXPOSED) and swept: (SRC, the common gate's
        current, the sink's, the OTA's output current), and the coupling capacitor, from the ac
        current of the detector's output side (WOUT) with SRC held."""
        path = os.path.join(self.root, "netlist", "wake_detector.spice")
        try:
            with open(path) as handle:
                exposed = exposed_subcircuit(handle.read(), WAKE_EXPOSED, [WAKE_NODE])
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
        currents = f"i(vout) {device_current('xwake', WAKE_DETECTOR, 'n')} {device_current('xwake', WAKE_SINK, 'n')}"
        body = self.ota_fixture() + f"""{exposed}
vfb FB 0 {VREF}
vout OUT 0 {self.vdd - vsgq:.6f}
vwout WOUT 0 dc {VOUT_NOMINAL} ac 1
vsrc SRC 0 {VREF}
{ota_copy('', 'FB', 'OUT', wake='WOUT', src=WAKE_NODE)}
.control
save {currents}
dc vsrc {WAKE_SWEEP[0]:g} {WAKE_SWEEP[1]:g} {WAKE_STEP:g}
wrdata wake_sweep.txt {currents}
save all
ac lin 1 {F_CAP:g} {F_CAP:g}
wrdata wake_ac.txt i(vwout)
.endc
"""
        where = self.run("wake", body)
        vsrc, (iout, icg, isink) = read_vectors(os.path.join(where, "wake_sweep.txt"), 3)
        frequency, (current,) = read_complex(os.path.join(where, "wake_ac.txt"), 1)
        cw = float(-current[0].imag / (2 * math.pi * frequency[0]))
        if not cw > 0:
            raise MeasureError(f"the wake detector's coupling capacitor {cw:g} F is not positive")
        return vsrc, icg, isink, iout, cw

    def wake_lag(self, vsgq, v0):
        """The wake deck's fixture in two copies, SRC held at its rest point v0 (r) and WAKE_LAG_DEPTH below
        it (d) and driven in ac: the lag from SRC to the OTA's output current at each (lag_of), and the
        output currents at the two points."""
        path = os.path.join(self.root, "netlist", "wake_detector.spice")
        try:
            with open(path) as handle:
                exposed = exposed_subcircuit(handle.read(), WAKE_EXPOSED, [WAKE_NODE])
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
        copies = "\n".join(f"""vfb{tag} FB{tag} 0 {VREF}
vout{tag} OUT{tag} 0 {self.vdd - vsgq:.6f}
vsrc{tag} SRC{tag} 0 dc {level:.6f} ac 1
{ota_copy(tag, f'FB{tag}', f'OUT{tag}', src=f'SRC{tag}')}""" for tag, level in (("r", v0), ("d", v0 - WAKE_LAG_DEPTH)))
        body = self.ota_fixture() + f"""{exposed}
{copies}
.control
op
wrdata wake_lag_op.txt i(voutr) i(voutd)
ac dec 40 1k 1g
wrdata wake_lag_ac.txt i(voutr) i(voutd)
.endc
"""
        where = self.run("wake_lag", body)
        rest, deep = read_row(os.path.join(where, "wake_lag_op.txt"), 4)[1::2]
        frequency, (at_rest, at_depth) = read_complex(os.path.join(where, "wake_lag_ac.txt"), 2)
        return (lag_of(frequency, at_rest, "the wake path at rest"), lag_of(frequency, at_depth, "the wake path deep"),
                float(rest), float(deep))

    def start_static(self, vsgq):
        """Two copies of hm_ota, OUT held at VIN - vsgq, FB swept from START_DEPTH and 50 mV below REF to
        50 mV above it: one with the start leg on its FB_LOW, one without. Returns (FB, the tail with
        the leg, the tail without)."""
        tails = " ".join(device_current(f"xota{tag}", device, "p") for tag in ("a", "b") for device in TAIL_DEVICES)
        body = self.ota_fixture() + f"""vfb FB 0 {VREF}
vouta OUTA 0 {self.vdd - vsgq:.6f}
{ota_copy('a', 'FB', 'OUTA', start_leg=True)}
voutb OUTB 0 {self.vdd - vsgq:.6f}
{ota_copy('b', 'FB', 'OUTB')}
.control
save {tails}
dc vfb {VREF - START_DEPTH - 0.05:.6f} {VREF + 0.05:.6f} {START_STEP:g}
wrdata start_static.txt {tails}
.endc
"""
        where = self.run("start_static", body)
        fb, tails = read_vectors(os.path.join(where, "start_static.txt"), 2 * len(TAIL_DEVICES))
        return fb, np.sum(tails[:len(TAIL_DEVICES)], axis=0), np.sum(tails[len(TAIL_DEVICES):], axis=0)

    def start_lag(self, vsgq, voff, vlow):
        """hm_ota with the start leg on its FB_LOW, OUT held at VIN - vsgq, FB stepped START_OVERDRIVE past
        the leg's threshold (Vlow below REF and the offset) and back: (time, FB, tail current)."""
        low = VREF + voff - vlow - START_OVERDRIVE
        points = [(0, VREF), (SENSE_HOLD, VREF), (SENSE_HOLD + SENSE_EDGE, low), (2 * SENSE_HOLD + SENSE_EDGE, low),
                  (2 * SENSE_HOLD + 2 * SENSE_EDGE, VREF), (3 * SENSE_HOLD + 2 * SENSE_EDGE, VREF)]
        pwl = " ".join(f"{time:.6g} {level:.6f}" for time, level in points)
        tail = " ".join(device_current("xota", device, "p") for device in TAIL_DEVICES)
        body = self.ota_fixture() + f"""vfb FB 0 pwl({pwl})
vout OUT 0 {self.vdd - vsgq:.6f}
{ota_copy('', 'FB', 'OUT', start_leg=True)}
.control
save v(fb) {tail}
tran {SENSE_TRAN_STEP:g} {points[-1][0]:.6g} 0 {SENSE_TRAN_STEP:g}
wrdata start_lag.txt v(fb) {tail}
.endc
"""
        where = self.run("start_lag", body)
        t, (fb, *tails) = distinct_times(*read_vectors(os.path.join(where, "start_lag.txt"),
                                                       1 + len(TAIL_DEVICES)))
        return t, fb, np.sum(tails, axis=0)

    def release(self, netlist_text):
        """enable_ss, hm_ota, wake_detector and bias_mirror joined as in the core (the start leg on DONE_N
        and FB_LOW), with the bench's bias and reference sources, EN tied to VIN and VIN ramped from 0
        to the supply in RELEASE_RAMP. Held off, the output and FB sit at GND and the pass device sends
        nothing on SENSE. Returns (VIN, EN_I)."""
        if not getattr(self, "wired_ota", None):
            raise MeasureError("hm_ota's wiring is not read yet")
        caps, _ = compensation_devices(netlist_text)
        cap_lines = "\n".join(f"xcc{k} GATE 0 cap_cmim w={w} l={l}" for k, (w, l) in enumerate(caps))
        body = f"""{self.leaf('bias_mirror')}
{self.leaf('enable_ss')}
.include {self.wired_ota}
{self.leaf('wake_detector')}
.include {os.path.join(self.root, 'benches', 'fixture.spice')}
vsupply VIN 0 pwl(0 0 {RELEASE_RAMP:g} {{vdd}})
xsources VIN VREF IBIAS EN VIN bench_sources
xbias VIN 0 IBIAS BIAS_EN DONE_N FB_LOW PB bias_mirror
xenable VIN 0 EN VREF REFF GATE EN_I BIAS_EN IBIAS READY_I 0 DONE_N enable_ss
xota VIN 0 REFF 0 GATE PB 0 VREF READY_I NFB FB_LOW 0 hm_ota
xwake VIN 0 0 PB NFB wake_detector
* Cc as the netlist has it, its zero side on the held output. Without it the OTA, released with FB
* at GND, drops the bare gate in nanoseconds, and the schematic's run stopped on a too small step
{cap_lines}
.control
save v(vin) v(en_i)
tran {RELEASE_STEP:g} {RELEASE_RAMP:g} 0 {RELEASE_STEP:g}
wrdata release.txt v(vin) v(en_i)
.endc
"""
        where = self.run("release", body)
        _, (vin, en_i) = read_vectors(os.path.join(where, "release.txt"), 2)
        return vin, en_i

    # -- pass_device ---------------------------------------------------------------------------
    def pass_fixture(self):
        """The pass device alone, VIN at the supply and the gate and drain on sources to sweep."""
        return f"""{self.leaf('pass_device')}
vin VIN 0 {{vdd}}
vg GATE 0 0
vd VOUT 0 {VOUT_NOMINAL}
* the sense finger's drain on VOUT: its current (about 1/1500) is counted with the pass device
xpass VIN GATE VOUT VOUT pass_device
"""

    def pass_levels(self):
        body = self.pass_fixture() + f""".control
dc vg 0 {self.vdd} 2m
wrdata pass_gate.txt i(vd)
.endc
"""
        where = self.run("pass_gate", body)
        vg, (current,) = read_vectors(os.path.join(where, "pass_gate.txt"), 1)
        return gate_levels(vg, current, self.vdd)

    def pass_table(self, vsg_light, vsg_heavy):
        """Drain current over VSG from below the 20 uA level to above the 2 mA level, and VSD from
        0.1 V to 0.35 V past the nominal dropout (the undershoot widens it)."""
        vg_low = self.vdd - (vsg_heavy + 0.1)
        vg_high = self.vdd - (vsg_light - 0.1)
        vd_low = VOUT_NOMINAL - 0.35
        vd_high = self.vdd - 0.1
        body = self.pass_fixture() + f""".control
dc vg {vg_low:.6f} {vg_high:.6f} 5m vd {vd_low:.6f} {vd_high:.6f} 25m
let vsg = {self.vdd} - v(gate)
let vsd = {self.vdd} - v(vout)
wrdata pass_table.txt vsg vsd i(vd)
.endc
"""
        where = self.run("pass_table", body)
        table = read_table(os.path.join(where, "pass_table.txt"), 6)
        return table[:, 1], table[:, 3], table[:, 5]

    def pass_caps(self, vsg_light, vsg_heavy):
        """Gate and drain capacitances at both operating points, averaged: (cgs, cgd, cds)."""
        lines = []
        for k, vsg in enumerate((vsg_light, vsg_heavy)):
            vg = self.vdd - vsg
            lines.append(f"""* point {k}: ac on the gate, then on the drain
vin{k}g VIN{k}G 0 {{vdd}}
vg{k}g GATE{k}G 0 dc {vg:.6f} ac 1
vd{k}g VOUT{k}G 0 {VOUT_NOMINAL}
xpass{k}g VIN{k}G GATE{k}G VOUT{k}G VOUT{k}G pass_device
vin{k}d VIN{k}D 0 {{vdd}}
vg{k}d GATE{k}D 0 {vg:.6f}
vd{k}d VOUT{k}D 0 dc {VOUT_NOMINAL} ac 1
xpass{k}d VIN{k}D GATE{k}D VOUT{k}D VOUT{k}D pass_device""")
        body = f"""{self.leaf('pass_device')}
{chr(10).join(lines)}
.control
ac lin 1 {F_CAP:g} {F_CAP:g}
wrdata pass_caps.txt i(vin0g) i(vd0g) i(vin0d) i(vin1g) i(vd1g) i(vin1d)
.endc
"""
        where = self.run("pass_caps", body)
        frequency, currents = read_complex(os.path.join(where, "pass_caps.txt"), 6)
        omega = 2 * math.pi * frequency[0]
        # with 1 V of ac on one terminal, a capacitance to a held terminal drives +j w C into its source
        cgs = np.mean([currents[0][0].imag, currents[3][0].imag]) / omega
        cgd = np.mean([currents[1][0].imag, currents[4][0].imag]) / omega
        cds = np.mean([currents[2][0].imag, currents[5][0].imag]) / omega
        for name, value in (("cgs", cgs), ("cgd", cgd), ("cds", cds)):
            if not value > 0:
                raise MeasureError(f"the pass device's {name} {value:g} F is not positive")
        return float(cgs), float(cgd), float(cds)

    # -- passives and enable_ss ----------------------------------------------------------------
    def passives(self, netlist_text):
        caps, (rz_w, rz_l, rz_b) = compensation_devices(netlist_text)
        cap_lines = "\n".join(f"xcc{k} CC 0 cap_cmim w={w} l={l}" for k, (w, l) in enumerate(caps))
        body = f"""{self.leaf('fb_divider')}
{self.leaf('enable_ss')}
{self.leaf('bias_mirror')}
* Cc and Rz as extracted
vcc CC 0 dc 0 ac 1
{cap_lines}
vrz RZ 0 1
xrz RZ 0 0 rppd w={rz_w} l={rz_l} b={rz_b}
* the divider at the nominal output
vdiv DIV 0 {VOUT_NOMINAL}
xdivider DIV FB 0 fb_divider
* enable_ss: EN swept (threshold), EN low with GATE held (pull-up), EN high with REFF held (soft-start).
* The power-up hold has let go in all three: each READY_I takes READY_CURRENT, more than the
* replica's own, and IBIAS comes from one bias mirror, on the gates of the hold's reference leg
* and the output clamp's detector only, its start leg off. VOUT on GND: the output clamp has nothing
* to hold
vin VIN 0 {{vdd}}
vbsupply BSUPPLY 0 {{vdd}}
ibias BSUPPLY IBIAS 1u
xbias VIN 0 IBIAS VIN 0 0 PB bias_mirror
iready1 VIN READY_I1 {READY_CURRENT:g}
iready2 VIN READY_I2 {READY_CURRENT:g}
iready3 VIN READY_I3 {READY_CURRENT:g}
ven1 EN1 0 0
xen1 VIN 0 EN1 VREF1 REFF1 GATE1 EN_I1 BIAS_EN1 IBIAS READY_I1 0 DONE_N1 enable_ss
vref1 VREF1 0 {VREF}
vgate1 GATE1 0 {{vdd - 0.2}}
ven2 EN2 0 {{vdd}}
vref2 VREF2 0 {VREF}
vreff2 REFF2 0 dc {VREF - 0.1} ac 0
xen2 VIN 0 EN2 VREF2 REFF2 GATE2 EN_I2 BIAS_EN2 IBIAS READY_I2 0 DONE_N2 enable_ss
vreff3 REFF3 0 dc {VREF} ac 1
vref3 VREF3 0 {VREF}
xen3 VIN 0 EN2 VREF3 REFF3 GATE3 EN_I3 BIAS_EN3 IBIAS READY_I3 0 DONE_N3 enable_ss
.control
op
wrdata passives_op.txt i(vrz) i(vdiv) v(fb) i(vgate1) i(vreff2)
ac lin 1 {F_CAP:g} {F_CAP:g}
wrdata passives_ac.txt i(vcc) i(vreff3)
dc ven1 0 {self.vdd} 1m
wrdata enable_sweep.txt v(en_i1)
.endc
"""
        where = self.run("passives", body)
        op = read_row(os.path.join(where, "passives_op.txt"), 10)
        i_rz, i_div, v_fb, i_gate, i_reff = op[1], op[3], op[5], op[7], op[9]
        frequency, (i_cc, i_reff3) = read_complex(os.path.join(where, "passives_ac.txt"), 2)
        omega = 2 * math.pi * frequency[0]
        cc = -i_cc[0].imag / omega
        rz = 1 / -i_rz
        total = VOUT_NOMINAL / -i_div
        rbot = total * v_fb / VOUT_NOMINAL
        rtop = total - rbot
        # the pull-up drives current out of GATE into the held source
        gpu = i_gate / 0.2
        # REFF held 0.1 V under VREF: the series resistor's current flows into the held source
        rss = 0.1 / i_reff
        # REFF driven in ac: the resistor to the (ac-grounded) VREF, and the switch and capacitor
        rsw, css = series_rc(-i_reff3[0] - 1 / rss, omega)
        en, (en_i,) = read_vectors(os.path.join(where, "enable_sweep.txt"), 1)
        share = en_i / self.vdd
        if not (share[0] < 0.1 and share[-1] > 0.9):
            raise MeasureError("the enable buffer does not switch over the EN sweep")
        k = int(np.nonzero(share >= 0.5)[0][0])
        threshold = en[k - 1] + (0.5 - share[k - 1]) * (en[k] - en[k - 1]) / (share[k] - share[k - 1])
        slope = float(np.max(np.gradient(share, en)))
        values = {"cc": cc, "rz": rz, "rtop": rtop, "rbot": rbot, "gpu": gpu, "rss": rss, "rsw": rsw,
                  "css": css, "ken": threshold / self.vdd, "wen": 1 / (2 * slope)}
        for name, value in values.items():
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"{name} = {value:g} is not positive")
        return values

    def ret_level(self):
        """ret_level alone, EN_I high. Copy 1 in retention (RET and VOUT at VOUT_RETENTION), REFF held at
        RET_SCALE of VREF: the shunt's current, Rsh. Copy 2 outside it (VOUT at VOUT_NOMINAL, RET on GND),
        REFF held at VREF, where the shunt must carry nothing, and VREF driven in ac at F_PRE: the
        precharge path's R and C in series (the capacitor's bottom plates on GND), Cx and Rpre; then its
        RET swept from GND to VOUT_NOMINAL: Vret and Wret
        (fit_ret_select)."""
        reff = RET_SCALE * VREF
        body = f"""{self.leaf('ret_level')}
vin VIN 0 {{vdd}}
ven EN_I 0 {{vdd}}
* the bias pin's 1 uA into a diode as bias_mirror's, for the join timer
ibias VIN IBIAS 1u
xmn_bias IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=4u ng=1
vout1 VOUT1 0 {post.VOUT_RETENTION}
vret1 RET1 0 {post.VOUT_RETENTION}
vref1 VREF1 0 {VREF}
vreff1 REFF1 0 {reff}
xret1 VIN 0 VOUT1 RET1 VREF1 REFF1 EN_I RET_H1 RET_HB1 IBIAS ret_level
vout2 VOUT2 0 {VOUT_NOMINAL}
vret2 RET2 0 0
vref2 VREF2 0 dc {VREF} ac 1
vreff2 REFF2 0 {VREF}
xret2 VIN 0 VOUT2 RET2 VREF2 REFF2 EN_I RET_H2 RET_HB2 IBIAS ret_level
.control
op
wrdata ret_op.txt i(vreff1) i(vreff2) v(ret_h1) v(ret_h2)
ac lin 1 {F_PRE:g} {F_PRE:g}
wrdata ret_ac.txt i(vref2)
dc vret2 0 {VOUT_NOMINAL} {RET_STEP:g}
wrdata ret_sweep.txt v(ret_h2)
.endc
"""
        where = self.run("ret_level", body)
        op = read_row(os.path.join(where, "ret_op.txt"), 8)
        i_shunt, i_off, ret_h_on, ret_h_off = -op[1], -op[3], op[5], op[7]
        if not (ret_h_on > 0.9 * self.vdd and ret_h_off < 0.1 * self.vdd):
            raise MeasureError(f"RET_H reads {ret_h_on:.3f} V in retention and {ret_h_off:.3f} V outside it")
        if not i_shunt > 0:
            raise MeasureError(f"the shunt carries {i_shunt:.3g} A in retention")
        if abs(i_off) > 0.01 * i_shunt:
            raise MeasureError(f"the shunt carries {i_off:.3g} A outside retention")
        frequency, (current,) = read_complex(os.path.join(where, "ret_ac.txt"), 1)
        rpre, cx = series_rc(-current[0], 2 * math.pi * frequency[0])
        ret, (ret_h,) = read_vectors(os.path.join(where, "ret_sweep.txt"), 1)
        vret, wret = fit_ret_select(ret, ret_h, self.vdd)
        return {"rsh": reff / i_shunt, "cx": cx, "rpre": rpre, "vret": vret, "wret": wret}

    # -- the step and the retention level, on the model and on the transistors -----------------
    def deck_text(self, deck):
        """A bench deck's title and body, $ROOT filled in."""
        path = os.path.join(self.root, deck)
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
        # the title stays first; the header follows it in run()
        title, _, body = text.partition("\n")
        return title, body.replace("$ROOT", self.root)

    def on_dut(self, body, params):
        """A bench deck's body on the transistors ($SIGNOFF_NETLIST), or with params on the model: its
        instance in place of the DUT line, and without the lines that name a net inside the DUT (the dc
        deck's nodesets), which the model does not have."""
        if params is None:
            return swap_core_include(body, f".include {self.netlist}")
        body = swap_core_include(body, "* the core's transistors are not simulated: the model stands in")
        body = body.replace(f".include {os.path.join(self.root, 'netlist/kanso_rail.spice')}",
                            "* kanso_rail is the Verilog-A model")
        instance = " ".join(f"{name}={params[name]:.8g}" for name, _, _ in PRINTED)
        body = swap_dut(body, f".model kanso_rail_va kanso_rail\n"
                              f"ndut VIN VOUT 0 EN VREF IBIAS RET kanso_rail_va {instance}")
        return "\n".join(line for line in body.splitlines() if "xdut." not in line.lower()) + "\n"

    def step_text(self):
        return self.deck_text(STEP_DECK)

    def step_model(self, params):
        title, body = self.step_text()
        where = self.run("step", self.on_dut(body, params), title=title + " (model)", subfolder="model")
        return dict(post.step(where))

    def step_transistors(self):
        title, body = self.step_text()
        where = self.run("step", self.on_dut(body, None), title=title + " (transistors)", subfolder="transistors")
        return dict(post.step(where))

    def retention_levels(self, params=None):
        """The output at the dc deck's operating point with ret = 1, at I_LIGHT and at I_HEAVY: on the
        model with params, else on the transistors."""
        title, body = self.deck_text(DC_DECK)
        source = "transistors" if params is None else "model"
        levels = []
        for name, load in (("light", I_LIGHT), ("heavy", I_HEAVY)):
            deck = swap_param(swap_param(body, "ret", 1), "iload", f"{load:g}")
            deck = swap_control(deck, f".control\nop\nwrdata ret_{name}.txt v(vout)\n.endc")
            where = self.run(f"ret_{name}", self.on_dut(deck, params), title=f"{title} (retention, {source})",
                             subfolder=source)
            levels.append(float(read_row(os.path.join(where, f"ret_{name}.txt"), 2)[1]))
        return levels


def fit_corner(bench, netlist_text):
    """Every parameter of the model at this corner, and the figures of the fits."""
    vsg_light, vsg_heavy = bench.pass_levels()
    vsgq = (vsg_light + vsg_heavy) / 2
    vsg, vsd, current = bench.pass_table(vsg_light, vsg_heavy)
    ekv, rms_pct, worst_pct = fit_ekv(vsg, vsd, current, bench.ut)
    cgs, cgd, cds = bench.pass_caps(vsg_light, vsg_heavy)
    ota_wires = bench.wire_ota(netlist_text)
    ota = bench.ota(vsgq)
    tboost, delay_on, delay_off = bench.ota_boost_time(vsgq, ota["voff"], ota["vboost"], ota["wboost"],
                                                       ota["iboost"], ota["tota"])
    iq, vbias, itail = bench.ota_supply(vsgq)
    cff = bench.ota_feed_forward(vsgq)
    ipass_static, tail_static = bench.sense_tail(vsg_heavy, vsgq)
    ksense, tail_errors = fit_sense_ratio(ipass_static, tail_static, itail)
    t, ipass, tail = bench.sense_lag(vsg_light, vsg_heavy, vsgq)
    order = np.argsort(ipass_static)
    tsense, tsense_rise, tsense_fall = fit_sense_lag(
        t, tail, np.interp(ipass, ipass_static[order], tail_static[order]), 2 * SENSE_HOLD + SENSE_EDGE)
    vready, wready = fit_release(*bench.release(netlist_text), bench.vdd)
    fb, tail_on, tail_off = bench.start_static(vsgq)
    start = fit_start(fb - VREF - ota["voff"], tail_on, tail_off)
    t, fb_t, tail = bench.start_lag(vsgq, ota["voff"], start["vlow"])
    tlow, tstart, start_mean, start_delay = fit_start_lag(
        t, fb_t - VREF - ota["voff"], tail, np.interp(fb_t, fb, tail_on), 2 * SENSE_HOLD + SENSE_EDGE, start["vlow"])
    vsrc, icg, isink, iout, cw = bench.wake(vsgq)
    wake = fit_wake(vsrc, icg, isink, iout)
    tau_rest, tau_deep, out_rest, out_deep = bench.wake_lag(vsgq, wake["v0"])
    # the pull-down at the deep point over its rest current, the model's Ipu / 2
    deep_ratio = 1 + (out_rest - out_deep) / (0.5 * ota["ipu"])
    twake, twfix = fit_wake_lag(tau_rest, tau_deep, deep_ratio)
    passive = bench.passives(netlist_text)
    ret = bench.ret_level()
    wiring = gate_wiring(netlist_text)
    params = {
        "gm": ota["gm"], "ipu": ota["ipu"], "gmu": ota["gmu"], "ipd": ota["ipd"], "voff": ota["voff"],
        "iboost": ota["iboost"], "vboost": ota["vboost"], "wboost": ota["wboost"], "tboost": tboost,
        "go": ota["go"],
        "vsgq": vsgq, "tota": ota["tota"], "cota": ota["cout"] + wiring["other"], "iq": iq,
        "rbias": vbias / 1e-6, "itail": itail, "ksense": ksense, "tsense": tsense, "vready": vready, "wready": wready,
        **start, "tlow": tlow, "tstart": tstart, "cff": cff,
        "cw": cw, **{name: wake[name] for name in ("iw", "iswc", "vwc", "isws", "vws", "gw")},
        "twake": twake, "twfix": twfix,
        **ekv,
        "cgs": cgs + wiring["vin"], "cgd": cgd + wiring["vout"], "cds": cds,
        **{name: passive[name] for name in ("rz", "rtop", "rbot", "ken", "wen", "gpu", "rss", "css", "rsw")},
        "cc": passive["cc"] + wiring["cc_zero"],
        **ret,
    }
    figures = {"vsg_light_v": vsg_light, "vsg_heavy_v": vsg_heavy, "pass_fit_rms_pct": rms_pct,
               "pass_fit_worst_pct": worst_pct, "gm_slope_us": 1e6 * ota["gm_slope"],
               "gm_fit_rms_pct": ota["gm_fit_rms_pct"], "gmu_fit_rms_pct": ota["gmu_fit_rms_pct"],
               "boost_delay_on_ns": 1e9 * delay_on, "boost_delay_off_ns": 1e9 * delay_off,
               "ipd_sat_ratio": ota["ipd_sat_ratio"],
               "ipu_sat_ratio": ota["ipu_sat_ratio"], "boost_sat_ratio": ota["boost_sat_ratio"],
               "gate_wiring_ff": 1e15 * sum(wiring.values()), "ota_wiring_ff": 1e15 * ota_wires,
               **{f"tail_err_{name}_pct": value for name, value in tail_errors.items()},
               "tsense_rise_ns": 1e9 * tsense_rise, "tsense_fall_ns": 1e9 * tsense_fall,
               "start_mean_delay_ns": 1e9 * start_mean, "start_delay_ns": 1e9 * start_delay,
               "wake_rest_v": wake["v0"], "wake_deep_lag_ns": 1e9 * tau_deep, "wake_deep_ratio": deep_ratio,
               "wake_cg_fit_rms_pct": wake["cg_rms_pct"],
               "wake_cg_fit_worst_pct": wake["cg_worst_pct"], "wake_sink_fit_rms_pct": wake["sink_rms_pct"],
               "wake_sink_fit_worst_pct": wake["sink_worst_pct"], "wake_cut_ua": 1e6 * wake["cut"],
               # the cut against the model's resting pull-down, Ipu / 2
               "wake_cut_ratio": wake["cut"] / (0.5 * ota["ipu"]),
               # against the soft-start's, as drawn: 26.4 / 8 of its rppd units, 4 of its capacitor, 2 / 8 units
               "rsh_ratio": ret["rsh"] / passive["rss"], "cx_ratio": ret["cx"] / passive["css"],
               "rpre_ratio": ret["rpre"] / passive["rss"]}
    return params, figures


def corner_bench(kind=None):
    """The bench of the corner that signoff gives through its environment, and the text of the
    netlist it simulates; kind is the Bench class to make."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value:
            raise MeasureError(f"{name} is not set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    with open(netlist) as handle:
        netlist_text = handle.read()
    return (kind or Bench)(folder, header, netlist, os.getcwd(), vdd, temp), netlist_text


def main():
    try:
        bench, netlist_text = corner_bench()
        params, figures = fit_corner(bench, netlist_text)
        model = bench.step_model(params)
        transistors = bench.step_transistors()
        undershoot = undershoot_error_pct(model["undershoot_mv"], transistors["undershoot_mv"])
        overshoot = overshoot_error_pct(model["overshoot_mv"], transistors["overshoot_mv"])
        model_ret = bench.retention_levels(params)
        transistors_ret = bench.retention_levels()
        ret_error = level_error_pct(model_ret, transistors_ret)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"undershoot_err_pct = {undershoot:.6g}")
    print(f"overshoot_err_pct = {overshoot:.6g}")
    print(f"ret_level_err_pct = {ret_error:.6g}")
    for name in ("undershoot_mv", "overshoot_mv", "release_dip_mv", "vout_v"):
        print(f"model_{name} = {model[name]:.6g}")
        print(f"tran_{name} = {transistors[name]:.6g}")
    for k, name in enumerate(("light", "heavy")):
        print(f"model_ret_{name}_v = {model_ret[k]:.6g}")
        print(f"tran_ret_{name}_v = {transistors_ret[k]:.6g}")
    for name, printed, scale in PRINTED:
        print(f"{printed} = {params[name] * scale:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
