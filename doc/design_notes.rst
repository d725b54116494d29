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

16 Whole-circuit benches on the extracted array
===============================================

Once signoff/valsink.toml gave valsink_array its layout key, every
whole-circuit bench simulates Magic's extraction of the drawn array (620
MOS devices and about 2,000 wiring capacitors) in place of its schematic.
Three changes came with it.

* The extraction carries the array's own wiring: 4.4 pF on the gate,
  6.4 pF on vcasc, 2.7 pF on each LED bus and 46 fF on sd and rd (sums of
  the extracted capacitors on each net). The estimated wire loads of
  valsink_core.spice were 0.3, 0.25, 0.2, 0.06 and 0.06 pF for the whole
  route, array included; they now hold only the routes between the blocks
  (50 fF on gate and vcasc, 100 fF on each LED pin, 40 fF on sd and rd).
* The channel units are alike, so LVS pairs their inner nets arbitrarily
  and signoff leaves them unnamed (net_...). The layout labels the inner
  nets of channel unit a1 on Metal3, and the enable bench reads the stack
  voltages through xa1_nc and xa1_nm.
* At ss_cold, VDD 3.0 V, with the LED pins forced by a source, the first
  operating point of dc_led and dc_vdd failed: dynamic and true gmin
  stepping, source stepping and the transient fallback all failed, and
  each run spent nearly 10 minutes doing so. The schematic array had
  converged there. With rshunt = 1e12 in [spice], a 1 TOhm resistor from
  every node to ground, the same point converges by dynamic gmin stepping
  (1,524 iterations). At 3.6 V such a resistor carries 3.6 pA, under a
  millionth of the smallest current that a row holds. Raising itl1 and
  itl2 also converged the point, but took 5,353 iterations.

17 Operating point time, extracted against schematic
====================================================

Magic extracts every finger as a device, so the extracted array has twice
the schematic's MOS evaluations (620 against 310 after ng) and about 2,200
more circuit equations (11,008 against 8,838 in the op bench), about seven
inner nodes of the PSP model per added device. The op bench's two
operating points, both by gmin stepping, took 1,785 iterations on the
extracted array and 1,677 on the schematic.

Single runs of one netlist on this machine differed by up to 15% in CPU
time, and ratios taken from one or two runs of each read between 1.25 and
1.72 on the same netlists. bench/op_time.py therefore runs the netlists in the
order A B B A B A A B and divides the least of the four extracted times by
the least of the four schematic times. The ratio in the CI run is given in
the README.

18 Unit sigma from the mismatch runs
====================================

The channel mismatch (I1 - I2) / mean averages 48 units a channel, so its
sigma is sigma_u * sqrt(2/48); the replica error 48 I_rep / mean - 1 sets
one unit against 96, so its sigma is sigma_u * sqrt(1 + 1/96). A sigma
from 30 samples has a standard error of about 13%. The following figures
come from the mismatch bench at tt (30 fixed seeds) and from
bench/unit_sigma.py (the array alone with its gate forced for 0.506 mA a
unit, 300 fixed seeds, standard error 4%).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Channel sigma
     - Unit sigma from channels
     - Unit sigma from replica
   * - whole circuit, schematic array, 30 samples
     - 0.062%
     - 0.30%
     - 0.42%
   * - whole circuit, extracted array, 30 samples
     - 0.108%
     - 0.53%
     - 0.42%
   * - array alone, schematic, 300 samples
     - 0.096%
     - 0.47%
     - 0.46%
   * - array alone, extracted, 300 samples
     - 0.089%
     - 0.43%
     - 0.42%

With 300 samples the channel and replica figures agree within 4% on each
netlist, inside the 4% standard error, so the units are independent and no shared term enters the
channels. The extracted unit is 7 to 9% better than the schematic one,
which is the kit's model at work: its length mismatch (3 nm, not scaled
with area) is drawn once per device, once for the schematic's ng = 2 main
device and once per finger in the extraction, where the two fingers
average it. The 30-sample channel figures lie 2.7 standard errors below
(schematic) and 1.7 above (extracted) the 300-sample ones; they are the
spread of 30 samples, not a property of either netlist, and the rows hold
3 sigma of 1.5% and 2%, far above both.

