* ----------------------------------------------------------------------------
* array_small.spice    three-unit array for the device count
* ----------------------------------------------------------------------------
.subckt unit d g vcasc vdd s vss
XMP d   vdd   nc vss sg13_hv_nmos w=10u l=0.5u ng=1
XMC nc  vcasc nm vss
+ sg13_hv_nmos w=30u l=1u ng=3
XMM nm  g     s  vss sg13_hv_nmos w = 20u l=1u ng=2 ; main device, two fingers
.ends unit

.subckt bias out vdd vss
XR1 vdd out rppd w=1u l=10u
.ends bias

.subckt array_small gate vcasc sd led vdd vss
Xsense sd  gate vcasc vdd vss vss unit
Xa1    led gate vcasc vdd vss vss unit
Xa2    led gate vcasc vdd vss vss unit
Xbias  vcasc vdd vss bias
XMD    vss vss vss vss sg13_lv_pmos w=1u l=0.13u $ dummy
* XMX  led gate vss vss sg13_hv_nmos w=1u l=1u
.ends array_small
