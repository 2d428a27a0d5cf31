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


def committed_rows():
    table = datasheet.Results(datasheet.read_csv("doc/results/signoff.csv"))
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