19 CI time with the extracted array
===================================

With the extracted array in every whole-circuit bench, a clean-clone
``.ci/run`` of commit d029475 took 1,912 s of wall time and 8,057 s of CPU
time on 8 cores, the configurations run one after the other. The
valsink run spent its first 300 s extracting the array on one core, and
the valsink_array run then spent 342 s on DRC, LVS and its extraction.
``make test`` now runs the two configurations side by side, so that the
second fills the idle cores of the first. The clean-clone run of commit 554bb6d,
so arranged, took 1,445 s of wall time and 7,389 s of CPU time.

Of the valsink run's 7,536 s of bench CPU, trim took 2,171 s, seq 1,216 s,
enable 1,090 s, op 472 s, op_time 451 s, func 451 s and stb 433 s. An
operating point of the whole circuit takes about 2,100 Newton iterations of
gmin stepping at tt. In one trial on the op bench at tt, gminfactor=100 cut
that to 1,332 iterations and the same currents; it has not been tried at
the other corners and crossings, so it is not in [spice] yet.

20 Tester readings of the tap and gate
======================================

In the function run the meter read the set tap 39 mV low, 6% of the
0.6 V drop, after the 30 us SET dwell. The force unit was released at the
end of REPLICA, so the replica unit pulled the line to 0 V, and in SET the
100 pF cable charged from the tap through the 60 kOhm isolation (a time
constant of about 6 us). The 10 MOhm meter added a divider error of about
16 mV on its own.

