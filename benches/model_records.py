"""Long records of the Verilog-A mixer model fitted at one corner: compression, intercept and a 1 ms spectrum."""

import argparse
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model_fit, ngspice  # noqa: E402
from measure.records import amplitude_spectrum, compression_point, intercept, largest_spur  # noqa: E402
from measure.spectrum import MeasurementError, decibels, read_wrdata, tone  # noqa: E402

DECK = ROOT / "benches" / "model_records.sp"
OSDI = ROOT / "build" / "veriloga" / "gopmix.osdi"
SETTLE = 10e-6
CARRIER_HZ = 1.1e6
SECOND_TONE_HZ = 1.12e6
LO_HZ = 1e6
IF_HZ = 1e5

COMPRESSION_AMPLITUDES = (0.002, 0.005, 0.01, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.15, 0.2, 0.25, 0.3, 0.4)
TWO_TONE_AMPLITUDE = 0.01


class RecordError(Exception):
    """A simulation failed."""


def settings(run):
    """Options, temperature and supply of the model bench's run, without the kit's libraries."""
    text = (run / "header.spice").read_text()
    lines = [line for line in text.splitlines() if re.match(r"\.(option|temp|param)\b", line, re.I)]
    if not any(line.lower().startswith(".param vdd") for line in lines):
        raise RecordError(f"{run / 'header.spice'}: no .param vdd")
    return "\n".join(lines)


class Records:
    def __init__(self, run, out):
        self.out = out
        (out / "settings.spice").write_text(settings(run) + "\n")
        try:
            self.parameters = model_fit.card_parameters((run / "model.card").read_text())
        except MeasurementError as error:
            raise RecordError(f"{run / 'model.card'}: {error}") from None
        (out / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")

    def simulate(self, name, first, second, window):
        values = dict(self.parameters, first=first / 2, second=second / 2, first_hz=CARRIER_HZ,
                      second_hz=SECOND_TONE_HZ, stop=SETTLE + window, save_from=SETTLE - 0.1e-6)
        deck = ngspice.deck_copy(DECK, self.out, values, name=f"{name}.sp")
        ngspice.run(deck, ngspice.environment(self.out), outputs=("record.dat",))
        columns = read_wrdata(self.out / "record.dat", ["v(ifp)", "v(ifn)"])
        return columns["time"], columns["v(ifp)"] - columns["v(ifn)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records of the fitted mixer model")
    parser.add_argument("--run", required=True, help="run folder of the model bench, with model.card")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    records = Records(pathlib.Path(arguments.run).resolve(), out)
    lines = []

    def report(line):
        lines.append(line)
        sys.stdout.write(line + "\n")

    report(f"records of the Verilog-A model fitted at {arguments.corner} ({arguments.run}/model.card)")

    # gain against carrier amplitude
    window = (SETTLE, SETTLE + 10e-6)
    gains = []
    for amplitude in COMPRESSION_AMPLITUDES:
        time, output = records.simulate(f"carrier_{amplitude * 1e3:g}mv", amplitude, 0, 10e-6)
        gains.append(decibels(abs(tone(time, output, *window, IF_HZ)) / amplitude))
    numpy.savetxt(out / "compression.txt", numpy.column_stack([COMPRESSION_AMPLITUDES, gains]),
                  header="carrier_peak_differential_v conversion_gain_db")
    p1db = compression_point(COMPRESSION_AMPLITUDES, gains)
    report(f"small_signal_gain_db = {gains[0]:.4f}")
    report(f"gain_20mv_db = {gains[COMPRESSION_AMPLITUDES.index(0.02)]:.4f}")
    report(f"input_p1db_mv = {p1db * 1e3:.4g}")
    report(f"input_p1db_dbv = {decibels(p1db):.4g}")

    # two tones 20 kHz apart, a 50 us window holds whole periods of all of them
    window = (SETTLE, SETTLE + 50e-6)
    time, output = records.simulate("two_tone", TWO_TONE_AMPLITUDE, TWO_TONE_AMPLITUDE, 50e-6)
    spacing = SECOND_TONE_HZ - CARRIER_HZ
    fundamentals = [abs(tone(time, output, *window, IF_HZ + offset)) for offset in (0, spacing)]
    products = [abs(tone(time, output, *window, IF_HZ + offset)) for offset in (-spacing, 2 * spacing)]
    iip3 = intercept(TWO_TONE_AMPLITUDE, fundamentals, products)
    report(f"two_tone_mv = {TWO_TONE_AMPLITUDE * 1e3:g}")
    report(f"im3_dbc = {decibels(numpy.sqrt(products[0] * products[1]) / numpy.sqrt(fundamentals[0] * fundamentals[1])):.4g}")
    report(f"iip3_mv = {iip3 * 1e3:.4g}")
    report(f"iip3_dbv = {decibels(iip3):.4g}")

    # 1 ms of the output at the 20 mV carrier
    stop = SETTLE + 1e-3
    time, output = records.simulate("spectrum", 0.02, 0, 1e-3)
    frequencies, amplitudes = amplitude_spectrum(time, output, SETTLE, stop, 200000)
    numpy.savetxt(out / "spectrum.txt", numpy.column_stack([frequencies, amplitudes]), header="frequency_hz amplitude_v")
    signal = abs(tone(time, output, SETTLE, stop, IF_HZ))
    # The fitted model is balanced, so its LO and carrier components are solver
    # residue; they are left out of the records, and the spur search skips them.
    spur_hz, spur = largest_spur(frequencies, amplitudes, (IF_HZ, LO_HZ, CARRIER_HZ), 10e6)
    report(f"if_tone_mv = {signal * 1e3:.4g}")
    report(f"spur_khz = {spur_hz * 1e-3:.6g}")
    report(f"spur_dbc = {decibels(spur / signal):.4g}")
    (out / "records.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        sys.exit(1)
