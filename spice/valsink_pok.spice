* ----------------------------------------------------------------------------
* valsink_pok.spice    VDDD-present detector
* ----------------------------------------------------------------------------
.subckt valsink_pok vddd clr clr_b vdd vss

* ============================================================================
* Detector
* ============================================================================
XMp_load  sense vss   vdd vdd sg13_hv_pmos w=0.3u l=25u  ng=1  $ about 1 uA at 3.6 V
XMn_det   sense vddd  vss vss sg13_hv_nmos w=2u   l=1u   ng=1

* hysteresis, extra pull-down while VDDD is seen present
XMn_hys   sense vddd  hys vss sg13_hv_nmos w=2u   l=1u   ng=1
XMn_hen   hys   clr_b vss vss sg13_hv_nmos w=2u   l=1u   ng=1
* 150 fF slows the snap of the hysteresis loop to volts per microsecond
* against the 1 uA load, and filters fast VDDD glitches. It is tied to VDD,
* not VSS, so the sense node follows a fast VDD ramp at once, where the
* 1 uA load alone would leave the shifters uncleared for about 0.6 us.
XCsense   sense vdd            cap_cmim     w=10u  l=10u

* ============================================================================
* Output inverters
* ============================================================================
XMi1_p  clr_b sense vdd vdd sg13_hv_pmos w=0.5u l=2u   ng=1  $ long, limits crowbar on slow ramps
XMi1_n  clr_b sense vss vss sg13_hv_nmos w=0.5u l=2u   ng=1
XMi2_p  clr   clr_b vdd vdd sg13_hv_pmos w=4u   l=0.4u ng=1  $ drives nine shifter clears
XMi2_n  clr   clr_b vss vss sg13_hv_nmos w=2u   l=0.45u ng=1

.ends valsink_pok
