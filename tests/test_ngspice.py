"""The ngspice runner of the command benches."""

import subprocess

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


def test_bench_inputs_are_read_and_checked(tmp_path, monkeypatch):
    for name, path in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h.spice"), ("SIGNOFF_NETLIST", tmp_path / "n.spice")):
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_RSEL", "1")
    (tmp_path / "h.spice").write_text("")
    (tmp_path / "n.spice").write_text("")
    assert ngspice.bench_inputs() == [tmp_path.resolve(), tmp_path / "h.spice", tmp_path / "n.spice"]
    with pytest.raises(Unjudgeable, match="the top .*nokit.spice does not exist"):
        ngspice.bench_inputs(files=[("top", tmp_path / "nokit.spice")])
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(Unjudgeable, match="SIGNOFF_VDD is not set"):
        ngspice.bench_inputs("SIGNOFF_VDD")
    (tmp_path / "n.spice").unlink()
    with pytest.raises(Unjudgeable, match="the netlist .* does not exist"):
        ngspice.bench_inputs()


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


def test_run_has_no_clock(tmp_path, monkeypatch):
    """Nothing stops ngspice by the clock: a long run ends by ngspice's own counts or not at all."""
    seen = {}

    def finished(command, **options):
        seen.update(options)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(ngspice.subprocess, "run", finished)
    ngspice.run(tmp_path, "quiet", "* quiet\n.end\n", {})
    assert "timeout" not in seen


def test_run_fails_on_a_missing_include(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = f"* missing\n.include {tmp_path / 'nowhere.spice'}\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(Unjudgeable, match="ngspice failed on missing.sp: .*nowhere.spice"):
        ngspice.run(tmp_path, "missing", deck, ngspice.environment(tmp_path))


def test_run_fails_when_ngspice_crashes(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text("#!/bin/sh\nkill -SEGV $$\n")
    (bin_folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder))
    with pytest.raises(Unjudgeable, match="killed by signal 11 on crash.sp"):
        ngspice.run(tmp_path, "crash", "* crash\n.end\n", {"PATH": str(bin_folder)})


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(Unjudgeable, match="ngspice did not start"):
        ngspice.run(tmp_path, "absent", "* absent\n.end\n", {"PATH": str(tmp_path)})
