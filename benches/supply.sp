Gopmix supply current by block after calibration, code 100000

* one supply source per block, each at the corner's vdd
vcore vdd_core 0 {vdd}
vbias vdd_bias 0 {vdd}
vlo vdd_lo 0 {vdd}
vdac vdd_dac 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vlogic vdd_logic 0 {vdd}

* the bench current is counted with the bias
ibias vdd_bias ibias 1u

xbias vdd_bias 0 0 ibias vtail vbp bias
xcore vdd_core 0 rfp rfn lop lon vtail vbp ifp ifn gilbert_core
xload vdd_core 0 ifp ifn gilbert_load
xlo vdd_lo 0 0 lo lop lon lo_buffer
xdac vdd_dac 0 vbp t0 t1 t2 t3 t4 t5 ifp ifn trim_dac
xcomparator vdd_cmp 0 vtail busy ifp ifn strobe decision comparator

* trim code 100000, preamplifier off and strobe stopped, as after done
xt0 t0 0 vdd_logic 0 sg13g2_buf_1
xt1 t1 0 vdd_logic 0 sg13g2_buf_1
xt2 t2 0 vdd_logic 0 sg13g2_buf_1
xt3 t3 0 vdd_logic 0 sg13g2_buf_1
xt4 t4 0 vdd_logic 0 sg13g2_buf_1
xt5 t5 vdd_logic vdd_logic 0 sg13g2_buf_1
xbusy busy 0 vdd_logic 0 sg13g2_buf_1
xstrobe strobe 0 vdd_logic 0 sg13g2_buf_1

* sensor muted, 10 kOhm each side
vcm cm 0 0.65
rrfp cm rfp 10k
rrfn cm rfn 10k

vlosource losource 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rlo losource lo 1k

* next stage and the estimated wire loads of the top level
cnextp ifp 0 2p
cnextn ifn 0 2p
cwire_ifp ifp 0 30f
cwire_ifn ifn 0 30f
cwire_lo lo 0 50f
cwire_lop lop 0 10.5f
cwire_lon lon 0 10.5f

.tran 5n 10u 0 5n

.control
save vcore#branch vbias#branch vlo#branch vdac#branch vcmp#branch v(ibias) v(ifp) v(ifn)
run

* five lo periods after 5 us of settling
meas tran core_avg avg vcore#branch from=5u to=10u
meas tran bias_avg avg vbias#branch from=5u to=10u
meas tran lo_avg avg vlo#branch from=5u to=10u
meas tran dac_avg avg vdac#branch from=5u to=10u
meas tran cmp_avg avg vcmp#branch from=5u to=10u

let core_ua = abs(core_avg) * 1e6
let bias_ua = abs(bias_avg) * 1e6
let lo_buffer_ua = abs(lo_avg) * 1e6
let dac_ua = abs(dac_avg) * 1e6
let comparator_ua = abs(cmp_avg) * 1e6
let analog_ua = core_ua + bias_ua + lo_buffer_ua + dac_ua + comparator_ua
echo "core_ua = $&core_ua"
echo "bias_ua = $&bias_ua"
echo "lo_buffer_ua = $&lo_buffer_ua"
echo "dac_ua = $&dac_ua"
echo "comparator_ua = $&comparator_ua"
echo "analog_ua = $&analog_ua"

* pin voltages
meas tran ibias_v avg v(ibias) from=5u to=10u
meas tran ifp_avg avg v(ifp) from=5u to=10u
meas tran ifn_avg avg v(ifn) from=5u to=10u
let if_cm_v = (ifp_avg + ifn_avg) / 2
echo "if_cm_v = $&if_cm_v"
.endc
.end
