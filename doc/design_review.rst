.. ----------------------------------------------------------------------------
.. design_review.rst    design review cases and their coverage
.. ----------------------------------------------------------------------------

=====================
Valsink design review
=====================

1 Cases
=======

The plan was reviewed before design work by reading and hand calculation.
Each serious case below is held by a fix in the circuit or the test
procedure, and by a bench figure with a row in ``signoff/valsink.toml``.
A row that is not met is listed in ``signoff/pending``.

The following table lists every serious case with its fix and coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Impact ionisation in the cascode at LED = 3.6 V puts 0.8 to 1%
       of extra current into the LED pin.
     - serious
     - Protection device with its gate on VDD in every unit, so the
       cascode sees about 2 V.
     - ``aval.aval_pct`` (row avalanche), ``dc_led.change_pct``
   * - R2
     - Headroom is worst hot, so a stack sized cold sits at its knee at
       LED = 0.7 V and 90 C.
     - serious
     - Headroom budget held at 90 C for ss and ff at 0.55 mA per unit.
     - ``dc_led.drop_low_pct`` (row headroom) at every corner
   * - R3
     - Trimming on the single replica leaves its own mismatch in every
       channel.
     - serious
     - The trim reads the channel currents with the LED pins at 1.5 V.
       The replica is only a check.
     - ``trim`` bench, ``trim.code`` (row trim_code_inside),
       ``mismatch.replica_error_pct`` (row replica_check)
   * - R4
     - The shared 48 mA source return moves the channels against the
       sense unit, and capacitance-only extraction cannot see it.
     - serious
     - Trim with the channels on, Kelvin taps for sense and replica, and
       the sense and replica source potentials within 0.375 mV of the mean
       channel source, computed from the drawn straps and vias.
     - ``layout.sense_offset_mv`` and ``layout.rep_offset_mv`` (rows
       sense_offset, replica_offset, at most 0.375 mV). The row
       return_offset compares LED1 with LED2 on a capacitance-only
       extraction, so it is a symmetry check and cannot see the return.
   * - R5
     - With EN low the LED pin rises to 4.4 to 5.4 V across the stack.
     - serious
     - Protection device, vcasc at VDD while disabled, gate discharged
       over at least 100 ns.
     - ``enable.stack_max_v``, ``enable_soft.stack_max_v`` and
       ``turnoff.stack_max_v`` (rows stack_voltage, stack_voltage_soft and
       stack_voltage_turnoff)
   * - R6
     - With VDDD absent the shifter latches hold any state, so EN and
       the mux selects can be on.
     - serious
     - ``valsink_pok`` forces EN and every select off while VDDD is
       absent.
     - ``seq.off_ma`` and ``seq.select_v`` (rows sequence_off,
       sequence_selects)
   * - R7
     - VREF open or at 0 V drives the gate to the rail, 70 to 120 mA per
       channel.
     - serious
     - Weak pull-up on VREF to VDD and a clamp below 40 mA that stays
       clear of regulation.
     - ``vref_fault.fault_ma`` and ``vref_fault.span_top_pct`` (rows
       vref_fault, clamp_clear)
   * - R8
     - Instruments left on ATEST inject into the tap or pull the gate
       between mux states.
     - serious
     - rppd isolation of at least 50 kOhm (60 kOhm typical),
       break-before-make, ATEST held at the VREF level, not 1.5 V, across
       the step from REPLICA to SET.
     - ``func.disturb_pct`` (row tester_disturbance)
   * - R9
     - A trim through the controller as a transient would take more
       than 90 CPU minutes.
     - serious
     - The trim is a DC search with the controller held in reset.
     - ``trim.op_points`` (row trim_points), CI wall time in the README
   * - S1
     - An LED supply present without VDD puts about 4.6 V across the
       protection device, whose gate is at 0 V.
     - serious
     - An LED pin must not exceed 3.6 V while VDD is absent, so the LED
       supply follows VDD (datasheet, section 3.3). The enable,
       enable_soft and turnoff benches ramp the LED supply with VDD.
     - ``enable.stack_max_v``, ``enable_soft.stack_max_v`` and
       ``turnoff.stack_max_v`` (rows stack_voltage, stack_voltage_soft and
       stack_voltage_turnoff)
   * - S2
     - After a VDDD dropout with the channels on, the detector releases
       near 0.7 V, before the shifter can follow its low input, and the
       stale latch turns the channels on.
     - serious
     - ``valsink_pok`` clears the shifter latches themselves, so they
       stay off until a valid input sets them.
     - ``seq.off_ma`` (row sequence_off), restart with EN low over 1 ms
   * - S3
     - The trimmed current, mismatch and ATEST rows can pass on the
       schematic array while the drawn array misses them.
     - serious
     - The array is drawn, and signoff/valsink.toml gives it its layout
       key, so trim, mismatch and atest run on the whole core with the
       extracted array.
     - ``trim.iled_ma``, ``mismatch.mismatch_pct`` and
       ``atest.match_pct`` (rows trimmed_current, channel_mismatch,
       atest_match) on the extracted array in CI
   * - C1
     - The stability bench read a vector of an older plot, so its 3.6 V
       case ran at the 0.7 V supply.
     - serious
     - Values kept in ``set`` variables, each case prints its pin
       voltage, identical loop gains fail the run.
     - ``stb.pin_low_v`` and ``stb.pin_high_v`` (rows stb_pin_low,
       stb_pin_high)
   * - C2
     - Power-up with VDD, VDDD and EN together drives both channels to
       the clamp for 4 to 6 us.
     - serious
     - Peak printed and held at the clamp's 40 mA. The soft start's VDD
       detector now holds the enable until VDD has settled (M2, M3).
     - ``enable.peak_ma`` and ``enable_soft.peak_ma`` (rows powerup_peak
       and powerup_peak_soft), ``enable.peak_pct`` and
       ``enable_soft.peak_pct`` (rows softstart_peak and
       softstart_peak_soft)
   * - C3
     - The extracted array with the schematic's fingers would hold 6,760
       devices and stop CI.
     - serious
     - 100 um fingers (2, 3 and 1 a unit), 620 devices drawn, ratio of
       the op bench's Newton iterations on both netlists held at 1.5.
     - ``devices.mos_devices`` (row mos_devices), ``op_time.ratio`` (row
       op_time_ratio), both on the extracted array
   * - L1
     - Capacitance-only extraction cannot tell a good placement from a
       bad one.
     - serious
     - Centroids computed from the placed fingers, a swapped tile pair
       fails the unit tests.
     - ``layout.centroid_um`` (row centroid), tests/test_layout_figures.py,
       planted fault tests/faults/swapped_array_tiles.patch
   * - L2
     - The Kelvin taps carry 0.5 mA, so their straps and vias sit in
       series with the sense source alone.
     - serious
     - Taps copy a channel unit's via stacks, source offsets computed
       from the drawn straps at both resistance corners and 90 C.
     - ``layout.sense_offset_mv`` and ``layout.rep_offset_mv`` (rows
       sense_offset, replica_offset)
   * - L3
     - Dummy rows along the top and bottom would break the 700-device
       cap.
     - serious
     - No edge rows, a dummy tile at each row end.
     - ``devices.mos_devices`` (row mos_devices)
   * - C4
     - The tester reads the set tap 39 mV low after the REPLICA state.
     - serious
     - The tester moves its force to the VREF level before leaving
       REPLICA and releases it after the step to SET, reads SET after
       30 us and GATE after 50 us, with a meter of at least 1 GOhm.
     - ``func.set_error_pct`` and ``func.gate_error_mv`` (rows
       set_reading, gate_reading), datasheet trim procedure

