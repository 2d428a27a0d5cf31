lo_buffer crossing level, skew and supply current

.param period = 1u

vdd vdd 0 {vdd}
vss vss 0 0

vlo src 0 pulse(0 {vdd} 100n 2n 2n {period/2 - 2n} {period})
rlo src lo 1k

xdut vdd vss lo lop lon lo_buffer

* load: the wire to the core's edge, as the top level carries it, then the
* reference core's own lop and lon
cwire_lop lop 0 10.5f
cwire_lon lon 0 10.5f
vgatep lop ref_lop 0
vgaten lon ref_lon 0

* reference circuit at the corner's own operating point
* Bias, core and load run on their own supply, with the sensor muted through its
* 10 kOhm and the next stage on the outputs. They follow the dut in the deck, so
* that the dut keeps its mismatch draws.
vref_supply ref_vdd 0 {vdd}
iref_bench ref_vdd ref_ibias 1u
xref_bias ref_vdd 0 ref_ibias ref_vtail ref_vbp bias
xref_core ref_vdd 0 ref_rfp ref_rfn ref_lop ref_lon ref_vtail ref_vbp ref_ifp ref_ifn gilbert_core
vref_load ref_vdd ref_load 0
xref_load ref_load 0 ref_ifp ref_ifn gilbert_load
cref_nextp ref_ifp 0 2p
cref_nextn ref_ifn 0 2p
vref_sensor ref_sensor 0 0.65
rref_rfp ref_sensor ref_rfp 10k
rref_rfn ref_sensor ref_rfn 10k
bref_cm ref_cm 0 v = (v(ref_ifp) + v(ref_ifn)) / 2
* The dac is left out, because its 72 devices would nearly double the run time
* while the quad's gates do not see the 7 to 10 mV it adds to the common mode.

bdiff diff 0 v = v(lop) - v(lon)

.tran 0.05n 3.1u

.control
save v(vdd) v(lo) v(lop) v(lon) v(diff) i(vdd) i(vgatep) v(ref_cm) v(xref_core.mixp) v(xref_core.mixn)
run

* quad drain and source levels of the reference over the last period
meas tran if_cm_v avg v(ref_cm) from=2.1u to=3.1u
meas tran mixp_avg avg v(xref_core.mixp) from=2.1u to=3.1u
meas tran mixn_avg avg v(xref_core.mixn) from=2.1u to=3.1u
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
