import csv

import pytest

from measure import datasheet, results

ROWS = "row,where,value,unit,netlist\n"


def write_values(folder, configuration, lines, logs=None, report='{"figures": {}}'):
    spec = folder / configuration / "spec"
    spec.mkdir(parents=True)
    (folder / configuration / "report.json").write_text(report)
    (spec / "values.csv").write_text(ROWS + "".join(line + "\n" for line in lines))
    for (bench, corner), text in (logs or {}).items():
        run = spec / bench / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def test_worst_follows_the_bound_in_both_orders():
    least = {"name": "gain", "min": 8}
    most = {"name": "offset", "max": 8}
    assert datasheet.worst([14.7, 10.4], least) == 10.4
    assert datasheet.worst([10.4, 14.7], least) == 10.4
    assert datasheet.worst([1.2, 2.2], most) == 2.2
    assert datasheet.worst([2.2, 1.2], most) == 2.2
    assert datasheet.worst([3.6, 5.1], {"name": "offset_untrimmed"}) == 5.1
    assert datasheet.worst([30.7, 24.9], {"name": "lo_rejection_mismatch"}) == 24.9


def test_meets_catches_either_bound():
    assert datasheet.meets(10.4, {"min": 8})
    assert not datasheet.meets(7.9, {"min": 8})
    assert not datasheet.meets(8.1, {"max": 8})


def test_results_keep_rows_seeds_and_nominal_figures(tmp_path):
    write_values(tmp_path, "gopmix", ["offset_trimmed,tt sample 7,1.24,mV,schematic", "conversion_gain,ss,18.6,dB,schematic"],
                 {("mixer", "ss"): "noise\nconv_gain_db = 18.6\nibias_v             =  2.57780e-01 from=  5.0e-06 to=  1.0e-05\n", ("mixer", "tt_sample_7"): "trimmed_mv = 1.24\n"})
    write_values(tmp_path, "gilbert_core", ["core_conversion_gain,ff,10.55,dB,schematic"], {("core", "ff"): "tail_v = 0.2\n"},
                 '{"figures": {"spec.core_conversion_gain": 10.55, "gilbert_core.area_um2": 4196.1}}')
    table = results.collect(tmp_path)
    found = {(entry["kind"], entry["name"], entry["corner"], entry["seed"]): float(entry["value"]) for entry in table}
    assert found[("row", "offset_trimmed", "tt", "7")] == 1.24
    assert found[("figure", "mixer.conv_gain_db", "ss", "")] == 18.6
    assert found[("figure", "core.tail_v", "ff", "")] == 0.2
    assert found[("figure", "mixer.ibias_v", "ss", "")] == 0.25778
    assert found[("figure", "gilbert_core.area_um2", "", "")] == 4196.1
    assert not any(name == "mixer.trimmed_mv" for _, name, _, _ in found)
    assert not any(name.startswith("spec.") for _, name, _, _ in found)


def test_results_fail_on_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(results.ResultsError):
        results.collect(tmp_path)
    write_values(tmp_path, "gopmix", ["offset_trimmed,tt sample seven,1.24,mV,schematic"], {("mixer", "tt"): "a = 1\n"})
    write_values(tmp_path, "gilbert_core", ["core_conversion_gain,ff,10.55,dB,schematic"], {("core", "ff"): "b = 2\n"})
    with pytest.raises(results.ResultsError):
        results.collect(tmp_path)


