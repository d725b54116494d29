ls_flip: level shifter up and down at the corner supplies
* ----------------------------------------------------------------------------
* ls_flip.sp    Level shifter flip delays and static current
* ----------------------------------------------------------------------------
.include ../../spice/valsink_ls.spice

* ============================================================================
* Supplies and input
* ============================================================================
Vdd   vdd   0 {vdd}
Vddd  vddd  0 {vddd}
Vclr  clr   0 0

Vin   in_src 0 PWL(0n 0  100n 0  101n {vddd}  600n {vddd}  601n 0)
Rin   in_src in 1k

* ============================================================================
* Shifter and loads
* ============================================================================
Xls   in out out_b clr vddd vdd 0 valsink_ls

* Each output of trim bit 0 drives one gate of each of the 32 transmission
* gates of the tree's level 0: 16 PMOS of 20u x 0.4u and 16 NMOS of
* 2u x 0.45u, with their channels at the tap voltage, more than any other
* shifter carries. load_pf reads it with the route from the charge drawn on
* the rising edge.
Vtap  tap   0 {vdd-0.6}
Vload out   out_load 0
XPl_out_0  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_1  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_2  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_3  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_4  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_5  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_6  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_7  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_8  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_9  tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_10 tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_11 tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_12 tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_13 tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_14 tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_15 tap out_load tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XNl_out_0  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_1  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_2  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_3  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_4  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_5  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_6  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_7  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_8  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_9  tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_10 tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_11 tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_12 tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_13 tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_14 tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_15 tap out_load tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1

XPl_out_b_0  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_1  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_2  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_3  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_4  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_5  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_6  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_7  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_8  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_9  tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_10 tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_11 tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_12 tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_13 tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_14 tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XPl_out_b_15 tap out_b tap vdd sg13_hv_pmos w=20u l=0.4u  ng=2
XNl_out_b_0  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_1  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_2  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_3  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_4  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_5  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_6  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_7  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_8  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_9  tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_10 tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_11 tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_12 tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_13 tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_14 tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1
XNl_out_b_15 tap out_b tap 0   sg13_hv_nmos w=2u  l=0.45u ng=1

* route to the set network, about 500 um of Metal2
Xw_out   out_load 0 cparasitic c=100f
Xw_out_b out_b 0 cparasitic c=100f

* ============================================================================
* Run and measure
* ============================================================================
.control
save in out out_b vdd vddd vdd#branch vddd#branch vload#branch
tran 0.5n 1100n

let vdd_half  = vdd[0] / 2
let vddd_half = vddd[0] / 2

meas tran t_up     when v(out)=$&vdd_half rise=1
meas tran t_in_up  when v(in)=$&vddd_half rise=1
meas tran t_dn     when v(out)=$&vdd_half fall=1
meas tran t_in_dn  when v(in)=$&vddd_half fall=1
meas tran out_hi   find v(out)   at=550n
meas tran out_b_lo find v(out_b) at=550n
meas tran out_lo   find v(out)   at=1050n
meas tran q_up     integ i(Vload) from=100n to=300n
meas tran idd_hi   avg i(Vdd)  from=450n  to=550n
meas tran idd_lo   avg i(Vdd)  from=950n  to=1050n
meas tran iddd_hi  avg i(Vddd) from=450n  to=550n
meas tran iddd_lo  avg i(Vddd) from=950n  to=1050n

let flip_up_ns = (t_up - t_in_up) * 1e9
let flip_dn_ns = (t_dn - t_in_dn) * 1e9
let load_pf    = q_up / vdd[0] * 1e12
let istatic_na = 1e9 * max(abs(idd_hi) + abs(iddd_hi), abs(idd_lo) + abs(iddd_lo))

echo "flip_up_ns = $&flip_up_ns"
echo "flip_dn_ns = $&flip_dn_ns"
echo "out_high_v = $&out_hi"
echo "out_low_v = $&out_lo"
echo "istatic_na = $&istatic_na"
echo "load_pf = $&load_pf"
.endc
.end
