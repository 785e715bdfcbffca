import os
import shutil

import pytest

from tensiondoubler import datasheet_table

CASE = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(os.path.join(CASE, "values.csv"), folder / "spec" / "values.csv")
    shutil.copy(os.path.join(CASE, "report.json"), folder / "report.json")
    shutil.copy(os.path.join(CASE, "datasheet.md"), tmp_path / "datasheet.md")
    return tmp_path


def generate(run, *extra, runs=(), configs=()):
    configs = [option for config in [os.path.join(CASE, "config.toml"), *configs] for option in ("--config", config)]
    return datasheet_table.main([str(run / "run"), *runs, "--name", "case run", *configs, "--datasheet",
                                 str(run / "datasheet.md"), "--netlists", os.path.join(CASE, "netlist.spice"),
                                 "--top", "top", "--pending", os.path.join(CASE, "pending"), *extra])


def table_rows(path):
    text = path.read_text()
    inside = text.split(datasheet_table.BEGIN)[1].split(datasheet_table.END)[0]
    return {tuple(cell.strip() for cell in line.strip("|").split("|")[:3]): [cell.strip() for cell in
            line.strip("|").split("|")] for line in inside.splitlines() if line.startswith("| ") and "---" not in line}


def test_known_run_fills_every_row(run):
    assert generate(run) == 0
    text = (run / "datasheet.md").read_text()
    assert "stale" not in text and "Text after the table.\n" in text
    assert "Generated from the sign-off run case run, which ended in SIGNOFF FAIL for config." in text
    rows = table_rows(run / "datasheet.md")
    assert rows[("vout_hi", "Output at 1 mA", "VIN 1.08 V")][3:] == ["1.9 V min", "1.987", "1.885 missed",
                                                                     "schematic, core extracted"]
    assert rows[("ripple_hi", "Ripple at 1 mA", "VIN 1.32 V")][4:6] == ["29.0", "34.9"]
    assert rows[("gap", "Gap, mean less three sigma", "")][4:6] == ["1.17", "1.60"]
    assert rows[("iq_idle", "No-load input current", "")][-1] == \
        "no value in this run: 1 of 1 runs gave no value: at tt, ngspice stopped"
    assert rows[("model_agreement", "Model against transistors", "")][-1] == \
        "not yet measured: the model bench is not built"
    assert rows[("eff_typical", "Efficiency at typical", "VIN 1.2 V")][3:6] == ["75 % min (stretch)", "72.9 missed", ""]


def test_worst_is_picked_in_either_order():
    low = {"min": 0.5}
    high = {"max": 50}
    for pairs in ([(1.2, "a"), (0.9, "b")], [(0.9, "b"), (1.2, "a")]):
        assert datasheet_table.worst(low, pairs) == (0.9, "b")
        assert datasheet_table.worst(high, pairs) == (1.2, "a")


def test_where_is_split_into_corner_and_conditions():
    assert datasheet_table.split_where("ss_hot vdd=1.32", "x") == ("ss_hot", "vdd=1.32")
    assert datasheet_table.split_where("tt, sigma/mean of 30 samples", "x") == ("tt", "")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.split_where("tt vdd", "x")


@pytest.mark.parametrize("line, message", [
    ("vout_hi,tt vdd=1.08,not-a-number,V,schematic", "not a number"),
    ("vout_hi,tt vdd=1.08,nan,V,schematic", "is nan"),
    ("vout_hi,tt vdd=1.08,1.9,V", "4 fields"),
    ("vout_typo,tt vdd=1.08,1.9,V,schematic", "not in the configuration"),
    ("vout_hi,,1.9,V,schematic", "is not a corner"),
])
def test_garbled_values_fail(run, capsys, line, message):
    with open(run / "run" / "spec" / "values.csv", "a") as handle:
        handle.write(line + "\n")
    before = (run / "datasheet.md").read_text()
    assert generate(run) == 1
    assert message in capsys.readouterr().err
    assert (run / "datasheet.md").read_text() == before


def test_missing_values_fail(run, capsys):
    os.remove(run / "run" / "spec" / "values.csv")
    assert generate(run) == 1
    assert "no spec/values.csv" in capsys.readouterr().err


def test_wrong_header_fails(run, capsys):
    path = run / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value", "row,value,where", 1))
    assert generate(run) == 1
    assert "first line" in capsys.readouterr().err


