.. ----------------------------------------------------------------------------
.. datasheet.rst    Valsink two-channel LED sink datasheet
.. ----------------------------------------------------------------------------

=================
Valsink datasheet
=================

1 Description
=============

Valsink is a two-channel constant-current LED sink for IHP SG13G2. Each
channel sinks 24 mA from its LED pin, set by one on-chip rppd resistor that
is trimmed in production through a 5-bit code. A production tester trims
and checks the part without LEDs, through an analog test pin.

The current is copied by a ratioed sense-FET loop. A two-stage Miller error
amplifier drives the shared gate of one sense unit, one test replica unit
and two arrays of 48 identical units. The sense unit draws its current from
VDD through the set resistor, and the amplifier holds the drop from VDD to
the selected tap equal to the 0.6 V reference VREF, which is taken below
VDD. The sense current is then 0.6 V / 1.2 kOhm = 0.5 mA, and each channel
carries 48 times that. Every unit is a stack of three sg13_hv_nmos devices:
the main device on the shared gate, a cascode on the shared bias vcasc, and
a drain-protection device whose gate is on VDD.

1.1 Features
------------

* Two channels of 24 mA, each within 5% after one trim at 27 C, over VDD
  3.0 to 3.6 V and -20 to 90 C.
* LED pin range of 0.7 to 3.6 V, with at most 1% of current change over it.
* Channel-to-channel mismatch of at most 1.5% at 3 sigma.
* 5-bit trim of the set resistor over about +-20% in steps of about 1.3%.
* Test mux to the ATEST pin for the replica current, the set tap and the
  gate, selected by a keyed test-mode controller on two pins.
* Current clamp below 40 mA per channel with VREF open or at 0 V.
* EN and every mux select held off while the logic supply VDDD is absent.
* Quiescent control current of at most 1.2 mA at typical.

1.2 Block diagram
-----------------

The IP is built from the blocks shown below.

.. code-block:: text

     VDD ─┬───────────────┬──────────────────────────────┐
          │ valsink_set    │                              │ VREF = VDD - 0.6 V
          │ rppd string,   │                              │
          │ 32 taps, tree ─┼──► tap ──► valsink_ea ◄──────┘
          └── sd ◄─────────┘               │ gate
                                           ▼
     valsink_array   sense (sd)   replica (rd) ──► valsink_mux ──► ATEST
                     48 units ──► LED1                ▲ tap, gate
                     48 units ──► LED2                │ selects
     IBIAS ──► valsink_bias ──► vcasc, amplifier bias │
     EN, TRIM[4:0] ──► valsink_ls x6 ──► VDD-level controls
     TCK, TDI, RST_N ──► valsink_tmc ──► valsink_ls x3 ─┘
     VDDD ──► valsink_pok ──► clears every shifter while VDDD is absent

The blocks have the following functions.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - valsink_ea
     - Error amplifier. NMOS input pair, PMOS second stage, Miller
       cap_cmim with an rppd nulling resistor. EN low discharges the gate,
       and a clamp keeps each channel below 40 mA in any state.
   * - valsink_set
     - Set network. An rppd string from VDD to the sense drain with 32
       taps, and a tree of transmission gates, one level per trim bit, that
       selects the tap fed to the amplifier. No set current flows through
       a switch.
   * - valsink_array
     - Mirror array. Sense unit, replica unit, 2 x 48 channel units and
       dummies, drawn in common centroid (section 9).
   * - valsink_bias
     - Cascode bias generator from IBIAS, for vcasc and the amplifier
       bias. EN low holds vcasc at VDD.
   * - valsink_mux
     - Analog test mux. A transmission gate from the replica drain to
       ATEST, and switches with 60 kOhm rppd isolation (typical) from the
       tap and from the gate. Break-before-make between states.
   * - valsink_ls
     - Level shifter, one bit from VDDD to VDD with no static current.
   * - valsink_pok
     - VDDD detector in the VDD domain. Holds EN and every mux select off
       and clears the shifters' latches while VDDD is below about 0.7 V.
   * - valsink_tmc
     - Test-mode controller, SystemVerilog on sg13g2_stdcell (section 7).

2 Pins
======

