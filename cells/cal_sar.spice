.subckt cal_sar vdd vss clk en pd lo_sense decision t0 t1 t2 t3 t4 t5 strobe busy done

* input buffers
* The clock goes straight to its bridge. A kit buffer there added a third to
* the time points of the mixer run and draws nothing that the figures need.
xin_en en_buf en vdd vss sg13g2_buf_1
xin_pd pd_buf pd vdd vss sg13g2_buf_1
xin_lo lo_buf lo_sense vdd vss sg13g2_buf_1
xin_decision decision_buf decision vdd vss sg13g2_buf_1

* analog to digital
* the bridges are referred to ground and follow the vdd parameter, not the
* vdd pin, so the kit buffers on both sides set the real levels
abridge_in [clk en_buf pd_buf lo_buf decision_buf] [clk_d en_d pd_d lo_d decision_d] cal_sar_in
.model cal_sar_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

* search logic
alogic [clk_d en_d pd_d lo_d decision_d] [t5_d t4_d t3_d t2_d t1_d t0_d strobe_d busy_d done_d] cal_sar_logic
.model cal_sar_logic d_cosim(simulation="$ROOT/build/cosim/cal_sar.so" delay=100p)

* digital to analog
abridge_out [t5_d t4_d t3_d t2_d t1_d t0_d strobe_d busy_d done_d]
+ [t5_dac t4_dac t3_dac t2_dac t1_dac t0_dac strobe_dac busy_dac done_dac] cal_sar_out
.model cal_sar_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

* output buffers
xout_t0 t0 t0_dac vdd vss sg13g2_buf_1
xout_t1 t1 t1_dac vdd vss sg13g2_buf_1
xout_t2 t2 t2_dac vdd vss sg13g2_buf_1
xout_t3 t3 t3_dac vdd vss sg13g2_buf_1
xout_t4 t4 t4_dac vdd vss sg13g2_buf_1
xout_t5 t5 t5_dac vdd vss sg13g2_buf_1
xout_strobe strobe strobe_dac vdd vss sg13g2_buf_1
xout_busy busy busy_dac vdd vss sg13g2_buf_1
xout_done done done_dac vdd vss sg13g2_buf_1

.ends cal_sar
