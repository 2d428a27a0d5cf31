"""Where a mixer run's time goes: ngspice's own counts by phase and by event.

counts.sp, written beside the run's run.sp, keeps the deck's control script and its placement from done,
and stops every STOP_US to print the counts (rusage). It reruns by hand in the run folder with
SPICE_USERINIT_DIR=../../../spice ngspice -b counts.sp.

    python -m measure.time_split build/mixer-counts/ss/spec/mixer/ss
"""

import argparse
import json
import pathlib
import re
import sys
import time

import numpy

from measure import ngspice
from measure.mixer_post import read_timeline
from measure.spectrum import MeasurementError

STOP_US = 0.25
EDGE_WINDOW = 12e-9
CLOCK_PERIOD = 187.5e-9
# the plan's wait, from en, with the LO running at en
WAIT_CLOCKS = 32
SAVED = {
    "en": "v(en)", "done": "v(done)", "clk": "v(clk)", "lo": "v(lo)",
    "strobe": "v(xdut.strobe)", "decision": "v(xdut.decision)",
}
COUNTS = {
    "accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
    "iterations": "Transient iterations", "seconds": "Transient analysis time",
    "load_seconds": "Transient load time",
}
# the counted copy writes its own timeline, so that the plain run's files stay as they were
TIMELINE = "counts_timeline.txt"
STOP_CONDITION = re.compile(r"^stop\s+when\s+(\S+)\s*(>=|<=|>|<|=)\s*(\S+)$")
LAST = "[length(time) - 1]"


def condition(line):
    """The deck's stop condition, tested on the last point of the run so far."""
    match = STOP_CONDITION.match(line)
    if match is None:
        raise ngspice.SimulationError(f"cannot count around the stop '{line}'")
    left, relation, right = match.groups()
    right = right[2:] if right.startswith("$&") else right
    return f"if {left}{LAST} {relation} {right}"


def counted_run(command, stops, stop_us):
    """The deck's run or resume as timed stops with the counts at each, up to one of the deck's own stops."""
    lines = ["let counts_time = " + ("0" if command == "run" else f"time{LAST}"),
             "let counts_halt = 0"]
    advance = ["while counts_at <= counts_time", f"let counts_at = counts_at + {stop_us:g}u", "end",
               "stop when time > $&counts_at"]
    lines += advance + [command]
    lines += ["while counts_halt < 0.5",
              "let counts_last = counts_time", f"let counts_time = time{LAST}",
              "echo COUNTS_AT $&counts_time", "rusage all"]
    for line in stops:
        lines += [condition(line), "let counts_halt = 1", "end"]
    lines += ["if counts_time <= counts_last", "let counts_halt = 1", "end",
              "if counts_halt < 0.5", "delete all", *stops, *advance, "resume", "end",
              "end", "delete all", *stops]
    return lines