The IP has the following pins. Logic pins are at the VDDD level.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 50

   * - Pin
     - Type
     - Range
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - controller and level-shifter input supply
   * - VSS
     - ground
     - 0 V
     - ground and unit sources
   * - LED1, LED2
     - analog
     - 0.7 to 3.6 V
     - channel sinks, 24 mA each
   * - VREF
     - analog in
     - VDD - 0.6 V
     - reference, weak pull-up to VDD inside
   * - IBIAS
     - analog in
     - 10 uA
     - bias current into the pin
   * - ATEST
     - analog
     - 0 to VDD
     - test pin
   * - EN
     - logic in
     - VDDD
     - enable, active high
   * - TRIM[4:0]
     - logic in
     - VDDD
     - trim code, 16 is mid scale
   * - TCK, TDI
     - logic in
     - VDDD
     - tester key and step pins
   * - RST_N
     - logic in
     - VDDD
     - controller reset from the chip's power-on reset, active low

3 Ratings and operating conditions
==================================

3.1 Absolute maximum ratings
----------------------------

The limits below must never be exceeded. Operation beyond them has not
been simulated.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Condition
     - Limit
     - Held by
   * - Voltage across any device of a channel unit, power-up and EN steps
       included
     - 3.6 V
     - row stack_voltage
   * - LED1, LED2 while VDD is absent
     - 3.6 V
     - supply rule, section 3.3
   * - ATEST driven while VDD is absent
     - never
     - supply rule, section 3.3
   * - Channel current in any state, VREF open or at 0 V included
     - below 40 mA (clamp)
     - rows vref_fault, powerup_peak

3.2 Operating conditions
------------------------

The IP is specified over the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Range
     - Note
   * - VDD
     - 3.0 to 3.6 V
     -
   * - VDDD
     - 1.08 to 1.32 V
     -
   * - Temperature
     - -20 to 90 C
     -
   * - LED1, LED2
     - 0.7 to 3.6 V
     - while conducting
   * - VREF
     - VDD - 0.6 V
     - follows VDD
   * - IBIAS
     - 10 uA
     - into the pin

Every figure in section 4 is simulated at the three corners below. The
process is the kit's, and resistors, capacitors and bipolar devices take
the named case.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 14 14 22

   * - Corner
     - MOS
     - Res, cap
     - VDD
     - VDDD
     - Temperature
   * - tt
     - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - -20 C
   * - ff_hot
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 90 C

Rows with conditions of their own (temperature or VDD) run them at each
corner. The crossings of the ranges (fast devices hot at 3.0 V, slow
devices cold at 3.6 V, and mixed device and passive corners) were run on
the schematic array and are recorded in Valsink corner crossings,
section 2.

3.3 Supply rules
----------------

An LED pin must not exceed 3.6 V while VDD is absent, so the LED supply
must follow VDD up and down. The protection device's gate is on VDD, and
without it the whole LED supply would stand across a 3.3 V device. ATEST
must not be driven while VDD is absent.

VDDD may come and go while VDD is present. While VDDD is below about 0.7 V
the supervisor holds EN and every mux select off, and it clears the level
shifters' latches, so they stay off after VDDD returns until a valid input
sets them.

4 Electrical characteristics
============================

The figures are simulated in ngspice 45 with the kit's models at the
corners of section 3.2, and each is the worst over those corners unless
its row says otherwise. The whole-circuit benches simulate Magic's
extraction of the drawn mirror array with the other blocks as schematics.
Each figure is tagged by the netlist it comes from. Rows marked stretch are
printed and gate nothing. The tables are generated by doc/results_table.py
from a ``signoff run`` report.

.. include:: electrical.rst

5 Typical performance curves
============================

5.1 Loop gain
-------------

Figure 1 shows the loop gain, broken at the gate by a Tian probe, with
both LED pins on the LED load model (one white LED behind 1 m of cable).

.. figure:: plots/loop_gain.png
   :alt: loop gain magnitude and phase

   Figure 1. Loop gain at tt on the extracted array, with the LED pins
   near 0.7 V and near 3.6 V, from the stb bench
   (``signoff sim signoff/valsink.toml stb --corner tt``) of commit
   3fdc472 on 2026-12-23. The phase margin is 85.1 deg with the pins near
   0.7 V and 85.6 deg near 3.6 V, at a unity-gain frequency of 0.664 MHz.

