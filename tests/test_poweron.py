"""meegap.poweron: a deck run again by Newton's method from its power-on state.

The end-to-end case runs a stand-in deck (tests/cases/poweron/psrr_standin.sp, on the accuracy
stand-in's rhigh string) whose PSRR is known, through the command as signoff runs it.
"""

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, figures
from meegap import ngspice, poweron
from meegap.measure import Unjudgeable
from test_accuracy import STANDIN, header


def run(folder, deck, rsel="0.0"):
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(header(1, rsel, corner=("tt", "typ", "typ", "typ"), temp=27, vdd=1.2)
                                         .replace("mos_tt_mismatch", "mos_tt").replace("_typ_mismatch", "_typ"))
    (folder / "cells.spice").write_text((STANDIN / "cells.spice").read_text())
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "SPICE_USERINIT_DIR"))}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                    "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_RSEL": rsel, "OPENBLAS_NUM_THREADS": "1"}
    return subprocess.run([sys.executable, "-m", "meegap.poweron", "psrr", str(deck)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_known_psrr_from_the_power_on_state(tmp_path):
    done = run(tmp_path / "run", CASES / "poweron" / "psrr_standin.sp")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["psrr_1k_db"] == pytest.approx(44.437, abs=0.01)
    assert found["psrr_dc_db"] == pytest.approx(44.437, abs=0.01)
    second = (tmp_path / "run" / "psrr_run.sp").read_text()
    assert ".nodeset v(vref)=" in second
    assert "\noptran 1 1 1 30u 5m 0\n" in second and "100n 60u" not in second
    assert "optran 0 0 0 500n 60u 0" in (tmp_path / "run" / "psrr_start.sp").read_text()


def test_a_failed_simulation_exits_nonzero(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text((CASES / "poweron" / "psrr_standin.sp").read_text().replace("X1 rail 0 rsel vref meegap", "X1 rail 0 rsel vref nosuchcell"))
    done = run(tmp_path / "broken", broken)
    assert done.returncode != 0 and done.stdout == ""
    assert "ngspice failed on psrr_start.sp" in done.stderr


@pytest.mark.parametrize("bench", ["psrr", "loop"])
def test_a_failed_operating_point_ends_the_run(tmp_path, monkeypatch, bench):
    """The bench's own control block stops at the first failed op rather than repeating it in each analysis."""
    _, control = poweron.split_control(poweron.flatten((ROOT / "benches" / f"{bench}.sp").read_text(), ROOT))
    control = [poweron.SETTLED[0][1] if line.strip().lower().startswith("optran") else line for line in control]
    # two sources that disagree, so Newton and the transient op both fail
    circuit = ["* stuck", "VDD vdd 0 DC 1.2 AC 1", "V2 vdd 0 1.0", "R1 vdd vref 1k", "R2 vref 0 1k", "Rp pba 0 1k",
               "vtian pb pba dc 0 ac 1", "itian pb 0 dc 0 ac 0"]
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(Unjudgeable, match="timestep too small"):
        ngspice.run(tmp_path, "stuck", "\n".join([*circuit, ".control", *control, ".endc", ".end", ""]), ngspice.environment(tmp_path))
    assert (tmp_path / "stuck.log").read_text().count("Transient op started") == 1


def test_project_includes_are_resolved(tmp_path):
    (tmp_path / "a.inc").write_text(".control\nop\n.endc\n")
    text = poweron.flatten(f"* t\n.include spice/meegap.spice\n.include {tmp_path / 'a.inc'}\n", ROOT)
    assert f'.include "{ROOT / "spice" / "meegap.spice"}"' in text
    circuit, control = poweron.split_control(text)
    assert control == ["op"]


@pytest.mark.parametrize("text, said", [("* t\nr1 a 0 1k\n.end\n", "no complete .control"),
                                        ("* t\n.control\nop\n.endc\n.control\nop\n.endc\n", "more than one"),
                                        ("* t\n.endc\n", "without .control")])
def test_a_deck_it_cannot_split_is_refused(text, said):
    with pytest.raises(Unjudgeable, match=said):
        poweron.split_control(text)


def test_a_missing_include_is_refused():
    with pytest.raises(Unjudgeable, match="does not exist"):
        poweron.flatten("* t\n.include benches/nokit.inc\n", ROOT)
