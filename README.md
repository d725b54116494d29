# Valsink

Valsink is a two-channel constant-current LED sink for IHP SG13G2. Each channel sinks 24 mA. An error amplifier holds 0.6 V across a trimmed rppd set resistor of about 1.2 kOhm in the drain of one sense unit, and two arrays of 48 identical units on the same gate copy the 0.5 mA sense current into LED1 and LED2. A 5-bit code trims the set resistor, and a test mux brings the replica unit's drain, the set tap or the gate to the ATEST pin for a production tester. A small test-mode controller on sg13g2_stdcell selects the mux state after a key on TCK and TDI.

The analog blocks are hand-written SPICE on the kit's sg13_hv MOS, rppd and cap_cmim. The controller is SystemVerilog, synthesised with Yosys, and its cell netlist is simulated in transistors in the whole-circuit benches.

## 1 Block diagram

```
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
```

## 2 Results

<!-- results begin -->
The tables below give every row of both sign-off configurations with its worst figure over the corners tt, ss_cold and ff_hot, from the clean-clone `.ci/run` of commit 554bb6d started at 18:35 UTC on 2026-12-23, in ngspice 45 (the commits after it change only the README and the design notes). In that run valsink ended SIGNOFF OPEN (33 of 39 rows met; the six misses are the model and controller rows, all in `signoff/pending`; the three planted faults were caught) and valsink_array ended SIGNOFF PASS (DRC, LVS and array_match).

Each figure is tagged by the netlist it comes from:
- *extracted array*: Magic's extraction of the drawn mirror array (620 MOS devices and their wiring capacitance), with the other blocks and the controller's cells as schematics. Every whole-circuit bench of signoff/valsink.toml simulates it.
- *schematic*: a block bench on the block's SPICE netlist.
- *drawn layout*: computed from the layout's geometry record by bench/layout_figures.py.
- *model*: no figure comes from the model yet.

### 2.1 signoff/valsink.toml, locked rows

| Row | Limit | Worst figure | At | Netlist | Status |
|---|---|---|---|---|---|
| trimmed_current | 22.8 to 25.2 mA | 23.576 to 24.148 mA | ss_cold 90 C 3.6 V, tt -20 C 3.0 V | extracted array | met |
| trimmed_current_2pct (stretch) | 23.52 to 24.48 mA | 23.576 to 24.148 mA | as above | extracted array | met |
| untrimmed_set_current (report) | none | 0.458 to 0.549 mA | ss_cold, ff_hot | extracted array | reported |
| channel_mismatch | +-1.5% at 3 sigma | -0.339% | tt, 30 samples | extracted array | met |
| led_regulation | at most 1% | 0.528% | ff_hot | extracted array | met |
| vdd_regulation | at most 1% | 0.122% | ff_hot | extracted array | met |
| atest_match | +-2% | -0.0069% | ff_hot | extracted array | met |
| quiescent_current | at most 1.2 mA | 0.687 mA | tt | extracted array | met |
| function_typical | 22.8 to 25.2 mA | 23.977 mA | tt | extracted array | met |
| function | 20 to 30 mA | 21.992 to 26.268 mA | ss_cold, ff_hot | extracted array | met |
| phase_margin | at least 45 deg | 80.8 deg | ff_hot | extracted array | met |
| startup | at most 100 us | 17.98 us | ff_hot | extracted array | met |
| enable_settling (stretch) | at most 10 us | 5.60 us | ss_cold | extracted array | met |
| model_match | +-1% | not built | | | pending |
| controller_bench, controller_reset | 0 | not built | | | pending |
| controller_setup_slack, controller_hold_slack, controller_routing | 0 | not built | | | pending |

### 2.2 signoff/valsink.toml, the project's own rows

These rows hold the cases of the design review (doc/design_review.rst) and the drawn array.

| Row | Limit | Worst figure | At | Netlist | Status |
|---|---|---|---|---|---|
| avalanche | at most 0.1% | 0.0126% | ff_hot | extracted array | met |
| headroom | at most 0.5% | 0.291% | ff_hot | extracted array | met |
| trim_code_inside | 1 to 30 | 8 to 23 | ff_hot, ss_cold | extracted array | met |
| replica_check | +-2% at 3 sigma | -1.30% | tt, 30 samples | extracted array | met |
| return_offset | +-0.3% | 6.8e-12% | ff_hot | extracted array | met; extraction is capacitance only, see sense_offset |
| stack_voltage | at most 3.6 V | 2.91 V | ff_hot | extracted array | met |
| sequence_off | at most 0.05 mA | 1.9e-4 mA | ff_hot, VDD 3.6 V | extracted array | met |
| sequence_selects | at most 0.3 V | 2.3e-6 V | ff_hot, VDD 3.6 V | extracted array | met |
| vref_fault | at most 40 mA | 35.77 mA | ff_hot | extracted array | met |
| clamp_clear | at least 17% | 21.25% | ss_cold | extracted array | met |
| tester_disturbance | at most 1% | 0.300% | tt | extracted array | met |
| trim_points | at most 10 | 5 | ss_cold | extracted array | met |
| stb_pin_low, stb_pin_high | 0.65 to 0.75 V, 3.5 to 3.7 V | 0.686 to 0.711 V, 3.585 to 3.611 V | ff_hot, ss_cold | extracted array | met |
| powerup_peak | at most 40 mA | 37.26 mA | ff_hot | extracted array | met |
| function_crossings | 20 to 30 mA | 21.973 to 26.301 mA | ss_cold 3.6 V, ff_hot 3.0 V | extracted array | met |
| set_step_min, set_step_max | 1.0 to 1.6% | 1.2894 to 1.3071% | ss_cold, ff_hot | schematic (set network alone) | met |
| sense_offset, replica_offset | +-0.375 mV | -0.0112 mV, -0.0069 mV | high resistance, 90 C | drawn layout | met |
| centroid | at most 0.1 um | 5.7e-14 um | | drawn layout | met |
| mos_devices | at most 700 | 620 | | extracted array | met |
| op_time_ratio | at most 1.5 | 1.359 | tt | extracted array against schematic | met |

