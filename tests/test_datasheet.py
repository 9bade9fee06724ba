"""meegap.datasheet: rows, the commit check, model cards and missing inputs."""

import hashlib
import importlib.util
import shutil

import pytest

from conftest import CASES, ROOT
from meegap import datasheet as ds

HERE = CASES / "datasheet"


def case_rows():
    limits = ds.load_toml(HERE / "rows" / "limits.toml")
    return {row.name: row for row in ds.rows_of(limits, ds.corner_names(limits, "limits"), "A", locked=True)}


def cells(name):
    rows = case_rows()
    values = ds.read_values(HERE / "rows" / "values.csv")
    statuses = ds.read_statuses(HERE / "rows" / "table.md")
    row = rows[name]
    return ds.table_row(row, values, ds.verdict_of(row, statuses), "extracted core")


# rows

def test_a_max_row_gives_the_largest_value_at_each_corner():
    assert cells("tempco") == ["Tempco", "≤ 60", "ppm/C", "16.1", "37.6", "48.1", "extracted core", "A", "met"]


def test_a_min_row_gives_the_smallest_value():
    assert cells("psrr")[3:6] == ["52.35", "57.5", "54.2"]


def test_a_window_gives_both_ends_or_one_value():
    assert cells("offset")[1] == "-30 .. 30"
    assert cells("offset")[3:6] == ["-2.044 .. 5.477", "17.46", "-8.16 .. -5.068"]


def test_a_corner_the_row_does_not_judge_is_a_dash():
    assert cells("vref")[3:6] == ["0.6004", "—", "—"]


def test_a_stretch_row_says_so_with_signoffs_status():
    row = cells("tempco_30")
    assert row[0] == "Tempco, tight (stretch)"
    assert row[-1] == "missed (stretch)"


def test_a_corner_without_a_value_fails():
    row = case_rows()["tempco_30"]
    values = ds.read_values(HERE / "rows" / "values.csv")
    values["tempco_30"] = [item for item in values["tempco_30"] if item[0] != "slow"]
    with pytest.raises(ds.DatasheetError, match="no value at slow"):
        ds.table_row(row, values, "met", "extracted core")


def test_a_row_the_run_lacks_fails():
    row = case_rows()["tempco"]
    with pytest.raises(ds.DatasheetError, match="holds no value"):
        ds.table_row(row, {}, "met", "extracted core")


def test_a_row_signoff_did_not_measure_is_written_so():
    row = case_rows()["tempco_30"]
    cells = ds.table_row(row, {}, "not measured (stretch)", "extracted core")
    assert cells[3:6] == ["not measured"] * 3 and cells[-1] == "not measured (stretch)"
    assert ds.table_row(case_rows()["vref"], {}, "not measured", "extracted core")[3:6] == ["not measured", "—", "—"]


def test_a_unit_that_differs_from_the_rows_fails():
    row = case_rows()["vref"]
    with pytest.raises(ds.DatasheetError, match="unit"):
        ds.table_row(row, {"vref": [("tt", "tt rsel=0", 600.4, "mV")]}, "met", "extracted core")


def test_a_value_that_is_no_number_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvref,tt rsel=0,,V,schematic\n")
    with pytest.raises(ds.DatasheetError, match="has no number"):
        ds.read_values(path)


def test_a_row_missing_from_the_table_fails():
    row = case_rows()["tempco"]
    with pytest.raises(ds.DatasheetError, match="no line 'Tempco'"):
        ds.verdict_of(row, {})


def test_the_source_follows_the_run_folders_cells(tmp_path):
    extracted = "* mg_core, extracted by the project\n* mg_core\n.subckt mg_core VDD VSS\n.ends\n"
    schematic = "* mg_core\n.subckt mg_core VDD VSS\n.ends\n"
    for bench, text in (("tempco", extracted), ("line", schematic), ("amp", ".subckt mg_amp VDD VSS\n.ends\n")):
        (tmp_path / bench / "tt_rsel_0").mkdir(parents=True)
        (tmp_path / bench / "tt_rsel_0" / "cells.spice").write_text(text)
    assert ds.source_of("tempco", tmp_path) == "extracted core"
    assert ds.source_of("line", tmp_path) == "schematic"
    assert ds.source_of("amp", tmp_path) == "schematic (amplifier alone)"
    assert ds.source_of("model", HERE / "run" / "spec") == "model against extracted core"
    (tmp_path / "tempco" / "tt_rsel_1").mkdir()
    with pytest.raises(ds.DatasheetError, match="cells.spice does not exist"):
        ds.source_of("tempco", tmp_path)
    (tmp_path / "tempco" / "tt_rsel_1" / "cells.spice").write_text(schematic)
    with pytest.raises(ds.DatasheetError, match="some runs hold the extracted"):
        ds.source_of("tempco", tmp_path)


