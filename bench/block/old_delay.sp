old_delay: open-LED flag delay, release, deglitch and hold
* ----------------------------------------------------------------------------
* old_delay.sp    open-LED flag delay, release, glitch and hold
* ----------------------------------------------------------------------------
.include ../../spice/valsink_old.spice

* ============================================================================
* Supplies and inputs
* ============================================================================
Vdd    vdd    0      {vdd}
Ibias  vdd    ibias  10u
XMNB   ibias  ibias  0      0    sg13_hv_nmos w=4u   l=4u   ng=2

* EN rises at 2 us, falls at 65 us and rises again at 85 us
Ven    en_s   0      pwl(0 0 2u 0 2.02u {vdd} 65u {vdd} 65.02u 0 85u 0 85.02u {vdd})
Ren    en_s   en     1k
* clr high from 80 to 100 us
Vclr   clr_s  0      pwl(0 0 80u 0 80.02u {vdd} 100u {vdd} 100.02u 0)
Rclr   clr_s  clr    1k

* Pin at 3.6 V through the EN step, then 0.7 V with a 2 us dip to 0 V at
* 12 us, 1.5 V, open at 25 us, reconnected at 55 us, and open again at 67 us
Vpin   pin_s  0      pwl(0 3.6 8u 3.6 8.02u 0.7 12u 0.7 12.02u 0 14u 0 14.02u 0.7
+                        20u 0.7 20.02u 1.5 25u 1.5 25.02u 0 55u 0 55.02u 1.5
+                        67u 1.5 67.02u 0)
Rpin   pin_s  led    100

* ============================================================================
* Detector and its load
* ============================================================================
Xold   led ibias en clr flag vdd 0 valsink_old
* down shifter input and wiring
XCflag flag   0      cparasitic c=20f

* ============================================================================
* Run and measure
* ============================================================================
.control
save v(vdd) v(led) v(flag) v(xold.tim)
tran 20n 115u

let vdd_half = vdd[0] / 2

* open and reconnect
meas tran t_flag when v(flag) = vdd_half rise = 1 from = 25u to = 55u
meas tran t_free when v(flag) = vdd_half fall = 1 from = 55u to = 65u
let open_delay_block_us = (t_flag - 25.01u) * 1e6
let open_release_block_us = (t_free - 55.01u) * 1e6

* EN step, pins at 3.6 and 0.7 V, 2 us dip
meas tran glitch_max max v(flag) from = 0 to = 25u
let open_glitch_flags = glitch_max gt vdd_half

* EN low, then clr high, with the pin open
meas tran hold_max max v(flag) from = 65.1u to = 100u
let open_hold_flags = hold_max gt vdd_half

* flag after clr falls, pin still open
meas tran t_clr when v(flag) = vdd_half rise = 1 from = 100u to = 115u
let open_after_clr_us = (t_clr - 100.01u) * 1e6

meas tran dip_tim_v max v(xold.tim) from = 12u to = 20u

echo "open_delay_block_us = $&open_delay_block_us"
echo "open_release_block_us = $&open_release_block_us"
echo "open_glitch_flags = $&open_glitch_flags"
echo "open_hold_flags = $&open_hold_flags"
echo "open_after_clr_us = $&open_after_clr_us"
echo "dip_timer_v = $&dip_tim_v"
.endc
.end
