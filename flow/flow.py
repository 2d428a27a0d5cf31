#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ihp-sg13g2/cal_sar/base"
SUPPLY_V = 1.2
# the gate of clock_stop inside cal_sar's instance stop
CLOCK_STOP = "stop.stop"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_logged(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=WORK)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {path}: {error}")
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # stock flow, RTL to filled layout
    start = time.monotonic()
    run_logged(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={WORK}", "NUM_CORES=2"], WORK / "make.log")
    print(f"flow: stock flow took {time.monotonic() - start:.0f} s", file=sys.stderr)

    results = WORK / "results" / DESIGN
    logs = WORK / "logs" / DESIGN
    netlist = (results / "6_final.v").read_text() if (results / "6_final.v").exists() else ""
    if len(re.findall(r"^\s*sg13g2_lgcp_1\s", netlist, re.M)) != 1:
        fail("the final netlist does not hold exactly one sg13g2_lgcp_1")

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")

    # power after done and in power-down at the typical library
    env = dict(os.environ, RESULTS_DIR=str(results), INSTANCE_REPORT=str(WORK / "power_instances.rpt"),
               TYP_LIB=f"{flow_home}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    report = run_logged(["openroad", "-no_init", "-exit", "-threads", "1",
                         str(ROOT / "flow" / "power_after_done.tcl")], WORK / "power_after_done.log", env)
    power_w = power_totals(report, 1)[0]
    report = run_logged(["openroad", "-no_init", "-exit", "-threads", "1",
                         str(ROOT / "flow" / "power_down.tcl")], WORK / "power_down.log", env)
    check_clock_stop(report)
    states = [int(done) for done in re.findall(r"^power-down state: done ([01])$", report, re.M)]
    if states != [1, 0]:
        fail(f"power-down states {states}, not done high and done low")
    totals = power_totals(report, 2)
    powerdown_w = max(totals)
    worst_done = states[totals.index(powerdown_w)]
    print(f"flow: power-down is worst with done {'high' if worst_done else 'low'} "
          f"({totals[0] * 1e9:.3f} nW done high, {totals[1] * 1e9:.3f} nW done low)", file=sys.stderr)

    print(f"route_violations = {violations:g}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_after_done_uw = {power_w * 1e6:.4f}")
    print(f"current_after_done_ua = {power_w * 1e6 / SUPPLY_V:.4f}")
    print(f"power_powerdown_uw = {powerdown_w * 1e6:.5f}")
    print(f"current_powerdown_ua = {powerdown_w * 1e6 / SUPPLY_V:.5f}")
    print(f"powerdown_worst_done = {worst_done}")


def power_totals(report, count):
    """The total of each power report in the log, in W."""
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%", report, re.M)
    if len(totals) != count:
        fail(f"{len(totals)} power totals in the report, not {count}")
    powers = []
    for total in totals:
        try:
            power = float(total[3])
        except ValueError:
            fail(f"unreadable power total {total[3]!r}")
        if not power > 0:
            fail(f"power total {power} W is not positive")
        powers.append(power)
    return powers


def check_clock_stop(report):
    """clk drives the clock stop gate alone, and that gate drives the clock gate through the clock tree."""
    loads = re.findall(r"^clk load: (\S+) (\S+) (\S+)$", report, re.M)
    if len(loads) != 1:
        fail(f"the clk port drives {len(loads)} cell pins, not one: {loads}")
    instance, master, _ = loads[0]
    if instance != CLOCK_STOP or not master.startswith("sg13g2_"):
        fail(f"the clk port drives {instance} ({master}), not the clock stop gate {CLOCK_STOP}")
    sinks = re.search(r"^stop sinks: (.*)$", report, re.M)
    if sinks is None or sinks.group(1).split() != ["sg13g2_lgcp_1/CLK"]:
        fail(f"the clock stop gate does not drive the clock gate alone: {sinks.group(1) if sinks else 'no sinks'}")
    print(f"flow: clk drives {instance} ({master}) alone, ahead of the clock gate", file=sys.stderr)


if __name__ == "__main__":
    main()