def test_a_run_folder_without_its_raw_file_fails(tmp_path):
    (tmp_path / "tempco" / "tt_rsel_0_vdd_1.08").mkdir(parents=True)
    with pytest.raises(ds.DatasheetError, match="tempco.raw does not exist"):
        ds.raw_runs(tmp_path, "tempco", ds.plots.TEMPCO_RUNS)


# commit check

def test_inputs_equal_to_head_name_the_commit(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "core.gds").write_bytes(b"drawn")
    head = {"spice/a.spice": b"a"}
    inputs = {"spice/a.spice": hashlib.sha256(b"a").hexdigest(), "build/core.gds": hashlib.sha256(b"drawn").hexdigest()}
    assert ds.input_differences(inputs, tmp_path, lambda root, path: head.get(path)) == []


def test_inputs_that_differ_or_are_absent_are_named(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "core.gds").write_bytes(b"drawn again")
    head = {"spice/a.spice": b"a, edited"}
    inputs = {"spice/a.spice": hashlib.sha256(b"a").hexdigest(), "spice/gone.spice": "0" * 64,
              "build/core.gds": hashlib.sha256(b"drawn").hexdigest(), "build/none.spice": "0" * 64}
    assert ds.input_differences(inputs, tmp_path, lambda root, path: head.get(path)) == [
        "build/core.gds", "build/none.spice (absent)", "spice/a.spice", "spice/gone.spice (absent)"]


def test_a_file_under_build_is_read_from_disk_not_from_git(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "x").write_bytes(b"x")

    def show(root, path):
        raise AssertionError(f"git asked for {path}")

    assert ds.input_differences({"build/x": hashlib.sha256(b"x").hexdigest()}, tmp_path, show) == []


def test_a_report_without_inputs_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"name": "meegap", "verdict": "PASS"}')
    with pytest.raises(ds.DatasheetError, match="lists no inputs"):
        ds.read_run("A", tmp_path, "meegap", tmp_path, "abc1234")


def test_a_report_of_another_configuration_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"name": "mg_core", "inputs": {"a": "0"}}')
    with pytest.raises(ds.DatasheetError, match="not of meegap"):
        ds.read_run("A", tmp_path, "meegap", tmp_path, "abc1234")


# model cards

def test_the_card_figure_and_run_lines_are_read():
    figures, command, date, commit = ds.parse_card((HERE / "model" / "meegap_slow.mod").read_text())
    assert figures["err_mv_dense_rsel1"] == ("0.36", "mV", "largest model error, 1 C steps, 0.8 V range")
    assert figures["points"] == ("166", "count", "temperatures of the dense sweep")
    assert (command, date, commit) == ("make model CORNER=slow", "2000-01-01", "0000000")


def test_a_command_with_commas_keeps_them():
    text = "* figure e = 1 mV: x\n* run: make model CORNER=tt, SEED=1, 2000-01-01, commit abc1234\n.model m r\n"
    assert ds.parse_card(text)[1:] == ("make model CORNER=tt, SEED=1", "2000-01-01", "abc1234")


@pytest.mark.parametrize("text, message", [
    ("* figure e = 1 mV\n* run: make model, 2000-01-01, commit abc\n.model m r\n", "is not '\\* figure"),
    ("* figure e = one mV: x\n* run: make model, 2000-01-01, commit abc\n.model m r\n", "has no number"),
    ("* figure e = 1 mV: x\n.model m r\n", "0 '\\* run:' lines"),
    ("* figure e = 1 mV: x\n* run: make model 2000-01-01\n.model m r\n", "is not '\\* run:"),
    ("* figure e = 1 mV: x\n* run: make model, 2000-01-01, commit abc\n", "no .model card"),
    ("* run: make model, 2000-01-01, commit abc\n.model m r\n", "no '\\* figure' line"),
    ("* figure e = 1 mV: x\n* figure e = 2 mV: y\n* run: make model, 2000-01-01, commit abc\n.model m r\n", "given twice"),
])
def test_a_card_that_can_not_be_read_fails(text, message):
    with pytest.raises(ds.DatasheetError, match=message):
        ds.parse_card(text)


