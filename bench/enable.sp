enable: power-up and EN steps at both SOFT levels, LED pins near 3.6 V
.param code=16
.include idle_controller.spice
.include ../spice/valsink.spice
.include ../tests/cases/led_load.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

* ============================================================================
* Supplies ramp together over 10 us from 1 us
* ============================================================================
* The LED supply follows VDD, so a pin never stands above 3.6 V while VDD
* is absent. It is the LED's forward voltage at 24 mA and this temperature
* plus 3.6 V, scaled by the ramp.
Vdd      vdd      0 PWL(0 0 1u 0 11u {vdd})
Vddd     vddd     0 PWL(0 0 1u 0 11u {vddd})
Vref     vdd      vref_force 0.6
Rref     vref_force vref 10
Ibias    vdd      ibias 10u
Vramp    ramp     0 PWL(0 0 1u 0 11u 1)
Iforward 0 forward 24m
Dforward forward  0 led_white
Bsupply  supply   0 V = (v(forward) + 3.6) * v(ramp)
Vmeter1  supply   supply1 0
Vmeter2  supply   supply2 0
Xled1    supply1  led1 led_load
Xled2    supply2  led2 led_load
Ratest   atest    0 100meg

* ============================================================================
* Tester pins
* ============================================================================
* SOFT low: power-up, EN low at 60 us and high at 70 us. SOFT rises at
* 85 us, EN falls at 90 us and rises at 100 us into a ramp, which is
* followed to 10% of final.
Ven      en_force 0 PWL(0 0 1u 0 11u {vddd} 60u {vddd} 60.01u 0 70u 0
+                       70.01u {vddd} 90u {vddd} 90.01u 0 100u 0 100.01u {vddd})
Ren      en_force en 1k
Vsoft    soft_force 0 PWL(0 0 85u 0 85.01u {vddd})
Rsoft    soft_force soft 1k
Csoft    soft     0 10p
Vtrim4   trim4_force 0 PWL(0 0 1u 0 11u {vddd})
Rtrim4   trim4_force trim4 1k
Rtrim0   trim0 0 1k
Rtrim1   trim1 0 1k
Rtrim2   trim2 0 1k
Rtrim3   trim3 0 1k
Ropen1   open1 0 100k
Copen1   open1 0 2p
Ropen2   open2 0 100k
Copen2   open2 0 2p

.control
tran 20n 155u 0 200n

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

set wr_singlescale
set wr_vecnames
let en = v(en)
let en_ok = v(xdut.xcore.en_ok)
let i1 = i(vmeter1)
let i2 = i(vmeter2)
let flag1 = v(open1)
let flag2 = v(open2)
wrdata enable.txt en en_ok i1 i2 flag1 flag2
let gate = v(xdut.gate)
wrdata enable_gate.txt gate

.endc
.end
