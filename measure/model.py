"""The Verilog-A model of kanso_rail (model/kanso_rail.va) against the transistors, at one corner.

The command bench `model` runs this once per corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models,
temperature, corner, vdd) included in every deck it writes:

1. hm_ota with bias_mirror, output held: Gm, Go, the input offset, the pull-up and pull-down currents
   read with 400 mV of input (saturated, design review R19), the inner poles' time constant, the
   output capacitance and the supply current;
2. pass_device alone: its drain current over the gate and drain voltages of 20 uA and 2 mA and
   between them, fitted by the EKV law; its gate and drain capacitances at both operating points;
3. the passives: Cc and Rz as extracted ($SIGNOFF_NETLIST), the gate's wiring capacitance read from
   the same netlist, fb_divider, and enable_ss (threshold, gate pull-up, soft-start R and C);
4. the step deck (benches/step.sp) twice: on the model, and on the extracted core.

It prints `name = value` lines: undershoot_err_pct, the step figures of both runs and every fitted
parameter. Any failed simulation, read or fit exits non-zero.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import curve_fit, least_squares

from measure import post
from measure.waveforms import MeasureError, read_table

K_OVER_Q = 8.617333262e-5  # V/K

# the OTA's inputs: REF at the reference; Ipd and Ipu are read this far either side (R19 asks for
# 300 mV or more), and the pull-down's Gm is fitted over this span below the offset
VREF = 0.6
READ_INPUT = 0.4
SATURATED_INPUT = 0.3
FIT_SPAN = 0.3

# the pass device's two operating points and the grid the fit covers around them
I_LIGHT, I_HEAVY = 20e-6, 2e-3
VOUT_NOMINAL = 1.2

# frequency at which capacitances are read from an ac run
F_CAP = 1e6

# the lines of benches/step.sp that the two step runs change
STEP_DECK = "benches/step.sp"
CORE_INCLUDE = "netlist/kanso_rail_core.spice"
DUT_PREFIX = "xdut "

# parameters of model/kanso_rail.va, in order, with the unit and scale they are printed in
PRINTED = [
    ("gm", "gm_us", 1e6), ("ipu", "ipu_ua", 1e6), ("ipd", "ipd_ua", 1e6), ("voff", "voff_mv", 1e3),
    ("go", "go_ns", 1e9), ("vsgq", "vsgq_v", 1), ("tota", "tota_ns", 1e9), ("cota", "cota_ff", 1e15),
    ("iq", "iq_ua", 1e6), ("rbias", "rbias_kohm", 1e-3),
    ("is", "is_ua", 1e6), ("vt", "vt_v", 1), ("n", "n", 1), ("lambda", "lambda_per_v", 1),
    ("theta", "theta_per_v", 1), ("cgs", "cgs_pf", 1e12), ("cgd", "cgd_pf", 1e12), ("cds", "cds_pf", 1e12),
    ("cc", "cc_pf", 1e12), ("rz", "rz_kohm", 1e-3), ("rtop", "rtop_kohm", 1e-3), ("rbot", "rbot_kohm", 1e-3),
    ("ken", "ken", 1), ("wen", "wen_mv", 1e3), ("gpu", "gpu_us", 1e6), ("rss", "rss_kohm", 1e-3),
    ("css", "css_pf", 1e12), ("rsw", "rsw_kohm", 1e-3),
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


def gate_wiring(text):
    """The extracted wiring capacitors on GATE, summed by the other node: to VIN, to VOUT, across Cc
    (to cc_zero) and to the rest (taken to GND). Fails if GATE has none."""
    sums = {"vin": 0.0, "vout": 0.0, "cc_zero": 0.0, "other": 0.0}
    found = 0
    for line in _netlist_lines(text):
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        a, b = words[1].lower(), words[2].lower()
        if "gate" not in (a, b) or a == b:
            continue
        other = b if a == "gate" else a
        sums[other if other in sums else "other"] += spice_number(words[3])
        found += 1
    if not found:
        raise MeasureError("no wiring capacitor on gate in the netlist")
    return sums


# ---------------------------------------------------------------------------------------------
# fits

def ota_current(vd, gm, ipu, ipd):
    """hm_ota's output current into GATE for Vd = FB - REF - Voff (model/kanso_rail.va)."""
    vd = np.asarray(vd, dtype=float)
    return np.where(vd > 0, ipu * np.tanh(gm * vd / ipu), ipd * np.tanh(gm * vd / ipd))