def test_every_corner_needs_its_card(tmp_path):
    shutil.copy(HERE / "model" / "meegap_tt.mod", tmp_path)
    with pytest.raises(ds.DatasheetError, match="meegap_slow.mod does not exist"):
        ds.read_cards(tmp_path)


def test_cards_with_other_figures_fail(tmp_path):
    for corner in ds.CORNERS:
        shutil.copy(HERE / "model" / f"meegap_{corner}.mod", tmp_path)
    path = tmp_path / "meegap_fast.mod"
    path.write_text(path.read_text().replace("* figure points", "* figure count"))
    with pytest.raises(ds.DatasheetError, match="gives figures"):
        ds.read_cards(tmp_path)


# model runs

def test_the_model_runs_are_read_and_drawn(tmp_path):
    runs = ds.read_model_runs(HERE / "run" / "spec")
    assert sorted(runs) == [(corner, rsel) for corner in sorted(ds.CORNERS) for rsel in ds.RANGES]
    (temp, transistors, model), params = runs["slow", 1]
    assert temp[0] == -40 and temp[-1] == 125
    assert params["gain"] == 7.47
    ds.plots.save(ds.model_figure(runs, "Model against transistors"), tmp_path / "model.png")
    assert (tmp_path / "model.png").stat().st_size > 1000


def test_a_missing_model_run_fails(tmp_path):
    shutil.copytree(HERE / "run" / "spec" / "model", tmp_path / "model")
    shutil.rmtree(tmp_path / "model" / "fast_rsel_1")
    with pytest.raises(ds.DatasheetError, match="no run at fast rsel=1"):
        ds.read_model_runs(tmp_path)
    with pytest.raises(ds.DatasheetError, match="no runs of the model bench"):
        ds.read_model_runs(tmp_path / "nothing")


def test_a_model_curve_with_another_header_fails(tmp_path):
    shutil.copytree(HERE / "run" / "spec" / "model", tmp_path / "model")
    path = tmp_path / "model" / "tt_rsel_0" / ds.MODEL_CURVE
    path.write_text(path.read_text().replace("vref_model_v", "vref_v"))
    with pytest.raises(ds.DatasheetError, match="the header is not"):
        ds.read_model_runs(tmp_path)


def test_a_model_curve_short_of_the_range_fails(tmp_path):
    shutil.copytree(HERE / "run" / "spec" / "model", tmp_path / "model")
    path = tmp_path / "model" / "tt_rsel_0" / ds.MODEL_CURVE
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ds.DatasheetError, match="not -40..125 C"):
        ds.read_model_runs(tmp_path)


# pending and faults

def test_pending_rows_are_read():
    assert ds.read_pending(HERE / "pending") == [
        ("meegap:faults:cc_tenth", "a listed miss: the phase margin stays above 50 deg"),
        ("make-model", "the model is not built")]


def test_a_fault_is_told_by_its_patch_head(tmp_path):
    assert ds.fault_summary(ROOT / "tests" / "faults" / "q2_emitter_open.patch").startswith("the first Q2 unit")
    (tmp_path / "x.patch").write_text("--- a/x\n+++ b/x\n")
    with pytest.raises(ds.DatasheetError, match="does not begin with"):
        ds.fault_summary(tmp_path / "x.patch")


def test_a_fault_without_a_result_fails():
    with pytest.raises(ds.DatasheetError, match="no faults result for cc_tenth"):
        ds.fault_rows([{"patch": "tests/faults/cc_tenth.patch", "fails": "spec:pm"}], {"checks": {}}, ROOT, "meegap")


# missing inputs

def test_missing_runs_and_cards_are_named(tmp_path, capsys):
    code = ds.main([str(tmp_path / "meegap"), str(tmp_path / "mg_core"), "--models", str(tmp_path / "model"),
                    "--out", str(tmp_path / "doc")])
    err = capsys.readouterr().err
    assert code == 1
    for name in ("meegap/report.json", "mg_core/spec/values.csv", "meegap_tt.mod", "meegap/spec/model",
                 "meegap/spec/startup", "meegap/spec/accuracy", "mg_core/spec/core_tc"):
        assert name in err
    assert not (tmp_path / "doc").exists()