The procedure now moves the force from 1.5 V to the VREF level (VDD -
0.6 V) at the end of the REPLICA reading, keeps it on across the step to
SET and releases it 1 us later, so the line starts within a millivolt of
the tap. A force 10 mV away from the tap would drive 0.17 uA through the
isolation, 0.03% of the sense current, for the microsecond it stays on.
The meter must have at least 1 GOhm of input resistance, and the
GATE reading dwells 50 us, because the line starts there from the tap
voltage. In the function run at tt (ran with this commit's func.sp) the
SET reading came within -0.027% of the drop and the GATE reading within
0.63 mV. The step into GATE still lifts the channel current by up to 14%
for about 2 us while the line discharges into the gate, and the step into
SET moves it by -1.5% for about a microsecond. Both have settled long
before the states' readings, which the row tester_disturbance holds.

21 Larger gmin steps
====================

The CI's CPU time came near its 150-minute limit with the extracted array,
and most of it goes into the gmin stepping of whole-circuit operating
points (design note 19). The op bench's deck was run by hand, outside
signoff, on the extracted array with a larger gminfactor than the default
of 10. With gminfactor=100 an operating point took 29% less CPU at tt and 8
to 11% less at ss_cold and ff_hot, but the schematic array gained more
than the extracted one, and the ratio of the two op times that the row
op_time_ratio holds rose from about 1.36 to 1.47 and 1.59 in two pairs of
runs, against its limit of 1.5. With gminfactor=30 the two pairs gave
ratios of 1.35 and 1.18 (1.36 and 1.33 with the default), and the
extracted op took 22% less CPU at tt.

gminfactor=30 was then run at every process corner with -20, 27 and 90 C
and VDD 3.0 and 3.6 V (18 cases), and on the dc_led and dc_vdd decks at
ss_cold and ff_hot. Every case converged without the transient fallback,
and the currents agreed with the default's to the printed digit. It is
now in [spice]. The times above come from runs side by side on a loaded
machine, so they are rough. The crossings configuration keeps the
default, because its cases were not rerun.

With gminfactor=30, the model bench, the controller's flow and the longer
function run, the clean-clone ``.ci/run`` of commit 69c02b6 took 1,368 s of
wall time and 7,206 s of CPU time, and that of commit b47fbc2 1,307 s and
7,184 s. The op time ratio read 1.385 and 1.243 in those runs.

22 Controller and model in Icarus
=================================

Icarus Verilog refused to elaborate the controller's next-state lines
written as ``state_next = tdi ? REPLICA : LOCKED``, because it will not
assign the conditional's result to an enum without a cast. The four
test-state lines are now written with if and else, and Yosys gives the
same 57-cell netlist as before. Icarus also counted ``$countones`` of a
concatenation wrongly (8 for three bits), so the testbench reads the
selects through a three-bit wire.

The first model, with one straight drain slope from 1.5 to 3.6 V, read the
channel current 0.057%, 0.029% and 0.096% high at tt, ss_cold and ff_hot
against the whole circuit. The unit's current has a knee about 1.2 V below
VDD, where the drain-protection device, with its gate on VDD, stops passing
the drain voltage on to the cascode, and the sense drain lies above it
while the LED pins lie below. The model now has a slope up to the knee and
another above it, and the slopes scale with the unit current, which the
bench measures at 0.5 and 0.6 mA. The model bench then read 0.0020%,
0.0044% and -0.0025% in the CI run of commit b47fbc2.

23 vcasc collapse on an opening string
======================================

In the first run of the vcasc step bench, the old vcasc node (a 10 uA
diode with 4 pF) fell by 613 mV on a 30 pC step and had not recovered 6 us
later, and a real opening of LED1 pulled it down by 576 mV. A plain NMOS
follower at 80 uA still fell by 76 mV, because in weak inversion its
current grows only by e for every 36 mV of extra gate drive. The follower's
extra current is now mirrored twelve times into vcasc. A first version of
that boost, with a high-impedance node inside the loop, rang with an
impedance peak 14.5 times its DC value, because the node and the array's
load made two poles. A diode on the node leaves one pole, at vcasc, and
the peak is 1.09 times. With the follower at L = 0.5 um, vcasc sat 19 mV
above its reference at ff_hot, because the follower and its replica ran at
different drain voltages. L = 1 um leaves 7.5 mV. The follower holds the
30 pC step of the vcasc_step bench within 37 to 43 mV. A real opening,
which draws 24 to 26.5 pC within about 30 ns, still dips vcasc by 135 to
157 mV for about 100 ns, so the crosstalk rows on the whole circuit hold
what it does to the other channel.

The vcasc_step bench took 299 s of CPU at tt on the extracted array. It
now carries each channel's 48 units as one kit device of summed width and
fingers, plus the array's 6.4 pF of wiring, and gives the same dip (39.10
against 39.17 mV) in 2.6 s.

24 Comparison in a let line read as redirection
===============================================

In an ngspice control block, ``let x = a > b`` takes ``>`` as output
redirection, so it silently wrote ``a`` to a file named ``b`` and set
nothing. Comparisons in let lines are written with ``gt``.

25 Soft start: detector and ramp
================================

During a slow VDD ramp the first VDD detector released the enable at about
0.8 V, because its output stage was a PMOS pulled low while unbiased, which
read as VDD above the threshold. The comparator's inputs were exchanged, so
the output of that stage now means VDD above and starts low.

The amplifier's bias block pulled the IBIAS node to 0.2 V while EN was
low, through the resistor to nbias and the enable switch on nbias. Every
mirror of the soft-start block was then off, and each EN edge restarted the
20 us detector delay, so the EN-to-10% delay reached 66.6 us at ss_cold.
An NMOS switch on EN now opens the path to nbias, so the IBIAS diode keeps
its bias while EN is low.

With a 1 um by 1 um diode below the ramp device's stack, the ratio of the
ramp device moved by 35% between -20 and 90 C, and at ss_cold, code 31,
the ramp current started below the threshold current. A 2 um by 2 um diode
holds the ratio within 2%. With the stack's device in strong inversion the
top of the ramp was slow and the delay reached 48 us, so it was widened to
8 um and the ramp capacitor retrimmed. The ramp device's gate is now held
at VSS by a 0.1 uA sink once the ramp has ended, which took its leakage
from 6 to 8 nA down to 1.4 to 4 nA.

