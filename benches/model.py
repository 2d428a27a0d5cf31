"""Fit of the Verilog-A mixer model from block runs, and its gain against the transistors."""

import cmath
import math
import os
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model_fit, ngspice  # noqa: E402
from measure.spectrum import MeasurementError, decibels, read_wrdata, tone  # noqa: E402

BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
MIXER_DECK = ROOT / "benches" / "model_mixer.sp"

NEXT_STAGE_F = 2e-12
CARRIER_PEAK_V = 0.02
WINDOW = (10e-6, 20e-6)

# the input pair's tanh is fitted over three times the carrier's peak
FIT_SPAN_V = 0.06
STEERING_INPUT_V = 0.01

BLOCK_FILES = ("held_ac.dat", "held_dc.dat", "steering_dc.dat")

# any line that reports a failure, a failed measure included
FAILURE = re.compile(r"^error|timestep too small|singular matrix|no convergence|failed", re.I | re.M)


def prepare(folder, header, netlist):
    """The corner's header and the cells' netlist beside the decks, under the names that they include."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if pathlib.Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    return folder


def block_results(folder, log):
    names = ["out_cm", "dac_n_clear", "dac_p_clear"]
    names += [f"dac_{side}_{bit}" for bit in range(model_fit.DAC_BITS) for side in "np"]
    values = ngspice.printed(log, names)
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


def fit_blocks(folder, settings, vdd):
    """Block runs in folder, which holds header.spice and cells.spice, and the model's parameters from them."""
    deck = ngspice.deck_copy(BLOCKS_DECK, folder, {"next_stage": NEXT_STAGE_F, "steering_input": STEERING_INPUT_V})
    log = ngspice.run(deck, settings, FAILURE, outputs=BLOCK_FILES)
    return model_fit.fit(block_results(folder, log), NEXT_STAGE_F, vdd, FIT_SPAN_V)


def mixer_values(parameters, carrier_peak, **extra):
    """.param values of the comparison deck: the fitted model and the carrier's peak on each side."""
    values = {key: parameters[key] for key in model_fit.MODEL_PARAMETERS}
    values.update(carrier=carrier_peak / 2, next_stage=NEXT_STAGE_F, **extra)
    return values


def run_mixer(folder, settings, values):
    """Transistors and model side by side; returns time and the two differential outputs."""
    deck = ngspice.deck_copy(MIXER_DECK, folder, values)
    ngspice.run(deck, settings, FAILURE, outputs=("mixer.dat",))
    data = read_wrdata(folder / "mixer.dat", ["v(ifp)", "v(ifn)", "v(modelifp)", "v(modelifn)"])
    return data["time"], data["v(ifp)"] - data["v(ifn)"], data["v(modelifp)"] - data["v(modelifn)"]


def main():
    folder = prepare(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    settings = ngspice.signoff_environment(folder)

    parameters = fit_blocks(folder, settings, vdd)
    (folder / "model.card").write_text(model_fit.model_card("mixer_fit", parameters) + "\n")

    # the same window on transistors and on the model
    time, transistors, model = run_mixer(folder, settings, mixer_values(parameters, CARRIER_PEAK_V))
    transistor_tone = tone(time, transistors, *WINDOW, 1e5)
    model_tone = tone(time, model, *WINDOW, 1e5)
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
    except (ngspice.SimulationError, MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
