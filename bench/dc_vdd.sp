dc_vdd: channel current against VDD, 3.0 to 3.6 V, VREF 0.6 V below VDD
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

Vled     led   0    0.7
Vmeter1  led   led1 0
Vmeter2  led   led2 0

.control
foreach pin 0.7 3.6
  alter vled dc = $pin
  dc vdd 3.0 3.6 0.05
  let i1 = i(vmeter1)
  let i2 = i(vmeter2)
  let change1 = (vecmax(i1) - vecmin(i1)) / mean(i1) * 100
  let change2 = (vecmax(i2) - vecmin(i2)) / mean(i2) * 100
  echo "change_pct = $&change1"
  echo "change_pct = $&change2"
end
.endc
.end