5.2 Enable transient
--------------------

Figure 2 shows power-up with EN high, as VDD, VDDD and the LED supply ramp
together over 10 us, and then EN low at 150 us and high again at 200 us.
The LED supply puts the pins near 3.6 V.

.. figure:: plots/enable.png
   :alt: channel currents, gate and EN against time

   Figure 2. Channel currents, gate and EN at tt on the extracted array,
   from the enable bench (``signoff sim signoff/valsink.toml enable
   --corner tt``) of commit 3fdc472 on 2026-12-23. The bench printed a
   power-up peak of 36.2 mA, a start-up time of 16.3 us from the start of
   the record (the supplies begin to ramp at 1 us) and a settling time of
   4.76 us after EN rises.

During power-up the amplifier's first stage saturates while VDD ramps, and
both channels rise to the clamp for a few microseconds after VDD is final.
The row powerup_peak holds this peak below 40 mA at every corner.

5.3 Model curves
----------------

Figures 3 to 6 come from the real-number model of section 10 with the
parameters of model/params/tt.txt, which the model bench wrote at tt from
commit be9407c (``make model-params``). The curves are swept by
``make model-curves`` and drawn by ``make plots-model`` at commit 269845e.
In the model the temperature acts on the set network alone, because the
amplifier and the array are characterised at the corner's temperature, so
the curves at -20 and 90 C carry the rppd temperature coefficients and
typical devices.

.. figure:: plots/model_trim_code.png
   :alt: channel current against trim code at -20, 27 and 90 C

   Figure 3. Channel current against trim code, VDD 3.3 V, LED pins at
   1.5 V, from the model.

.. figure:: plots/model_led_pin.png
   :alt: channel current against LED pin voltage

   Figure 4. Channel current against LED pin voltage at code 16, the code
   that trims typical parts at 27 C, from the model. The slope changes
   about 1.2 V below VDD, where the drain-protection device stops passing
   the pin voltage on to the cascode.

.. figure:: plots/model_vdd.png
   :alt: channel current against VDD

   Figure 5. Channel current against VDD with VREF = VDD - 0.6 V, code 16,
   LED pins at 1.5 V, from the model.

.. figure:: plots/model_temperature.png
   :alt: channel current after trim against temperature

   Figure 6. Channel current after trim at 27 C against temperature, code
   16, VDD 3.3 V, LED pins at 1.5 V, from the model.

6 Operation
===========

With EN high, the controller locked and the mux off, each channel sinks 48
times the sense current. The cascode holds the main device's drain as the
LED pin moves, and the protection device takes the rest of the pin
voltage, so the cascode sees about 2 V with the pin at 3.6 V and its
impact ionisation stays low.

With EN low the gate is at VSS, the cascode bias at VDD, and no channel
conducts. The gate is discharged over at least 100 ns, and the protection
devices hold every cascode below VDD whatever the LED supply does.

If VREF is open, a weak pull-up takes it to VDD. If VREF is open or at 0 V,
the amplifier's clamp holds each channel below 40 mA, and the clamp stays
clear of regulation at every trim code.

7 Test mode
===========

7.1 Key and states
------------------

After RST_N the controller is locked. TDI is shifted into an 8-bit register
on each rising TCK edge, and the edge that completes the key 8'hA5 (most
significant bit first) enters test mode in state OFF and clears the
register. Each further rising edge with TDI high steps the mux through OFF,
REPLICA, SET, GATE and back to OFF, and an edge with TDI low returns to
the locked state. The three selects are one-hot or all low, and every
select is low while locked.

The controller's registers are cleared asynchronously from two sources,
given in the following table. Either one low holds the controller locked
with every select low, and the first rising TCK edge after both are high
shifts the first key bit.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Reset
     - Source
   * - RST_N
     - pin, from the chip's power-on reset, active low
   * - POK
     - internal, the VDDD detector's clear taken to VDDD level by a down
       shifter, low while VDDD is absent

POK clears the controller after a VDDD drop that the chip's power-on reset
does not see, because the flip-flops would otherwise restart in any state
with RST_N high.

