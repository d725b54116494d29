array_dc: mirror array at a fixed gate, unit current and ratio
.include ../../spice/valsink_array.spice

Vdd   vdd   0 {vdd}
Vg    gate  0 0.84
Vc    vcasc 0 1.2
Vsd   sd    0 2.7
Vrd   rd    0 1.5
Vl1   led1  0 1.5
Vl2   led2  0 1.5
Xa gate vcasc sd rd led1 led2 vdd 0 valsink_array

.control
op
let isense = -i(Vsd)
let ratio1 = -i(Vl1) / isense
let ratio2 = -i(Vl2) / isense
let isense_ma = isense * 1000
echo "isense_ma = $&isense_ma"
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
.endc
.end
