turnoff: power-up with EN high, then EN falls from full current, SOFT low, LED pins near 3.6 V
* ----------------------------------------------------------------------------
* turnoff.sp    EN falls from full current after a power-up, SOFT low
* ----------------------------------------------------------------------------
* The power-up of enable.sp, with EN falling at 45 us, about 15 us after
* the VDD detector releases the amplifier at the slowest corner. The
* record also draws the datasheet's power-up and turn-off figure.
.include enable_circuit.spice

.control
set wr_singlescale
set wr_vecnames

alterparam en_start = 1
alterparam en_end = 0
alterparam step_time = 45u
reset
tran 20n 55u 0 200n
let points = length(time)
echo "turnoff: SOFT 0, EN 1 to 0 at 45u, $&points time points"

let en = v(en)
let en_ok = v(xdut.xcore.en_ok)
let i1 = i(vmeter1)
let i2 = i(vmeter2)
let flag1 = v(open1)
let flag2 = v(open2)
wrdata turnoff.txt en en_ok i1 i2 flag1 flag2
let gate = v(xdut.gate)
wrdata turnoff_gate.txt gate

* largest voltage across any device of one channel unit
set stack_max = 0
let pin = v(led1)
let cascode = v(xdut.xcore.xarray.xa1_nc)
let middle = v(xdut.xcore.xarray.xa1_nm)
let bias = v(xdut.xcore.vcasc)
let rail = v(vdd)
foreach pair pin-cascode pin-rail rail-cascode cascode-middle cascode-bias bias-middle middle gate-middle gate
  let across = vecmax(abs($pair))
  if across > $stack_max
    set stack_max = "$&across"
  end
end
rusage time
echo "stack_max_v = $stack_max"

.endc
.end
