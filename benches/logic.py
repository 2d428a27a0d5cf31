"""cal_sar in Icarus under d_cosim against the Verilog-A mixer fitted at tt from its own block runs, and its reset test."""

import argparse
import bisect
import concurrent.futures
import itertools
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as model_bench  # noqa: E402
from measure import model_fit, ngspice  # noqa: E402
from measure.spectrum import MeasurementError, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "logic.sp"

# The transistors' lo-rate ripple comes from one mismatch seed of the model
# bench's comparison deck (bias, core, load and lo buffer, carrier muted), the
# largest of seeds 1 to 20 at tt. The model's i_ripple is fitted to its window.
RIPPLE_SEED = 16
RIPPLE_WINDOW = (10e-6, 20e-6)
UNIT_RIPPLE = 1e-6

# ripple of the cases, in units of the seed's
CASE_LEVELS = (0, 0.5, 1, 1.5)

# The margin search raises the ripple over coarse levels, then halves the
# ratio between the last level that holds and the first that fails. A level
# fails when a search inside the trim range ends further from zero than the
# vote's dead band in the offset budget at tt.
MARGIN_LEVELS = (2, 4, 8, 16, 32)
MARGIN_HALVINGS = 3
VOTE_BAND = 1.4e-3

LO_PERIOD = 1e-6
CLOCK_PERIOD = 0.1875e-6
CODES = 64
MID_CODE = 32
MAJORITY = 8
STROBES = 16
# The plan's sequence: a wait of 32 clocks from en (two of them releasing the
# reset), then each bit settles for a count scaled to its trial step and
# strobes up to 16 times, ending once 9 decisions agree; done rises on the
# clock after the last strobe.
WAIT_CLOCKS = 32
SETTLE_CLOCKS = (4, 16, 13, 11, 8, 6)
SEARCH_CLOCKS = WAIT_CLOCKS + sum(SETTLE_CLOCKS) + len(SETTLE_CLOCKS) * STROBES
FIRST_WINDOW = WAIT_CLOCKS + SETTLE_CLOCKS[0]
# calibration_time, from en to done, with the lo starting late
CAL_TIME_LIMIT = 50e-6
# a search starts again once the lo has stopped for 4 us, within the watchdog's count and synchroniser
LO_LOST_S = 4e-6

# en rises every SLOT, a whole number of clock and lo periods, so every
# search of a sweep sees the mixer bench's phases
SLOT = 39e-6
EN_HIGH = 38e-6
FIRST_EN = 4e-6
NEVER = 1.0

# the late lo starts 10 us after en, with an offset that no trial code ties
LATE_LO_S = 10e-6
LATE_OFFSET = 6e-3

# a sampled residual this close to zero can be read either way
DECISION_MARGIN = 0.02e-3
# a decision that changes this close to its falling clock edge can be read either way
READ_WINDOW = 0.5e-9

# An Icarus image that did not load leaves the run without logic. When ngspice
# rejects a step after Icarus has advanced, the shim reports a time reversal and
# applies the inputs at its own later time; those are counted and bounded here.
FAILURE = re.compile(r"^error(?!: measure)(?!: time reversal \(\S+\) in icarus shim vpi!)|timestep too small"
                     r"|singular matrix|no convergence|co-simulator|unable to open", re.I | re.M)
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!", re.M)
# a reversal shorter than the bridges' own 100 ps delay keeps the order of inputs and clock
REVERSAL_LIMIT_S = 100e-12


def logic_sources():
    text = (ROOT / "rtl" / "logic.mk").read_text()
    match = re.search(r"^LOGIC_SOURCES\s*:=\s*(.+)$", text, re.M)
    return [ROOT / name for name in match.group(1).split()]


def build(run_dir):
    """Icarus image of the mixer bench's RTL and the OSDI model, from source."""
    (run_dir / "timescale.sv").write_text("`timescale 1ns / 1ps\n")
    vvp = run_dir / "cal_sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "cal_sar_cosim", "-o", str(vvp), str(run_dir / "timescale.sv")]
                   + [str(path) for path in logic_sources()], check=True)
    osdi = run_dir / "gopmix.osdi"
    with open(run_dir / "openvaf.log", "w") as log:
        subprocess.run(["openvaf", str(ROOT / "veriloga" / "gopmix.va"), "-o", str(osdi)], check=True,
                       stdout=log, stderr=subprocess.STDOUT)
    # ngspice loads OSDI only from an init file
    (run_dir / ".spiceinit").write_text(f"osdi {osdi}\n")
    return vvp


