Gopmix core bench: bias, gilbert_core and gilbert_load with bench LO and carrier

.include ../cells/bias.spice
.include ../cells/gilbert_load.spice

vsupply vdd 0 {vdd}
ibench vdd ibias 1u

xbias vdd 0 0 ibias vtail vbp bias
xcore vdd 0 rfp rfn lop lon vtail vbp ifp ifn gilbert_core
xload vdd 0 ifp ifn gilbert_load

* next stage
cnextp ifp 0 2p
cnextn ifn 0 2p

* lo, 1 MHz, both edges cross at 3/4 of vdd
vlop lopsource 0 pulse(0 {vdd} 0 2n 2n 499n 1u)
rlop lopsource lop 1k
vlon lonsource 0 pulse({vdd} 0 1n 2n 2n 497n 1u)
rlon lonsource lon 1k

* carrier, 20 mV peak differential at 1.1 MHz
vcm cm 0 0.65
vrfp rfpsource cm sin(0 10m 1.1meg 0 0 0)
vrfn rfnsource cm sin(0 10m 1.1meg 0 0 180)
rrfp rfpsource rfp 10k
rrfn rfnsource rfn 10k

.control
save v(ifp) v(ifn) i(vsupply) v(xcore.tail) v(xcore.srcp) v(xcore.srcn) v(xcore.mixp) v(xcore.mixn)

* 10 us to settle, then a 10 us window coherent with 100 kHz, 1 MHz and 1.1 MHz
tran 2n 20u 10u 5n
linearize
let samples = length(time) - 1
let t = time[0, samples - 1]
let out = v(ifp)[0, samples - 1] - v(ifn)[0, samples - 1]

let if_cos = 2 * mean(out * cos(2 * pi * 1e5 * t))
let if_sin = 2 * mean(out * sin(2 * pi * 1e5 * t))
let if_amplitude = sqrt(if_cos^2 + if_sin^2)
let lo_cos = 2 * mean(out * cos(2 * pi * 1e6 * t))
let lo_sin = 2 * mean(out * sin(2 * pi * 1e6 * t))
let lo_amplitude = sqrt(lo_cos^2 + lo_sin^2)
let rf_cos = 2 * mean(out * cos(2 * pi * 1.1e6 * t))
let rf_sin = 2 * mean(out * sin(2 * pi * 1.1e6 * t))
let rf_amplitude = sqrt(rf_cos^2 + rf_sin^2)

let conv_gain_db = 20 * log10(if_amplitude / 0.02)
let lo_rejection_db = 20 * log10(if_amplitude / lo_amplitude)
let rf_rejection_db = 20 * log10(if_amplitude / rf_amplitude)
let supply_ua = abs(mean(i(vsupply)[0, samples - 1])) * 1e6
let if_cm_v = mean(v(ifp) + v(ifn)) / 2
let out_offset_mv = abs(mean(out)) * 1e3
let tail_v = mean(v(xcore.tail))

* drain-source margins from elementwise min and max of the two sides
let drain_low = (v(ifp) + v(ifn) - abs(v(ifp) - v(ifn))) / 2
let mix_high = (v(xcore.mixp) + v(xcore.mixn) + abs(v(xcore.mixp) - v(xcore.mixn))) / 2
let mix_low = (v(xcore.mixp) + v(xcore.mixn) - abs(v(xcore.mixp) - v(xcore.mixn))) / 2
let src_high = (v(xcore.srcp) + v(xcore.srcn) + abs(v(xcore.srcp) - v(xcore.srcn))) / 2
let quad_vds_min_v = vecmin(drain_low - mix_high)
let pair_vds_min_v = vecmin(mix_low - src_high)
let mix_v = mean(v(xcore.mixp) + v(xcore.mixn)) / 2

echo "conv_gain_db = $&conv_gain_db"
echo "lo_rejection_db = $&lo_rejection_db"
echo "rf_rejection_db = $&rf_rejection_db"
echo "supply_ua = $&supply_ua"
echo "if_cm_v = $&if_cm_v"
echo "out_offset_mv = $&out_offset_mv"
echo "tail_v = $&tail_v"
echo "mix_v = $&mix_v"
echo "quad_vds_min_v = $&quad_vds_min_v"
echo "pair_vds_min_v = $&pair_vds_min_v"

* tail sink headroom at the low end of the input common mode
alter vcm dc = 0.6
op
let tail_v_cm600 = v(xcore.tail)
echo "tail_v_cm600 = $&tail_v_cm600"
.endc

.end
