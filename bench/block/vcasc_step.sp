vcasc_step: vcasc hold against an opening string, start-up and output impedance
* ----------------------------------------------------------------------------
* vcasc_step.sp    vcasc dip, recovery and bias current
* ----------------------------------------------------------------------------
.include ../../spice/valsink_bias.spice

* ============================================================================
* Supplies and inputs
* ============================================================================
Vdd    vdd    0      {vdd}
Vbi    vdd_bi 0      {vdd}
Vib    vdd_ib 0      {vdd}
Vref   vref   0      {vdd-0.6}
Ibias  vdd_ib ibias  10u
* EN high for the impedance run, then low from 0.2 to 1 us, 20 ns edges
Ven    en_s   0      pwl(0 {vdd} 0.2u {vdd} 0.22u 0 1u 0 1.02u {vdd})
Venb   en_bs  0      pwl(0 0 0.2u 0 0.22u {vdd} 1u {vdd} 1.02u 0)
Ren    en_s   en     1k
Renb   en_bs  en_b   1k

* ============================================================================
* Array load
* ============================================================================
* The array's units as kit devices, each channel's 48 units as one device of
* their summed width and fingers. The drawn array's extraction would cost
* twenty times the CPU for the same load.
.subckt array_lumped gate vcasc sd rd led1 led2 vdd vss
XMPS   sd     vdd    ncs    vss  sg13_hv_nmos w=100u   l=0.5u ng=1
XMCS   ncs    vcasc  nms    vss  sg13_hv_nmos w=300u   l=1u   ng=3
XMMS   nms    gate   vss    vss  sg13_hv_nmos w=200u   l=1u   ng=2
XMPR   rd     vdd    ncr    vss  sg13_hv_nmos w=100u   l=0.5u ng=1
XMCR   ncr    vcasc  nmr    vss  sg13_hv_nmos w=300u   l=1u   ng=3
XMMR   nmr    gate   vss    vss  sg13_hv_nmos w=200u   l=1u   ng=2
XMP1   led1   vdd    nc1    vss  sg13_hv_nmos w=4800u  l=0.5u ng=48
XMC1   nc1    vcasc  nm1    vss  sg13_hv_nmos w=14400u l=1u   ng=144
XMM1   nm1    gate   vss    vss  sg13_hv_nmos w=9600u  l=1u   ng=96
XMP2   led2   vdd    nc2    vss  sg13_hv_nmos w=4800u  l=0.5u ng=48
XMC2   nc2    vcasc  nm2    vss  sg13_hv_nmos w=14400u l=1u   ng=144
XMM2   nm2    gate   vss    vss  sg13_hv_nmos w=9600u  l=1u   ng=96
.ends array_lumped

* ============================================================================
* Bias and array
* ============================================================================
Xbias  ibias vcasc nbias en en_b vdd_bi 0 valsink_bias
* meter between the bias block and the array's cascode gates
Vmeter vcasc  vcasc_a 0
Xarr   gate vcasc_a sd rd led1 led2 vdd 0 array_lumped
* Extracted wiring inside the array, and the route to it. Both sit on the
* bias side of the meter, so that it reads the charge of the cascode gates.
XCwarr vcasc   0     cparasitic c=6.4p
XCwire vcasc   0     cparasitic c=50f
XRset  vdd sd 0 rppd w=20u l=92u b=0
Vrd    rd     0      1.5
Vl2    led2   0      1.5
* LED1 opens at 12 us: the pin falls to VSS in 15 ns
Vl1s   led1_s 0      pwl(0 1.5 12u 1.5 12.015u 0)
Rl1    led1_s led1   10

* The bench servo sets the gate for 0.5 mA in the sense unit at the
* operating point; 1 uF then holds it through the transient.
Egate  gdrv   0      sd vref 200
Rgate  gdrv   gate   10k
Cgate  gate   0      1u

* 30 pC in 100 ns pulled from vcasc at 6 us
Rpull  vcasc  pull   1k
Ipull  pull   0      dc 0 ac 1 pulse(0 0.3m 6u 10n 10n 90n 1)

* ============================================================================
* Run and measure
* ============================================================================
.control
* output impedance, EN high
save v(vcasc)
ac dec 20 1k 1g
let zmag = mag(v(vcasc))
meas ac z_dc find zmag at = 1k
meas ac z_peak max zmag
let vcasc_z_peak = z_peak / z_dc
echo "vcasc_z_ohm = $&z_dc"
echo "vcasc_z_peak = $&vcasc_z_peak"

save v(vcasc) v(xbias.vr) v(gate) v(led1) i(Vmeter) i(Vbi) i(Vib)
tran 5n 16u
meas tran vcasc_off_v find v(vcasc) at = 0.99u

* start-up from EN
meas tran vcasc_v find v(vcasc) at = 5.9u
meas tran vr_v find v(xbias.vr) at = 5.9u
let vcasc_offset_mv = (vcasc_v - vr_v) * 1000
let dev = abs(v(vcasc) - vcasc_v)
meas tran t_start when dev = 5m fall = last from = 1u to = 5.9u
let vcasc_start_us = (t_start - 1.02u) * 1e6

* 30 pC step
meas tran vcasc_min min v(vcasc) from = 6u to = 11.9u
meas tran vcasc_max max v(vcasc) from = 6u to = 11.9u
let vcasc_step_mv = (vcasc_v - vcasc_min) * 1000
let vcasc_over_mv = (vcasc_max - vcasc_v) * 1000
meas tran t_back when dev = 5m fall = last from = 6u to = 11.9u
let vcasc_recovery_us = (t_back - 6u) * 1e6

* bias block current, IBIAS included
meas tran ibi find i(Vbi) at = 5.9u
meas tran iib find i(Vib) at = 5.9u
let bias_current_ma = -1000 * (ibi + iib)

* charge drawn by the array as LED1 opens
meas tran open_charge integ i(Vmeter) from = 12u to = 12.5u
let open_charge_pc = 1e12 * open_charge
meas tran open_min min v(vcasc) from = 12u to = 16u
let open_dip_mv = (vcasc_v - open_min) * 1000

echo "vcasc_v = $&vcasc_v"
echo "vcasc_offset_mv = $&vcasc_offset_mv"
echo "vcasc_start_us = $&vcasc_start_us"
echo "vcasc_step_mv = $&vcasc_step_mv"
echo "vcasc_over_mv = $&vcasc_over_mv"
echo "vcasc_recovery_us = $&vcasc_recovery_us"
echo "bias_current_ma = $&bias_current_ma"
echo "open_charge_pc = $&open_charge_pc"
echo "open_dip_mv = $&open_dip_mv"
.endc
.end
