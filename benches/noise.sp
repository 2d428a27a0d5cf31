Gopmix input-referred noise at 100 kHz with the quad held in each lo state
* Estimate only: ngspice has no periodic noise analysis, so the commutating quad is held.

* supply and bench current
vdd vdd 0 {vdd}
ibias vdd ibias 1u

* sensor with its 10 kOhm source resistors, driven differentially from one source
vin drive 0 dc 0 ac 1
vcm cm 0 0.65
esensorp sensorp cm drive 0 0.5
esensorn sensorn cm drive 0 -0.5
rsensorp sensorp rfp 10k
rsensorn sensorn rfn 10k

* lo held through its buffer, code 100000 on the dac
vlo lo 0 {vdd}
vcode_high code_high 0 {vdd}
xbuffer0 t0 0 vdd 0 sg13g2_buf_1
xbuffer1 t1 0 vdd 0 sg13g2_buf_1
xbuffer2 t2 0 vdd 0 sg13g2_buf_1
xbuffer3 t3 0 vdd 0 sg13g2_buf_1
xbuffer4 t4 0 vdd 0 sg13g2_buf_1
xbuffer5 t5 code_high vdd 0 sg13g2_buf_1

xbias vdd 0 0 ibias vtail vbp bias
xcore vdd 0 rfp rfn lop lon vtail vbp ifp ifn gilbert_core
xload vdd 0 ifp ifn gilbert_load
xlo vdd 0 0 lo lop lon lo_buffer
xdac vdd 0 vbp t0 t1 t2 t3 t4 t5 ifp ifn trim_dac
xcomparator vdd 0 vtail 0 ifp ifn 0 decision comparator

* next stage on the sensor chip
cloadp ifp 0 2p
cloadn ifn 0 2p

.control
noise v(ifp, ifn) vin lin 1 100k 100k
let high = mean(inoise_spectrum) * 1e9
echo "input_noise_lo_high_nv = $&high"
alter vlo dc = 0
noise v(ifp, ifn) vin lin 1 100k 100k
let low = mean(inoise_spectrum) * 1e9
echo "input_noise_lo_low_nv = $&low"
.endc
.end
