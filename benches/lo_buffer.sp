lo_buffer crossing level, skew and supply current

.param period = 1u

vdd vdd 0 {vdd}
vss vss 0 0

vlo src 0 pulse(0 {vdd} 100n 2n 2n {period/2 - 2n} {period})
rlo src lo 1k

xdut vdd vss vss lo lop lon lo_buffer

* load: the wire to the core's edge, as the top level carries it, then the
* reference core's own lop and lon
cwire_lop lop 0 10.5f
cwire_lon lon 0 10.5f
vgatep lop ref_lop 0
vgaten lon ref_lon 0

* reference core at the corner's own operating point
* The dac is left out, because its 72 devices would nearly double the run time
* while the quad's gates do not see the 7 to 10 mV it adds to the common mode.
.include $ROOT/benches/core_reference.spice
vref_supply ref_vdd 0 {vdd}
vref_load ref_vdd ref_load 0
xreference ref_vdd ref_load ref_lop ref_lon ref_ifp ref_ifn ref_cm ref_vbp core_reference

bdiff diff 0 v = v(lop) - v(lon)

.tran 0.05n 3.1u

.control
save v(vdd) v(lo) v(lop) v(lon) v(diff) i(vdd) i(vgatep) v(ref_cm) v(xreference.xcore.mixp) v(xreference.xcore.mixn)
run

* quad drain and source levels of the reference over the last period
meas tran if_cm_v avg v(ref_cm) from=2.1u to=3.1u
meas tran mixp_avg avg v(xreference.xcore.mixp) from=2.1u to=3.1u
meas tran mixn_avg avg v(xreference.xcore.mixn) from=2.1u to=3.1u
let mix_v = (mixp_avg + mixn_avg) / 2
echo "mix_v = $&mix_v"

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
