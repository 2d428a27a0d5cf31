cal_sar search against a behavioural comparator and trim DAC

.include $ROOT/cells/cal_sar.spice

.param dc_offset=6.8m
.param t_en=3.45u
.param lo_start=0
.param lo_stop=1
.param lo_resume=1
.param pd_rise=1
.param pd_fall=1.1

* supply
vsupply vdd 0 {vdd}

* clock, lo and enable
vclk clk_src 0 pulse(0 {vdd} 31.25n 2n 2n 91.75n 187.5n)
rclk clk_src clk 1k
vlo lo_pulse 0 pulse(0 {vdd} {lo_start} 2n 2n 498n 1u)
* the gate opens and closes in the low half of the lo, so it adds no edge
blo lo_src 0 v = v(lo_pulse) * (1 - u(time - {lo_stop}) + u(time - {lo_resume}))
rlo lo_src lo 1k
ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_src en 1k
vpd pd_src 0 pwl(0 0 {pd_rise} 0 {pd_rise + 2n} {vdd} {pd_fall} {vdd} {pd_fall + 2n} 0)
rpd pd_src pd 1k

xdut vdd 0 clk en pd lo decision t0 t1 t2 t3 t4 t5 strobe busy done cal_sar

* trim dac gates and wiring
ct0 t0 0 20f
ct1 t1 0 20f
ct2 t2 0 20f
ct3 t3 0 20f
ct4 t4 0 20f
ct5 t5 0 20f
cstrobe strobe 0 20f

* dac stand-in
bcode code 0 v = u(v(t0) - {vdd/2}) + 2*u(v(t1) - {vdd/2}) + 4*u(v(t2) - {vdd/2})
+ + 8*u(v(t3) - {vdd/2}) + 16*u(v(t4) - {vdd/2}) + 32*u(v(t5) - {vdd/2})

* lo-rate ripple, 0.72 us pole
bsquare square 0 v = 20m * (v(lo_src) / {vdd} - 0.5)
rripple square ripple 72k
cripple ripple 0 10p

* residual after the trim
bresidual residual 0 v = {dc_offset} - (2*v(code) - 63) * 0.57m

* comparator stand-in
bdiff diff 0 v = {dc_offset} + v(ripple) - (2*v(code) - 63) * 0.57m
asign [diff] [diff_d] sign_in
.model sign_in adc_bridge(in_low=0 in_high=0 rise_delay=100p fall_delay=100p)
astrobe [strobe] [strobe_d] strobe_in
.model strobe_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
alatch diff_d strobe_d null null decision_d null decision_latch
.model decision_latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0)
adecision [decision_d] [decision_src] decision_out
.model decision_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
rdecision decision_src decision 1k

.control
set num_threads=1
save v(en) v(done) v(busy) v(code) v(strobe) v(residual) v(vdd)

* positive offset
tran 10n 42u
let half = v(vdd)[0] / 2
let last = length(v(code)) - 1
meas tran en_rise_s when v(en)=$&half rise=1
meas tran done_rise_s when v(done)=$&half rise=1
let idle_from = done_rise_s + 0.5u
meas tran strobe_idle_v max v(strobe) from=$&idle_from to=42u
let cal_time = (done_rise_s - en_rise_s) * 1e6
let final = v(code)[last]
let residual = abs(v(residual)[last]) * 1e3
let strobe_idle_mv = strobe_idle_v * 1e3
echo "cal_time_us = $&cal_time"
echo "final_code = $&final"
echo "residual_mv = $&residual"
echo "strobe_after_done_mv = $&strobe_idle_mv"

* negative offset
alterparam dc_offset=-9.0m
reset
tran 10n 42u
let half = v(vdd)[0] / 2
let last = length(v(code)) - 1
meas tran neg_en_rise_s when v(en)=$&half rise=1
meas tran neg_done_rise_s when v(done)=$&half rise=1
let cal_time = (neg_done_rise_s - neg_en_rise_s) * 1e6
let final = v(code)[last]
let residual = abs(v(residual)[last]) * 1e3
echo "neg_cal_time_us = $&cal_time"
echo "neg_final_code = $&final"
echo "neg_residual_mv = $&residual"

