lsd_flip: down shifter at VDDD = 1.08 V against VDD = 3.6 V, clear and static current
* ----------------------------------------------------------------------------
* lsd_flip.sp    down shifter flip, clear hold and static current
* ----------------------------------------------------------------------------
.include ../../spice/valsink_lsd.spice

* ============================================================================
* Supplies and inputs
* ============================================================================
* the widest supply split, at every corner's devices and temperature
Vdd    vdd    0      3.6
Vddd   vddd   0      1.08

* in high from 0.1 to 1.1 us, and again from 1.6 us with clr high from 1.5 us
Vin    in_s   0      pwl(0 0 0.1u 0 0.12u 3.6 1.1u 3.6 1.12u 0 1.6u 0 1.62u 3.6)
Rin    in_s   in     1k
Vclr   clr_s  0      pwl(0 0 1.5u 0 1.52u 3.6)
Rclr   clr_s  clr    1k

* ============================================================================
* Shifter and pad load
* ============================================================================
Xlsd   in clr out vddd vdd 0 valsink_lsd
Cpad   out    0      2p
Rpad   out    0      100k

* ============================================================================
* Run and measure
* ============================================================================
.control
save v(in) v(out) v(clr) i(Vdd) i(Vddd)
tran 1n 2.5u

meas tran t_in_up when v(in) = 1.8 rise = 1
meas tran t_up when v(out) = 0.54 rise = 1
meas tran t_in_dn when v(in) = 1.8 fall = 1
meas tran t_dn when v(out) = 0.54 fall = 1
let lsd_up_ns = (t_up - t_in_up) * 1e9
let lsd_down_ns = (t_dn - t_in_dn) * 1e9

meas tran lsd_high_v find v(out) at = 1.0u
meas tran lsd_low_v find v(out) at = 1.45u
meas tran lsd_clear_v max v(out) from = 1.55u to = 2.5u

* supply current less the pad's 100 kOhm, output high and low
meas tran idd_hi avg i(Vdd) from = 0.8u to = 1.0u
meas tran iddd_hi avg i(Vddd) from = 0.8u to = 1.0u
meas tran idd_lo avg i(Vdd) from = 1.3u to = 1.45u
meas tran iddd_lo avg i(Vddd) from = 1.3u to = 1.45u
let istat_hi = abs(idd_hi) + abs(abs(iddd_hi) - lsd_high_v / 100k)
let istat_lo = abs(idd_lo) + abs(iddd_lo)
let lsd_static_na = 1e9 * max(istat_hi, istat_lo)

echo "lsd_up_ns = $&lsd_up_ns"
echo "lsd_down_ns = $&lsd_down_ns"
echo "lsd_high_v = $&lsd_high_v"
echo "lsd_low_v = $&lsd_low_v"
echo "lsd_clear_v = $&lsd_clear_v"
echo "lsd_static_na = $&lsd_static_na"
.endc
.end