The mux connects ATEST as follows in each state.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - State
     - ATEST
   * - locked, OFF
     - isolated
   * - REPLICA
     - replica unit's drain, through a transmission gate
   * - SET
     - set tap, through 60 kOhm (typical)
   * - GATE
     - gate, through 60 kOhm (typical)

7.2 Timing
----------

The whole-circuit function bench drives the controller with the tester
sequence below, with 1 kOhm drivers and 10 pF of pin and cable capacitance
on each pin. TCK has a period of 1 us during the key, and TDI changes
0.5 us ahead of each rising edge. The following table gives the events of
that sequence.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Time
     - Event
     - State after
   * - 0 to 10 us
     - RST_N low
     - locked
   * - 10 us
     - RST_N rises
     - locked
   * - 20.5 to 27.5 us
     - 8 rising TCK edges, TDI 1 0 1 0 0 1 0 1
     - OFF
   * - 28.5 us
     - rising TCK edge, TDI high
     - REPLICA
   * - 48.5 us
     - rising TCK edge, TDI high
     - SET
   * - 78.5 us
     - rising TCK edge, TDI high
     - GATE
   * - 128.5 us
     - rising TCK edge, TDI high
     - OFF
   * - 133.5 us
     - rising TCK edge, TDI low
     - locked

SET is read 30 us after its edge and GATE 50 us after its edge, with the
tester's instruments as section 8.3 gives them.

The controller is timed for TCK at 10 MHz, ten times the tester's rate,
with TDI, RST_N and POK changing half a period ahead of the rising edge, at
the slow and fast corners of sg13g2_stdcell with a 5% derate. The input
edges in its constraints are those of the bench drivers and of the down
shifter, given in the following table from 20 to 80% of the swing.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Input
     - Driver
     - Edge, 20 to 80%
   * - TCK, TDI, RST_N
     - 1 kOhm into 10 pF
     - 13.9 ns
   * - POK
     - down shifter
     - 2 to 20 ns

8 Trim procedure
================

The set resistor is trimmed once, on the tester, at 27 C. The tester
searches the code on the channel currents, checks the replica and reads
the set tap and the gate through ATEST. The function bench (bench/func.sp)
runs the test-mode part of this sequence at typical with the tester's
instruments modelled, and the trim bench (bench/trim.py) runs the code
search at every corner.

8.1 Conditions
--------------

The tester holds the following conditions through the whole procedure.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Condition
   * - Temperature
     - 27 C
   * - VDD, VDDD
     - 3.3 V, 1.2 V
   * - VREF
     - VDD - 0.6 V, from a source of at most 10 Ohm
   * - IBIAS
     - 10 uA into the pin
   * - EN
     - high
   * - LED1, LED2
     - each forced to 1.5 V by a source-measure unit that reads its current
   * - ATEST
     - a source-measure unit that forces a voltage and reads its current,
       and a voltmeter of at least 1 GOhm input resistance, each on a cable
       of at most 100 pF
   * - TCK, TDI, RST_N
     - digital drivers at the VDDD level

8.2 Code search
---------------

With RST_N low the controller is locked and ATEST is isolated, so the
code search sees the channels alone. The tester sets TRIM[4:0] to 16,
waits at least 100 us, and reads the sum of the LED1 and LED2 currents.
The current rises by about 1.3% a code, so the next code is the distance
to 48 mA divided by that step. From the second reading on, the slope
between the codes already read replaces the nominal step. The search ends
when two adjacent codes bracket 48 mA or a range end is reached, and the
code whose sum lies nearest 48 mA is chosen. In the trim bench the search
needed at most three readings at any corner. The chosen code is written
to the chip's trim register, which drives TRIM[4:0].

8.3 Test-mode readings
----------------------

The tester then releases RST_N, forces ATEST to 1.5 V and shifts in the
key 8'hA5, most significant bit first, with TDI set 0.5 us ahead of each
rising TCK edge and a TCK period of 1 us. The edge that completes the key
enters state OFF. The following steps each take one rising TCK edge with
TDI high, with the waits and readings below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 14 26

   * - State
     - Instruments
     - Wait
     - Reading
   * - REPLICA
     - force unit at 1.5 V
     - 15 us
     - I(ATEST), I(LED1), I(LED2)
   * - REPLICA
     - force unit moved to the VREF level (VDD - 0.6 V), voltmeter on
     - 2 us
     - none
   * - SET
     - force unit released 1 us after the edge
     - 30 us after the edge
     - V(ATEST)
   * - GATE
     - voltmeter only
     - 50 us
     - V(ATEST)
   * - OFF
     - voltmeter only
     - none
     - none

