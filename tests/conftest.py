import itertools
import math
import pathlib

import numpy
import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def irregular_time(stop, seed=7, longest=12e-9):
    """Simulator-like time points: uneven steps, with short ones where edges would be."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(2e-9, longest, size=int(stop / (longest / 2)) + 100)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.append(time[time < stop], stop)


def step(time, at, vdd=1.2, rise=2e-9):
    return vdd * numpy.clip((time - at) / rise, 0, 1)


def settling(time, start, size, tau):
    after = time >= start
    return numpy.where(after, size * numpy.exp(-numpy.where(after, time - start, 0) / tau), 0.0)


def switched_tone(time, amplitude, frequency, start, tau=0.71e-6, phase=0.0):
    """A sine that starts at a given instant and grows through a single-pole response."""
    on = time >= start
    shifted = numpy.where(on, time - start, 0)
    envelope = numpy.where(on, 1 - numpy.exp(-shifted / tau), 0)
    return amplitude * envelope * numpy.sin(2 * math.pi * frequency * shifted + phase)


VDD = 1.2
EN_AT = 4e-6
DONE_LATEST = EN_AT + 50e-6

# the deck's timeline after done
TRIMMED_AFTER_DONE = 2e-6
PD_AFTER_DONE = 5e-6
PD_LENGTH = 5e-6
WAKE_LENGTH = 11e-6
WINDOW_DELAY = 4e-6
SPECTRUM = 10e-6


def write_columns(path, columns):
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        numpy.savetxt(stream, numpy.column_stack(list(columns.values())), fmt="%.12e")


def write_timeline(path, instants):
    path.write_text("".join(f"{name} = {value:.5E}\n" if name != "done_seen" else f"{name} = {value:g}\n"
                            for name, value in instants.items()))


class MixerRun:
    def __init__(self, folder, instants, fall):
        self.folder = folder
        self.data = folder / "mixer.dat"
        self.timeline = folder / "timeline.txt"
        self.instants = instants
        self.fall = fall


@pytest.fixture
def mixer_run(tmp_path):
    """Write a synthetic mixer run (mixer.dat and timeline.txt) placed from done as the deck places it."""
    names = itertools.count()

    def write(gain_db=14.0, leak_db=-40.0, untrimmed=0.012, drift=0.0, trimmed=0.002, done_after=31e-6,
              done_seen=1, supply=-2.1e-5, powerdown=-4e-8, wake_step=0.015, wake_tau=0.3e-6, wake_end=0.0,
              common_step=0.3, common_tau=0.4e-6, common_end=0.0, swap=False, pd_shift=(0.0, 0.0),
              extra_pd=None, pd_length=PD_LENGTH, timeline=None, end=None):
        folder = tmp_path / f"run{next(names)}"
        folder.mkdir()

        # the timeline, placed from the first point after done's crossing as the deck's stop leaves it
        coarse = irregular_time(DONE_LATEST + 1e-6, longest=5e-9)
        enabled = EN_AT + 1e-9
        done_at = EN_AT + done_after if done_after is not None else None
        t_done = coarse[coarse > done_at + 1e-9][0] if done_at is not None else DONE_LATEST
        instants = {"done_seen": done_seen, "t_done": t_done}
        instants["t_trimmed"] = t_done + TRIMMED_AFTER_DONE
        instants["t_pd"] = t_done + PD_AFTER_DONE
        instants["t_wake"] = instants["t_pd"] + pd_length
        instants["t_carrier"] = instants["t_wake"] + WAKE_LENGTH
        instants["t_window"] = instants["t_carrier"] + WINDOW_DELAY
        instants["t_stop"] = instants["t_window"] + SPECTRUM
        stop = instants["t_stop"] if done_seen else t_done
        time = irregular_time((end or stop) + 3e-9, longest=5e-9)
        fall = instants["t_wake"] + pd_shift[1] + 1e-9
        # the outputs and the supply answer pd's rise a little after its edge, and the supply its fall at once
        asleep = instants["t_pd"] + 20e-9
        waking = instants["t_wake"] + pd_shift[1]

        # differential output: untrimmed with an early drift, trimmed, power-down, wake-up, carrier
        signal = 0.02 * 10 ** (gain_db / 20)
        differential = numpy.where(time < enabled + 3.5e-6, untrimmed + drift, untrimmed)
        differential = numpy.where(time >= t_done, trimmed, differential)
        differential = numpy.where(time >= asleep, 0.0, differential)
        differential = numpy.where(time >= fall, trimmed + wake_end + settling(time, fall, wake_step, wake_tau),
                                   differential)
        differential = differential + signal * numpy.cos(2 * math.pi * 0.1e6 * time + 0.4) * \
            (time >= instants["t_carrier"])
        differential = differential + signal * 10 ** (leak_db / 20) * numpy.sin(2 * math.pi * 1e6 * time)
        if swap:
            differential = -differential

        # common mode: both outputs at vdd in power-down, with a ripple at twice the lo
        common = numpy.where((time >= asleep) & (time < fall), VDD, 0.9)
        common = numpy.where(time >= fall, 0.9 + common_end + settling(time, fall, common_step, common_tau), common)
        common = common + 0.002 * numpy.sin(2 * math.pi * 2e6 * time)

        pd = step(time, instants["t_pd"] + pd_shift[0]) - step(time, instants["t_wake"] + pd_shift[1])
        if extra_pd is not None:
            pd = pd + step(time, extra_pd) - step(time, extra_pd + 100e-9)
        columns = {
            "time": time,
            "ifp": common + differential / 2,
            "ifn": common - differential / 2,
            "en": step(time, EN_AT),
            "done": step(time, done_at) if done_at is not None else numpy.zeros_like(time),
            "pd": pd,
            "supply": numpy.where((time >= asleep) & (time <= waking), powerdown, supply),
        }
        write_columns(folder / "mixer.dat", columns)
        instants.update(timeline or {})
        write_timeline(folder / "timeline.txt", instants)
        return MixerRun(folder, instants, fall)

    return write
