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
* Enable held at power-up until VDD has settled, so a channel never starts
  above its final current.
* Soft start on the SOFT pin, with a 10 to 90% rise of 50 to 200 us.
* Open-LED flag for each channel on OPEN1 and OPEN2.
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
                         └──► valsink_lsd ──► POK reset of valsink_tmc
     SOFT ──► valsink_ls ──► valsink_ss ──► amplifier enable after VDD
                                            settles, ramp current from tap
     LED1, LED2 ──► valsink_old x2 ──► valsink_lsd x2 ──► OPEN1, OPEN2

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
       bias. vcasc is driven by a follower whose extra current is mirrored
       twelve times into the node, so an opening string does not pull it
       down. EN low holds vcasc at VDD, and the IBIAS diode stays biased.
   * - valsink_mux
     - Analog test mux. A transmission gate from the replica drain to
       ATEST, and switches from the tap and from the gate, each behind an
       rppd isolation resistor of at least 50 kOhm (60 kOhm typical).
       Break-before-make between states.
   * - valsink_ls
     - Level shifter, one bit from VDDD to VDD with no static current.
   * - valsink_pok
     - VDDD detector in the VDD domain. Holds EN and every mux select off
       and clears the shifters' latches while VDDD is below about 0.7 V.
   * - valsink_ss
     - Soft start. A VDD detector with a delay holds the amplifier's
       enable until VDD has settled, and with SOFT high a falling ramp
       current drawn from the amplifier's tap input raises the channel
       current slowly (section 6.3).
   * - valsink_old
     - Open-LED detector, one for each channel. A comparator on the LED
       pin with a deglitch timer (section 6.4).
   * - valsink_lsd
     - Down shifter, one bit from VDD to VDDD, for the open flags and the
       controller's POK reset.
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
     - ground and unit sources, leaving the mirror array at one fixed
       point (section 9.1)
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
   * - SOFT
     - logic in
     - VDDD
     - soft-start select, read at enable: low starts a channel at the
       amplifier's speed, high ramps it (section 6.3)
   * - OPEN1, OPEN2
     - logic out
     - VDDD
     - open-LED flags, high while the channel is enabled and its pin has
       stayed below the open threshold (section 6.4)

3 Ratings and operating conditions
==================================

3.1 Absolute maximum ratings
----------------------------

The limits below must never be exceeded. Operation beyond them has not
been simulated. Several of them already lie above the kit's device
ratings, as section 3.4 gives.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Pin or condition
     - Limit
     - Basis
   * - VDD
     - VSS to 3.6 V
     - top of the specification's range, no higher VDD simulated
   * - VDDD
     - VSS to 1.32 V
     - top of the specification's range, no higher VDDD simulated. The
       controller's sg13_lv cells are rated 1.5 V drain-source.
   * - LED1, LED2, VDD present, channel conducting
     - VSS to 3.6 V
     - rows led_regulation, avalanche and stack_voltage
   * - LED1, LED2, VDD present, EN low
     - VSS to 5.4 V
     - the LED supply of a pin at 3.6 V less the LED's drop at leakage
       current (design review R5). Not simulated at 5.4 V.
   * - LED1, LED2, VDD absent
     - VSS to 3.6 V
     - supply rule, section 3.3
   * - VREF
     - VSS to VDD
     - VREF at VSS or open is a fault that the clamp holds below 40 mA
       (rows vref_fault, clamp_mismatch)
   * - IBIAS
     - 10 uA into the pin, from a current source
     - the pin is the gate of a diode-connected NMOS, and no other
       current was simulated
   * - ATEST
     - VSS to VDD, never driven while VDD is absent
     - the mux's PMOS junctions would power VDD from the pin
   * - EN, SOFT, TRIM[4:0], TCK, TDI, RST_N
     - VSS to VDDD
     - level-shifter and controller inputs, driven through 1 kOhm in the
       benches
   * - OPEN1, OPEN2
     - never driven, load of at least 100 kOhm and at most 2 pF
     - row lsd_high
   * - Voltage across any device of a channel unit, power-up and EN
       steps included
     - 3.3 V
     - row stack_voltage, the kit's drain-source maximum
   * - Channel current in any state, VREF open or at 0 V included
     - below 40 mA (clamp)
     - rows vref_fault, clamp_mismatch, powerup_peak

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
     - static, section 11.1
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
with VDD absent the whole LED supply would stand across that device. ATEST
must not be driven while VDD is absent.

