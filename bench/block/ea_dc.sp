ea_dc: amplifier, bias and array in regulation on a fixed set resistor
.include ../../spice/valsink_ea.spice
.include ../../spice/valsink_bias.spice
.include ../../spice/valsink_array.spice
.include ../../spice/valsink_ls.spice

* ============================================================================
* Supplies, one per block for its current
* ============================================================================
Vdd    vdd    0      {vdd}
Vea    vdd_ea 0      {vdd}
Vbi    vdd_bi 0      {vdd}
Vref   vref   0      {vdd-0.6}
Ibias  vdd_bi ibias  10u
* EN from a 1.2 V driver through 1 kOhm and the enable shifter
Vddd   vddd   0      {vddd}
Vclr   clr    0      0
Ven    en_src 0      {vddd}
Ren    en_src en_in  1k
Xls_en en_in en en_b clr vddd vdd 0 valsink_ls

* ============================================================================
* Loop
* ============================================================================
Xbias  ibias vcasc nbias en en_b vdd_bi 0 valsink_bias
Xea    vref tap gate nbias en en_b vdd_ea 0 valsink_ea
* 1.2 kOhm set resistor at typical, tap at the sense drain
XRset  vdd tap 0 rppd w=20u l=92u b=0
Vsen   tap sd 0
Xarr   gate vcasc sd rd led1 led2 vdd 0 valsink_array
Vrd    rd     0      1.5
Vl1    led1   0      1.5
Vl2    led2   0      1.5

.control
op
let isense   = 1000 * i(Vsen)
let iled1    = -1000 * i(Vl1)
let iled2    = -1000 * i(Vl2)
let ea_iq    = -1000 * i(Vea)
let bias_iq  = -1000 * i(Vbi)
let gate_v   = v(gate)
let vcasc_v  = v(vcasc)
let err_mv   = 1000 * (v(tap) - v(vref))
let vds_mv   = 1000 * v(xarr.xa1.nm)
echo "isense_ma = $&isense"
echo "iled1_ma = $&iled1"
echo "iled2_ma = $&iled2"
echo "ea_iq_ma = $&ea_iq"
echo "bias_iq_ma = $&bias_iq"
echo "gate_v = $&gate_v"
echo "vcasc_v = $&vcasc_v"
echo "tap_error_mv = $&err_mv"
echo "main_vds_mv = $&vds_mv"

* sense current over VDD 3.0 to 3.6 V, VREF following VDD
setplot const
let isweep = vector(3)
let index = 0
foreach supply 3.0 3.3 3.6
  alterparam vdd = $supply
  reset
  op
  let isweep[index] = i(Vsen)
  let index = index + 1
end
let vdd_change_pct = 100 * (vecmax(isweep) - vecmin(isweep)) / mean(isweep)
echo "isense_vdd_change_pct = $&vdd_change_pct"
.endc
.end
