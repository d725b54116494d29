* ----------------------------------------------------------------------------
* valsink_array.spice    mirror array, sense, replica and two channels
* ----------------------------------------------------------------------------

* ============================================================================
* Unit stack
* ============================================================================
.subckt valsink_unit d g vcasc vdd s vss
* protection device, gate on vdd, keeps the cascode near 2 V at LED = 3.6 V
XMP d   vdd  nc  vss sg13_hv_nmos w=100u l=0.5u ng=1
* cascode, L = 1u for output resistance, wide for a low saturation voltage
XMC nc  vcasc nm vss sg13_hv_nmos w=300u l=1u ng=3
* main device, 200 um2 of gate for a 0.5% unit current sigma, Vov near 0.19 V at 0.5 mA
XMM nm  g    s   vss sg13_hv_nmos w=200u l=1u ng=2
.ends valsink_unit

* ============================================================================
* Array
* ============================================================================
.subckt valsink_array gate vcasc sd rd led1 led2 vdd vss

* sense and replica
Xsense sd gate vcasc vdd vss vss valsink_unit
Xrep   rd gate vcasc vdd vss vss valsink_unit

* channel 1, 48 units
Xa1   led1 gate vcasc vdd vss vss valsink_unit
Xa2   led1 gate vcasc vdd vss vss valsink_unit
Xa3   led1 gate vcasc vdd vss vss valsink_unit
Xa4   led1 gate vcasc vdd vss vss valsink_unit
Xa5   led1 gate vcasc vdd vss vss valsink_unit
Xa6   led1 gate vcasc vdd vss vss valsink_unit
Xa7   led1 gate vcasc vdd vss vss valsink_unit
Xa8   led1 gate vcasc vdd vss vss valsink_unit
Xa9   led1 gate vcasc vdd vss vss valsink_unit
Xa10  led1 gate vcasc vdd vss vss valsink_unit
Xa11  led1 gate vcasc vdd vss vss valsink_unit
Xa12  led1 gate vcasc vdd vss vss valsink_unit
Xa13  led1 gate vcasc vdd vss vss valsink_unit
Xa14  led1 gate vcasc vdd vss vss valsink_unit
Xa15  led1 gate vcasc vdd vss vss valsink_unit
Xa16  led1 gate vcasc vdd vss vss valsink_unit
Xa17  led1 gate vcasc vdd vss vss valsink_unit
Xa18  led1 gate vcasc vdd vss vss valsink_unit
Xa19  led1 gate vcasc vdd vss vss valsink_unit
Xa20  led1 gate vcasc vdd vss vss valsink_unit
Xa21  led1 gate vcasc vdd vss vss valsink_unit
Xa22  led1 gate vcasc vdd vss vss valsink_unit
Xa23  led1 gate vcasc vdd vss vss valsink_unit
Xa24  led1 gate vcasc vdd vss vss valsink_unit
Xa25  led1 gate vcasc vdd vss vss valsink_unit
Xa26  led1 gate vcasc vdd vss vss valsink_unit
Xa27  led1 gate vcasc vdd vss vss valsink_unit
Xa28  led1 gate vcasc vdd vss vss valsink_unit
Xa29  led1 gate vcasc vdd vss vss valsink_unit
Xa30  led1 gate vcasc vdd vss vss valsink_unit
Xa31  led1 gate vcasc vdd vss vss valsink_unit
Xa32  led1 gate vcasc vdd vss vss valsink_unit
Xa33  led1 gate vcasc vdd vss vss valsink_unit
Xa34  led1 gate vcasc vdd vss vss valsink_unit
Xa35  led1 gate vcasc vdd vss vss valsink_unit
Xa36  led1 gate vcasc vdd vss vss valsink_unit
Xa37  led1 gate vcasc vdd vss vss valsink_unit
Xa38  led1 gate vcasc vdd vss vss valsink_unit
Xa39  led1 gate vcasc vdd vss vss valsink_unit
Xa40  led1 gate vcasc vdd vss vss valsink_unit
Xa41  led1 gate vcasc vdd vss vss valsink_unit
Xa42  led1 gate vcasc vdd vss vss valsink_unit
Xa43  led1 gate vcasc vdd vss vss valsink_unit
Xa44  led1 gate vcasc vdd vss vss valsink_unit
Xa45  led1 gate vcasc vdd vss vss valsink_unit
Xa46  led1 gate vcasc vdd vss vss valsink_unit
Xa47  led1 gate vcasc vdd vss vss valsink_unit
Xa48  led1 gate vcasc vdd vss vss valsink_unit

