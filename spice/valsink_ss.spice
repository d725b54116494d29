* ----------------------------------------------------------------------------
* valsink_ss.spice    soft start and VDD detector
* ----------------------------------------------------------------------------
.subckt valsink_ss ibias tap en en_b soft soft_b clr en_ok en_ok_b vdd vss

* ============================================================================
* Bias from IBIAS
* ============================================================================
* sinks scaled by W/L from the 10 uA IBIAS diode (W/L = 1)
XNT    tail   ibias  vss    vss  sg13_hv_nmos w=1u   l=20u  ng=1
XNI1   ra     ibias  vss    vss  sg13_hv_nmos w=1u   l=10u  ng=1
XNPB   pbias  ibias  vss    vss  sg13_hv_nmos w=1u   l=20u  ng=1
XNS2   det    ibias  vss    vss  sg13_hv_nmos w=1u   l=40u  ng=1
* ramp slope and ramp end, about 20 nA and 0.1 uA
XNC    rc     ibias  vss    vss  sg13_hv_nmos w=0.5u l=200u ng=1
XNOF   ry     ibias  vss    vss  sg13_hv_nmos w=0.5u l=40u  ng=1

* PMOS reference, unit 2u/10u carries a quarter of it
XPB    pbias  pbias  vdd    vdd  sg13_hv_pmos w=4u   l=10u  ng=2

* ============================================================================
* VDD detector
* ============================================================================
* VDD is above threshold when VDD - I1 R1 > I2 R2, about 2.5 V. Both terms
* follow the rppd sheet, so the threshold spreads by about 10%.
XR1a   vdd    r1m    vss         rppd         w=0.5u l=1250u b=0
XR1b   r1m    ra     vss         rppd         w=0.5u l=1250u b=0
XP2a   rb     pbias  vdd    vdd  sg13_hv_pmos w=8u   l=10u  ng=4
XR2a   rb     r2m    vss         rppd         w=0.5u l=1250u b=0
XR2b   r2m    vss    vss         rppd         w=0.5u l=1230u b=0

* hysteresis, extra I2 while VDD is seen below
XP2b   hys    pbias  vdd    vdd  sg13_hv_pmos w=2u   l=20u  ng=1
XP2s   rb     det    hys    vdd  sg13_hv_pmos w=2u   l=0.4u ng=1

* comparator, det high when VDD is above. The PMOS stage cannot pull det
* up while VDD is too low to bias it, so det starts low.
XM1    m3     rb     tail   vss  sg13_hv_nmos w=4u   l=4u   ng=1
XM2    out1   ra     tail   vss  sg13_hv_nmos w=4u   l=4u   ng=1
XM3    m3     m3     vdd    vdd  sg13_hv_pmos w=2u   l=10u  ng=1
XM4    out1   m3     vdd    vdd  sg13_hv_pmos w=2u   l=10u  ng=1
XM5    det    out1   vdd    vdd  sg13_hv_pmos w=4u   l=10u  ng=2

* long inverter, det rises slowly near the threshold
XIa_p  clear  det    vdd    vdd  sg13_hv_pmos w=0.5u l=2u   ng=1
XIa_n  clear  det    vss    vss  sg13_hv_nmos w=0.5u l=2u   ng=1

* ============================================================================
* Delay
* ============================================================================
* dly hangs from VDD by its capacitor, so it starts at VDD when VDD steps
* up, and falls at about 0.1 uA once the detector sees VDD above its
* threshold, so ready rises some 20 us later. Nothing pulls dly up at DC.
* A precharge switch made every operating point fail to converge, because
* as the gmin steps fell it turned on for a while and flipped the whole
* loop off and on again.
XIb_p  clear_b clear  vdd    vdd  sg13_hv_pmos w=0.5u l=0.4u ng=1
XIb_n  clear_b clear  vss    vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
XCD    vdd    dly                cap_cmim     w=27u  l=27u
XNDW   dly    clear_b dsink  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
XNDS   dsink  ibias  vss    vss  sg13_hv_nmos w=0.5u l=40u  ng=1

XId_p  ready  dly    vdd    vdd  sg13_hv_pmos w=0.5u l=2u   ng=1
XId_n  ready  dly    vss    vss  sg13_hv_nmos w=0.5u l=2u   ng=1

* ============================================================================
* Gated enable
* ============================================================================
XIc_p  clr_b  clr    vdd    vdd  sg13_hv_pmos w=1u   l=0.4u ng=1
XIc_n  clr_b  clr    vss    vss  sg13_hv_nmos w=0.5u l=0.45u ng=1

