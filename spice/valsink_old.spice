* ----------------------------------------------------------------------------
* valsink_old.spice    open-LED detector with deglitch
* ----------------------------------------------------------------------------
.subckt valsink_old led ibias en clr flag vdd vss

* ============================================================================
* Pin input
* ============================================================================
* gate on VDD like the units' protection device, so a 5.4 V pin is clipped
XMSER  led    vdd    pin    vss  sg13_hv_nmos w=2u   l=0.5u ng=1
* 0.5 uA keeps the series device conducting when the pin is high
XMPLD  pin    ibias  vss    vss  sg13_hv_nmos w=0.4u l=8u   ng=1

* ============================================================================
* Bias
* ============================================================================
* 2 uA from the IBIAS diode into the PMOS reference
XMNR   pbd    ibias  vss    vss  sg13_hv_nmos w=0.8u l=4u   ng=1
XMPR   pbd    pbd    vdd    vdd  sg13_hv_pmos w=2u   l=4u   ng=1

* ============================================================================
* Threshold
* ============================================================================
* 4 uA through 87 kOhm gives V_OL, and 0.5 uA more while the pin is seen
* low gives the hysteresis
XMPV   vol    pbd    vdd    vdd  sg13_hv_pmos w=4u   l=4u   ng=1
XMPH   hs     pbd    vdd    vdd  sg13_hv_pmos w=0.5u l=4u   ng=1
XMHS   vol    pin_ok hs     vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
XRVOL  vol    vss    vss         rppd         w=0.5u l=168u b=0

* ============================================================================
* Comparator
* ============================================================================
* PMOS pair, the pin sits near VSS at the threshold
XMPT   cs     pbd    vdd    vdd  sg13_hv_pmos w=2u   l=4u   ng=1
XM1    d1     pin    cs     vdd  sg13_hv_pmos w=4u   l=2u   ng=1
XM2    out1   vol    cs     vdd  sg13_hv_pmos w=4u   l=2u   ng=1
XM3    d1     d1     vss    vss  sg13_hv_nmos w=2u   l=4u   ng=1
XM4    out1   d1     vss    vss  sg13_hv_nmos w=2u   l=4u   ng=1

* second stage, low is high: s2 rises while the pin is below the threshold
XMP2   s2     pbd    vdd    vdd  sg13_hv_pmos w=1u   l=4u   ng=1
XM5    s2     out1   vss    vss  sg13_hv_nmos w=1u   l=1u   ng=1

XMIP   pin_ok s2     vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
XMIN   pin_ok s2     vss    vss  sg13_hv_nmos w=0.5u l=0.5u ng=1

* ============================================================================
* Deglitch timer
* ============================================================================
* 0.5 uA into 4 pF reaches the inverter's threshold in about 13 us
XMPC   cc     pbd    vdd    vdd  sg13_hv_pmos w=0.5u l=4u   ng=1
XMCS   tim    pin_ok cc     vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
XCT    tim    vss                cap_cmim     w=52u  l=52u
XMD1   tim    pin_ok vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1
XMD2   tim    en_b   vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1
XMD3   tim    clr    vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1

* Long devices limit the crowbar current while tim ramps through the
* threshold at 0.12 V/us. tim has no snap back: a latch there made the
* operating point with a pin open fail its gmin steps (design note 32).
XMTP   tim_b  tim    vdd    vdd  sg13_hv_pmos w=0.5u l=2u   ng=1
XMTN   tim_b  tim    vss    vss  sg13_hv_nmos w=0.5u l=2u   ng=1

* ============================================================================
* Flag gating
* ============================================================================
XMEP   en_b   en     vdd    vdd  sg13_hv_pmos w=1u   l=0.5u ng=1
XMEN   en_b   en     vss    vss  sg13_hv_nmos w=0.5u l=0.5u ng=1

* flag = tim high, en high and clr low
XMG1   g1     tim_b  vdd    vdd  sg13_hv_pmos w=2u   l=0.5u ng=1
XMG2   g2     en_b   g1     vdd  sg13_hv_pmos w=2u   l=0.5u ng=1
XMG3   flag   clr    g2     vdd  sg13_hv_pmos w=2u   l=0.5u ng=1
XMG4   flag   tim_b  vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1
XMG5   flag   en_b   vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1
XMG6   flag   clr    vss    vss  sg13_hv_nmos w=1u   l=0.5u ng=1

.ends valsink_old
