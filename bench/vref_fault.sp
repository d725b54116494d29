vref_fault: channel current with VREF open or shorted, and clamp clear at code 31
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

Vled     led   0     1.5
Vmeter1  led   led1  0
Vmeter2  led   led2  0
Ratest   atest 0     100meg

* fault path on VREF, open until altered
Rshort   vref  0     1e12

.control
* regulation at the ends of the trim range
* each op makes a new plot, so the results are kept as variables
op
let mid = i(vmeter1)
set mid = "$&mid"
alterparam code = 31
reset
op
let top = i(vmeter1)
set top = "$&top"
let span = ($top / $mid - 1) * 100
echo "span_top_pct = $&span"

* VREF open, then shorted to VSS
alter rref = 1e12
op
let open1 = i(vmeter1) * 1000
let open2 = i(vmeter2) * 1000
echo "fault_ma = $&open1"
echo "fault_ma = $&open2"
alter rshort = 1
op
let short1 = i(vmeter1) * 1000
let short2 = i(vmeter2) * 1000
echo "fault_ma = $&short1"
echo "fault_ma = $&short2"
.endc
.end
