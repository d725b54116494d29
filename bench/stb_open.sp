stb_open: loop gain broken at the gate, LED1 open, LED2 near 0.7 V
* ----------------------------------------------------------------------------
* stb_open.sp    loop gain with string 1 open
* ----------------------------------------------------------------------------
* The stability bench's circuit and probe with LED1 open: its LED supply is
* at 0 V, so channel 1's units pull its pin to VSS, the loop regulates on
* the sense unit alone and detector 1 flags. From zero this operating point
* failed gmin and source stepping and fell back to the transient operating
* point, some 13 minutes a solve at tt (design note 38). From the guess of
* pins at 1.5 V, plain Newton reached it at tt and ff_hot, and gmin stepping
* at ss_cold, in the clean-clone run of commit 83c7333 (design note 39).
.param code=16 enable=1
.include fixture.spice
.include idle_controller.spice
.include ../spice/valsink_core.spice
.include guess_parts.spice
.include ../build/tmc/valsink_tmc.spice
.include ../tests/cases/led_load.spice

.include stb_circuit.spice

* ============================================================================
* LED supplies: string 1 open, string 2 with its pin near 0.7 V
* ============================================================================
Vsupply1 supply1 0 0
Vsupply2 supply2 supplies 0.7

.control
set wr_singlescale
set wr_vecnames

op
let pin_v = v(led1)
let flag_v = v(open1)
echo "open_pin_v = $&pin_v"
echo "open_flag_v = $&flag_v"

alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
wrdata stb_open_voltage.txt v(gate) v(b)

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
wrdata stb_open_current.txt i(vprobe)

rusage totiter
.endc
.end
