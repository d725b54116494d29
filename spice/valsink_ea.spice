* ----------------------------------------------------------------------------
* valsink_ea.spice    two-stage Miller error amplifier
* ----------------------------------------------------------------------------
.subckt valsink_ea vref tap gate nbias en en_b vdd vss

* ============================================================================
* Bias
* ============================================================================
* tail, 5 uA unit sink
XMT    tail   nbias  tsw    vss  sg13_hv_nmos w=2u   l=4u   ng=1
XMTE   tsw    en     vss    vss  sg13_hv_nmos w=2u   l=0.5u ng=1

* clamp reference, 40 uA, four units of the IBIAS diode
XMNP   pbias  nbias  vss    vss  sg13_hv_nmos w=16u  l=4u   ng=8
XMPD   pbias  pbias  vdd    vdd  sg13_hv_pmos w=64u  l=4u   ng=8

* ============================================================================
* Input stage
* ============================================================================
* long L for offset, Vov near 0.3 V keeps the pair in strong inversion
XM1    mir    vref   tail   vss  sg13_hv_nmos w=3u   l=10u  ng=1
XM2    out1   tap    tail   vss  sg13_hv_nmos w=3u   l=10u  ng=1
* mirror at the current density of XM6
XM3    mir    mir    vdd    vdd  sg13_hv_pmos w=20u  l=2u   ng=2
XM4    out1   mir    vdd    vdd  sg13_hv_pmos w=20u  l=2u   ng=2

* ============================================================================
* Output stage
* ============================================================================
* gm near 1.2 mS puts gm/Cgate well above the loop crossover
XM6    drv    out1   vdd    vdd  sg13_hv_pmos w=200u l=0.5u ng=20
* 100 uA sink, twenty 5 uA units
XM7    gate   nbias  vss    vss  sg13_hv_nmos w=40u  l=4u   ng=20

* Miller compensation with nulling resistor
XRZ    out1   cz     vss         rppd         w=1u   l=23u  b=0
XCC    cz     gate               cap_cmim     w=90u  l=90u

* ============================================================================
* Gate clamp
* ============================================================================
* XML sits in triode while the loop regulates. It saturates, and drv rises
* to VDD, once the gate reaches the Vgs at which the replica XMRD carries
* its 40 uA, so a channel holds about 34 mA at most. The clamped current
* follows that 40 uA one for one, so the reference mirror (XMNP, XMPD,
* XMPR) is sized for matching as well as the three clamp devices.
XMPR   vlim   pbias  vdd    vdd  sg13_hv_pmos w=64u  l=4u   ng=8
XMLD   vlim   vlim   rep    vss  sg13_hv_nmos w=24u  l=6u   ng=4
* W/L sets the clamp level, L = 4u for area; 1u wide changes it by 3%
XMRD   rep    rep    vss    vss  sg13_hv_nmos w=35u  l=4u   ng=4
* 2.5 times XMLD for the 100 uA of XM7
XML    drv    vlim   gate   vss  sg13_hv_nmos w=60u  l=6u   ng=10

* ============================================================================
* Enable
* ============================================================================
XMEO   out1   en     vdd    vdd  sg13_hv_pmos w=2u   l=0.5u ng=1
XMEP   pbias  en     vdd    vdd  sg13_hv_pmos w=2u   l=0.5u ng=1
* gate discharge through about 5 kOhm, so the array turns off over about 0.5 us
XMDIS  dis    en_b   vss    vss  sg13_hv_nmos w=4u   l=0.5u ng=1
XRDIS  gate   dis    vss         rppd         w=1u   l=19u  b=0

* ============================================================================
* VREF pull-up
* ============================================================================
* an open VREF rises to VDD and turns the channels off
XMPU   vref   vss    vdd    vdd  sg13_hv_pmos w=1u   l=40u  ng=1

.ends valsink_ea
