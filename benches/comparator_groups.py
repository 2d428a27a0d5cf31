"""The comparator's offset with mismatch on one group of its devices at a time.

Each variant is benches/comparator.sp ended after its offset search, with the
comparator's devices switched by group. Every variant's deck is written into
the run folder as comparator_VARIANT.sp, which runs by hand there with
SPICE_USERINIT_DIR set to the run's spice folder. The bench's own devices (the
reference diode, the two buffers and the reference core) keep their mismatch
in every variant.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import mismatch_groups  # noqa: E402

# the comparator's devices, by instance name
GROUPS = mismatch_groups.in_cell(
    "comparator",
    pair=r"xm[12]$",
    loads=r"xl[12]$",
    midpoint=r"xr[12]$",
    latch_inputs=r"xa[12]$",
    latch=r"x(t|n[12]|p[12]|r[3-6])$",
    tail=r"x(tail|en)$",
    rest=r"x\w+$",
)

DECK = ROOT / "benches" / "comparator.sp"
OFFSET_ONLY = ".param offset_only = 0\n"


def offset_deck():
    """The comparator bench below its title, ended after the offset search."""
    text = DECK.read_text().split("\n", 1)[1]
    if text.count(OFFSET_ONLY) != 1:
        raise SystemExit("comparator_groups: benches/comparator.sp no longer sets offset_only once")
    # signoff fills in $ROOT for the decks it runs itself, so this copy needs it too
    return text.replace(OFFSET_ONLY, ".param offset_only = 1\n").replace("$ROOT", str(ROOT))


def main():
    folder, header, switched, environment = mismatch_groups.bench_run(GROUPS, "comparator_groups")
    bench = offset_deck()

    failures = []
    for variant, enabled in mismatch_groups.variants(GROUPS).items():
        switches = mismatch_groups.switch_parameters(GROUPS, enabled)
        deck = folder / f"comparator_{variant}.sp"
        deck.write_text(f"comparator offset with mismatch on {variant}\n{header}\n{switches}\n{switched}\n{bench}")
        log = mismatch_groups.simulate(deck, environment)
        (folder / f"comparator_{variant}.log").write_text(log)
        if mismatch_groups.failed(log) or "offset_signed_mv = " not in log:
            failures.append(variant)
            continue
        found = mismatch_groups.figures(log, ("offset_signed_mv",), "comparator_groups")
        print(f"{variant}_offset_mv = {found['offset_signed_mv']:.6g}")
    if failures:
        raise SystemExit(f"comparator_groups: no offset from {', '.join(failures)}")


if __name__ == "__main__":
    sys.exit(main())
