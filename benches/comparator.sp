comparator decision time, offset, kickback and supply current

.param vcm = {vdd < 1.1 ? 0.79 : (vdd > 1.3 ? 1.19 : 1.0)}
.param step = 0.1m
.param span = 1m
.param period = 187.5n

vdd vdd 0 {vdd}
vss vss 0 0
vdrive drive 0 {vdd}

* reference diode standing in for the bias cell
ibias drive vtail 1u
xref vtail vtail vss vss sg13_lv_nmos w=4u l=4u

* +0.1 mV, -0.1 mV, +0.1 mV, then a ramp up and a ramp down for the offset
vsp sp 0 pwl(0 {vcm+step/2} 4u {vcm+step/2} 4.01u {vcm-step/2} 8u {vcm-step/2} 8.01u {vcm+step/2}
+ 12u {vcm+step/2} 13u {vcm-span/2} 14u {vcm-span/2} 30u {vcm+span/2} 46u {vcm-span/2})
vsn sn 0 pwl(0 {vcm-step/2} 4u {vcm-step/2} 4.01u {vcm+step/2} 8u {vcm+step/2} 8.01u {vcm-step/2}
+ 12u {vcm-step/2} 13u {vcm+span/2} 14u {vcm+span/2} 30u {vcm-span/2} 46u {vcm+span/2})
rp sp inp 45k
rn sn inn 45k
cp inp 0 2p
cn inn 0 2p
bsource dsource 0 v = v(sp) - v(sn)
bpreamp preamp 0 v = v(xdut.op) - v(xdut.on)

* strobe bursts after settled inputs, then a continuous strobe for the ramps
vst1 st1 0 pulse(0 {vdd} 3u 2n 2n {period/2-2n} {period} 4)
vst2 st2 st1 pulse(0 {vdd} 7u 2n 2n {period/2-2n} {period} 4)
vst3 st3 st2 pulse(0 {vdd} 11u 2n 2n {period/2-2n} {period} 4)
vst4 st4 st3 pulse(0 {vdd} 14u 2n 2n {period/2-2n} {period} 171)
rst st4 sti 1k
xds strobe sti drive vss sg13g2_buf_1

vbs bs 0 pwl(0 0 0.2u 0 0.202u {vdd} 47u {vdd} 47.002u 0)
rbs bs bsi 1k
xdb busy bsi drive vss sg13g2_buf_1

xdut vdd vss vtail busy inp inn strobe decision comparator

.tran 0.2n 50u

.control
save v(drive) v(preamp) v(strobe) v(decision) v(inp) v(inn) v(dsource) i(vdd)
run

let half = v(drive)[0] / 2

* decisions at +-0.1 mV, each at the end of its burst
meas tran d_plus find v(decision) at=3.9u
meas tran d_minus find v(decision) at=7.9u
meas tran d_plus_again find v(decision) at=11.9u
let decision_right = (d_plus gt half) and (d_plus_again gt half) and (d_minus lt half)
echo "decision_right = $&decision_right"

* preamplifier gain from the settled +-0.1 mV states before bursts 1 and 2
meas tran out_plus find v(preamp) at=2.9u
meas tran out_minus find v(preamp) at=6.9u
let preamp_gain = (out_plus - out_minus) / 2e-4
echo "preamp_gain = $&preamp_gain"

* delay from the first strobe of a burst to the decision edge
meas tran strobe_burst2 when v(strobe)=$&half rise=5
meas tran decision_fall when v(decision)=$&half fall=1 from=6.9u
meas tran strobe_burst3 when v(strobe)=$&half rise=9
meas tran decision_rise when v(decision)=$&half rise=1 from=10.9u
let delay_fall = decision_fall - strobe_burst2
let delay_rise = decision_rise - strobe_burst3
let decision_ns = ((delay_fall + delay_rise) / 2 + abs(delay_fall - delay_rise) / 2) * 1e9
echo "decision_ns = $&decision_ns"

* offset from the ramps, whose lag cancels between up and down
meas tran t_up when v(decision)=$&half rise=1 from=15u
meas tran t_down when v(decision)=$&half fall=1 from=31u
meas tran input_up find v(dsource) at=t_up
meas tran input_down find v(dsource) at=t_down
let offset_mv = abs(input_up + input_down) / 2 * 1e3
echo "offset_mv = $&offset_mv"

* kickback on the inputs during the second burst
meas tran base_p find v(inp) at=6.95u
meas tran base_n find v(inn) at=6.95u
meas tran low_p min v(inp) from=6.95u to=7.9u
meas tran low_n min v(inn) from=6.95u to=7.9u
let dip_p = base_p - low_p
let dip_n = base_n - low_n
let kick_mv = ((dip_p + dip_n) / 2 + abs(dip_p - dip_n) / 2) * 1e3
echo "kick_mv = $&kick_mv"

* supply of the cell alone, busy high with the strobe stopped, then idle
meas tran charge_busy integ i(vdd) from=12u to=13u
meas tran charge_idle integ i(vdd) from=48u to=50u
let busy_ua = abs(charge_busy) / 1u * 1e6
let idle_ua = abs(charge_idle) / 2u * 1e6
echo "busy_ua = $&busy_ua"
echo "idle_ua = $&idle_ua"
.endc
.end
