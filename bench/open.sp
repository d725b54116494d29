open: LED1 string opens and is reconnected, flag and the other channel
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink.spice
.include guess_valsink.spice
.include ../tests/cases/led_load.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

* ============================================================================
* LED strings
* ============================================================================
* String 1 breaks at its supply end, as an LED that fails open or a string
* unplugged at its supply would, so the cable and the LED junction stay on
* the pin and the channel loads them. A break at the pin leaves them as a
* lossless LC that rings for microseconds outside the chip.
* The break is a contact whose conductance a PWL sets in decades, 1 S closed
* and 1 nS open. It opens at 1 us and closes at 53 us, each time over 100 ns,
* and moves at 20 ns a decade between 1 S and 10 kOhm, so the string current
* changes over about 30 ns and the cable's current dies in the contact
* without a kick. The run ends 30 us after the reconnection, so a release
* slower than that fails its measure.
* LED supply for 1.5 V at the pins: the forward voltage at 24 mA and this
* temperature plus 1.5 V
Bsupply  supply   0 V = v(forward) + 1.5
Vmeter1  supply   supply1 0
Vmeter2  supply   supply2 0
Bcontact supply1  anode1  I = v(supply1, anode1) * pow(10, v(contact))
Xled1    anode1   led1    led_load
Xled2    supply2  led2    led_load
Vcontact contact  0 PWL(0 0 1u 0 1.08u -4 1.1u -9 53u -9 53.02u -4 53.1u 0)
Iforward 0 forward 24m
Dforward forward  0 led_white
Ratest   atest    0 100meg

.control
* The events set their own steps, so the ceiling only spaces the quiet
* stretches between them.
tran 20n 83u 0 250n

let i1 = i(vmeter1)
let i2 = i(vmeter2)
meas tran reference1 avg i1 from=0.5u to=1u
meas tran reference2 avg i2 from=0.5u to=1u

* string current edges, 90 to 10% of its current before the opening
let high = reference1 * 0.9
let low = reference1 * 0.1
meas tran fall_start when i1 = $&high fall = 1
meas tran fall_end when i1 = $&low fall = 1
meas tran rise_start when i1 = $&low rise = 1
meas tran rise_end when i1 = $&high rise = 1
let open_fall = (fall_end - fall_start) * 1e9
let reconnect_rise = (rise_end - rise_start) * 1e9
echo "open_fall_ns = $&open_fall"
echo "reconnect_rise_ns = $&reconnect_rise"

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
