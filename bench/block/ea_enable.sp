ea_enable: EN step on and off, loop settling, gate discharge and off state
.include ../../spice/valsink_ea.spice
.include ../../spice/valsink_bias.spice
.include ../../spice/valsink_array.spice
.include ../../spice/valsink_ls.spice

* ============================================================================
* Supplies and inputs
* ============================================================================
Vdd    vdd    0      {vdd}
Vea    vdd_ea 0      {vdd}
Vbi    vdd_bi 0      {vdd}
Vref   vref   0      {vdd-0.6}
Ibias  vdd    ibias  10u
* EN rises at 2 us and falls at 32 us, 10 ns edges, from a 1.2 V driver
* through 1 kOhm and the enable shifter
Vddd   vddd   0      {vddd}
Vclr   clr    0      0
Ven    en_src 0      pwl(0 0 2u 0 2.01u {vddd} 32u {vddd} 32.01u 0)
Ren    en_src en_in  1k
Xls_en en_in en en_b clr vddd vdd 0 valsink_ls

* ============================================================================
* Loop
* ============================================================================
Xbias  ibias vcasc nbias en en_b vdd_bi 0 valsink_bias
Xea    vref tap gate nbias en en_b vdd_ea 0 valsink_ea
XCwire gate   0      cparasitic c=300f
XRset  vdd tap 0 rppd w=20u l=92u b=0
Xarr   gate vcasc tap rd led1 led2 vdd 0 valsink_array
Vrd    rd     0      1.5
Vl1    led1   0      1.5
Vl2    led2   0      1.5

.control
save v(vdd) v(gate) v(vcasc) v(en) i(Vl1) i(Vea) i(Vbi)
tran 10n 40u
let iled = -1000 * i(Vl1)
let iq = -1e6 * (i(Vea) + i(Vbi))

* off state before EN
meas tran gate_off_v find v(gate) at = 1.9u
meas tran vcasc_off_v find v(vcasc) at = 1.9u
meas tran iq_off_ua find iq at = 1.9u

* turn-on, settled at the last exit from the 2% band around the final
* current, by either edge
meas tran iled_on_ma find iled at = 31.9u
meas tran iled_peak_ma max iled from = 2u to = 32u
meas tran vdd_v find v(vdd) at = 1u
let en_half = vdd_v / 2
meas tran t_en when v(en) = en_half rise = 1
let band_lo = 0.98 * iled_on_ma
let band_hi = 1.02 * iled_on_ma
let window = (time gt t_en) * (time lt 31.9u)
let outside = window * ((iled lt band_lo) + (iled gt band_hi))
let last = vecmax(outside * vector(length(time)))
let next = last + 1
let i_last = iled[last]
let i_next = iled[next]
let t_last = time[last]
let t_next = time[next]
let edge = band_lo
if i_last gt band_hi
  let edge = band_hi
end
let t_settle = t_last + (t_next - t_last) * (edge - i_last) / (i_next - i_last)
let settle_us = (t_settle - t_en) * 1e6
echo "settle_us = $&settle_us"

* turn-off
meas tran gate_on_v find v(gate) at = 31.9u
let g90 = 0.9 * gate_on_v
let g10 = 0.1 * gate_on_v
meas tran t90 when v(gate) = g90 fall = last
meas tran t10 when v(gate) = g10 fall = last
let gate_fall_ns = (t10 - t90) * 1e9
echo "gate_fall_ns = $&gate_fall_ns"
meas tran vcasc_end_v find v(vcasc) at = 39.9u
meas tran gate_end_v find v(gate) at = 39.9u
.endc
.end
