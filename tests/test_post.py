"""`python3 -m meegap.post BENCH` through its command line, on the cases of tests/cases/."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, figures, post_here, run_ngspice, run_post

SETTLE_CLEAN_US = (10 + 3 * math.log(100)) - 9.99      # exponential with tau 3 us from 10 us; ramp ends at 9.99 us
LEFT_US = 100 - 9.99
SLOW_PEAK_V = 0.6 * (1 - math.exp(-90 / 25))
# overshoot case: up through 0.66 V at 10 + 2 (0.66 / 0.72) us, down through it at 18 us, into the 1% band at 18.9 us
OVER_US = 18 - (10 + 2 * 0.66 / 0.72)
# 1 ms ramp: ends at 999 us (99.9%), VREF settles with tau 3 us from 1 ms
SETTLE_LONG_US = (1000 + 3 * math.log(100)) - 999

# case folder: (bench, {figure: (value, absolute tolerance)})
PASSING = {
    "tempco_parabola": ("tempco", {"tc_ppm": (20, 1e-4), "vref_min_v": (0.6, 1e-6), "vref_max_v": (0.6 * (1 + 20e-6 * 165), 1e-6)}),
    "tempco_swapped": ("tempco", {"tc_ppm": (20, 1e-4), "vref_min_v": (0.6, 1e-6), "vref_max_v": (0.6 * (1 + 20e-6 * 165), 1e-6)}),
    "line_known": ("line", {"line_pct_per_v": (0.5, 1e-5)}),
    "psrr_known": ("psrr", {"psrr_1k_db": (60 - 10 * math.log10(101), 1e-4), "psrr_dc_db": (60 - 10 * math.log10(1.0001), 1e-4)}),
    "loop_two_pole": ("loop", {"pm_deg": (51.9002, 0.01), "gain_db": (60, 1e-4), "ugf_hz": (786151, 10)}),
    "loop_two_crossings": ("loop", {"pm_deg": (38.952, 0.1), "gain_db": (60, 1e-4), "ugf_hz": (3.2609e6, 1e3)}),
    "startup_clean": ("startup", {"settle_us": (SETTLE_CLEAN_US, 0.01), "degenerate": (0, 0), "vref_peak_v": (0.6, 1e-9), "over_us": (0, 0)}),
    "startup_fast": ("startup", {"settle_us": (0, 0), "degenerate": (0, 0), "vref_peak_v": (0.6, 1e-9), "over_us": (0, 0)}),
    "startup_dead": ("startup", {"settle_us": (LEFT_US, 1e-4), "degenerate": (1, 0), "vref_peak_v": (1e-4, 1e-12), "over_us": (0, 0)}),
    "startup_slow": ("startup", {"settle_us": (LEFT_US, 1e-4), "degenerate": (1, 0), "vref_peak_v": (SLOW_PEAK_V, 1e-6), "over_us": (0, 0)}),
    "startup_off_point": ("startup", {"settle_us": (SETTLE_CLEAN_US, 0.01), "degenerate": (1, 0), "vref_peak_v": (0.636, 1e-9), "over_us": (0, 0)}),
    "startup_overshoot": ("startup", {"settle_us": (18.9 - 9.99, 1e-6), "degenerate": (0, 0), "vref_peak_v": (0.72, 1e-9), "over_us": (OVER_US, 1e-4)}),
    "startup_held": ("startup", {"settle_us": (LEFT_US, 1e-4), "degenerate": (1, 0), "vref_peak_v": (0.8, 1e-9), "over_us": (90 - 3 * math.log(0.8 / 0.14), 0.01)}),
    "startup_triode": ("startup", {"settle_us": (SETTLE_CLEAN_US, 0.01), "degenerate": (1, 0), "vref_peak_v": (0.6, 1e-9), "over_us": (0, 0)}),
    "startup_long_ramp": ("startup", {"settle_us": (SETTLE_LONG_US, 0.01), "degenerate": (0, 0), "vref_peak_v": (0.6, 1e-9), "over_us": (0, 0)}),
    "idd_known": ("idd", {"idd_ua": (12.5, 1e-6), "vref_v": (0.6, 1e-5)}),
}

# case folder: (bench, words that the one-line reason on stderr must hold)
FAILING = {
    "tempco_truncated": ("tempco", "ends after 30 of its 34 points"),
    "tempco_dead": ("tempco", "implausible operating point: VREF"),
    "tempco_no_pb": ("tempco", "has no vector v(pb)"),
    "tempco_nan": ("tempco", "not a number"),
    "tempco_narrow": ("tempco", "not the whole -40..125 C"),
    "line_dead": ("line", "implausible operating point: VREF"),
    "psrr_dead": ("psrr", "implausible operating point: VREF"),
    "psrr_no_1k": ("psrr", "outside the sweep"),
    "loop_below_0db": ("loop", "|T| < 1 (0 dB) at every frequency"),
    "loop_inverted": ("loop", "inverted loop"),
    "loop_open_top": ("loop", "at the top of the sweep"),
    "loop_dead": ("loop", "implausible operating point: VREF"),
    "startup_short": ("startup", "stopped early"),
    "startup_long_short": ("startup", "before the bench's 1090 us: it stopped early"),
    "startup_truncated": ("startup", "truncated"),
    "idd_dead": ("idd", "implausible operating point: VREF"),
}


@pytest.mark.parametrize("case", PASSING)
def test_figures_of_known_cases(case):
    bench, expected = PASSING[case]
    code, out, err = post_here(bench, CASES / case)
    assert code == 0, err
    found = figures(out)
    assert set(found) == set(expected), out
    for name, (value, tolerance) in expected.items():
        assert found[name] == pytest.approx(value, abs=tolerance), f"{name}: {out}"
    assert all(" = " in line for line in out.splitlines()), "post prints nothing but figures on stdout"


@pytest.mark.parametrize("case", FAILING)
def test_input_it_cannot_judge_exits_nonzero(case):
    """Through the command line, as signoff runs it: exit code, empty stdout, one line on stderr."""
    bench, words = FAILING[case]
    done = run_post(bench, CASES / case)
    assert done.returncode != 0
    assert done.stdout == "", "no figure is printed when the input can't be judged"
    reason = done.stderr.strip()
    assert "\n" not in reason and words in reason and reason.startswith(f"post {bench}: ")


@pytest.mark.parametrize("case", ["tempco_parabola", "loop_two_pole", "startup_clean", "startup_overshoot", "idd_known"])
def test_command_line_prints_the_figures(case):
    bench, expected = PASSING[case]
    done = run_post(bench, CASES / case)
    assert done.returncode == 0 and set(figures(done.stdout)) == set(expected), done.stderr


@pytest.mark.parametrize("bench", ["tempco", "line", "psrr", "loop", "startup", "idd"])
def test_each_bench_refuses_an_empty_run_folder(bench, tmp_path):
    code, out, err = post_here(bench, tmp_path)
    assert code != 0 and "No such file" in err and out == ""


@pytest.mark.parametrize("bench", ["tempco", "line", "psrr", "loop", "startup", "idd"])
def test_each_bench_refuses_a_truncated_file(bench, tmp_path):
    """Every raw file that a bench reads, cut short, makes it exit non-zero (never a figure)."""
    source = {"tempco": "tempco_parabola", "line": "line_known", "psrr": "psrr_known", "loop": "loop_two_pole",
              "startup": "startup_clean", "idd": "idd_known"}[bench]
    names = sorted(path.name for path in (CASES / source).glob("*.raw"))
    for cut in names:
        for name in names:
            whole = (CASES / source / name).read_bytes()
            (tmp_path / name).write_bytes(whole[: len(whole) - 24] if name == cut else whole)
        code, out, err = post_here(bench, tmp_path)
        assert code != 0 and "truncated" in err and out == "", (cut, err)


def test_rsel_selects_the_nominal():
    """The 0.600 V cases are implausible as the 0.800 V range: VREF 25% below its nominal."""
    done = run_post("tempco", CASES / "tempco_parabola", rsel="1.0")
    assert done.returncode != 0 and "nominal 0.800 V" in done.stderr
    assert post_here("tempco", CASES / "tempco_parabola", rsel="0.0")[0] == 0


@pytest.mark.parametrize("unset, words", [("SIGNOFF_DIR", "SIGNOFF_DIR is not set"), ("SIGNOFF_RSEL", "SIGNOFF_RSEL is not set")])
def test_missing_environment_exits_nonzero(unset, words):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(CASES / "tempco_parabola"), "SIGNOFF_RSEL": "0"}
    del environment[unset]
    done = subprocess.run([sys.executable, "-m", "meegap.post", "tempco"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and words in done.stderr


def test_unknown_bench_exits_nonzero():
    done = run_post("tempcoo", CASES / "tempco_parabola")
    assert done.returncode != 0 and "no bench 'tempcoo'" in done.stderr


def test_tempco_of_a_parabola_simulated_by_ngspice(ngspice, tmp_path):
    """ngspice's own .dc temp, run from 125 down to -40 C into a binary raw file, gives the exact 20 ppm/C."""
    run_ngspice(CASES / "decks" / "tempco_parabola.sp", tmp_path)
    done = run_post("tempco", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["tc_ppm"] == pytest.approx(20, abs=1e-4)
    assert found["vref_min_v"] == pytest.approx(0.6, abs=1e-6)


def test_startup_degenerate_reasons_go_to_stderr():
    code, out, err = post_here("startup", CASES / "startup_off_point")
    assert code == 0
    assert "V(VREF) ends at 0.636 V" in err and figures(out)["degenerate"] == 1
    assert not any(line.lower().startswith(("error", "fatal")) for line in err.splitlines())


def test_startup_that_never_regulates_is_degenerate_with_its_reason():
    code, out, err = post_here("startup", CASES / "startup_held")
    assert code == 0 and figures(out)["degenerate"] == 1
    assert "the power-on .op does not regulate: implausible operating point: VREF = 0.8 V" in err
    assert "V(S) ends at 0.4 V" in err


def test_startup_with_the_mirror_in_triode_is_degenerate():
    code, out, err = post_here("startup", CASES / "startup_triode")
    assert code == 0 and figures(out)["degenerate"] == 1
    assert "VDD - VTOP ends at 7 mV, under 100 mV: the mirror is in triode" in err
    assert "V(VREF)" not in err and "V(S)" not in err


def test_post_prints_numbers_that_parse():
    code, out, _ = post_here("loop", CASES / "loop_two_pole")
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        assert name.isidentifier() and np.isfinite(float(value))


def test_time_above_counts_each_crossing():
    """Two pulses through the level, one of them cut by the last sample; unequal so a swap shows."""
    from meegap.measure import time_above

    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    values = np.array([0, 2, 2, 0, 0, 0, 4.0])
    # first pulse: above 1 from 0.5 to 2.5 (2.0); second: from 5.25 to 6 (0.75)
    assert time_above(time, values, 1.0) == pytest.approx(2.75, abs=1e-12)
    assert time_above(time[::-1] * -1 + 6, values[::-1], 1.0) == pytest.approx(2.75, abs=1e-12)
    assert time_above(time, values, 5.0) == 0


def test_startup_peak_counts_only_after_the_ramp_starts(tmp_path):
    """A spike on VREF before VDD moves is not the power-up peak."""
    from meegap.raw import read_one, write

    for name in ("startup_op.raw", "startup.raw"):
        (tmp_path / name).write_bytes((CASES / "startup_overshoot" / name).read_bytes())
    run = read_one(tmp_path / "startup.raw")
    data = run.data.copy()
    vdd = data[:, run.names.index("v(vdd)")]
    data[:, run.names.index("v(vdd)")] = np.where(data[:, 0] < 2e-6, 0.0, np.clip((data[:, 0] - 2e-6) / 8e-6, 0, 1) * vdd[-1])
    data[data[:, 0] == 1e-6, run.names.index("v(vref)")] = 0.9
    write(tmp_path / "startup.raw", [(run.title, run.plotname, list(zip(run.names, run.kinds)), data)])
    code, out, err = post_here("startup", tmp_path)
    assert code == 0, err
    assert figures(out)["vref_peak_v"] == pytest.approx(0.72, abs=1e-9)


def _tempco_with_nodes(folder, nodes):
    """A flat 0.6 V tempco sweep with the mirror's nodes given in nodes {name: value}."""
    from meegap import raw

    temps = np.arange(-40.0, 125.1, 5.0)
    columns = {"temp": temps, "vref": np.full_like(temps, 0.6), "pb": np.full_like(temps, 0.8),
               "vdd": np.full_like(temps, 1.08), **{name: np.full_like(temps, value) for name, value in nodes.items()}}
    variables = [(name, "temperature" if name == "temp" else "voltage") for name in columns]
    raw.write(folder / "tempco.raw", [("test", "tempco", variables, np.column_stack(list(columns.values())))])


def test_tempco_prints_headroom_from_the_mirror_nodes(tmp_path):
    _tempco_with_nodes(tmp_path, {"vtop": 0.8, "d1": 0.8003, "d2": 0.8, "va": 0.5})
    code, out, err = post_here("tempco", tmp_path)
    assert code == 0, err
    found = figures(out)
    assert found["vsd_m3_v"] == pytest.approx(0.28) and found["vsd_m1_v"] == pytest.approx(0.2797)
    assert found["vdd_pb_v"] == pytest.approx(0.28) and found["d1_vtop_mv"] == pytest.approx(0.3)
    assert found["vtop_va_v"] == pytest.approx(0.3)


def test_tempco_with_some_mirror_nodes_fails(tmp_path):
    _tempco_with_nodes(tmp_path, {"vtop": 0.8, "d1": 0.8})
    code, out, err = post_here("tempco", tmp_path)
    assert code != 0 and "not every one" in err
