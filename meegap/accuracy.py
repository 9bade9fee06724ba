"""One mismatch sample's VREF against the typical VREF, the accuracy row's command bench."""

import argparse
import fcntl
import hashlib
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice
from .measure import Unjudgeable, nominal_vref, regulation, settle_time
from .raw import RawError, read_one

BAND = 0.04                 # the row: within 4% of the typical VREF
TYP_TEMP, TYP_VDD = 27, 1.2
# 80 us: the ramp, the 50 us in which a sample must settle, and the 20 us over which it must be flat.
# 1 us steps: 40% faster than 0.1 us; a slow sample moved 4 nV.
RAMP_S, STOP_S, STEP_S = 10e-6, 80e-6, 1e-6
# A sample whose transient stops on 'timestep too small' at 1 us steps runs again at 0.1 us.
RETRY_STEP_S = 0.1e-6
TOO_SMALL = re.compile(r"timestep too small", re.I)
TAIL_S, FLAT = 20e-6, 0.001
LOAD_F = 10e-12
# the nodes that tell a regulating part from a held one, inside the top's meegap
NODES = {"va": "xdut.xopen.va", "vb": "xdut.xopen.vb", "vtop": "xdut.xopen.xcore.vtop", "s": "xdut.xopen.s"}
TYPICAL = {"cornermoslv.lib": "mos_tt", "cornermoshv.lib": "mos_tt", "cornerres.lib": "res_typ",
           "cornercap.lib": "cap_typ", "cornerhbt.lib": "hbt_typ", "cornerdio.lib": "dio_tt"}


def verdict(vref, typical):
    """(in_band, err_pct): in_band is 1 when VREF lies within 4% of the typical VREF."""
    err = vref / typical - 1
    return int(abs(err) <= BAND), err * 100


