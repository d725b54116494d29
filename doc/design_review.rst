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
     - Trim with the channels on, Kelvin taps for sense and replica,
       return under 8 mOhm computed from the drawn straps.
     - ``op.offset_pct`` (row return_offset), ``layout.sense_offset_mv``
       (row sense_offset)
   * - R5
     - With EN low the LED pin rises to 4.4 to 5.4 V across the stack.
     - serious
     - Protection device, vcasc at VDD while disabled, gate discharged
       over at least 100 ns.
     - ``enable.stack_max_v`` (row stack_voltage)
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
     - 50 kOhm isolation, break-before-make, ATEST held at the VREF
       level, not 1.5 V, across the step from REPLICA to SET.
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
       supply follows VDD (datasheet, section 2). The enable bench ramps
       the LED supply with VDD.
     - ``enable.stack_max_v`` (row stack_voltage)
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
     - Peak printed and held at the clamp's 40 mA. A soft start is to
       remove it.
     - ``enable.peak_ma`` (row powerup_peak)
   * - C3
     - The extracted array with the schematic's fingers would hold 6,760
       devices and stop CI.
     - serious
     - 100 um fingers (2, 3 and 1 a unit), 620 devices drawn, op time
       ratio held at 1.5.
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
nets of channel unit a1, so the enable bench reads ``xa1_nc`` and
``xa1_nm`` (l2). The kit draws length mismatch once per device, so the
two-finger unit's sigma of 0.45% is a model effect (l3). TopMetal2 is drawn
as strips of at most 22.5 um joined by bridges, the gaps being the slots,
and the return computation uses the strips' own widths (l4). The wire loads
inside the array left valsink_core.spice when the whole-circuit benches
began to simulate the extracted array; the routes between the blocks stay
there as estimates (l5).
