comparator preamplifier common-mode loop, opened at the load gates

* benches/comparator_loop.py writes comparator_opened.spice beside the run, the
* comparator renamed with its load gates moved onto a port of their own and the
* resistor midpoint made a port. The copy of this deck that it leaves there, with
* the corner's header and the cells ahead, reruns by hand (ngspice -b
* comparator_loop.sp in that folder, with the run's .spiceinit).
.include comparator_opened.spice

.param vcm = {vdd < 1.1 ? 0.79 : (vdd > 1.3 ? 1.19 : 1.0)}
.param voltage_run = 1
.param current_run = 0
.param tail_run = 0

vdd vdd 0 {vdd}
vss vss 0 0
vdrive drive 0 {vdd}

* reference diode standing in for the bias cell
ibias drive reference 1u
xref reference reference vss vss sg13_lv_nmos w=4u l=4u

* tail gate injection for the closed-loop run, a common-mode current into both drains
vtail_inject vtail reference dc 0 ac {tail_run}

* inputs at the if common mode through the if source impedance
vcommon common 0 {vcm}
rp common inp 45k
rn common inn 45k
cp inp 0 2p
cn inn 0 2p

* busy high and strobe low, the latch precharged as between strobes
vbusy busy 0 {vdd}
vstrobe strobe 0 0

* The loop is broken by a voltage and a current injection at the same point in
* two runs, combined as T = (Tv Ti - 1) / (Tv + Ti + 2), because the gates are a
* large load on a midpoint of high impedance. Both sides keep their loading and
* the 0 V source keeps the operating point.
vinject gates cm dc 0 ac {voltage_run}
iinject 0 gates dc 0 ac {current_run}

xdut vdd vss vtail busy inp inn strobe decision cm gates comparator_opened

.control
set num_threads=1
save v(cm) v(gates) i(vinject)

* voltage, current and closed-loop runs
ac dec 40 1 1g
alterparam voltage_run = 0
alterparam current_run = 1
reset
ac dec 40 1 1g
alterparam current_run = 0
alterparam tail_run = 1
reset
ac dec 40 1 1g

* loop gain, positive at low frequency for negative feedback
let voltage_ratio = -ac1.v(cm) / ac1.v(gates)
let current_ratio = ac2.i(vinject) / (1 - ac2.i(vinject))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop)
let loop_phase_deg = cph(loop) * 180 / pi
let loop_db = db(loop)
let loop_gain_db = loop_db[0]
let low_phase_deg = loop_phase_deg[0]
echo "loop_gain_db = $&loop_gain_db"
echo "low_phase_deg = $&low_phase_deg"

* A sweep without a unity-gain crossing leaves unity_hz at zero, and then no
* margin is printed.
let unity_hz = 0
meas ac unity_hz when loop_mag=1 fall=1
let unity_mhz = unity_hz / 1e6
let negative_feedback = abs(low_phase_deg) lt 90
if (unity_hz gt 0) and negative_feedback
  meas ac unity_phase_deg find loop_phase_deg at=unity_hz
  let phase_margin_deg = 180 + unity_phase_deg
  echo "unity_gain_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"

* second-order figures that the margin implies, for an integrator and one pole
  if phase_margin_deg lt 90
    let margin_rad = phase_margin_deg * pi / 180
    let quality_from_margin = sqrt(cos(margin_rad)) / sin(margin_rad)
    let pole_from_margin_mhz = unity_mhz * quality_from_margin * tan(margin_rad)
    echo "quality_from_margin = $&quality_from_margin"
    echo "pole_from_margin_mhz = $&pole_from_margin_mhz"
  end
else
  echo "no unity-gain crossing of a negative-feedback loop, no phase margin"
end

* closed-loop response of the load gates to the tail injection, against 1 Hz.
* Its peaking also holds a zero of the injection's own path near the crossover,
* so benches/comparator_loop.py checks the margin against its fitted poles.
let closed = mag(v(gates))
let closed = closed / closed[0]
let peak_index = 0
let index = 0
while index lt length(closed)
  if closed[index] gt closed[peak_index]
    let peak_index = index
  end
  let index = index + 1
end
let closed_loop_peaking = closed[peak_index]
let peak_mhz = frequency[peak_index] / 1e6
echo "closed_loop_peaking = $&closed_loop_peaking"
echo "peak_mhz = $&peak_mhz"

* for the pole fit of benches/comparator_loop.py
let closed_real = real(v(gates))
let closed_imag = imag(v(gates))
set wr_vecnames
set wr_singlescale
wrdata closed_loop.dat closed_real closed_imag
.endc
.end