26 Operating point of the whole circuit with the soft start
===========================================================

With the first soft-start block in the core, every whole-circuit operating
point failed its gmin steps and its source steps and fell back to the
transient operating point. Runs of the op deck by hand with parts of the
block removed showed the cause: the delay node was charged up by a current
source and pulled down while VDD was below the threshold, so the gmin
steps held it low, the gated enable off and the loop dead, until a small
gmin let the node rise and the whole loop had to turn on within one step.
A precharge switch on the node failed the same way, because the detector's
output stayed low through the early gmin steps. The delay capacitor now
hangs from VDD, so the node starts at VDD when VDD steps up, and a 0.1 uA
sink, switched on only while the detector sees VDD above its threshold,
pulls it down. Nothing pulls the node up at DC, so the gmin steps find the
enable ready from the start. A VDD dip that does not reach VSS re-arms the
delay only in part, through the capacitor.

The ramp bench read a dip of 3 to 4% at tt because its window began at 1%
of final, which the cascodes' displacement current crosses for about 0.1 us
at the EN edge while the vcasc follower pulls vcasc down from VDD, some
30 us before the ramp starts. The window now begins where the gate rises
through 0.3 V.

27 Clamp mismatch
=================

The clamped current follows its 40 uA reference one for one, so the
reference mirror mattered as much as the three small clamp devices. Over
30 of the kit's mismatch samples the old clamp had a sigma of 2.7% and its
largest sample, 37.4 mA, lay 6.5% above nominal at tt. Larger clamp
devices alone barely helped. The reference is now its own 1:1 mirror of
four IBIAS-diode units, with 256 um2 PMOS devices, and the clamp devices
are 140, 144 and 360 um2, which gives a sigma of 1.25 to 1.6% and a largest
sample of 36.05 mA in the ea_clamp_mc block bench. The clamp now lies at 33
to 35 mA nominal. Most of the remaining spread comes from the IBIAS diode
of the bias block (16 um2).

28 Supervisor, shifter load and op time
=======================================

On a 1 us VDD ramp with VDDD absent, the VDDD detector's sense node charged
only through its 1 uA load, so the shifters stayed uncleared for 584 ns
after VDD passed 1 V. Its 150 fF capacitor now goes to VDD, so the node
follows the ramp at once, and the pok_ramp bench holds the delay at zero.

The level-shifter bench's load was taken as 0.9 pF. The kit's models give
about 0.50 pF of gate charge for the tap tree's level-0 gates per output,
and with a 100 fF route the bench measures 0.57 to 0.63 pF. The flip delay
hardly depends on it.

The op_time bench gated on a ratio of CPU times, which moved from 1.24 to
1.59 between runs on one machine. It now gates on the ratio of ngspice's
Newton iterations (rusage totiter) of one operating point on each netlist,
which repeats exactly, and prints the CPU ratio as a stretch row.

29 Controller after a VDDD drop
===============================

After a VDDD drop with RST_N high the controller's flip-flops restarted in
any state, because only RST_N reset them. A second reset input, pok, comes
from the VDDD detector through a down shifter, and the registers reset
while either input is low. The SDC gave the inputs 2 ns edges, while the
benches drive them from 1 kOhm into 10 pF. The kit's Liberty measures slew
from 20 to 80%, so the SDC now gives 13.9 ns, and the flow still closes
hold at 0.13 ns.

30 Model clamp and the SOFT port
================================

The model solved its clamp by six passes of I = I_unit g(VDD - I R). Where
the sense drain fell below the pin range the pass swung by more than its
error, so six passes and seven gave different answers. The clamp is now
solved by halving on a residual that rises with the current, which is
exact to the last digit whatever the pass count. A unit test with uneven
parameters puts the drain there.

The model's new input was first named ``soft``, which is a SystemVerilog
keyword, and Icarus stopped at the port list. It is ``soft_start``.

31 Newton iterations of each gmin step
======================================

