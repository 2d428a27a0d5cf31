lo_buffer crossing level, skew and supply current

.param period = 1u

* quad drain and source levels of the core bench at each corner
.param vif = {vdd < 1.1 ? 0.79 : (vdd > 1.3 ? 1.18 : 0.99)}
.param vmix = {vdd < 1.1 ? 0.55 : (vdd > 1.3 ? 0.89 : 0.72)}

vdd vdd 0 {vdd}
vss vss 0 0

vlo src 0 pulse(0 {vdd} 100n 2n 2n {period/2 - 2n} {period})
rlo src lo 1k

xdut vdd vss lo lop lon lo_buffer

* load: the quad's gates and the wire to them
vif if 0 {vif}
vmix mix 0 {vmix}
vgatep lop gatep 0
vgaten lon gaten 0
xquadpp if gatep mix 0 sg13_lv_nmos w=1.2u l=1u ng=1
xquadnp if gatep mix 0 sg13_lv_nmos w=1.2u l=1u ng=1
xquadpn if gaten mix 0 sg13_lv_nmos w=1.2u l=1u ng=1
xquadnn if gaten mix 0 sg13_lv_nmos w=1.2u l=1u ng=1
cwire_lop lop 0 15f
cwire_lon lon 0 15f

bdiff diff 0 v = v(lop) - v(lon)

.tran 0.05n 3.1u

.control
save v(vdd) v(lo) v(lop) v(lon) v(diff) i(vdd) i(vgatep)
run

meas tran cross_rise_v find v(lop) when v(diff)=0 rise=3
meas tran cross_fall_v find v(lop) when v(diff)=0 fall=3
let half = v(vdd)[0] / 2
meas tran p_rise when v(lop)=$&half rise=3
meas tran n_fall when v(lon)=$&half fall=3
meas tran p_fall when v(lop)=$&half fall=3
meas tran n_rise when v(lon)=$&half rise=3
meas tran lo_rise when v(lo)=$&half rise=3
meas tran lo_fall when v(lo)=$&half fall=3
meas tran charge integ i(vdd) from=2.1u to=3.1u
meas tran gate_charge integ i(vgatep) from=2.05u to=2.45u

let cross_low = (cross_rise_v + cross_fall_v) / 2 - abs(cross_rise_v - cross_fall_v) / 2
let cross_min_frac = cross_low / (2 * half)
let skew_rise = abs((p_rise - lo_rise) - (n_rise - lo_fall))
let skew_fall = abs((p_fall - lo_fall) - (n_fall - lo_rise))
let skew_ns = ((skew_rise + skew_fall) / 2 + abs(skew_rise - skew_fall) / 2) * 1e9
let supply_ua = abs(charge) / 1u * 1e6
let cross_rise_frac = cross_rise_v / (2 * half)
let cross_fall_frac = cross_fall_v / (2 * half)
echo "cross_rise_frac = $&cross_rise_frac"
echo "cross_fall_frac = $&cross_fall_frac"
echo "cross_min_frac = $&cross_min_frac"
echo "skew_ns = $&skew_ns"
let quad_gate_ff = abs(gate_charge) / (2 * half) * 1e15
echo "supply_ua = $&supply_ua"
echo "quad_gate_ff = $&quad_gate_ff"
.endc
.end