VDD may rise at any rate. The amplifier stays disabled until VDD has
passed the VDD detector's rising threshold and its delay has run out
(section 6.2), so the channels start from settled supplies.

VDDD may come and go while VDD is present. While VDDD is below about 0.7 V
the supervisor holds EN and every mux select off, and it clears the level
shifters' latches, so they stay off after VDDD returns until a valid input
sets them. It also resets the controller through POK (section 7.1) and
holds both open flags low.

3.4 Device ratings
------------------

Every analog device is an sg13_hv MOS. The kit's model library (SG13G2_dev,
PSP 103.6 model parameters, section "High Voltage (hv) MOS Transistors")
gives the ratings below for both the NMOS and the PMOS. The safe-operating
checks of the cards are switched off in the library as shipped (SWSOA = 0),
and signoff judges no device voltage, so no simulation here has checked
them.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Rating
     - Value
     - Source in the library
   * - Gate-source, gate-drain and gate-bulk voltage
     - 3.0 V
     - VGS_MAX, VGD_MAX, VGB_MAX of the cards
   * - Drain-source voltage
     - 3.0 V
     - VDS_MAX of the cards
   * - Drain-bulk and source-bulk voltage
     - 1.6 V
     - VDB_MAX, VSB_MAX of the cards
   * - Maximum drain-source voltage
     - 3.3 V
     - header of the parameter section

The design exceeds these ratings in the following places at VDD = 3.6 V.

