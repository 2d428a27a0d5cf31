"""Fit of the Verilog-A mixer model from block runs, and its gain against the transistors."""

import cmath
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model_fit, ngspice  # noqa: E402
from measure.spectrum import MeasurementError, decibels, read_wrdata, tone  # noqa: E402

NEXT_STAGE_F = 2e-12
CARRIER_PEAK_V = 0.02
WINDOW = (10e-6, 20e-6)

# bias, core and load on the bench current
CORE = """vsupply vdd 0 {{vdd}}
ibench vdd ibias 1u
xbias vdd 0 ibias vtail vbp bias
xcore vdd 0 rfp rfn lop lon vtail vbp ifp ifn gilbert_core
xload vdd 0 ifp ifn gilbert_load
"""

# held-lo core and load, the load alone, and the dac with its own bias copy
BLOCKS = "model fit: block runs\n{header}\n{netlist}\n\n* core and load, lo held through the bench's 1 kOhm\n" + CORE + """cnextp ifp 0 {next_stage}
cnextn ifn 0 {next_stage}
vlocm locm 0 {{vdd / 2}}
vlodiff lodiff 0 {{vdd}}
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
xbiasdac vdd 0 dacibias dacvtail dacvbp bias
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
xdac vdd 0 dacvbp t0 t1 t2 t3 t4 t5 dacifp dacifn trim_dac
vdacp dacifp 0 {{vdd * 0.8}}
vdacn dacifn 0 {{vdd * 0.8}}

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

op
let supply = v(vdd)
let out_cm = (v(ifp) + v(ifn)) / 2
let out_offset = v(ifp) - v(ifn)
echo "supply = $&supply"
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
  alter vt$bit dc = {vdd}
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
alter vlocm dc = {lo_crossing}
alter vrfp dc = {steering_input}
dc vlodiff -0.3 0.3 0.005
let held = v(ifp) - v(ifn)
wrdata steering_dc.dat held
.endc

.end
"""

# sensor and next stage, shared by both comparison runs
SENSOR = """
vcm cm 0 0.65
vrfp rfpsource cm sin(0 10m 1.1meg 0 0 0)
vrfn rfnsource cm sin(0 10m 1.1meg 0 0 180)
rrfp rfpsource rfp 10k
rrfn rfnsource rfn 10k
cnextp ifp 0 {next_stage}
cnextn ifn 0 {next_stage}

.control
save v(ifp) v(ifn)
* 10 us to settle, then a 10 us window coherent with 100 kHz, 1 MHz and 1.1 MHz
tran 2n 20u 9.9u 5n
set wr_vecnames
set wr_singlescale
option numdgt=10
wrdata {data} v(ifp) v(ifn)
.endc

.end
"""

TRANSISTORS = "model comparison: transistors\n{header}\n{netlist}\n\n" + CORE + """xlo vdd 0 lo lop lon lo_buffer

* lo, 1 MHz, 2 ns edges, 1 kOhm
vlo losource 0 pulse(0 {{vdd}} 0 2n 2n 498n 1u)
rlo losource lo 1k
"""

# the model takes lop and lon from the bench, in antiphase, and holds code 100000
MODEL_MIXER = """vsupply vdd 0 {{vdd}}
nmixer vdd 0 rfp rfn lop lon 0 0 0 0 0 vdd ifp ifn mixer_fit
{card}

vlop lopsource 0 pulse(0 {{vdd}} 0 2n 2n 498n 1u)
vlon lonsource 0 pulse({{vdd}} 0 0 2n 2n 498n 1u)
rlop lopsource lop 1k
rlon lonsource lon 1k
"""
MODEL = "model comparison: verilog-a model\n{header}\n\n" + MODEL_MIXER

# the input pair's tanh is fitted over three times the carrier's peak
FIT_SPAN_V = 0.06
STEERING_INPUT_V = 0.01


class BenchError(Exception):
    """A simulation failed or printed no figure."""


# any line that reports a failure, a failed measure included
FAILURE = re.compile(r"^error|timestep too small|singular matrix|no convergence|failed", re.I | re.M)


def simulate(deck, environment):
    return ngspice.run(deck, environment, FAILURE)


