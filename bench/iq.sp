iq: quiescent control current after settling
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink.spice
.include guess_valsink.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

Vled     led   0     1.5
Vmeter1  led   led1  0
Vmeter2  led   led2  0
Ratest   atest 0     100meg

.control
* Taken from a transient, because a failed operating point would fall back
* to one silently and could leave a latch undecided.
tran 20n 30u 0 200n
meas tran ivdd avg i(vdd) from=25u to=30u
meas tran ivddd avg i(vddd) from=25u to=30u
let iq = -(ivdd + ivddd) * 1000
echo "iq_ma = $&iq"
.endc
.end