def counted_deck(run_sp, stop_us=STOP_US):
    """The run's deck with its control script kept and every run or resume split into counted stops."""
    text = pathlib.Path(run_sp).read_text()
    blocks = re.findall(r"^\.control\b.*?^\.endc\b", text, flags=re.S | re.M)
    if len(blocks) != 1:
        raise ngspice.SimulationError(f"{run_sp}: no single .control block")
    vectors = " ".join(SAVED.values())
    lines, stops, runs = ["let counts_at = 0"], [], 0
    for line in blocks[0].splitlines()[1:-1]:
        command = line.strip()
        word = command.split()[0].lower() if command else ""
        if word == "save":
            saved = command.split()[1:]
            lines.append("save " + " ".join(saved + [vector for vector in SAVED.values() if vector not in saved]))
        elif word == "stop":
            condition(command)
            stops.append(command)
            lines.append(command)
        elif command.lower() == "delete all":
            stops = []
            lines.append(command)
        elif command.lower() in ("run", "resume"):
            runs += 1
            lines += counted_run(command.lower(), stops, stop_us)
        elif word == "wrdata" or command.startswith("set wr_"):
            continue
        else:
            lines.append(line.replace("timeline.txt", TIMELINE))
    if not runs:
        raise ngspice.SimulationError(f"{run_sp}: the control block holds no run")
    lines += ["echo COUNTS_AT end", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata edges.dat {vectors}"]
    block = "\n".join([".control", *lines, ".endc"])
    return text.replace(blocks[0], block)


def read_counts(log):
    """Cumulative counts at every stop, as (time in s, {name: value})."""
    rows = []
    for block in re.split(r"^COUNTS_AT ", log, flags=re.M)[1:]:
        at = block.split()[0]
        values = {}
        for name, label in COUNTS.items():
            match = re.search(rf"^{label}\s*=\s*(\S+)", block, re.M)
            if match is None:
                raise ngspice.SimulationError(f"no '{label}' in the counts at {at}")
            values[name] = float(match.group(1))
        try:
            rows.append((numpy.inf if at == "end" else float(at), values))
        except ValueError:
            raise ngspice.SimulationError(f"the counts stop at an unreadable time '{at}'") from None
    if not rows or rows[-1][0] != numpy.inf:
        raise ngspice.SimulationError("the run's counts end before the run")
    return rows


def read_edges(path):
    names = pathlib.Path(path).read_text().split("\n", 1)[0].split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    return data[:, 0], {key: data[:, names.index(vector)] for key, vector in SAVED.items()}


def crossings(time, wave, level):
    high = wave > level
    index = numpy.nonzero(high[1:] != high[:-1])[0] + 1
    return time[index], high[index]


def phases(time, waves, vdd, instants):
    """The run's phases: before en, wait and each bit from its own waveforms, then the deck's timeline from done."""
    en, _ = crossings(time, waves["en"], vdd / 2)
    done, done_high = crossings(time, waves["done"], vdd / 2)
    strobes, strobe_high = crossings(time, waves["strobe"], vdd / 2)
    clocks, clock_high = crossings(time, waves["clk"], vdd / 2)
    if not len(en):
        raise ngspice.SimulationError("en never rose")
    if instants["done_seen"] and not done_high.any():
        raise ngspice.SimulationError("the timeline has done_seen = 1, but done never rose in the run")
    t_en = en[0]
    t_done = done[done_high][0] if instants["done_seen"] else time[-1]
    rises = strobes[strobe_high]
    # a burst of strobes is one bit's votes; a gap of more than two clocks ends it
    bursts = []
    for rise in rises[(rises > t_en) & (rises < t_done)]:
        if bursts and rise - bursts[-1][-1] < 2 * CLOCK_PERIOD + 1e-9:
            bursts[-1].append(rise)
        else:
            bursts.append([rise])
    marks = [("before en", 0.0, t_en)]
    start = t_en
    falls = clocks[~clock_high]
    for index, burst in enumerate(bursts):
        # the bit's window ends at the falling clock edge after its last strobe
        end = falls[falls > burst[-1]][0] if (falls > burst[-1]).any() else t_done
        if index == 0:
            first = t_en + WAIT_CLOCKS * CLOCK_PERIOD
            marks.append(("wait", start, first))
            start = first
        marks.append((f"bit {5 - index}", start, end))
        start = end

    # after done, the deck's own instants
    if not instants["done_seen"]:
        marks.append(("without done", start, time[-1]))
    else:
        if not start <= instants["t_pd"] < instants["t_wake"] < instants["t_carrier"] < time[-1]:
            raise ngspice.SimulationError("the timeline's pd, wake-up and carrier do not follow the bits in order")
        marks += [("after done", start, instants["t_pd"]), ("power-down", instants["t_pd"], instants["t_wake"]),
                  ("wake-up", instants["t_wake"], instants["t_carrier"]), ("carrier", instants["t_carrier"], time[-1])]
    return marks, {"en_s": t_en, "done_s": t_done, "done_seen": bool(instants["done_seen"]),
                   "strobes": int(sum(len(b) for b in bursts))}


def split_by_phase(rows, marks):
    """Counts between stops, summed over the phases that hold each stop's interval (by its end)."""
    table = {name: dict.fromkeys(COUNTS, 0.0) for name, _, _ in marks}
    previous_at, previous = 0.0, dict.fromkeys(COUNTS, 0.0)
    for at, values in rows:
        middle = (previous_at + min(at, marks[-1][2])) / 2
        for name, start, end in marks:
            if start <= middle < end or (name == marks[-1][0] and middle >= end):
                for key in COUNTS:
                    table[name][key] += values[key] - previous[key]
                break
        previous_at, previous = at, values
    return table


def split_by_event(time, waves, marks, vdd):
    """Accepted points after each kind of edge, within EDGE_WINDOW, per phase, and the edges' counts."""
    events = []
    for key, label in (("clk", "clock"), ("lo", "lo"), ("strobe", "strobe"), ("decision", "decision")):
        at, high = crossings(time, waves[key], vdd / 2)
        events += [(moment, f"{label} {'rise' if rising else 'fall'}") for moment, rising in zip(at, high)]
    events.sort()
    moments = numpy.array([moment for moment, _ in events])
    kinds = [kind for _, kind in events]
    table = {}
    for name, start, end in marks:
        inside = time[(time > start) & (time <= end)]
        last = numpy.searchsorted(moments, inside, side="right") - 1
        points, edges = {}, {}
        for moment, index in zip(inside, last):
            kind = kinds[index] if index >= 0 and moment - moments[index] <= EDGE_WINDOW else "between edges"
            points[kind] = points.get(kind, 0) + 1
        for moment, kind in events:
            if start < moment <= end:
                edges[kind] = edges.get(kind, 0) + 1
        table[name] = {"points": points, "edges": edges}
    return table


def report(folder, marks, info, by_phase, by_event, wall):
    done = f"done {info['done_s'] * 1e6:.3f} us" if info["done_seen"] else "done never rose"
    lines = [f"run: {folder}", f"wall time {wall:.1f} s of one thread; en {info['en_s'] * 1e6:.3f} us, "
             f"{done}, {info['strobes']} strobes"]
    lines.append(f"{'phase':12s} {'from us':>8s} {'to us':>8s} {'accepted':>9s} {'per us':>7s} {'rejected':>9s} "
                 f"{'iterations':>11s} {'seconds':>8s}")
    total = dict.fromkeys(COUNTS, 0.0)
    for name, start, end in marks:
        row = by_phase[name]
        for key in COUNTS:
            total[key] += row[key]
        span = max(end - start, 1e-12) * 1e6
        lines.append(f"{name:12s} {start * 1e6:8.2f} {end * 1e6:8.2f} {row['accepted']:9.0f} "
                     f"{row['accepted'] / span:7.0f} {row['rejected']:9.0f} {row['iterations']:11.0f} "
                     f"{row['seconds']:8.1f}")
    lines.append(f"{'whole run':12s} {'':8s} {'':8s} {total['accepted']:9.0f} {'':7s} {total['rejected']:9.0f} "
                 f"{total['iterations']:11.0f} {total['seconds']:8.1f} (load {total['load_seconds']:.1f} s)")
    lines.append(f"accepted points within {EDGE_WINDOW * 1e9:g} ns after an edge, per edge:")
    for name, _, _ in marks:
        points, edges = by_event[name]["points"], by_event[name]["edges"]
        parts = []
        for kind in sorted(points):
            if kind in edges:
                parts.append(f"{kind} {points[kind] / edges[kind]:.0f} ({edges[kind]})")
            else:
                parts.append(f"{kind} {points[kind]}")
        lines.append(f"  {name}: " + ", ".join(parts))
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="a mixer run folder that signoff wrote (run.sp, cells.spice)")
    parser.add_argument("--stop-us", type=float, default=STOP_US)
    parser.add_argument("--reuse", action="store_true", help="split the counts of the last run (counts.log, "
                        "edges.dat) again without running it")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.folder).resolve()
    text = (folder / "run.sp").read_text()
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", text, re.M).group(1))
    deck = folder / "counts.sp"
    started = time.monotonic()
    try:
        if arguments.reuse:
            log = deck.with_suffix(".log").read_text()
            wall = json.loads((folder / "counts.json").read_text())["wall_s"]
        else:
            deck.write_text(counted_deck(folder / "run.sp", arguments.stop_us))
            log = ngspice.run(deck, ngspice.signoff_environment(folder), outputs=("edges.dat", TIMELINE))
            wall = time.monotonic() - started
        rows = read_counts(log)
        moments, waves = read_edges(folder / "edges.dat")
        marks, info = phases(moments, waves, vdd, read_timeline(folder / TIMELINE))
    except (ngspice.SimulationError, MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"time_split: error: {error}", file=sys.stderr)
        return 1
    by_phase = split_by_phase(rows, marks)
    by_event = split_by_event(moments, waves, marks, vdd)
    text, total = report(folder, marks, info, by_phase, by_event, wall)
    print(text)
    (folder / "counts.txt").write_text(text + "\n")
    (folder / "counts.json").write_text(json.dumps({"wall_s": wall, "info": info, "total": total,
                                                    "phases": [[n, s, e] for n, s, e in marks],
                                                    "by_phase": by_phase, "by_event": by_event}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