* channel 2, 48 units
Xb1   led2 gate vcasc vdd vss vss valsink_unit
Xb2   led2 gate vcasc vdd vss vss valsink_unit
Xb3   led2 gate vcasc vdd vss vss valsink_unit
Xb4   led2 gate vcasc vdd vss vss valsink_unit
Xb5   led2 gate vcasc vdd vss vss valsink_unit
Xb6   led2 gate vcasc vdd vss vss valsink_unit
Xb7   led2 gate vcasc vdd vss vss valsink_unit
Xb8   led2 gate vcasc vdd vss vss valsink_unit
Xb9   led2 gate vcasc vdd vss vss valsink_unit
Xb10  led2 gate vcasc vdd vss vss valsink_unit
Xb11  led2 gate vcasc vdd vss vss valsink_unit
Xb12  led2 gate vcasc vdd vss vss valsink_unit
Xb13  led2 gate vcasc vdd vss vss valsink_unit
Xb14  led2 gate vcasc vdd vss vss valsink_unit
Xb15  led2 gate vcasc vdd vss vss valsink_unit
Xb16  led2 gate vcasc vdd vss vss valsink_unit
Xb17  led2 gate vcasc vdd vss vss valsink_unit
Xb18  led2 gate vcasc vdd vss vss valsink_unit
Xb19  led2 gate vcasc vdd vss vss valsink_unit
Xb20  led2 gate vcasc vdd vss vss valsink_unit
Xb21  led2 gate vcasc vdd vss vss valsink_unit
Xb22  led2 gate vcasc vdd vss vss valsink_unit
Xb23  led2 gate vcasc vdd vss vss valsink_unit
Xb24  led2 gate vcasc vdd vss vss valsink_unit
Xb25  led2 gate vcasc vdd vss vss valsink_unit
Xb26  led2 gate vcasc vdd vss vss valsink_unit
Xb27  led2 gate vcasc vdd vss vss valsink_unit
Xb28  led2 gate vcasc vdd vss vss valsink_unit
Xb29  led2 gate vcasc vdd vss vss valsink_unit
Xb30  led2 gate vcasc vdd vss vss valsink_unit
Xb31  led2 gate vcasc vdd vss vss valsink_unit
Xb32  led2 gate vcasc vdd vss vss valsink_unit
Xb33  led2 gate vcasc vdd vss vss valsink_unit
Xb34  led2 gate vcasc vdd vss vss valsink_unit
Xb35  led2 gate vcasc vdd vss vss valsink_unit
Xb36  led2 gate vcasc vdd vss vss valsink_unit
Xb37  led2 gate vcasc vdd vss vss valsink_unit
Xb38  led2 gate vcasc vdd vss vss valsink_unit
Xb39  led2 gate vcasc vdd vss vss valsink_unit
Xb40  led2 gate vcasc vdd vss vss valsink_unit
Xb41  led2 gate vcasc vdd vss vss valsink_unit
Xb42  led2 gate vcasc vdd vss vss valsink_unit
Xb43  led2 gate vcasc vdd vss vss valsink_unit
Xb44  led2 gate vcasc vdd vss vss valsink_unit
Xb45  led2 gate vcasc vdd vss vss valsink_unit
Xb46  led2 gate vcasc vdd vss vss valsink_unit
Xb47  led2 gate vcasc vdd vss vss valsink_unit
Xb48  led2 gate vcasc vdd vss vss valsink_unit

* ============================================================================
* Dummies, every terminal on vss
* ============================================================================
* full tiles at both ends of both rows
XDM1  vss vss vss vss sg13_hv_nmos w=200u l=1u ng=2
XDC1  vss vss vss vss sg13_hv_nmos w=300u l=1u ng=3
XDP1  vss vss vss vss sg13_hv_nmos w=100u l=0.5u ng=1
XDM2  vss vss vss vss sg13_hv_nmos w=200u l=1u ng=2
XDC2  vss vss vss vss sg13_hv_nmos w=300u l=1u ng=3
XDP2  vss vss vss vss sg13_hv_nmos w=100u l=0.5u ng=1
XDM3  vss vss vss vss sg13_hv_nmos w=200u l=1u ng=2
XDC3  vss vss vss vss sg13_hv_nmos w=300u l=1u ng=3
XDP3  vss vss vss vss sg13_hv_nmos w=100u l=0.5u ng=1
XDM4  vss vss vss vss sg13_hv_nmos w=200u l=1u ng=2
XDC4  vss vss vss vss sg13_hv_nmos w=300u l=1u ng=3
XDP4  vss vss vss vss sg13_hv_nmos w=100u l=0.5u ng=1

* cascode and protection beside the centre tiles' single main fingers
XDC5  vss vss vss vss sg13_hv_nmos w=300u l=1u ng=3
XDP5  vss vss vss vss sg13_hv_nmos w=100u l=0.5u ng=1
XDC6  vss vss vss vss sg13_hv_nmos w=300u l=1u ng=3
XDP6  vss vss vss vss sg13_hv_nmos w=100u l=0.5u ng=1

.ends valsink_array
