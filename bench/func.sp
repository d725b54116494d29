func: whole circuit with the controller, every mux state, tester instruments on ATEST
.param code=16 enable=1
.include fixture.spice
.include tester_sequence.spice
.include ../spice/valsink.spice
.include guess_valsink.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

Vled     led   0     1.5
Vmeter1  led   led1  0
Vmeter2  led   led2  0

* ============================================================================
* Tester instruments on ATEST
* ============================================================================
* The force unit holds 1.5 V through the REPLICA reading, moves to the VREF
* level at 46 us and stays on across the step to SET, so the meter line
* starts at the tap voltage; it is released at 49.5 us. The voltmeter
* (1 GOhm behind its 100 pF cable) is on from 47 us, so its charge from
* each reading meets the next state.
* Each relay is a conductance of 1 S closed and 1 nS open, set by a PWL in
* siemens; a hysteretic switch model stalled the step at the last key edge.
Vforce       force     0 PWL(0 1.5 46u 1.5 46.5u {vdd-0.6})
Bforce       force     atest  I = v(force, atest) * (v(force_on) + 1e-9)
Vforce_on    force_on  0 PWL(0 1 49.5u 1 49.51u 0)
Bmeter       meter     atest  I = v(meter, atest) * (v(meter_on) + 1e-9)
Vmeter_on    meter_on  0 PWL(0 0 47u 0 47.01u 1)
Ccable       meter     0 100p
Rmeter       meter     0 1g

.control
tran 20n 145u 0 100n

* channel current at the end of each state, against the current after exit
meas tran final1 avg i(vmeter1) from=144u to=145u
meas tran final2 avg i(vmeter2) from=144u to=145u
meas tran replica1 avg i(vmeter1) from=45u to=46u
meas tran set1 avg i(vmeter1) from=77u to=78u
meas tran gate1 avg i(vmeter1) from=127u to=128u
meas tran off1 avg i(vmeter1) from=132u to=133u
let worst = 0
foreach state replica1 set1 gate1 off1
  let deviation = abs($state / final1 - 1) * 100
  if deviation > worst
    let worst = deviation
  end
end

* ATEST readings
meas tran ireplica avg i(vforce) from=45u to=46u
meas tran atest_set avg v(atest) from=77u to=78u
meas tran atest_gate avg v(atest) from=127u to=128u
meas tran tap avg v(xdut.xcore.tap) from=77u to=78u
meas tran supply avg v(vdd) from=77u to=78u
meas tran gate avg v(xdut.gate) from=127u to=128u
let iled1 = final1 * 1000
let iled2 = final2 * 1000
let match = (-48 * ireplica / replica1 - 1) * 100
let set_error = atest_set - tap
let gate_error = atest_gate - gate
let set_error_pct = set_error / (supply - tap) * 100
let gate_error_mv = gate_error * 1000

echo "iled_ma = $&iled1"
echo "iled_ma = $&iled2"
echo "disturb_pct = $&worst"
echo "match_pct = $&match"
echo "set_error_pct = $&set_error_pct"
echo "gate_error_mv = $&gate_error_mv"

* waveforms for inspection, in the run's folder
wrdata func_waves.txt v(atest) v(xdut.xcore.tap) v(xdut.gate) i(vmeter1) i(vmeter2)
.endc
.end
