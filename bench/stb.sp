stb: loop gain broken at the gate, both channels on the LED load model
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink_core.spice
.include ../build/tmc/valsink_tmc.spice
.include ../tests/cases/led_load.spice

* The core and the controller as in the top level, with the gate net opened
* between the amplifier output (a) and the array gate (b).
Xcore vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+     trim4 sel_rep sel_set sel_gate open1 open2 a b clr clr_b valsink_core
Xlsd_pok clr_b clr pok vddd vdd 0 valsink_lsd
Xtmc  tck tdi rst_n pok sel_rep sel_set sel_gate vddd 0 valsink_tmc

* ============================================================================
* Tian probe
* ============================================================================
Vprobe b a dc 0 ac 0
Iprobe 0 b dc 0 ac 0

* ============================================================================
* LED loads
* ============================================================================
Vsupply1 supply1 0 4.5
Vsupply2 supply2 0 4.5
Xled1    supply1 led1 led_load
Xled2    supply2 led2 led_load
Iforward 0 forward 24m
Dforward forward 0 led_white

.control
set wr_singlescale
set wr_vecnames

* Every analysis opens a plot of its own, so the LED forward voltage is
* kept in a variable rather than read back from the first operating point.
op
set forward = "$&v(forward)"

* pins near 0.7 V and near 3.6 V
foreach pin 0.7 3.6
  let supply = $forward + $pin
  alter vsupply1 dc = $&supply
  alter vsupply2 dc = $&supply

  op
  let pin_v = v(led1)
  if $pin < 2
    echo "pin_low_v = $&pin_v"
  else
    echo "pin_high_v = $&pin_v"
  end

  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 10 1g
  wrdata stb_{$pin}_voltage.txt v(a) v(b)

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 1g
  wrdata stb_{$pin}_current.txt i(vprobe)
end

* LED1 open: its supply off, so its units pull the pin to VSS
alter vsupply1 dc = 0
let supply = $forward + 0.7
alter vsupply2 dc = $&supply
op
let pin_v = v(led1)
echo "open_pin_v = $&pin_v"
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
wrdata stb_open_voltage.txt v(a) v(b)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
wrdata stb_open_current.txt i(vprobe)
.endc
.end