With the soft start and the open-LED detectors in the core, the op bench
on the extracted array converged at 3.3 and 3.6 V but failed its gmin
steps and source steps at 3.0 V and fell back to the transient operating
point. Run by hand with gminfactor=10 (ngspice's default) or 3 it
converged, so gminfactor=30 (design note 21) left the [spice] options. On
the schematic array the same decks then failed at 3.3 and 3.6 V with the
default factor, while reverting any one of the soft start, the vcasc
follower or the enlarged clamp let them converge, so no one block was at
fault. Of the settings tried on the failing decks (rshunt of 10 GOhm,
gmin factors of 3, 5, 20 and 30, 100 gmin and source steps, 1,000 Newton
iterations), itl1=1000 with the default factor converged the schematic op
at 3.3 and 3.6 V, the extracted op at 3.0 V and the stability bench's case
with LED1 open. In the next clean-clone run the extracted op at tt and
3.6 V and the stability bench at ff_hot still failed, the latter with a
transient fallback that stopped at "timestep too small". Both converged by
hand with rshunt=1e10 and itl1=1000, while rshunt=1e11, or a gmin factor of
5, did not. The [spice] options now carry rshunt=1e10 (0.33 nA at 3.3 V on
each node, far below every current that a row reads) and itl1=1000.

The same clean-clone run showed the whole-circuit transients far slower
than the 1.2 to 1.5 s of CPU per microsecond of the plan: a power-up from
VSS takes some 3 minutes of CPU for its first 8 us, and every enable run
held its core for more than 20 minutes. The enable bench's second
power-up, with SOFT high, was therefore dropped. The ramp starts from the
same rising edge of the internal enable whether EN or the VDD detector
releases it, and the EN step into a ramp stays at every corner.

32 Operating point with a pin open
==================================

The stability bench's case with LED1 open (its LED supply at 0 V) failed
its gmin steps and source steps at tt and fell back to the transient
operating point, with the default gmin factor, with a factor of 3, with
the LED supply at 1 V and with the pin pulled to VSS through 1 kOhm. The
open channel's deglitch timer had a snap-back device (a PMOS that pulled
the timer node to VDD once its inverter had switched), a latch whose state
changed part way through the gmin steps. The same deck without that device
converged. The timer now ramps through its inverter's threshold at
0.12 V/us with no latch, and the inverter's long devices keep its crowbar
current small.

33 Operating points from a guess
================================

rshunt and the iteration limit of design note 31 did not make the
whole-circuit operating point safe. Mismatch sample 16 at tt still failed
every fallback, and the model bench's code-21 point at 1.5 V fell back to
the transient operating point, which left the VDD detector's delay
unfinished and every channel off. Thirty samples of the core deck at tt
were run with rshunt raised to 1 TOhm as a harder test: gmin stepping from
zero failed or fell back in six. With 1 GOhm, 0.1 nA tolerances, pivrel of
0.01, nodesets on five bias nodes or inside the soft start and the
detectors, a leaker on the SOFT latch, or with the soft start or both
detectors removed, one to five of thirty still failed, on other samples
each time, so no one block was at fault. KLU failed on every sample tried.

Plain Newton from the powered, enabled operating point converged every
sample in 17 to 120 iterations and about a third of the CPU. bench/guess.py
now writes that point, from the op bench at tt on the schematic netlists,
as .nodeset files for the whole circuit and for the core alone, without
the drawn array's nodes, and with ``noopiter`` cleared, so that gmin
stepping remains the fallback. The decks that start powered and enabled at
the guessed point include them (op, mismatch, dc_led, iq, func, open, the
trim and model decks). In the stability, VDD sweep and VREF fault decks
plain Newton from the guess failed and cost up to 1,000 iterations before
gmin stepping took over, so they start from zero as before. The 90 mismatch samples at the three
corners then all converged without a fallback. Away from the guessed point
(another trim code, VDD 3.0 V, or another corner) plain Newton can still
fail, and gmin stepping then took over and converged in every trim, op and
model point run. The enable and seq benches start from VDD at 0 V and do
not take the guess.

34 Current spike at EN fall
===========================

