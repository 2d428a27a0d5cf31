trim_dac step and polarity of every bit

.param window = 2u

vdd vdd 0 {vdd}
vss vss 0 0

* reference diode standing in for the bias cell
ibias vbp 0 1u
xref vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u

* bit k is set alone in window k+1, window 0 has every bit clear
vs0 s0 0 pulse(0 {vdd} {1*window} 2n 2n {window} 100)
vs1 s1 0 pulse(0 {vdd} {2*window} 2n 2n {window} 100)
vs2 s2 0 pulse(0 {vdd} {3*window} 2n 2n {window} 100)
vs3 s3 0 pulse(0 {vdd} {4*window} 2n 2n {window} 100)
vs4 s4 0 pulse(0 {vdd} {5*window} 2n 2n {window} 100)
vs5 s5 0 pulse(0 {vdd} {6*window} 2n 2n {window} 100)
xd0 t0 s0 vdd vss sg13g2_buf_1
xd1 t1 s1 vdd vss sg13g2_buf_1
xd2 t2 s2 vdd vss sg13g2_buf_1
xd3 t3 s3 vdd vss sg13g2_buf_1
xd4 t4 s4 vdd vss sg13g2_buf_1
xd5 t5 s5 vdd vss sg13g2_buf_1

* outputs held at the reference's if common mode
vifp ifp ifp_held 0
vifn ifn ifn_held 0
bifp ifp_held 0 v = v(ref_cm)
bifn ifn_held 0 v = v(ref_cm)

xdut vdd vss vbp t0 t1 t2 t3 t4 t5 ifp ifn trim_dac

* reference core at the corner's own operating point, lo held, which steers the
* quad and keeps the running common mode
.include $ROOT/benches/core_reference.spice
vref_supply ref_vdd 0 {vdd}
vref_load ref_vdd ref_load 0
vref_lop ref_lop 0 {vdd}
vref_lon ref_lon 0 0
xreference ref_vdd ref_load ref_lop ref_lon ref_ifp ref_ifn ref_cm core_reference_trimmed

.tran 10n {7*window}

.control
save i(vifp) i(vifn) v(ref_vdd) v(ref_ifp) v(ref_ifn) i(vref_load)
run

* common mode and load resistance of the reference
let if_cm_v = (v(ref_ifp)[0] + v(ref_ifn)[0]) / 2
let rload = (2 * v(ref_vdd)[0] - v(ref_ifp)[0] - v(ref_ifn)[0]) / i(vref_load)[0]
let r_load_kohm = rload / 1e3
echo "if_cm_v = $&if_cm_v"
echo "r_load_kohm = $&r_load_kohm"

let window = 2u
let settle = 0.9
meas tran n_clear find i(vifn) at=1.8u
meas tran p_clear find i(vifp) at=1.8u
let sign = vector(6)
let step = vector(6)
let lower_sum = 0
let bit = 0
while bit lt 6
  let at = (bit + 1 + settle) * window
  meas tran n_set find i(vifn) at=$&at
  meas tran p_set find i(vifp) at=$&at
  let step[bit] = abs(n_set - n_clear) * 1e9
  let sign[bit] = 2 * (n_set gt n_clear) - 1
  if bit = 0
    let lsb = (n_set - n_clear - (p_set - p_clear)) * rload * 1e3
  end
  if bit lt 5
    let lower_sum = lower_sum + step[bit]
  end
  if bit = 5
    let total = (n_set + p_set) * 1e6
  end
  let bit = bit + 1
end
let bit0_sign = sign[0]
echo "bit0_sign = $&bit0_sign"
let bit0_step_na = step[0]
echo "bit0_step_na = $&bit0_step_na"
let bit1_sign = sign[1]
echo "bit1_sign = $&bit1_sign"
let bit1_step_na = step[1]
echo "bit1_step_na = $&bit1_step_na"
let bit2_sign = sign[2]
echo "bit2_sign = $&bit2_sign"
let bit2_step_na = step[2]
echo "bit2_step_na = $&bit2_step_na"
let bit3_sign = sign[3]
echo "bit3_sign = $&bit3_sign"
let bit3_step_na = step[3]
echo "bit3_step_na = $&bit3_step_na"
let bit4_sign = sign[4]
echo "bit4_sign = $&bit4_sign"
let bit4_step_na = step[4]
echo "bit4_step_na = $&bit4_step_na"
let bit5_sign = sign[5]
echo "bit5_sign = $&bit5_sign"
let bit5_step_na = step[5]
echo "bit5_step_na = $&bit5_step_na"

* output range either side of code 100000 at the reference's load, the smaller side
let range_up = 2 * lower_sum * 1e-9 * rload * 1e3
let range_down = 2 * step[5] * 1e-9 * rload * 1e3
let trim_range_mv = (range_up + range_down - abs(range_up - range_down)) / 2
echo "trim_range_mv = $&trim_range_mv"

* 1 only when every bit steers into ifn
let dac_min_sign = vecmin(sign)
echo "dac_min_sign = $&dac_min_sign"

let lsb_mv = abs(lsb)
let total_ua = abs(total)
echo "lsb_mv = $&lsb_mv"
echo "total_ua = $&total_ua"
.endc
.end