def test_garbled_report_fails(run, capsys):
    (run / "run" / "report.json").write_text("{\"verdict\": ")
    assert generate(run) == 1
    assert "not a signoff report" in capsys.readouterr().err


def test_run_without_report_says_so(run):
    os.remove(run / "run" / "report.json")
    assert generate(run) == 0
    assert "which ended in no report for config." in (run / "datasheet.md").read_text()


def test_markers_missing_or_doubled_fail(run, capsys):
    path = run / "datasheet.md"
    path.write_text(path.read_text().replace(datasheet_table.END, ""))
    assert generate(run) == 1
    path.write_text(datasheet_table.BEGIN + "\n" + datasheet_table.BEGIN + "\n" + datasheet_table.END + "\n")
    assert generate(run) == 1
    assert "exactly one" in capsys.readouterr().err


def test_included_files_add_their_rows(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n\n[[spec]]\nname = "a"\nfigure = "hi.x"\nmax = 1\n')
    (tmp_path / "main.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n\n[[bench]]\nname = "hi"\n')
    config = datasheet_table.read_config(str(tmp_path / "main.toml"))
    assert [row["name"] for row in config["spec"]] == ["a"] and config["corner"] == ["tt"] and config["bench"] == ["hi"]
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_config(str(tmp_path / "none.toml"))


def test_mim_area_counts_every_instance():
    cells = datasheet_table.subcircuits([os.path.join(CASE, "netlist.spice")])
    assert datasheet_table.mim_area_um2(cells, "top") == pytest.approx(5625 + 2 * 100)
    assert datasheet_table.mim_area_um2(cells, "unit") == pytest.approx(100)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.mim_area_um2(cells, "broken")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.mim_area_um2(cells, "none")


def test_area_line_names_the_recommended_total(run, capsys):
    assert generate(run) == 0
    area = (run / "datasheet.md").read_text().split(datasheet_table.AREA_BEGIN)[1]
    assert "0.006 mm2 in total (unit 200 um2, 5,625 um2 at the top level)" in area
    assert "0.0 times" in area and "0.1748 mm2" in area
    path = run / "datasheet.md"
    path.write_text(path.read_text().replace(datasheet_table.AREA_END, ""))
    assert generate(run) == 1
    assert "end of area" in capsys.readouterr().err


def test_block_runs_join_the_table(run, tmp_path):
    block = tmp_path / "block"
    (block / "spec").mkdir(parents=True)
    (block / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nswitch_ron,tt,13.3,ohm,layout\n"
                                               "switch_ron,ss_cold,15.6,ohm,layout\n")
    (tmp_path / "block.toml").write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_cold"\n\n[[bench]]\n'
                                         'name = "switches_row"\n\n[[spec]]\nname = "switch_ron"\n'
                                         'figure = "switches_row.ron_ohm"\nmax = 22\nunit = "ohm"\n')
    assert generate(run, runs=[str(block)], configs=[str(tmp_path / "block.toml")]) == 0
    rows = table_rows(run / "datasheet.md")
    assert rows[("switch_ron", "switch_ron", "")][3:] == ["22 ohm max", "13.3", "15.6", "extracted layout"]
    assert "SIGNOFF FAIL for config, no report for block." in (run / "datasheet.md").read_text()
    assert generate(run, runs=[str(block)]) == 1


def test_a_row_in_two_configurations_fails(run, capsys):
    assert generate(run, runs=[str(run / "run")], configs=[os.path.join(CASE, "config.toml")]) == 1
    assert "earlier configuration" in capsys.readouterr().err


def test_a_pending_row_gives_its_reason(run):
    pending = run / "pending"
    pending.write_text("config:spec:vout_hi     not this row\nconfig:spec:iq_idle     the idle deck is being mended\n")
    assert generate(run, "--pending", str(pending)) == 0
    rows = table_rows(run / "datasheet.md")
    assert rows[("iq_idle", "No-load input current", "")][-1] == "not yet measured: the idle deck is being mended"
    assert rows[("vout_hi", "Output at 1 mA", "VIN 1.08 V")][4] == "1.987"


def test_bars_in_a_cell_are_escaped():
    assert datasheet_table.cell_text("largest |VGS|") == "largest \\|VGS\\|"