With the enable bench split into shorter transients, a record was read
through the EN fall for the first time, and both channels rose from 26.3
to 40.4 mA for about 100 ns at ff_hot (54%), 28.9 mA at tt. The EN hold
PMOS of the follower's gate (XMEG) and of vcasc (XMEC) lifted vcasc from
1.1 to 3.6 V in 150 ns, while the amplifier still discharged the gate over
its 100 ns and more. The main devices run at 0.3 V of drain voltage, so
lifting their drains through the cascodes raised the current steeply. Both
holds are now 0.5/4 um, so vcasc rises over about a microsecond behind the
falling gate. In the same deck at ff_hot the current then fell from 26.3
mA to zero with no rise (7.6e-5%), the largest stack voltage did not move,
and the run took 209 s against 330 s, since the cable no longer rings
after a spike. The row turnoff_peak now holds the current after EN falls
at most 1% above its value before the fall.

35 Open bench ringing outside the chip
======================================

The open bench broke string 1 at the pin. The cable and the LED junction
left behind formed a lossless LC of 1 uH and about 130 pF, which rang at
about 30 MHz for 13 us, and ngspice followed it with sub-nanosecond steps:
about 1,000 s of CPU a corner, for ringing outside the chip. The string
now breaks at its supply end, as when an LED fails open, by a contact
whose conductance moves from 1 S to 1 nS over 100 ns. The cable and the
junction stay on the pin, where the channel loads them, and the step
ceiling between events is 250 ns. The bench now takes 110 to 155 s a
corner with every open row met.

36 Enable bench cost
====================

The enable bench's whole-circuit transient ran 155 us with five events
and cost 1,100 to 1,400 s a corner, and power-up with SOFT high had been
dropped (design note 31). Each EN rise and fall costs about 4,000 time
points, because the cable rings for several microseconds while the LED is
off, and the PWL supply ramps' slope steps set it ringing at power-up. The
bench now runs four short transients from their own power-ups, with the
supplies rising along a smooth step, so both SOFT levels are run at
power-up and at an EN step, and only one EN fall remains, from full
current. It still costs about 1,000 s a corner before the fix of note 34.

37 Trim search cost
===================

Every temperature and VDD point of the trim bench repeated the search at
27 C, two or three operating points from zero, and read the trimmed
current at 0.7 and 3.6 V as two more. The points of one corner now share
one search through a record beside their run folders, as one part is
trimmed once, and the two pin voltages are read from one DC sweep, which
solves only its first point from scratch. The model bench's code-21 points
are read the same way.

38 Stability bench time-out with LED1 open
==========================================

In the clean-clone run of commit cf1ea63 the stb deck at tt did not finish
within signoff's 30-minute limit, so phase_margin, stb_pin_low,
stb_pin_high and open_phase_margin have no figure at tt. Its cases with
both pins on the LED load converged by gmin stepping, and at ss_cold and
ff_hot every case converged and met its row. The case with LED1 open (its
LED supply at 0 V) failed gmin and source stepping and converged by the
transient fallback, and its next operating point failed gmin stepping
again and had not ended when the run was stopped. The deck had taken
about 250 s at tt in the run of commit c25d30a. Since then the EN holds of
valsink_bias were slowed (design note 34), which changes the circuit only
while EN is low, but the path of gmin stepping through it, as in design
note 32. The case is not yet repaired, and its rows are pending.

39 Operating points from a guess with the array's nodes
=======================================================

The clean-clone run of commit cf1ea63 spent about 400 s on each of the op
bench's nine points, 2,305 s on trim, 749 s on model and 828 s on op_time,
although the decks included the operating-point guess of design note 33.
op_time's logs gave the reason: the op bench took 3,872 Newton iterations
on the schematic array and 2,527 on the extracted one, about 130 ms each.
Plain Newton from the guess failed after its 1,000 iterations and gmin
stepping from zero took over. The guess left out the array's 196 stack
nodes, because the extraction names them differently from the schematic,
so the first Newton passes began with every unit's cascode and drain at
0 V under a gate at 0.85 V.

