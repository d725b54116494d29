* ----------------------------------------------------------------------------
* valsink_core.spice    Valsink analog core with its level shifters
* ----------------------------------------------------------------------------
* Leaf cells come from the sign-off netlist (schematic or extracted), so
* they are not included here.

.subckt valsink_core vdd vddd vss led1 led2 vref ibias atest en soft
+ trim0 trim1 trim2 trim3 trim4 sel_rep sel_set sel_gate open1 open2
+ gate_drive gate clr clr_b

* gate_drive and gate are one net, joined by the parent. The stability
* bench opens the loop there with its probe.

* ============================================================================
* Supervisor and level shifters
* ============================================================================
Xpok   vddd clr clr_b vdd vss valsink_pok

Xls_en   en       en_h      en_h_b      clr vddd vdd vss valsink_ls
Xls_soft soft     soft_h    soft_h_b    clr vddd vdd vss valsink_ls
Xls_t0   trim0    t0        t0_b        clr vddd vdd vss valsink_ls
Xls_t1   trim1    t1        t1_b        clr vddd vdd vss valsink_ls
Xls_t2   trim2    t2        t2_b        clr vddd vdd vss valsink_ls
Xls_t3   trim3    t3        t3_b        clr vddd vdd vss valsink_ls
Xls_t4   trim4    t4        t4_b        clr vddd vdd vss valsink_ls
Xls_rep  sel_rep  sel_rep_h sel_rep_h_b clr vddd vdd vss valsink_ls
Xls_set  sel_set  sel_set_h sel_set_h_b clr vddd vdd vss valsink_ls
Xls_gate sel_gate sel_gate_h sel_gate_h_b clr vddd vdd vss valsink_ls

* ============================================================================
* Soft start
* ============================================================================
* The amplifier and the detectors run on en_ok, which follows EN once VDD
* has settled. The bias keeps the pin's EN, so vcasc is up before en_ok.
Xss    ibias tap en_h en_h_b soft_h soft_h_b clr en_ok en_ok_b vdd vss
+      valsink_ss

* ============================================================================
* Regulation loop
* ============================================================================
Xbias  ibias vcasc nbias en_h en_h_b vdd vss valsink_bias
Xea    vref tap gate_drive nbias en_ok en_ok_b vdd vss valsink_ea
Xset   vdd sd tap t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b vss valsink_set
Xarray gate vcasc sd rd led1 led2 vdd vss valsink_array

* ============================================================================
* Test mux
* ============================================================================
Xmux   rd tap gate atest sel_rep_h sel_rep_h_b sel_set_h sel_set_h_b
+      sel_gate_h sel_gate_h_b vdd vss valsink_mux

* ============================================================================
* Open-LED detectors
* ============================================================================
Xold1  led1  ibias en_ok clr flag1 vdd vss valsink_old
Xold2  led2  ibias en_ok clr flag2 vdd vss valsink_old
Xlsd1  flag1 clr open1 vddd vdd vss valsink_lsd
Xlsd2  flag2 clr open2 vddd vdd vss valsink_lsd

* ============================================================================
* Estimated wire loads outside the mirror array
* ============================================================================
* The array's own wiring comes with its extracted netlist (gate 4.4 pF,
* vcasc 6.4 pF, each LED bus 2.7 pF, sd and rd 46 fF); what stays here are
* the routes between the blocks, which are not drawn yet.
* gate: amplifier output to the array edge, about 250 um of Metal3
Xwire_gate  gate  vss cparasitic c=50f
* vcasc: bias block to the array edge, about 250 um of Metal3
Xwire_vcasc vcasc vss cparasitic c=50f
* LED buses from the array's ends to the pads, about 300 um of TopMetal1
Xwire_led1  led1  vss cparasitic c=100f
Xwire_led2  led2  vss cparasitic c=100f
* sense and replica drains to the set network and the mux, about 200 um
Xwire_sd    sd    vss cparasitic c=40f
Xwire_rd    rd    vss cparasitic c=40f
* set tap to amplifier and mux, all outside the array
Xwire_tap   tap   vss cparasitic c=60f
* ATEST from the mux to its pad
Xwire_atest atest vss cparasitic c=150f

* Control routes from the shifters, about 200 um of Metal2 each. The tap
* tree's own gate load is in the set network's netlist.
Xwire_en    en_ok    vss cparasitic c=40f
Xwire_en_b  en_ok_b  vss cparasitic c=40f
Xwire_t0    t0       vss cparasitic c=40f
Xwire_t0_b  t0_b     vss cparasitic c=40f
Xwire_t1    t1       vss cparasitic c=40f
Xwire_t1_b  t1_b     vss cparasitic c=40f
Xwire_t2    t2       vss cparasitic c=40f
Xwire_t2_b  t2_b     vss cparasitic c=40f
Xwire_t3    t3       vss cparasitic c=40f
Xwire_t3_b  t3_b     vss cparasitic c=40f
Xwire_t4    t4       vss cparasitic c=40f
Xwire_t4_b  t4_b     vss cparasitic c=40f
Xwire_rep   sel_rep_h  vss cparasitic c=40f
Xwire_set   sel_set_h  vss cparasitic c=40f
Xwire_gsel  sel_gate_h vss cparasitic c=40f
* flags from the down shifters to the OPEN pads
Xwire_flag1 open1    vss cparasitic c=60f
Xwire_flag2 open2    vss cparasitic c=60f

.ends valsink_core
