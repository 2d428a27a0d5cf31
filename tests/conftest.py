import math
import pathlib

import numpy
import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def irregular_time(stop, seed=7):
    """Simulator-like time points: uneven steps, with short ones where edges would be."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(2e-9, 12e-9, size=int(stop / 6e-9) + 100)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < stop], stop)


def step(time, at, vdd=1.2, rise=2e-9):
    return vdd * numpy.clip((time - at) / rise, 0, 1)


def switched_tone(time, amplitude, frequency, start, tau=0.71e-6, phase=0.0):
    """A sine that starts at a given instant and grows through a single-pole response."""
    on = time >= start
    shifted = numpy.where(on, time - start, 0)
    envelope = numpy.where(on, 1 - numpy.exp(-shifted / tau), 0)
    return amplitude * envelope * numpy.sin(2 * math.pi * frequency * shifted + phase)


@pytest.fixture
def mixer_run(tmp_path):
    """Write a synthetic mixer run and return its path, with the known answers."""

    def write(gain_db=14.0, leak_db=-40.0, untrimmed=0.012, trimmed=0.002, done_at=46e-6, supply=-2.1e-5, swap=False):
        time = irregular_time(64.5e-6)
        signal = 0.02 * 10 ** (gain_db / 20)
        differential = numpy.where(time < 30e-6, untrimmed, trimmed)
        differential = differential + signal * numpy.cos(2 * math.pi * 0.1e6 * time + 0.4) * (time >= 50.5e-6)
        differential = differential + signal * 10 ** (leak_db / 20) * numpy.sin(2 * math.pi * 1e6 * time)
        if swap:
            differential = -differential
        columns = {
            "time": time,
            "ifp": 1.0 + differential / 2,
            "ifn": 1.0 - differential / 2,
            "en": step(time, 4e-6),
            "done": step(time, done_at),
            "supply": numpy.full_like(time, supply),
        }
        path = tmp_path / "mixer.dat"
        with open(path, "w") as stream:
            stream.write(" ".join(columns) + "\n")
            numpy.savetxt(stream, numpy.column_stack(list(columns.values())), fmt="%.12e")
        return path

    return write
