"""meegap.mc and meegap.ramps on run folders laid out as `signoff sim` leaves them."""

import csv
import re

import numpy as np
import pytest

from meegap import datasheet, mc, ramps
from meegap.measure import Unjudgeable
from meegap.runs import parse_folder


def run_folder(out, bench, name, post=None, log=None, command=None):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    if post is not None:
        (folder / "post.log").write_text(post)
    if log is not None:
        (folder / "run.log").write_text(log)
    if command is not None:
        (folder / "command.log").write_text(command)
    return folder


def accuracy_run(out, name, error, settle=20.0, regulates=1):
    run_folder(out, "accuracy", name, command=f"in_band = {int(abs(error) <= 4) * regulates}\nregulates = {regulates}\n"
               f"settle_us = {settle}\nvref_v = 0.8\nvref_typ_v = 0.8\nerr_pct = {error}\n")


def mismatch_outs(tmp_path, errors, tempcos, lines, supply=""):
    accuracy, tempco_line = tmp_path / "accuracy", tmp_path / "tempco_line"
    for index, error in enumerate(errors):
        accuracy_run(accuracy, f"slow_rsel_1{supply}_sample_{10001 + index}", error)
    for index, (tempco, line) in enumerate(zip(tempcos, lines)):
        run_folder(tempco_line, "mc_tempco", f"tt_rsel_1_vdd_1.08_sample_{10001 + index}",
                   post=f"tc_ppm = {tempco}\nvref_min_v = 0.79\nvref_max_v = 0.81\n", log="Doing analysis at TEMP = 27\nvs_125c_mv = 1\n")
        run_folder(tempco_line, "mc_line", f"tt_rsel_1_vdd_1.08_sample_{10001 + index}", post=f"line_pct_per_v = {line}\n")
    return str(accuracy), str(tempco_line)


def table_row(out, title):
    return next(line for line in out.splitlines() if line.startswith(f"| {title}")).split(" | ")


@pytest.mark.parametrize("flip", [False, True])
def test_spread_and_worst_of_known_samples(tmp_path, capsys, flip):
    """Unequal values in both orders: the worst is the largest magnitude, with its sign."""
    errors, tempcos, lines = [1.0, -3.0, 2.0, 4.5], [10.0, 70.0, 20.0, 30.0], [0.1, 0.3, 0.2, 1.5]
    if flip:
        errors, tempcos, lines = errors[::-1], tempcos[::-1], lines[::-1]
    assert mc.main([*mismatch_outs(tmp_path, errors, tempcos, lines), "--samples", "4"]) == 0
    out = capsys.readouterr().out
    accuracy = table_row(out, "Accuracy")
    assert accuracy[1] == "slow, rsel 1" and accuracy[2] == "4"
    assert float(accuracy[3]) == pytest.approx(1.125) and float(accuracy[4]) == pytest.approx(np.std(errors, ddof=1), rel=1e-3)
    assert float(accuracy[7]) == 4.5 and accuracy[9].rstrip(" |") == "1"
    tempco = table_row(out, "Tempco")
    assert tempco[1] == "tt, rsel 1, vdd 1.08" and float(tempco[7]) == 70 and tempco[9].rstrip(" |") == "1"
    line = table_row(out, "Line")
    assert float(line[3]) == pytest.approx(0.525) and float(line[7]) == 1.5 and line[9].rstrip(" |") == "1"


@pytest.mark.parametrize("flip", [False, True])
def test_power_up_table_counts_every_corner(tmp_path, capsys, flip):
    """The longest settling in either order, and the samples that do not regulate by number."""
    outs = mismatch_outs(tmp_path, [1.0, 2.0, 3.0], [10.0, 20.0, 30.0], [0.1, 0.2, 0.3])
    start = tmp_path / "slow_mos"
    runs = [(30.5, 1), (41.25, 1), (90.0, 0)]
    for index, (settle, regulates) in enumerate(runs[::-1] if flip else runs):
        accuracy_run(start, f"slow_mos_rsel_0_vdd_1.0_sample_{10001 + index}", 0.5, settle, regulates)
    assert mc.main([*outs, "--start", str(start), "--samples", "3"]) == 0
    out = capsys.readouterr().out
    assert "| slow, rsel 1 | 3 | 3 | 20 | 50 | none |" in out
    assert f"| slow_mos, rsel 0, vdd 1 | 3 | 2 | 90 | 50 | {10001 if flip else 10003} |" in out


