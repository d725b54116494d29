dc_led: channel current against LED pin voltage, 0.7 to 3.6 V
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink.spice
.include guess_valsink.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

* both pins forced together, each through its own ammeter
Vled     led   0    1.5
Vmeter1  led   led1 0
Vmeter2  led   led2 0

.control
dc vled 0.7 3.6 0.05
let i1 = i(vmeter1)
let i2 = i(vmeter2)
let change1 = (vecmax(i1) - vecmin(i1)) / mean(i1) * 100
let change2 = (vecmax(i2) - vecmin(i2)) / mean(i2) * 100
echo "change_pct = $&change1"
echo "change_pct = $&change2"

* current lost between 1.5 V and the bottom of the range
let low1 = (i1[16] - i1[0]) / i1[16] * 100
let low2 = (i2[16] - i2[0]) / i2[16] * 100
echo "drop_low_pct = $&low1"
echo "drop_low_pct = $&low2"

* no OPEN flag anywhere on the sweep
let half = vecmax(v(vddd)) / 2
let flagged = (vecmax(v(open1)) gt half) + (vecmax(v(open2)) gt half)
echo "false_flags = $&flagged"
.endc
.end