def fit_ota(vd, current):
    """Offset, Ipu, Ipd and Gm from the OTA's output current over Vd = FB - REF (output held).

    Ipu and Ipd are read READ_INPUT either side of the offset; Gm is fitted to the pull-down side,
    Ipd tanh(Gm Vd / Ipd), over FIT_SPAN below the offset. Returns a dict with the saturation ratios
    (current at SATURATED_INPUT over current at READ_INPUT) too.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.ndim != 1 or vd.shape != current.shape or len(vd) < 20 or np.any(np.diff(vd) <= 0):
        raise MeasureError("the OTA sweep is not a rising sweep of 20 points or more")
    if not np.all(np.isfinite(current)):
        raise MeasureError("the OTA sweep holds a value that is not finite")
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

    ipu, ipd = at(voff + READ_INPUT), -at(voff - READ_INPUT)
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
    return {"voff": voff, "ipu": ipu, "ipd": ipd, "gm": float(gm), "gm_slope": float(slope0),
            "gm_fit_rms_pct": 100 * rms,
            "ipd_sat_ratio": -at(voff - SATURATED_INPUT) / ipd, "ipu_sat_ratio": at(voff + SATURATED_INPUT) / ipu}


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


def undershoot_error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError(f"the transistors' undershoot {transistors:g} mV is not positive")
    return 100 * abs(model - transistors) / transistors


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
    def ota_fixture(self):
        """hm_ota's leaves, its supply and the bias mirror, as the ota decks share them."""
        return f"""{self.leaf('bias_mirror')}
{self.leaf('hm_ota')}
* supply of the OTA and the bias leg; the 1 uA bias from its own source, so that i(vsupply) is theirs
vsupply VIN 0 {{vdd}}
vbsupply BSUPPLY 0 {{vdd}}
ibias BSUPPLY IBIAS 1u
ven EN_I 0 {{vdd}}
xbias VIN 0 IBIAS EN_I PB bias_mirror
vref REF 0 {VREF}
* each copy's power-up replica drains to ground, as into the release comparator's diode
"""

    def ota(self, vsgq):
        """hm_ota and bias_mirror, OUT held at VIN - vsgq: its sweep, its Go, its ac response."""
        vgq = self.vdd - vsgq
        body = self.ota_fixture() + f"""* copy 1: FB swept, OUT held at the gate's level between 20 uA and 2 mA
vfb FB 0 dc {VREF} ac 1
vout OUT 0 dc {vgq:.6f}
xota VIN 0 REF FB OUT PB REF 0 hm_ota
* copy 2: FB at REF, OUT swept (Go) and driven in ac (output capacitance)
vfb2 FB2 0 {VREF}
vout2 OUT2 0 dc {vgq:.6f} ac 1
xota2 VIN 0 REF FB2 OUT2 PB REF 0 hm_ota
.control
dc vfb {VREF - READ_INPUT - 0.1} {VREF + READ_INPUT + 0.1} 0.5m
wrdata ota_sweep.txt i(vout)
dc vout2 {vgq - 0.05:.6f} {vgq + 0.05:.6f} 1m
wrdata ota_go.txt i(vout2)
ac dec 20 1k 1g
wrdata ota_ac.txt i(vout) i(vout2)
.endc
"""
        where = self.run("ota", body)
        fb, (current,) = read_vectors(os.path.join(where, "ota_sweep.txt"), 1)
        fit = fit_ota(fb - VREF, current)
        out, (current2,) = read_vectors(os.path.join(where, "ota_go.txt"), 1)
        go = -float(np.polyfit(out, current2, 1)[0])
        if not go > 0:
            raise MeasureError(f"the OTA's output conductance {go:g} S is not positive")
        frequency, (gm_ac, y_out) = read_complex(os.path.join(where, "ota_ac.txt"), 2)
        magnitude = np.abs(gm_ac)
        low = magnitude[0]
        below = np.nonzero(magnitude < low / math.sqrt(2))[0]
        if not len(below) or below[0] == 0:
            raise MeasureError("the OTA's transconductance does not fall by 3 dB in the ac sweep")
        k = below[0]
        share = (math.log(low / math.sqrt(2)) - math.log(magnitude[k - 1])) / (math.log(magnitude[k]) - math.log(magnitude[k - 1]))
        f3 = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
        # -i(vout2) is the current into the OTA's output from the driven source
        kc = int(np.argmin(np.abs(frequency - F_CAP)))
        cout = float(-y_out[kc].imag / (2 * math.pi * frequency[kc]))
        if not cout > 0:
            raise MeasureError(f"the OTA's output capacitance {cout:g} F is not positive")
        return {**fit, "go": go, "tota": 1 / (2 * math.pi * f3), "cout": cout}

    def ota_supply(self, vsgq):
        """Supply current of one hm_ota and the bias mirror at rest (FB at REF, OUT held at VIN - vsgq),
        and the IBIAS pin's voltage."""
        body = self.ota_fixture() + f"""vfb FB 0 {VREF}
xota VIN 0 REF FB OUT PB REF 0 hm_ota
vout OUT 0 {self.vdd - vsgq:.6f}
.control
op
wrdata ota_iq.txt i(vsupply) v(ibias)
.endc
"""
        where = self.run("ota_iq", body)
        op = read_row(os.path.join(where, "ota_iq.txt"), 4)
        return -op[1], op[3]

    # -- pass_device ---------------------------------------------------------------------------
    def pass_fixture(self):
        """The pass device alone, VIN at the supply and the gate and drain on sources to sweep."""
        return f"""{self.leaf('pass_device')}
vin VIN 0 {{vdd}}
vg GATE 0 0
vd VOUT 0 {VOUT_NOMINAL}
xpass VIN GATE VOUT pass_device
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
xpass{k}g VIN{k}G GATE{k}G VOUT{k}G pass_device
vin{k}d VIN{k}D 0 {{vdd}}
vg{k}d GATE{k}D 0 {vg:.6f}
vd{k}d VOUT{k}D 0 dc {VOUT_NOMINAL} ac 1
xpass{k}d VIN{k}D GATE{k}D VOUT{k}D pass_device""")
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
* Cc and Rz as extracted
vcc CC 0 dc 0 ac 1
{cap_lines}
vrz RZ 0 1
xrz RZ 0 0 rppd w={rz_w} l={rz_l} b={rz_b}
* the divider at the nominal output
vdiv DIV 0 {VOUT_NOMINAL}
xdivider DIV FB 0 fb_divider
* enable_ss: EN swept (threshold), EN low with GATE held (pull-up), EN high with REFF held (soft-start)
vin VIN 0 {{vdd}}
* the hold released: PB at VIN turns its references off and IBIAS at ground the clamp's detector
* sink, and a stand-in for the replica's 62 nA reads ready; VOUT at ground
ven1 EN1 0 0
iready1 VIN READY1 62n
xen1 VIN 0 EN1 VREF1 REFF1 GATE1 EN_I1 BIAS_EN1 0 VIN READY1 0 enable_ss
vref1 VREF1 0 {VREF}
vgate1 GATE1 0 {{vdd - 0.2}}
ven2 EN2 0 {{vdd}}
vref2 VREF2 0 {VREF}
vreff2 REFF2 0 dc {VREF - 0.1} ac 0
iready2 VIN READY2 62n
xen2 VIN 0 EN2 VREF2 REFF2 GATE2 EN_I2 BIAS_EN2 0 VIN READY2 0 enable_ss
vreff3 REFF3 0 dc {VREF} ac 1
vref3 VREF3 0 {VREF}
iready3 VIN READY3 62n
xen3 VIN 0 EN2 VREF3 REFF3 GATE3 EN_I3 BIAS_EN3 0 VIN READY3 0 enable_ss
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
        y_branch = -i_reff3[0] - 1 / rss
        z_branch = 1 / y_branch
        rsw, css = z_branch.real, -1 / (omega * z_branch.imag)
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

    # -- the step, on the model and on the transistors -----------------------------------------
    def step_text(self):
        path = os.path.join(self.root, STEP_DECK)
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}") from None
        # the title stays first; the header follows it in run()
        title, _, body = text.partition("\n")
        return title, body.replace("$ROOT", self.root)

    def step_model(self, params):
        title, body = self.step_text()
        body = swap_core_include(body, "* the core's transistors are not simulated: the model stands in")
        body = body.replace(f".include {os.path.join(self.root, 'netlist/kanso_rail.spice')}",
                            "* kanso_rail is the Verilog-A model")
        instance = " ".join(f"{name}={params[name]:.8g}" for name, _, _ in PRINTED)
        body = swap_dut(body, f".model kanso_rail_va kanso_rail\nndut VIN VOUT 0 EN VREF IBIAS kanso_rail_va {instance}")
        where = self.run("step", body, title=title + " (model)", subfolder="model")
        return dict(post.step(where))

    def step_transistors(self):
        title, body = self.step_text()
        body = swap_core_include(body, f".include {self.netlist}")
        where = self.run("step", body, title=title + " (transistors)", subfolder="transistors")
        return dict(post.step(where))


