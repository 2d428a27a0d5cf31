Gopmix whole mixer: calibration, then downconversion of the sensor carrier
.include cells/gopmix.spice

* bench timing, shared with the measurement script
.param t_en=4u
.param t_untrimmed=7u
.param t_trimmed=39.5u
.param t_carrier=42.5u
.param t_window=46.5u
.param t_stop=56.5u

* supply
vdd vdd 0 {vdd}

* sensor: 20 mV peak differential at 1.1 MHz, muted until calibration is done
vsensorp sensorp 0 sin(0.65 0.01 1.1meg {t_carrier})
vsensorn sensorn 0 sin(0.65 -0.01 1.1meg {t_carrier})
rsensorp sensorp rfp 10k
rsensorn sensorn rfn 10k

* lo and clock, clock edges 1/32 lo period after the lo edges
vlo lo_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rlo lo_source lo 1k
vclk clk_source 0 pulse(0 {vdd} 31.25n 2n 2n 91.75n 187.5n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren en_source en 1k

xdut vdd 0 ibias rfp rfn lo clk en ifp ifn done gopmix

* bench current from the output device of a pmos mirror, as the chip's reference
* gives it, with its real compliance
* The input branch has a supply of its own, so the supply figure counts only the
* 1 uA into ibias. An ideal source here stopped tt seed 16 with timestep too
* small 1.4 ns into a falling lo edge, at node ibias. The mirror follows the dut,
* so that every seed keeps its draws.
vmirror mirror_supply 0 {vdd}
imirror mirror_gate 0 1u
xmirror_in mirror_gate mirror_gate mirror_supply mirror_supply sg13_lv_pmos w=4u l=4u
xmirror_out ibias mirror_gate vdd vdd sg13_lv_pmos w=4u l=4u

* next stage on the sensor chip
cloadp ifp 0 2p
cloadn ifn 0 2p

.tran 5n {t_stop} 0 5n

.control
save v(ifp) v(ifn) v(en) v(done) vdd#branch
run
let ifp = v(ifp)
let ifn = v(ifn)
let en = v(en)
let done = v(done)
let supply = vdd#branch
set wr_singlescale
set wr_vecnames
wrdata mixer.dat ifp ifn en done supply
.endc
.end
