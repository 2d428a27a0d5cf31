model records: the fitted verilog-a model with one or two tones

* benches/model_records.py copies this deck into its run folder with the fitted
* parameters and the tones set, beside settings.spice (the options, temperature
* and supply of the model bench's corner), where it reruns by hand.
.include settings.spice

.param first = 10m first_hz = 1.1meg second = 0 second_hz = 1.12meg
.param stop = 20u save_from = 9.9u
.param gm = 186.5u i_limit = 13.68u k = 6.465 r_load = 48.09k c_if = 3.300p i_cm = 4.309u
.param i_lsb = 5.989n dac_sign = 1 i_ripple = 0 i_offset = 0

vsupply vdd 0 {vdd}

* sensor with a second tone in series, and the next stage
vcm cm 0 0.65
vrfp1 rfpmid cm sin(0 {first} {first_hz} 0 0 0)
vrfp2 rfpsource rfpmid sin(0 {second} {second_hz} 0 0 0)
vrfn1 rfnmid cm sin(0 {first} {first_hz} 0 0 180)
vrfn2 rfnsource rfnmid sin(0 {second} {second_hz} 0 0 180)
rrfp rfpsource rfp 10k
rrfn rfnsource rfn 10k
cnextp ifp 0 2p
cnextn ifn 0 2p

* model at code 100000, lop and lon in antiphase
nmixer vdd 0 rfp rfn lop lon 0 0 0 0 0 vdd ifp ifn mixer_fit
.model mixer_fit gopmix_mixer gm={gm} i_limit={i_limit} k={k} r_load={r_load} c_if={c_if} i_cm={i_cm}
+ i_lsb={i_lsb} dac_sign={dac_sign} i_ripple={i_ripple} i_offset={i_offset}
vlop lopsource 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vlon lonsource 0 pulse({vdd} 0 0 2n 2n 498n 1u)
rlop lopsource lop 1k
rlon lonsource lon 1k

.tran 2n {stop} {save_from} 5n

.control
save v(ifp) v(ifn)
run
set wr_vecnames
set wr_singlescale
option numdgt=10
wrdata record.dat v(ifp) v(ifn)
.endc

.end