The minor findings of the second round are handled as follows. The sense
and replica units put one main finger in each row, cross-coupled, so their
centroids fall on the channels' centroid in x and y (l1). Probes into the
array follow the names of the extracted netlist: the layout labels the inner
nets of channel unit a1, so the enable, enable_soft and turnoff benches
read ``xa1_nc`` and ``xa1_nm`` (l2). The kit draws length mismatch once per device, so the
two-finger unit's sigma of 0.45% is a model effect (l3). TopMetal2 is drawn
as strips of at most 22.5 um joined by bridges, the gaps being the slots,
and the return computation uses the strips' own widths (l4). The wire loads
inside the array left valsink_core.spice when the whole-circuit benches
began to simulate the extracted array, and the routes between the blocks
stay there as estimates (l5).

2 Third round
=============

The landed project was run again from a clean clone and read part by
part, its circuits, model, drawn array, controller and documents, and the
plan of the soft start and the open-LED detectors was checked by hand
calculation. The following table lists the serious cases of that round.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``make`` fails on a clean clone. Its target needs the controller
       only, while every whole-circuit bench needs the drawn array, and
       a grep after signoff hides the reason.
     - serious
     - ``make`` builds the controller, runs the op bench at tt on the
       schematic netlists, keeps signoff's output in build/logs/op_tt.log
       and prints both channel currents, or the log's tail and a non-zero
       exit. ``make test`` runs every whole-circuit bench on the drawn
       array.
     - ``make`` in .ci/run, ahead of ``make test``
   * - D2
     - The 40 mA clamp has no room for mismatch. A 3 sigma offset of the
       clamp's small replica device takes ff at 27 C to 40.5 mA, and
       every power-up sat at the clamp.
     - serious
     - Clamp devices of 140, 144 and 360 um2 and a 1:1 reference mirror
       with 256 um2 PMOS devices, 33 to 35 mA nominal. The VDD detector
       keeps power-up off the clamp (M2).
     - ``ea_clamp_mc.clamp_ma`` (row clamp_mismatch, 30 samples, at most
       40 mA), rows vref_fault and powerup_peak
   * - D3
     - The model row cannot see a fault inside a block. Every block run
       sits at code 16 with the pins at 1.5 V, where the model follows
       any change of the blocks.
     - serious
     - The model is compared at code 16 at 1.5 V and at code 21 at 0.7,
       1.5 and 3.6 V. The planted fault swapped_trim_bits
       (tests/faults/swapped_trim_bits.patch) exchanges two trim bits at
       the shifters. The model's unit tests use uneven parameters, and
       its clamp is solved by halving.
     - ``model.error_pct`` (row model_match), which the fault
       swapped_trim_bits must fail
   * - D4
     - The datasheet gives no device ratings, no word of VDD above the
       kit's 3.0 V, and no reference impedance, VSS exit, decoupling or
       LED load.
     - serious
     - A full absolute-maximum table and the kit's ratings with the places
       where the design exceeds them, application information, and what
       is drawn and what is schematic.
     - datasheet, sections 3.1, 3.4, 9 and 11
   * - D5
     - R4 cites return_offset, which compares LED1 with LED2 on a
       capacitance-only extraction and reads 5e-12%.
     - serious
     - R4 cites the computed source offsets with the 0.375 mV bar, and
       return_offset is named a symmetry check.
     - rows sense_offset and replica_offset
   * - D6
     - The datasheet implies VDD steps and ripple do no harm while VREF
       follows VDD; fast ones move the current far outside 24 mA +-5%.
     - serious
     - Sections 3.2, 6.2, 11.1 and 11.2 say so.
     - datasheet; no limit, no row
   * - M1
     - An opening string collapses vcasc by about 0.3 V, and the other
       channel and the sense unit lose their current for microseconds.
     - serious
     - vcasc is driven by a follower with a twelvefold current boost, for
       about 80 uA. Crosstalk is held on 10 us averages, with the string
       opened in 20 ns.
     - rows vcasc_step, vcasc_recovery, bias_current, open_crosstalk and
       open_crosstalk_late
   * - M2
     - A ramp of a few microseconds through the tap ends before the
       amplifier leaves its rail, and the current then rises at the
       Miller slew.
     - serious
     - SOFT low keeps the amplifier's own start, SOFT high ramps over 50 to
       200 us, and the enable is held until VDD has settled.
     - softstart rows of the ss_ramp, enable and ramp benches (datasheet,
       section 6.3)
   * - M3
     - A VDD detector window of 2.5 to 2.9 V cannot be built from IBIAS
       and rppd, and risks no start at 3.0 V at ss and -20 C.
     - serious
     - Rising threshold of 2.2 to 2.8 V and a delay of 10 to 40 us.
     - rows vdd_detector and vdd_detector_delay, planted fault
       short_detector_resistor
   * - M4
     - A 200 us ramp and the open cases on the whole circuit at three
       corners would add about 34 minutes to CI.
     - serious
     - The whole ramp runs on the block bench ss_ramp at every corner and
       on the whole circuit at tt only. The open cases share one deck a
       corner, which ends once the release limit has passed.
     - ss_ramp at every corner, the ramp bench at tt, bench/open.sp

