* ret_level: the retention select and the reference's scaling to 0.75, for 0.9 V at the output
.subckt ret_level VIN GND VOUT RET VREF REFF EN_I RET_H RET_HB IBIAS
* RET_HB, RET_H's complement, is a port so that a bench can give an operating point the state that
* RET asks for: a net inside a leaf has no name that reaches the drawn core's extraction, and the
* loop bench in retention at ss_hot, 1.5 V fell back to a transient operating point without it

* EN_I inverted: clears the select while off; minimum inverter
xmn_off OFF_R EN_I GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_off OFF_R EN_I VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* level shifter, RET (0 or VOUT) to VIN, no static current in either state
* RET high: xmn_set pulls A low and the latch sets B to VIN. RET low: xmn_clr, gated from VOUT with
* its source on RET, pulls B down to RET. Each NMOS sees at most VOUT = 0.873 V of gate drive
* (retention level, low end, ss_cold) against an hv threshold near 0.8 V there, so the latch's PMOS
* are long and weak: 1 um by 8 um, against 4 um by 0.45 um NMOS
xmn_set A RET GND GND sg13_hv_nmos w=4u l=0.45u ng=1
xmn_clr B VOUT RET GND sg13_hv_nmos w=4u l=0.45u ng=1
xmp_a A B VIN VIN sg13_hv_pmos w=1u l=8u ng=1
xmp_b B A VIN VIN sg13_hv_pmos w=1u l=8u ng=1
* cleared while off, so every enable starts at 1.2 V until RET (which the domain drives from VOUT)
* says otherwise; twice the NMOS of the minimum inverter, it overrides xmp_b at power-down
xmn_reset B OFF_R GND GND sg13_hv_nmos w=2u l=0.45u ng=1
* minimum inverters: RET_HB to the precharge switch, RET_H to the shunt, the ramp switch and the
* OTA's release boost
xmn_buf1 RET_HB B GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_buf1 RET_HB B VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xmn_buf2 RET_H RET_HB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
xmp_buf2 RET_H RET_HB VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* shunt at REFF, on in retention
* REFF = VREF x Rsh / (Rsh + Rsoft + Rsrc) = 0.45 V with Rsoft = 8 units of the soft-start's rppd
* (enable_ss) and Rsrc = 50 kOhm (the reference's source on the bench): Rsh = 3 (Rsoft + Rsrc),
* 26.4 units. The same rppd unit as the soft-start's, so the ratio holds over process and
* temperature by matching; only the source's share (Rsrc, about 9% of the series side) does not
* track. 0.28 uA from VREF in retention, none from VIN
xr_sh1 SH0 SH1 GND rppd w=0.5u l=120u b=0
xr_sh2 SH1 SH2 GND rppd w=0.5u l=120u b=0
xr_sh3 SH2 SH3 GND rppd w=0.5u l=120u b=0
xr_sh4 SH3 SH4 GND rppd w=0.5u l=120u b=0
xr_sh5 SH4 SH5 GND rppd w=0.5u l=120u b=0
xr_sh6 SH5 SH6 GND rppd w=0.5u l=120u b=0
xr_sh7 SH6 SH7 GND rppd w=0.5u l=120u b=0
xr_sh8 SH7 SH8 GND rppd w=0.5u l=120u b=0
xr_sh9 SH8 SH9 GND rppd w=0.5u l=120u b=0
xr_sh10 SH9 SH10 GND rppd w=0.5u l=120u b=0
xr_sh11 SH10 SH11 GND rppd w=0.5u l=120u b=0
xr_sh12 SH11 SH12 GND rppd w=0.5u l=120u b=0
xr_sh13 SH12 SH13 GND rppd w=0.5u l=120u b=0
xr_sh14 SH13 SH14 GND rppd w=0.5u l=120u b=0
xr_sh15 SH14 SH15 GND rppd w=0.5u l=120u b=0
xr_sh16 SH15 SH16 GND rppd w=0.5u l=120u b=0
xr_sh17 SH16 SH17 GND rppd w=0.5u l=120u b=0
xr_sh18 SH17 SH18 GND rppd w=0.5u l=120u b=0
xr_sh19 SH18 SH19 GND rppd w=0.5u l=120u b=0
xr_sh20 SH19 SH20 GND rppd w=0.5u l=120u b=0
xr_sh21 SH20 SH21 GND rppd w=0.5u l=120u b=0
xr_sh22 SH21 SH22 GND rppd w=0.5u l=120u b=0
xr_sh23 SH22 SH23 GND rppd w=0.5u l=120u b=0
xr_sh24 SH23 SH24 GND rppd w=0.5u l=120u b=0
xr_sh25 SH24 SH25 GND rppd w=0.5u l=120u b=0
xr_sh26 SH25 SH26 GND rppd w=0.5u l=120u b=0
* the 0.4 unit
xr_sh27 SH26 GND GND rppd w=0.5u l=48u b=0
* the switch at the string's top, on REFF: about 1 V of gate drive at 1.5 V in, a few kOhm against
* 1.6 MOhm. Outside retention the string then rests at GND, where an operating point's first guess
* puts it; with the switch at its ground end the string rested at REFF, and the loop bench's
* operating point in retention fell back to a transient that stopped short (ss_hot, 1.5 V, 20 uA:
* 0.885 V in place of 0.899 V)
xmn_shunt REFF RET_H SH0 GND sg13_hv_nmos w=1u l=0.45u ng=1

* ramp capacitor, joined to REFF in retention
* With the shunt alone, REFF would move with (Rsoft + Rsrc) || Rsh x 2.4 pF, about 1 us: the output
* would be asked to fall 0.3 V faster than 20 uA can discharge 300 pF (0.067 V/us), and the gate
* would run up (design review R23). Four units of the soft-start's 2.4 pF make 12 pF on REFF and a
* time constant of 4.9 us on entry, 0.061 V/us at the output at first. Bottom plates on GND
xc_ramp1 XT GND cap_cmim w=40u l=40u
xc_ramp2 XT GND cap_cmim w=40u l=40u
xc_ramp3 XT GND cap_cmim w=40u l=40u
xc_ramp4 XT GND cap_cmim w=40u l=40u
* precharge: outside retention XT sits at the VREF pin's level, which REFF settles to, through two
* soft-start units (tau 1.2 us), also while off; so XT is never discharged at an enable, and draws
* nothing from VREF while the soft-start runs. (Discharged at each enable and charged with REFF,
* its 5.8 pC pulled the VREF pin down through the reference's 50 kOhm, and the 10 us VIN ramp
* settled in 20.08 us at ss_cold, 1.5 V, 20 uA against 20)
xr_pre1 VREF PRE1 GND rppd w=0.5u l=120u b=0
xr_pre2 PRE1 PRE2 GND rppd w=0.5u l=120u b=0
* XT to its precharge outside retention: its source near 0.6 V leaves it 0.9 V of gate drive at
* 1.5 V in; 4 um keeps it a few kOhm at ss
xmn_pre PRE2 RET_HB XT GND sg13_hv_nmos w=4u l=0.45u ng=1
* XT to REFF in retention once JOIN is set, minimum switches in series: tens of kOhm against 405 kOhm
* of REFF's source
xmn_ramp XT RET_H XJ GND sg13_hv_nmos w=1u l=0.45u ng=1
xmn_join XJ JOIN REFF GND sg13_hv_nmos w=1u l=0.45u ng=1

* join timer: XT at 0.6 V may join REFF only once REFF has settled there, so JOIN sets after the
* regulator has run outside retention for about 12 us, and clears while off. With RET high from an
* enable (the domain's logic drives RET up with VOUT, and the select sets as the output passes
* about 0.6 V, REFF still on its way to 0.6 V), XT stays out and REFF takes the shunt alone, with
* no step up from XT; it joins from the next entry on
* TD held at VIN while off or in retention (minimum PMOS in parallel); outside retention a
* sixty-fourth of the bias diode (0.5 um by 32 um against its 2 x 2 um by 4 um: 16 nA, from IBIAS,
* so the start leg does not quicken it) takes it down through two minimum switches
xmp_td_off TD EN_I VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xmp_td_ret TD RET_HB VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
xmn_td_norm TD RET_HB TD1 GND sg13_hv_nmos w=1u l=0.45u ng=1
xmn_td_on TD1 EN_I TD2 GND sg13_hv_nmos w=1u l=0.45u ng=1
xmn_td_sink TD2 IBIAS GND GND sg13_hv_nmos w=0.5u l=32u ng=1
* 14 um square, about 0.3 pF: 16 nA takes it the 0.7 to 0.9 V to the NAND's threshold in about 12 us
xc_td TD GND cap_cmim w=14u l=14u
* set-reset latch of two NAND gates: JOIN = NAND(TD, JOIN_B) sets once TD has fallen; JOIN_B =
* NAND(EN_I, JOIN) clears it while off. With TD back at VIN in retention it holds. 2 um devices:
* each NAND's NMOS stack twice the minimum inverter's width, so its threshold stays near mid-supply
xmp_join_td JOIN TD VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xmp_join_b JOIN JOIN_B VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xmn_join_td JOIN TD JN GND sg13_hv_nmos w=2u l=0.45u ng=1
xmn_join_b JN JOIN_B GND GND sg13_hv_nmos w=2u l=0.45u ng=1
xmp_joinb_en JOIN_B EN_I VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xmp_joinb_q JOIN_B JOIN VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
xmn_joinb_en JOIN_B EN_I JBN GND sg13_hv_nmos w=2u l=0.45u ng=1
xmn_joinb_q JBN JOIN GND GND sg13_hv_nmos w=2u l=0.45u ng=1
.ends ret_level
