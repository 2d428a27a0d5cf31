lo-rate ripple at the if outputs with mismatch on chosen device groups

* benches/ripple.py copies this deck into its run folder once per variant, with
* the group switches set, beside header.spice, the netlist with its switches
* (cells_switched.spice) and gopmix_waiting.spice (gopmix with cal_sar held in
* its wait), where each copy reruns by hand.
* The mixer bench up to the end of its untrimmed window, en high at 4 us.
.include header.spice
.param mm_pair = 1 mm_quad = 1 mm_bleed = 1 mm_degeneration = 1 mm_tail = 1 mm_loads = 1 mm_periphery = 1
.param largest_step = 5n
.include cells_switched.spice
.include gopmix_waiting.spice

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* sensor muted, 10 kOhm source each side
vsensorp sensorp 0 0.65
vsensorn sensorn 0 0.65
rsensorp sensorp rfp 10k
rsensorn sensorn rfn 10k

vlo lo_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rlo lo_source lo 1k
vclk clk_source 0 0
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 4u 0 4.002u {vdd})
ren en_source en 1k

xdut vdd 0 ibias rfp rfn lo clk en 0 ifp ifn done gopmix

cloadp ifp 0 2p
cloadn ifn 0 2p

.tran 5n 10.05u 0 {largest_step}

.control
save v(ifp) v(ifn)
run
linearize
* 5 ns points from zero, so 7 to 10 us is exactly three lo periods
let first = 1400
let last = 1999
let t = time[first, last]
let out = v(ifp)[first, last] - v(ifn)[first, last]
let ripple_pp_mv = (vecmax(out) - vecmin(out)) * 1e3
let lo_cos = 2 * mean(out * cos(2 * pi * 1e6 * t))
let lo_sin = 2 * mean(out * sin(2 * pi * 1e6 * t))
let lo_component_mv = sqrt(lo_cos^2 + lo_sin^2) * 1e3
let offset_mv = abs(mean(out)) * 1e3
echo "ripple_pp_mv = $&ripple_pp_mv"
echo "lo_component_mv = $&lo_component_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
