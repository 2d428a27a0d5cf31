model fit: block runs of bias, core, load and trim dac

* benches/model.py and benches/logic.py copy this deck into their run folder
* beside the corner's header.spice and the cells' netlist cells.spice, where it
* reruns by hand (ngspice -b model_blocks.sp, with the run's .spiceinit).
.include header.spice
.include cells.spice

.param next_stage = 2p
.param lo_crossing = {0.75 * vdd}
.param steering_input = 10m
.csparam lo_crossing = {lo_crossing}
.csparam steering_input = {steering_input}
.csparam supply = {vdd}

* core and load on the bench current, lo held through the bench's 1 kOhm
vsupply vdd 0 {vdd}
ibench vdd ibias 1u
xbias vdd 0 0 ibias vtail vbp bias
xcore vdd 0 rfp rfn lop lon vtail vbp ifp ifn gilbert_core
xload vdd 0 ifp ifn gilbert_load
cnextp ifp 0 {next_stage}
cnextn ifn 0 {next_stage}
vlocm locm 0 {vdd / 2}
vlodiff lodiff 0 {vdd}
elop lopsource locm lodiff 0 0.5
elon lonsource locm lodiff 0 -0.5
rlop lopsource lop 1k
rlon lonsource lon 1k
vcm cm 0 0.65
vrfp rfpsource cm dc 0 ac 0.5
erfn rfnsource cm cm rfpsource 1
rrfp rfpsource rfp 10k
rrfn rfnsource rfn 10k

* load alone, 1 A differential ac into its outputs
xloadalone vdd 0 aloneifp aloneifn gilbert_load
ialonep aloneifp 0 dc 4.4u ac 0.5
ialonen aloneifn 0 dc 4.4u ac 0.5 180
calonep aloneifp 0 {next_stage}
calonen aloneifn 0 {next_stage}

* trim dac from its own bias copy, outputs held at the if common mode
ibenchdac vdd dacibias 1u
xbiasdac vdd 0 0 dacibias dacvtail dacvbp bias
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
xdac vdd 0 dacvbp t0 t1 t2 t3 t4 t5 dacifp dacifn trim_dac
vdacp dacifp 0 {vdd * 0.8}
vdacn dacifn 0 {vdd * 0.8}

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

op
let out_cm = (v(ifp) + v(ifn)) / 2
let out_offset = v(ifp) - v(ifn)
echo "out_cm = $&out_cm"
echo "held_offset = $&out_offset"

* dac steps, one bit at a time, from code zero
alter vdacp dc = $&out_cm
alter vdacn dc = $&out_cm
op
let dac_n_clear = i(vdacn)
let dac_p_clear = i(vdacp)
echo "dac_n_clear = $&dac_n_clear"
echo "dac_p_clear = $&dac_p_clear"
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = $&supply
  op
  let dac_n = i(vdacn)
  let dac_p = i(vdacp)
  echo "dac_n_$bit = $&dac_n"
  echo "dac_p_$bit = $&dac_p"
  alter vt$bit dc = 0
end

ac dec 50 1k 100meg
let held = v(ifp) - v(ifn)
let alone = v(aloneifp) - v(aloneifn)
wrdata held_ac.dat mag(held) mag(alone)

dc vrfp -0.1 0.1 0.001
let held = v(ifp) - v(ifn)
wrdata held_dc.dat held

* lo difference swept at a fixed input, lo common mode at the buffer's crossing
alter vlocm dc = $&lo_crossing
alter vrfp dc = $&steering_input
dc vlodiff -0.3 0.3 0.005
let held = v(ifp) - v(ifn)
wrdata steering_dc.dat held
.endc

.end
