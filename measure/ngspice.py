"""ngspice batch runs for every bench and script that starts ngspice itself."""

import os
import pathlib
import re
import subprocess

# a measure that a deck expects to fail is not an analysis failure
FAILURE = re.compile(r"^error(?!: measure)|timestep too small|singular matrix|no convergence", re.I | re.M)

# a run longer than this has stalled; signoff allows a deck 30 minutes
TIMEOUT_S = 1800


class SimulationError(Exception):
    """ngspice failed, reported a failed analysis, ran out of time or left an output unwritten."""


def environment(folder=None, userinit=None):
    """The environment of a run: the kit's name, and the folder that holds its .spiceinit."""
    settings = dict(os.environ, PDK="ihp-sg13g2")
    if userinit is not None:
        settings["SPICE_USERINIT_DIR"] = str(userinit)
    elif folder is not None:
        settings["SPICE_USERINIT_DIR"] = str(folder)
    return settings


def signoff_environment(folder):
    """The environment of a deck written into a signoff run folder, whose .spiceinit lies in the run's spice folder."""
    return environment(userinit=pathlib.Path(folder).parents[2] / "spice")


def run(deck, settings=None, failure=FAILURE, outputs=(), timeout=TIMEOUT_S):
    """Run one deck in its own folder, keep its log beside it and return the log.

    outputs are files, relative to the deck's folder, that the run must leave.
    """
    deck = pathlib.Path(deck)
    log_file = deck.with_suffix(".log")
    for name in outputs:
        (deck.parent / name).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=settings,
                                capture_output=True, text=True, check=False, timeout=timeout)
    except subprocess.TimeoutExpired as stopped:
        text = (stopped.stdout or b"").decode(errors="replace") + (stopped.stderr or b"").decode(errors="replace")
        log_file.write_text(text + f"\nstopped after {timeout} s\n")
        raise SimulationError(f"{deck.name}: no end after {timeout} s, see {log_file.name}") from None
    log = result.stdout + result.stderr
    log_file.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {result.returncode}, see {log_file.name}")
    if failure.search(log):
        raise SimulationError(f"{deck.name}: ngspice reported a failure, see {log_file.name}")
    missing = [name for name in outputs if not (deck.parent / name).is_file()]
    if missing:
        raise SimulationError(f"{deck.name}: no {', '.join(missing)} written, see {log_file.name}")
    return log


def with_parameters(text, values):
    """A deck's text with the values of its .param lines replaced; every name must be set there once."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w.])({re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|[^\s{{}}]+)", re.I)
        found = [index for index, line in enumerate(lines)
                 if re.match(r"\s*\.param\b", line, re.I) and pattern.search(line)]
        if len(found) != 1:
            raise SimulationError(f"the deck sets .param {name} {len(found)} times, not once")
        number = f"{value:d}" if isinstance(value, int) else f"{value:.10g}"
        lines[found[0]] = pattern.sub(lambda match: match.group(1) + number, lines[found[0]], count=1)
    return "\n".join(lines) + "\n"


def deck_copy(source, folder, values, name=None):
    """The deck from benches/ written into a run folder with its parameters set, so that it reruns by hand there."""
    source = pathlib.Path(source)
    deck = pathlib.Path(folder) / (name or source.name)
    deck.write_text(with_parameters(source.read_text(), values))
    return deck


def figures(log):
    """Every figure a run printed as "name = number", as text."""
    return dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE))


def printed(log, names):
    """The figures a run printed as "name = number"; a missing one is an error."""
    found = figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return {name: float(found[name]) for name in names}