def fit_corner(bench, netlist_text):
    """Every parameter of the model at this corner, and the figures of the fits."""
    vsg_light, vsg_heavy = bench.pass_levels()
    vsgq = (vsg_light + vsg_heavy) / 2
    vsg, vsd, current = bench.pass_table(vsg_light, vsg_heavy)
    ekv, rms_pct, worst_pct = fit_ekv(vsg, vsd, current, bench.ut)
    cgs, cgd, cds = bench.pass_caps(vsg_light, vsg_heavy)
    ota = bench.ota(vsgq)
    iq, vbias = bench.ota_supply(vsgq)
    passive = bench.passives(netlist_text)
    wiring = gate_wiring(netlist_text)
    params = {
        "gm": ota["gm"], "ipu": ota["ipu"], "ipd": ota["ipd"], "voff": ota["voff"], "go": ota["go"],
        "vsgq": vsgq, "tota": ota["tota"], "cota": ota["cout"] + wiring["other"], "iq": iq,
        "rbias": vbias / 1e-6, **ekv,
        "cgs": cgs + wiring["vin"], "cgd": cgd + wiring["vout"], "cds": cds,
        **{name: passive[name] for name in ("rz", "rtop", "rbot", "ken", "wen", "gpu", "rss", "css", "rsw")},
        "cc": passive["cc"] + wiring["cc_zero"],
    }
    figures = {"vsg_light_v": vsg_light, "vsg_heavy_v": vsg_heavy, "pass_fit_rms_pct": rms_pct,
               "pass_fit_worst_pct": worst_pct, "gm_slope_us": 1e6 * ota["gm_slope"],
               "gm_fit_rms_pct": ota["gm_fit_rms_pct"], "ipd_sat_ratio": ota["ipd_sat_ratio"],
               "ipu_sat_ratio": ota["ipu_sat_ratio"], "gate_wiring_ff": 1e15 * sum(wiring.values())}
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
        error = undershoot_error_pct(model["undershoot_mv"], transistors["undershoot_mv"])
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"undershoot_err_pct = {error:.6g}")
    for name in ("undershoot_mv", "overshoot_mv", "vout_v"):
        print(f"model_{name} = {model[name]:.6g}")
        print(f"tran_{name} = {transistors[name]:.6g}")
    print(f"overshoot_err_pct = {100 * abs(model['overshoot_mv'] - transistors['overshoot_mv']) / transistors['overshoot_mv']:.6g}")
    for name, printed, scale in PRINTED:
        print(f"{printed} = {params[name] * scale:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