def test_a_power_up_without_its_figures_fails(tmp_path, capsys):
    outs = mismatch_outs(tmp_path, [1.0, 2.0], [10.0, 20.0], [0.1, 0.2])
    start = tmp_path / "slow_mos"
    run_folder(start, "accuracy", "slow_mos_rsel_0_sample_10001", command="in_band = 1\nerr_pct = 0.1\n")
    run_folder(start, "accuracy", "slow_mos_rsel_0_sample_10002", command="accuracy: ngspice failed\n")
    assert mc.main([*outs, "--start", str(start), "--samples", "2"]) == 1
    assert "gave no regulates or settle_us" in capsys.readouterr().err


def test_worst_keeps_the_sign():
    assert mc.worst([1.0, -3.0, 2.0]) == -3.0
    assert mc.worst([-3.0, 3.0]) == -3.0


def test_a_missing_sample_fails(tmp_path, capsys):
    outs = mismatch_outs(tmp_path, [1.0, 2.0, 3.0], [10.0, 20.0, 30.0], [0.1, 0.2, 0.3])
    assert mc.main([*outs, "--samples", "4"]) == 1
    assert "3 samples of err_pct, not 4" in capsys.readouterr().err


def test_a_run_without_its_figure_fails(tmp_path, capsys):
    outs = mismatch_outs(tmp_path, [1.0, 2.0], [10.0, 20.0], [0.1, 0.2])
    (tmp_path / "tempco_line" / "spec" / "mc_line" / "tt_rsel_1_vdd_1.08_sample_10002" / "post.log").write_text(
        "post line: implausible operating point\n")
    assert mc.main([*outs, "--samples", "2"]) == 1
    assert "gave no line_pct_per_v: post.log: post line: implausible" in capsys.readouterr().err


def test_a_garbled_figure_fails(tmp_path, capsys):
    outs = mismatch_outs(tmp_path, [1.0, 2.0], [10.0, 20.0], [0.1, 0.2])
    (tmp_path / "accuracy" / "spec" / "accuracy" / "slow_rsel_1_sample_10001" / "command.log").write_text("err_pct = 1.2.3\n")
    assert mc.main([*outs, "--samples", "2"]) == 1
    assert "has no number" in capsys.readouterr().err


def test_a_missing_out_folder_fails(tmp_path, capsys):
    assert mc.main([str(tmp_path / "none"), str(tmp_path / "none")]) == 1
    assert "does not exist" in capsys.readouterr().err


# the CSV of make mc

def csv_outs(tmp_path):
    outs = mismatch_outs(tmp_path, [1.0, -2.5], [12.5, 64.0], [0.1, 0.2], supply="_vdd_1.08")
    for sample in (10001, 10002):
        accuracy_run(tmp_path / "accuracy", f"slow_rsel_0_vdd_1.08_sample_{sample}", 0.25)
        run_folder(tmp_path / "tempco_line", "mc_tempco", f"tt_rsel_0_vdd_1.08_sample_{sample}", post="tc_ppm = 30\n")
        run_folder(tmp_path / "tempco_line", "mc_line", f"tt_rsel_0_vdd_1.08_sample_{sample}", post="line_pct_per_v = 0.5\n")
    start = tmp_path / "slow_mos"
    accuracy_run(start, "slow_mos_rsel_0_vdd_1.0_sample_10001", 0.5, 31.25, 1)
    accuracy_run(start, "slow_mos_rsel_0_vdd_1.0_sample_10002", 0.5, 90.0, 0)
    return [*outs, "--start", str(start), "--samples", "2"]


def read_csv(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.reader(lines[1:]))


def test_the_csv_holds_every_sample_and_figure(tmp_path, capsys):
    args = csv_outs(tmp_path)
    assert mc.main(args) == 0
    tables = capsys.readouterr().out
    assert mc.main([*args, "--seed", "7", "--csv", str(tmp_path / "doc" / "mc_seed7.csv")]) == 0
    assert capsys.readouterr().out == tables
    first, rows = read_csv(tmp_path / "doc" / "mc_seed7.csv")
    folders = ", ".join(str(tmp_path / name) for name in ("accuracy", "tempco_line", "slow_mos"))
    assert re.fullmatch(r"# generated by make mc SEED=7 \(python3 -m meegap\.mc\) on \d{4}-\d\d-\d\d \d\d:\d\d UTC from "
                        + re.escape(folders), first)
    assert rows[0] == ["seed", "figure", "corner", "rsel", "vdd", "sample", "value"]
    body = {tuple(row[1:6]): row[6] for row in rows[1:]}
    assert len(body) == len(rows) - 1 == 4 * 3 + 6 * 2
    assert body["err_pct", "slow", "1", "1.08", "10002"] == "-2.5"
    assert body["tc_ppm", "tt", "1", "1.08", "10002"] == "64"
    assert body["line_pct_per_v", "tt", "1", "1.08", "10001"] == "0.1"
    assert body["settle_us", "slow", "1", "1.08", "10001"] == "20"
    assert body["settle_us", "slow_mos", "0", "1", "10001"] == "31.25"
    assert body["regulates", "slow_mos", "0", "1", "10002"] == "0"
    assert body["tc_ppm", "tt", "0", "1.08", "10001"] == "30"
    assert {row[0] for row in rows[1:]} == {"7"}


