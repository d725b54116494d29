ea_loop: loop gain broken at the gate by a Tian probe, LED pins at 0.7 V and 3.6 V
.include ../../spice/valsink_ea.spice
.include ../../spice/valsink_bias.spice
.include ../../spice/valsink_array.spice
.include ../../spice/valsink_ls.spice

* ============================================================================
* Supplies and inputs
* ============================================================================
Vdd    vdd    0      {vdd}
Vref   vref   0      {vdd-0.6}
Ibias  vdd    ibias  10u
* EN from a 1.2 V driver through 1 kOhm and the enable shifter
Vddd   vddd   0      {vddd}
Vclr   clr    0      0
Ven    en_src 0      {vddd}
Ren    en_src en_in  1k
Xls_en en_in en en_b clr vddd vdd 0 valsink_ls

* ============================================================================
* Loop, broken at the gate
* ============================================================================
Xbias  ibias vcasc nbias en en_b vdd 0 valsink_bias
Xea    vref tap gate_a nbias en en_b vdd 0 valsink_ea
* probe: series source for voltage injection, shunt source for current
Vprb   gate_b gate_a dc 0 ac 1
Iprb   0      gate_a dc 0 ac 0
XCwire gate_b 0      cparasitic c=300f
XRset  vdd tap 0 rppd w=20u l=92u b=0
Xarr   gate_b vcasc tap rd led1 led2 vdd 0 valsink_array
Vrd    rd     0      1.5
Vl1    led1   0      0.7
Vl2    led2   0      0.7

.control
let pm_all = vector(2)
let ugf_all = vector(2)
let dc_all = vector(2)
let index = 0
foreach vled 0.7 3.6
  alter Vl1 dc = $vled
  alter Vl2 dc = $vled

  * voltage injection
  alter Vprb acmag = 1
  alter Iprb acmag = 0
  ac dec 20 10 100meg
  let tv = -v(gate_a) / v(gate_b)
  set vplot = $curplot

  * current injection
  alter Vprb acmag = 0
  alter Iprb acmag = 1
  ac dec 20 10 100meg
  let iload = -i(Vprb)
  let ti = -(iload - 1) / iload

  * double-injection combination
  let tvi = {$vplot}.tv
  let tloop = (ti * tvi - 1) / (ti + tvi + 2)
  let tmag = mag(tloop)
  let tph = 180 / pi * cph(tloop)
  meas ac ugf_hz when tmag = 1 fall = 1
  meas ac phase_ugf_deg find tph at = ugf_hz
  let pm_all[index] = 180 + phase_ugf_deg
  let ugf_all[index] = ugf_hz / 1e6
  let dc_all[index] = 20 * log10(tmag[0])
  let index = index + 1
end

let pm07 = pm_all[0]
let pm36 = pm_all[1]
let ugf07 = ugf_all[0]
let ugf36 = ugf_all[1]
let gdc = dc_all[0]
let pm_deg = vecmin(pm_all)
let ugf_mhz = vecmax(ugf_all)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg_led07 = $&pm07"
echo "pm_deg_led36 = $&pm36"
echo "ugf_mhz_led07 = $&ugf07"
echo "ugf_mhz_led36 = $&ugf36"
echo "loop_gain_db = $&gdc"
.endc
.end
