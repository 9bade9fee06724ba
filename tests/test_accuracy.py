"""The accuracy command bench (meegap/accuracy.py), on a stand-in top of kit resistors.

spice/meegap.spice is not used here: tests/cases/accuracy_standin/ holds a stand-in `meegap`
(a string of rhigh units behind the same four ports), so that the command's two decks, the
kit's mismatch and the typical header are exercised with real models in a few seconds.
"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT, figures
from meegap import accuracy
from meegap.measure import Unjudgeable

STANDIN = CASES / "accuracy_standin"


def header(seed, rsel, corner=("ss", "bcs", "wcs", "wcs"), temp=-40, vdd=1.08):
    """A header as signoff writes one for a mismatch sample (signoff's header.spice of a command bench)."""
    root = os.environ.get("PDK_ROOT")
    assert root and Path(root, "ihp-sg13g2").is_dir(), "PDK_ROOT does not hold ihp-sg13g2: this test can't run, and fails"
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    mos, res, cap, hbt = corner
    return "\n".join([f"* slow rsel={rsel} sample {seed}",
                      f".lib {models}/cornerMOSlv.lib mos_{mos}_mismatch", f".lib {models}/cornerMOShv.lib mos_{mos}_mismatch",
                      f".lib {models}/cornerRES.lib res_{res}_mismatch", f".lib {models}/cornerCAP.lib cap_{cap}_mismatch",
                      f".lib {models}/cornerHBT.lib hbt_{hbt}_mismatch", f".lib {models}/cornerDIO.lib dio_{mos}",
                      f".include {models}/sg13g2_bondpad.lib", f".option seed={seed} method=gear reltol=1e-4",
                      f".temp {temp}", f".param vdd={vdd}", f".param rsel={rsel}", ""])


def run(folder, seed=1, rsel="0.0", netlist=None, top=STANDIN / "meegap.spice"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(seed, rsel))
    (folder / "cells.spice").write_text((netlist or STANDIN / "cells.spice").read_text())
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "SPICE_USERINIT_DIR"))}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                    "SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40",
                    "SIGNOFF_SEED": str(seed), "SIGNOFF_RSEL": rsel, "OPENBLAS_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, "-m", "meegap.accuracy", "--top", str(top)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_typical_header_swaps_every_library():
    text = accuracy.typical_header(header(7, "1.0"))
    assert "_mismatch" not in text and "dio_ss" not in text
    for library, section in accuracy.TYPICAL.items():
        assert any(line.lower().split("/")[-1].startswith(library) and line.endswith(" " + section) for line in text.splitlines())
    assert ".temp 27" in text and ".param vdd=1.2" in text and ".param rsel=1.0" in text and ".option seed=7" in text


def test_typical_header_refuses_a_header_it_does_not_know():
    with pytest.raises(Unjudgeable, match="no cornerhbt.lib"):
        accuracy.typical_header("\n".join(line for line in header(1, "0").splitlines() if "HBT" not in line))
    with pytest.raises(Unjudgeable, match="no typical section"):
        accuracy.typical_header(header(1, "0") + ".lib /nokit/models/other.lib x\n")


def test_verdict_band():
    assert accuracy.verdict(0.62399, 0.6)[0] == 1 and accuracy.verdict(0.62401, 0.6)[0] == 0
    assert accuracy.verdict(0.57601, 0.6)[0] == 1 and accuracy.verdict(0.57599, 0.6)[0] == 0
    assert accuracy.verdict(0.63, 0.6)[1] == pytest.approx(5.0)


def test_one_sample_against_typical(tmp_path):
    runs = {seed: run(tmp_path / f"seed{seed}", seed) for seed in (1, 2)}
    found = {}
    for seed, done in runs.items():
        assert done.returncode == 0, done.stderr
        found[seed] = figures(done.stdout)
        assert set(found[seed]) == {"in_band", "regulates", "settle_us", "vref_v", "vref_typ_v", "err_pct"}
        # The stand-in reaches its output before the ramp ends.
        assert found[seed]["regulates"] == 1 and found[seed]["settle_us"] == 0
        # The stand-in's typical output is 6/10 of its 1.0 V rail.
        assert found[seed]["vref_typ_v"] == pytest.approx(0.6, abs=1e-4)
        assert found[seed]["err_pct"] == pytest.approx((found[seed]["vref_v"] / found[seed]["vref_typ_v"] - 1) * 100, abs=1e-3)
        assert found[seed]["in_band"] == int(abs(found[seed]["err_pct"]) <= 4)
        assert (tmp_path / f"seed{seed}" / "accuracy_sample.sp").read_text().count(".include") == 3
    # Mismatch moves the sample; two seeds draw two samples.
    assert found[1]["vref_v"] != found[2]["vref_v"]
    assert 0 < abs(found[1]["err_pct"]) < 10


