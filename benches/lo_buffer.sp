lo_buffer crossing level, skew and supply current

.param period = 1u

vdd vdd 0 {vdd}
vss vss 0 0

vlo src 0 pulse(0 {vdd} 100n 2n 2n {period/2 - 2n} {period})
rlo src lo 1k

xdut vdd vss lo lop lon lo_buffer

* quad gates of the core, estimate until the quad is sized
clp lop 0 60f
cln lon 0 60f

bdiff diff 0 v = v(lop) - v(lon)

.tran 0.05n 3.1u

.control
save v(vdd) v(lo) v(lop) v(lon) v(diff) i(vdd)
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

let cross_low = (cross_rise_v + cross_fall_v) / 2 - abs(cross_rise_v - cross_fall_v) / 2
let cross_min_frac = cross_low / (2 * half)
let skew_rise = abs((p_rise - lo_rise) - (n_rise - lo_fall))
let skew_fall = abs((p_fall - lo_fall) - (n_fall - lo_rise))
let skew_ns = ((skew_rise + skew_fall) / 2 + abs(skew_rise - skew_fall) / 2) * 1e9
let supply_ua = abs(charge) / 1u * 1e6
echo "cross_min_frac = $&cross_min_frac"
echo "skew_ns = $&skew_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
