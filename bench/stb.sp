stb: loop gain broken at the gate, both channels on the LED load model
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink_core.spice
.include guess_parts.spice
.include ../build/tmc/valsink_tmc.spice
.include ../tests/cases/led_load.spice

* The core and the controller as in the top level, with the gate net opened
* between the amplifier output (gate, named as in the top level so that the
* operating-point guess reaches it) and the array gate (b). The case with
* LED1 open runs in bench/stb_open.sp.
Xcore vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+     trim4 sel_rep sel_set sel_gate open1 open2 gate b clr clr_b valsink_core
Xlsd_pok clr_b clr pok vddd vdd 0 valsink_lsd
Xtmc  tck tdi rst_n pok sel_rep sel_set sel_gate vddd 0 valsink_tmc

* ============================================================================
* Tian probe
* ============================================================================
Vprobe b gate dc 0 ac 0
Iprobe 0 b dc 0 ac 0

* ============================================================================
* LED loads
* ============================================================================
* Each LED supply is the LED's forward voltage at 24 mA and this temperature
* plus the pin voltage of the case, so no case needs an operating point of
* its own to find the forward voltage.
Iforward 0 forward 24m
Dforward forward 0 led_white
Eforward supplies 0 forward 0 1
Vsupply1 supply1 supplies 0.7
Vsupply2 supply2 supplies 0.7
Xled1    supply1 led1 led_load
Xled2    supply2 led2 led_load

.control
set wr_singlescale
set wr_vecnames

* pins near 0.7 V and near 3.6 V
foreach pin 0.7 3.6
  alter vsupply1 dc = $pin
  alter vsupply2 dc = $pin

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
  wrdata stb_{$pin}_voltage.txt v(gate) v(b)

  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 10 1g
  wrdata stb_{$pin}_current.txt i(vprobe)
end

.endc
.end