def test_a_missing_figure_stops_the_datasheet(tmp_path, capsys):
    table = tmp_path / "signoff.csv"
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, results.COLUMNS)
        writer.writeheader()
        writer.writerow({"configuration": "gopmix", "kind": "figure", "name": "mixer.supply_ua", "corner": "tt",
                         "seed": "", "value": "18.3", "unit": ""})
    records = tmp_path / "records.csv"
    records.write_text("name,value,unit,corner,run,netlist\ncrossing.conv_gain_db,9.95,dB,ff,make crossings,extracted\n")
    code = datasheet.main(["--results", str(table), "--records", str(records), "--out", str(tmp_path / "datasheet.md")])
    assert code == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_a_garbled_results_line_stops_the_datasheet(tmp_path):
    table = tmp_path / "signoff.csv"
    table.write_text("configuration,kind,name,corner,seed,value,unit\ngopmix,figure,mixer.supply_ua,tt,,eighteen,\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.Results(datasheet.read_csv(table))


# power-down figures and rows for a committed sign-off run that predates them; never written into doc/results
POWER_DOWN_FIGURES = {"mixer.powerdown_ua": (0.021, 0.004, 0.061), "mixer.wake_time_us": (2.9, 3.4, 2.2),
                      "mixer.wake_diff_us": (1.2, 1.6, 0.8), "mixer.wake_cm_us": (2.9, 3.4, 2.2)}
POWER_DOWN_ROWS = ("powerdown_current", "powerdown_current_corners", "wake_time", "wake_time_seeds",
                   "logic_current_powerdown")


def power_down_entries(wake_seeds=((1, 4.1), (2, 6.3)), missing=()):
    """Results lines of the power-down rows and figures, as a sign-off run would give them."""
    lines = [("row", "powerdown_current", "tt", "", 0.021), ("row", "logic_current_powerdown", "tt", "", 0.011),
             ("figure", "flow.current_powerdown_ua", "tt", "", 0.011)]
    for index, corner in enumerate(datasheet.CORNERS):
        lines += [("row", "powerdown_current_corners", corner, "", POWER_DOWN_FIGURES["mixer.powerdown_ua"][index]),
                  ("row", "wake_time", corner, "", POWER_DOWN_FIGURES["mixer.wake_time_us"][index])]
        lines += [("figure", name, corner, "", values[index]) for name, values in POWER_DOWN_FIGURES.items()]
        lines += [("row", "wake_time_seeds", corner, str(seed), value) for seed, value in wake_seeds]
    return [{"configuration": "gopmix", "kind": kind, "name": name, "corner": corner, "seed": seed,
             "value": str(value), "unit": ""} for kind, name, corner, seed, value in lines
            if (name, corner) not in missing]


def with_power_down(table):
    extra = datasheet.Results(power_down_entries(wake_seeds=[(seed, 2.0 + 0.1 * seed) for seed in range(1, 21)]))
    for key, value in extra.figures.items():
        table.figures.setdefault(key, value)
    for key, entries in extra.rows.items():
        table.rows.setdefault(key, entries)
    return table


def power_down_specs():
    specs = datasheet.read_specs((("gopmix", "signoff/gopmix.toml"),))
    found = [(configuration, spec) for configuration, spec in specs if spec["name"] in POWER_DOWN_ROWS]
    assert sorted(spec["name"] for _, spec in found) == sorted(POWER_DOWN_ROWS)
    return found


def committed_rows():
    table = with_power_down(datasheet.Results(datasheet.read_csv("doc/results/signoff.csv")))
    specs = datasheet.read_specs((("gopmix", "signoff/gopmix.toml"), ("gilbert_core", "signoff/gilbert_core.toml")))
    # a row added after the committed sign-off run has no result until the next one
    specs = [(configuration, spec) for configuration, spec in specs if (configuration, spec["name"]) in table.rows]
    return table, datasheet.judged_rows(table, specs, datasheet.read_pending("signoff/pending"))


def test_the_readme_section_is_replaced_and_the_rest_kept():
    before = "# Title\r\n\nkept above, 14.7 dB\n"
    after = "\nkept below\n\n| a | b |\n"
    readme = before + datasheet.README_BEGIN + "\nold table\nold figure 3163 s\n" + datasheet.README_END + after
    spliced = datasheet.splice(readme, "\nnew table\n")
    assert spliced == before + datasheet.README_BEGIN + "\n\nnew table\n" + datasheet.README_END + after
    assert datasheet.splice(spliced, "\nnew table\n") == spliced


@pytest.mark.parametrize("markers", [
    [],
    [datasheet.README_BEGIN],
    [datasheet.README_END],
    [datasheet.README_END, datasheet.README_BEGIN],
    [datasheet.README_BEGIN, datasheet.README_END, datasheet.README_BEGIN, datasheet.README_END],
    [datasheet.README_BEGIN, datasheet.README_BEGIN, datasheet.README_END],
])
def test_missing_or_doubled_markers_stop_the_generator(markers):
    readme = "# Title\n\n" + "".join(marker + "\ntext\n" for marker in markers)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.splice(readme, "\nnew table\n")


def test_a_readme_without_markers_is_left_alone(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\n## Results\n\nhand-typed table\n")
    code = datasheet.main(["--out", str(tmp_path / "datasheet.md"), "--readme", str(readme)])
    assert code == 1
    assert "marker" in capsys.readouterr().err
    assert readme.read_text() == "# Title\n\n## Results\n\nhand-typed table\n"
    assert not (tmp_path / "datasheet.md").exists()


def table_cells(text, name):
    line = next(line for line in text.splitlines()
                if line.startswith("| ") and (f"({name})" in line or f"({name}, " in line))
    return line.split(" | ")[2:5]


def test_the_readme_and_the_datasheet_print_the_same_figure():
    table, rows = committed_rows()
    records = datasheet.read_records("doc/results/records.csv")
    crossings = sorted({corner for name, corner in records if name == "crossing.conv_gain_db"})
    sheet = datasheet.document(table, records, rows, crossings)
    readme = datasheet.readme_section(table, rows)
    for row in rows:
        assert table_cells(readme, row.name) == table_cells(sheet, row.name)
    worst_seed = max(value for corner, _, value in table.rows[("gopmix", "offset_trimmed")] if corner == "tt")
    assert table_cells(readme, "offset_trimmed")[0] == f"{datasheet.number(worst_seed)} mV"


def test_the_reset_test_and_the_logic_bench_name_their_own_runs():
    _, rows = committed_rows()
    simulated = {row.name: row.simulated for row in rows}
    assert simulated["logic_reset"] == "RTL alone in Icarus"
    assert simulated["logic_bench"] == "RTL in Icarus against the model at tt"


def row_line(table, name):
    return next(line for line in table.splitlines() if f"({name})" in line or f"({name}, " in line)


@pytest.mark.parametrize("wake_seeds", [((1, 4.1), (2, 6.3)), ((1, 6.3), (2, 4.1))])
def test_the_power_down_rows_print_with_units_and_netlists(wake_seeds):
    results = datasheet.Results(power_down_entries(wake_seeds))
    table = datasheet.row_table(datasheet.judged_rows(results, power_down_specs(), {}))
    assert row_line(table, "powerdown_current").endswith(
        "| at most 0.08 uA | 0.021 uA |  |  | extracted core | met |")
    assert row_line(table, "powerdown_current_corners").endswith(
        "| reported | 0.021 uA | 0.004 uA | 0.061 uA | extracted core | reported |")
    assert row_line(table, "wake_time").endswith(
        "| at most 10 us | 2.90 us | 3.40 us | 2.20 us | extracted core | met |")
    assert row_line(table, "wake_time_seeds, worst of 20 seeds").endswith(
        "| at most 10 us | 6.30 us | 6.30 us | 6.30 us | extracted core | met |")
    assert row_line(table, "logic_current_powerdown").endswith(
        "| at most 0.02 uA | 0.011 uA |  |  | routed layout | met |")


def test_a_wake_up_over_its_limit_is_unmet():
    rows = datasheet.judged_rows(datasheet.Results(power_down_entries(((1, 4.1), (2, 11.0)))), power_down_specs(), {})
    assert {row.name: row.status for row in rows}["wake_time_seeds"] == "unmet"


@pytest.mark.parametrize("missing, message", [
    (tuple(("wake_time_seeds", corner) for corner in datasheet.CORNERS), "row wake_time_seeds is missing"),
    ((("powerdown_current", "tt"),), "row powerdown_current is missing"),
    ((("logic_current_powerdown", "tt"),), "row logic_current_powerdown is missing"),
])
def test_a_missing_power_down_row_stops_the_datasheet(missing, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.judged_rows(datasheet.Results(power_down_entries(missing=missing)), power_down_specs(), {})


def test_a_pending_power_down_row_needs_no_result():
    results = datasheet.Results(power_down_entries(missing=(("logic_current_powerdown", "tt"),)))
    rows = datasheet.judged_rows(results, power_down_specs(),
                                 {"gopmix:spec:logic_current_powerdown": "the flow's power report in pd is not run"})
    assert {row.name: row.status for row in rows}["logic_current_powerdown"] == "pending"


def test_the_power_down_section_names_its_figures_and_runs():
    table, rows = committed_rows()
    records = datasheet.read_records("doc/results/records.csv")
    crossings = sorted({corner for name, corner in records if name == "crossing.conv_gain_db"})
    sheet = datasheet.document(table, records, rows, crossings)
    section = sheet.split("## Power-down")[1].split("\n## ")[0]
    assert "figures/mixer_wake.png" in section and "mixer bench, extracted core" in section
    worst = [max(value for where, _, value in table.rows[("gopmix", "wake_time_seeds")] if where == corner)
             for corner in datasheet.CORNERS]
    line = next(line for line in section.splitlines() if line.startswith("| Wake-up time, worst of"))
    assert [cell.split(",")[0] for cell in line.split(" | ")[1:]] == [datasheet.number(value) for value in worst]
    assert f"{datasheet.number(table.figure('flow.current_powerdown_ua'))} uA in power-down" in section
    assert "| pd | input |" in sheet


@pytest.mark.parametrize("name", ["mixer.powerdown_ua", "mixer.wake_cm_us", "flow.current_powerdown_ua"])
def test_a_datasheet_without_a_power_down_figure_stops(name):
    table = with_power_down(datasheet.Results(datasheet.read_csv("doc/results/signoff.csv")))
    datasheet.power_down(table)
    del table.figures[("gopmix", name, "tt")]
    with pytest.raises(datasheet.DatasheetError, match=f"{name} at tt is missing"):
        datasheet.power_down(table)
