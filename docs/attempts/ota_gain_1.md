# ota_gain, attempt 1: split a = 0.875 at the same resting currents

Run: `signoff sim signoff/kanso_rail.toml ota --corner tt,ss_hot,ff_cold,ss_cold,ff_hot -j 1` in a copy of commit 30b4f1a with the change below to netlist/hm_ota.spice, on the schematic, 2026-12-25. Limit: at least 60 dB.

Figures printed (gain_min_db, lowest gain for OUT from 0.15 V to VIN - 0.45 V):

```
ota tt: fb_low_v=0.59956, fb_high_v=0.60016, fb_level_v=0.60006, gain_min_db=56.865, sign=1
ota ss_hot: fb_low_v=0.59965, fb_high_v=0.60016, fb_level_v=0.60005, gain_min_db=51.861, sign=1
ota ff_cold: fb_low_v=0.59954, fb_high_v=0.60015, fb_level_v=0.60005, gain_min_db=58.903, sign=1
ota ss_cold: fb_low_v=0.59973, fb_high_v=0.60021, fb_level_v=0.6001, gain_min_db=59.084, sign=1
ota ff_hot: fb_low_v=0.59949, fb_high_v=0.60011, fb_level_v=0.60001, gain_min_db=51.904, sign=1
row ota_gain, missed on the schematic: 51.8612 dB (at least 60) at ss_hot; 5 values from 51.861 to 59.084, 5 outside
```

Change:

```diff
diff --git a/netlist/hm_ota.spice b/netlist/hm_ota.spice
index f1bcdca..1a0eed7 100644
--- a/netlist/hm_ota.spice
+++ b/netlist/hm_ota.spice
@@ -19,6 +19,10 @@ xmn_ref1 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_ref2 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_ref3 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_ref4 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_ref5 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_ref6 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_ref7 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_ref8 NREF NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 
 * FB-side load, split
 * the same four units: one diode sets NFB, three (a = 0.75) are gated from NREF
@@ -26,6 +30,10 @@ xmn_diode1 NFB NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_split1 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_split2 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_split3 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_split4 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_split5 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_split6 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_split7 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 
 * pull-down at OUT from NFB
 * eight units: 1 uA at rest, 2/(1 - a) uA when FB is low; L = 2 um for output resistance
@@ -37,6 +45,14 @@ xmn_down5 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_down6 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_down7 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_down8 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_down9 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_down10 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_down11 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_down12 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_down13 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_down14 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_down15 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_down16 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
 
 * REF-side sink into the PMOS diode
 * eight units, as the pull-down, so the two output currents match at rest
@@ -48,6 +64,14 @@ xmn_up5 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_up6 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_up7 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 xmn_up8 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_up9 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_up10 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_up11 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_up12 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_up13 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_up14 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_up15 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_up16 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 
 * PMOS mirror, pull-up at OUT
 * 1:1, two units each of W = 4 um L = 4 um; long for output resistance
```
