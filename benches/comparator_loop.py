"""Common-mode loop of the comparator's preamplifier, opened at its load gates."""

import math
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.ngspice import SimulationError, figures, run, signoff_environment  # noqa: E402
from measure.spectrum import MeasurementError, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "comparator_loop.sp"

CELL = "comparator"
OPENED = "comparator_opened"
LOADS = ("xl1", "xl2")
GATES = "load_gates"
FIGURES = ("loop_gain_db", "unity_gain_mhz", "phase_margin_deg", "closed_loop_peaking", "peak_mhz")
OPTIONAL = ("low_phase_deg", "quality_from_margin", "pole_from_margin_mhz")

# the closed-loop fit spans the loop's crossover, in units of the unity-gain frequency
FIT_BAND = (0.01, 20)
FIT_ORDERS = (4, 5, 6)
FIT_TOLERANCE = 2e-3


class BenchError(Exception):
    """The cell could not be opened, a simulation failed or a figure is missing."""


def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def opened_cell(netlist):
    """The comparator renamed, with the load gates on a port of their own.

    The resistor midpoint becomes a port as well, so that the deck can close
    the loop through its injection sources. Nothing else is changed.
    """
    lines = logical_lines(netlist)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", CELL]]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} subcircuits named {CELL}")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise BenchError(f"{CELL} has no .ends")

    ports = lines[start].split()[2:]
    body = lines[start + 1:end]
    nets = {word.lower() for line in body for word in line.split()[1:] if "=" not in word}
    if GATES in nets or GATES in (port.lower() for port in ports):
        raise BenchError(f"{CELL} already has a net named {GATES}")

    gates = set()
    opened = []
    for line in body:
        words = line.split()
        if words and words[0].lower() in LOADS:
            gates.add(words[2].lower())
            words[2] = GATES
            line = " ".join(words)
        opened.append(line)
    loads = [line for line in body if line.split()[:1] and line.split()[0].lower() in LOADS]
    if len(loads) != len(LOADS) or len(gates) != 1:
        raise BenchError(f"{CELL} no longer has loads {' and '.join(LOADS)} on one gate net")
    midpoint = gates.pop()

    # the gate net must still be the midpoint of the rhigh resistors across the drains
    resistors = [line for line in body if "rhigh" in line.lower().split()
                 and midpoint in (word.lower() for word in line.split()[1:3])]
    if len(resistors) < 2:
        raise BenchError(f"the load gates of {CELL} are not the midpoint of its rhigh resistors")
    if midpoint in (port.lower() for port in ports):
        raise BenchError(f"the midpoint {midpoint} is already a port of {CELL}")

    head = " ".join([".subckt", OPENED] + ports + [midpoint, GATES])
    return "\n".join([head] + opened + [f".ends {OPENED}"]) + "\n"


def rational_fit(frequency, response, order):
    """Sanathanan-Koerner fit with order poles and order - 1 zeros; returns poles, zeros, worst error."""
    s = 1j * frequency
    weight = numpy.ones_like(s)
    numerator_powers = numpy.vstack([s**k for k in range(order)]).T
    denominator_powers = numpy.vstack([s**k for k in range(1, order + 1)]).T
    for _ in range(40):
        matrix = numpy.hstack([numerator_powers, -response[:, None] * denominator_powers]) / weight[:, None]
        target = response / weight
        solution = numpy.linalg.lstsq(numpy.vstack([matrix.real, matrix.imag]),
                                      numpy.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:order]
        denominator = numpy.concatenate([[1.0], solution[order:]])
        weight = numpy.abs(numpy.polyval(denominator[::-1], s))
    model = numpy.polyval(numerator[::-1], s) / numpy.polyval(denominator[::-1], s)
    error = numpy.max(numpy.abs(model / response - 1))
    return numpy.roots(denominator[::-1]), numpy.roots(numerator[::-1]), error


def closed_loop_poles(path, unity_hz):
    """Frequency and Q of the closed loop's lowest complex pole pair, with the fit's worst error."""
    data = read_wrdata(path, ["closed_real", "closed_imag"])
    frequency = data["frequency"] / unity_hz
    response = data["closed_real"] + 1j * data["closed_imag"]
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    for order in FIT_ORDERS:
        poles, zeros, error = rational_fit(frequency[inside], response[inside] / response[0], order)
        if error < FIT_TOLERANCE:
            break
    else:
        raise MeasurementError(f"no fit of order {FIT_ORDERS[-1]} or less within {FIT_TOLERANCE:g}")
    # a pole that a zero cancels is the fit's own
    pairs = [pole for pole in poles if pole.imag > 0 and pole.real < 0
             and not any(abs(pole - zero) < 0.05 * abs(pole) for zero in zeros)]
    if not pairs:
        raise MeasurementError("the closed loop has no complex pole pair")
    pole = min(pairs, key=abs)
    return abs(pole) * unity_hz, abs(pole) / (-2 * pole.real), error


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    environment = signoff_environment(folder)

    try:
        (folder / "cells.spice").write_text(netlist)
        (folder / f"{OPENED}.spice").write_text(opened_cell(netlist))
        title, rest = DECK.read_text().split("\n", 1)
        deck = folder / DECK.name
        deck.write_text(f"{title}\n{header}\n.include cells.spice\n{rest}")
        log = run(deck, environment)
    except (BenchError, SimulationError) as error:
        print(f"comparator_loop: {error}", file=sys.stderr)
        return 1

    found = figures(log)
    missing = [name for name in FIGURES if name not in found]
    for name in FIGURES + OPTIONAL:
        if name in found:
            print(f"{name} = {float(found[name]):.6g}")
    if missing:
        print(f"comparator_loop: no value printed for {', '.join(missing)}", file=sys.stderr)
        return 1

    # The closed loop's poles check the margin without the break. They are not a
    # row, so a fit that fails is reported and leaves the margin standing.
    try:
        pole_hz, quality, error = closed_loop_poles(folder / "closed_loop.dat",
                                                    float(found["unity_gain_mhz"]) * 1e6)
    except MeasurementError as error:
        print(f"comparator_loop: closed-loop pole fit: {error}", file=sys.stderr)
        return 0
    cosine = (math.sqrt(1 + 4 * quality**4) - 1) / (2 * quality**2)
    print(f"closed_loop_pole_mhz = {pole_hz * 1e-6:.6g}")
    print(f"closed_loop_q = {quality:.6g}")
    print(f"margin_from_poles_deg = {math.degrees(math.acos(cosine)):.6g}")
    print(f"pole_fit_error = {error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