bench/guess.py now keeps the array's nodes under their extracted names,
and ``make guess`` takes the dump from the op bench at tt on the extracted
array, which is what every sign-off bench simulates. With it the op deck
of that run converged by plain Newton in 28 iterations for its two
operating points (20 s in all), where it had taken 3,872. ``make guess``
also runs the op bench on the schematic array and adds that array's nodes
under their schematic names, so that ``make``'s typical run and op_time's
schematic netlist start from their own array's solution, as the extracted
netlist does from its own; each netlist ignores the other's names with a
warning.

The trim decks first swept the LED pin from 0.7 V, and at that first point
plain Newton from the guess, taken at 1.5 V, failed at tt, and each such
deck spent minutes in gmin stepping. Every DC sweep solves its
first point afresh, so a sweep per pin from 1.5 V would repeat that solve
for each pin. The pin source now follows one path, as a piecewise-linear
function of a swept source that steps through whole numbers: from 1.5 V
down through the lower pins, then up through the higher ones, in steps of
at most 0.3 V (trim.pin_path), so that each deck solves one point from the
guess and the rest by continuation. The model deck took the same path for
one run and then went back to its earlier form (design note 40). The op bench sets
each LED supply to the LED's forward voltage, through a controlled source,
plus 1.5 V, so one operating point holds both, where it took two.

The stability deck places the top level's parts itself, so guess.py also
writes bench/guess_parts.spice, every node of the whole circuit with the
"xdut." prefix dropped, and the deck names the amplifier side of the
opened gate "gate", as the top level does. The case with LED1 open, whose
fallbacks ran the deck out of time (design note 38), is now a deck of its
own, bench/stb_open.sp, with its own row input (stb_open.open_pm_deg);
both decks include their circuit from bench/stb_circuit.spice.
Each LED supply is now the LED's forward voltage, through a controlled
source, plus the case's pin voltage, so the operating point that only read
the forward voltage is gone. In ``signoff sim signoff/valsink.toml stb
stb_open --corner tt`` every operating point of both decks converged by
plain Newton; the stb deck took 2 minutes and stb_open 1 minute, with
phase margins of 86.4 and 86.5 deg for the pins near 0.7 and 3.6 V, and
85.4 deg with LED1 open (its pin at 0 V and OPEN1 at 1.18 V).

