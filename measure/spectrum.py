"""Waveform measurements on ngspice transient output: window averages and tones at exact bins."""

import math
import pathlib

import numpy


class MeasurementError(Exception):
    """The input cannot give the figure that was asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header:
        raise MeasurementError(f"{path}: empty file")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (found {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")

    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    if numpy.any(numpy.diff(columns[header[0]]) < 0):
        raise MeasurementError(f"{path}: the scale {header[0]} runs backwards")
    return {name: columns[name] for name in [header[0], *names]}


def _window(time, value, start, stop):
    """Samples inside [start, stop], with the end points interpolated in."""
    if not stop > start:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, value)], value[inside], [numpy.interp(stop, time, value)]))
    return points, values


def average(time, value, start, stop):
    """Time average over the window, trapezoidal on the simulator's own steps."""
    points, values = _window(time, value, start, stop)
    return float(numpy.trapezoid(values, points) / (stop - start))


def tone(time, value, start, stop, frequency):
    """Complex peak amplitude at an exact bin of a window that holds whole periods of the tone."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1) or round(periods) < 1:
        raise MeasurementError(f"the window {start:g} to {stop:g} s holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    points, values = _window(time, value, start, stop)
    phase = numpy.exp(-2j * math.pi * frequency * points)
    return complex(2 * numpy.trapezoid(values * phase, points) / (stop - start))


def crossing(time, value, level, after=0.0):
    """First time after a given instant at which the value rises through the level."""
    later = time >= after
    time, value = time[later], value[later]
    above = value >= level
    rises = numpy.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) == 0:
        raise MeasurementError(f"the signal never rises through {level:g} after {after:g} s")
    index = rises[0]
    return float(numpy.interp(level, value[index:index + 2], time[index:index + 2]))


def decibels(ratio):
    if ratio <= 0:
        raise MeasurementError("a ratio of zero or less has no decibel value")
    return 20 * math.log10(ratio)


def worse(values, higher_is_worse=True):
    """The worse of several figures, by magnitude or by value."""
    if not values:
        raise MeasurementError("no figure to choose from")
    return max(values) if higher_is_worse else min(values)
