// kanso_rail: behavioural model of the capless LDO, continuous time only.
// The ports are those of netlist/kanso_rail.spice. Every parameter is an instance parameter, fitted
// at each corner from the blocks' own simulations by measure/model.py; the defaults are only
// placeholders of the right order.
//
// hm_ota      with Vd = FB - REFF - Voff and the tail's scale k, the net current into GATE is
//               Inet = k Ipu / 2 [tanh((Gm - Gmu) Vd / (Ipu / 2)) + tanh(Gmu Vd / (Ipu / 2))]   for Vd > 0
//                      k Ipd tanh(Gm Vd / Ipd)                                                for Vd < 0
//             continuous in value and slope at Vd = 0 (slope k Gm). Above REF the pull-down's rest
//             current, Ipu / 2, goes fast, and the PMOS mirror's pull-up rises slowly (Gmu) from Ipu / 2
//             to Ipu:
//               Iup = k Ipu / 2 [1 + tanh(Gmu Vd / (Ipu / 2))],   the pull-down Iup - Inet
//             The wake detector adds Iwake to NFB's diode, whose current the pull-down copies, but
//             the diode carries none below zero: above REF the split units (a = 1 - Ipu / Ipd of the
//             REF side) take more than the FB side gives, and Iwake must first fill that deficit.
//             With the pair's split, the diode's signed current, in pull-down units, is
//               Infb = k Ipd [s(-Vd / V1) - a s(Vd / V1)],   s(x) = 1 / (1 + e^-x)
//             (k Ipu / 2 at Vd = 0), with V1 = Ipd (1 + a) / (4 (Gm - Gmu)) so that its slope at REF
//             is the pull-down's, -k (Gm - Gmu). The wake detector moves the pull-down by what it
//             moves the diode's positive part, M(Infb + Iwake) - M(Infb), M a smooth max(x, 0) of
//             width 1% of k Ipu / 2.
//             On top comes the release boost, a copy of the tail's bias switched by a comparator that
//             lags by Tboost, and held off in retention (r below):
//               k Iboost b (1 - r),   Tboost db/dt + b = (1 + tanh((Vd - Vboost) / Wboost)) / 2
//             so it switches on once FB is Vboost above REF and stays on a while after FB falls back.
//             OUT rises when FB rises above REF (design review R1). The OTA's own current, the sum,
//             reaches GATE through a first-order lag (the inner poles, Tota, read at rest):
//               Tota dx/dt + x = Inet + k Iboost b (1 - r)
//             and the wake detector's share through a lag of its own: NFB's pole, which quickens as the
//             lagged pull-down's current Iup - x + y grows past its rest, and the mirror's, which does not:
//               Tw dy/dt + y = M(Infb + Iwake) - M(Infb),
//               Tw = Twfix + (Twake - Twfix) (k Ipu / 2) / max(Iup - x + y, k Ipu / 2)
//             x - y goes into the output conductance Go and the gate node's capacitance. The supply
//             current is k Iq (the wake detector's rest current in it), and the sense leg draws Ipass / N.
//             The tail, I0 at rest, is 8 times the PB diode's current: the PB leg, the start leg
//             (kstart PB legs) while FB_LOW is high, and 1/N of the pass current (the load boost):
//               k = 1 + s + kstart l
//             The sense copy reaches PB through two equal first-order lags (the sense diode's node,
//             then PB), of mean delay Tsense, which start slowly as the transistors do:
//               Tsense / 2 ds1/dt + s1 = Ipass / (N I0),   Tsense / 2 ds/dt + s = s1
//             FB_LOW slews at its PB copy's current, its share c towards the comparator's
//             (1 + tanh((-Vd - Vlow) / Wlow)) / 2 in Tlow / k (rounded within 0.05 of its end); the
//             start switch turns on as c passes a half, and PB follows through a lag of Tstart:
//               Tlow dc/dt = k tanh(((1 + tanh((-Vd - Vlow) / Wlow)) / 2 - c) / 0.05)
//               Tstart dl/dt + l = (1 + tanh((c - 1/2) / 0.05)) / 2
//             1/N = 0 is the circuit without a sense PMOS. The start leg is FB_LOW's alone: DONE_N's
//             (from the enable until the pass device conducts) is not modelled.
//             The supply-ramp feed-forward, a capacitor from VIN into a diode whose copies the PMOS
//             mirror passes to the gate, adds to the OTA's current, before its lag, Cff times VIN's
//             slope while VIN rises and nothing while it falls (M as below, of width 1% of Ipu / 2):
//               Iff = M(Cff dVIN/dt) - M(0)
//             The diode's slow discharge after a ramp is not modelled.
// wake_detector
//             SRC, u above its rest point at k = 1, rides on VOUT through Cw. The common gate from the
//             bias stack and the diode-connected sink, both EKV devices of F as below, carry
//               Icg = Iswc F(F^-1(k Iw / Iswc) - (u - uk) / Vwc),   Isink = Isws F(F^-1(Iw / Isws) + u / Vws)
//             where uk = Vws [F^-1(k Iw / Isws) - F^-1(Iw / Isws)] is the rest point at k, so both carry
//             k Iw there (the bias leg is a PB copy). Cw d(u - VOUT)/dt = Icg - Isink: a fast fall of
//             VOUT pulls SRC down and Icg grows as the exponential of the coupled sag, until it carries
//             Cw times the slope (the capacitor's limit); the sink and Icg pull SRC back. The PMOS mirror's
//             copies less the cancel's k Iw each, through the pull-down's eight units:
//               Iwake = Gw (Icg - k Iw)
// pass_device EKV drain current of VSG and VSD, bulk on VIN:
//               Id = Is [F(Vp / Ut) - F((Vp - VSD) / Ut)] (1 + lambda VSD) / (1 + theta Vov)
//               F(x) = ln^2(1 + e^(x / 2)),  Vp = (VSG - Vt) / n,  Vov = 2 n Ut ln(1 + e^((VSG - Vt) / (2 n Ut)))
//             and F^-1(y) = 2 ln(e^sqrt(y) - 1)
//             with its gate capacitances to VIN and VOUT and its drain capacitance.
// Cc, Rz      Miller capacitor from GATE to CC_ZERO and its zero resistor from CC_ZERO to VOUT.
// fb_divider  Rtop from VOUT to FB, Rbot from FB to GND.
// enable_ss   en = ready (1 + tanh((V(EN) - ken V(VIN)) / Wen)) / 2: smooth in EN. Off, the gate is pulled
//             to VIN through Gpu and the soft-start capacitor is shorted and floats; on, REFF is a
//             first-order lag of VREF through Rss and Css (a switch of Rsw in series).
//             The power-up hold keeps it off until VIN passes V_ready:
//               ready = (1 + tanh((V(VIN) - V_ready) / W_ready)) / 2,   or 1 for V_ready = 0 (no hold)
// ret_level   the retention share, from RET (0 or VOUT, from the domain; no hysteresis), cleared while off
//             as the level shifter's latch is:
//               r = en (1 + tanh((V(RET) - Vret) / Wret)) / 2
//             The shunt pulls REFF down, so that in retention REFF = V(VREF) Rsh / (Rsh + Rss) (the
//             reference's source, on the bench, lowers V(VREF) by its share):
//               I(REFF -> GND) = r V(REFF) / Rsh
//             The ramp capacitor Cx, from its top plate XT to GND, is precharged from VREF outside
//             retention and joins REFF in it (the circuit's join timer, which keeps Cx out after an
//             enable with RET high, is not modelled):
//               I(VREF -> XT) = (1 - r) V(VREF, XT) / Rpre,   I(XT -> REFF) = r V(XT, REFF) / Rsw
// bias        IBIAS: the bias mirror's diode as a resistor to GND.