def test_the_other_range(tmp_path):
    done = run(tmp_path / "r1", 1, rsel="1.0")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["vref_typ_v"] == pytest.approx(0.8, abs=1e-4)


def held_top(tmp_path, below_v):
    """The stand-in with VTOP 7 mV under VDD (the mirror in triode) whenever VDD is under below_v."""
    text = (STANDIN / "meegap.spice").read_text()
    line = "bvtop vtop VSS v = min(0.8, max(v(VDD, VSS) - 0.2, 0))"
    assert line in text
    path = tmp_path / "held.spice"
    path.write_text(text.replace(line, f"bvtop vtop VSS v = v(VDD, VSS) < {below_v} ? v(VDD, VSS) - 0.007 : 0.8"))
    return path


def test_a_sample_that_does_not_regulate_is_out_of_band(tmp_path):
    done = run(tmp_path / "held", 1, top=held_top(tmp_path, 1.1))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["regulates"] == 0 and found["in_band"] == 0 and abs(found["err_pct"]) < 4
    assert "does not regulate: VDD - VTOP ends at 7 mV" in done.stderr


def test_a_typical_run_that_does_not_regulate_fails(tmp_path):
    done = run(tmp_path / "held", 1, top=held_top(tmp_path, 2.0))
    assert done.returncode != 0 and done.stdout == ""
    assert "the typical run does not regulate (VDD - VTOP ends at 7 mV" in done.stderr


def test_a_failed_simulation_exits_nonzero(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text("* a netlist without the stand-in's cell\n")
    done = run(tmp_path / "broken", 1, netlist=broken)
    assert done.returncode != 0 and done.stdout == ""
    assert "ngspice failed on accuracy_sample.sp" in done.stderr


def test_the_retry_deck_takes_finer_steps():
    first = accuracy.deck("t", "h", "n", "top", 1.08, 0, "accuracy_sample")
    retry = accuracy.deck("t", "h", "n", "top", 1.08, 0, "accuracy_sample", accuracy.RETRY_STEP_S)
    assert "\ntran 1e-06 8e-05\n" in first and "\ntran 1e-07 8e-05\n" in retry
    assert accuracy.TOO_SMALL.search("doAnalyses: TRAN:  Timestep too small; time = 2.37e-05")


def test_samples_of_one_netlist_share_the_typical_run(tmp_path):
    bench = tmp_path / "out" / "spec" / "accuracy"
    first, second = run(bench / "seed1", 1), run(bench / "seed2", 2)
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    assert (bench / "seed1" / "accuracy_typ.raw").exists() and not (bench / "seed2" / "accuracy_typ.raw").exists()
    assert "from the run in" in (bench / "seed2" / "typical.txt").read_text()
    assert figures(first.stdout)["vref_typ_v"] == figures(second.stdout)["vref_typ_v"]
    assert [path.name for path in bench.iterdir()] and all((path / "header.spice").exists() for path in bench.iterdir())
    assert len(list((tmp_path / "out" / "accuracy_typical").glob("*.json"))) == 1
    other = run(bench / "range1", 1, rsel="1.0")
    assert other.returncode == 0, other.stderr
    assert (bench / "range1" / "accuracy_typ.raw").exists()


def test_the_typical_key_leaves_out_title_and_seed(tmp_path):
    netlist, top = STANDIN / "cells.spice", STANDIN / "meegap.spice"
    one = accuracy.typical_key(accuracy.typical_header(header(1, "0")), netlist, top, 0)
    assert one == accuracy.typical_key(accuracy.typical_header(header(9, "0")), netlist, top, 0)
    assert one != accuracy.typical_key(accuracy.typical_header(header(1, "0")), netlist, top, 1)
    changed = tmp_path / "cells.spice"
    changed.write_text(netlist.read_text() + "* changed\n")
    assert one != accuracy.typical_key(accuracy.typical_header(header(1, "0")), changed, top, 0)
