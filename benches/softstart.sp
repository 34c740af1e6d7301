softstart: enable_ss with its bias mirror and the replica it reads, two enables
* the leaf netlists: the regulator configuration lists only the drawn core
.include $ROOT/netlist/enable_ss.spice
.include $ROOT/netlist/bias_mirror.spice

* supply
vvin vin_source 0 {vdd}
rvin vin_source vin 0.5

* reference, 50 kOhm source
vvref vref_source 0 0.6
rvref vref_source vref 50k
cvref vref 0 0.2p

* enable: off, on at 5 us, off at 35 us, on at 65 us
ven en_source 0 pwl(0 0 5u 0 5.02u {vdd} 35u {vdd} 35.02u 0 65u 0 65.02u {vdd})
ren en_source en 1k

* enable_ss's own supply current through vmeter
vmeter vin vin_ss 0
xdut vin_ss 0 en vref reff gate en_i bias_en ibias ready_i vout done_n enable_ss

* bias: 1 uA from VIN into the pin, and the bias mirror that enable_ss switches
ibias vin ibias 1u
rbias vin ibias 20meg
cbias vin ibias 0.2p
xbias vin 0 ibias bias_en done_n 0 pb bias_mirror

* hm_ota's power-up replica, as there
xmp_readytail readytail pb vin vin sg13_hv_pmos w=1u l=4u ng=1
xmp_readyref ready_i vref readytail readytail sg13_hv_pmos w=1.25u l=1u ng=1

* OTA input gate on REFF
xmp_ref vin reff vin vin sg13_hv_pmos w=10u l=4u ng=1
* pass gate and Miller cap, 17 pF
xc_gate1 gate 0 cap_cmim w=53.25u l=53.25u
xc_gate2 gate 0 cap_cmim w=53.25u l=53.25u
xc_gate3 gate 0 cap_cmim w=53.25u l=53.25u
xc_gate4 gate 0 cap_cmim w=53.25u l=53.25u
* the domain's 300 pF, which the output clamp holds while off
xc_vout1 vout 0 cap_cmim w=223.6u l=223.6u
xc_vout2 vout 0 cap_cmim w=223.6u l=223.6u
xc_vout3 vout 0 cap_cmim w=223.6u l=223.6u
xc_vout4 vout 0 cap_cmim w=223.6u l=223.6u
* stands in for the OTA pulling the gate down while enabled
xmn_ota gate en_i 0 0 sg13_hv_nmos w=1u l=4u ng=1

.csparam half={vdd/2}
.save v(en) v(reff) v(gate) v(en_i) i(vmeter) i(vvref)

.control
tran 5n 95u

* EN edges
let t_on1 = -1
let t_off = -1
let t_on2 = -1
meas tran t_on1 when v(en)=$&half rise=1
meas tran t_off when v(en)=$&half fall=1
meas tran t_on2 when v(en)=$&half rise=2
if t_on1 > 0 & t_off > 0 & t_on2 > 0

* settled levels
meas tran reff_final avg v(reff) from=30u to=35u
meas tran gate_off avg v(gate) from=60u to=65u
meas tran en_i_on avg v(en_i) from=30u to=35u
meas tran en_i_off avg v(en_i) from=60u to=65u
meas tran i_vref_off avg i(vvref) from=60u to=65u
meas tran i_vin_on avg i(vmeter) from=30u to=35u
meas tran i_vin_off avg i(vmeter) from=60u to=65u
echo "reff_final_v = $&reff_final"
echo "gate_off_v = $&gate_off"
echo "en_i_on_v = $&en_i_on"
echo "en_i_off_v = $&en_i_off"
let i_vref_off_na = abs(i_vref_off)*1e9
let i_static_on_na = abs(i_vin_on)*1e9
let i_static_off_na = abs(i_vin_off)*1e9
echo "i_vref_off_na = $&i_vref_off_na"
echo "i_static_on_na = $&i_static_on_na"
echo "i_static_off_na = $&i_static_off_na"

* first enable: 63.2 % and 2 % band
let level63 = 0.632*reff_final
let level98 = 0.98*reff_final
let level102 = 1.02*reff_final
let t63 = -1
meas tran t63 when v(reff)=$&level63 rise=1 from=$&t_on1 to=35u
if t63 > 0
  let tau_us = (t63 - t_on1)*1e6
  echo "tau_us = $&tau_us"
end
let t98 = -1
meas tran t98 when v(reff)=$&level98 cross=last from=$&t_on1 to=35u
if t98 > 0
* a later crossing of the upper band, if any, sets the settling time
  meas tran reff_peak max v(reff) from=$&t63 to=35u
  if reff_peak > level102
    let t102 = -1
    meas tran t102 when v(reff)=$&level102 cross=last from=$&t63 to=35u
    if t102 > t98
      let t98 = t102
    end
  end
  let settle_us = (t98 - t_on1)*1e6
  echo "settle_us = $&settle_us"
end

* GATE back at VIN after EN falls
let level_gate = 0.95*gate_off
let t_gate = -1
meas tran t_gate when v(gate)=$&level_gate rise=1 from=$&t_off to=65u
if t_gate > 0
  let gate_rise_us = (t_gate - t_off)*1e6
  echo "gate_rise_us = $&gate_rise_us"
end

* second enable, from the discharged cap
let t63b = -1
meas tran t63b when v(reff)=$&level63 rise=1 from=$&t_on2 to=95u
if t63b > 0
  let tau2_us = (t63b - t_on2)*1e6
  echo "tau2_us = $&tau2_us"
end

end
.endc
.end