* hold = not (en and clr_b and ready)
XGh_p1 hold   en     vdd    vdd  sg13_hv_pmos w=2u   l=0.4u ng=1
XGh_p2 hold   clr_b  vdd    vdd  sg13_hv_pmos w=2u   l=0.4u ng=1
XGh_p3 hold   ready  vdd    vdd  sg13_hv_pmos w=2u   l=0.4u ng=1
XGh_n1 hold   en     h1     vss  sg13_hv_nmos w=3u   l=0.45u ng=1
XGh_n2 h1     clr_b  h2     vss  sg13_hv_nmos w=3u   l=0.45u ng=1
XGh_n3 h2     ready  vss    vss  sg13_hv_nmos w=3u   l=0.45u ng=1

* outputs drive about 0.5 pF each
XIe_p  en_ok  hold   vdd    vdd  sg13_hv_pmos w=6u   l=0.4u ng=2
XIe_n  en_ok  hold   vss    vss  sg13_hv_nmos w=3u   l=0.45u ng=2
XIf_p  en_ok_b en_ok vdd    vdd  sg13_hv_pmos w=6u   l=0.4u ng=2
XIf_n  en_ok_b en_ok vss    vss  sg13_hv_nmos w=3u   l=0.45u ng=2

* ============================================================================
* SOFT latch
* ============================================================================
* follows SOFT while held, keeps it through the ramp
XLa_p  sl     sl_b   vdd    vdd  sg13_hv_pmos w=0.5u l=2u   ng=1
XLa_n  sl     sl_b   vss    vss  sg13_hv_nmos w=0.5u l=2u   ng=1
XLb_p  sl_b   sl     vdd    vdd  sg13_hv_pmos w=0.5u l=2u   ng=1
XLb_n  sl_b   sl     vss    vss  sg13_hv_nmos w=0.5u l=2u   ng=1
XLs_n1 sl_b   soft   ls1    vss  sg13_hv_nmos w=2u   l=0.45u ng=1
XLs_n2 ls1    hold   vss    vss  sg13_hv_nmos w=2u   l=0.45u ng=1
XLr_n1 sl     soft_b lr1    vss  sg13_hv_nmos w=2u   l=0.45u ng=1
XLr_n2 lr1    hold   vss    vss  sg13_hv_nmos w=2u   l=0.45u ng=1

* run = sl and en_ok
XGr_p1 run_b  sl     vdd    vdd  sg13_hv_pmos w=1u   l=0.4u ng=1
XGr_p2 run_b  en_ok  vdd    vdd  sg13_hv_pmos w=1u   l=0.4u ng=1
XGr_n1 run_b  sl     r1     vss  sg13_hv_nmos w=1u   l=0.45u ng=1
XGr_n2 r1     en_ok  vss    vss  sg13_hv_nmos w=1u   l=0.45u ng=1
XIu_p  run    run_b  vdd    vdd  sg13_hv_pmos w=1u   l=0.4u ng=1
XIu_n  run    run_b  vss    vss  sg13_hv_nmos w=0.5u l=0.45u ng=1

* ============================================================================
* Ramp
* ============================================================================
* While held, S1 makes XMV a diode and the stack XMV, XDB carries I_max
* (1.4 uA), so rc rests at the stack's voltage for that current. Once
* released, rc falls at I_c / C (20 nA, 6.8 pF) and the stack current falls
* nearly exponentially through moderate inversion. When it drops below
* XNOF's 0.1 uA, ry falls to VSS and the ramp device is off.
XPM    dv     pbias  vdd    vdd  sg13_hv_pmos w=12u  l=10u  ng=6
XS1n   dv     hold   rc     vss  sg13_hv_nmos w=1u   l=0.45u ng=1
XS1p   dv     en_ok  rc     vdd  sg13_hv_pmos w=1u   l=0.4u ng=1
XCR    rc     vss                cap_cmim     w=67.5u l=67.5u

* wide XMV stays near weak inversion, so the stack law is closer to
* exponential
XMV    dv     rc     ry     vss  sg13_hv_nmos w=8u   l=1u   ng=2
* 2u/2u keeps the ratio to XMR within 2% from -20 to 90 C, where a 1u/1u
* diode moves it by 30%
XDB    ry     ry     vss    vss  sg13_hv_nmos w=2u   l=2u   ng=1

* gate switch, open and grounded unless the ramp runs
XSW    ry     run    rg     vss  sg13_hv_nmos w=2u   l=0.45u ng=1
XSD    rg     run_b  vss    vss  sg13_hv_nmos w=2u   l=0.45u ng=1

* ramp device, about 215 times XDB, starts near 0.3 mA, above the largest
* I_th = 0.6 V / (R_above + R_tree) of any code and corner
XMR    tap    rg     vss    vss  sg13_hv_nmos w=240u l=1u   ng=24

.ends valsink_ss
