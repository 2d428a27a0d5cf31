"""Input-referred noise of the mixer: the worse of the two held LO states."""

import argparse
import os
import pathlib
import re
import sys

from .spectrum import MeasurementError, worse

STATES = ("input_noise_lo_high_nv", "input_noise_lo_low_nv")


def held_states(log):
    """The figure of each held LO state, as the noise deck printed it."""
    path = pathlib.Path(log)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    found = {}
    for name in STATES:
        lines = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(lines) != 1:
            raise MeasurementError(f"{path}: {len(lines)} lines '{name} = value' where one was expected")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise MeasurementError(f"{path}: '{name} = {lines[0]}' is not a number") from None
        if not 0 < found[name] < float("inf"):
            raise MeasurementError(f"{path}: {name} is {lines[0]}, not a positive noise density")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="worse of the two held-state noise estimates")
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    arguments = parser.parse_args(argv)
    try:
        states = held_states(arguments.log)
    except MeasurementError as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1
    print(f"input_noise_nv = {worse(list(states.values())):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