* Every logic gate, switch and enable device on VDD (level shifters, test
  mux, supervisor, soft start, detector gating, the set network's
  transmission gates and the amplifier's enable switches) has VDD between
  its gate and its source, drain or bulk when switched, and the off device
  of each inverter has VDD from drain to source. That exceeds 3.0 V for any
  VDD above 3.0 V, and the drain-source voltage exceeds 3.3 V above
  VDD = 3.3 V.
* The protection device of every unit and the detector's series device
  have their gates on VDD. With a string open the pin lies at VSS and the
  gate-drain voltage is VDD, up to 3.6 V.
* With EN low and the pin at 5.4 V, the protection devices and the
  detector's series device carry about 3.4 V from drain to source at
  VDD = 3.0 V (design review m10), above both 3.0 V and 3.3 V.
* Every NMOS drain above 1.6 V, in the channel stacks and the logic alike,
  exceeds the 1.6 V drain-bulk figure as written.

In normal operation the largest voltage across a device of a channel unit
is held to 3.3 V by the row stack_voltage, over power-up and EN steps with
the pins near 3.6 V. The specification's VDD range itself lies above the
3.0 V ratings, and no reliability figure is given for operation there.

4 Electrical characteristics
============================

The figures are simulated in ngspice 45 with the kit's models at the
corners of section 3.2, and each is the worst over those corners unless
its row says otherwise. The whole-circuit benches simulate Magic's
extraction of the drawn mirror array with the other blocks as schematics.
Each figure is tagged by the netlist it comes from. Rows marked stretch are
printed and gate nothing. The tables are generated by doc/results_table.py
from a ``signoff run`` report, whose commit is named at their head. Rows
added after that commit appear once the tables are generated again.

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
   near 0.7 V and near 3.6 V, from the stb bench at tt in the
   clean-clone ``.ci/run`` of commit 83c7333 on 2026-12-24. The phase
   margin is 86.4 deg with the pins near 0.7 V and 86.5 deg near 3.6 V, at
   a unity-gain frequency of 0.691 MHz.

5.2 Enable transient
--------------------

Figure 2 shows power-up with EN high and SOFT low, as VDD, VDDD and the
LED supply rise together from 1 to 11 us, and then EN low at 45 us. The LED
supply puts the pins near 3.6 V. The VDD detector releases the amplifier
at about 30 us, and at the EN fall the current falls to zero without rising
first.

.. figure:: plots/enable.png
   :alt: channel currents, gate and EN against time

   Figure 2. Channel currents, gate and EN at tt on the extracted array,
   from the first transient of the enable bench in the clean-clone CI run
   of commit cf1ea63 on 2026-12-24 (section 4 gives its figures). That
   transient, power-up with EN high and the EN fall, is now the turnoff
   bench's.

In the first design the amplifier's first stage saturated while VDD
ramped, and both channels rose to the clamp for a few microseconds after
VDD was final (36.2 mA in the enable run of commit 3fdc472). The VDD
detector of section 6.2 now holds the amplifier off until VDD has settled,
so power-up reaches it as an EN step. The row softstart_peak holds the peak
at most 1% above final at every corner, and powerup_peak still holds it
below 40 mA.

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

6.1 Regulation
--------------

With EN high, the controller locked and the mux off, each channel sinks 48
times the sense current. The cascode holds the main device's drain as the
LED pin moves, and the protection device takes the rest of the pin
voltage, so the cascode sees about 2 V with the pin at 3.6 V and its
impact ionisation stays low.

If VREF is open, a weak pull-up takes it to VDD. If VREF is open or at 0 V,
the amplifier's clamp holds each channel below 40 mA, and the clamp stays
clear of regulation at every trim code. The clamp lies at 33 to 35 mA
with nominal devices, and at most 36.05 mA over 30 of the kit's mismatch
samples with VREF at 0 V and the pins at 3.6 V, at -20 C (ea_clamp_mc
block bench, Valsink design notes, section 27). The row clamp_mismatch
holds every sample below 40 mA.

6.2 Power-up and enable
-----------------------

With EN low the gate is at VSS, the cascode bias at VDD, and no channel
conducts. The gate is discharged over at least 100 ns, and the protection
devices hold every cascode below VDD whatever the LED supply does. The
IBIAS diode stays biased while EN is low, so the detectors and the soft
start keep their currents.

The amplifier and both open-LED detectors run on an internal enable, which
follows EN only once VDD has settled. A VDD detector, built from IBIAS and
rppd, compares VDD with its rising threshold. Once VDD is above it, a
delay capacitor that hangs from VDD is discharged by a 0.1 uA sink, and
the internal enable is released when the capacitor's node has fallen
through an inverter's threshold. A power-up with EN high therefore reaches
the amplifier as an EN step at settled VDD, and the channels rise without
the clamp-level peak of the first design. A slow VDD ramp gains nothing
from the delay, because the amplifier follows it.

The sink runs only while VDD is above the threshold, and nothing charges
the node at DC. A VDD dip that does not reach VSS therefore re-arms the
delay only in part, through the capacitor, and the hold after such a dip
can be shorter than after a power-up from VSS (Valsink design notes,
section 26). A dip to 2.0 V and back with 1 us edges fails: once VDD
returns, the channels rise far above their final current, toward the
clamp, for a few microseconds.

The following table gives the detector's rising threshold on a slow VDD
ramp, from the ss_vdd block bench on the schematic netlists of valsink_ss
and valsink_bias (signoff sim runs of 2026-12-24 with the circuits of
commit d0f838d). The row vdd_detector holds it within 2.2 to 2.8 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Rising threshold
     - 2.50 V
     - 2.66 V
     - 2.34 V

The falling threshold lies about 170 mV below the rising one. On a fast
VDD step the internal enable follows about 18 to 19 us after VDD crosses
the rising threshold, against the 10 to 40 us of the row
vdd_detector_delay.

6.3 Soft start
--------------

SOFT selects how a channel starts. With SOFT low a channel starts at the
amplifier's own speed. The row enable_settling read 4.0 to 5.6 us from EN
to within 2% of final over the corners in the run of commit b47fbc2, before
the soft start was added. With SOFT high the channel current ramps from
zero to its final value, for long LED wiring, whose ringing a slow current
edge avoids. SOFT is followed while the internal enable is held off and
latched when it is released, so a change during a ramp takes effect at the
next enable. In both modes the current
must not pass its final value, at an EN step or at power-up.

The ramp acts through the amplifier's tap input, so it leaves no path in
the regulation once it has ended. valsink_ss draws a ramp current I_ss
from the tap to VSS. It flows from VDD through the string above the
selected tap (R_above) and through the tap tree (R_tree, about 2 kOhm),
and since the amplifier holds the drop from VDD to its tap input at 0.6 V,
the sense current becomes

.. code-block:: text

   I_sense = (0.6 V - I_ss (R_above + R_tree)) / R_above

The sense current is zero while I_ss exceeds I_th = 0.6 V /
(R_above + R_tree), which lies between about 0.18 and 0.3 mA over the
corners and codes. I_ss starts at about 0.28 mA, just above the largest
I_th, and falls to zero, steered by the voltage of a cap_cmim that is
discharged at about 20 nA. The capacitor is reset while the internal
enable is low. Once the ramp current has fallen below 0.1 uA, the ramp
device's gate is held at VSS.

The following table gives the ramp's figures from the ss_ramp block bench,
which runs valsink_ss with the amplifier, bias block and set network and a
lumped load of the array's gate, sense unit and vcasc, on their schematic
netlists, at codes 0, 16 and 31 and every corner (signoff sim runs of
2026-12-24 with the circuits of commit d0f838d).

.. list-table::
   :header-rows: 1
   :widths: 46 26 28

   * - Parameter
     - Block bench
     - Limit
   * - Channel current 10 to 90%
     - 60 to 65 us
     - 50 to 200 us
   * - EN to 10% of final
     - 26 to 42 us
     - at most 50 us
   * - Fall of the current during the ramp, peak above final
     - none
     - at most 0.5%, at most 1%
   * - Current of valsink_ss, ramp ended
     - 3.1 uA
     - at most 5 uA
   * - Ramp device leakage from the tap, ramp ended
     - 1.3 to 4 nA
     - at most 10 nA

The soft start is held by the rows below. The block rows run at every
corner. On the whole circuit, three benches run five transients at every
corner, each from its own power-up. VDD, VDDD and the LED supply rise
together from 1 to 11 us along a smooth step, and the LED supply holds
each pin near 3.6 V at 24 mA. The enable bench, with SOFT low, powers up
once with EN high, so the channels start when the VDD detector releases
the internal enable, and once with EN low, raising EN at 40 us, after the
detector's delay at every corner. The enable_soft bench repeats these
starts with SOFT high and follows the ramp past 10% of final, the final
current coming from an operating point of the powered, enabled part. The
turnoff bench powers up with EN high and SOFT low and lets EN fall from
full current at 45 us. The ramp bench follows the whole ramp at tt only,
because it costs about 300 s of CPU a corner.
The whole-circuit figures are in section 4, which is generated from a
signoff run report.

When EN falls, the gate is discharged over a few hundred nanoseconds and
vcasc is lifted to VDD over about a microsecond behind it, so the current
falls to zero without rising first (row turnoff_peak).

.. list-table::
   :header-rows: 1
   :widths: 30 14 36 20

   * - Row
     - Bench
     - Condition
     - Limit
   * - softstart_rise
     - ss_ramp
     - SOFT high, 10 to 90% rise at an EN step
     - 50 to 200 us
   * - softstart_delay
     - ss_ramp
     - SOFT high, EN to 10% of final
     - at most 50 us
   * - softstart_dip
     - ss_ramp
     - SOFT high, largest fall during the ramp
     - at most 0.5%
   * - softstart_peak_ramp
     - ss_ramp
     - SOFT high, peak above final
     - at most 1%
   * - softstart_current
     - ss_ramp
     - current of valsink_ss, ramp ended
     - at most 5 uA
   * - softstart_leak
     - ss_ramp
     - ramp device current, ramp ended
     - at most 10 nA
   * - softstart_peak
     - enable
     - peak above final, power-up and EN steps, both SOFT levels
     - at most 1%
   * - softstart_fast_settle
     - enable
     - SOFT low, EN step to within 2% of final
     - at most 10 us
   * - softstart_fast_settle_powerup
     - enable
     - SOFT low, internal enable to within 2% of final at power-up
     - at most 10 us
   * - softstart_delay_circuit
     - enable
     - SOFT high, EN step or internal enable to 10% of final
     - at most 50 us
   * - powerup_peak
     - enable
     - largest channel current at power-up
     - at most 40 mA
   * - turnoff_peak
     - enable
     - largest channel current after EN falls, above its value before
     - at most 1%
   * - softstart_rise_circuit
     - ramp, tt
     - SOFT high, 10 to 90% rise
     - 50 to 200 us
   * - softstart_dip_circuit
     - ramp, tt
     - SOFT high, largest fall during the ramp
     - at most 0.5%
   * - softstart_peak_circuit
     - ramp, tt
     - SOFT high, peak above final
     - at most 1%
   * - softstart_delay_ramp
     - ramp, tt
     - SOFT high, EN step to 10% of final, pins at 1.5 V
     - at most 50 us

Figure 8 shows LED1 at an EN step with SOFT low and with SOFT high.

.. figure:: plots/softstart.png
   :alt: LED1 current against time from the EN edge at both SOFT levels

   Figure 8. LED1 current at tt on the extracted array, from the enable
   bench (SOFT low) and the ramp bench (SOFT high, LED pins at 1.5 V) in the
   clean-clone CI run of commit cf1ea63 on 2026-12-24.

6.4 Open-LED detection
----------------------

Each channel has an open-LED detector that flags a string carrying no
current, such as an open LED, a broken wire or an LED supply that is off.
With its string present a channel holds its pin at 0.7 V or more. With the
string open the channel's units pull the pin to VSS, within about 15 ns,
since the pin capacitance discharges at 24 mA. The flag rises once the pin
has stayed below the open threshold V_OL for the deglitch time, and it
leaves through a down shifter on OPEN1 or OPEN2, high for open. A pin held
below V_OL by an LED supply too low for the channel is flagged in the same
way.

The detector takes the pin through a series sg13_hv_nmos whose gate is on
VDD, like the units' protection devices, so a pin at 5.4 V with EN low is
clipped at about VDD less a threshold. A 0.5 uA sink keeps the series
device conducting. V_OL is 4 uA into 87 kOhm of rppd, and 0.5 uA more
while the pin is seen low gives the hysteresis. A comparator with a PMOS
input pair compares the pin with V_OL, and its output starts a deglitch
timer, 0.5 uA into 4 pF, which sets the flag. The flag is released as soon
as the comparator sees the pin above the threshold again, and it is held
low while the internal enable is low and while valsink_pok clears.

The following table gives the detector's figures from the old_sweep and
old_delay block benches on the schematic netlists of valsink_old and
valsink_lsd (signoff sim runs of 2026-12-24 on the branch that added the
detectors, before commit d0f838d removed the timer's snap-back device,
which left these figures unchanged at the crossings, see the corner
crossings document, section 6).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - V_OL, falling pin
     - 0.335 V
     - 0.366 V
     - 0.305 V

The hysteresis is 46 to 58 mV over the corners. The flag rises about 9 us
after the pin falls, a 2 us dip to VSS raises no flag, and the flag is
released within about 0.03 us of the pin's return. Both detectors together
draw about 19 uA.

An opening string also disturbs the other channel. The open channel's 48
cascodes go into triode and draw charge from vcasc, and its main devices
kick the shared gate. vcasc is therefore driven by a follower whose extra
current is mirrored twelve times into the node. In the vcasc_step block
bench (signoff sim runs of 2026-12-24 with the circuits of commit d0f838d
and of the branch that added the follower) it holds a 30 pC step drawn over 100 ns within 37 to 43 mV and
recovers within 0.12 us, for about 80 uA of extra bias. A real string
opening in 15 ns still dips vcasc by 135 to 157 mV for about 100 ns
(Valsink design notes, section 23), so the crosstalk rows hold the other
channel's current on the whole circuit, averaged over 10 us windows.

The detectors and the vcasc hold are held by the rows below. The block
rows run at every corner, and the open bench opens string 1 and reconnects
it in one whole-circuit deck a corner. The string is broken at its supply
end, between the LED supply and the LED's anode, as when an LED fails open
or a string is unplugged at its supply, by a contact that opens over
100 ns (the string current falls from 90 to 10% in about 32 ns). The cable
and the LED junction stay on the pin and are loaded by the channel. A
break at the pin would leave them as an undamped LC outside the chip,
which rings for microseconds and tells nothing about the IP. The whole-circuit
figures are in section 4, which is generated from a signoff run report.

.. list-table::
   :header-rows: 1
   :widths: 30 14 36 20

   * - Row
     - Bench
     - Condition
     - Limit
   * - open_threshold
     - old_sweep
     - V_OL, falling pin, slow sweep
     - 0.2 to 0.5 V
   * - open_hysteresis
     - old_sweep
     - rising threshold less V_OL
     - at least 20 mV
   * - open_current
     - old_sweep
     - both detectors, idle or flagged
     - at most 30 uA
   * - open_delay_block
     - old_delay
     - flag after the pin steps from 1.5 V to VSS in 20 ns
     - 5 to 50 us
   * - open_release_block
     - old_delay
     - flag release after the pin returns to 1.5 V
     - at most 50 us
   * - open_glitch_flags
     - old_delay
     - flags from an EN step at 3.6 V, a pin at 0.7 V or a 2 us dip
     - 0
   * - open_hold_flags
     - old_delay
     - flags from an open pin while EN is low or the supervisor clears
     - 0
   * - lsd_high
     - lsd_flip
     - OPEN high level into 2 pF and 100 kOhm, VDDD 1.08 V, VDD 3.6 V
     - at least 0.97 V
   * - lsd_clear
     - lsd_flip
     - OPEN while the supervisor clears
     - at most 0.1 V
   * - lsd_static
     - lsd_flip
     - static current of the down shifter
     - at most 10 nA
   * - vcasc_step
     - vcasc_step
     - vcasc dip, 30 pC drawn in 100 ns, array load
     - at most 50 mV
   * - vcasc_recovery
     - vcasc_step
     - vcasc back within 5 mV after the step
     - at most 2 us
   * - bias_current
     - vcasc_step
     - bias block, IBIAS and the follower included
     - at most 0.2 mA
   * - open_false_flags
     - enable
     - flags at power-up and EN steps, both SOFT levels, pins near 3.6 V
     - 0
   * - open_false_flags_pin
     - dc_led
     - flags with both pins anywhere from 0.7 to 3.6 V
     - 0
   * - open_false_flags_other
     - open
     - OPEN2 while string 1 opens and is reconnected
     - 0
   * - open_delay
     - open
     - OPEN1 after string 1 opens at its supply end
     - 5 to 50 us
   * - open_release
     - open
     - OPEN1 cleared after string 1 is reconnected
     - at most 50 us
   * - open_crosstalk
     - open
     - channel 2, first two 10 us windows after the opening or the
       reconnection
     - within 2%
   * - open_crosstalk_late
     - open
     - channel 2, 10 us windows from 20 us after either event
     - within 0.1%
   * - open_phase_margin
     - stb_open
     - loop with LED1 open and LED2 near 0.7 V
     - at least 45 deg

Figure 9 shows string 1 opened at its supply end at 1 us and reconnected at 53 us,
with OPEN1 and the other channel.

.. figure:: plots/open.png
   :alt: channel currents and OPEN1 against time

   Figure 9. LED1 and LED2 currents, measured in each string's supply, and
   OPEN1 at tt on the extracted array, from the open bench in the
   clean-clone CI run of commit cf1ea63 on 2026-12-24.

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
code whose sum lies nearest 48 mA is chosen. In the trim bench of the
signoff run of commit b47fbc2 the search needed at most three readings at
any corner (row trim_points, which counts the readings and the two checks
at 0.7 and 3.6 V). The chosen code is written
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
the tap voltage and needs its 50 us. A 10 MOhm meter would read the tap
about 16 mV low through the isolation (Valsink design notes, section 20),
which is why at least 1 GOhm is asked for. In the function bench of the
signoff run of commit b47fbc2 at typical, the SET reading lay within
0.027% of the 0.6 V drop from VDD, against the 1% that the row set_reading
allows, and the GATE reading within 0.63 mV of the gate, against 5 mV (row
gate_reading). In the function run of Valsink design notes, section 20,
the channel current moved by up to 14% for about 2 us after the step into
GATE and by 1.5% after the step into SET. The row tester_disturbance holds
it within 1% of final before each reading.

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

9 Layout
========

The mirror array is the only drawn block. It is simulated as Magic's
extraction in every whole-circuit bench, and has DRC, LVS and a row of its
own in signoff/valsink_array.toml. The amplifier, the set network, the
bias block, the test mux, the level shifters, the supervisor, the soft
start, the open-LED detectors and the down shifters are schematics, with
estimated wire loads on the routes between the blocks. The controller is
simulated as Yosys's cell netlist in the whole-circuit benches. The
OpenROAD flow places and routes it for its timing and routing rows, and
its routed netlist runs the controller's bench and reset test in Icarus.
No floorplan of the whole IP is drawn.

9.1 Mirror array floorplan
--------------------------

The mirror array (layout/valsink_array.tcl, drawn in Magic with the kit's
sg13_hv_nmos generator cells) is 840 um wide and 234.8 um tall, 0.197 mm2.
Two rows of 52 tiles at a 15 um pitch face each other about a common centre
line. Each channel unit is one tile, which holds its drain-protection
device (one 100 um finger), its cascode (three) and its main device (two),
with a substrate tap between the cascode and the main device. Row 1 runs
A B B A from each end towards the centre and row 2 is its complement, so
each column holds one tile of each channel. The sense and replica units sit
in the two centre columns, each split over two tiles. A full tile in one
row holds the unit's protection device, its cascode and one main finger,
and a half tile in the other row holds its second main finger beside a
protection device and cascode that are dummies on VSS. The sense unit's
full tile is in row 1 and the replica's in row 2, so their fingers cross
between the rows. A dummy tile closes each row end. The gate and cascode
lines run on Metal3 along the outer edges of the rows and along the centre
line, and each LED pin has a 25 um TopMetal1 bus. The drawn array extracts
to 620 MOS devices, 32 of them shorted dummies
(``signoff extract signoff/valsink.toml valsink_array``, 2026-12-23).

VSS leaves the array through a slotted TopMetal2 grid with one exit point,
on the outer stripe of row 1 at column 15 (columns counted from 0 at the
left dummy), 237.2 um from the outer edge of the left dummy tile. The
source offsets of section 9.2 hold for that exit alone. The exit must
stay where it is drawn, and the chip's VSS connection must join the grid
there, because an exit at the centre column gives a sense offset of about
-0.355 mV against the 0.375 mV bar (design review d5).

.. figure:: valsink_array.png
   :alt: mirror array layout

   Figure 7. The drawn mirror array, from the GDS of ``make layout``,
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
``signoff sim signoff/valsink.toml layout`` on 2026-12-23, and committed
with ab90ae5. The signoff run of commit b47fbc2 gave the same sense and
replica offsets at the high corner and 90 C. The rows sense_offset and
replica_offset hold them within 0.375 mV, which moves a unit's current by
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
channel current within 1% at every corner. The bench now also compares code
21, which has three bits set, with the pins at 0.7, 1.5 and 3.6 V, so that
a fault outside the blocks' own runs (two trim bits exchanged at the
shifters, the planted fault swapped_trim_bits) fails the row. At commit be9407c the model read
23.978, 21.992 and 26.269 mA against the transistors' 23.9775, 21.9914 and
26.2692 mA at tt, ss_cold and ff_hot. Before those points joined the bench,
LED pins at 0.7 V and 3.6 V and codes 0 and 31 agreed within 0.012% at
every corner in runs of bench/model.py's decks by hand, recorded with
commit 87f3968.

