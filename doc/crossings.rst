.. ----------------------------------------------------------------------------
.. crossings.rst    bench results at the crossings of the ranges
.. ----------------------------------------------------------------------------

========================
Valsink corner crossings
========================

1 Crossings
===========

The locked corners pair slow devices with cold, low supply and fast
devices with hot, high supply. The specification's ranges also allow the
crossings below, where a block can fail although every locked corner
passes. Each crossing keeps the VDDD of the locked corner with the same
devices.

=============  =======  ===========  =====  ======  =======
Crossing       Devices  Res and cap  VDD    VDDD    Temp
=============  =======  ===========  =====  ======  =======
ff_hot_low     ff       bcs          3.0 V  1.32 V  90 C
ss_cold_high   ss       wcs          3.6 V  1.08 V  -20 C
ss_bcs         ss       bcs          3.3 V  1.08 V  27 C
ff_wcs         ff       wcs          3.3 V  1.32 V  27 C
=============  =======  ===========  =====  ======  =======

2 Runs
======

``make crossings`` runs every block bench and the whole-circuit benches op,
dc_led, dc_vdd and stb at each crossing, two simulations at a time, through
the configuration bench/crossings/crossings.toml. That configuration holds
the four crossings, the project's cells, simulator settings and benches,
and no limits, so CI does not run it. Each run is

``signoff sim bench/crossings/crossings.toml BENCH --corner CROSSING -j 1 --out build/crossings/CROSSING/BENCH``

and build/crossings/results.csv lists every figure with its command and
start time. The figures below come from that target, run on 2026-12-23
between 12:38 and 12:47 UTC in ngspice 45 and committed with 2c54972.
Every figure is from the schematic netlists. No run printed "Unable to determine the value",
"Transient op started", a failed measure or an error, and every run
printed its figures.

These runs predate the drawn array in the whole-circuit benches and the
rshunt option (design notes 16 and 17): they used the schematic array and
the options "method=gear reltol=1e-4 trtol=1 noopiter". They were not run
again on the extracted array.

3 Whole circuit
===============

The following table gives the whole-circuit figures against the locked
row that holds each of them at the corners. Where a bench prints one value
for each channel or case, the worst is given, except for the phase margin,
which is given for the pin near 0.7 V and the pin near 3.6 V.

=====================  =====================  ===============  ==========  ============  =======  ========
Figure                 Row                    Limit            ff_hot_low  ss_cold_high  ss_bcs   ff_wcs
=====================  =====================  ===============  ==========  ============  =======  ========
op iled_ma             function               20 to 30 mA      26.30       21.97         26.56    21.85
op iset_ma             untrimmed_set_current  none             0.5485      0.4584        0.5541   0.4557
op offset_pct          return_offset          +-0.3 %          3.4e-12     -1.2e-11      3.3e-12  -1.6e-11
dc_led change_pct      led_regulation         at most 1 %      0.406       0.325         0.446    0.289
dc_led drop_low_pct    headroom               at most 0.5 %    0.290       0.185         0.296    0.177
dc_vdd change_pct      vdd_regulation         at most 1 %      0.120       0.084         0.124    0.084
stb pm_deg, pin 0.7 V  phase_margin           at least 45 deg  81.18       90.58         82.30    88.99
stb pm_deg, pin 3.6 V  phase_margin           at least 45 deg  81.73       90.97         82.89    89.39
stb ugf_mhz            none                   none             0.561       0.739         0.640    0.699
stb pin_low_v          stb_pin_low            0.65 to 0.75 V   0.686       0.711         0.686    0.713
stb pin_high_v         stb_pin_high           3.5 to 3.7 V     3.585       3.611         3.586    3.613
=====================  =====================  ===============  ==========  ============  =======  ========

Every figure meets its row at every crossing. The channel current at mid
code is untrimmed, so it follows the set resistor corner (bcs high, wcs
low) more than the devices.

4 Blocks
========

The block benches hold each block alone, as its design budget describes
it. The next table gives their main figures.