def typical_header(header):
    """The header's text on the kit's typical libraries, at 27 C and 1.2 V; its other lines kept."""
    lines, found = [], set()
    for line in header.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".lib":
            if len(words) != 3:
                raise Unjudgeable(f"the header's line {line!r} is not '.lib FILE SECTION'")
            library = Path(words[1].strip("'\"")).name.lower()
            if library not in TYPICAL:
                raise Unjudgeable(f"the header loads {words[1]}, which has no typical section known here")
            found.add(library)
            lines.append(f"{words[0]} {words[1]} {TYPICAL[library]}")
        elif first == ".temp":
            lines.append(f".temp {TYP_TEMP}")
        elif first == ".param" and re.match(r"(?i)\.param\s+vdd\s*=", line):
            lines.append(f".param vdd={TYP_VDD}")
        else:
            lines.append(line)
    if missing := sorted(set(TYPICAL) - found):
        raise Unjudgeable(f"the header loads no {', '.join(missing)}: it is not the kit's corner set")
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, top, vdd, rsel, raw_name, step=STEP_S):
    return "\n".join([
        f"* meegap accuracy: {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        "* The transient starts from the pwl's 0 V",
        f"vdd vdd 0 dc {vdd:g} pwl(0 0 {RAMP_S:g} {vdd:g})",
        "* RSEL at 0 or at VDD (a CMOS level), following the supply",
        f"ersel rsel 0 vdd 0 {rsel:g}",
        "xdut vdd 0 rsel vref meegap",
        f"cload vref 0 {LOAD_F:g}",
        ".control",
        "set filetype=binary",
        "save v(vref) v(vdd) " + " ".join(f"v({node})" for node in NODES.values()),
        f"tran {step:g} {STOP_S:g}",
        *(f"let {name} = v({node})" for name, node in NODES.items()),
        f"write {raw_name}.raw v(vref) v(vdd) " + " ".join(NODES),
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text, environment, vdd):
    """Run one deck in folder; returns {'time', 'vref', 'vdd' and NODES' names: array}."""
    (folder / f"{name}.raw").unlink(missing_ok=True)
    ngspice.run(folder, name, text, environment)
    run = read_one(folder / f"{name}.raw", "transient")
    found = {"time": run.scale, "vref": run.vector("v(vref)"), "vdd": run.vector("v(vdd)"),
             **{node: run.vector(node) for node in NODES}}
    for node, values in found.items():
        if not np.all(np.isfinite(values)):
            raise Unjudgeable(f"{name}: {node} is not a number in the transient")
    if found["time"][-1] < STOP_S * (1 - 1e-9):
        raise Unjudgeable(f"{name}: the transient ends at {found['time'][-1] * 1e6:.4g} us, before {STOP_S * 1e6:g} us")
    final = float(found["vref"][-1])
    if not -0.05 <= final <= vdd + 0.05:
        raise Unjudgeable(f"{name}: VREF ends at {final:.6g} V, outside the supply 0..{vdd:g} V")
    return found


def judge(run, nominal):
    """(final VREF, settling in s after the ramp, reasons why the run does not regulate).

    A run that regulates must also be flat within 0.1% over its last 20 us, or it has no settled value.
    """
    time, vref = run["time"], run["vref"]
    settle, settled = settle_time(time, vref, run["vdd"], nominal)
    final = float(vref[-1])
    reasons = regulation({node: float(run[node][-1]) for node in ("vref", *NODES)}, float(run["vdd"][-1]), nominal, settle, settled)
    tail = vref[time >= time[-1] - TAIL_S]
    spread = float(np.max(np.abs(tail - final)))
    if not reasons and spread > FLAT * abs(final):
        raise Unjudgeable(f"VREF regulates but moves {spread * 1e3:.4g} mV over the last 20 us, so it has no settled value")
    return final, settle, reasons


def typical_key(typ_header, netlist, top, rsel):
    """One key for every sample of one netlist and range: the typical run has no mismatch, so the
    header's title line and seed don't change it."""
    lines = [re.sub(r"(?i)\bseed\s*=\s*\S+", "", line) for line in typ_header.splitlines() if not line.startswith("*")]
    digest = hashlib.sha256()
    for part in ("\n".join(lines), Path(netlist).read_text(), Path(top).read_text(), str(rsel), f"{STEP_S} {RETRY_STEP_S} {STOP_S}"):
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()[:20]


def typical(folder, typ_header, netlist, top, rsel, environment, nominal):
    """The typical run's final VREF, run once for all samples of one signoff run.

    signoff runs a sample in OUT/spec/accuracy/RUN, and the first sample to take the lock runs the
    typical deck and leaves its VREF in OUT/accuracy_typical, where no reader of the bench's run
    folders looks; the others wait on the lock and read it. A failed typical run leaves nothing,
    so each sample then fails on its own run.
    """
    shared = folder.resolve().parents[2] / "accuracy_typical"
    shared.mkdir(exist_ok=True)
    key = typical_key(typ_header.read_text(), netlist, top, rsel)
    result = shared / f"{key}.json"
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.exists():
            found = json.loads(result.read_text())
            (folder / "typical.txt").write_text(f"typical VREF {found['vref']!r} V from the run in {found['folder']}\n")
            return found["vref"]
        title = f"typical, no mismatch, {TYP_VDD:g} V, {TYP_TEMP} C, RSEL = {rsel}"
        run = None
        for step in (STEP_S, RETRY_STEP_S):
            text = deck(title, typ_header, netlist, top, TYP_VDD, rsel, "accuracy_typ", step)
            try:
                run = simulate(folder, "accuracy_typ", text, environment, TYP_VDD)
                break
            except Unjudgeable as error:
                if step == RETRY_STEP_S or not TOO_SMALL.search(str(error)):
                    raise
        vref, _, reasons = judge(run, nominal)
        if reasons:
            raise Unjudgeable(f"the typical run does not regulate ({'; '.join(reasons)}): no reference to judge the sample by")
        result.write_text(json.dumps({"vref": vref, "folder": str(folder)}) + "\n")
        return vref


def _number(name):
    value = os.environ.get(name)
    if value is None:
        raise Unjudgeable(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise Unjudgeable(f"{name} is {value!r}, not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.accuracy", description=__doc__.split("\n")[0])
    parser.add_argument("--top", default="spice/meegap.spice", help="the top file that defines meegap (default: spice/meegap.spice)")
    args = parser.parse_args(argv)
    try:
        top = Path(args.top).resolve()
        folder, header, netlist = ngspice.bench_inputs(files=[("top", top)])
        rsel = int(_number("SIGNOFF_RSEL"))
        nominal, vdd = nominal_vref(os.environ["SIGNOFF_RSEL"]), _number("SIGNOFF_VDD")
        typ_header = folder / "header_typ.spice"
        typ_header.write_text(typical_header(header.read_text()))
        environment = ngspice.environment(folder)
        title = (f"sample {os.environ.get('SIGNOFF_SEED', '')} at {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd:g} V, "
                 f"{os.environ.get('SIGNOFF_TEMP', '?')} C, RSEL = {rsel}")
        for step in (STEP_S, RETRY_STEP_S):
            try:
                sample = simulate(folder, "accuracy_sample", deck(title, header, netlist, top, vdd, rsel, "accuracy_sample", step),
                                  environment, vdd)
                break
            except Unjudgeable as error:
                if step == RETRY_STEP_S or not TOO_SMALL.search(str(error)):
                    raise
        typ = typical(folder, typ_header, netlist, top, rsel, environment, nominal)
        vref, settle, reasons = judge(sample, nominal)
    except (Unjudgeable, RawError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    in_band, err_pct = verdict(vref, typ)
    # A part that does not regulate is a dead part: out of band, and the regulates row fails on it.
    for reason in reasons:
        print(f"accuracy: the sample does not regulate: {reason}", file=sys.stderr)
    if reasons:
        in_band = 0
    print(f"in_band = {in_band}")
    print(f"regulates = {int(not reasons)}")
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"vref_v = {vref:.6g}")
    print(f"vref_typ_v = {typ:.6g}")
    print(f"err_pct = {err_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