11 Application information
==========================

11.1 Reference
--------------

The channel current is set by VDD - VREF, so VREF must be taken from VDD
and follow it. The pull-up that turns the channels off when VREF is open
(XMPU in valsink_ea, a PMOS 1 um wide and 40 um long with its gate on
VSS) sources 0.9 to
1.4 uA into the reference over the corners (design review D4). That current
raises VREF by its drop in the reference's source impedance and lowers the
channel current by 0.15 to 0.23% per kOhm, about 1.9% for 10 kOhm. The
tester trims from a source of at most 10 Ohm (section 8.1), so the trim
does not remove this error, and the application must budget it or drive
VREF from a low impedance.

Any difference between the ripple on VDD and on VREF appears in the
current, at 0.17% per millivolt, up to the loop's unity-gain frequency
(0.664 MHz at tt in the run of Figure 1). VDD ripple and steps also
reach the current when VREF follows VDD exactly, through the amplifier's
output stage, and the faster they are, the more they move it. A VDD step
from 3.0 to 3.6 V and back within a few microseconds fails, driving both
channels far outside 24 mA +-5% for a few microseconds. VREF should be
decoupled to VDD, not to VSS. Every bench drives VREF 0.6 V below VDD
through 10 Ohm, and no bench applies ripple.

11.2 Supplies and decoupling
----------------------------

The IP holds no supply decoupling of its own. Every bench drives VDD and
VDDD from ideal sources, so no decoupling value is derived here. The
chip's VDD decoupling must keep VDD - VREF within the error that the
application allows, and VDD itself free of fast steps and ripple
(section 11.1). The row vdd_regulation is a DC figure. The supplies must
follow the rules of section 3.3.

11.3 LED load
-------------

The LED load that every whole-circuit bench uses is one white LED behind
1 m of cable (tests/cases/led_load.spice). The LED is a diode fitted to
3.0 V at 24 mA and 27 C, drifting about -6 mV/K, and the cable is 1 uH in
series with 100 pF at the pin. The benches set the LED supply for the pin
voltage that each case needs at each temperature. Longer cables, more pin
capacitance and strings of several LEDs have not been simulated. SOFT high
is meant for long wiring, whose ringing a slow current edge avoids.

11.4 VSS exit
-------------

The 48 mA of both channels returns through the array's VSS grid to its one
exit point (section 9.1), and the chip's VSS must join the grid there. The
sense and replica offsets of section 9.2 are computed for that exit. Any
resistance beyond the exit is common to every unit and does not move the
mirror ratio, but its drop at 48 mA adds to the lowest LED pin voltage at
which the channels still regulate.
