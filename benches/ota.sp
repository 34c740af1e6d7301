hm_ota open-loop dc bench
* the leaf netlists: the regulator configuration lists only the drawn core
.include $ROOT/netlist/bias_mirror.spice
.include $ROOT/netlist/hm_ota.spice

* supply, 0.5 Ohm
vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VIN 0.5

* bias: 1 uA from VIN into the pin
ibias VIN IBIAS 1u
rbias VIN IBIAS 20meg
cbias VIN IBIAS 0.2p
ven EN_I 0 {vdd}
* START on ground: the start leg off, the rest point
xbias VIN 0 IBIAS EN_I 0 0 PB bias_mirror

vref REF 0 0.6

* open loop, FB swept
vfb FB 0 0.6
* SENSE on ground: no pass device here, so the OTA sits at its rest point (no load boost); the
* power-up replica's drain to ground, as into the release comparator's diode
xota VIN 0 REF FB OUT PB 0 REF 0 NFB FB_LOW 0 hm_ota
* gate load, about 17 pF to VIN
xcgate1 OUT VIN cap_cmim w=53u l=53u
xcgate2 OUT VIN cap_cmim w=53u l=53u
xcgate3 OUT VIN cap_cmim w=53u l=53u
xcgate4 OUT VIN cap_cmim w=53u l=53u

* output held at VIN - 0.7 V
vfbheld FBHELD 0 0.6
vsense VIN VINHELD 0
vhold OUTHELD VIN -0.7
xheld VINHELD 0 REF FBHELD OUTHELD PB 0 REF 0 NFBHELD FB_LOWHELD 0 hm_ota

.control
save v(vin) v(fb) v(out) v(xheld.tail) vhold#branch vsense#branch

* coarse sweep: where OUT crosses the window
dc vfb 0.5 0.7 0.1m
let top = v(vin)[0] - 0.45
let bottom = 0.15
if vecmax(v(out)) le top
  echo "error: OUT never reaches VIN - 0.45 V"
  quit 1
end
if vecmin(v(out)) ge bottom
  echo "error: OUT never reaches 0.15 V"
  quit 1
end
let fb_low_v = -1
let fb_high_v = -1
if v(out)[length(v(out)) - 1] gt v(out)[0]
  meas dc fb_low_v find v(fb) when v(out)=$&bottom cross=1
  meas dc fb_high_v find v(fb) when v(out)=$&top cross=last
else
  meas dc fb_low_v find v(fb) when v(out)=$&top cross=1
  meas dc fb_high_v find v(fb) when v(out)=$&bottom cross=last
end
if (fb_low_v lt 0) or (fb_high_v lt 0)
  echo "error: window edges not found"
  quit 1
end
* margin of half the window each side, 4000 steps
let span = abs(fb_high_v - fb_low_v) + 0.4m
let start = fb_low_v - span
let stop = fb_high_v + span
let step = (stop - start) / 4000

* fine sweep across the window
dc vfb $&start $&stop $&step
let top = v(vin)[0] - 0.45
let bottom = 0.15
if vecmax(v(out)) le top
  echo "error: fine sweep misses VIN - 0.45 V"
  quit 1
end
if vecmin(v(out)) ge bottom
  echo "error: fine sweep misses 0.15 V"
  quit 1
end
let gain = abs(deriv(v(out)))
let inside = (v(out) ge bottom) and (v(out) le top)
let points = mean(inside) * length(inside)
if points lt 100
  echo "error: too few sweep points inside the window"
  quit 1
end
let gain_inside = gain * inside + 1e12 * (1 - inside)
let gain_min_db = db(vecmin(gain_inside))
let sign = -1
if v(out)[length(v(out)) - 1] gt v(out)[0]
  let sign = 1
end
let level = v(vin)[0] - 0.7
let fb_level_v = -1
meas dc fb_level_v find v(fb) when v(out)=$&level cross=1
if fb_level_v lt 0
  echo "error: OUT never crosses VIN - 0.7 V"
  quit 1
end
let offset_mv = (fb_level_v - 0.6) * 1000
echo "gain_min_db = $&gain_min_db"
echo "sign = $&sign"
echo "offset_mv = $&offset_mv"

* held output: FB 100 mV below, at and above REF
dc vfbheld 0.5 0.7 0.1
let i_pulldown_ua = -vhold#branch[0] * 1e6
let i_ota_ua = vsense#branch[1] * 1e6
let i_pullup_ua = vhold#branch[2] * 1e6
let tail_headroom_v = v(vin)[1] - v(xheld.tail)[1]
echo "i_ota_ua = $&i_ota_ua"
echo "i_pulldown_ua = $&i_pulldown_ua"
echo "i_pullup_ua = $&i_pullup_ua"
echo "tail_headroom_v = $&tail_headroom_v"
.endc
.end
