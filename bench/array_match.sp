array_match: mirror array alone, replica times 48 against each channel
.include ../spice/valsink_bias.spice

Xarray gate vcasc sd rd led1 led2 vdd 0 valsink_array

* ============================================================================
* Supplies and cascode bias
* ============================================================================
* vcasc comes from the bias block on a 10 uA bench current, its own 4 pF
* and the block's output resistance being the source impedance.
Vdd    vdd   0 {vdd}
Ibias  vdd   ibias 10u
Ven    en    0 {vdd}
Ven_b  en_b  0 0
Xbias  ibias vcasc nbias en en_b vdd 0 valsink_bias

* ============================================================================
* Drains at 1.5 V through ammeters
* ============================================================================
Vdrain  drain 0     1.5
Vled1   drain led1  0
Vled2   drain led2  0
Vrep    drain rd    0

* ============================================================================
* Gate servo
* ============================================================================
* 0.5 mA is pushed into the sense drain, and a bench amplifier moves the
* gate through 1 kOhm until that drain sits at 1.5 V. Its output is held
* between 0 and 3 V, because an unbounded servo lets the operating point
* settle with the gate at kilovolts.
Isense  vdd   sd    0.5m
Bservo  servo 0     V = 1.5 + 1.5 * tanh(200 * (v(sd) - v(drain)))
Rservo  servo gate  1k

.control
op

let i1 = i(vled1)
let i2 = i(vled2)
let ir = i(vrep)
let match1 = (48 * ir / i1 - 1) * 100
let match2 = (48 * ir / i2 - 1) * 100
let sd_v = v(sd)
let gate_v = v(gate)
let vcasc_v = v(vcasc)
echo "match_pct = $&match1"
echo "match_pct = $&match2"
echo "sd_v = $&sd_v"
echo "gate_v = $&gate_v"
echo "vcasc_v = $&vcasc_v"
.endc
.end
