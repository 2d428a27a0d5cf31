comparator kick memory through the if load

.param period = 187.5n
.param drive = {vdd < 1.1 ? 20n : (vdd > 1.3 ? 45n : 30n)}
.param scale = 1
.param history = 1
.param strobing = 1

* the deck's own tolerances, tighter than the 0.03 mV it must resolve
.options reltol=1e-6 vntol=1e-7 abstol=1e-14

vdd vdd 0 {vdd}
vss vss 0 0
vdrive supply 0 {vdd}

* reference diode standing in for the bias cell
ibias supply vtail 1u
xref vtail vtail vss vss sg13_lv_nmos w=4u l=4u

* if nodes as in the mixer, the load cell at the reference core's common mode and 2 pF per side
btop top 0 v = v(ref_cm)
xload top vss ifp ifn gilbert_load
cloadp ifp 0 2p
cloadn ifn 0 2p

* about 2.9 mV across the inputs at scale 1, zero after the eighth strobe
iinp 0 ifp pwl(0 {history*scale*drive} 1.91u {history*scale*drive} 1.911u 0)
iinn ifn 0 pwl(0 {history*scale*drive} 1.91u {history*scale*drive} 1.911u 0)

* strobe k rises at 0.5 us + (k - 1) * 187.5 ns, the ninth at 2.0 us
vst st 0 pulse(0 {strobing*vdd} 0.5u 2n 2n {period/2-2n} {period} 12)
rst st sti 1k
xds strobe sti supply vss sg13g2_buf_1

vbusy busy 0 {vdd}

xdut vdd vss vtail busy ifp ifn strobe decision comparator

* reference core at the corner's own operating point, lo held, which steers the
* quad and keeps the running common mode
.include $ROOT/benches/core_reference.spice
vref_supply ref_vdd 0 {vdd}
vref_lop ref_lop 0 {vdd}
vref_lon ref_lon 0 0
xreference ref_vdd ref_vdd ref_lop ref_lon ref_ifp ref_ifn ref_cm core_reference_trimmed

.tran 0.5n 2.1u

.control
set num_threads=1
option reltol=1e-6 vntol=1e-7
save v(ifp) v(ifn) v(xdut.op) v(xdut.on) v(decision)

* both signs and two drives, strobed and with the strobe held low
setplot const
let input_at = vector(8) * 0
let preamp_at = vector(8) * 0
let input_driven = vector(8) * 0
let preamp_driven = vector(8) * 0
let decided = vector(8) * 0
let count = 0
foreach strobe_on 1 0
  foreach drive_scale 1 2
    foreach sign 1 -1
      alterparam strobing = $strobe_on
      alterparam scale = $drive_scale
      alterparam history = $sign
      reset
      run
      let input = v(ifp) - v(ifn)
      let preamp = v(xdut.op) - v(xdut.on)
      meas tran input_now find input at=1.998u
      meas tran preamp_now find preamp at=1.998u
      meas tran input_before find input at=1.8u
      meas tran preamp_before find preamp at=1.8u
      meas tran decision_now find v(decision) at=1.9u
      let const.input_at[const.count] = input_now
      let const.preamp_at[const.count] = preamp_now
      let const.input_driven[const.count] = input_before
      let const.preamp_driven[const.count] = preamp_before
      let const.decided[const.count] = decision_now
      let const.count = const.count + 1
      destroy all
    end
  end
end
setplot const

* the strobed runs must have decided with their history
let history_right = (decided[0] gt 0.6) and (decided[1] lt 0.6) and (decided[2] gt 0.6) and (decided[3] lt 0.6)
echo "history_right = $&history_right"

* strobed minus held differences at each drive, then extrapolated to zero drive
* because the strobe also moves the preamplifier gain, which scales with the history
let preamp_gain = (preamp_driven[4] - preamp_driven[5]) / (input_driven[4] - input_driven[5])
let input_single = (input_at[0] - input_at[1]) - (input_at[4] - input_at[5])
let input_double = (input_at[2] - input_at[3]) - (input_at[6] - input_at[7])
let preamp_single = (preamp_at[0] - preamp_at[1]) - (preamp_at[4] - preamp_at[5])
let preamp_double = (preamp_at[2] - preamp_at[3]) - (preamp_at[6] - preamp_at[7])
let kick_if_mv = abs(2 * input_single - input_double) * 1e3
let kick_memory_mv = abs((2 * preamp_single - preamp_double) / preamp_gain) * 1e3
let memory_single_mv = preamp_single / preamp_gain * 1e3
let memory_double_mv = preamp_double / preamp_gain * 1e3
echo "memory_single_mv = $&memory_single_mv"
echo "memory_double_mv = $&memory_double_mv"
echo "preamp_gain = $&preamp_gain"
echo "kick_if_mv = $&kick_if_mv"
* no memory figure unless both histories decided as driven
if history_right
  echo "kick_memory_mv = $&kick_memory_mv"
else
  echo "history decided against its drive, no memory figure"
end

* effective tolerances, for the log
option
.endc
.end
