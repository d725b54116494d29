ss_ramp: soft-start ramp of one channel at an EN step, SOFT high
* ----------------------------------------------------------------------------
* ss_ramp.sp    EN step with SOFT high, amplifier, set network and lumped array
* ----------------------------------------------------------------------------
.include ../../spice/valsink_ss.spice
.include ../../spice/valsink_ea.spice
.include ../../spice/valsink_bias.spice
.include ../../spice/valsink_set.spice
.include ../../spice/valsink_ls.spice
.include ../../spice/valsink_pok.spice

* ============================================================================
* Unit stack, as in the mirror array
* ============================================================================
.subckt ss_unit d g vcasc vdd s vss
XMP d   vdd   nc  vss sg13_hv_nmos w=100u l=0.5u ng=1
XMC nc  vcasc nm  vss sg13_hv_nmos w=300u l=1u   ng=3
XMM nm  g     s   vss sg13_hv_nmos w=200u l=1u   ng=2
.ends ss_unit

* ============================================================================
* Supplies and inputs
* ============================================================================
.param code = 16
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16)}

Vdd     vdd     0 {vdd}
Vddd    vddd    0 {vddd}
Vref    vdd     vref_force 0.6
Rref    vref_force vref 10
Ibias   vdd     ibias 10u

* the block's own supply, for its current
Vss_dd  vdd     vdd_ss 0

* EN rises at 5 us, 10 ns edge; SOFT high throughout
Ven     en_force   0 PWL(0 0 5u 0 5.01u {vddd})
Ren     en_force   en_in 1k
Vsoft   soft_force 0 {vddd}
Rsoft   soft_force soft_in 1k

* trim bits at VDD level
Vt0     t0   0 {bit0 * vdd}
Vt1     t1   0 {bit1 * vdd}
Vt2     t2   0 {bit2 * vdd}
Vt3     t3   0 {bit3 * vdd}
Vt4     t4   0 {bit4 * vdd}
Vt0b    t0_b 0 {(1 - bit0) * vdd}
Vt1b    t1_b 0 {(1 - bit1) * vdd}
Vt2b    t2_b 0 {(1 - bit2) * vdd}
Vt3b    t3_b 0 {(1 - bit3) * vdd}
Vt4b    t4_b 0 {(1 - bit4) * vdd}

* ============================================================================
* Enable path
* ============================================================================
Xpok    vddd clr clr_b vdd 0 valsink_pok
Xls_en  en_in   en   en_b   clr vddd vdd 0 valsink_ls
Xls_sf  soft_in soft soft_b clr vddd vdd 0 valsink_ls
Xss     ibias tap_ss en en_b soft soft_b clr en_ok en_ok_b vdd_ss 0 valsink_ss
Vtap_ss tap tap_ss 0

* two detectors and wiring besides the amplifier
Xw_en_ok   en_ok   0 cparasitic c=400f
Xw_en_ok_b en_ok_b 0 cparasitic c=400f

* ============================================================================
* Loop
* ============================================================================
Xbias   ibias vcasc nbias en en_b vdd 0 valsink_bias
Xea     vref tap gate nbias en_ok en_ok_b vdd 0 valsink_ea
Xset    vdd sd tap t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b 0 valsink_set

Xsense  sd    gate vcasc vdd 0 0 ss_unit
Xunit   led   gate vcasc vdd 0 0 ss_unit
Vled    led   0 1.5

* The 96 channel units and the replica load the gate with 0.76 pF and
* vcasc with 0.35 pF each at 0.5 mA; the array's and the route's wiring
* add 4.45 pF and 6.45 pF.
Cgate   gate  0 78.2p
Cvcasc  vcasc 0 40.4p
Xw_tap  tap   0 cparasitic c=60f
Xw_sd   sd    0 cparasitic c=86f

* ============================================================================
* Run and measure
* ============================================================================
.control
save i(Vled) i(Vss_dd) i(Vtap_ss) v(gate) v(tap) v(vdd) v(en_ok) v(xss.rc) v(xss.rg)
tran 20n 255u 0 200n

let iled = -48000 * i(Vled)
let iss_ua = 1e6 * (i(Vss_dd) + i(Vtap_ss))
meas tran final_ma avg iled from = 250u to = 255u
let lo = 0.1 * final_ma
let hi = 0.9 * final_ma
meas tran t10 when iled = lo rise = 1
meas tran t90 when iled = hi rise = 1
meas tran peak_ma max iled from = 5u to = 255u
meas tran softstart_current_ua avg iss_ua from = 250u to = 255u
meas tran leak_a avg i(Vtap_ss) from = 250u to = 255u

meas tran t_ok when v(en_ok) = 1.5 rise = 1
meas tran iss_start_ma max i(Vtap_ss) from = 5u to = 60u
let vref_tap = v(tap) - v(vdd) + 0.6
meas tran t_th when vref_tap = 0 rise = 1 td = 6u
meas tran t_gate when v(gate) = 0.3 rise = 1 td = 6u

* Largest fall below the running maximum, from the gate's rise to the end.
* It leaves out the cascodes' displacement current at the EN edge, a spike
* of about 4% of final for 0.1 us while vcasc leaves VDD, 30 us before the
* ramp.
let after = time ge t_gate
let top = 0
let fall = 0
let k = 0
let points = length(iled)
while k < points
  let now = iled[k] * after[k]
  if now > top
    let top = now
  end
  if top - now > fall
    let fall = top - now
  end
  let k = k + 1
end

let softstart_rise_us = (t90 - t10) * 1e6
let softstart_delay_us = (t10 - 5u) * 1e6
let softstart_peak_pct = 100 * (peak_ma - final_ma) / final_ma
let softstart_dip_pct = 100 * fall / final_ma
let recovery_us = (t_gate - t_th) * 1e6
let softstart_leak_na = 1e9 * leak_a
echo "softstart_rise_us = $&softstart_rise_us"
echo "softstart_delay_us = $&softstart_delay_us"
echo "softstart_peak_pct = $&softstart_peak_pct"
echo "softstart_dip_pct = $&softstart_dip_pct"
echo "recovery_us = $&recovery_us"
echo "softstart_leak_na = $&softstart_leak_na"
.endc
.end