def test_the_model_runs_alone_do_not_make_a_datasheet(tmp_path, capsys):
    shutil.copytree(HERE / "run", tmp_path / "meegap")
    code = ds.main([str(tmp_path / "meegap"), str(tmp_path / "mg_core"), "--models", str(HERE / "model"),
                    "--out", str(tmp_path / "doc")])
    err = capsys.readouterr().err
    assert code == 1
    assert "meegap/report.json" in err and "meegap/spec/tempco" in err
    assert "meegap/spec/model," not in err and "meegap_tt.mod" not in err
    assert not (tmp_path / "doc").exists()


# generated inputs

def test_the_generator_writes_the_committed_files(tmp_path):
    spec = importlib.util.spec_from_file_location("make_datasheet_cases", HERE / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    written = module.main(tmp_path)
    committed = sorted(str(path.relative_to(HERE)) for path in HERE.rglob("*")
                       if path.is_file() and path.name not in ("make_cases.py", "README.md") and "__pycache__" not in path.parts)
    assert sorted(written) == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (HERE / name).read_bytes(), f"{name} differs from what the generator writes"


def test_every_generated_file_that_can_hold_a_comment_says_so():
    for path in HERE.rglob("*"):
        if path.suffix in (".toml", ".mod", ".spice", ".md") and path.name != "README.md" or path.name == "pending":
            assert "generated by tests/cases/datasheet/make_cases.py" in path.read_text().splitlines()[0], path


def test_a_card_made_in_a_dirty_tree_names_its_commit_so():
    match = ds.RUN_LINE.match("* run: make model CORNER=tt (signoff sim ...), 2026-12-26, commit 60bbbb2-dirty")
    assert match and match["commit"] == "60bbbb2-dirty"
    assert not ds.RUN_LINE.match("* run: make model CORNER=tt, 2026-12-26, commit 60bbbb2-patched")


# mismatch samples of make mc

MC_FIRST = "# generated by make mc SEED={seed} (python3 -m meegap.mc) on 2000-01-01 00:00 UTC from hand-written test input\n"
MC_HEADER = "seed,figure,corner,rsel,vdd,sample,value\n"


def write_mc(folder, seed, tempcos=((20.0, 40.0, 70.0), (10.0, 30.0)), errors=((1.0, -4.5), (0.5, 2.0)), extra=""):
    """An mc_seedN.csv with tc_ppm at tt, 1.08 V and err_pct at slow, 1.08 V, both ranges."""
    lines = [MC_FIRST.format(seed=seed), MC_HEADER]
    for figure, corner, ranges in (("tc_ppm", "tt", tempcos), ("err_pct", "slow", errors)):
        for rsel, values in enumerate(ranges):
            lines += [f"{seed},{figure},{corner},{rsel},1.08,{10001 + index},{value}\n" for index, value in enumerate(values)]
    path = folder / f"mc_seed{seed}.csv"
    path.write_text("".join(lines) + extra)
    return path


def test_the_mismatch_files_are_read_in_order_of_seed(tmp_path):
    for seed in (10, 2):
        write_mc(tmp_path, seed)
    draws = ds.read_mismatch(tmp_path)
    assert [draw.seed for draw in draws] == [2, 10]
    assert (draws[0].command, draws[0].date) == ("make mc SEED=2", "2000-01-01 00:00 UTC")
    assert draws[1].values("tc_ppm", 0) == [20.0, 40.0, 70.0]
    assert draws[1].values("err_pct", 1) == [0.5, 2.0]
    assert ds.tempco_conditions(draws) == "tt, 1.08 V"


def test_the_mismatch_table_counts_the_samples_beyond_each_limit(tmp_path):
    write_mc(tmp_path, 3)
    tempco_row = case_rows()["tempco"]
    lines = ds.mismatch_lines(ds.read_mismatch(tmp_path), tempco_row, band=4.0)
    assert "come from `make mc` on the extracted core and not from CI (`make mc SEED=3` of 2000-01-01 00:00 UTC)" in lines[0]
    assert "| Tempco (ppm/C) | ≤ 60 | 3 | 0 | tt, 1.08 V | 3 | 43.3 | 25.2 | 70 | 1 |" in lines
    assert "| Tempco (ppm/C) | ≤ 60 | 3 | 1 | tt, 1.08 V | 2 | 20 | 14.1 | 30 | 0 |" in lines
    assert "| Accuracy error (%) | ±4 | 3 | 0 | slow, 1.08 V | 2 | -1.75 | 3.89 | -4.5 | 1 |" in lines
    assert "| Accuracy error (%) | ±4 | 3 | 1 | slow, 1.08 V | 2 | +1.25 | 1.06 | +2 | 0 |" in lines


def test_the_tempco_histogram_has_a_colour_a_seed_and_the_limit(tmp_path):
    for seed in (1, 2):
        write_mc(tmp_path, seed)
    figure = ds.tempco_histogram(ds.read_mismatch(tmp_path), "tempco", 60.0)
    for axis, count in zip(figure.axes, (3, 2)):
        assert axis.get_legend_handles_labels()[1] == [f"seed 1, {count} samples", f"seed 2, {count} samples"]
        colours = {tuple(patch.get_facecolor()[:3]) for patch in axis.patches}
        assert len(colours) == 2
        assert [tuple(line.get_xdata()) for line in axis.lines] == [(60.0, 60.0)]
    ds.plots.save(figure, tmp_path / "tempco.png")
    assert (tmp_path / "tempco.png").stat().st_size > 1000


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("# generated by", "# made by"), "the first line is not"),
    (lambda text: text.replace("SEED=5", "SEED=6"), "not SEED=5"),
    (lambda text: text.replace("rsel,vdd", "range,vdd"), "the header is not"),
    (lambda text: text.replace(",70.0\n", ",seventy\n"), "is not a number"),
    (lambda text: text.replace(",70.0\n", ",nan\n"), "not finite"),
    (lambda text: text.replace("5,tc_ppm,tt,0,1.08,10001", "6,tc_ppm,tt,0,1.08,10001"), "seed 6 in the file of seed 5"),
    (lambda text: text.replace("5,tc_ppm,tt,0,1.08,10001", "5,tc,tt,0,1.08,10001"), "figure 'tc'"),
    (lambda text: text.replace("5,tc_ppm,tt,0,1.08,10001", "5,tc_ppm,tt,2,1.08,10001"), "neither 0 nor 1"),
    (lambda text: text.replace("5,tc_ppm,tt,0,1.08,10002", "5,tc_ppm,tt,0,1.08,10001"), "given twice"),
    (lambda text: text + "5,tc_ppm,tt,0,1.08\n", "5 cells, not 7"),
    (lambda text: text + "\n", "0 cells, not 7"),
    (lambda text: "".join(line for line in text.splitlines(True) if ",tc_ppm,tt,1," not in line), "no tc_ppm at rsel=1"),
    (lambda text: "", "the first line is not"),
])
def test_a_malformed_mismatch_file_fails(tmp_path, edit, message):
    path = write_mc(tmp_path, 5)
    path.write_text(edit(path.read_text()))
    with pytest.raises(ds.DatasheetError, match=message):
        ds.read_mismatch(tmp_path)


