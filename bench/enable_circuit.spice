* ----------------------------------------------------------------------------
* enable_circuit.spice    circuit of the power-up and EN step decks
* ----------------------------------------------------------------------------
* The whole circuit on its LED loads, with the supplies, EN and SOFT driven
* as a tester and a board drive them. The decks that include this file
* (enable.sp, enable_soft.sp and turnoff.sp) set the case's parameters with
* alterparam:
*   soft_start  SOFT level, 0 or 1
*   en_start    EN at power-up, 0 or 1
*   en_end      EN after step_time, 0 or 1
*   step_time   time of the EN step
*   settled     1 holds every supply, EN, SOFT and TRIM4 at its final value
*               from time 0, for an operating point of the powered part
.param code=16 soft_start=0 en_start=1 en_end=1 step_time=1 settled=0
.include idle_controller.spice
.include ../spice/valsink.spice
.include ../tests/cases/led_load.spice

Xdut vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+    trim4 tck tdi rst_n open1 open2 valsink

* ============================================================================
* Supplies ramp together over 10 us from 1 us
* ============================================================================
* The ramps are smooth steps with continuous slope and curvature, as a real
* supply's, so that no corner of a ramp rings the LED cable while the LED is
* off. The simulator follows that ringing in 1 ns steps.
.func smooth(x) {x*x*x*(10 - 15*x + 6*x*x)}
.func powered(t) {max(smooth(min(max((t - 1u) / 10u, 0), 1)), settled)}

* The LED supply follows VDD, so a pin never stands above 3.6 V while VDD
* is absent. It is the LED's forward voltage at 24 mA and this temperature
* plus 3.6 V, scaled by the ramp.
Bvdd     vdd      0 V = {vdd} * powered(time)
Bvddd    vddd     0 V = {vddd} * powered(time)
Vref     vdd      vref_force 0.6
Rref     vref_force vref 10
Ibias    vdd      ibias 10u
Iforward 0 forward 24m
Dforward forward  0 led_white
Bsupply  supply   0 V = (v(forward) + 3.6) * powered(time)
Vmeter1  supply   supply1 0
Vmeter2  supply   supply2 0
Xled1    supply1  led1 led_load
Xled2    supply2  led2 led_load
Ratest   atest    0 100meg

* ============================================================================
* Tester pins
* ============================================================================
* EN starts with VDDD (en_start = 1) or stays low, and takes en_end at
* step_time. A deck puts step_time after the VDD detector's delay at every
* corner, or past the end of its record.
Ven      en_force 0 PWL(0 {vddd*en_start*settled} 1u 0 11u {vddd*en_start}
+                       {step_time} {vddd*en_start} {step_time + 10n} {vddd*en_end})
Ren      en_force en 1k
Vsoft    soft_force 0 PWL(0 {vddd*soft_start*settled} 1u 0 11u {vddd*soft_start})
Rsoft    soft_force soft 1k
Csoft    soft     0 10p
Vtrim4   trim4_force 0 PWL(0 {vddd*settled} 1u 0 11u {vddd})
Rtrim4   trim4_force trim4 1k
Rtrim0   trim0 0 1k
Rtrim1   trim1 0 1k
Rtrim2   trim2 0 1k
Rtrim3   trim3 0 1k
Ropen1   open1 0 100k
Copen1   open1 0 2p
Ropen2   open2 0 100k
Copen2   open2 0 2p

.save v(en) v(xdut.xcore.en_ok) i(vmeter1) i(vmeter2) v(open1) v(open2)
+     v(xdut.gate) v(led1) v(vdd) v(xdut.xcore.vcasc)
+     v(xdut.xcore.xarray.xa1_nc) v(xdut.xcore.xarray.xa1_nm)
