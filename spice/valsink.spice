* ----------------------------------------------------------------------------
* valsink.spice    Valsink top level, core and test-mode controller
* ----------------------------------------------------------------------------
.include valsink_core.spice
.include ../build/tmc/valsink_tmc.spice

.subckt valsink vdd vddd vss led1 led2 vref ibias atest en soft
+ trim0 trim1 trim2 trim3 trim4 tck tdi rst_n open1 open2

Xcore vdd vddd vss led1 led2 vref ibias atest en soft
+     trim0 trim1 trim2 trim3 trim4 sel_rep sel_set sel_gate open1 open2
+     gate gate clr clr_b valsink_core

* controller reset while VDDD is absent, from the VDDD detector
Xlsd_pok clr_b clr pok vddd vdd vss valsink_lsd

Xtmc  tck tdi rst_n pok sel_rep sel_set sel_gate vddd vss valsink_tmc

* selects run about 300 um from the controller to the shifters
Xwire_sel_rep  sel_rep  vss cparasitic c=40f
Xwire_sel_set  sel_set  vss cparasitic c=40f
Xwire_sel_gate sel_gate vss cparasitic c=40f

.ends valsink
