op: operating point at mid code, both channels on the LED load model
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink.spice
.include guess_valsink.spice
.include ../tests/cases/led_load.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

* ============================================================================
* LED loads, supply set for 1.5 V at the pins
* ============================================================================
* Each LED supply is the forward voltage of the same LED at 24 mA and this
* temperature plus 1.5 V, so one operating point holds both.
Iforward 0 forward 24m
Dforward forward 0 led_white
Eforward supplies 0 forward 0 1
Vsupply1 supply1 supplies 1.5
Vsupply2 supply2 supplies 1.5
Xled1    supply1 led1 led_load
Xled2    supply2 led2 led_load

* ============================================================================
* Set current
* ============================================================================
* A copy of the set network sees the same code and the same drop from VDD
* to the sense drain, and its ammeter reads the set current.
Vset     vdd   set_top 0
Xset     set_top set_drain set_tap xdut.xcore.t0 xdut.xcore.t1 xdut.xcore.t2
+        xdut.xcore.t3 xdut.xcore.t4 xdut.xcore.t0_b xdut.xcore.t1_b
+        xdut.xcore.t2_b xdut.xcore.t3_b xdut.xcore.t4_b 0 valsink_set
Eset     set_drain 0 xdut.xcore.sd 0 1

.control
op
let iled1 = -i(vsupply1) * 1000
let iled2 = -i(vsupply2) * 1000
let iset = i(vset) * 1000
let offset = (iled1 - iled2) / ((iled1 + iled2) / 2) * 100
echo "iled_ma = $&iled1"
echo "iled_ma = $&iled2"
echo "iset_ma = $&iset"
echo "offset_pct = $&offset"
let led1_v = v(led1)
echo "led1_v = $&led1_v"

* node voltages for bench/guess.py
set width = 300
print all > op_nodes.txt
.endc
.end
