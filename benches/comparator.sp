comparator decision time, offset, kickback and supply current

.param step = 0.1m
.param period = 187.5n
.param probing = 1
.param center = 0
* 1 ends the run after the offset search, as the group bench runs it
.param offset_only = 0
.csparam offset_only = {offset_only}

* the bisection ends within microvolts of the threshold, where the latch hangs
* near its balance point and reltol=1e-4 ended a probe with timestep too small
.options reltol=1e-6 vntol=1e-7 abstol=1e-14

vdd vdd 0 {vdd}
vss vss 0 0
vdrive drive 0 {vdd}

* reference diode standing in for the bias cell
ibias drive vtail 1u
xref vtail vtail vss vss sg13_lv_nmos w=4u l=4u

* zero while probing, or +0.1 mV, -0.1 mV, +0.1 mV about the offset
vinput dsource dprobe pwl(0 {center+step*(1-probing)} 2.3u {center+step*(1-probing)} 2.31u {center-step*(1-probing)}
+ 4.1u {center-step*(1-probing)} 4.11u {center+step*(1-probing)})
* each probe's input, altered without a reset that would read the kit again
vprobe dprobe 0 dc 0
* about the reference core's if common mode, code 100000
bsp sp 0 v = v(ref_cm) + v(dsource) / 2
bsn sn 0 v = v(ref_cm) - v(dsource) / 2
rp sp inp 45k
rn sn inn 45k
cp inp 0 2p
cn inn 0 2p
bpreamp preamp 0 v = v(xdut.op) - v(xdut.on)

* one strobe for a probe, or three bursts of four after settled inputs
vst0 st0 0 pulse(0 {probing*vdd} 0.1u 2n 2n {period/2-2n} {period} 1)
vst1 st1 st0 pulse(0 {(1-probing)*vdd} 1.5u 2n 2n {period/2-2n} {period} 4)
vst2 st2 st1 pulse(0 {(1-probing)*vdd} 3.3u 2n 2n {period/2-2n} {period} 4)
vst3 st3 st2 pulse(0 {(1-probing)*vdd} 5.1u 2n 2n {period/2-2n} {period} 4)
rst st3 sti 1k
xds strobe sti drive vss sg13g2_buf_1

* busy from the operating point, off at 7 us for the idle current
* An operating point with busy low stopped one seed with timestep too small at 4 ns.
vbs bs 0 pwl(0 {vdd} 7u {vdd} 7.002u 0)
rbs bs bsi 1k
xdb busy bsi drive vss sg13g2_buf_1

xdut vdd vss vtail busy inp inn strobe decision comparator

* reference core at the corner's own operating point, lo held, which steers the
* quad and keeps the running common mode
.include $ROOT/benches/core_reference.spice
vref_supply ref_vdd 0 {vdd}
vref_lop ref_lop 0 {vdd}
vref_lon ref_lon 0 0
xreference ref_vdd ref_vdd ref_lop ref_lon ref_ifp ref_ifn ref_cm core_reference_trimmed

.tran 0.2n 9u

.control
set num_threads=1
save v(drive) v(preamp) v(strobe) v(decision) v(inp) v(inn) i(vdd) v(ref_cm)

* offset by bisection, one strobe from a settled operating point per probe
* The latch decides within 5 ns of the strobe even microvolts from its
* threshold, so a probe ends 30 ns after the strobe. Steps of up to 1 ns
* stopped ss seed 6 with timestep too small before the strobe.
set low_value = -4e-3
set high_value = 4e-3
repeat 13
  let probe = ($low_value + $high_value) / 2
  set probe_value = "$&probe"
  alter vprobe dc = $probe_value
  tran 0.2n 0.13u
  meas tran probe_decision find v(decision) at=0.125u
  let above = probe_decision gt v(drive)[0] / 2
  if above
    set high_value = "$probe_value"
  else
    set low_value = "$probe_value"
  end
  destroy all
end
let offset_signed = ($low_value + $high_value) / 2
let offset_mv = abs(offset_signed) * 1e3
let inside = ($low_value gt -3.99e-3) and ($high_value lt 3.99e-3)
let offset_signed_mv = offset_signed * 1e3
if inside
  echo "offset_mv = $&offset_mv"
  echo "offset_signed_mv = $&offset_signed_mv"
else
  echo "offset beyond the 4 mV search, no offset figure"
end
set offset_value = "$&offset_signed"
if offset_only
  quit
end

* bursts about the offset, then busy with the strobe stopped, then idle
alterparam probing = 0
alterparam center = $offset_value
reset
tran 0.2n 9u
let half = v(drive)[0] / 2
meas tran if_cm_v find v(ref_cm) at=1u

* decisions at +-0.1 mV, each at the end of its burst
meas tran d_plus find v(decision) at=2.25u
meas tran d_minus find v(decision) at=4.05u
meas tran d_plus_again find v(decision) at=5.9u
let decision_right = (d_plus gt half) and (d_plus_again gt half) and (d_minus lt half)
echo "decision_right = $&decision_right"

* preamplifier gain from the settled states before bursts 1 and 2
meas tran out_plus find v(preamp) at=1.45u
meas tran out_minus find v(preamp) at=3.25u
let preamp_gain = (out_plus - out_minus) / 2e-4
echo "preamp_gain = $&preamp_gain"

* time constant of the step from +0.1 to -0.1 mV at 2.3 us, through the 45 kOhm
* and 2 pF of each input and the preamplifier: the time to 63% of the change
let tau_level = out_plus - (1 - exp(-1)) * (out_plus - out_minus)
meas tran tau_cross when v(preamp)=$&tau_level fall=1 from=2.305u
let preamp_tau_us = (tau_cross - 2.305u) * 1e6
echo "preamp_tau_us = $&preamp_tau_us"

* delay from the first strobe of a burst to the decision edge
meas tran strobe_burst2 when v(strobe)=$&half rise=5
meas tran decision_fall when v(decision)=$&half fall=1 from=3.25u
meas tran strobe_burst3 when v(strobe)=$&half rise=9
meas tran decision_rise when v(decision)=$&half rise=1 from=5.05u
let delay_fall = decision_fall - strobe_burst2
let delay_rise = decision_rise - strobe_burst3
let decision_ns = ((delay_fall + delay_rise) / 2 + abs(delay_fall - delay_rise) / 2) * 1e9
echo "decision_ns = $&decision_ns"

* kickback on the inputs during the second burst
meas tran base_p find v(inp) at=3.25u
meas tran base_n find v(inn) at=3.25u
meas tran low_p min v(inp) from=3.25u to=4.05u
meas tran low_n min v(inn) from=3.25u to=4.05u
let dip_p = base_p - low_p
let dip_n = base_n - low_n
let kick_mv = ((dip_p + dip_n) / 2 + abs(dip_p - dip_n) / 2) * 1e3
echo "kick_mv = $&kick_mv"

* supply of the cell alone, busy high with the strobe stopped, then idle
meas tran charge_busy integ i(vdd) from=6u to=7u
meas tran charge_idle integ i(vdd) from=8u to=9u
let busy_ua = abs(charge_busy) / 1u * 1e6
let idle_ua = abs(charge_idle) / 1u * 1e6
echo "busy_ua = $&busy_ua"
echo "idle_ua = $&idle_ua"
.endc
.end
