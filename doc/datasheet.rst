.. ----------------------------------------------------------------------------
.. datasheet.rst    Valsink two-channel LED sink datasheet
.. ----------------------------------------------------------------------------

=================
Valsink datasheet
=================

1 Description
=============

Valsink sinks 24 mA into each of its two LED pins. An error amplifier holds
0.6 V across a trimmed rppd set resistor of about 1.2 kOhm in the drain of a
sense unit, and two arrays of 48 units copy the 0.5 mA sense current on the
same gate. Every unit is a main device, a cascode and a drain-protection
device, all sg13_hv_nmos. A 5-bit code trims the set resistor over about
+-20% in steps of about 1.3%. A test mux brings the replica unit's drain,
the set tap or the gate to the ATEST pin for a production tester, and a
small controller on sg13g2_stdcell selects the mux state after a key on
two pins.

This edition of the datasheet covers the circuit with the drawn mirror
array (section 5); the other blocks are schematics. The tester's full trim
procedure and the model are not in it yet.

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
     - controller reset, active low

2.1 Supply rules
----------------

An LED pin must not exceed 3.6 V while VDD is absent, so the LED supply
must follow VDD up and down. The protection device's gate is on VDD, and
without it the whole LED supply would stand across a 3.3 V device. ATEST
must not be driven while VDD is absent.

VDDD may come and go while VDD is present. While VDDD is below about 0.7 V
the supervisor holds EN and every mux select off, and it clears the level
shifters' latches, so they stay off after VDDD returns until a valid input
sets them.

3 Operation
===========

With EN high, the controller locked and the mux off, each channel sinks 48
times the sense current. With EN low the gate is at VSS, the cascode bias at
VDD, and no channel conducts.

After RST_N the controller is locked. TDI is shifted in on each rising TCK
edge, and the edge that completes the key 8'hA5 (most significant bit
first) enters test mode in state OFF. Each further rising edge with TDI
high steps the mux through the following states, and an edge with TDI low
leaves test mode.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - State
     - ATEST
   * - OFF
     - isolated
   * - REPLICA
     - replica unit's drain, through a transmission gate
   * - SET
     - set tap, through about 60 kOhm
   * - GATE
     - gate, through about 60 kOhm

4 Trim
======

The trim is done at 27 C and VDD = 3.3 V with both LED pins forced to
1.5 V, so the channels conduct and the source return carries its full
current. The code whose LED1 plus LED2 current lies nearest 48 mA is
chosen by a bisection over the code, which needs at most seven readings.
The replica is then checked in REPLICA with ATEST held at 1.5 V, and ATEST
is released before the mux steps on to SET and GATE, which are read with a
high-impedance meter.

5 Mirror array
==============

5.1 Floorplan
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

.. image:: valsink_array.png
   :alt: mirror array layout

5.2 Source return
-----------------

Extraction gives capacitance only, so the source return is computed from
the drawn geometry: bench/layout_figures.py solves the resistance network of
the drawn straps, plates and via stacks from the record that the layout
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