==========  ==============  ==========  ============  ======  ======
Bench       Figure          ff_hot_low  ss_cold_high  ss_bcs  ff_wcs
==========  ==============  ==========  ============  ======  ======
array_dc    isense_ma       0.8336      0.2435        0.3140  0.7319
array_dc    ratio1          47.95       47.93         47.96   47.94
ea_dc       iled1_ma        26.35       21.97         26.65   21.83
ea_dc       tap_error_mv    -0.197      -0.132        -0.126  -0.196
ea_dc       ea_iq_ma        0.156       0.157         0.156   0.157
ea_dc       bias_iq_ma      0.0303      0.0304        0.0303  0.0304
ea_clamp    iled_code31_ma  31.66       26.39         32.02   26.22
ea_clamp    iled_vref0_ma   36.77       37.86         36.41   38.28
ea_clamp    iled_open_ma    0.0148      0.0075        0.0091  0.0109
ea_loop     pm_deg          82.42       92.09         83.69   90.43
ea_loop     loop_gain_db    93.9        96.7          95.2    96.2
ea_enable   start_us        4.07        5.61          4.70    4.83
ea_enable   gate_fall_ns    589         688           552     709
ls_flip     flip_up_ns      4.17        3.22          3.87    3.19
ls_flip     istatic_na      0.686       4.9e-5        5.2e-4  0.0373
ls_clr      out_max_v       4.3e-7      1.1e-6        1.1e-6  3.9e-7
pok_ramp    threshold_up_v  0.573       0.781         0.731   0.645
pok_ramp    threshold_dn_v  0.516       0.732         0.681   0.593
pok_ramp    ivdd_ua         0.857       1.581         1.108   1.285
pok_ramp    clr_edges       2           2             2       2
set_codes   r16_ohm         1094        1309          1083    1317
set_codes   step_min_pct    1.300       1.290         1.306   1.282
set_codes   step_max_pct    1.307       1.298         1.320   1.295
set_codes   span_lo_pct     -18.70      -18.61        -18.79  -18.56
set_codes   span_hi_pct     21.46       21.26         21.66   21.14
mux_states  ron_rep_ohm     65.1        40.8          59.3    43.9
mux_states  rser_set_kohm   55.8        66.6          55.4    66.7
mux_states  leak_lo_na      1.15        1.0e-4        6.4e-4  0.308
mux_states  gap_ns          2.13        1.36          1.76    1.55
tmc_key     errors          0           0             0       0
==========  ==============  ==========  ============  ======  ======

These block runs predate the larger clamp devices of design note 27 and
the vcasc follower of design note 23, and were not run again with them.

Every block works at every crossing. array_dc holds its gate at a fixed
0.84 V, so its sense current moves with the devices while the ratio stays
near 48. The clamp keeps each channel below 40 mA with VREF at 0 V, and
code 31 stays clear of it.

5 Failures met
==============

Before ``noopiter`` was added to the [spice] options, so that every
operating point starts with gmin stepping, the op deck at ss_cold_high
failed. Its first plain Newton pass ended with every node at NaN, and gmin
stepping, source stepping and the transient fallback all failed after it,
so op, dc_led, dc_vdd and stb could not run at that crossing. With
``noopiter`` the operating point converges there in about 25 s. The row
function_crossings in signoff/parts/review.toml runs op at ss_cold with
3.6 V and at ff_hot with 3.0 V in CI, so the case stays covered.

6 Soft start, open-LED detectors and vcasc hold
===============================================

The shortest bench of each new block ran once at every crossing through
``python3 bench/crossings/run_crossings.py --only ss_vdd,old_sweep,old_delay,lsd_flip,vcasc_step``
on 2026-12-24 between 04:34 and 04:54 UTC, with the block files of commit
d0f838d, whose circuits are unchanged since. Every figure is from the
schematic netlists. No run printed "Unable to determine the value",
"Transient op started", a failed measure or an error. The following table
gives each figure against the row that holds it at the locked corners.

===============================  ==================  ===============  ==========  ============  ======  ======
Figure                           Row                 Limit            ff_hot_low  ss_cold_high  ss_bcs  ff_wcs
===============================  ==================  ===============  ==========  ============  ======  ======
ss_vdd vdd_detector_v            vdd_detector        2.2 to 2.8 V     2.338       2.659         2.242   2.757
ss_vdd vdd_detector_low_v        none                none             2.172       2.475         2.083   2.566
ss_vdd vdd_detector_delay_us     vdd_detector_delay  10 to 40 us      15.1        22.2          15.9    21.0
old_sweep open_threshold_v       open_threshold      0.2 to 0.5 V     0.303       0.369         0.301   0.368
old_sweep open_hysteresis_mv     open_hysteresis     at least 20 mV   45.9        58.8          47.0    57.1
old_sweep open_current_ua        open_current        at most 30 uA    18.77       19.13         18.90   18.92
old_delay open_delay_block_us    open_delay_block    5 to 50 us       8.06        10.60         8.54    10.15
old_delay open_release_block_us  open_release_block  at most 50 us    0.026       0.028         0.026   0.026
old_delay open_glitch_flags      open_glitch_flags   0                0           0             0       0
lsd_flip lsd_high_v              lsd_high            at least 0.97 V  1.064       1.056         1.056   1.064
lsd_flip lsd_static_na           lsd_static          at most 10 nA    0.186       0.074         0.074   0.087
vcasc_step vcasc_step_mv         vcasc_step          at most 50 mV    43.6        36.2          40.0    38.2
vcasc_step vcasc_recovery_us     vcasc_recovery      at most 2 us     0.119       0.116         0.117   0.117
vcasc_step bias_current_ma       bias_current        at most 0.2 mA   0.1114      0.1118        0.1111  0.1120
===============================  ==================  ===============  ==========  ============  ======  ======

Every figure meets its row at every crossing. The VDD detector's
thresholds follow the rppd corner, so the rising threshold is lowest with
bcs resistors (2.242 V at ss_bcs) and highest with wcs ones (2.757 V at
ff_wcs), 42 and 43 mV inside the limits. The whole-circuit soft-start and
open benches (enable, ramp, open) were not run at the crossings.
