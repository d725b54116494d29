enable_soft: power-up with EN high and an EN step, SOFT high, LED pins near 3.6 V
* ----------------------------------------------------------------------------
* enable_soft.sp    power-up and EN step, SOFT high
* ----------------------------------------------------------------------------
* The SOFT high cases of enable.sp, a run of their own. Each record ends
* once both channels are past 10% of final, long before the ramp ends, so
* the final currents come from an operating point of the powered, enabled
* part, which starts from the operating-point guess.
.include enable_circuit.spice
.include guess_valsink.spice

.control
set wr_singlescale
set wr_vecnames
set stack_max = 0

* ============================================================================
* Final currents: supplies, EN and SOFT at their final values
* ============================================================================
alterparam soft_start = 1
alterparam en_start = 1
alterparam en_end = 1
alterparam settled = 1
reset
op
let final1 = i(vmeter1)
let final2 = i(vmeter2)
set final1 = "$&final1"
set final2 = "$&final2"
echo "$final1 $final2" > soft_final.txt
echo "final currents: $final1 $final2 A"
alterparam settled = 0

* ============================================================================
* Cases
* ============================================================================
* enable_soft       power-up with EN high, to past 10% of final
* enable_soft_step  power-up with EN low, EN rises, to past 10% of final
* The EN rise comes after the VDD detector's delay at every corner, so it
* meets a settled VDD with no fall ahead of it.
set records = ( enable_soft enable_soft_step )
set starts  = ( 1           0 )
set steps   = ( 1           40u )
set stops   = ( 80u         85u )

foreach run 1 2
  alterparam en_start = $starts[$run]
  alterparam step_time = $steps[$run]
  reset
  * the guess sets noopiter=0 for the operating point above; the power-up
  * starts from VDD at 0 V, where plain Newton from the guess only delays
  * gmin stepping (28 s against 5 s of CPU for the first 0.1 us at tt)
  option noopiter
  tran 20n $stops[$run] 0 200n
  let points = length(time)
  echo "$records[$run]: SOFT 1, EN $starts[$run] to 1 at $steps[$run], $&points time points"

  let en = v(en)
  let en_ok = v(xdut.xcore.en_ok)
  let i1 = i(vmeter1)
  let i2 = i(vmeter2)
  let flag1 = v(open1)
  let flag2 = v(open2)
  wrdata $records[$run].txt en en_ok i1 i2 flag1 flag2

  * largest voltage across any device of one channel unit
  let pin = v(led1)
  let cascode = v(xdut.xcore.xarray.xa1_nc)
  let middle = v(xdut.xcore.xarray.xa1_nm)
  let gate = v(xdut.gate)
  let bias = v(xdut.xcore.vcasc)
  let rail = v(vdd)
  foreach pair pin-cascode pin-rail rail-cascode cascode-middle cascode-bias bias-middle middle gate-middle gate
    let across = vecmax(abs($pair))
    if across > $stack_max
      set stack_max = "$&across"
    end
  end
  rusage time
end
echo "stack_max_v = $stack_max"

.endc
.end
