ea_clamp_mc: channel current at the clamp, VREF at 0 V and open, one mismatch sample
* ----------------------------------------------------------------------------
* ea_clamp_mc.sp    Clamp current over mismatch samples
* ----------------------------------------------------------------------------
.include ../../spice/valsink_ea.spice
.include ../../spice/valsink_bias.spice
.include ../../spice/valsink_array.spice
.include ../../spice/valsink_ls.spice

.param rsrc=1k

* ============================================================================
* Supplies and inputs
* ============================================================================
* VREF shorted to VSS through the reference's own 1 kOhm
Vdd    vdd    0      {vdd}
Vsrc   vsrc   0      0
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
* 1.2 kOhm at typical, code 16
XRset  vdd tap 0 rppd w=20u l=92u b=0
Xarr   gate vcasc tap rd led1 led2 vdd 0 valsink_array
Vrd    rd     0      1.5
Vl1    led1   0      3.6
Vl2    led2   0      3.6

* ============================================================================
* Run and measure
* ============================================================================
.control
op
let short1 = -1000 * i(Vl1)
let short2 = -1000 * i(Vl2)
let gate_short = v(gate)
echo "clamp_ma = $&short1"
echo "clamp_ma = $&short2"
echo "gate_short_v = $&gate_short"

* VREF open
alterparam rsrc=1e12
reset
op
let open1 = -1000 * i(Vl1)
let open2 = -1000 * i(Vl2)
let vref_open = v(vref)
echo "clamp_ma = $&open1"
echo "clamp_ma = $&open2"
echo "vref_open_v = $&vref_open"
.endc
.end
