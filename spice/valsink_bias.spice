* ----------------------------------------------------------------------------
* valsink_bias.spice    cascode and amplifier bias from IBIAS
* ----------------------------------------------------------------------------
.subckt valsink_bias ibias vcasc nbias en en_b vdd vss

* ============================================================================
* Amplifier bias
* ============================================================================
* IBIAS diode, two 5 uA units of the amplifier's sinks
XMNB   ibias  ibias  vss    vss  sg13_hv_nmos w=4u   l=4u   ng=2
* XMNG opens the path to nbias while EN is low, so the enable switch holds
* nbias low and the IBIAS diode keeps its bias for the soft-start block
XMNG   ibias  en     nbg    vss  sg13_hv_nmos w=2u   l=0.5u ng=1
XRNB   nbg    nbias  vss         rppd         w=0.5u l=38u  b=0
XCNB   nbias  vss                cap_cmim     w=25u  l=25u
XMNS   nbias  en_b   vss    vss  sg13_hv_nmos w=2u   l=0.5u ng=1

* ============================================================================
* Cascode reference
* ============================================================================
* 10 uA copy of IBIAS
XMNP   pb     nbias  vss    vss  sg13_hv_nmos w=4u   l=4u   ng=2
XMPD   pb     pb     vdd    vdd  sg13_hv_pmos w=8u   l=2u   ng=2
XMPS   vg     pb     vdd    vdd  sg13_hv_pmos w=8u   l=2u   ng=2

* XMFR copies the follower's Vgs, so vcasc sits at the reference node vr.
XMFR   vg     vg     vr     vss  sg13_hv_nmos w=50u  l=1u   ng=2
XCVG   vg     vss                cap_cmim     w=52u  l=52u

* The dense diode rises with temperature about as fast as the main device's
* saturation voltage, and the rppd drop adds the fixed part of the margin.
XMBC   vr     vr     sc     vss  sg13_hv_nmos w=2u   l=1u   ng=1
XRBC   sc     sw     vss         rppd         w=1u   l=80u  b=0
XMBS   sw     en     vss    vss  sg13_hv_nmos w=10u  l=0.5u ng=1

* ============================================================================
* vcasc follower
* ============================================================================
* XMFO runs at XMFR's current density, so vcasc sits at vr. XMFY takes 15 of
* its 20 uA; the rest, and every extra microampere that an opening string
* draws through XMFO, is mirrored twelve times into vcasc by XMFB. The mirror
* node y stays at low impedance, so the loop has one pole, at vcasc.
XMFO   y      vg     vcasc  vss  sg13_hv_nmos w=100u l=1u   ng=4
XMFY   y      pb     vdd    vdd  sg13_hv_pmos w=12u  l=2u   ng=3
XMFD   y      y      vdd    vdd  sg13_hv_pmos w=2.5u l=0.5u ng=1
XMFB   vcasc  y      vdd    vdd  sg13_hv_pmos w=30u  l=0.5u ng=12

* eight copies of the reference stack sink the follower's 80 uA
XMBCO  vcasc  vcasc  sco    vss  sg13_hv_nmos w=16u  l=1u   ng=8
XRBCO  sco    swo    vss         rppd         w=8u   l=80u  b=0
XMBSO  swo    en     vss    vss  sg13_hv_nmos w=80u  l=0.5u ng=8

* 4 pF against the array's cascode gates
XCVC   vcasc  vss                cap_cmim     w=52u  l=52u

* ============================================================================
* Enable
* ============================================================================
* XMEC and XMEG lift vcasc and the follower's gate over about a microsecond,
* so that the gate of the array is down before the cascodes' sources rise.
* With short devices vcasc rose in 150 ns while the gate still stood, and
* the channel current rose 54% at each EN fall (design note 34).
XMEC   vcasc  en     vdd    vdd  sg13_hv_pmos w=0.5u l=4u   ng=1
XMEP   pb     en     vdd    vdd  sg13_hv_pmos w=2u   l=0.5u ng=1
XMEG   vg     en     vdd    vdd  sg13_hv_pmos w=0.5u l=4u   ng=1
XMEY   y      en     vdd    vdd  sg13_hv_pmos w=2u   l=0.5u ng=1

.ends valsink_bias
