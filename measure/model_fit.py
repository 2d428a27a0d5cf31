"""Parameters of the Verilog-A mixer model from block simulations."""

import math

import numpy

from .spectrum import MeasurementError

DAC_BITS = 6
BLOCK_RESULTS = ("ac_frequency", "held_ac", "alone_ac", "out_cm", "dac_clear", "dac_steps", "input_sweep",
                 "held_dc", "lo_sweep", "steering_dc", "steering_input")


def _curve(x, y, name, points=3):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < points:
        raise MeasurementError(f"{name}: needs at least {points} points of matching length")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise MeasurementError(f"{name}: a value is not finite")
    if numpy.any(numpy.diff(x) <= 0):
        raise MeasurementError(f"{name}: the sweep does not rise")
    return x, y


def _positive(value, name):
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} is {value:g}, not a positive number")
    return value


def low_frequency(frequency, magnitude, name, flat_below=10e3):
    """Value at the first frequency, which must lie in the flat part of the response."""
    frequency, magnitude = _curve(frequency, magnitude, name)
    if frequency[0] > flat_below:
        raise MeasurementError(f"{name}: the sweep starts at {frequency[0]:g} Hz, above {flat_below:g} Hz")
    return _positive(float(magnitude[0]), name)


def pole(frequency, magnitude, name):
    """The -3 dB frequency, interpolated on a logarithmic frequency axis."""
    frequency, magnitude = _curve(frequency, magnitude, name)
    level = magnitude[0] / math.sqrt(2)
    below = numpy.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError(f"{name}: the response never falls by 3 dB inside the sweep")
    index = below[0]
    ratio = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** ratio)


def if_capacitance(load_ohms, pole_hz, next_stage_f):
    """Capacitor across the outputs that, with the next stage on each side, gives the pole."""
    per_side = 1 / (2 * math.pi * _positive(load_ohms, "load resistance") * _positive(pole_hz, "IF pole"))
    across = (per_side - next_stage_f) / 2
    return _positive(across, "IF capacitance")


def dac_step(clear, steps):
    """LSB current and sign of the trim DAC from one run with every bit clear and one per set bit.

    clear and each entry of steps are (current into ifn, current into ifp). The
    sign is +1 when a set bit moves its current into ifn.
    """
    if len(steps) != DAC_BITS:
        raise MeasurementError(f"DAC: {len(steps)} bit runs, not {DAC_BITS}")
    values = numpy.array([clear, *steps], dtype=float)
    if values.shape != (DAC_BITS + 1, 2) or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("DAC: every run needs two finite currents")
    into_n = values[1:, 0] - values[0, 0]
    into_p = values[1:, 1] - values[0, 1]
    moved = (into_n - into_p) / 2
    signs = numpy.sign(moved)
    if not (numpy.all(signs > 0) or numpy.all(signs < 0)):
        raise MeasurementError(f"DAC: the bits move their current in different directions ({signs.tolist()})")
    weights = 2.0 ** numpy.arange(DAC_BITS)
    lsb = float(numpy.dot(weights, numpy.abs(moved)) / numpy.dot(weights, weights))
    return _positive(lsb, "DAC LSB current"), int(signs[0])


def _golden(cost, low, high, steps=80):
    """Minimum of a unimodal cost on a logarithmic interval."""
    ratio = (math.sqrt(5) - 1) / 2
    low, high = math.log(low), math.log(high)
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(steps):
        if cost(math.exp(left)) < cost(math.exp(right)):
            high, right = right, left
            left = high - ratio * (high - low)
        else:
            low, left = left, right
            right = low + ratio * (high - low)
    return math.exp((low + high) / 2)


def switching_sharpness(lo_difference, output, held_output, vdd):
    """k of s = tanh(k (lop - lon) / vdd) from a sweep of the LO difference at a fixed pair imbalance.

    held_output is the output with the LO held at full swing and the same
    imbalance, so the sweep is normalised to the full steering. The part of the
    output that does not change sign with the LO is removed first.
    """
    lo_difference, output = _curve(lo_difference, output, "LO sweep", points=5)
    _positive(abs(held_output), "held output")
    mirrored = numpy.interp(-lo_difference, lo_difference, output)
    steered = (output - mirrored) / 2 / held_output
    if numpy.dot(steered, lo_difference) <= 0:
        raise MeasurementError("LO sweep: the output does not follow the LO difference in the held sense")
    x = lo_difference / _positive(vdd, "supply")

    def cost(k):
        return float(numpy.sum((steered - numpy.tanh(k * x)) ** 2))

    return _golden(cost, 0.1, 1e3)


