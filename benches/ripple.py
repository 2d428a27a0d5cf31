"""LO-rate ripple at the IF outputs with mismatch on one group of devices at a time."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import mismatch_groups  # noqa: E402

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

# the mixer bench up to the end of its untrimmed window, en high at 4 us
BENCH = """
{top}

vdd vdd 0 {{vdd}}
ibias vdd ibias 1u

* sensor muted, 10 kOhm source each side
vsensorp sensorp 0 0.65
vsensorn sensorn 0 0.65
rsensorp sensorp rfp 10k
rsensorn sensorn rfn 10k

vlo lo_source 0 pulse(0 {{vdd}} 0 2n 2n 498n 1u)
rlo lo_source lo 1k
vclk clk_source 0 0
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 4u 0 4.002u {{vdd}})
ren en_source en 1k

xdut vdd 0 ibias rfp rfn lo clk en ifp ifn done gopmix

cloadp ifp 0 2p
cloadn ifn 0 2p

.tran 5n 10.05u 0 5n

.control
save v(ifp) v(ifn)
run
linearize
* 5 ns points from zero, so 7 to 10 us is exactly three lo periods
let first = 1400
let last = 1999
let t = time[first, last]
let out = v(ifp)[first, last] - v(ifn)[first, last]
let ripple_pp_mv = (vecmax(out) - vecmin(out)) * 1e3
let lo_cos = 2 * mean(out * cos(2 * pi * 1e6 * t))
let lo_sin = 2 * mean(out * sin(2 * pi * 1e6 * t))
let lo_component_mv = sqrt(lo_cos^2 + lo_sin^2) * 1e3
let offset_mv = abs(mean(out)) * 1e3
echo "ripple_pp_mv = $&ripple_pp_mv"
echo "lo_component_mv = $&lo_component_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
"""


# cal_sar held in its wait: code 100000, busy following en, strobe low.
# It is the last instance of gopmix, so the draws of every analog device stay
# those of the mixer bench at the same seed.
WAITING_LOGIC = """
.subckt cal_sar vdd vss clk en lo_sense decision t0 t1 t2 t3 t4 t5 strobe busy done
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

    for variant, enabled in mismatch_groups.variants(GROUPS).items():
        switches = mismatch_groups.switch_parameters(GROUPS, enabled)
        deck = folder / f"ripple_{variant}.sp"
        deck.write_text(f"ripple with mismatch on {variant}\n{header}\n{switches}\n{switched}\n"
                        + BENCH.format(top=top_level()))
        log, retried = mismatch_groups.simulate(deck, environment), 0
        # the stall at LO edges of the mixer runs shows up here too, so a
        # stopped run is repeated once with half the largest step
        if "timestep too small" in log.lower():
            deck.write_text(deck.read_text().replace(".tran 5n 10.05u 0 5n", ".tran 5n 10.05u 0 2.5n"))
            log, retried = mismatch_groups.simulate(deck, environment), 1
        (folder / f"ripple_{variant}.log").write_text(log)
        if mismatch_groups.failed(log):
            raise SystemExit(f"ripple: ngspice failed on {variant}")
        print(f"{variant}_retried = {retried}")
        names = ("ripple_pp_mv", "lo_component_mv", "offset_mv")
        for name, value in mismatch_groups.figures(log, names, "ripple").items():
            print(f"{variant}_{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