def printed(log, names):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def block_results(folder, log):
    names = ["out_cm", "dac_n_clear", "dac_p_clear"]
    names += [f"dac_{side}_{bit}" for bit in range(model_fit.DAC_BITS) for side in "np"]
    values = printed(log, names)
    ac = read_wrdata(folder / "held_ac.dat", ["mag(held)", "mag(alone)"])
    held = read_wrdata(folder / "held_dc.dat", ["held"])
    steering = read_wrdata(folder / "steering_dc.dat", ["held"])
    return {
        "ac_frequency": ac["frequency"],
        "held_ac": ac["mag(held)"],
        "alone_ac": ac["mag(alone)"],
        "out_cm": values["out_cm"],
        "dac_clear": (values["dac_n_clear"], values["dac_p_clear"]),
        "dac_steps": [(values[f"dac_n_{bit}"], values[f"dac_p_{bit}"]) for bit in range(model_fit.DAC_BITS)],
        # the sweeps move vrfp, and the input difference is twice that
        "input_sweep": 2 * held["v-sweep"],
        "held_dc": held["held"],
        "lo_sweep": steering["v-sweep"],
        "steering_dc": steering["held"],
        "steering_input": 2 * STEERING_INPUT_V,
    }


def if_tone(path):
    data = read_wrdata(path, ["v(ifp)", "v(ifn)"])
    return tone(data["time"], data["v(ifp)"] - data["v(ifn)"], *WINDOW, 1e5)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    userinit = folder.parents[2] / "spice"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(userinit), PDK="ihp-sg13g2")

    # block runs and fit
    deck = folder / "blocks.sp"
    deck.write_text(BLOCKS.format(header=header, netlist=netlist, next_stage=NEXT_STAGE_F, vdd=vdd,
                                  lo_crossing=0.75 * vdd, steering_input=STEERING_INPUT_V))
    blocks = block_results(folder, simulate(deck, environment))
    parameters = model_fit.fit(blocks, NEXT_STAGE_F, vdd, FIT_SPAN_V)
    card = model_fit.model_card("mixer_fit", parameters)
    (folder / "model.card").write_text(card + "\n")

    # the same window on transistors and on the model
    sensor = SENSOR.format(next_stage=NEXT_STAGE_F, data="{data}")
    deck = folder / "transistors.sp"
    deck.write_text(TRANSISTORS.format(header=header, netlist=netlist) + sensor.format(data="transistors.dat"))
    simulate(deck, environment)
    deck = folder / "model.sp"
    deck.write_text(MODEL.format(header=header, card=card) + sensor.format(data="model.dat"))
    simulate(deck, environment)

    transistor_tone = if_tone(folder / "transistors.dat")
    model_tone = if_tone(folder / "model.dat")
    transistor_gain = decibels(abs(transistor_tone) / CARRIER_PEAK_V)
    model_gain = decibels(abs(model_tone) / CARRIER_PEAK_V)
    phase = math.degrees(cmath.phase(model_tone / transistor_tone))

    print(f"model_gain_db = {model_gain:.6g}")
    print(f"transistor_gain_db = {transistor_gain:.6g}")
    print(f"gain_error_db = {abs(model_gain - transistor_gain):.6g}")
    print(f"phase_error_deg = {abs(phase):.6g}")
    print(f"fit_gm_ua_per_v = {parameters['gm'] * 1e6:.6g}")
    print(f"fit_i_limit_ua = {parameters['i_limit'] * 1e6:.6g}")
    print(f"fit_k = {parameters['k']:.6g}")
    print(f"fit_r_load_kohm = {parameters['r_load'] * 1e-3:.6g}")
    print(f"fit_c_if_pf = {parameters['c_if'] * 1e12:.6g}")
    print(f"fit_i_cm_ua = {parameters['i_cm'] * 1e6:.6g}")
    print(f"fit_i_lsb_na = {parameters['i_lsb'] * 1e9:.6g}")
    print(f"fit_dac_sign = {parameters['dac_sign']:d}")
    print(f"held_gain_db = {decibels(parameters['held_gain']):.6g}")
    print(f"if_pole_khz = {parameters['if_pole'] * 1e-3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngspice.SimulationError, MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
