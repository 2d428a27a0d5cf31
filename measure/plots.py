"""Plots of one mixer run for the documentation (needs matplotlib)."""

import argparse
import pathlib

import numpy

from .mixer_post import CARRIER_PEAK_V, COLUMNS, LO_HZ, timing
from .spectrum import read_wrdata, tone


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the output of a mixer run")
    parser.add_argument("data", help="mixer.dat of one run")
    parser.add_argument("--deck", default="benches/mixer.sp")
    parser.add_argument("--label", required=True, help="the run, for the titles")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = read_wrdata(arguments.data, COLUMNS)
    instants = timing(arguments.deck)
    time = data["time"]
    differential = (data["ifp"] - data["ifn"]) * 1e3
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # whole run
    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time * 1e6, differential, linewidth=0.6)
    for name, width, colour in (("t_untrimmed", 3, "tab:orange"), ("t_trimmed", 3, "tab:green"), ("t_window", 10, "tab:red")):
        start = instants[name] * 1e6
        axis.axvspan(start, start + width, color=colour, alpha=0.2)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("ifp - ifn (mV)")
    axis.set_title(f"Calibration, then the carrier ({arguments.label})", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "mixer_transient.png")

    # spectrum of the coherent window, one bin every 100 kHz
    start = instants["t_window"]
    stop = start + 10 / LO_HZ
    frequencies = numpy.arange(1, 31) * 1e5
    levels = [20 * numpy.log10(max(abs(tone(time, differential * 1e-3, start, stop, frequency)), 1e-12) / CARRIER_PEAK_V)
              for frequency in frequencies]
    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    axis.stem(frequencies / 1e6, levels, bottom=-140, basefmt=" ")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output over 20 mV input (dB)")
    axis.set_ylim(-140, 30)
    axis.set_title(f"IF output spectrum, 10 us coherent window ({arguments.label})", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "mixer_spectrum.png")


if __name__ == "__main__":
    main()