An edge with TDI low then returns the controller to the locked state, and
ATEST is isolated again.

The force unit stays on across the step from REPLICA to SET, so the cable
starts at the tap voltage. Were it released at 1.5 V, the replica unit
would pull the cable to 0 V, and the tap would then charge 100 pF through
the 60 kOhm isolation (about 6 us a time constant) while the channel
current dips. A force 10 mV away from the tap drives only 0.17 uA through
the isolation, 0.03% of the sense current. The GATE reading starts from
the tap voltage and needs its
50 us. A 10 MOhm meter would read the tap about 16 mV low through the
isolation, which is why at least 1 GOhm is asked for. In the function run
at typical the SET reading lay within 0.027% of the 0.6 V drop from VDD,
against the 1% that the row set_reading allows, and the GATE reading within
0.63 mV of the gate, against 5 mV (row gate_reading). The channel current
moves by up to 14% for about 2 us after the step into GATE and by 1.5%
after the step into SET, and settles within 0.01% before each reading
(row tester_disturbance).

8.4 Pass limits
---------------

A part passes when every reading below lies inside its limits.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Reading
     - Limits
     - Reason
   * - Code chosen
     - 1 to 30, or a range end within half a step (0.65%) of 48 mA
     - otherwise the part lies outside the trim range
   * - I(LED1) + I(LED2) at the chosen code
     - 48 mA +-1%
     - half a step of quantization, with margin for the reading
   * - Each channel at the chosen code
     - 23.52 to 24.48 mA
     - 2% at the trim point
   * - (I(LED1) - I(LED2)) / mean
     - +-1.5%
     - channel mismatch
   * - 48 x I(ATEST) against I(LED1)
     - +-2%
     - replica check
   * - VDD - V(ATEST) in SET
     - 0.600 V +-30 mV
     - the loop holds the drop to VDD - VREF within the amplifier's offset
   * - V(ATEST) in GATE
     - 0.75 to 0.95 V
     - gate of a unit at 0.5 mA, with 60 mV of margin

The gate limits enclose the gate voltages of the whole circuit at code 16,
27 C and 3.3 V with the extracted array, 0.816 V with ff devices, 0.855 V
at typical and 0.893 V with ss devices, from the op deck run by hand
outside signoff at commit 0ce778a.

8.5 Failing parts
-----------------

A part that fails any limit is rejected, and the tester records the first
reading that failed. The code is written only to parts that pass. A part
whose channel currents are both below 1 mA at every code is first checked
for contact, because an open LED pin or an unpowered VDD reads that way,
and is retested once before it is rejected.

9 Mirror array layout
=====================

9.1 Floorplan
-------------

The mirror array (layout/valsink_array.tcl, drawn in Magic with the kit's
sg13_hv_nmos generator cells) is 840 um wide and 234.8 um tall, 0.197 mm2.
Two rows of 52 tiles at a 15 um pitch face each other about a common centre
line. Every unit is split over two tiles, one in each row, and each tile
holds the unit's drain-protection device (one 100 um finger), its cascode
(three) and its main device (two), with a substrate tap between the cascode
and the main device. Row 1 runs A B B A from each end towards the centre and
row 2 is its complement, so each column holds one tile of each channel. The
sense and replica units sit in the two centre columns, one main finger of
each in each row, crossed between the rows. A dummy tile closes each row
end. The gate and cascode lines run on Metal3 along the outer edges of the
rows and along the centre line, each LED pin has a 25 um TopMetal1 bus, and
VSS leaves through a slotted TopMetal2 grid with one exit point. The drawn
array extracts to 620 MOS devices, 32 of them shorted dummies
(``signoff extract signoff/valsink.toml valsink_array``, 2026-12-23).

.. figure:: valsink_array.png
   :alt: mirror array layout

   Figure 3. The drawn mirror array, from the GDS of ``make layout``,
   plotted by ``make layout-plot`` at commit ca0d3d0. The later changes
   of the layout script add net labels only.

9.2 Source return
-----------------

