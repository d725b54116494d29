* ----------------------------------------------------------------------------
* tester_sequence.spice    reset, key and mux steps on TCK and TDI
* ----------------------------------------------------------------------------
* Reset released at 10 us. Key 8'hA5, MSB first, on the rising TCK edges
* from 20.5 to 27.5 us. TDI high steps to REPLICA at 28.5 us, SET at
* 48.5 us, GATE at 78.5 us and OFF at 128.5 us. TDI low leaves test mode
* at 133.5 us. SET dwells 30 us after a precharge of the meter line, GATE
* 50 us from the tap voltage, about eight time constants of the 100 pF
* cable behind the 60 kOhm isolation.

Vrst   rst_force 0 PWL(0 0 10u 0 10.002u {vddd})
Vtck   tck_force 0 PWL(0 0 20.5u 0 20.502u {vddd} 21.000u {vddd} 21.002u 0
+ 21.5u 0 21.502u {vddd} 22.000u {vddd} 22.002u 0 22.5u 0 22.502u {vddd}
+ 23.000u {vddd} 23.002u 0 23.5u 0 23.502u {vddd} 24.000u {vddd} 24.002u 0
+ 24.5u 0 24.502u {vddd} 25.000u {vddd} 25.002u 0 25.5u 0 25.502u {vddd}
+ 26.000u {vddd} 26.002u 0 26.5u 0 26.502u {vddd} 27.000u {vddd} 27.002u 0
+ 27.5u 0 27.502u {vddd} 28.000u {vddd} 28.002u 0 28.5u 0 28.502u {vddd}
+ 29.000u {vddd} 29.002u 0 48.5u 0 48.502u {vddd} 49.000u {vddd} 49.002u 0
+ 78.5u 0 78.502u {vddd} 79.000u {vddd} 79.002u 0 128.5u 0 128.502u {vddd}
+ 129.000u {vddd} 129.002u 0 133.5u 0 133.502u {vddd} 134.000u {vddd} 134.002u 0)
Vtdi   tdi_force 0 PWL(0 0 20.0u 0 20.002u {vddd} 21.0u {vddd} 21.002u 0
+ 22.0u 0 22.002u {vddd} 23.0u {vddd} 23.002u 0 25.0u 0 25.002u {vddd}
+ 26.0u {vddd} 26.002u 0 27.0u 0 27.002u {vddd} 133.0u {vddd} 133.002u 0)

Rrst   rst_force rst_n 1k
Rtck   tck_force tck   1k
Rtdi   tdi_force tdi   1k

* tester pin and cable capacitance, 10 ns with the drivers
Crst   rst_n 0 10p
Ctck   tck   0 10p
Ctdi   tdi   0 10p