def current_limit(input_difference, output, gm, load_ohms, switch, span):
    """i_limit of i = i_limit tanh(gm v / i_limit) from a held-LO DC sweep of the input, over |v| <= span."""
    input_difference, output = _curve(input_difference, output, "input sweep", points=5)
    inside = numpy.abs(input_difference) <= span
    if numpy.count_nonzero(inside) < 5 or input_difference.min() > -span or input_difference.max() < span:
        raise MeasurementError(f"input sweep: does not cover +-{span:g} V")
    v = input_difference[inside]
    current = output[inside] / (_positive(load_ohms, "load resistance") * _positive(switch, "switch level"))
    gm = _positive(gm, "transconductance")
    if numpy.dot(current, v) <= 0:
        raise MeasurementError("input sweep: the output falls with the input")

    def cost(limit):
        return float(numpy.sum((current - limit * numpy.tanh(gm * v / limit)) ** 2))

    return _golden(cost, 1e-3 * gm * span, 1e3 * gm * span)


def fit(blocks, next_stage_f, vdd, span):
    """Every model parameter from the block results.

    blocks holds: ac_frequency, held_ac (core and load, LO held), alone_ac (load
    alone, 1 A differential), out_cm, dac_clear and dac_steps (see dac_step),
    input_sweep and held_dc (differential input and output, LO held),
    lo_sweep and steering_dc (LO difference and output at steering_input),
    and steering_input.
    """
    missing = [name for name in BLOCK_RESULTS if name not in blocks]
    if missing:
        raise MeasurementError(f"no block result for {', '.join(missing)}")
    r_load = low_frequency(blocks["ac_frequency"], blocks["alone_ac"], "load alone")
    held_gain = low_frequency(blocks["ac_frequency"], blocks["held_ac"], "held core")
    if_pole = pole(blocks["ac_frequency"], blocks["held_ac"], "held core")

    held_at_input = float(numpy.interp(blocks["steering_input"], blocks["input_sweep"], blocks["held_dc"]))
    k = switching_sharpness(blocks["lo_sweep"], blocks["steering_dc"], held_at_input, vdd)
    switch = math.tanh(k)
    gm = held_gain / (r_load * switch)
    i_limit = current_limit(blocks["input_sweep"], blocks["held_dc"], gm, r_load, switch, span)

    drop = vdd - blocks["out_cm"]
    i_lsb, dac_sign = dac_step(blocks["dac_clear"], blocks["dac_steps"])
    return {
        "gm": gm,
        "i_limit": i_limit,
        "k": k,
        "r_load": r_load,
        "c_if": if_capacitance(r_load, if_pole, next_stage_f),
        "i_cm": _positive(drop, "load drop") / r_load,
        "i_lsb": i_lsb,
        "dac_sign": dac_sign,
        "held_gain": held_gain,
        "if_pole": if_pole,
    }


MODEL_PARAMETERS = ("gm", "i_limit", "k", "r_load", "c_if", "i_cm", "i_lsb", "dac_sign")


def model_card(name, parameters):
    """A .model line for gopmix_mixer."""
    values = []
    for key in MODEL_PARAMETERS:
        value = parameters[key]
        values.append(f"{key}={value:d}" if key == "dac_sign" else f"{key}={value:.8g}")
    return f".model {name} gopmix_mixer " + " ".join(values)


def card_parameters(card):
    """The parameters of a .model line written by model_card."""
    words = card.split()
    if len(words) < 3 or words[0].lower() != ".model" or words[2] != "gopmix_mixer":
        raise MeasurementError("not a gopmix_mixer model card")
    values = dict(word.split("=", 1) for word in words[3:] if "=" in word)
    missing = [key for key in MODEL_PARAMETERS if key not in values]
    if missing:
        raise MeasurementError(f"the model card sets no {', '.join(missing)}")
    try:
        return {key: int(values[key]) if key == "dac_sign" else float(values[key]) for key in MODEL_PARAMETERS}
    except ValueError as error:
        raise MeasurementError(f"the model card holds a value that is not a number: {error}") from None
