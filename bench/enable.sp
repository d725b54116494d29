enable: power-up with EN high and an EN step, SOFT low, LED pins near 3.6 V
* ----------------------------------------------------------------------------
* enable.sp    power-up and EN step, SOFT low
* ----------------------------------------------------------------------------
* SOFT high is enable_soft.sp, and EN falling from full current turnoff.sp;
* each deck is a run of its own, so that no run holds its core as long as
* the four transients did in one run (design note 41).
.include enable_circuit.spice

.control
set wr_singlescale
set wr_vecnames
set stack_max = 0

* ============================================================================
* Cases
* ============================================================================
* enable       power-up with EN high, until settled, EN never falls
* enable_step  power-up with EN low, EN rises
* The EN rise comes after the VDD detector's delay at every corner, so it
* meets a settled VDD with no fall ahead of it. The power-up with EN high
* ends at 45 us, about 15 us after the detector's release at the slowest
* corner (29.8 us at ss_cold), where turnoff.sp lets EN fall.
set records = ( enable enable_step )
set starts  = ( 1      0 )
set ends    = ( 1      1 )
set steps   = ( 1      40u )
set stops   = ( 45u    55u )

foreach run 1 2
  alterparam en_start = $starts[$run]
  alterparam en_end = $ends[$run]
  alterparam step_time = $steps[$run]
  reset
  tran 20n $stops[$run] 0 200n
  let points = length(time)
  echo "$records[$run]: SOFT 0, EN $starts[$run] to $ends[$run] at $steps[$run], $&points time points"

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
