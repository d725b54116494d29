ramp: whole circuit, EN step with SOFT high, the ramp to its end
.param code=16 en_start=1
.include idle_controller.spice
.include ../spice/valsink.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

* ============================================================================
* Supplies and tester pins
* ============================================================================
Vdd      vdd   0 {vdd}
Vddd     vddd  0 {vddd}
Vref     vdd   vref_force 0.6
Rref     vref_force vref 10
Ibias    vdd   ibias 10u

* en_start = 1 gives the final currents, 0 the EN step at 5 us
Ven      en_force 0 PWL(0 {vddd*en_start} 5u {vddd*en_start} 5.01u {vddd})
Ren      en_force en 1k
Vsoft    soft_force 0 {vddd}
Rsoft    soft_force soft 1k
Csoft    soft  0 10p
Vtrim4   trim4_force 0 {vddd}
Rtrim4   trim4_force trim4 1k
Rtrim0   trim0 0 1k
Rtrim1   trim1 0 1k
Rtrim2   trim2 0 1k
Rtrim3   trim3 0 1k
Ropen1   open1 0 100k
Copen1   open1 0 2p
Ropen2   open2 0 100k
Copen2   open2 0 2p

Vled     led   0     1.5
Vmeter1  led   led1  0
Vmeter2  led   led2  0
Ratest   atest 0     100meg

.control
* final currents, ramp ended
op
let final1 = i(vmeter1)
let final2 = i(vmeter2)
set final1 = "$&final1"
set final2 = "$&final2"
echo "$final1 $final2" > ramp_final.txt

alterparam en_start = 0
reset
tran 20n 175u 0 200n
let en = v(en)
let i1 = i(vmeter1)
let i2 = i(vmeter2)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt en i1 i2
let gate = v(xdut.gate)
let tap = v(xdut.xcore.tap)
wrdata ramp_nodes.txt gate tap
.endc
.end