The minor cases of the third round are handled as follows. The level
shifter's bench is loaded with the tap tree's level-0 gates and a route,
0.57 to 0.63 pF, and rows hold its delays, levels and static current (d1).
The supervisor's sense capacitor goes to VDD, so a 1 us VDD ramp clears the
shifters at once, and the row pok_fast_ramp holds the delay (d2). The
amplifier's block benches drive EN through the enable shifter from a
1.2 V driver, and ea_enable reads its settling at the last exit from the
2% band (d3). op_time_ratio gates on the ratio of Newton iterations, which
repeats exactly, and the CPU ratio is printed by the stretch row
op_time_cpu_ratio (d4).

The VSS exit stays at column 15 and the datasheet names it (sections 9.1
and 11.4). The rest of d5 is still open: the Kelvin taps are not drawn, the
geometry record is still written from the script's constants, and the half
tiles' single main fingers keep their own diffusion environment (d5).

The controller is reset by POK from the VDDD detector as well as by RST_N,
its constraints give the benches' 13.9 ns input edges, the reset test
releases reset and clocks, the controller's bench checks the SET and GATE
voltages, and the routed netlist runs the bench and the reset test in
Icarus under the rows controller_routed_bench and controller_routed_reset
(d6). The
model solves its clamp by halving, which gives the same answer whatever
the pass count (d7). Figures in the documents name their runs, the mux
isolation is given as at least 50 kOhm with 60 kOhm typical, and the
results table gives the slack rows at the flow's slow and fast corners
(d8).

The open-LED detector's series device carries about 3.4 V from drain to
source with the pin at 5.4 V and VDD at 3.0 V, which the datasheet gives
with the kit's ratings (m10). The quiescent budget left 0.2 mA for the new
blocks, which draw about 3.1 uA (soft start, ramp ended), 19 uA (both
detectors) and 80 uA (vcasc follower), and the row quiescent_current
still holds the total at 1.2 mA (m11).
