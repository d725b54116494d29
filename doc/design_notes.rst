.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met and their fixes
.. ----------------------------------------------------------------------------

=====================
Valsink design notes
=====================

Each note below records a failure met while the first cut was brought up
at typical, with its cause and its fix. All of them were seen in ngspice 45
on the schematic netlists.

1 Wire loads rejected as unknown parameters
============================================

The first whole-circuit runs stopped with "unknown parameter (cparasitic)".
The kit's ``cparasitic`` is a subcircuit, not a primitive capacitor, so an
instance line starting with ``C`` reads it as a model name. Every wire load
is now an ``X`` instance of ``cparasitic`` with its ``c`` parameter.

2 Flip-flop reset node stalled the time step
============================================

The controller's transistor netlist stopped with "timestep too small" on
``rst_n`` in the middle of a TCK edge, in the key bench and later in the
function and ATEST benches. The failure moved with every small change of
the circuit or the step limit, and more Newton iterations (``itl4``) or
other tolerances did not remove it. A 1 TOhm shunt on every node
(``rshunt``) let the key bench through, but it made the trim bench's
operating point at ff and -20 C end in NaN. The [spice] options now set
``trtol=1`` in place of the default 7, so the truncation-error control
takes shorter steps into fast edges. Every transient bench then ran, and
the function bench takes about 7 minutes at typical instead of about 5.
Every tester pin in the benches also has 10 pF of pin and cable
capacitance behind its 1 kOhm driver, as a real tester has.

3 Relay model stalled the function bench
========================================

The function bench stopped at the last key edge with "timestep too small"
on ``vref``. Its ATEST force unit and voltmeter were connected through
hysteretic switch models, whose sudden change of state met a logic edge.
The relays are now conductances of 1 S closed and 1 nS open, set by a
piecewise-linear source that ramps over 10 ns. They are tester
instruments outside the IP.

4 Detector snap stalled the supply-sequence bench
=================================================

With VDD ramping and VDDD absent, the sequence bench stopped with
"timestep too small" on the ``sense`` node of ``valsink_pok``. That node
carries only 1 uA, and the hysteresis loop snaps it across the supply with
a few femtofarads on it. A 150 fF cap_cmim on ``sense`` slows the snap to a
few volts per microsecond and also filters short glitches on VDDD.

5 Results lost between operating points
=======================================

In the fault bench and in the set network's code sweep, a value computed
after one ``op`` could not be read after the next, because each ``op`` opens
a new plot and ``let`` vectors stay in the old one. The decks now keep such
results in ``set`` variables, or print each value before the next
analysis.

6 Parameter named like a function
=================================

A gate parameter of the mux named ``ln`` clashed with ngspice's natural
logarithm ``ln()`` inside expressions. The parameters are now ``lnmos`` and
``lpmos``.

7 False overlap in the mux's break-before-make
==============================================

The first mux bench reported two paths on together during a state change.
The replica drain was then fed by a bench stand-in of high impedance, which
let the drain swing while the switches changed over. The bench now feeds
the replica drain from a low-impedance stand-in near 1.47 V, as the array
does, and the path drivers turn off fast and on slowly. The gap of
break-before-make is about 1.65 ns at every corner in the block bench.

8 Trim operating point ended in NaN
===================================

One measuring point of the trim bench (ss, -20 C, VDD 3.6 V) failed its
operating point, with every node at NaN after the first plain Newton pass
and an internal node of a controller flip-flop named first. Gmin and
source stepping could not recover from there. The trim decks now set
``noopiter``, so the operating point starts with gmin stepping, and that
point then solved.

9 REPLICA transient stopped at ss_cold
======================================

The ATEST bench first reached REPLICA through the controller, as a 47 us
transient, and it stopped with "timestep too small" on ``rst_n`` at
ss_cold even with ``trtol=1``. The bench now runs the mismatch deck with
nominal devices, which holds the core in REPLICA with a static select
level and reads one operating point, as the tester's reading is. The stepping through the controller, with the
instruments on ATEST, stays in the function bench.

10 Stability bench ran one LED case twice
=========================================

The second pass of the stability bench read the forward voltage from the
op plot while the last ac plot was current. ngspice printed "Unable to
determine the value", the alter changed nothing, and the 3.6 V case ran at
the 0.7 V supply. The forward voltage is now held in a ``set`` variable,
each case prints its pin voltage from its own operating point (rows
stb_pin_low and stb_pin_high), and the post-processing fails when both
cases give the same loop gain.

11 Operating point failed at ss, -20 C, 3.6 V
=============================================

The whole-circuit operating point at the ss_cold corner with VDD at 3.6 V
failed outright. The first plain Newton pass ended in NaN, and gmin
stepping, source stepping and the transient fallback then failed too. The
[spice] options now carry ``noopiter``, so every operating point starts
with gmin stepping. That point converges in about 13 s, the other corners
converge faster than before, and the function bench fell from about 7 to
about 4.5 minutes at typical. The case is kept as the row
function_crossings.

12 Resistor vmax warnings
=========================

The r3_cmc warnings that a voltage exceeds vmax come from Newton
iterations that visit more than 9.9e9 V (the model's default vmax), first
on the amplifier's nulling resistor and the mux isolation resistors, whose
far nodes are high-impedance. They mark a hard operating point, not a
resistor limit. Every converged node of the op bench at ss_cold lies
between 0 V and VDD at both supplies (set network 0 to 3.105 V at 3.6 V).

13 Power-up peak at the clamp
=============================

With VDD, VDDD and EN rising together, both channels rose to the 40 mA
clamp (39.5 mA at ff_hot in the enable bench before the array's drawn
dummies entered the schematic, 37.6 mA in the later CI run) and stayed
there for about 4 us (tt) to 6 us (ff_hot) after VDD is final. The
amplifier's first stage saturates while VDD ramps, and its output can
slew at only about 0.3 V/us (about 3.6 uA of the 5 uA tail into the 12 pF
Miller capacitor) while its regulating level climbs with VDD at 0.33 V/us.
The peak is printed as ``enable.peak_ma`` and held by the row
powerup_peak at 40 mA. A soft start is to remove it.

14 Array match servo settled at kilovolts
=========================================

The first array match bench drove the gate from a bench amplifier of gain
1000, and the operating point settled after gmin stepping with the gate
at about 24 kV and every unit off. The servo output is now bounded between
0 and 3 V with a tanh, and the point settles with the sense drain at
1.5 V.

15 Layout rule failures in the first array drawing
==================================================

The first drawings of the array failed the kit's deck as follows, each
fixed at its cause.

* LU.b: 100 um fingers need body ties close by, so every tile has a
  substrate tap strip wired to its source plate.
* V2.c1: Via2 on the protection device's 0.28 um gate stub lacked its
  endcap, so Metal2 is widened to 0.4 um there.
* M3.f: a wide dummy plate stood 0.58 um from the centre drain strip. The
  via regions there are narrowed to 1.1 um.
* TM1.b and TM1.a: a notch at the replica crossing, and one segment drawn
  with swapped corners, which LVS also saw as an open drain. Every segment
  is now drawn from the minimum to the maximum of its ends.
* The kit's nf = 2 cell is drain, source, drain, so its shared source strip
  would carry twice a centre finger's current. The main device is wired
  source, drain, source, so every source strip carries one finger.
