"""Plots of the fitted model's records and of its agreement with the transistors (needs matplotlib)."""

import argparse
import pathlib

import numpy

from .records import compression_point
from .spectrum import read_wrdata

CORNERS = ("tt", "ss", "ff")
WINDOW = (10e-6, 20e-6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the model records and the model bench's waveforms")
    parser.add_argument("--records", default="build/model-records", help="one folder per corner from model_records")
    parser.add_argument("--runs", default="build/model", help="one folder per corner from make model")
    parser.add_argument("--out", default="doc/figures")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    records = pathlib.Path(arguments.records)
    runs = pathlib.Path(arguments.runs)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # gain against carrier amplitude
    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
        amplitude, gain = numpy.loadtxt(records / corner / "compression.txt", unpack=True)
        point = compression_point(amplitude, gain)
        line, = axis.semilogx(amplitude * 1e3, gain, marker="o", markersize=3, label=f"{corner}, P1dB {point * 1e3:.0f} mV")
        axis.plot(point * 1e3, numpy.interp(numpy.log(point), numpy.log(amplitude), gain), "x", color=line.get_color())
    axis.set_xlabel("carrier, peak differential (mV)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Verilog-A model fitted at each corner: gain against carrier amplitude", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_compression.png")

    # 1 ms spectrum at tt
    frequency, amplitude = numpy.loadtxt(records / "tt" / "spectrum.txt", unpack=True)
    shown = (frequency > 0) & (frequency <= 5e6)
    figure, axis = pyplot.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(frequency[shown] / 1e6, 20 * numpy.log10(numpy.maximum(amplitude[shown], 1e-12)), linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("ifp - ifn (dBV, peak)")
    axis.set_ylim(-200, 0)
    axis.set_title("Verilog-A model fitted at tt: IF output over 1 ms, 20 mV carrier, 1 kHz bins", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")

    # model against transistors in the bench's window
    figure, axes = pyplot.subplots(len(CORNERS), 1, figsize=(7, 6), dpi=100, sharex=True)
    for axis, corner in zip(axes, CORNERS):
        folder = runs / corner / "spec" / "model" / corner
        data = read_wrdata(folder / "mixer.dat", ["v(ifp)", "v(ifn)", "v(modelifp)", "v(modelifn)"])
        inside = (data["time"] >= WINDOW[0]) & (data["time"] <= WINDOW[1])
        for prefix, label, width in (("", "extracted core", 1.2), ("model", "model", 0.8)):
            difference = data[f"v({prefix}ifp)"] - data[f"v({prefix}ifn)"]
            axis.plot(data["time"][inside] * 1e6, difference[inside] * 1e3, linewidth=width, label=label)
        axis.set_ylabel(f"{corner}: mV")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8, loc="upper right")
    axes[0].set_title("ifp - ifn, 20 mV carrier: fitted model against the extracted core", fontsize=10)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out / "model_agreement.png")


if __name__ == "__main__":
    main()
