"""LO-rate ripple at the IF outputs with mismatch on one group of devices at a time."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import mismatch_groups, ngspice  # noqa: E402

# device groups, by cell and instance name
GROUPS = {
    "pair": ("gilbert_core", r"xin[pn]$"),
    "quad": ("gilbert_core", r"xquad\w+$"),
    "bleed": ("gilbert_core", r"xbleed[pn]$"),
    "degeneration": ("gilbert_core", r"xrdeg[pn]$"),
    "tail": ("gilbert_core", r"xtail$"),
    "loads": ("gilbert_load", r"x\w+$"),
    "periphery": (r"bias|lo_buffer|trim_dac|trim_dac_bit|comparator", r"x\w+$"),
}

DECK = ROOT / "benches" / "ripple.sp"

# cal_sar held in its wait: code 100000, busy following en, strobe low.
# It is the last instance of gopmix, so the draws of every analog device stay
# those of the mixer bench at the same seed.
WAITING_LOGIC = """
.subckt cal_sar vdd vss clk en pd lo_sense decision t0 t1 t2 t3 t4 t5 strobe busy done
xout_t0 t0 vss vdd vss sg13g2_buf_1
xout_t1 t1 vss vdd vss sg13g2_buf_1
xout_t2 t2 vss vdd vss sg13g2_buf_1
xout_t3 t3 vss vdd vss sg13g2_buf_1
xout_t4 t4 vss vdd vss sg13g2_buf_1
xout_t5 t5 vdd vdd vss sg13g2_buf_1
xout_strobe strobe vss vdd vss sg13g2_buf_1
xout_busy busy en vdd vss sg13g2_buf_1
xout_done done vss vdd vss sg13g2_buf_1
.ends cal_sar
"""


def top_level():
    """gopmix with the search logic waiting."""
    text = (ROOT / "cells" / "gopmix.spice").read_text()
    text, count = re.subn(r"(?im)^\.include\s+cal_sar\.spice\s*$", lambda _: WAITING_LOGIC, text)
    if count != 1 or ".include" in text.lower():
        raise SystemExit("ripple: gopmix.spice no longer includes exactly cal_sar.spice")
    return text


def main():
    folder, header, switched, environment = mismatch_groups.bench_run(GROUPS, "ripple")
    (folder / "header.spice").write_text(header)
    (folder / "cells_switched.spice").write_text(switched + "\n")
    (folder / "gopmix_waiting.spice").write_text(top_level())

    for variant, enabled in mismatch_groups.variants(GROUPS).items():
        switches = {f"mm_{group}": int(group in enabled) for group in GROUPS}
        deck = ngspice.deck_copy(DECK, folder, dict(switches, largest_step=5e-9), name=f"ripple_{variant}.sp")
        log, retried = mismatch_groups.simulate(deck, environment), 0
        # the stall at LO edges of the mixer runs shows up here too, so a
        # stopped run is repeated once with half the largest step
        if "timestep too small" in log.lower():
            deck = ngspice.deck_copy(DECK, folder, dict(switches, largest_step=2.5e-9), name=f"ripple_{variant}.sp")
            log, retried = mismatch_groups.simulate(deck, environment), 1
        if mismatch_groups.failed(log):
            raise SystemExit(f"ripple: ngspice failed on {variant}")
        print(f"{variant}_retried = {retried}")
        names = ("ripple_pp_mv", "lo_component_mv", "offset_mv")
        for name, value in mismatch_groups.figures(log, names, "ripple").items():
            print(f"{variant}_{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
