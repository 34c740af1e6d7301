* fb_divider: rhigh, FB = VOUT / 2
.subckt fb_divider VOUT FB GND

* upper half: 8 units of 75 kOhm in series
* unit: rhigh W = 1 um (mismatch falls with area), L = 51 um, 75 kOhm at typical (1.0 uA through the divider at 1.2 V)
xr_top1 VOUT T1 GND rhigh w=1u l=51u
xr_top2 T1 T2 GND rhigh w=1u l=51u
xr_top3 T2 T3 GND rhigh w=1u l=51u
xr_top4 T3 T4 GND rhigh w=1u l=51u
xr_top5 T4 T5 GND rhigh w=1u l=51u
xr_top6 T5 T6 GND rhigh w=1u l=51u
xr_top7 T6 T7 GND rhigh w=1u l=51u
xr_top8 T7 FB GND rhigh w=1u l=51u

* lower half: the same 8 units
xr_bot1 FB B1 GND rhigh w=1u l=51u
xr_bot2 B1 B2 GND rhigh w=1u l=51u
xr_bot3 B2 B3 GND rhigh w=1u l=51u
xr_bot4 B3 B4 GND rhigh w=1u l=51u
xr_bot5 B4 B5 GND rhigh w=1u l=51u
xr_bot6 B5 B6 GND rhigh w=1u l=51u
xr_bot7 B6 B7 GND rhigh w=1u l=51u
xr_bot8 B7 GND GND rhigh w=1u l=51u

* dummies at both ends of the row, shorted to GND
xr_dummy1 GND GND GND rhigh w=1u l=51u
xr_dummy2 GND GND GND rhigh w=1u l=51u

.ends fb_divider