Extraction gives capacitance only, so the source return is computed from
the drawn geometry. bench/layout_figures.py solves the resistance network
of the drawn straps, plates and via stacks from the record that the layout
script writes, with every unit carrying 0.5 mA (48 mA in the array), at the
kit's low, typical and high sheet and via resistances and at 27 C and 90 C.
The following table gives the source potential of the sense and replica
units and of the mean channel unit against the mean channel source, and the
resistance from the mean channel source to the VSS exit. These figures are
computed from the drawn layout, by the layout bench of
``signoff sim signoff/valsink.toml layout`` on 2026-12-23. The sense and
replica offsets are held within 0.375 mV, which moves a unit's current by
about 0.3%.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Resistance
     - Temp
     - Sense (mV)
     - Replica (mV)
     - Channel (mV)
     - Return (mOhm)
   * - low
     - 27 C
     - -0.0043
     - -0.0027
     - 0.0007
     - 10.2
   * - low
     - 90 C
     - -0.0052
     - -0.0032
     - 0.0008
     - 12.4
   * - typical
     - 27 C
     - -0.0067
     - -0.0042
     - 0.0010
     - 16.4
   * - typical
     - 90 C
     - -0.0082
     - -0.0051
     - 0.0013
     - 20.0
   * - high
     - 27 C
     - -0.0092
     - -0.0056
     - 0.0014
     - 23.8
   * - high
     - 90 C
     - -0.0112
     - -0.0069
     - 0.0017
     - 29.0

The centroids of the channel 1, channel 2 and replica main fingers lie on
the sense centroid within 1e-13 um in x and y, also computed from the drawn
layout by the same run.

10 Real-number model
====================

model/valsink_model.sv is a real-number SystemVerilog model of both
channels and the test path, for Icarus Verilog. It stands in for the
transistors in the controller's testbench and in sweeps too long for
ngspice. The loop holds the tap at VREF plus the amplifier's offset and
its finite-gain error, the sense current is (VDD - V_tap) / R_tap(code, T),
and each channel carries ratio x I_unit x g(V_LED), where I_unit follows
a square law in the gate and g is the unit's drain dependence, with one
slope across the pin range below 1.5 V, one up to a knee about 1.2 V below
VDD and a small one above it. The clamp limits the gate, EN low turns
every channel off, and in REPLICA, SET and GATE the model gives the
replica current into ATEST or the tap or gate voltage behind the mux
resistance. A select combination that is not one-hot is taken as OFF.

The parameters are measured at each corner by the model bench
(bench/model.py) from runs of the blocks alone, with the extracted mirror
array. They are listed below for the three corners, from the files in
model/params/ that ``make model-params`` wrote at commit be9407c.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - R_tap at codes 0, 16, 31 (Ohm)
     - 1475.4, 1200.0, 988.7
     - 1617.2, 1317.1, 1087.2
     - 1333.6, 1083.0, 890.2
   * - Amplifier offset (mV)
     - -0.161
     - -0.127
     - -0.207
   * - Amplifier gain
     - 32,501
     - 32,393
     - 28,463
   * - Unit threshold, square-law factor (V, mA/V2)
     - 0.596, 7.48
     - 0.684, 8.55
     - 0.483, 5.97
   * - Channel ratio
     - 48.0002
     - 48.0002
     - 48.0003
   * - Drain slope below 1.5 V, 1.5 V to the knee (1/V)
     - 2.76e-3, 2.00e-3
     - 2.49e-3, 1.60e-3
     - 3.17e-3, 2.24e-3
   * - Knee below VDD (V)
     - 1.228
     - 1.206
     - 1.197
   * - Mux resistance, SET and GATE (kOhm)
     - 61.0, 60.4
     - 66.9, 65.9
     - 55.5, 55.2

The same bench then runs the model and the whole circuit at mid code with
both LED pins at 1.5 V, and the row model_match holds the difference in
channel current within 1% at every corner. At commit be9407c the model read
23.978, 21.992 and 26.269 mA against the transistors' 23.9775, 21.9914 and
26.2692 mA at tt, ss_cold and ff_hot. Outside the bench, LED pins at 0.7 V
and 3.6 V and codes 0 and 31 agreed within 0.012% at every corner in runs
of bench/model.py's decks by hand.
