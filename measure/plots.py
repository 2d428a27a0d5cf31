"""Plots of one mixer run for the documentation (needs matplotlib)."""

import argparse
import os
import pathlib
import re
import sys

import numpy

from .mixer_post import (BOXCAR_S, CARRIER_PEAK_V, COLUMNS, OFFSET_S, SPECTRUM_S, UNTRIMMED_EARLY_FROM_EN_S,
                         UNTRIMMED_FROM_EN_S, WAKE_COMMON_MODE_V, WAKE_DIFFERENTIAL_V, figures, read_timeline)
from .spectrum import MeasurementError, crossing, read_wrdata, tone

US = 1e6


def supply_voltage(data, given):
    """The run's vdd: given, from SIGNOFF_VDD, or from the .param line of the run.sp beside the data."""
    if given is not None:
        return given
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    deck = pathlib.Path(data).with_name("run.sp")
    match = re.search(r"^\.param vdd=([0-9.]+)", deck.read_text(), re.M) if deck.is_file() else None
    if match is None:
        raise MeasurementError(f"the supply voltage is not known (--vdd, SIGNOFF_VDD or {deck})")
    return float(match.group(1))


def finish(figure, axis, out, name):
    from matplotlib import pyplot

    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / name)
    pyplot.close(figure)


def transient(data, instants, enabled, label, out):
    from matplotlib import pyplot

    time = data["time"]
    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time * US, (data["ifp"] - data["ifn"]) * 1e3, linewidth=0.6, color="tab:blue")
    spans = (
        ("untrimmed, early", enabled + UNTRIMMED_EARLY_FROM_EN_S, OFFSET_S, "tab:olive"),
        ("untrimmed", enabled + UNTRIMMED_FROM_EN_S, OFFSET_S, "tab:orange"),
        ("trimmed", instants["t_trimmed"], OFFSET_S, "tab:green"),
        ("power-down", instants["t_pd"], instants["t_wake"] - instants["t_pd"], "tab:grey"),
        ("spectrum", instants["t_window"], SPECTRUM_S, "tab:red"),
    )
    for name, start, width, colour in spans:
        axis.axvspan(start * US, (start + width) * US, color=colour, alpha=0.2, label=name)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("ifp - ifn (mV)")
    axis.set_title(f"Whole mixer run ({label})", fontsize=10)
    axis.legend(fontsize=7, loc="upper right")
    finish(figure, axis, out, "mixer_transient.png")


def spectrum(data, instants, label, out):
    from matplotlib import pyplot

    time = data["time"]
    differential = data["ifp"] - data["ifn"]
    start = instants["t_window"]
    frequencies = numpy.arange(1, 31) * 1e5
    levels = [20 * numpy.log10(max(abs(tone(time, differential, start, start + SPECTRUM_S, frequency)), 1e-12)
                               / CARRIER_PEAK_V) for frequency in frequencies]
    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    axis.stem(frequencies / 1e6, levels, bottom=-140, basefmt=" ")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output over 20 mV input (dB)")
    axis.set_ylim(-140, 30)
    axis.set_title(f"IF output spectrum, 10 us coherent window ({label})", fontsize=10)
    finish(figure, axis, out, "mixer_spectrum.png")


def wake_up(data, instants, results, woken, label, out):
    from matplotlib import pyplot

    time = data["time"]
    shown = (time >= instants["t_pd"] - 1e-6) & (time <= instants["t_carrier"])
    waves = {"differential": (data["ifp"] - data["ifn"]) * 1e3, "common": (data["ifp"] + data["ifn"]) / 2}
    bands = {"differential": WAKE_DIFFERENTIAL_V * 1e3, "common": WAKE_COMMON_MODE_V}
    references = {"differential": woken["references"]["differential"] * 1e3, "common": woken["references"]["common"]}
    labels = {"differential": "ifp - ifn (mV)", "common": "(ifp + ifn) / 2 (V)"}
    woke = woken["fall"] + results["wake_time_us"] / US

    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.6), dpi=100)
    for axis, name in zip(axes, ("differential", "common")):
        axis.plot(time[shown] * US, waves[name][shown], linewidth=0.5, color="tab:blue", alpha=0.5,
                  label="output")
        averages = woken["averages"][name] * (1e3 if name == "differential" else 1.0)
        axis.plot(woken["centres"] * US, averages, linewidth=1.2, color="tab:blue",
                  label=f"average over {BOXCAR_S * US:g} us")
        axis.axhspan(references[name] - bands[name], references[name] + bands[name], color="tab:green", alpha=0.25,
                     label="trimmed value and its band")
        axis.axvspan(instants["t_pd"] * US, instants["t_wake"] * US, color="tab:grey", alpha=0.2, label="pd high")
        axis.axvline(woke * US, color="tab:red", linewidth=1.0,
                     label=f"wake-up, {results['wake_time_us']:.2f} us after pd falls")
        axis.set_ylabel(labels[name])
        axis.grid(alpha=0.3)
    # the band is narrow against the outputs' swing in power-down, so the differential axis is held near it
    near = references["differential"]
    axes[0].set_ylim(near - 12 * bands["differential"], near + 12 * bands["differential"])
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("time (us)")
    axes[0].set_title(f"Power-down and wake-up ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "mixer_wake.png")
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the output of a mixer run")
    parser.add_argument("data", help="mixer.dat of one run")
    parser.add_argument("--timeline", help="the run's timeline.txt (default: beside the data)")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--label", required=True, help="the run, for the titles")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")

    try:
        data = read_wrdata(arguments.data, COLUMNS)
        instants = read_timeline(arguments.timeline or pathlib.Path(arguments.data).with_name("timeline.txt"))
        vdd = supply_voltage(arguments.data, arguments.vdd)
        results, woken = figures(data, instants, vdd)
        enabled = crossing(data["time"], data["en"], vdd / 2)
    except MeasurementError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    transient(data, instants, enabled, arguments.label, out)
    spectrum(data, instants, arguments.label, out)
    wake_up(data, instants, results, woken, arguments.label, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