def test_the_datasheet_reads_the_csv_that_mc_writes(tmp_path):
    assert mc.main([*csv_outs(tmp_path), "--seed", "7", "--csv", str(tmp_path / "mc_seed7.csv")]) == 0
    draw = datasheet.read_mc(tmp_path / "mc_seed7.csv")
    assert (draw.seed, draw.command) == (7, "make mc SEED=7")
    assert draw.values("tc_ppm", 1) == [12.5, 64.0]
    assert draw.values("err_pct", 1) == [1.0, -2.5]
    assert draw.values("tc_ppm", 0) == [30.0, 30.0]


def test_the_csv_needs_a_seed(tmp_path, capsys):
    with pytest.raises(SystemExit):
        mc.main([*csv_outs(tmp_path), "--csv", str(tmp_path / "mc.csv")])
    assert "--csv needs --seed" in capsys.readouterr().err
    assert not (tmp_path / "mc.csv").exists()


def test_a_run_without_its_supply_in_its_name_fails_the_csv(tmp_path, capsys):
    outs = mismatch_outs(tmp_path, [1.0, 2.0], [10.0, 20.0], [0.1, 0.2])
    assert mc.main([*outs, "--samples", "2", "--seed", "1", "--csv", str(tmp_path / "mc.csv")]) == 1
    assert "slow_rsel_1_sample_10001 gives no vdd in its name" in capsys.readouterr().err
    assert not (tmp_path / "mc.csv").exists()


def test_no_csv_is_written_when_a_sample_is_missing(tmp_path, capsys):
    assert mc.main([*csv_outs(tmp_path)[:-1], "3", "--seed", "1", "--csv", str(tmp_path / "mc.csv")]) == 1
    assert "samples of err_pct, not 3" in capsys.readouterr().err
    assert not (tmp_path / "mc.csv").exists()


@pytest.mark.parametrize("name, corner, settings", [
    ("slow_mos_rsel_0_temp_-40_vdd_1.08", "slow_mos", {"rsel": 0, "temp": -40, "vdd": 1.08}),
    ("tt_pause_us_20.0_pause_v_0.8_rsel_1.0_temp_125.0_vdd_1.32", "tt", {"pause_us": 20, "pause_v": 0.8, "rsel": 1, "temp": 125, "vdd": 1.32}),
    ("slow_rsel_1_vdd_1.0_sample_10040", "slow", {"rsel": 1, "vdd": 1.0, "sample": 10040}),
])
def test_folder_names(name, corner, settings):
    assert parse_folder(name) == (corner, settings)


def test_an_unknown_folder_name_is_refused():
    with pytest.raises(Unjudgeable):
        parse_folder("tt_rsel_0_colour_red")


def test_ramps_table_lists_every_run_and_fails_on_a_dead_one(tmp_path, capsys):
    out = tmp_path / "ramps"
    good = "settle_us = 12.5\ndegenerate = 0\nvref_peak_v = 1.07\nover_us = 16.7\n"
    run_folder(out, "startup", "slow_ramp_us_1000.0_rsel_1_temp_-40_vdd_1.08", post=good)
    run_folder(out, "startup", "tt_ramp_us_1.0_rsel_0_temp_125_vdd_1.32", post=good.replace("= 0\n", "= 1\n", 1))
    run_folder(out, "startup", "fast_pause_us_20.0_pause_v_0.8_rsel_0_temp_125_vdd_1.32", post="post startup: stopped early\n")
    assert ramps.main([str(out)]) == 1
    lines = capsys.readouterr().out.splitlines()
    body = [line for line in lines if line.startswith("| ") and not line.startswith("| Ramp")]
    assert [line.split(" | ")[0] for line in body] == ["| 1 us", "| 10 us, 20 us at 0.8 V", "| 1 ms"]
    assert "| 1 ms | slow | 1 | -40 | 1.08 | 12.5 | 0 | 1.07 | 16.7 |" in lines
    assert "failed: no settle_us" in body[1] and "stopped early" in body[1]
    assert lines[-1] == "3 runs: 2 measured, 1 failed, 1 degenerate"