### 2.3 signoff/valsink_array.toml

| Check or row | Limit | Figure | Status |
|---|---|---|---|
| drc | zero errors in the kit's KLayout deck | 0 | pass |
| lvs | layout matches spice/valsink_array.spice | matched | pass |
| array_match | +-2% | 3.0e-8% at ff_hot | met at every corner, extracted array alone |

<!-- results end -->

The extracted array holds 620 MOS devices, 32 of them shorted dummies. The op bench's CPU time on it is 1.359 times that on the schematic array (the least of four runs of each, design note 17; 36.99 s against 50.26 s). The run of commit d029475 gave 1.236, and ratios from one or two runs of each netlist read 1.25 to 1.72 while the bench was being made.

The mirror array is drawn by `layout/valsink_array.tcl` (840 x 235 um, 0.197 mm2); datasheet section 9 gives its floorplan and its source return. The crossings of the supply and temperature ranges were run with `make crossings` on the schematic array and are recorded in doc/crossings.rst; they were not run again on the extracted array.

The configuration holds four planted faults, each a patch that signoff applies to a copy of the project. Each must turn a passing row into a failing one.

| Fault | Patch in tests/faults/ | What it changes | Row that catches it |
|---|---|---|---|
| swapped_tap_leaves_min, _max | swapped_tap_leaves.patch | the two legs of one level-0 node of the tap tree are exchanged, so codes 14 and 15 select each other's tap | set_step_min, set_step_max |
| long_trim_segment | long_trim_segment.patch | one trim segment is 2.98 um long in place of 1.98 um, which moves the model's set-network resistance at code 20 and below | set_step_max |
| swapped_array_tiles | swapped_array_tiles.patch | two channel tiles of row 1 are exchanged in the layout script; LVS still matches | centroid |
| swapped_tmc_selects | swapped_tmc_selects.patch | the controller's SET and GATE selects are exchanged in the RTL | controller_bench |

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## 3 Sign-off

The project needs the `signoff` command (version 1.6c), which judges the benches against the locked limits in `signoff/valsink.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4 Building and testing

The tools are ngspice 45, Yosys (with its built-in read_slang), Icarus Verilog, Magic, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Python 3 with numpy and the ihp-sg13g2 kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | synthesises the controller and runs the function bench at tt, printing both channel currents |
| `make layout` | draws the mirror array in Magic and writes build/layout/ (GDS, .mag and the geometry record) |
| `make crossings` | runs each block's shortest bench and the whole-circuit op, dc_led, dc_vdd and stb at the four crossings, outside CI |
| `make unit-sigma` | runs bench/unit_sigma.py on the schematic and the extracted array alone, 300 fixed seeds each, outside CI |
| `make plots` | runs the stb and enable benches at tt and draws the datasheet's plots under doc/plots/ from them and from the model's curves, in a virtual environment with matplotlib under build/, outside CI |
| `python3 doc/results_table.py --commit C --date D --rst doc/electrical.rst --readme README.md` | writes the datasheet's electrical characteristics and section 2 of this README from the reports that `make test` leaves in build/signoff/ |
| `make test` | unit tests of the bench scripts and the netlist writer, the layout, then `signoff run` on every configuration in signoff/, side by side |
| `.ci/run` | installs make and Python where missing, then `make clean` and `make test` |

`.ci/run` of commit 554bb6d took 1445 s of wall time and 7389 s of CPU time (user and system of every finished child, printed by `.ci/run`) on 8 cores in a clean clone, with the two configurations side by side; the valsink run took 1412 s of it. The run of commit d029475, with the configurations one after the other, took 1912 s and 8057 s (design note 19).

### 4.1 Controller netlist in the whole-circuit benches

The whole-circuit benches simulate the controller as synthesised by Yosys (`make tmc`, 57 cells), not the routed netlist of the OpenROAD flow. The bench tmc_flow runs the flow at sign-off, and its netlist holds the same 15 reset flip-flops and the same logic, with input and output buffers, clock buffers and hold delay cells added by the flow. None of these changes the function, and their delays of well under a nanosecond are far shorter than the 0.5 us from a TDI change to its TCK edge. Simulating the routed netlist would put the flow (about 65 s of CPU) ahead of every whole-circuit run and take its result from the build instead of the flow's own bench. The routed netlist has not been simulated.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the two levels above them |
| rtl/ | test-mode controller |
| layout/ | mirror array in Magic Tcl and its plot script |
| model/ | real-number SystemVerilog model and its parameter sets |
| flow/ | controller synthesis, its SPICE netlist writer, the OpenROAD flow's design files under flow/orfs/, make fragments |
| bench/ | whole-circuit decks, block decks under bench/block/, bench scripts |
| signoff/ | configuration, locked limits, pending list |
| tests/ | unit tests, test inputs under tests/cases/ |
| doc/ | datasheet with its plots and table scripts, design review, design notes |