* tie on the first trial code
alterparam dc_offset=0.57m
reset
tran 10n 18u
let half = v(vdd)[0] / 2
let last = length(v(code)) - 1
meas tran tie_en_rise_s when v(en)=$&half rise=1
meas tran tie_done_rise_s when v(done)=$&half rise=1
let cal_time = (tie_done_rise_s - tie_en_rise_s) * 1e6
let final = v(code)[last]
let residual = abs(v(residual)[last]) * 1e3
echo "tie_cal_time_us = $&cal_time"
echo "tie_final_code = $&final"
echo "tie_residual_mv = $&residual"

* lo starting 10 us after en
alterparam dc_offset=6.8m
alterparam lo_start=13.5u
reset
tran 10n 50u
let half = v(vdd)[0] / 2
let last = length(v(code)) - 1
meas tran late_en_rise_s when v(en)=$&half rise=1
meas tran late_done_rise_s when v(done)=$&half rise=1
let cal_time = (late_done_rise_s - late_en_rise_s) * 1e6
let final = v(code)[last]
let residual = abs(v(residual)[last]) * 1e3
echo "late_cal_time_us = $&cal_time"
echo "late_final_code = $&final"
echo "late_residual_mv = $&residual"

* lo lost during bit 5's votes, and back 6 us later: the search starts again
alterparam lo_start=0
alterparam lo_stop=12.75u
alterparam lo_resume=18.75u
reset
tran 10n 62u
let half = v(vdd)[0] / 2
let last = length(v(code)) - 1
meas tran lost_done_rise_s when v(done)=$&half rise=1
let code_at = 18.5u
meas tran lost_code_v find v(code) at=$&code_at
meas tran lost_busy_v find v(busy) at=$&code_at
let lost_busy = lost_busy_v gt half
let recal_time = (lost_done_rise_s - 18.75u) * 1e6
let final = v(code)[last]
let residual = abs(v(residual)[last]) * 1e3
echo "lost_code = $&lost_code_v"
echo "lost_busy = $&lost_busy"
echo "lost_recal_time_us = $&recal_time"
echo "lost_final_code = $&final"
echo "lost_residual_mv = $&residual"

* lo lost after done, and back 6 us later: nothing changes
alterparam lo_stop=40.75u
alterparam lo_resume=46.75u
reset
tran 10n 52u
let half = v(vdd)[0] / 2
let last = length(v(code)) - 1
meas tran after_done_rise_s when v(done)=$&half rise=1
meas tran after_code_v find v(code) at=40.7u
meas tran after_done_min_v min v(done) from=40u to=52u
let after_done_held = after_done_min_v gt half
let after_code_changes = abs(v(code)[last] - after_code_v)
echo "after_done_held = $&after_done_held"
echo "after_code_change = $&after_code_changes"

* power-down for 5 us after done, with the clock running: nothing changes
alterparam lo_stop=1
alterparam lo_resume=1
alterparam pd_rise=40u
alterparam pd_fall=45u
reset
tran 10n 48u
let half = v(vdd)[0] / 2
let last = length(v(code)) - 1
meas tran pd_code_v find v(code) at=39.9u
meas tran pd_done_min_v min v(done) from=39.9u to=48u
meas tran pd_busy_max_v max v(busy) from=39.9u to=48u
meas tran pd_strobe_max_v max v(strobe) from=39.9u to=48u
let pd_done_held = pd_done_min_v gt half
let pd_code_change = abs(v(code)[last] - pd_code_v)
let pd_busy_mv = pd_busy_max_v * 1e3
let pd_strobe_mv = pd_strobe_max_v * 1e3
echo "pd_done_held = $&pd_done_held"
echo "pd_code_change = $&pd_code_change"
echo "pd_busy_mv = $&pd_busy_mv"
echo "pd_strobe_mv = $&pd_strobe_mv"
.endc
.end
