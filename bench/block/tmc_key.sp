tmc_key: controller cells, key A5 then every mux state
* ----------------------------------------------------------------------------
* tmc_key.sp    Controller netlist through key and mux steps
* ----------------------------------------------------------------------------
.include ../../build/tmc/valsink_tmc.spice
.include ../../spice/valsink_ls.spice

* ============================================================================
* Supplies and tester pins
* ============================================================================
Vdd   vdd   0 {vdd}
Vddd  vddd  0 {vddd}

* tck at 2.5 MHz, tdi moves on the falling edge. Bits from the first edge:
* 1 1, key 1010 0101, steps 1 1 1 1 1, exit 0, one more 1.
Vrst  rst_src 0 PWL(0n 0  200n 0  201n {vddd})
Vtck  tck_src 0 PWL(
+ 0n 0  400n 0  401n {vddd}  600n {vddd}  601n 0  800n 0
+ 801n {vddd}  1000n {vddd}  1001n 0  1200n 0  1201n {vddd}  1400n {vddd}
+ 1401n 0  1600n 0  1601n {vddd}  1800n {vddd}  1801n 0  2000n 0
+ 2001n {vddd}  2200n {vddd}  2201n 0  2400n 0  2401n {vddd}  2600n {vddd}
+ 2601n 0  2800n 0  2801n {vddd}  3000n {vddd}  3001n 0  3200n 0
+ 3201n {vddd}  3400n {vddd}  3401n 0  3600n 0  3601n {vddd}  3800n {vddd}
+ 3801n 0  4000n 0  4001n {vddd}  4200n {vddd}  4201n 0  4400n 0
+ 4401n {vddd}  4600n {vddd}  4601n 0  4800n 0  4801n {vddd}  5000n {vddd}
+ 5001n 0  5200n 0  5201n {vddd}  5400n {vddd}  5401n 0  5600n 0
+ 5601n {vddd}  5800n {vddd}  5801n 0  6000n 0  6001n {vddd}  6200n {vddd}
+ 6201n 0  6400n 0  6401n {vddd}  6600n {vddd}  6601n 0  6800n 0
+ 6801n {vddd}  7000n {vddd}  7001n 0)
Vtdi  tdi_src 0 PWL(
+ 0n 0  200n 0  201n {vddd}  1400n {vddd}  1401n 0  1800n 0
+ 1801n {vddd}  2200n {vddd}  2201n 0  3000n 0  3001n {vddd}  3400n {vddd}
+ 3401n 0  3800n 0  3801n {vddd}  6200n {vddd}  6201n 0  6600n 0
+ 6601n {vddd})

Rrst  rst_src rst_n 1k
Rtck  tck_src tck   1k
Rtdi  tdi_src tdi   1k

* ============================================================================
* Controller and loads
* ============================================================================
Xtmc  tck tdi rst_n vddd sel_rep sel_set sel_gate vddd 0 valsink_tmc

* select wiring and the shifters that follow
Xw_rep  sel_rep  0 cparasitic c=40f
Xw_set  sel_set  0 cparasitic c=40f
Xw_gate sel_gate 0 cparasitic c=40f

Xls_rep  sel_rep  rep_h  rep_h_b  0 vddd vdd 0 valsink_ls
Xls_set  sel_set  set_h  set_h_b  0 vddd vdd 0 valsink_ls
Xls_gate sel_gate gate_h gate_h_b 0 vddd vdd 0 valsink_ls

* ============================================================================
* Run and check
* ============================================================================
.control
save sel_rep sel_set sel_gate vddd
tran 50n 7200n 0 2n
linearize sel_rep sel_set sel_gate vddd

* state code: 4 replica, 2 set, 1 gate; samples 150 ns after each edge
let half  = vddd[0] / 2
let state = 4 * (sel_rep gt half) + 2 * (sel_set gt half) + (sel_gate gt half)

let locked_in_key     = state[75]  eq 0
let off_after_key     = state[83]  eq 0
let rep_in_replica    = state[91]  eq 4
let set_in_set        = state[99]  eq 2
let gate_in_gate      = state[107] eq 1
let off_after_wrap    = state[115] eq 0
let rep_after_wrap    = state[123] eq 4
let locked_after_exit = state[131] eq 0
let locked_after_one  = state[139] eq 0

let passed = locked_in_key + off_after_key + rep_in_replica + set_in_set
+          + gate_in_gate + off_after_wrap + rep_after_wrap
+          + locked_after_exit + locked_after_one
let errors = 9 - passed

echo "locked_in_key = $&locked_in_key"
echo "off_after_key = $&off_after_key"
echo "rep_in_replica = $&rep_in_replica"
echo "set_in_set = $&set_in_set"
echo "gate_in_gate = $&gate_in_gate"
echo "off_after_wrap = $&off_after_wrap"
echo "rep_after_wrap = $&rep_after_wrap"
echo "locked_after_exit = $&locked_after_exit"
echo "locked_after_one = $&locked_after_one"
echo "errors = $&errors"
.endc
.end
