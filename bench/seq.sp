seq: supply sequences of VDD and VDDD, channels forced off without VDDD
.param code=16
.include idle_controller.spice
.include mode_pins.spice
.include ../spice/valsink.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

* ============================================================================
* Sequence
* ============================================================================
*   0 to 100 us      VDD up, VDDD absent
*   100 to 300 us    VDDD up with EN high, channels on
*   300 to 450 us    VDDD falls with EN high, and stays off
*   450 to 1450 us   VDDD restarts over 1 ms with EN low
*   1450 to 1550 us  VDDD settled, EN low
Vdd      vdd      0 PWL(0 0 10u {vdd})
Vddd     vddd     0 PWL(0 0 100u 0 110u {vddd} 300u {vddd} 310u 0 450u 0 1450u {vddd})
Ven      en_force 0 PWL(0 0 100u 0 110u {vddd} 300u {vddd} 310u 0)
Ren      en_force en 1k
Vtrim4   trim4_force 0 PWL(0 0 100u 0 110u {vddd} 300u {vddd} 310u 0 450u 0 1450u {vddd})
Rtrim4   trim4_force trim4 1k
Rtrim0   trim0 0 1k
Rtrim1   trim1 0 1k
Rtrim2   trim2 0 1k
Rtrim3   trim3 0 1k
Vref     vdd      vref_force 0.6
Rref     vref_force vref 10
Ibias    vdd      ibias 10u

Vled     led      0     1.5
Vmeter1  led      led1  0
Vmeter2  led      led2  0
Ratest   atest    0     100meg

.control
tran 50n 1550u 0 1u

* channel current where it must be off
meas tran absent1 max i(vmeter1) from=10u to=100u
meas tran absent2 max i(vmeter2) from=10u to=100u
meas tran on1 avg i(vmeter1) from=280u to=300u
meas tran fallen1 max i(vmeter1) from=330u to=450u
meas tran fallen2 max i(vmeter2) from=330u to=450u
meas tran restart1 max i(vmeter1) from=450u to=1550u
meas tran restart2 max i(vmeter2) from=450u to=1550u

* mux selects after the shifters, where the controller cannot act
meas tran select_rep max v(xdut.xcore.sel_rep_h) from=10u to=100u
meas tran select_set max v(xdut.xcore.sel_set_h) from=10u to=100u
meas tran select_gate max v(xdut.xcore.sel_gate_h) from=10u to=100u

let worst = 0
foreach value absent1 absent2 fallen1 fallen2 restart1 restart2
  if abs($value) > worst
    let worst = abs($value)
  end
end
let worst = worst * 1000
let select_max = 0
foreach value select_rep select_set select_gate
  if $value > select_max
    let select_max = $value
  end
end
let on = on1 * 1000
echo "off_ma = $&worst"
echo "select_v = $&select_max"
echo "on_ma = $&on"
.endc
.end
