old_sweep: open-LED threshold and hysteresis on a slow pin sweep, detector current
* ----------------------------------------------------------------------------
* old_sweep.sp    open-LED threshold, hysteresis and current
* ----------------------------------------------------------------------------
.include ../../spice/valsink_old.spice
.include ../../spice/valsink_lsd.spice

* ============================================================================
* Supplies and inputs
* ============================================================================
Vdd    vdd    0      {vdd}
Vdo    vdd_o  0      {vdd}
Vddd   vddd   0      {vddd}
Vclr   clr    0      0
* IBIAS into a diode like XMNB of valsink_bias
Ibias  vdd    ibias  10u
XMNB   ibias  ibias  0      0    sg13_hv_nmos w=4u   l=4u   ng=2
* EN rises at 5 us, 20 ns edge
Ven    en_s   0      pwl(0 0 5u 0 5.02u {vdd})
Ren    en_s   en     1k

* The pin falls from 1 V to 0 V over 200 us from 20 us, rests, and rises
* back over 200 us from 260 us.
Vpin   pin_s  0      pwl(0 1 20u 1 220u 0 260u 0 460u 1)
Rpin   pin_s  led    100

* ============================================================================
* Detector, shifter and pad load
* ============================================================================
Xold   led ibias en clr flag vdd_o 0 valsink_old
Xlsd   flag clr open vddd vdd 0 valsink_lsd
Cpad   open   0      2p
Rpad   open   0      100k

* ============================================================================
* Run and measure
* ============================================================================
.control
save v(vdd) v(vddd) v(led) v(flag) v(open) v(xold.pin_ok) v(xold.pin) v(xold.tim) v(xold.vol) i(Vdo) i(Vpin)
tran 50n 480u

let vdd_half = vdd[0] / 2
let vddd_half = vddd[0] / 2

* comparator decisions on the falling and the rising pin
meas tran t_fall when v(xold.pin_ok) = vdd_half fall = 1 from = 20u to = 260u
meas tran t_rise when v(xold.pin_ok) = vdd_half rise = 1 from = 260u to = 480u
meas tran open_threshold_v find v(led) at = t_fall
meas tran rise_threshold_v find v(led) at = t_rise
let open_hysteresis_mv = (rise_threshold_v - open_threshold_v) * 1000

* flag and pad while the pin rests at 0 V, and once it is back at 1 V
meas tran flag_low_v find v(flag) at = 255u
meas tran open_low_v find v(open) at = 255u
meas tran open_high_v find v(open) at = 475u
meas tran t_open when v(open) = vddd_half rise = 1
let open_after_us = (t_open - t_fall) * 1e6

* detector current, VDD and pin together, idle and flagged
let idet = -(i(Vdo) + i(Vpin)) * 1e6
meas tran idle_ua avg idet from = 10u to = 19u
meas tran flagged_ua avg idet from = 240u to = 259u
meas tran peak_ua max idet from = 10u to = 480u
let open_current_ua = 2 * max(idle_ua, flagged_ua)

echo "open_threshold_v = $&open_threshold_v"
echo "rise_threshold_v = $&rise_threshold_v"
echo "open_hysteresis_mv = $&open_hysteresis_mv"
echo "open_after_us = $&open_after_us"
echo "open_flagged_v = $&open_low_v"
echo "open_released_v = $&open_high_v"
echo "detector_idle_ua = $&idle_ua"
echo "detector_flagged_ua = $&flagged_ua"
echo "detector_peak_ua = $&peak_ua"
echo "open_current_ua = $&open_current_ua"
.endc
.end
