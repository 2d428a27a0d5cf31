"""Figures of the whole-mixer transient, printed as 'name = value' lines."""

import argparse
import os
import pathlib
import re
import sys

from .spectrum import MeasurementError, average, crossing, decibels, read_wrdata, tone

CARRIER_HZ = 1.1e6
LO_HZ = 1.0e6
IF_HZ = 0.1e6
CARRIER_PEAK_V = 0.02
TIMING = ("t_en", "t_untrimmed", "t_trimmed", "t_carrier", "t_window", "t_stop")
COLUMNS = ("ifp", "ifn", "en", "done", "supply")


def timing(deck):
    """The bench's instants from its .param lines, so that deck and measurement share one definition."""
    text = pathlib.Path(deck).read_text()
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(t_\w+)\s*=\s*([0-9.eE+-]+)u\b", text):
        found[name.lower()] = float(value) * 1e-6
    missing = [name for name in TIMING if name not in found]
    if missing:
        raise MeasurementError(f"{deck}: no .param {', '.join(missing)} in microseconds")
    return found


def figures(data, instants, vdd):
    time = data["time"]
    differential = data["ifp"] - data["ifn"]
    three_periods = 3 / LO_HZ
    window_end = instants["t_window"] + 10 / LO_HZ
    if window_end > instants["t_stop"] + 1e-12:
        raise MeasurementError("the spectrum window ends after the run")

    # calibration must be over before the trimmed window
    enabled = crossing(time, data["en"], vdd / 2)
    done = crossing(time, data["done"], vdd / 2, after=enabled)
    if done > instants["t_trimmed"]:
        raise MeasurementError(f"done rose at {done * 1e6:.3f} us, after the trimmed window opened")

    signal = abs(tone(time, differential, instants["t_window"], window_end, IF_HZ))
    leakage = abs(tone(time, differential, instants["t_window"], window_end, LO_HZ))
    return {
        "conv_gain_db": decibels(signal / CARRIER_PEAK_V),
        "lo_rejection_db": decibels(signal / leakage) if leakage > 0 else float("inf"),
        "cal_time_us": (done - enabled) * 1e6,
        "supply_ua": abs(average(time, data["supply"], instants["t_window"], window_end)) * 1e6,
        "untrimmed_mv": abs(average(time, differential, instants["t_untrimmed"], instants["t_untrimmed"] + three_periods)) * 1e3,
        "trimmed_mv": abs(average(time, differential, instants["t_trimmed"], instants["t_trimmed"] + three_periods)) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the mixer bench")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mixer.dat"))
    parser.add_argument("--deck", default="benches/mixer.sp")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.vdd > 0:
            raise MeasurementError("the supply voltage is not known (SIGNOFF_VDD or --vdd)")
        results = figures(read_wrdata(arguments.data, COLUMNS), timing(arguments.deck), arguments.vdd)
    except MeasurementError as error:
        print(f"mixer_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