def reset_test(run_dir):
    image = run_dir / "cal_sar_reset.vvp"
    sources = [ROOT / "tests" / "cal_sar_reset.sv"] + [path for path in logic_sources() if "cosim" not in path.name]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "cal_sar_reset", "-o", str(image)]
                              + [str(path) for path in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        (run_dir / "cal_sar_reset.log").write_text(compiled.stdout + compiled.stderr)
        return compiled.returncode, ""
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (run_dir / "cal_sar_reset.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout


def read_vcd(path):
    """Changes of every digital node: name -> [(time, value)]."""
    names, changes, time = {}, {}, 0.0
    scale = 1e-12
    with open(path) as stream:
        for line in stream:
            line = line.strip()
            if line.startswith("$timescale"):
                amount, unit = re.match(r"\$timescale\s+(\d+)\s*(\w+)", line).groups()
                scale = int(amount) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[unit]
            elif line.startswith("$var"):
                fields = line.split()
                names[fields[3]] = fields[4]
                changes[fields[4]] = []
            elif line.startswith("#"):
                time = int(line[1:]) * scale
            elif line and line[0] in "01xzXZ" and line[1:] in names:
                changes[names[line[1:]]].append((time, line[0].lower()))
    return changes, time


class Trace:
    """Digital events of one run, with helpers for the checks."""

    def __init__(self, changes, end):
        self.changes = changes
        self.end = end
        self.clock_falls = [time for time, value in changes["clk_d"] if value == "0"]

    def rises(self, node, start=0.0, stop=math.inf):
        return [time for time, value in self.changes[node] if value == "1" and start < time <= stop]

    def falls(self, node, start=0.0, stop=math.inf):
        return [time for time, value in self.changes[node] if value == "0" and start < time <= stop]

    def value(self, node, at):
        state = "x"
        for time, value in self.changes[node]:
            if time > at:
                break
            state = value
        return state

    def code(self, at):
        bits = [self.value(f"t{index}_d", at) for index in range(6)]
        if any(bit not in "01" for bit in bits):
            return None
        return sum(int(bit) << index for index, bit in enumerate(bits))

    def code_changes(self, start, stop):
        return [time for index in range(6) for time, _ in self.changes[f"t{index}_d"] if start < time <= stop]

    def clocks(self, start, at):
        """Falling clock edges after start up to and including at."""
        return bisect.bisect_right(self.clock_falls, at) - bisect.bisect_right(self.clock_falls, start)


class Model:
    """The model's ripple and DAC, as the comparator samples them at code 100000."""

    def __init__(self, mean, deviations, lsb):
        self.mean = mean
        self.deviations = deviations
        self.lsb = lsb
        self.tie_band = min(abs(value) for value in deviations)

    def residual(self, code, offset):
        return self.mean + (MID_CODE - code) * self.lsb - offset

    def ideal(self, offset):
        """Every final code that the vote rule allows, and the codes at which it may tie."""
        finals, ties = set(), set()

        def search(code, bit):
            residual = self.residual(code, offset)
            sure = sum(1 for value in self.deviations if residual + value > DECISION_MARGIN)
            unsure = sum(1 for value in self.deviations if abs(residual + value) <= DECISION_MARGIN)
            outcomes = {min(max(votes - MAJORITY, -1), 1) for votes in range(sure, sure + unsure + 1)}
            for outcome in outcomes:
                if outcome == 0:
                    finals.add(code)
                    ties.add(code)
                    continue
                kept = code if outcome > 0 else code & ~(1 << bit)
                if bit == 0:
                    finals.add(kept)
                else:
                    search(kept | (1 << (bit - 1)), bit - 1)

        search(MID_CODE, 5)
        return finals, ties


class Checks:
    def __init__(self):
        self.failed = []
        self.notes = []

    def check(self, condition, message):
        if not condition:
            self.failed.append(message)
        return condition


def strobe_bursts(trace, start, stop):
    """Strobe rises after start up to stop, as runs of consecutive clock indexes."""
    indexes = [trace.clocks(start, time) for time in trace.rises("strobe_d", start, stop)]
    bursts = []
    for index in indexes:
        if bursts and index == bursts[-1][-1] + 1:
            bursts[-1].append(index)
        else:
            bursts.append([index])
    return bursts


def vote_lengths(trace, start, bursts):
    """For each window: its length, the lengths that the vote rule allows on the decisions read, and the reads.

    A decision that changes within READ_WINDOW of its falling clock edge can be
    read either way (at an LO edge that meets a falling clock edge, the ripple's
    peak can put it there), so both readings are allowed. A pulse that rises and
    falls inside the window counts too, though the level is the same at both ends.
    """
    base = bisect.bisect_right(trace.clock_falls, start)
    lengths = []
    for burst in bursts:
        # a strobe in clock i is read on the falling edge that ends that clock
        reads = []
        for index in burst:
            if base + index >= len(trace.clock_falls):
                reads.append("x")
                continue
            fall = trace.clock_falls[base + index]
            before = trace.value("decision_d", fall - READ_WINDOW)
            moved = trace.rises("decision_d", fall - READ_WINDOW, fall + READ_WINDOW) or \
                trace.falls("decision_d", fall - READ_WINDOW, fall + READ_WINDOW)
            reads.append("?" if moved else before)
        allowed = set()
        for choice in itertools.product("01", repeat=reads.count("?")):
            picks = iter(choice)
            ones = zeros = 0
            length = STROBES
            for count, read in enumerate(reads, start=1):
                read = next(picks) if read == "?" else read
                ones += read == "1"
                zeros += read == "0"
                if max(ones, zeros) > MAJORITY:
                    length = count
                    break
            allowed.add(length)
        lengths.append((len(burst), sorted(allowed), "".join(reads)))
    return lengths


def check_search(checks, trace, label, start, stop, model, offset, first_window=None):
    """One search from start (en or the restart) until stop: returns the final code and done's time."""
    done_rises = trace.rises("done_d", start, stop)
    if not checks.check(len(done_rises) == 1, f"{label}: done rose {len(done_rises)} times, not once"):
        return None, None
    done = done_rises[0]
    clocks = trace.clocks(start, done)
    final = trace.code(done + 1e-9)
    finals, ties = model.ideal(offset)
    checks.notes.append(f"{label}: done {(done - start) * 1e6:.3f} us and {clocks} clocks after the start, "
                        f"code {final}, ideal {sorted(finals)}, residual {abs(model.residual(final, offset)) * 1e3:.3f} mV")
    checks.check(final in finals, f"{label}: final code {final}, ideal {sorted(finals)}")
    checks.check(not trace.code_changes(done + 1e-9, stop), f"{label}: code changed after done")
    checks.check(trace.value("busy_d", done + 1e-9) == "0", f"{label}: busy high after done")

    # strobes in windows of 9 to 16 clocks, each after its bit's settling, done on the clock after the last
    bursts = strobe_bursts(trace, start, stop)
    windows_ok = bool(bursts) and all(MAJORITY + 1 <= len(burst) <= STROBES for burst in bursts)
    windows_ok &= all(later[0] - earlier[-1] - 1 == settle
                      for earlier, later, settle in zip(bursts, bursts[1:], SETTLE_CLOCKS[1:]))
    windows_ok &= len(bursts) <= 6 and bursts[-1][-1] + 1 == clocks
    if first_window is not None:
        windows_ok &= bursts[0][0] == first_window
    checks.check(windows_ok, f"{label}: strobes outside the decision windows {[(b[0], len(b)) for b in bursts]}")
    # a window ends at its 16th decision, or at the first that makes 9 agree
    for length, allowed, reads in vote_lengths(trace, start, bursts):
        checks.check(length in allowed, f"{label}: a vote of {length} strobes, not {allowed}, on decisions {reads}")
    checks.check(not trace.rises("strobe_d", done, stop), f"{label}: strobe after done")

    # a search that stops early has tied, at a trial code within the tie band
    if len(bursts) < 6:
        residual = abs(model.residual(final, offset))
        checks.check(residual <= model.tie_band + DECISION_MARGIN,
                     f"{label}: tied at code {final} with {residual * 1e3:.3f} mV, over the tie band")
    return final, (done, clocks, len(bursts) < 6)


class Case:
    """One ngspice run of the bench, in a folder of its own."""

    def __init__(self, name, level, stop, searches=(), step=50e-9, **stimulus):
        self.name = name
        self.level = level
        self.stop = stop
        self.searches = list(searches)
        self.step = step
        self.stimulus = dict(first_en=NEVER, en_high=EN_HIGH, slot=2 * NEVER, offset_first=0.0,
                             offset_step=0.0, lo_start=0.75e-6, lo_stop=NEVER, lo_resume=2 * NEVER,
                             pd_rise=NEVER, pd_fall=2 * NEVER)
        self.stimulus.update(stimulus)

    def simulate(self, run_dir, fitted):
        folder = run_dir / self.name
        folder.mkdir(exist_ok=True)
        values = {key: fitted.parameters[key] for key in model_fit.MODEL_PARAMETERS}
        values.update(self.stimulus, vdd=fitted.vdd, i_ripple=fitted.i_ripple * self.level, i_offset=0.0,
                      next_stage=model_bench.NEXT_STAGE_F, step=self.step, stop=self.stop)
        deck = ngspice.deck_copy(DECK, folder, values)
        try:
            log = ngspice.run(deck, ngspice.environment(userinit=run_dir), FAILURE, outputs=("logic.vcd", "if.dat"))
        except ngspice.SimulationError as error:
            return None, f"{self.name}: {error}"
        match = re.search(r"^stopped_at = (\S+)", log, re.M)
        end = float(match.group(1)) if match else 0.0
        if end < self.stop * 0.999:
            return None, f"{self.name}: stopped at {end * 1e6:.2f} us"
        changes, _ = read_vcd(folder / "logic.vcd")
        trace = Trace(changes, end)
        trace.reversals = [float(later) - float(earlier) for later, earlier in REVERSAL.findall(log)]
        return trace, None


def single(name, level, stop, offset, **stimulus):
    """A case with one search, en rising at FIRST_EN and staying high."""
    return Case(name, level, stop, [(FIRST_EN, offset)], first_en=FIRST_EN, en_high=200e-6,
                offset_first=offset, **stimulus)


def chained(name, level, first, step, count):
    """A case that chains count searches, the offset rising by step before each."""
    rises = [FIRST_EN + index * SLOT for index in range(count)]
    searches = [(rise, first + index * step) for index, rise in enumerate(rises)]
    return Case(name, level, rises[-1] + EN_HIGH + 0.5e-6, searches, first_en=FIRST_EN, slot=SLOT,
                offset_first=first, offset_step=step)


def ripple_case(level):
    return Case(f"ripple_x{level:g}", level, 10.5e-6, step=5e-9)


def sweep_cases(level, fitted, step, parts, ties):
    """Offsets across the trim range and half a mV beyond, split over parts runs, and the deliberate ties."""
    lsb = fitted.lsb
    mean = -lsb / 2
    ends = (mean + (MID_CODE - (CODES - 1)) * lsb, mean + MID_CODE * lsb)
    low, high = min(ends) - 0.5e-3, max(ends) + 0.5e-3
    count = int(math.floor((high - low) / step)) + 1
    cases = [chained(f"sweep_x{level:g}_{part}", level, low + part * step, parts * step,
                     len(range(part, count, parts))) for part in range(parts)]
    if ties:
        # ties on the first, second and third trial codes
        cases.append(chained(f"ties_x{level:g}", level, mean - 16 * lsb, 8 * lsb, 5))
    return cases


class Fitted:
    """The model fitted from the block runs and the seed's ripple."""

    def __init__(self, parameters, i_ripple, vdd):
        self.parameters = parameters
        self.i_ripple = i_ripple
        self.vdd = vdd
        self.lsb = 2 * parameters["r_load"] * parameters["i_lsb"] * parameters["dac_sign"]

    def save(self, path):
        path.write_text(json.dumps({"parameters": self.parameters, "i_ripple": self.i_ripple, "vdd": self.vdd,
                                    "seed": RIPPLE_SEED}, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(pathlib.Path(path).read_text())
        return cls(data["parameters"], data["i_ripple"], data["vdd"])


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the given seed."""
    lines, sections = [], 0
    for line in text.splitlines():
        if re.match(r"\.lib\s+\S+\s+(mos|res|cap|hbt)_\w+$", line, re.I) and not line.endswith("_mismatch"):
            line += "_mismatch"
            sections += 1
        lines.append(line)
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", "\n".join(lines) + "\n")
    if sections != 5 or seeds != 1:
        raise MeasurementError(f"the header has {sections} corner sections with a mismatch variant and {seeds} seeds, "
                               "not 5 and 1")
    return text


def fit_ripple(run_dir, header, netlist, parameters, settings):
    """i_ripple of the model from the seed's transistor run: the least-squares scale of the model's unit ripple."""
    folder = run_dir / f"seed_{RIPPLE_SEED}"
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(mismatch_header(pathlib.Path(header).read_text(), RIPPLE_SEED))
    shutil.copyfile(netlist, folder / "cells.spice")
    values = model_bench.mixer_values(parameters, 0.0, i_ripple=UNIT_RIPPLE, i_offset=0.0)
    time, transistors, model = model_bench.run_mixer(folder, settings, values)
    grid = numpy.arange(*RIPPLE_WINDOW, 1e-9)
    transistors = numpy.interp(grid, time, transistors)
    model = numpy.interp(grid, time, model)
    transistors -= transistors.mean()
    model -= model.mean()
    scale = float(numpy.dot(transistors, model) / numpy.dot(model, model))
    error = float(numpy.sqrt(numpy.mean((transistors - scale * model) ** 2) / numpy.mean(transistors ** 2)))
    return scale * UNIT_RIPPLE, float(numpy.ptp(transistors)), error


def fit(run_dir, checks, figures):
    """The model from this bench's block runs at tt and the seed's ripple, or None with the failure counted."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    settings = ngspice.signoff_environment(run_dir)
    blocks = model_bench.prepare(run_dir / "blocks", header, netlist)
    try:
        parameters = model_bench.fit_blocks(blocks, settings, vdd)
    except MeasurementError as error:
        checks.failed.append(f"model fit from the block runs: {error}")
        return None
    i_ripple, ripple_pp, error = fit_ripple(run_dir, header, netlist, parameters, settings)
    figures.update(fit_r_load_kohm=parameters["r_load"] * 1e-3, fit_c_if_pf=parameters["c_if"] * 1e12,
                   fit_i_lsb_na=parameters["i_lsb"] * 1e9, fit_dac_sign=parameters["dac_sign"],
                   ripple_seed=RIPPLE_SEED, seed_ripple_pp_mv=ripple_pp * 1e3, fit_i_ripple_ua=i_ripple * 1e6,
                   ripple_fit_error=error)
    return Fitted(parameters, i_ripple, vdd)


def sampled_model(checks, run_dir, case, trace, lsb):
    """The ripple at code 100000 as cal_sar samples it, from a ripple case: its peak to peak and its vote model."""
    data = read_wrdata(run_dir / case.name / "if.dat", ["difference"])
    time, difference = data["time"], data["difference"]
    inside = (time >= 7e-6) & (time < 10e-6)
    # cal_sar reads the comparator on the falling clock, 100 ps after the clock crosses
    falls = numpy.array([fall - 100e-12 for fall in trace.clock_falls if 7e-6 <= fall < 10e-6])
    if not checks.check(len(falls) == STROBES, f"{case.name}: {len(falls)} samples in three lo periods, not {STROBES}"):
        return None, 0.0
    samples = numpy.interp(falls, time, difference)
    mean = float(samples.mean())
    return Model(mean, [float(value - mean) for value in samples], lsb), float(numpy.ptp(difference[inside]))


def run_cases(cases, run_dir, fitted, jobs, checks, reversals):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case.name: pool.submit(case.simulate, run_dir, fitted) for case in cases}
        results = {name: future.result() for name, future in futures.items()}
    traces = {}
    for name, (trace, failure) in results.items():
        checks.check(trace is not None, failure)
        traces[name] = trace
        if trace is not None:
            reversals.extend(trace.reversals)
            worst = max(trace.reversals, default=0.0)
            checks.check(worst <= REVERSAL_LIMIT_S, f"{name}: the Icarus shim saw time go back {worst * 1e12:.3g} ps")
    return traces


class Level:
    """The searches of one ripple level, judged against the vote's model at that level."""

    def __init__(self, level):
        self.level = level
        self.records = []
        self.model = None
        self.ripple_pp = 0.0
        self.worst_clocks = 0
        self.judged = True


def judge_level(checks, level, cases, traces, run_dir, fitted):
    ripple = next(case for case in cases if case.name.startswith("ripple_"))
    judged = Level(level)
    if traces[ripple.name] is None:
        judged.judged = False
        return judged
    judged.model, judged.ripple_pp = sampled_model(checks, run_dir, ripple, traces[ripple.name], fitted.lsb)
    if judged.model is None:
        judged.judged = False
        return judged
    model = judged.model
    for case in cases:
        if not case.searches:
            continue
        trace = traces[case.name]
        if trace is None:
            checks.failed.append(f"{case.name}: {len(case.searches)} searches not judged")
            judged.judged = False
            continue
        for rise, offset in case.searches:
            label = f"x{level:g}, offset {offset * 1e3:+.3f} mV"
            final, timing = check_search(checks, trace, label, rise, rise + EN_HIGH, model, offset, FIRST_WINDOW)
            if timing is None:
                continue
            done, clocks, tied = timing
            judged.worst_clocks = max(judged.worst_clocks, clocks)
            checks.check(clocks <= SEARCH_CLOCKS, f"{label}: done after {clocks} clocks")
            in_range = model.residual(CODES - 1, offset) * math.copysign(1, model.lsb) <= 0 \
                <= model.residual(0, offset) * math.copysign(1, model.lsb)
            judged.records.append((offset, model.residual(MID_CODE, offset), model.residual(final, offset), final,
                                   tied, in_range))
    inside = [record for record in judged.records if record[5]]
    checks.check(len(inside) > 0, f"x{level:g}: no search inside the trim range")
    # a tie ends within the tie band, every other search within one lsb on the kept side
    bound = max(model.tie_band, abs(model.lsb)) + DECISION_MARGIN
    for record in inside:
        checks.check(abs(record[2]) <= bound, f"x{level:g}, offset {record[0] * 1e3:+.3f} mV: residual "
                     f"{abs(record[2]) * 1e3:.3f} mV, over the tie band or one lsb ({bound * 1e3:.3f} mV)")
    return judged


def worst_residual(judged):
    inside = [abs(record[2]) for record in judged.records if record[5]]
    return max(inside) if inside else math.inf


def margin_search(run_dir, fitted, step, parts, jobs, checks, reversals):
    """The ripple, in units of the seed's, at which a search first ends outside the vote's band; with its notes."""
    notes = []
    band = max(VOTE_BAND, abs(fitted.lsb))

    def holds(level):
        # searches that differ from the vote's replay at these levels are noted, not counted
        scratch = Checks()
        cases = [ripple_case(level)] + sweep_cases(level, fitted, step, parts, ties=False)
        traces = run_cases(cases, run_dir, fitted, jobs, scratch, reversals)
        checks.failed.extend(f"ripple margin: {message}" for message in scratch.failed)
        scratch.failed.clear()
        judged = judge_level(scratch, level, cases, traces, run_dir, fitted)
        if not judged.judged:
            checks.failed.extend(f"ripple margin: {message}" for message in scratch.failed)
            return None
        worst = worst_residual(judged)
        notes.append(f"ripple margin: x{level:g}, tie band {judged.model.tie_band * 1e3:.3f} mV, worst residual "
                     f"{worst * 1e3:.3f} mV against {band * 1e3:.3f} mV, {len(scratch.failed)} searches off the "
                     f"vote's replay")
        return worst <= band

    passed, failed = CASE_LEVELS[-1], None
    for level in MARGIN_LEVELS:
        result = holds(level)
        if result is None:
            return None, notes
        if not result:
            failed = level
            break
        passed = level
    if failed is None:
        checks.failed.append(f"ripple margin: no search left {band * 1e3:.3f} mV up to x{MARGIN_LEVELS[-1]:g}")
        return None, notes
    for _ in range(MARGIN_HALVINGS):
        level = round(math.sqrt(passed * failed), 3)
        result = holds(level)
        if result is None:
            return None, notes
        if result:
            passed = level
        else:
            failed = level
    return failed, notes


def plot(path, records, model, ripple_pp):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    records = sorted(records, key=lambda record: record[1])
    untrimmed = [record[1] * 1e3 for record in records]
    residual = [record[2] * 1e3 for record in records]
    figure, axes = pyplot.subplots(figsize=(8, 3.6), dpi=110)
    axes.plot(untrimmed, residual, ".", markersize=3, label="after the search")
    tied = [record for record in records if record[4]]
    axes.plot([record[1] * 1e3 for record in tied], [record[2] * 1e3 for record in tied], "o", markersize=4,
              markerfacecolor="none", label="ended on a tie")
    for level, style, name in ((model.tie_band, "--", "tie band m"),
                               (model.tie_band + abs(model.lsb) / 2, ":", "m + LSB/2")):
        axes.axhline(level * 1e3, linestyle=style, color="grey", linewidth=0.8, label=name)
        axes.axhline(-level * 1e3, linestyle=style, color="grey", linewidth=0.8)
    # ends of the trim range
    for edge in (-MID_CODE * model.lsb, (CODES - 1 - MID_CODE) * model.lsb):
        axes.axvline(edge * 1e3, color="grey", linewidth=0.8)
    axes.set_xlabel("offset before calibration at code 100000 (mV)")
    axes.set_ylabel("residual (mV)")
    axes.set_title(f"cal_sar against the Verilog-A model fitted at tt, {ripple_pp * 1e3:.2f} mV ripple", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


# the lo stops in the low half of its period and runs again 6 us later,
# once during bit 5's votes and once after done
LOST_SEARCHING = (11.75e-6, 17.75e-6)
LOST_DONE = (41.75e-6, 47.75e-6)


def lo_cases():
    return [
        single("no_lo", 1, 100e-6, 6.8e-3, lo_start=NEVER, lo_stop=2 * NEVER, lo_resume=3 * NEVER),
        single("late_lo", 1, 60e-6, LATE_OFFSET, lo_start=FIRST_EN + LATE_LO_S - 0.25e-6),
        single("lost_lo_searching", 1, 70e-6, -9e-3, lo_stop=LOST_SEARCHING[0], lo_resume=LOST_SEARCHING[1]),
        single("lost_lo_done", 1, 56e-6, -9e-3, lo_stop=LOST_DONE[0], lo_resume=LOST_DONE[1]),
    ]


def judge_lo_cases(checks, traces, model, figures):
    # no lo: en high from 4 us, done low to the end
    trace = traces["no_lo"]
    if trace is not None:
        checks.check(not trace.rises("done_d"), "no lo: done rose")
        checks.notes.append(f"no lo: done low from en to {(trace.end - FIRST_EN) * 1e6:.1f} us after en, "
                            f"{len(trace.rises('strobe_d'))} strobes")
        checks.check(not trace.rises("strobe_d"), "no lo: strobe ran")
        checks.check(trace.value("busy_d", trace.end) == "1", "no lo: busy low")

    # lo starting 10 us after en: the wait's clocks run on, and done within calibration_time
    trace = traces["late_lo"]
    if trace is not None:
        final, timing = check_search(checks, trace, "late lo", FIRST_EN, trace.end, model, LATE_OFFSET)
        if timing is not None:
            late = timing[0] - FIRST_EN
            figures["late_lo_cal_time_us"] = late * 1e6
            checks.notes.append(f"late lo: done {(late - LATE_LO_S) * 1e6:.3f} us after the lo started")
            checks.check(late <= CAL_TIME_LIMIT, f"late lo: done {late * 1e6:.3f} us after en")

    # lo lost during the search: the search stops, the code goes back to
    # 100000, and a whole search runs once the lo is back
    trace = traces["lost_lo_searching"]
    if trace is not None:
        lo_stop, lo_resume = LOST_SEARCHING
        last_edge = max(time for time, _ in trace.changes["lo_d"] if time < lo_stop + 1e-6)
        restarted = last_edge + LO_LOST_S + 7 * CLOCK_PERIOD
        checks.check(not trace.rises("done_d", FIRST_EN, lo_resume), "lost lo during the search: done rose")
        checks.check(trace.code(restarted) == MID_CODE, "lost lo during the search: code not back at 100000")
        checks.check(not trace.rises("strobe_d", restarted, lo_resume), "lost lo during the search: strobe without the lo")
        checks.check(trace.value("busy_d", lo_resume) == "1", "lost lo during the search: busy low")
        check_search(checks, trace, "lost lo during the search, second search", restarted, trace.end, model, -9e-3)

    # lo lost after done: nothing changes
    trace = traces["lost_lo_done"]
    if trace is not None:
        check_search(checks, trace, "lost lo after done", FIRST_EN, trace.end, model, -9e-3, FIRST_WINDOW)
        checks.check(not trace.falls("done_d", FIRST_EN), "lost lo after done: done fell")


# pd is high for 5 us after done and in bit 4's votes, and from before en to
# 6 us after it. Each pd falls a whole number of clock and lo periods after
# en, so a search that starts again from its wait opens its first window
# FIRST_WINDOW clocks later.
PD_AFTER_DONE = (42e-6, 47e-6)
PD_SEARCHING = (17e-6, 22e-6)
PD_AROUND_EN = (1e-6, 10e-6)
# the logic's outputs follow pd through the two bridges
PD_SETTLED = 5e-9


def pd_cases():
    return [
        single("pd_after_done", 1, 56e-6, -9e-3, pd_rise=PD_AFTER_DONE[0], pd_fall=PD_AFTER_DONE[1]),
        single("pd_searching", 1, 60e-6, LATE_OFFSET, pd_rise=PD_SEARCHING[0], pd_fall=PD_SEARCHING[1]),
        single("pd_around_en", 1, 48e-6, -9e-3, pd_rise=PD_AROUND_EN[0], pd_fall=PD_AROUND_EN[1]),
    ]


def check_held(checks, trace, label, start, stop):
    """No search from start to stop: busy and done low, the code at 100000, no strobe."""
    checks.check(trace.value("busy_d", start) == "0" and not trace.rises("busy_d", start, stop),
                 f"{label}: busy high while pd is high")
    checks.check(trace.code(start) == MID_CODE and not trace.code_changes(start, stop),
                 f"{label}: code not held at 100000 while pd is high")
    checks.check(not trace.rises("strobe_d", start, stop), f"{label}: strobe while pd is high")
    checks.check(trace.value("done_d", start) == "0" and not trace.rises("done_d", start, stop),
                 f"{label}: done high while pd is high")


def check_restart(checks, trace, label, pd_fall, model, offset):
    """A whole search from its wait once pd falls, done within the sequence's clocks."""
    checks.check(trace.value("busy_d", pd_fall + PD_SETTLED) == "1", f"{label}: busy low after pd fell")
    _, timing = check_search(checks, trace, label, pd_fall, trace.end, model, offset, FIRST_WINDOW)
    if timing is not None:
        checks.check(timing[1] <= SEARCH_CLOCKS, f"{label}: done {timing[1]} clocks after pd fell")


def judge_pd_cases(checks, traces, model):
    # after done: code, done and strobe unchanged through the power-down and the wake-up
    trace = traces["pd_after_done"]
    if trace is not None:
        pd_rise, pd_fall = PD_AFTER_DONE
        label = "pd after done"
        _, timing = check_search(checks, trace, label, FIRST_EN, trace.end, model, -9e-3, FIRST_WINDOW)
        if timing is not None:
            checks.check(timing[0] < pd_rise, f"{label}: done {timing[0] * 1e6:.3f} us, after pd rose")
        checks.check(not trace.falls("done_d", FIRST_EN), f"{label}: done fell")
        checks.check(not trace.rises("busy_d", pd_rise, trace.end), f"{label}: busy rose")
        checks.check(not trace.rises("strobe_d", pd_rise, trace.end), f"{label}: strobe while pd is high or after it")

    # during the search: held at 100000 while pd is high, then a whole search from the wait
    trace = traces["pd_searching"]
    if trace is not None:
        pd_rise, pd_fall = PD_SEARCHING
        label = "pd during the search"
        checks.check(trace.value("busy_d", pd_rise) == "1" and trace.code(pd_rise) != MID_CODE,
                     f"{label}: the search had not reached bit 4 when pd rose")
        checks.check(not trace.rises("done_d", FIRST_EN, pd_fall), f"{label}: done rose before pd fell")
        check_held(checks, trace, label, pd_rise + PD_SETTLED, pd_fall)
        check_restart(checks, trace, f"{label}, search after pd", pd_fall, model, LATE_OFFSET)

    # en rising while pd is high: no search until pd falls
    trace = traces["pd_around_en"]
    if trace is not None:
        pd_rise, pd_fall = PD_AROUND_EN
        label = "en during pd"
        check_held(checks, trace, label, pd_rise + PD_SETTLED, pd_fall)
        check_restart(checks, trace, f"{label}, search after pd", pd_fall, model, -9e-3)


def print_figures(checks, figures, verbose, unknown_outputs):
    for message in checks.notes if verbose else []:
        print(message)
    for message in checks.failed:
        print(f"check failed: {message}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"failures = {len(checks.failed)}")
    if unknown_outputs is not None:
        print(f"unknown_outputs = {unknown_outputs}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-mv", type=float, default=0.55, help="offset step of the sweeps")
    parser.add_argument("--parts", type=int, default=2, help="runs that share each sweep")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--sweep-only", metavar="MODEL", help="only the sweep at the seed's ripple, with the model "
                        "that a bench run saved (its model.json)")
    parser.add_argument("--record", help="write offset and residual of every search to this file")
    parser.add_argument("--plot", help="plot the recorded residual against the offset into this PNG")
    arguments = parser.parse_args(argv)

    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    checks = Checks()
    figures = {}
    build(run_dir)
    step = arguments.step_mv * 1e-3

    unknown_outputs = None
    if not arguments.sweep_only:
        code, output = reset_test(run_dir)
        match = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
        if checks.check(code == 0 and match is not None, "reset test did not complete (see cal_sar_reset.log)"):
            unknown_outputs = int(match.group(1))
        for line in output.splitlines():
            if line.startswith("reset test:"):
                print(line)

    try:
        fitted = Fitted.load(arguments.sweep_only) if arguments.sweep_only else fit(run_dir, checks, figures)
    except (ngspice.SimulationError, MeasurementError, OSError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    if fitted is None:
        print_figures(checks, figures, True, unknown_outputs)
        return 0
    fitted.save(run_dir / "model.json")

    # the cases, from no ripple up to 1.5 times the seed's
    levels = (1,) if arguments.sweep_only else CASE_LEVELS
    cases = {level: [ripple_case(level)] + sweep_cases(level, fitted, step, arguments.parts,
                                                       ties=not arguments.record) for level in levels}
    extra = [] if arguments.sweep_only else lo_cases() + pd_cases()
    every = [case for level in levels for case in cases[level]] + extra
    reversals = []
    traces = run_cases(every, run_dir, fitted, arguments.jobs, checks, reversals)
    simulation_failed = any(trace is None for trace in traces.values())

    judged = {level: judge_level(checks, level, cases[level], traces, run_dir, fitted) for level in levels}
    seed = judged[1]
    if seed.model is not None:
        figures.update(ripple_pp_mv=seed.ripple_pp * 1e3, tie_band_mv=seed.model.tie_band * 1e3,
                       lsb_mv=abs(fitted.lsb) * 1e3)
        if extra:
            judge_lo_cases(checks, traces, seed.model, figures)
            judge_pd_cases(checks, traces, seed.model)
    for level in levels:
        if judged[level].model is not None and judged[level].records:
            checks.notes.append(f"x{level:g}: ripple {judged[level].ripple_pp * 1e3:.3f} mV peak to peak, tie band "
                                f"{judged[level].model.tie_band * 1e3:.3f} mV, {len(judged[level].records)} searches, "
                                f"{sum(1 for record in judged[level].records if record[4])} ties, worst residual "
                                f"{worst_residual(judged[level]) * 1e3:.3f} mV")
    records = [record for level in levels for record in judged[level].records]
    inside = [abs(record[2]) for record in records if record[5]]
    if inside:
        figures.update(sweep_residual_mv=max(inside) * 1e3, sweep_searches=len(records),
                       sweep_ties=sum(1 for record in records if record[4]),
                       cal_clocks=max(judged[level].worst_clocks for level in levels))
    if not simulation_failed and not arguments.sweep_only:
        margin, notes = margin_search(run_dir, fitted, step, arguments.parts, arguments.jobs, checks, reversals)
        checks.notes.extend(notes)
        if margin is not None:
            figures["ripple_margin"] = float(margin)

    figures.update(time_reversals=len(reversals), worst_reversal_ps=max(reversals, default=0.0) * 1e12)

    if arguments.record and seed.records:
        with open(arguments.record, "w") as stream:
            stream.write("offset_mv untrimmed_mv residual_mv code tied\n")
            for offset, untrimmed, residual, final, tied, _ in sorted(seed.records):
                stream.write(f"{offset * 1e3:.4f} {untrimmed * 1e3:.4f} {residual * 1e3:.4f} {final} {int(tied)}\n")
        bound = seed.model.tie_band + abs(seed.model.lsb) / 2
        outside = [record for record in seed.records if record[5] and abs(record[2]) > bound]
        figures["record_bound_mv"] = bound * 1e3
        figures["record_outside"] = len(outside)
        if arguments.plot:
            plot(arguments.plot, seed.records, seed.model, seed.ripple_pp)

    print_figures(checks, figures, not arguments.record, unknown_outputs)
    return 1 if simulation_failed else 0


if __name__ == "__main__":
    sys.exit(main())