def test_a_mismatch_file_named_otherwise_fails(tmp_path):
    write_mc(tmp_path, 5).rename(tmp_path / "mc_seed5_old.csv")
    with pytest.raises(ds.DatasheetError, match="is not named mc_seedN.csv"):
        ds.read_mismatch(tmp_path)


def test_no_mismatch_file_fails(tmp_path, capsys):
    with pytest.raises(ds.DatasheetError, match="holds no mc_seed"):
        ds.read_mismatch(tmp_path)
    code = ds.main([str(tmp_path / "meegap"), str(tmp_path / "mg_core"), "--models", str(HERE / "model"),
                    "--mismatch", str(tmp_path / "doc"), "--out", str(tmp_path / "doc")])
    assert code == 1
    assert str(tmp_path / "doc" / "mc_seed*.csv") in capsys.readouterr().err


def test_a_tempco_at_two_supplies_fails(tmp_path):
    write_mc(tmp_path, 1)
    write_mc(tmp_path, 2).write_text((tmp_path / "mc_seed2.csv").read_text().replace("tt,0,1.08", "tt,0,1.32"))
    with pytest.raises(ds.DatasheetError, match="2 corners and supplies, not one: tt 1.08 V, tt 1.32 V"):
        ds.tempco_conditions(ds.read_mismatch(tmp_path))
