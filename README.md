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

The table below gives every row of the sign-off configuration with its worst figure over the corners tt, ss_cold and ff_hot. All figures come from the schematic netlists in ngspice 45, from the `signoff run signoff/valsink.toml` that `.ci/run` started in a clean clone at 07:04 UTC on 2026-12-23. No figure comes from an extracted layout or from the model yet.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| trimmed_current | 22.8 to 25.2 mA | 23.575 to 24.148 mA | ss_cold 90 C 3.6 V, tt -20 C 3.0 V | met on the schematic, open for the extracted array |
| trimmed_current_2pct (stretch) | 23.52 to 24.48 mA | 23.575 to 24.148 mA | as above | met on the schematic |
| untrimmed_set_current (report) | none | 0.458 to 0.549 mA | over the corners | reported |
| channel_mismatch | +-1.5% at 3 sigma | -0.197% | tt, 30 samples | met on the schematic, open for the extracted array |
| led_regulation | at most 1% | 0.525% | ff_hot | met |
| vdd_regulation | at most 1% | 0.120% | ff_hot | met |
| atest_match | +-2% | -0.0067% | ff_hot | met on the schematic, open for the extracted array |
| quiescent_current | at most 1.2 mA | 0.687 mA | tt | met |
| function_typical | 22.8 to 25.2 mA | 23.977 mA | tt | met |
| function | 20 to 30 mA | 21.991 to 26.268 mA | ss_cold, ff_hot | met |
| phase_margin | at least 45 deg | 81.2 deg | ff_hot | met |
| startup | at most 100 us | 16.9 us | ff_hot | met |
| enable_settling (stretch) | at most 10 us | 5.55 us | ss_cold | met |
| model_match | +-1% | not built | | pending |
| controller_bench, controller_reset | 0 | not built | | pending |
| controller_setup_slack, controller_hold_slack, controller_routing | 0 | not built | | pending |
| avalanche | at most 0.1% | 0.0143% | ff_hot | met |
| headroom | at most 0.5% | 0.287% | ff_hot | met |
| trim_code_inside | 1 to 30 | 8 to 23 | ff_hot, ss_cold | met |
| replica_check | +-2% at 3 sigma | -1.49% | tt, 30 samples | met |
| return_offset | +-0.3% | 1.3e-11% | tt | met trivially, the schematic has no return resistance |
| stack_voltage | at most 3.6 V | 2.92 V | ff_hot | met |
| sequence_off | at most 0.05 mA | 5.0e-5 mA | ff_hot, VDD 3.6 V | met |
| sequence_selects | at most 0.3 V | 2.3e-6 V | ff_hot, VDD 3.6 V | met |
| vref_fault | at most 40 mA | 37.76 mA | ff_hot | met |
| clamp_clear | at least 17% | 21.25% | ss_cold | met |
| tester_disturbance | at most 1% | 0.300% | tt | met |
| trim_points | at most 10 | 7 | every corner | met |

### 2.1 Rows added with the drawn array and the review of the first cut

The rows below were added after that run. A clean-clone `.ci/run` of the commit that added them passed on 2026-12-23 in 898 s of wall time on 8 cores: valsink ended SIGNOFF OPEN with 33 of 39 rows passed (the six failures are the pending model and controller rows), and valsink_array ended SIGNOFF PASS (DRC, LVS and array_match at every corner). Its CPU time was not measured. Their figures are the worst over corners from the clean-clone CI run described next, on the schematic unless marked otherwise.

| Row | Limit | Figure | From |
|---|---|---|---|
| stb_pin_low, stb_pin_high | 0.65 to 0.75 V, 3.5 to 3.7 V | 0.686 to 0.711 V, 3.585 to 3.611 V | stb at tt, ss_cold, ff_hot |
| phase_margin, both pin cases | at least 45 deg | 80.4 deg (ff_hot) | stb |
| powerup_peak | at most 40 mA | 37.62 mA at ff_hot, 36.38 mA at tt | enable |
| function_crossings | 20 to 30 mA | 21.97 to 26.30 mA | op at each corner, VDD 3.0 and 3.6 V |
| set_step_min, set_step_max | 1.0 to 1.6 % | 1.2895 to 1.3071 % | set_codes |
| sense_offset, replica_offset | +-0.375 mV | -0.0112 mV, -0.0069 mV | computed from the drawn layout (geometry record) |
| centroid | at most 0.1 um | 6e-14 um | computed from the drawn layout |
| mos_devices | at most 700 | 310 on the schematic; 620 MOS in the extracted array by `signoff extract` | layout bench |
| op_time_ratio | at most 1.5 | 0.962 (both netlists schematic today) | op_time |
| array_match (valsink_array.toml) | +-2 % | met at every corner | extracted array |

The mirror array is drawn by `layout/valsink_array.tcl` (840 x 235 um, 0.197 mm2, 620 MOS devices with 32 shorted dummies) and is clean in DRC and LVS in `signoff/valsink_array.toml`. The whole-circuit benches of `signoff/valsink.toml` still simulate the schematic array, because the array has no layout key there yet, so trimmed_current, channel_mismatch and atest_match remain open for the extracted array. The crossings of the supply and temperature ranges were run with `make crossings` and are recorded in doc/crossings.rst.

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The rows from avalanche down are the project's own, one or more for each case of the design review (doc/design_review.rst).

## 3 Sign-off

The project needs the `signoff` command (version 1.6c), which judges the benches against the locked limits in `signoff/valsink.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4 Building and testing

The tools are ngspice 45, Yosys, Icarus Verilog, Magic, Python 3 with numpy and the ihp-sg13g2 kit under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | synthesises the controller and runs the function bench at tt, printing both channel currents |
| `make layout` | draws the mirror array in Magic and writes build/layout/ (GDS, .mag and the geometry record) |
| `make crossings` | runs each block's shortest bench and the whole-circuit op, dc_led, dc_vdd and stb at the four crossings, outside CI |
| `make test` | unit tests of the bench scripts and the netlist writer, the layout, then `signoff run` on every configuration in signoff/ |
| `.ci/run` | installs make and Python where missing, then `make clean` and `make test` |

`.ci/run` took 1617 s of wall time on 8 cores in that clean clone, almost all of it in `signoff run`.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the two levels above them |
| rtl/ | test-mode controller |
| layout/ | mirror array in Magic Tcl and its plot script |
| flow/ | controller synthesis and its SPICE netlist writer |
| bench/ | whole-circuit decks, block decks under bench/block/, bench scripts |
| signoff/ | configuration, locked limits, pending list |
| tests/ | unit tests, test inputs under tests/cases/ |
| doc/ | datasheet, design review, design notes |
