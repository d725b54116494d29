ss_vdd: soft-start VDD detector thresholds and delay
* ----------------------------------------------------------------------------
* ss_vdd.sp    VDD detector thresholds on a slow ramp, delay on a fast step
* ----------------------------------------------------------------------------
.include ../../spice/valsink_ss.spice
.include ../../spice/valsink_bias.spice

* ============================================================================
* Supplies and inputs
* ============================================================================
* VDD ramps to 3.6 V and back over 1 ms each, then steps to the corner's VDD
* in 1 us at 2.2 ms.
Vdd_src vdd_src 0 PWL(0 0  1m 3.6  1.1m 3.6  2.1m 0  2.2m 0  2.201m {vdd}  2.3m {vdd})
Rdd     vdd_src vdd 10
Ibias   vdd     ibias 10u

* EN high and SOFT low at VDD level, clear low
Ren     en      vdd 1k
Renb    en_b    0   1k
Rsoft   soft    0   1k
Rsoftb  soft_b  vdd 1k
Rclr    clr     0   1k

* ============================================================================
* Detector and loads
* ============================================================================
Xbias  ibias vcasc nbias vdd 0 vdd 0 valsink_bias
Xss    ibias tap en en_b soft soft_b clr en_ok en_ok_b vdd 0 valsink_ss
Vtap   tap   0  2.7

Xw_en_ok   en_ok   0 cparasitic c=500f
Xw_en_ok_b en_ok_b 0 cparasitic c=500f

* ============================================================================
* Run and measure
* ============================================================================
.control
save vdd en_ok xss.det xss.dly
tran 200n 2.3m 0 1u

let half = v(vdd) / 2
meas tran t_up   when v(xss.det) = half rise = 1 td = 300u
meas tran t_down when v(xss.det) = half fall = 1 td = 1.1m
meas tran vdd_detector_v     find v(vdd) at = t_up
meas tran vdd_detector_low_v find v(vdd) at = t_down
meas tran t_ok   when v(en_ok) = half rise = 1 td = 300u
meas tran vdd_ok_v find v(vdd) at = t_ok

* fast step: delay from the threshold crossing to en_ok
meas tran t_cross when v(vdd) = vdd_detector_v rise = 1 td = 2.2m
meas tran t_ok2   when v(en_ok) = half rise = 1 td = 2.2m
let vdd_detector_delay_us = (t_ok2 - t_cross) * 1e6
echo "vdd_detector_delay_us = $&vdd_detector_delay_us"
.endc
.end
