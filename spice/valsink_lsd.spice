* ----------------------------------------------------------------------------
* valsink_lsd.spice    VDD to VDDD down shifter with clear
* ----------------------------------------------------------------------------
.subckt valsink_lsd in clr out vddd vdd vss

* ============================================================================
* Clear gating on VDD
* ============================================================================
XMCP   clr_b  clr    vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
XMCN   clr_b  clr    vss    vss  sg13_hv_nmos w=0.5u l=0.5u ng=1

* x is low only while in is high and clr is low
XMAP   x      in     vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
XMBP   x      clr_b  vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
XMAN   x      in     m      vss  sg13_hv_nmos w=1u   l=0.5u ng=1
XMBN   m      clr_b  vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1

* ============================================================================
* Output inverter on VDDD
* ============================================================================
* The gate swings to VDD, above the source, so the PMOS is off without any
* static current. It must pull the pad's 100 kOhm to VDDD with 1.08 V of
* gate drive at ss and -20 C.
XMOP   out    x      vddd   vddd sg13_hv_pmos w=10u  l=0.4u ng=2
XMON   out    x      vss    vss  sg13_hv_nmos w=4u   l=0.45u ng=2

.ends valsink_lsd
