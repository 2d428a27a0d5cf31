"""Mismatch on one group of devices at a time, for the command benches that find a figure's dominant group.

A group is a pair (cell pattern, instance pattern). with_group_switches gives
every kit device of a grouped cell the switch mm_ok={mm_GROUP}, and the
decks set .param mm_GROUP to 1 or 0 with switch_parameters.
"""

import os
import pathlib
import re

from . import ngspice

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "cap_cmim")


def in_cell(cell, **patterns):
    """Groups that all lie in one cell, each an instance pattern; the first that matches claims a device."""
    return {group: (cell, pattern) for group, pattern in patterns.items()}


def subcircuits(netlist):
    """Yield (cell name, line index) for every line of the netlist."""
    cell = None
    for index, line in enumerate(netlist):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        yield cell, index


def with_group_switches(netlist, groups, bench):
    """Add a mismatch switch to every kit device of each group.

    A device with mm_ok=0 draws no random numbers, so the devices after it
    would take other draws. Each device is therefore followed by a shorted
    copy whose switch is the complement, which keeps every draw in place.
    A device of a grouped cell that no group of that cell claims stops the
    bench, named by bench.
    """
    lines = []
    for cell, index in subcircuits(netlist):
        line = netlist[index]
        lines.append(line)
        words = line.split()
        if cell is None or not words or not words[0].lower().startswith("x"):
            continue
        models = [position for position, word in enumerate(words) if word.lower() in KIT_DEVICES]
        if not models:
            continue
        owners = [group for group, (cells, _) in groups.items() if re.fullmatch(cells, cell)]
        if not owners:
            continue
        for group in owners:
            if re.fullmatch(groups[group][1], words[0].lower()):
                break
        else:
            raise SystemExit(f"{bench}: {words[0]} of {cell} belongs to no group")
        model = models[0]
        parameters = " ".join(words[model + 1:])
        lines[-1] = f"{' '.join(words[:model + 1])} {parameters} mm_ok={{mm_{group}}}"
        shorted = " ".join(["vss"] * (model - 1))
        lines.append(f"{words[0]}_draw {shorted} {words[model]} {parameters} mm_ok={{1 - mm_{group}}}")
    return lines


def switch_parameters(groups, enabled):
    """The .param lines that turn on the groups in enabled and turn off the others."""
    return "\n".join(f".param mm_{group} = {int(group in enabled)}" for group in groups)


def variants(groups):
    """Every group on, then each group alone."""
    runs = {"all": set(groups)}
    runs.update({group: {group} for group in groups})
    return runs


def figures(log, names, bench):
    """The named figures that a run printed as "name = number"."""
    try:
        return ngspice.printed(log, names)
    except ngspice.SimulationError as error:
        raise SystemExit(f"{bench}: {error}") from None


def bench_run(groups, bench):
    """What a command bench that signoff runs needs for its decks.

    Returns the run folder, the header, the netlist with the group switches,
    and the environment in which ngspice finds the kit.
    """
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines()
    switched = "\n".join(with_group_switches(netlist, groups, bench))
    return folder, header, switched, environment(folder)


def environment(folder):
    """The environment in which a deck written into a run folder finds the kit and its .spiceinit."""
    return ngspice.signoff_environment(folder)


def simulate(deck, settings):
    """ngspice on one deck in its own folder: its log, with an error line if ngspice failed."""
    try:
        return ngspice.run(deck, settings)
    except ngspice.SimulationError as error:
        log = deck.with_suffix(".log")
        return (log.read_text() if log.is_file() else "") + f"\nerror: {error}\n"


def failed(log):
    """Whether a run's log shows an ngspice error or a stopped transient."""
    return re.search(r"^error|timestep too small", log, re.I | re.M) is not None
