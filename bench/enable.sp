enable: power-up with EN high, then EN low and high, LED pins near 3.6 V
.param code=16 led_supply=6.6
.include idle_controller.spice
.include ../spice/valsink.spice
.include ../tests/cases/led_load.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en trim0 trim1 trim2 trim3 trim4
+    tck tdi rst_n valsink

* ============================================================================
* Supplies ramp together over 10 us from 1 us
* ============================================================================
* The LED supply follows VDD, so a pin never stands above 3.6 V while VDD
* is absent.
Vdd      vdd      0 PWL(0 0 1u 0 11u {vdd})
Vddd     vddd     0 PWL(0 0 1u 0 11u {vddd})
Vref     vdd      vref_force 0.6
Rref     vref_force vref 10
Ibias    vdd      ibias 10u
Vsupply1 supply1  0 PWL(0 0 1u 0 11u {led_supply})
Vsupply2 supply2  0 PWL(0 0 1u 0 11u {led_supply})
Xled1    supply1  led1 led_load
Xled2    supply2  led2 led_load
Iforward 0 forward 24m
Dforward forward  0 led_white
Ratest   atest    0 100meg

* EN follows VDDD, falls at 150 us and rises at 200 us
Ven      en_force 0 PWL(0 0 1u 0 11u {vddd} 150u {vddd} 150.01u 0 200u 0 200.01u {vddd})
Ren      en_force en 1k
Vtrim4   trim4_force 0 PWL(0 0 1u 0 11u {vddd})
Rtrim4   trim4_force trim4 1k
Rtrim0   trim0 0 1k
Rtrim1   trim1 0 1k
Rtrim2   trim2 0 1k
Rtrim3   trim3 0 1k

.control
op
* LED supply for 3.6 V at the pins at this temperature
let supply = v(forward) + 3.6
alterparam led_supply = $&supply
reset
tran 20n 260u 0 200n

* largest voltage across any device of one channel unit
let stack_max = 0
let d = v(led1)
let c = v(xdut.xcore.xarray.xa1_nc)
let m = v(xdut.xcore.xarray.xa1_nm)
let g = v(xdut.gate)
let k = v(xdut.xcore.vcasc)
let s = v(vdd)
foreach pair d-c d-s s-c c-m c-k k-m m g-m g
  let across = vecmax(abs($pair))
  if across > stack_max
    let stack_max = across
  end
end
echo "stack_max_v = $&stack_max"

let en = v(en)
let i1 = -i(vsupply1)
let i2 = -i(vsupply2)
set wr_singlescale
set wr_vecnames
wrdata enable.txt en i1 i2
let gate = v(xdut.gate)
wrdata enable_gate.txt gate
.endc
.end
