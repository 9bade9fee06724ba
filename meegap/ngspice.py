"""Batch ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

from .measure import Unjudgeable

ERROR = re.compile(r"^[ \t]*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such vector|is not available or has zero length|unable to open|cannot open|^undefined parameter|too (few|many) parameters", re.I | re.M)


SIGNOFF_PATHS = (("SIGNOFF_DIR", "run folder"), ("SIGNOFF_HEADER", "header"), ("SIGNOFF_NETLIST", "netlist"))


def bench_inputs(*names, files=()):
    """The run folder, header and netlist that signoff hands a command bench, resolved.

    Those three, SIGNOFF_RSEL and every variable in names must be set, and the three paths and the
    path of each (what, path) in files must exist; else Unjudgeable.
    """
    for name in (*(name for name, _ in SIGNOFF_PATHS), "SIGNOFF_RSEL", *names):
        if not os.environ.get(name):
            raise Unjudgeable(f"{name} is not set")
    paths = [Path(os.environ[name]).resolve() for name, _ in SIGNOFF_PATHS]
    for what, path in (*zip((what for _, what in SIGNOFF_PATHS), paths), *files):
        if not path.exists():
            raise Unjudgeable(f"the {what} {path} does not exist")
    return paths


def environment(folder):
    """ngspice's environment: signoff's start-up file where signoff runs us, else one like it in folder."""
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    if env.get("SPICE_USERINIT_DIR"):
        return env
    root = os.environ.get("PDK_ROOT")
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi")) if root else []
    if not osdi:
        raise Unjudgeable("no SPICE_USERINIT_DIR, and no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    place = Path(folder) / "spiceinit"
    place.mkdir(exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", *(f"osdi {path}" for path in osdi)]
    (place / ".spiceinit").write_text("\n".join(lines) + "\n")
    env["SPICE_USERINIT_DIR"] = str(place)
    return env


def run(folder, name, text, env):
    """Write NAME.sp into folder, run it in batch mode and return its log.

    Raises Unjudgeable on an ngspice error in the log, a non-zero exit or a signal. No clock stops the
    run: each deck bounds its own work by ngspice's counts (iterations, stepping, transient op steps).
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise Unjudgeable(f"ngspice did not start: {error.strerror or error}") from None
    output = log.read_text(errors="replace")
    if found := ERROR.search(output):
        # the match's line and the two after it say what failed
        lines = output[output.rfind("\n", 0, found.start()) + 1:].split("\n")[:3]
        said = " / ".join(line.strip() for line in lines if line.strip())
        raise Unjudgeable(f"ngspice failed on {path.name}: {said[:240]} (see {log})")
    if done.returncode < 0:
        raise Unjudgeable(f"ngspice was killed by signal {-done.returncode} on {path.name} (see {log})")
    if done.returncode != 0:
        raise Unjudgeable(f"ngspice exited with {done.returncode} on {path.name} (see {log})")
    return output
