ea_clamp: channel current with VREF at 0 V and open, and regulation at code 31
.include ../../spice/valsink_ea.spice
.include ../../spice/valsink_bias.spice
.include ../../spice/valsink_array.spice
.include ../../spice/valsink_ls.spice

.param rsrc=1k lset=92u

* ============================================================================
* Supplies and inputs
* ============================================================================
Vdd    vdd    0      {vdd}
Vsrc   vsrc   0      {vdd-0.6}
Rsrc   vsrc   vref   {rsrc}
Ibias  vdd    ibias  10u
* EN from a 1.2 V driver through 1 kOhm and the enable shifter
Vddd   vddd   0      {vddd}
Vclr   clr    0      0
Ven    en_src 0      {vddd}
Ren    en_src en_in  1k
Xls_en en_in en en_b clr vddd vdd 0 valsink_ls

* ============================================================================
* Loop
* ============================================================================
Xbias  ibias vcasc nbias en en_b vdd 0 valsink_bias
Xea    vref tap gate nbias en en_b vdd 0 valsink_ea
* lset = 92u gives 1.2 kOhm, 76.5u gives 1.0 kOhm (code 31)
XRset  vdd tap 0 rppd w=20u l={lset} b=0
Vsen   tap sd 0
Xarr   gate vcasc sd rd led1 led2 vdd 0 valsink_array
Vrd    rd     0      1.5
Vl1    led1   0      3.6
Vl2    led2   0      3.6

.control
* regulation at code 31
alterparam lset=76.5u
reset
op
let icode31 = -1000 * i(Vl1)
let isense31 = 1000 * i(Vsen)
let err31 = 1000 * (v(tap) - v(vref))
echo "iled_code31_ma = $&icode31"
echo "isense_code31_ma = $&isense31"
echo "tap_error_code31_mv = $&err31"

* VREF at 0 V through 1 kOhm
alterparam lset=92u
reset
alter Vsrc dc = 0
op
let izero = -1000 * i(Vl1)
let gzero = v(gate)
echo "iled_vref0_ma = $&izero"
echo "gate_vref0_v = $&gzero"

* VREF open
alterparam rsrc=1e12
reset
op
let iopen = -1000 * i(Vl1)
let vopen = v(vref)
echo "iled_open_ma = $&iopen"
echo "vref_open_v = $&vopen"
.endc
.end
