pok_ramp: supervisor thresholds on a slow VDDD ramp
* ----------------------------------------------------------------------------
* pok_ramp.sp    Supervisor thresholds, hysteresis and supply current
* ----------------------------------------------------------------------------
.include ../../spice/valsink_pok.spice
.include ../../spice/valsink_ls.spice

* ============================================================================
* Supplies
* ============================================================================
* VDD comes up first with VDDD at 0, then VDDD ramps up and down over 200 us.
Vdd_src  vdd_src 0 PWL(0 0  10u {vdd})
Rdd      vdd_src vdd 10
Vddd_src vddd_src 0 PWL(0 0  50u 0  250u {vddd}  350u {vddd}  550u 0  600u 0)
Rddd     vddd_src vddd 10

* ============================================================================
* Supervisor and loads
* ============================================================================
Xpok  vddd clr clr_b vdd 0 valsink_pok

* clear inputs of nine shifters and their wiring
Xw_clr   clr   0 cparasitic c=100f
Xw_clr_b clr_b 0 cparasitic c=20f

* ============================================================================
* Fast VDD ramp, VDDD absent
* ============================================================================
* A second supervisor sees VDD rise over 1 us with VDDD held at 0, and one
* shifter with its input low shows what the clear does to a latch.
Vdd_fast  vdd_fast_src 0 PWL(0 0  1u 0  2u {vdd})
Rdd_fast  vdd_fast_src vdd_fast 10
Rddd_fast vddd_fast 0 10
Xpok_fast vddd_fast clr_fast clr_b_fast vdd_fast 0 valsink_pok
Xls_fast  vddd_fast out_fast out_b_fast clr_fast vddd_fast vdd_fast 0 valsink_ls
Xw_clr_fast   clr_fast   0 cparasitic c=100f
Xw_clr_b_fast clr_b_fast 0 cparasitic c=20f
Xw_out_fast   out_fast   0 cparasitic c=300f
Xw_out_b_fast out_b_fast 0 cparasitic c=300f

* ============================================================================
* Run and measure
* ============================================================================
.control
* fast ramp first: from VDD = 1 V on, clr must stay above half of VDD
save vdd_fast clr_fast out_fast
tran 1n 6u
let above   = v(vdd_fast) gt 1.0
let late    = above * (v(clr_fast) lt v(vdd_fast) / 2)
let spans   = time[1, length(time) - 1] - time[0, length(time) - 2]
let late_spans = late[1, length(late) - 1] * spans
let ramp_clr_late_ns = 1e9 * mean(late_spans) * length(late_spans)
let ramp_out_ratio   = vecmax(v(out_fast) / (v(vdd_fast) + 0.1))
meas tran t_vdd_1v when v(vdd_fast)=1.0 rise=1
meas tran ramp_clr_1v_v find v(clr_fast) at=t_vdd_1v
meas tran ramp_clr_end_v find v(clr_fast) at=5.9u
echo "ramp_clr_late_ns = $&ramp_clr_late_ns"
echo "ramp_out_ratio = $&ramp_out_ratio"

* slow VDDD ramp up and down
save vdd vddd clr clr_b vdd_src#branch
tran 100n 600u 0 1u

let vdd_half = vdd[length(vdd) - 1] / 2
meas tran clr_at_vdd   find v(clr) at=10u
meas tran t_release    when v(clr)=$&vdd_half fall=1
meas tran t_assert     when v(clr)=$&vdd_half rise=1 td=300u
meas tran threshold_up_v find v(vddd) at=t_release
meas tran threshold_dn_v find v(vddd) at=t_assert
meas tran idd_on       avg i(Vdd_src) from=260u to=340u
meas tran idd_off      avg i(Vdd_src) from=560u to=600u
meas tran clr_b_high   min v(clr_b) from=260u to=340u

* edges of clr once VDD is up, exactly two expected
let high     = v(clr) gt vdd_half
let points   = length(high)
let late     = time[1, points - 1] gt 20u
let changes  = late * abs(high[1, points - 1] - high[0, points - 2])
let clr_edges = mean(changes) * length(changes)

let ivdd_ua = 1e6 * max(abs(idd_on), abs(idd_off))
let clr_powerup_v = clr_at_vdd

echo "clr_powerup_v = $&clr_powerup_v"
echo "ivdd_ua = $&ivdd_ua"
echo "clr_edges = $&clr_edges"
.endc
.end
