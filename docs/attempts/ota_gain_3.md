# ota_gain, attempt 3: as attempt 2, and the PMOS mirror 8 um / 8 um

Run: `signoff sim signoff/kanso_rail.toml ota --corner tt,ss_hot,ff_cold,ss_cold,ff_hot -j 1` in a copy of commit 30b4f1a with the change below to netlist/hm_ota.spice, on the schematic, 2026-12-25. Limit: at least 60 dB.

Figures printed (gain_min_db, lowest gain for OUT from 0.15 V to VIN - 0.45 V):

```
ota tt: fb_low_v=0.59948, fb_high_v=0.60018, fb_level_v=0.60008, gain_min_db=52.292, sign=1
ota ss_hot: fb_low_v=0.59956, fb_high_v=0.60019, fb_level_v=0.60008, gain_min_db=46.037, sign=1
ota ff_cold: fb_low_v=0.59945, fb_high_v=0.60018, fb_level_v=0.60007, gain_min_db=54.83, sign=1
ota ss_cold: fb_low_v=0.59966, fb_high_v=0.60026, fb_level_v=0.60014, gain_min_db=54.927, sign=1
ota ff_hot: fb_low_v=0.59939, fb_high_v=0.60013, fb_level_v=0.60002, gain_min_db=46.142, sign=1
row ota_gain, missed on the schematic: 46.0366 dB (at least 60) at ss_hot; 5 values from 46.037 to 54.927, 5 outside
```

Change:

```diff
diff --git a/netlist/hm_ota.spice b/netlist/hm_ota.spice
index f1bcdca..08356c1 100644
--- a/netlist/hm_ota.spice
+++ b/netlist/hm_ota.spice
@@ -29,32 +29,32 @@ xmn_split3 NFB NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
 
 * pull-down at OUT from NFB
 * eight units: 1 uA at rest, 2/(1 - a) uA when FB is low; L = 2 um for output resistance
-xmn_down1 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_down2 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_down3 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_down4 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_down5 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_down6 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_down7 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_down8 OUT NFB GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_down1 OUT NFB GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_down2 OUT NFB GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_down3 OUT NFB GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_down4 OUT NFB GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_down5 OUT NFB GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_down6 OUT NFB GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_down7 OUT NFB GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_down8 OUT NFB GND GND sg13_hv_nmos w=8u l=4u ng=1
 
 * REF-side sink into the PMOS diode
 * eight units, as the pull-down, so the two output currents match at rest
-xmn_up1 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_up2 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_up3 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_up4 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_up5 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_up6 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_up7 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
-xmn_up8 NUP NREF GND GND sg13_hv_nmos w=4u l=2u ng=1
+xmn_up1 NUP NREF GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_up2 NUP NREF GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_up3 NUP NREF GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_up4 NUP NREF GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_up5 NUP NREF GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_up6 NUP NREF GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_up7 NUP NREF GND GND sg13_hv_nmos w=8u l=4u ng=1
+xmn_up8 NUP NREF GND GND sg13_hv_nmos w=8u l=4u ng=1
 
 * PMOS mirror, pull-up at OUT
 * 1:1, two units each of W = 4 um L = 4 um; long for output resistance
-xmp_updiode1 NUP NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
-xmp_updiode2 NUP NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
-xmp_up1 OUT NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
-xmp_up2 OUT NUP VIN VIN sg13_hv_pmos w=4u l=4u ng=1
+xmp_updiode1 NUP NUP VIN VIN sg13_hv_pmos w=8u l=8u ng=1
+xmp_updiode2 NUP NUP VIN VIN sg13_hv_pmos w=8u l=8u ng=1
+xmp_up1 OUT NUP VIN VIN sg13_hv_pmos w=8u l=8u ng=1
+xmp_up2 OUT NUP VIN VIN sg13_hv_pmos w=8u l=8u ng=1
 
 * release boost
 * X stays at VIN until the REF side carries 1.5 times its resting current (FB about 40 mV above
```
