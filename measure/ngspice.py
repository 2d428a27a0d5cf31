"""ngspice batch runs for the command benches."""

import re
import subprocess

# a measure that a deck expects to fail is not an analysis failure
FAILURE = re.compile(r"^error(?!: measure)|timestep too small|singular matrix|no convergence", re.I | re.M)


class SimulationError(Exception):
    """ngspice exited with an error or reported a failed analysis."""


def run(deck, environment, failure=FAILURE):
    """Run one deck in its own folder, keep its log beside it and return the log."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    log_file = deck.with_suffix(".log")
    log_file.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log_file.name}")
    if failure.search(log):
        raise SimulationError(f"{deck.name}: ngspice reported a failure, see {log_file.name}")
    return log
