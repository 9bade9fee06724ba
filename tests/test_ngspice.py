"""The ngspice runner of the command benches."""

import pytest

from meegap import ngspice
from meegap.measure import Unjudgeable

def test_environment_writes_a_start_up_file(tmp_path, monkeypatch):
    osdi = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    (osdi / "psp103.osdi").write_text("")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    env = ngspice.environment(tmp_path)
    text = (tmp_path / "spiceinit/.spiceinit").read_text()
    assert env["SPICE_USERINIT_DIR"] == str(tmp_path / "spiceinit")
    assert "set num_threads=1" in text and "psp103.osdi" in text


def test_environment_without_a_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(Unjudgeable, match="no OSDI models"):
        ngspice.environment(tmp_path)


def test_signoff_start_up_file_is_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", "/somewhere")
    assert ngspice.environment(tmp_path)["SPICE_USERINIT_DIR"] == "/somewhere"


def test_run_returns_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = ngspice.run(tmp_path, "divider", deck, ngspice.environment(tmp_path))
    assert "v(b) = 5.0" in log


def test_run_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(Unjudgeable, match="ngspice failed on broken.sp"):
        ngspice.run(tmp_path, "broken", deck, ngspice.environment(tmp_path))


def test_run_fails_on_an_unknown_subcircuit(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = "* unknown\nv1 a 0 1\nx1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(Unjudgeable, match="unknown.sp"):
        ngspice.run(tmp_path, "unknown", deck, ngspice.environment(tmp_path))
