Gopmix whole mixer with the LO starting 10 us after enable
.include cells/gopmix.spice

* The wait counts its 32 clocks from en and 4 LO periods from the LO's start
* side by side, so the search starts about 3.5 us after the LO. The untrimmed
* windows, counted from en, fall before the LO starts and show the held
* state's offset.
.param t_en=3u
.param t_lo=13u

* supply
vdd vdd 0 {vdd}

* sensor: 20 mV peak differential at 1.1 MHz, muted until the control script
* places its start
vsensorp sensorp 0 sin(0.65 0.01 1.1meg 1)
vsensorn sensorn 0 sin(0.65 -0.01 1.1meg 1)
rsensorp sensorp rfp 10k
rsensorn sensorn rfn 10k

* lo held low until t_lo, clock edges 1/32 lo period after the lo edges
vlo lo_source 0 pulse(0 {vdd} {t_lo} 2n 2n 498n 1u)
rlo lo_source lo 1k
vclk clk_source 0 pulse(0 {vdd} 31.25n 2n 2n 91.75n 187.5n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_source en 1k
* power-down, placed by the control script
vpd pd_source 0 pulse(0 {vdd} 1 2n 2n 4.998u 1)
rpd pd_source pd 1k

xdut vdd 0 ibias rfp rfn lo clk en pd ifp ifn done gopmix

* bench current from the output device of a pmos mirror, as the chip's reference
* gives it, with its real compliance
* The input branch has a supply of its own, so the supply figure counts only the
* 1 uA into ibias, and in power-down only the open pin's leakage. An ideal
* source here stopped tt seed 16 with timestep too small 1.4 ns into a falling
* lo edge, at node ibias. The mirror follows the dut, so that every seed keeps
* its draws.
vmirror mirror_supply 0 {vdd}
imirror mirror_gate 0 1u
xmirror_in mirror_gate mirror_gate mirror_supply mirror_supply sg13_lv_pmos w=4u l=4u
xmirror_out ibias mirror_gate vdd vdd sg13_lv_pmos w=4u l=4u

* next stage on the sensor chip
cloadp ifp 0 2p
cloadn ifn 0 2p

.tran 5n 100u 0 5n

.control
save v(ifp) v(ifn) v(en) v(done) v(pd) vdd#branch
let supply_v = @vdd[dc]

* the timeline after done
* The last code step settles to 0.01 mV within 1 us at ss. The wake-up is
* judged by one-period averages up to 10 us after pd falls, the last of which
* ends where the carrier starts.
let d_trimmed = 1u
let d_powerdown = 4u
let d_pd_length = 5u
let d_wake = 10.5u
let d_window = 4u
let d_spectrum = 10u
* 50 us after en, the calibration time's limit
let t_done_latest = 53u

* calibration, up to done or to the latest done that the row allows
let done_level = 0.5 * supply_v
stop when v(done) > $&done_level
stop when time > $&t_done_latest
run
delete all
let t_done = time[length(time) - 1]
let done_seen = 0
if v(done)[length(time) - 1] > done_level
  let done_seen = 1
end

* every later event from done: the trimmed window, the power-down, the wake-up,
* the carrier and its spectrum window
* An altered source sets no breakpoints of its own. The pd line's wire and
* gates still hold the steps on its edges, whose crossings land within 0.1 ns
* of a 2 ns ramp's midpoint.
let t_trimmed = t_done + d_trimmed
let t_pd = t_done + d_powerdown
let t_wake = t_pd + d_pd_length
let t_carrier = t_wake + d_wake
let t_window = t_carrier + d_window
let t_stop = t_window + d_spectrum
let pd_width = d_pd_length - 2n
if done_seen
  alter @vpd[pulse] = [ 0 $&supply_v $&t_pd 2n 2n $&pd_width 1 ]
  alter @vsensorp[sin] = [ 0.65 0.01 1.1meg $&t_carrier ]
  alter @vsensorn[sin] = [ 0.65 -0.01 1.1meg $&t_carrier ]
  stop when time > $&t_stop
  resume
end

echo "done_seen = $&done_seen" > timeline.txt
echo "t_done = $&t_done" >> timeline.txt
echo "t_trimmed = $&t_trimmed" >> timeline.txt
echo "t_pd = $&t_pd" >> timeline.txt
echo "t_wake = $&t_wake" >> timeline.txt
echo "t_carrier = $&t_carrier" >> timeline.txt
echo "t_window = $&t_window" >> timeline.txt
echo "t_stop = $&t_stop" >> timeline.txt

let ifp = v(ifp)
let ifn = v(ifn)
let en = v(en)
let done = v(done)
let pd = v(pd)
let supply = vdd#branch
set wr_singlescale
set wr_vecnames
wrdata mixer.dat ifp ifn en done pd supply
.endc
.end
