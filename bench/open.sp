open: LED1 string opens and is reconnected, flag and the other channel
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink.spice
.include ../tests/cases/led_load.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

* ============================================================================
* LED strings
* ============================================================================
* String 1 is broken at the pin by a relay of 1 S closed and 1 nS open,
* set by a PWL in siemens. It opens over 20 ns at 1 us and closes over
* 20 ns at 53 us. The run ends 30 us later, so a release slower than that
* fails its measure.
* LED supply for 1.5 V at the pins: the forward voltage at 24 mA and this
* temperature plus 1.5 V
Bsupply  supply   0 V = v(forward) + 1.5
Vmeter1  supply   supply1 0
Vmeter2  supply   supply2 0
Xled1    supply1  string1 led_load
Xled2    supply2  led2    led_load
Brelay   string1  led1    I = v(string1, led1) * (v(relay) + 1e-9)
Vrelay   relay    0 PWL(0 1 1u 1 1.02u 0 53u 0 53.02u 1)
Iforward 0 forward 24m
Dforward forward  0 led_white
Ratest   atest    0 100meg

.control
tran 20n 83u 0 50n

let i1 = i(vmeter1)
let i2 = i(vmeter2)
meas tran reference1 avg i1 from=0.5u to=1u
meas tran reference2 avg i2 from=0.5u to=1u

* flag after the opening and after the reconnection
let half = vecmax(v(vddd)) / 2
meas tran flag_set when v(open1) = $&half rise = 1
meas tran flag_clear when v(open1) = $&half fall = 1
let delay = (flag_set - 1u) * 1e6
let release = (flag_clear - 53u) * 1e6
echo "open_delay_us = $&delay"
echo "release_us = $&release"
meas tran other_flag max v(open2) from = 0 to = 83u
let false_flags = other_flag gt half
echo "false_flags = $&false_flags"

* other channel over 10 us windows, the first two after each event and
* the later ones
let early = 0
foreach start 1 11 53 63
  let from_time = $start * 1e-6
  let to_time = from_time + 10e-6
  meas tran window avg i2 from = $&from_time to = $&to_time
  let deviation = abs(window / reference2 - 1) * 100
  if deviation > early
    let early = deviation
  end
end
let late = 0
foreach start 21 31 41 73
  let from_time = $start * 1e-6
  let to_time = from_time + 10e-6
  meas tran window avg i2 from = $&from_time to = $&to_time
  let deviation = abs(window / reference2 - 1) * 100
  if deviation > late
    let late = deviation
  end
end
echo "crosstalk_pct = $&early"
echo "crosstalk_late_pct = $&late"

* peaks, printed only
meas tran other_max max i2 from = 1u to = 83u
meas tran other_min min i2 from = 1u to = 83u
meas tran own_max max i1 from = 53u to = 83u
let other_peak = (other_max / reference2 - 1) * 100
let other_dip = (1 - other_min / reference2) * 100
if other_dip > other_peak
  let other_peak = other_dip
end
let own_peak = (own_max / reference1 - 1) * 100
echo "other_peak_pct = $&other_peak"
echo "reconnect_peak_pct = $&own_peak"

set wr_singlescale
set wr_vecnames
let flag1 = v(open1)
let pin1 = v(led1)
let gate = v(xdut.gate)
let vcasc = v(xdut.xcore.vcasc)
wrdata open_waves.txt i1 i2 flag1 pin1 gate vcasc
.endc
.end