`include "constants.vams"
`include "disciplines.vams"

module kanso_rail(VIN, VOUT, GND, EN, VREF, IBIAS, RET);
    inout VIN, VOUT, GND, EN, VREF, IBIAS, RET;
    electrical VIN, VOUT, GND, EN, VREF, IBIAS, RET;
    // inner nodes: the gate, the zero resistor's top, the feedback, the filtered reference, the
    // soft-start capacitor's bottom plate, the OTA's lagged output current (1 V = 1 A), the share
    // of the release boost that is on (1 V = all of it), the tail's growth by the sense copy (1 V = I0)
    // after the first of its two lags and after both, FB_LOW's share of its swing (1 V = all of it),
    // the start leg's share that is on (1 V = all of it) and the wake detector's SRC (above its rest
    // point), and its share of the pull-down, lagged (1 V = 1 A); the ramp capacitor's top plate; the
    // feed-forward's Cff dVIN/dt (1 V = 1 A)
    electrical GATE, CC_ZERO, FB, REFF, BOTTOM, IOTA, BOOST, SHARE_IN, SHARE, LOW_IN, LOW, WAKE, IWAKE, XT, FF;

    // hm_ota
    (* type = "instance" *) parameter real gm = 80e-6 from (0:inf);       // S, transconductance at Vd = 0
    (* type = "instance" *) parameter real ipu = 2e-6 from (0:inf);       // A, mirror's pull-up current, saturated
    (* type = "instance" *) parameter real gmu = 20e-6 from (0:gm);       // S, the mirror's own share of Gm
    (* type = "instance" *) parameter real ipd = 8e-6 from (0:inf);       // A, pull-down current, saturated
    (* type = "instance" *) parameter real voff = 0 from (-0.1:0.1);      // V, input offset at the rest gate level
    (* type = "instance" *) parameter real iboost = 6e-6 from [0:inf);    // A, release boost, saturated
    (* type = "instance" *) parameter real vboost = 0.05 from (0:inf);    // V, Vd at which half the boost flows
    (* type = "instance" *) parameter real wboost = 2e-3 from (0:inf);    // V, width of the boost's transition
    (* type = "instance" *) parameter real tboost = 300e-9 from (0:inf);  // s, time constant of the boost's switching
    (* type = "instance" *) parameter real go = 1e-8 from [0:inf);        // S, output conductance
    (* type = "instance" *) parameter real vsgq = 0.7 from [0:inf);       // V, VIN - GATE at which Go and Voff are read
    (* type = "instance" *) parameter real tota = 10e-9 from (0:inf);     // s, time constant of the OTA's inner poles
    (* type = "instance" *) parameter real cota = 0.1e-12 from [0:inf);   // F, OTA output and gate wiring to GND
    (* type = "instance" *) parameter real iq = 3e-6 from [0:inf);        // A, OTA and bias supply current
    (* type = "instance" *) parameter real rbias = 0.7e6 from (0:inf);    // Ohm, IBIAS pin voltage over its current
    (* type = "instance" *) parameter real itail = 1e-6 from (0:inf);     // A, tail current I0 at rest
    (* type = "instance" *) parameter real ksense = 0 from [0:1);         // 1, sense ratio 1/N into the tail; 0 = none
    (* type = "instance" *) parameter real tsense = 500e-9 from (0:inf);  // s, mean delay of the tail's two lags
    (* type = "instance" *) parameter real kstart = 1 from [0:inf);       // 1, start leg over the PB leg; 0 = none
    (* type = "instance" *) parameter real vlow = 0.04 from (0:inf);      // V, -Vd at which half the start leg is on
    (* type = "instance" *) parameter real wlow = 1e-3 from (0:inf);      // V, width of the FB_LOW transition
    (* type = "instance" *) parameter real tlow = 500e-9 from (0:inf);    // s, FB_LOW's slew over its swing at k = 1
    (* type = "instance" *) parameter real tstart = 500e-9 from (0:inf);  // s, time constant of PB's following the leg
    (* type = "instance" *) parameter real cff = 0 from [0:inf);          // F, feed-forward's pull-up per V/s of VIN; 0 = none

    // wake_detector
    (* type = "instance" *) parameter real cw = 2e-12 from [0:inf);       // F, coupling capacitor, VOUT to SRC
    (* type = "instance" *) parameter real iw = 31e-9 from (0:inf);       // A, rest current at k = 1
    (* type = "instance" *) parameter real iswc = 60e-9 from (0:inf);     // A, common gate's specific current
    (* type = "instance" *) parameter real vwc = 0.025 from (0:inf);      // V, common gate's slope in its source
    (* type = "instance" *) parameter real isws = 60e-9 from (0:inf);     // A, sink's specific current
    (* type = "instance" *) parameter real vws = 0.03 from (0:inf);       // V, sink's slope in its gate and drain
    (* type = "instance" *) parameter real gw = 0 from [0:inf);           // 1, pull-down per A of Icg - k Iw; 0 = none
    (* type = "instance" *) parameter real twake = 100e-9 from (0:inf);   // s, lag of its share at rest
    (* type = "instance" *) parameter real twfix = 50e-9 from [0:twake];  // s, the part of it that does not quicken

    // pass_device
    (* type = "instance" *) parameter real is = 1e-3 from (0:inf);        // A, specific current 2 n beta Ut^2
    (* type = "instance" *) parameter real vt = 0.5 from (0:inf);         // V, threshold magnitude
    (* type = "instance" *) parameter real n = 1.3 from (0:inf);          // 1, slope factor
    (* type = "instance" *) parameter real lambda = 0.1 from [0:inf);     // 1/V, channel-length modulation
    (* type = "instance" *) parameter real theta = 0.1 from [0:inf);      // 1/V, mobility reduction
    (* type = "instance" *) parameter real cgs = 1e-12 from [0:inf);      // F, gate to VIN
    (* type = "instance" *) parameter real cgd = 0.5e-12 from [0:inf);    // F, gate to VOUT
    (* type = "instance" *) parameter real cds = 1e-12 from [0:inf);      // F, VOUT to VIN

    // compensation and divider
    (* type = "instance" *) parameter real cc = 26e-12 from (0:inf);      // F, Miller capacitor
    (* type = "instance" *) parameter real rz = 9.8e3 from (0:inf);       // Ohm, zero resistor
    (* type = "instance" *) parameter real rtop = 600e3 from (0:inf);     // Ohm, divider VOUT to FB
    (* type = "instance" *) parameter real rbot = 600e3 from (0:inf);     // Ohm, divider FB to GND

    // enable_ss
    (* type = "instance" *) parameter real ken = 0.5 from (0:1);          // 1, EN threshold as a share of VIN
    (* type = "instance" *) parameter real wen = 0.05 from (0:inf);       // V, width of the EN transition
    (* type = "instance" *) parameter real gpu = 1e-5 from (0:inf);       // S, gate pull-up when off
    (* type = "instance" *) parameter real rss = 490e3 from (0:inf);      // Ohm, soft-start series resistor
    (* type = "instance" *) parameter real css = 4e-12 from (0:inf);      // F, soft-start capacitor
    (* type = "instance" *) parameter real rsw = 5e3 from (0:inf);        // Ohm, soft-start switches, each when closed
    (* type = "instance" *) parameter real vready = 0 from [0:inf);       // V, VIN at which the hold lets go; 0 = no hold
    (* type = "instance" *) parameter real wready = 0.01 from (0:inf);    // V, width of the hold's transition

    // ret_level
    (* type = "instance" *) parameter real vret = 0.6 from (0:inf);       // V, RET at which half the share is on
    (* type = "instance" *) parameter real wret = 0.01 from (0:inf);      // V, width of the share's transition
    (* type = "instance" *) parameter real rsh = 1.6e6 from (0:inf);      // Ohm, shunt from REFF to GND in retention
    (* type = "instance" *) parameter real cx = 9.6e-12 from (0:inf);     // F, ramp capacitor
    (* type = "instance" *) parameter real rpre = 120e3 from (0:inf);     // Ohm, precharge from VREF to the ramp capacitor

    real en, ready, ret, vd, k, iota, iup, idown, infb, asplit, v1, iwake, wclip, icg, isink, uk, inet, ipull_up,
        ipull_down, ut, vsg, vsd, vp, vov, id, x;

    analog function real ln2exp;  // F(x) = ln^2(1 + e^(x / 2)), without overflow
        input x;
        real x, l;
        begin
            if (x > 60)
                l = x / 2;
            else
                l = ln(1 + exp(x / 2));
            ln2exp = l * l;
        end
    endfunction

    analog function real smax;  // a smooth max(x, 0) of width w
        input x, w;
        real x, w;
        begin
            smax = 0.5 * (x + sqrt(x * x + w * w));
        end
    endfunction

    analog function real ln2inv;  // F^-1(y) = 2 ln(e^sqrt(y) - 1), y > 0
        input y;
        real y;
        begin
            ln2inv = 2 * ln(exp(sqrt(y)) - 1);
        end
    endfunction

    analog begin
        ut = $vt;
        if (vready > 0)
            ready = 0.5 * (1 + tanh((V(VIN, GND) - vready) / wready));
        else
            ready = 1;
        en = ready * 0.5 * (1 + tanh((V(EN, GND) - ken * V(VIN, GND)) / wen));
        ret = en * 0.5 * (1 + tanh((V(RET, GND) - vret) / wret));

        // pass_device, bulk on VIN
        vsg = V(VIN, GATE);
        vsd = V(VIN, VOUT);
        vp = (vsg - vt) / n;
        x = (vsg - vt) / (2 * n * ut);
        if (x > 60)
            vov = vsg - vt;
        else
            vov = 2 * n * ut * ln(1 + exp(x));
        id = is * (ln2exp(vp / ut) - ln2exp((vp - vsd) / ut)) * (1 + lambda * abs(vsd)) / (1 + theta * vov);
        I(VIN, VOUT) <+ id;
        I(GATE, VIN) <+ cgs * ddt(V(GATE, VIN));
        I(GATE, VOUT) <+ cgd * ddt(V(GATE, VOUT));
        I(VOUT, VIN) <+ cds * ddt(V(VOUT, VIN));

        // hm_ota: the tail follows the sense copy of the pass current and the start leg
        vd = V(FB, GND) - V(REFF, GND) - voff;
        // the tail's growth by the sense copy over I0, through the sense node's lag and PB's
        I(SHARE_IN, GND) <+ V(SHARE_IN, GND) - ksense * max(id, 0) / itail;
        I(SHARE_IN, GND) <+ 0.5 * tsense * ddt(V(SHARE_IN, GND));
        I(SHARE, GND) <+ V(SHARE, GND) - V(SHARE_IN, GND);
        I(SHARE, GND) <+ 0.5 * tsense * ddt(V(SHARE, GND));
        // the start leg: FB_LOW slews at its PB copy's current towards the comparator's state, high once
        // FB is Vlow below REF; the switch turns on at half its swing, and PB follows
        k = 1 + max(V(SHARE, GND), 0) + kstart * max(V(LOW, GND), 0);
        I(LOW_IN, GND) <+ -k * tanh((0.5 * (1 + tanh((-vd - vlow) / wlow)) - V(LOW_IN, GND)) / 0.05);
        I(LOW_IN, GND) <+ tlow * ddt(V(LOW_IN, GND));
        I(LOW, GND) <+ V(LOW, GND) - 0.5 * (1 + tanh((V(LOW_IN, GND) - 0.5) / 0.05));
        I(LOW, GND) <+ tstart * ddt(V(LOW, GND));
        if (vd > 0)
            iota = k * 0.5 * ipu * (tanh((gm - gmu) * vd / (0.5 * ipu)) + tanh(gmu * vd / (0.5 * ipu)));
        else
            iota = k * ipd * tanh(gm * vd / ipd);
        // the release boost's share that is on, lagged by its comparator
        I(BOOST, GND) <+ V(BOOST, GND) - 0.5 * (1 + tanh((vd - vboost) / wboost));
        I(BOOST, GND) <+ tboost * ddt(V(BOOST, GND));
        iota = iota + k * iboost * V(BOOST, GND) * (1 - ret);
        // the supply-ramp feed-forward, while VIN rises
        I(FF, GND) <+ V(FF, GND) - cff * ddt(V(VIN, GND));
        iota = iota + smax(V(FF, GND), 0.005 * ipu) - 0.0025 * ipu;
        // the inner poles as one lag: V(IOTA) in volts equals the output current in amperes
        I(IOTA, GND) <+ V(IOTA, GND) - iota;
        I(IOTA, GND) <+ tota * ddt(V(IOTA, GND));

        // wake_detector: SRC on VOUT through Cw; the common gate and the sink at SRC
        uk = vws * (ln2inv(k * iw / isws) - ln2inv(iw / isws));
        icg = iswc * ln2exp(ln2inv(k * iw / iswc) - (V(WAKE, GND) - uk) / vwc);
        isink = isws * ln2exp(ln2inv(iw / isws) + V(WAKE, GND) / vws);
        I(VOUT, WAKE) <+ cw * ddt(V(VOUT, WAKE));
        I(WAKE, GND) <+ isink - icg;
        // its mirror's copies into NFB less the cancel, what they move of NFB's diode current, whose
        // signed value the FB side and the split units set
        iup = k * 0.5 * ipu * (1 + tanh(gmu * vd / (0.5 * ipu)));
        asplit = max(1 - ipu / ipd, 0);
        v1 = ipd * (1 + asplit) / (4 * (gm - gmu));
        infb = k * ipd * (1 / (1 + exp(vd / v1)) - asplit / (1 + exp(-vd / v1)));
        wclip = 0.01 * k * 0.5 * ipu;
        iwake = smax(infb + gw * (icg - k * iw), wclip) - smax(infb, wclip);
        // through NFB's pole, quicker as the pull-down's lagged current grows, and the mirror's
        idown = smax(iup - V(IOTA, GND) + V(IWAKE, GND), wclip);
        I(IWAKE, GND) <+ V(IWAKE, GND) - iwake;
        I(IWAKE, GND) <+ (twfix + (twake - twfix) * k * 0.5 * ipu / max(idown, k * 0.5 * ipu)) * ddt(V(IWAKE, GND));
        inet = V(IOTA, GND) - V(IWAKE, GND);

        // the pull-up from VIN, the pull-down to GND; each fades within a few Ut of its rail
        ipull_up = en * max(inet, 0) * (1 - exp(-max(V(VIN, GATE), 0) / (4 * ut)));
        ipull_down = en * max(-inet, 0) * (1 - exp(-max(V(GATE, GND), 0) / (4 * ut)));
        I(VIN, GATE) <+ ipull_up;
        I(GATE, GND) <+ ipull_down;
        I(GATE, VIN) <+ en * go * (V(GATE, VIN) + vsgq);
        I(GATE, GND) <+ cota * ddt(V(GATE, GND));
        I(VIN, GND) <+ en * (k * iq + ksense * max(id, 0));
        I(IBIAS, GND) <+ V(IBIAS, GND) / rbias;

        // Cc, Rz and the divider
        I(GATE, CC_ZERO) <+ cc * ddt(V(GATE, CC_ZERO));
        I(CC_ZERO, VOUT) <+ V(CC_ZERO, VOUT) / rz;
        I(VOUT, FB) <+ V(VOUT, FB) / rtop;
        I(FB, GND) <+ V(FB, GND) / rbot;

        // enable_ss: gate pull-up when off; soft-start capacitor on its bottom switch when on,
        // shorted when off
        I(VIN, GATE) <+ (1 - en) * gpu * V(VIN, GATE);
        I(VREF, REFF) <+ V(VREF, REFF) / rss;
        I(REFF, BOTTOM) <+ css * ddt(V(REFF, BOTTOM));
        I(BOTTOM, GND) <+ en * V(BOTTOM, GND) / rsw;
        I(REFF, BOTTOM) <+ (1 - en) * V(REFF, BOTTOM) / rsw;

        // ret_level: the shunt at REFF in retention; the ramp capacitor to GND, precharged from VREF
        // outside retention and switched onto REFF in it (the join timer is not modelled)
        I(REFF, GND) <+ ret * V(REFF, GND) / rsh;
        I(XT, GND) <+ cx * ddt(V(XT, GND));
        I(VREF, XT) <+ (1 - ret) * V(VREF, XT) / rpre;
        I(XT, REFF) <+ ret * V(XT, REFF) / rsw;
    end
endmodule
