// kanso_rail: behavioural model of the capless LDO, continuous time only.
// The ports are those of netlist/kanso_rail.spice. Every parameter is an instance parameter, fitted
// at each corner from the blocks' own simulations by measure/model.py; the defaults are only
// placeholders of the right order.
//
// hm_ota      with Vd = FB - REFF - Voff and the tail's scale k, the current into GATE is
//               k Ipu / 2 [tanh((Gm - Gmu) Vd / (Ipu / 2)) + tanh(Gmu Vd / (Ipu / 2))]   for Vd > 0
//               k Ipd tanh(Gm Vd / Ipd)                                                for Vd < 0
//             continuous in value and slope at Vd = 0 (slope k Gm). Above REF the pull-down's rest
//             current, Ipu / 2, goes fast, and the PMOS mirror's pull-up rises slowly (Gmu) from Ipu / 2
//             to Ipu. On top comes the release boost, a copy of the tail's bias switched by a
//             comparator that lags by Tboost:
//               k Iboost b,   Tboost db/dt + b = (1 + tanh((Vd - Vboost) / Wboost)) / 2
//             so it switches on once FB is Vboost above REF and stays on a while after FB falls back.
//             OUT rises when FB rises above REF (design review R1). The sum reaches GATE through a
//             first-order lag (the OTA's inner poles), into the output conductance Go and the gate
//             node's capacitance. Its supply current is k Iq, and the sense leg draws Ipass / N.
//             The load boost: the tail, I0 at rest, grows by 1/N of the pass current, through the
//             bias node's lag Tsense:
//               k = 1 + s,   Tsense ds/dt + s = Ipass / (N I0)
//             1/N = 0 is the circuit without a sense PMOS (k = 1).
// pass_device EKV drain current of VSG and VSD, bulk on VIN:
//               Id = Is [F(Vp / Ut) - F((Vp - VSD) / Ut)] (1 + lambda VSD) / (1 + theta Vov)
//               F(x) = ln^2(1 + e^(x / 2)),  Vp = (VSG - Vt) / n,  Vov = 2 n Ut ln(1 + e^((VSG - Vt) / (2 n Ut)))
//             with its gate capacitances to VIN and VOUT and its drain capacitance.
// Cc, Rz      Miller capacitor from GATE to CC_ZERO and its zero resistor from CC_ZERO to VOUT.
// fb_divider  Rtop from VOUT to FB, Rbot from FB to GND.
// enable_ss   en = ready (1 + tanh((V(EN) - ken V(VIN)) / Wen)) / 2: smooth in EN. Off, the gate is pulled
//             to VIN through Gpu and the soft-start capacitor is shorted and floats; on, REFF is a
//             first-order lag of VREF through Rss and Css (a switch of Rsw in series).
//             The power-up hold keeps it off until VIN passes V_ready:
//               ready = (1 + tanh((V(VIN) - V_ready) / W_ready)) / 2,   or 1 for V_ready = 0 (no hold)
// bias        IBIAS: the bias mirror's diode as a resistor to GND.

`include "constants.vams"
`include "disciplines.vams"

module kanso_rail(VIN, VOUT, GND, EN, VREF, IBIAS);
    inout VIN, VOUT, GND, EN, VREF, IBIAS;
    electrical VIN, VOUT, GND, EN, VREF, IBIAS;
    // inner nodes: the gate, the zero resistor's top, the feedback, the filtered reference, the
    // soft-start capacitor's bottom plate, the OTA's lagged output current (1 V = 1 A), the share
    // of the release boost that is on (1 V = all of it) and the tail's growth (1 V = I0)
    electrical GATE, CC_ZERO, FB, REFF, BOTTOM, IOTA, BOOST, SHARE;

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
    (* type = "instance" *) parameter real tsense = 500e-9 from (0:inf);  // s, time constant of the tail's following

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

    real en, ready, vd, k, iota, ipull_up, ipull_down, ut, vsg, vsd, vp, vov, id, x;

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

    analog begin
        ut = $vt;
        if (vready > 0)
            ready = 0.5 * (1 + tanh((V(VIN, GND) - vready) / wready));
        else
            ready = 1;
        en = ready * 0.5 * (1 + tanh((V(EN, GND) - ken * V(VIN, GND)) / wen));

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

        // hm_ota: the tail follows the sense copy of the pass current
        // the tail's growth over I0, lagged by the bias node
        I(SHARE, GND) <+ V(SHARE, GND) - ksense * max(id, 0) / itail;
        I(SHARE, GND) <+ tsense * ddt(V(SHARE, GND));
        k = 1 + max(V(SHARE, GND), 0);
        vd = V(FB, GND) - V(REFF, GND) - voff;
        if (vd > 0)
            iota = k * 0.5 * ipu * (tanh((gm - gmu) * vd / (0.5 * ipu)) + tanh(gmu * vd / (0.5 * ipu)));
        else
            iota = k * ipd * tanh(gm * vd / ipd);
        // the release boost's share that is on, lagged by its comparator
        I(BOOST, GND) <+ V(BOOST, GND) - 0.5 * (1 + tanh((vd - vboost) / wboost));
        I(BOOST, GND) <+ tboost * ddt(V(BOOST, GND));
        iota = iota + k * iboost * V(BOOST, GND);
        // the inner poles as one lag: V(IOTA) in volts equals the output current in amperes
        I(IOTA, GND) <+ V(IOTA, GND) - iota;
        I(IOTA, GND) <+ tota * ddt(V(IOTA, GND));
        // the pull-up from VIN, the pull-down to GND; each fades within a few Ut of its rail
        ipull_up = en * max(V(IOTA, GND), 0) * (1 - exp(-max(V(VIN, GATE), 0) / (4 * ut)));
        ipull_down = en * max(-V(IOTA, GND), 0) * (1 - exp(-max(V(GATE, GND), 0) / (4 * ut)));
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
    end
endmodule
