* ----------------------------------------------------------------------------
* stb_circuit.spice    circuit of the stability decks, gate net opened
* ----------------------------------------------------------------------------
* The core and the controller as in the top level, with the gate net opened
* between the amplifier output (gate, named as in the top level so that the
* operating-point guess reaches it) and the array gate (b), a Tian probe in
* the opening, and both LED loads. Each LED supply stands on the node
* "supplies", the LED's forward voltage at 24 mA and this temperature, or on
* VSS; the deck that includes this file places Vsupply1 and Vsupply2.
Xcore vdd vddd 0 led1 led2 vref ibias atest en soft trim0 trim1 trim2 trim3
+     trim4 sel_rep sel_set sel_gate open1 open2 gate b clr clr_b valsink_core
Xlsd_pok clr_b clr pok vddd vdd 0 valsink_lsd
Xtmc  tck tdi rst_n pok sel_rep sel_set sel_gate vddd 0 valsink_tmc

* Tian probe
Vprobe b gate dc 0 ac 0
Iprobe 0 b dc 0 ac 0

* LED loads
Iforward 0 forward 24m
Dforward forward 0 led_white
Eforward supplies 0 forward 0 1
Xled1    supply1 led1 led_load
Xled2    supply2 led2 led_load
