stb: loop gain broken at the gate, both channels on the LED load model
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink_core.spice
.include guess_parts.spice
.include ../build/tmc/valsink_tmc.spice
.include ../tests/cases/led_load.spice

.include stb_circuit.spice

* ============================================================================
* LED supplies: the pin voltage of the case over the forward voltage
* ============================================================================
Vsupply1 supply1 supplies 0.7
Vsupply2 supply2 supplies 0.7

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
