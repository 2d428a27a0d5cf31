logic bench: cal_sar in Icarus against the fitted verilog-a mixer

* benches/logic.py copies this deck into a folder of its own for every case,
* one level below the Icarus image cal_sar.vvp and the .spiceinit that loads
* the model, with the fitted parameters and the case's stimulus set. It reruns
* by hand there (SPICE_USERINIT_DIR=.. ngspice -b logic.sp).

.param vdd = 1.2
.param gm = 186.5u i_limit = 13.68u k = 6.465 r_load = 48.09k c_if = 3.300p i_cm = 4.309u
.param i_lsb = 5.989n dac_sign = 1 i_ripple = 0 i_offset = 0
.param next_stage = 2p

* en rises every slot after first_en; the offset steps by offset_step
* half a us before each rise after the first
.param first_en = 4u en_high = 44u slot = 45u
.param offset_first = 0 offset_step = 0

* the lo runs from lo_start, stops at lo_stop and runs again from lo_resume
.param lo_start = 0.75u lo_stop = 1 lo_resume = 2

* pd is high from pd_rise to pd_fall
.param pd_rise = 1 pd_fall = 2

.param step = 50n stop = 50u

vdd vdd 0 {vdd}

* carrier muted
vrf rf 0 0.65

* lo of the mixer bench, gated, and its complement
vlo lo_pulse 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
vlo_gate lo_gate 0 pwl(0 0 {lo_start} 0 {lo_start + 10n} 1 {lo_stop} 1 {lo_stop + 10n} 0 {lo_resume} 0 {lo_resume + 10n} 1)
blop lop_source 0 v = v(lo_pulse) * v(lo_gate)
blon lon_source 0 v = {vdd} - v(lop_source)
rlop lop_source lop 1k
rlon lon_source lon 1k

* clock of the mixer bench, edges 1/32 lo period after the lo edges
vclk clk_source 0 pulse(0 {vdd} 31.25n 2n 2n 91.75n 187.5n)
rclk clk_source clk 1k
ven en_source 0 pulse(0 {vdd} {first_en} 2n 2n {en_high} {slot})
ren en_source en 1k

* The model has no power-down, so the lo and the ifs run on while pd is high,
* and lo_sense toggles at the logic where the lo buffer would hold it still.
vpd pd_source 0 pwl(0 0 {pd_rise} 0 {pd_rise + 2n} {vdd} {pd_fall} {vdd} {pd_fall + 2n} 0)
rpd pd_source pd 1k

nmixer vdd 0 rf rf lop lon t0 t1 t2 t3 t4 t5 ifp ifn mixer_fit
.model mixer_fit gopmix_mixer gm={gm} i_limit={i_limit} k={k} r_load={r_load} c_if={c_if} i_cm={i_cm}
+ i_lsb={i_lsb} dac_sign={dac_sign} i_ripple={i_ripple} i_offset={i_offset}
cnextp ifp 0 {next_stage}
cnextn ifn 0 {next_stage}

* offset in series with the comparator's input, seen by it as its own
boffset ifp comparator_inp v = {offset_first} + {offset_step} * max(0, floor((time - {first_en} + 0.5u) / {slot}))
ncomparator vdd 0 comparator_inp ifn decision comparator_tt
.model comparator_tt gopmix_comparator

* ngspice lowers the case of a model's strings, so the image is named from the case's folder
abridge_in [clk en pd lop decision] [clk_d en_d pd_d lo_d decision_d] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p)
alogic [clk_d en_d pd_d lo_d decision_d] [t5_d t4_d t3_d t2_d t1_d t0_d strobe_d busy_d done_d] cal_sar_icarus
.model cal_sar_icarus d_cosim(simulation="ivlng" sim_args=["../cal_sar.vvp"] delay=100p)
abridge_out [t5_d t4_d t3_d t2_d t1_d t0_d strobe_d busy_d done_d]
+ [t5 t4 t3 t2 t1 t0 strobe busy done] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)

.tran {step} {stop} 0 {step}

.control
set num_threads=1
save v(ifp) v(ifn) v(done)
run
let stopped_at = time[length(time) - 1]
echo "stopped_at = $&stopped_at"
eprvcd clk_d en_d pd_d lo_d decision_d t5_d t4_d t3_d t2_d t1_d t0_d strobe_d busy_d done_d > logic.vcd
linearize v(ifp) v(ifn)
let difference = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata if.dat difference
.endc

.end
