import pytest

from measure import group_table, mismatch_groups

NETLIST = """.subckt amp vdd vss inp inn out
xm1 out inp src vss sg13_lv_nmos w=2u l=1u ng=2
xm2 outb inn src vss sg13_lv_nmos w=2u l=1u ng=2
xr1 out vdd rhigh w=0.5u l=10u b=0
cwire out vss 1f
.ends
.subckt other a vss
xq a a vss vss sg13_lv_nmos w=1u l=1u
.ends""".splitlines()

GROUPS = mismatch_groups.in_cell("amp", pair=r"xm[12]$", rest=r"x\w+$")


def test_every_grouped_device_gets_its_switch_and_a_shorted_copy_with_the_complement():
    lines = mismatch_groups.with_group_switches(NETLIST, GROUPS, "test")
    assert "xm1 out inp src vss sg13_lv_nmos w=2u l=1u ng=2 mm_ok={mm_pair}" in lines
    assert lines[lines.index("xm1 out inp src vss sg13_lv_nmos w=2u l=1u ng=2 mm_ok={mm_pair}") + 1] == \
        "xm1_draw vss vss vss vss sg13_lv_nmos w=2u l=1u ng=2 mm_ok={1 - mm_pair}"
    assert "xr1 out vdd rhigh w=0.5u l=10u b=0 mm_ok={mm_rest}" in lines
    assert "xr1_draw vss vss rhigh w=0.5u l=10u b=0 mm_ok={1 - mm_rest}" in lines
    # capacitors draw nothing, and a cell that no group names keeps its devices as they are
    assert "cwire out vss 1f" in lines
    assert "xq a a vss vss sg13_lv_nmos w=1u l=1u" in lines
    assert len(lines) == len(NETLIST) + 3


def test_a_device_that_no_group_claims_stops_the_bench():
    with pytest.raises(SystemExit, match="xr1 of amp belongs to no group"):
        mismatch_groups.with_group_switches(NETLIST, mismatch_groups.in_cell("amp", pair=r"xm[12]$"), "test")


def test_switches_and_variants():
    assert mismatch_groups.switch_parameters(GROUPS, {"rest"}) == ".param mm_pair = 0\n.param mm_rest = 1"
    assert mismatch_groups.variants(GROUPS) == {"all": {"pair", "rest"}, "pair": {"pair"}, "rest": {"rest"}}


def test_group_table_adds_the_groups_variances(tmp_path):
    values = {1: (1.0, 0.8, 0.2), 2: (-1.0, -0.6, -0.4), 3: (0.5, 0.5, 0.0)}
    for seed, (everything, pair, rest) in values.items():
        folder = tmp_path / "spec" / "bench" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"all_offset_mv = {everything}\npair_offset_mv = {pair}\nrest_offset_mv = {rest}\n")
    runs = group_table.read_runs(tmp_path, "bench", "offset_mv")
    lines = group_table.table("tt", runs["tt"], "mV")
    assert "| pair | 0.233 | 0.737 | 0.800 (1) |" in lines
    assert "largest difference of the all-on figure from the sum of the groups' figures: 0.0000 mV" in lines
