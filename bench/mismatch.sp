mismatch: channel mismatch and replica current at ATEST, REPLICA state
.param code=16 enable=1
.include fixture.spice
.include ../spice/valsink.spice
.include guess_core.spice

* The core alone, with REPLICA selected by a static level as the controller
* leaves it, so that one operating point reads both channels and the
* replica. The stepping through the controller is in the func bench.
Xcore vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+     trim4 sel_rep sel_set sel_gate open1 open2 gate gate clr clr_b valsink_core
Vsel_rep  sel_rep  0 {vddd}
Rsel_set  sel_set  0 1k
Rsel_gate sel_gate 0 1k

Vled     led   0     1.5
Vmeter1  led   led1  0
Vmeter2  led   led2  0
Vatest   atest 0     1.5

.control
op
let i1 = i(vmeter1)
let i2 = i(vmeter2)
let mean = (i1 + i2) / 2
let mismatch = (i1 - i2) / mean * 100
let replica = (-48 * i(vatest) / mean - 1) * 100
let match1 = (-48 * i(vatest) / i1 - 1) * 100
let match2 = (-48 * i(vatest) / i2 - 1) * 100
echo "mismatch_pct = $&mismatch"
echo "replica_error_pct = $&replica"
echo "match_pct = $&match1"
echo "match_pct = $&match2"
.endc
.end
