"""Figures of the whole-mixer transient, printed as 'name = value' lines."""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy

from .spectrum import MeasurementError, average, crossing, decibels, read_wrdata, tone

CARRIER_HZ = 1.1e6
LO_HZ = 1.0e6
IF_HZ = 0.1e6
CARRIER_PEAK_V = 0.02
COLUMNS = ("ifp", "ifn", "en", "done", "pd", "supply")
INSTANTS = ("done_seen", "t_done", "t_trimmed", "t_pd", "t_wake", "t_carrier", "t_window", "t_stop")

# windows
SPECTRUM_S = 10 / LO_HZ
OFFSET_S = 3 / LO_HZ
UNTRIMMED_FROM_EN_S = 3.5e-6
UNTRIMMED_EARLY_FROM_EN_S = 0.5e-6
POWERDOWN_S = 2e-6
BOXCAR_S = 1 / LO_HZ
GRID_S = 5e-9

# wake-up bands and edge agreement
WAKE_DIFFERENTIAL_V = 0.3e-3
WAKE_COMMON_MODE_V = 5e-3
AGREEMENT_S = 10e-9
# ngspice's echo prints the instants to six digits
PRINTED_S = 1e-9
EDGE_MARGIN_S = 1e-9

TIMELINE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_timeline(path):
    """The instants that the deck's control script placed, from its name = value lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = TIMELINE_LINE.match(line)
        if match is None:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line: '{line.strip()[:60]}'")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is not a number ('{word}')") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        if name in found:
            raise MeasurementError(f"{path}:{number}: {name} is given twice")
        found[name] = value
    missing = [name for name in INSTANTS if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if found["done_seen"] not in (0.0, 1.0):
        raise MeasurementError(f"{path}: done_seen is {found['done_seen']:g}, not 1 or 0")
    return found


def edges(time, value, level):
    """Every crossing of the level, interpolated, as rising and falling instants."""
    above = value >= level
    changes = numpy.nonzero(above[:-1] != above[1:])[0]
    rising, falling = [], []
    for index in changes:
        after = index + 1
        at = time[index] + (level - value[index]) * (time[after] - time[index]) / (value[after] - value[index])
        (rising if above[after] else falling).append(float(at))
    return rising, falling


def integral(time, value, at):
    """Running integral of the piecewise-linear waveform, at any instants inside the run."""
    steps = numpy.diff(time)
    running = numpy.concatenate(([0.0], numpy.cumsum(steps * (value[1:] + value[:-1]) / 2)))
    index = numpy.clip(numpy.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    offset = at - time[index]
    span = time[index + 1] - time[index]
    slope = numpy.divide(value[index + 1] - value[index], span, out=numpy.zeros_like(offset), where=span > 0)
    return running[index] + value[index] * offset + slope * offset ** 2 / 2


def boxcar(time, value, centres, width=BOXCAR_S):
    """Averages over a window of the given width centred on each instant."""
    if centres[0] - width / 2 < time[0] or centres[-1] + width / 2 > time[-1]:
        raise MeasurementError("a wake-up average reaches outside the run")
    return (integral(time, value, centres + width / 2) - integral(time, value, centres - width / 2)) / width


def settled_from(centres, error, band):
    """The first centre after which every average stays within the band, or None if the last one is outside."""
    outside = numpy.nonzero(numpy.abs(error) > band)[0]
    if not len(outside):
        return centres[0]
    if outside[-1] == len(centres) - 1:
        return None
    return centres[outside[-1] + 1]


def wake(time, differential, common, fall, t_carrier, trimmed, common_trimmed):
    """Settling of the one-period averages after pd falls, up to the last one that ends at the carrier."""
    last = t_carrier - BOXCAR_S / 2
    if not last > fall:
        raise MeasurementError(f"the carrier starts {(t_carrier - fall) * 1e6:.3f} us after pd falls, "
                               f"less than half an LO period")
    centres = numpy.linspace(fall, last, math.ceil((last - fall) / GRID_S) + 1)
    averages = {"differential": boxcar(time, differential, centres), "common": boxcar(time, common, centres)}
    settled = {
        "differential": settled_from(centres, averages["differential"] - trimmed, WAKE_DIFFERENTIAL_V),
        "common": settled_from(centres, averages["common"] - common_trimmed, WAKE_COMMON_MODE_V),
    }
    span = t_carrier - fall
    times = {name: span if at is None else at - fall for name, at in settled.items()}
    times["both"] = max(times.values())
    return {"centres": centres, "averages": averages, "times": times, "span": span, "fall": fall,
            "references": {"differential": trimmed, "common": common_trimmed},
            "unsettled": [name for name, at in settled.items() if at is None]}


def agree(what, measured, placed):
    if abs(measured - placed) > AGREEMENT_S:
        raise MeasurementError(f"{what} crosses vdd/2 at {measured * 1e6:.4f} us in the data, "
                               f"but the timeline places it at {placed * 1e6:.4f} us")


def not_after(what, end, limit, limit_name):
    if end > limit + PRINTED_S:
        raise MeasurementError(f"{what} ends at {end * 1e6:.4f} us, after {limit_name} ({limit * 1e6:.4f} us)")


def figures(data, instants, vdd):
    time = data["time"]
    half = vdd / 2
    differential = data["ifp"] - data["ifn"]
    common = (data["ifp"] + data["ifn"]) / 2

    # calibration
    if not instants["done_seen"]:
        raise MeasurementError(f"done did not rise within 50 us of en (done_seen = 0); the run stopped at "
                               f"{instants['t_done'] * 1e6:.3f} us")
    enabled = crossing(time, data["en"], half)
    try:
        done = crossing(time, data["done"], half, after=enabled)
    except MeasurementError:
        raise MeasurementError("done never rises through vdd/2 after en in the data, "
                               "although the timeline has done_seen = 1") from None
    agree("done", done, instants["t_done"])

    # untrimmed, inside the first wait
    untrimmed_start = enabled + UNTRIMMED_FROM_EN_S
    not_after("the untrimmed window", untrimmed_start + OFFSET_S, done, "done's rise")
    untrimmed = average(time, differential, untrimmed_start, untrimmed_start + OFFSET_S)
    early_start = enabled + UNTRIMMED_EARLY_FROM_EN_S
    early = average(time, differential, early_start, early_start + OFFSET_S)

    # trimmed, before power-down
    t_trimmed = instants["t_trimmed"]
    if t_trimmed < instants["t_done"] - PRINTED_S:
        raise MeasurementError("the trimmed window opens before done")
    not_after("the trimmed window", t_trimmed + OFFSET_S, instants["t_pd"], "pd's rise")
    trimmed = average(time, differential, t_trimmed, t_trimmed + OFFSET_S)
    common_trimmed = average(time, common, t_trimmed, t_trimmed + OFFSET_S)

    # power-down
    rising, falling = edges(time, data["pd"], half)
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise MeasurementError(f"pd must rise once and then fall once in the data, not rise {len(rising)} "
                               f"and fall {len(falling)} times")
    agree("pd's rise", rising[0], instants["t_pd"])
    agree("pd's fall", falling[0], instants["t_wake"])
    # The average ends on a point 1 ns or more before pd starts to fall. ngspice cuts its steps to tens of ps
    # on the edge, and the points there already carry the current of the wake-up.
    before_fall = time[time <= instants["t_wake"] - EDGE_MARGIN_S]
    if not len(before_fall):
        raise MeasurementError("the run ends before pd falls")
    powerdown_end = before_fall[-1]
    powerdown_start = powerdown_end - POWERDOWN_S
    if powerdown_start < instants["t_pd"]:
        raise MeasurementError("the power-down window starts before pd rises")
    inside = (time >= powerdown_start) & (time <= powerdown_end)
    if numpy.interp(powerdown_start, time, data["pd"]) <= half or numpy.any(data["pd"][inside] <= half):
        raise MeasurementError("pd is not above vdd/2 over the whole power-down window")
    powerdown = average(time, data["supply"], powerdown_start, powerdown_end)

    # wake-up
    woken = wake(time, differential, common, falling[0], instants["t_carrier"], trimmed, common_trimmed)

    # spectrum
    start = instants["t_window"]
    if start < instants["t_carrier"] - PRINTED_S:
        raise MeasurementError("the spectrum window opens before the carrier starts")
    not_after("the spectrum window", start + SPECTRUM_S, instants["t_stop"], "t_stop")
    signal = abs(tone(time, differential, start, start + SPECTRUM_S, IF_HZ))
    leakage = abs(tone(time, differential, start, start + SPECTRUM_S, LO_HZ))

    results = {
        "conv_gain_db": decibels(signal / CARRIER_PEAK_V),
        "lo_rejection_db": decibels(signal / leakage) if leakage > 0 else float("inf"),
        "cal_time_us": (done - enabled) * 1e6,
        "supply_ua": abs(average(time, data["supply"], start, start + SPECTRUM_S)) * 1e6,
        "untrimmed_mv": abs(untrimmed) * 1e3,
        "untrimmed_early_mv": abs(early) * 1e3,
        "untrimmed_drift_mv": abs(untrimmed - early) * 1e3,
        "trimmed_mv": abs(trimmed) * 1e3,
        "powerdown_ua": abs(powerdown) * 1e6,
        "wake_time_us": woken["times"]["both"] * 1e6,
        "wake_diff_us": woken["times"]["differential"] * 1e6,
        "wake_cm_us": woken["times"]["common"] * 1e6,
    }
    return results, woken


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser(description="figures of the mixer bench")
    parser.add_argument("--data", default=os.path.join(folder, "mixer.dat"))
    parser.add_argument("--timeline", default=os.path.join(folder, "timeline.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.vdd > 0:
            raise MeasurementError("the supply voltage is not known (SIGNOFF_VDD or --vdd)")
        instants = read_timeline(arguments.timeline)
        results, woken = figures(read_wrdata(arguments.data, COLUMNS), instants, arguments.vdd)
    except MeasurementError as error:
        print(f"mixer_post: error: {error}", file=sys.stderr)
        return 1
    for name in woken["unsettled"]:
        print(f"mixer_post: the {'differential output' if name == 'differential' else 'common mode'} never "
              f"settles between pd's fall and the carrier, so the whole span is printed", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
