model comparison: transistors and the fitted verilog-a model side by side

* The transistors (bias, core, load and lo buffer on the bench current) and the
* model see the same sensor, lo and next stage in one transient. The model's
* parameters are those of the fit; benches/model.py and benches/logic.py copy
* this deck into their run folder with them set, beside header.spice and
* cells.spice, where it reruns by hand (ngspice -b model_mixer.sp).
.include header.spice
.include cells.spice

.param carrier = 10m
.param gm = 186.5u i_limit = 13.68u k = 6.465 r_load = 48.09k c_if = 3.300p i_cm = 4.309u
.param i_lsb = 5.989n dac_sign = 1 i_ripple = 0 i_offset = 0
.param next_stage = 2p

vsupply vdd 0 {vdd}

* sensor, 10 kOhm each side, and the next stage
vcm cm 0 0.65
vrfp rfpsource cm sin(0 {carrier} 1.1meg 0 0 0)
vrfn rfnsource cm sin(0 {carrier} 1.1meg 0 0 180)
rrfp rfpsource rfp 10k
rrfn rfnsource rfn 10k
rmodelrfp rfpsource modelrfp 10k
rmodelrfn rfnsource modelrfn 10k
cnextp ifp 0 {next_stage}
cnextn ifn 0 {next_stage}
cmodelp modelifp 0 {next_stage}
cmodeln modelifn 0 {next_stage}

* transistors
ibench vdd ibias 1u
xbias vdd 0 0 ibias vtail vbp bias
xcore vdd 0 rfp rfn lop lon vtail vbp ifp ifn gilbert_core
xload vdd 0 ifp ifn gilbert_load
xlo vdd 0 0 lo lop lon lo_buffer
vlo losource 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rlo losource lo 1k

* model at code 100000, lop and lon from the bench in antiphase
nmixer vdd 0 modelrfp modelrfn modellop modellon 0 0 0 0 0 vdd modelifp modelifn mixer_fit
.model mixer_fit gopmix_mixer gm={gm} i_limit={i_limit} k={k} r_load={r_load} c_if={c_if} i_cm={i_cm}
+ i_lsb={i_lsb} dac_sign={dac_sign} i_ripple={i_ripple} i_offset={i_offset}
vlop lopsource 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vlon lonsource 0 pulse({vdd} 0 0 2n 2n 498n 1u)
rlop lopsource modellop 1k
rlon lonsource modellon 1k

.control
save v(ifp) v(ifn) v(modelifp) v(modelifn)
* 10 us to settle, then a 10 us window coherent with 100 kHz, 1 MHz and 1.1 MHz
tran 2n 20u 9.9u 5n
set wr_vecnames
set wr_singlescale
option numdgt=10
wrdata mixer.dat v(ifp) v(ifn) v(modelifp) v(modelifn)
.endc

.end