Two other trials did not go in. KLU in place of Sparse 1.3 took the op
deck of that run through the same 28 iterations in 11 s instead of 20 s
(the load of the 2,000 PSP devices is most of an iteration's cost), and
the enable deck at tt took about 1,000 s against 1,267 s in the loaded CI
run, with its figures within 1.2%; but the sequence deck at tt and VDD
3.6 V had not finished after 18 minutes of CPU where Sparse 1.3 took about
5, so Sparse 1.3 stays. The enable deck at
ngspice's default tolerances (reltol 1e-3, trtol 7) stopped with
"timestep too small" on the VDD detector's hysteresis node 4 us into
power-up at tt. The enable deck's cost is the 33 MHz ringing of the LED
cable through the dark LED's capacitance, a few uA that the truncation
error control follows in steps of about 0.8 ns for 2 to 3 us after each EN
edge; that load is the specification's, so the deck keeps it.

Runs at tt of ``signoff sim`` after these changes: op_time took 29 Newton
iterations on each netlist (ratio 1.0, 15 and 19 s of CPU); the op bench
converged by plain Newton at VDD 3.3 and 3.6 V and by gmin stepping at
3.0 V; the trim decks converged by plain Newton at VDD 3.3 and 3.6 V and
fell back to gmin stepping at 3.0 V, with the same trimmed currents as
before (23.927 to 24.149 mA). Points away from the guessed code and VDD
keep gmin stepping as their fallback. In the clean-clone run of commit
83c7333 the trim bench still took 2,698 s of CPU, against 2,305 s in the
run of cf1ea63, so the path saved nothing there; op took 300 s against
2,398 s, and stb with stb_open 900 s against 2,326 s.

40 Planted trim-bit slip not caught at tt
=========================================

In the clean-clone run of commit 83c7333 every row was met, but the fault
swapped_trim_bits was not counted as caught: in the faulted copy at tt the
model bench's whole-circuit deck, which then took the pin path of design
note 39, found its operating point at code 21 only by the transient
fallback (gmin and source stepping failed), and model.py refuses such a
point, so model_match had no value at tt. The faulted circuit sits at codes
8 and 13, far from the guessed code 16. The model deck is back to its
form of commit cf1ea63, one operating point at code 16 and one sweep of
the pin from 0.7 to 3.6 V at code 21, which caught the fault at every
corner in the run of that commit. With it, ``signoff sim
signoff/valsink.toml model --corner tt`` on a copy with the fault's patch
applied gave model_match 10.88% (caught), and on the project -0.0032%
(met), each in about 14 minutes. The faulted copy was not run at ss_cold
or ff_hot, and this form has not been through ``.ci/run``.

41 Enable bench past signoff's run limit on a slower machine
============================================================

On a 2-core machine the clean-clone ``.ci/run`` of commit decdd3c ended
with valsink SIGNOFF FAIL, its spec check failed, while its planted faults
took 1,784 s against 920 s in the two-core run of the same commit on this
machine, so that machine ran at about half the speed. Its log did not name
the failing row. The enable bench ran all four of its transients in one
ngspice run: ``signoff sim signoff/valsink.toml enable --corner tt`` took
1,297 s of CPU here, the array's extraction included, with six such runs
on the eight cores, and its transients took 1,093 s at ss_cold. At half
the speed such a run would pass signoff's limit of 30 minutes a run, and a
run that does fails, with every row it feeds left without a figure. No
other run of valsink's spec check came near it: in a spec run here on four
of the cores, its longest took 475 s (a trim point at tt, 27 C and 3.0 V).

The enable bench is now three benches, each a run of its own, on the
circuit of bench/enable_circuit.spice:

* enable, SOFT low: power-up with EN high to 45 us, and power-up with EN
  low and the EN rise at 40 us.
* enable_soft, SOFT high: the same two starts, each to past 10% of final.
* turnoff: power-up with EN high and SOFT low, and EN falling from full
  current at 45 us, which was the first transient of the old bench. It
  repeats enable's power-up with EN high, about 2,000 time points a corner,
  so that Figure 2 of the datasheet stays one record; starting it from the
  settled operating point would spare them.

The SOFT high records end part way up the ramp, and their final current
had come from the SOFT low EN step's last value. enable_soft takes it from
an operating point of the powered, enabled part with SOFT high, solved
from the operating-point guess, and measure.py refuses that run if an
operating point fell back to the transient. Its power-ups set noopiter
again, as plain Newton from the guess at VDD 0 V only delayed gmin
stepping. Rows that read all four records now have one row for each bench
with the same limit: stack_voltage, open_false_flags (with _soft and
_turnoff rows), powerup_peak and softstart_peak (with _soft rows).
enable_soft's peak_pct is printed as it is, far below zero, since its
records end part way up the ramp.

In the clean-clone ``.ci/run`` of commit 0e1d3da, pinned to two cores,
every row of the three benches was met at every corner, and every figure
was the one that the old bench gave in ``signoff sim`` runs of commit
decdd3c at the same corners (tt, ss_cold, ff_hot: start_us 33.092,
35.007, 30.271; settle_us 4.7127, 5.616, 3.9928; stack_max_v 2.4939,
2.4282, 2.8816 at the worst of the three benches; turnoff_pct 0), except
delay_us, which moved by at most 0.031 us (29.591 to 29.622 us at tt) with
its new final. The operating point's final currents equalled the last
values of the SOFT low EN step to the printed digit (24.0083, 22.0044
and 26.3339 mA). In that CI run the
largest run simulated 9,014 time points (enable_soft at ss_cold, against
21,834 for the old bench there) and took 553 s from its start to its last
file, the three benches 3,877 s in all.
