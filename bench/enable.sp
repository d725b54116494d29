enable: power-up and EN steps at both SOFT levels, LED pins near 3.6 V
* ----------------------------------------------------------------------------
* enable.sp    power-up and EN steps, both SOFT levels
* ----------------------------------------------------------------------------
.param code=16 soft_start=0 en_start=1 en_end=0 step_time=45u
.include idle_controller.spice
.include ../spice/valsink.spice
.include ../tests/cases/led_load.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

* ============================================================================
* Supplies ramp together over 10 us from 1 us
* ============================================================================
* The ramps are smooth steps with continuous slope and curvature, as a real
* supply's, so that no corner of a ramp rings the LED cable while the LED is
* off. The simulator follows that ringing in 1 ns steps.
.func smooth(x) {x*x*x*(10 - 15*x + 6*x*x)}
.func powered(t) {smooth(min(max((t - 1u) / 10u, 0), 1))}

* The LED supply follows VDD, so a pin never stands above 3.6 V while VDD
* is absent. It is the LED's forward voltage at 24 mA and this temperature
* plus 3.6 V, scaled by the ramp.
Bvdd     vdd      0 V = {vdd} * powered(time)
Bvddd    vddd     0 V = {vddd} * powered(time)
Vref     vdd      vref_force 0.6
Rref     vref_force vref 10
Ibias    vdd      ibias 10u
Iforward 0 forward 24m
Dforward forward  0 led_white
Bsupply  supply   0 V = (v(forward) + 3.6) * powered(time)
Vmeter1  supply   supply1 0
Vmeter2  supply   supply2 0
Xled1    supply1  led1 led_load
Xled2    supply2  led2 led_load
Ratest   atest    0 100meg

* ============================================================================
* Tester pins
* ============================================================================
* EN starts with VDDD (en_start = 1) or stays low, and takes en_end at
* step_time, once the VDD detector's delay has passed at every corner.
Ven      en_force 0 PWL(0 0 1u 0 11u {vddd*en_start} {step_time} {vddd*en_start}
+                       {step_time + 10n} {vddd*en_end})
Ren      en_force en 1k
Vsoft    soft_force 0 PWL(0 0 1u 0 11u {vddd*soft_start})
Rsoft    soft_force soft 1k
Csoft    soft     0 10p
Vtrim4   trim4_force 0 PWL(0 0 1u 0 11u {vddd})
Rtrim4   trim4_force trim4 1k
Rtrim0   trim0 0 1k
Rtrim1   trim1 0 1k
Rtrim2   trim2 0 1k
Rtrim3   trim3 0 1k
Ropen1   open1 0 100k
Copen1   open1 0 2p
Ropen2   open2 0 100k
Copen2   open2 0 2p

.save v(en) v(xdut.xcore.en_ok) i(vmeter1) i(vmeter2) v(open1) v(open2)
+     v(xdut.gate) v(led1) v(vdd) v(xdut.xcore.vcasc)
+     v(xdut.xcore.xarray.xa1_nc) v(xdut.xcore.xarray.xa1_nm)

.control
set wr_singlescale
set wr_vecnames
set stack_max = 0

* ============================================================================
* Cases
* ============================================================================
* powerup   SOFT low, power-up with EN high, EN falls from full current
* step      SOFT low, power-up with EN low, EN rises
* soft      SOFT high, power-up with EN high, to 10% of final
* soft_step SOFT high, power-up with EN low, EN rises, to 10% of final
* The EN edge comes after the VDD detector's delay at every corner, so each
* EN rise meets a settled VDD with no fall ahead of it.
set records = ( enable enable_step enable_soft enable_soft_step )
set softs   = ( 0      0           1           1 )
set starts  = ( 1      0           1           0 )
set ends    = ( 0      1           1           1 )
set steps   = ( 45u    40u         40u         40u )
set stops   = ( 55u    55u         80u         85u )

foreach run 1 2 3 4
  alterparam soft_start = $softs[$run]
  alterparam en_start = $starts[$run]
  alterparam en_end = $ends[$run]
  alterparam step_time = $steps[$run]
  reset
  tran 20n $stops[$run] 0 200n
  let points = length(time)
  echo "$records[$run]: SOFT $softs[$run], EN $starts[$run] to $ends[$run] at $steps[$run], $&points time points"

  let en = v(en)
  let en_ok = v(xdut.xcore.en_ok)
  let i1 = i(vmeter1)
  let i2 = i(vmeter2)
  let flag1 = v(open1)
  let flag2 = v(open2)
  wrdata $records[$run].txt en en_ok i1 i2 flag1 flag2
  if $run = 1
    let gate = v(xdut.gate)
    wrdata enable_gate.txt gate
  end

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
