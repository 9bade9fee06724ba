"""The whole reference started from the state in which its cascodes hold the current, with MR strong."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice, post
from .measure import Unjudgeable, finite, nominal_vref, regulation, settle_time
from .raw import RawError, read_one

ROOT = Path(__file__).resolve().parents[1]
# MR's threshold 4 mV nearer zero: about 3.5 sigma of the imbalance of MR against MC5 and of MN6
# against MN7, referred to MR. It held the state for 150 us at slow_mos, -40 C on the circuit
# whose MC5 was as wide as MR; 2 mV held it too, 1 mV did not.
DELVTO_V = -0.004
# The state: the mirror in triode with its drains 10 mV under VDD, PB low, VGC 0.44 V under VDD.
TOP_BELOW_V, PB_V, VGC_BELOW_V = 0.010, 0.3, 0.44
STOP_S, STEP_S = 100e-6, 0.1e-6
START_TOLERANCE_V = 0.002                   # the run's first point against the initial conditions
# The operating point under the initial conditions: at slow, -40 C, RSEL 0 Newton, gmin and source
# stepping all failed within ngspice's 100 iterations, and dynamic gmin stepping passed with 1000.
# A transient op, the usual fallback, leaves the initial conditions out and lands in regulation.
OPERATING_POINT = ".option itl1=1000 rshunt=1e12"
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_pmos\b", re.I)
NODES = {"va": "x1.va", "vb": "x1.vb", "vtop": "x1.xcore.vtop", "s": "x1.s", "vgc": "x1.xcore.vgc"}


def cascode_reference(netlist):
    """The instance name of MR in mg_core: the pfet_lv with its gate on vgc between vtop and vgc."""
    found, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "mg_core"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and (match := DEVICE.match(line.strip())):
            name, drain, gate, source, _ = (word.lower() for word in match.groups())
            if gate == "vgc" and {drain, source} == {"vtop", "vgc"}:
                found.append(name)
    if len(found) != 1:
        raise Unjudgeable(f"the netlist's mg_core has {len(found)} pfet_lv with the gate on vgc between vtop and vgc, not one (MR)")
    return found[0]


def deck(header, netlist, top, vdd, rsel, mr):
    probe = f"@n.x1.xcore.{mr}.nsg13_lv_pmos[delvto]"
    initial = {"x1.xcore.vtop": vdd - TOP_BELOW_V, "x1.xcore.d1": vdd - TOP_BELOW_V, "x1.xcore.d2": vdd - TOP_BELOW_V,
               "x1.xcore.d5": vdd - TOP_BELOW_V, "pb": PB_V, "x1.xcore.vgc": vdd - VGC_BELOW_V, "x1.s": 0.0}
    return "\n".join([
        "* meegap forced start from the cascode-held state",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f"vdd vdd 0 dc {vdd:g}",
        f"ersel rsel 0 vdd 0 {rsel:g}",
        "x1 vdd 0 rsel vref pb pb meegap_open",
        "cl vref 0 10p",
        ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()),
        OPERATING_POINT,
        ".control",
        "set filetype=binary",
        f"alter {probe} = {DELVTO_V:g}",
        f"let delvto = {probe}",
        'echo "mr_delvto_v = $&delvto"',
        "save v(vref) v(vdd) v(pb) " + " ".join(f"v({node})" for node in NODES.values()),
        f"tran {STEP_S:g} {STOP_S:g}",
        *(f"let {name} = v({node})" for name, node in NODES.items()),
        "write cascode_state.raw v(vref) v(vdd) v(pb) " + " ".join(NODES),
        ".endc",
        ".end",
        "",
    ])


def figures(folder, nominal):
    """settle_us from the release, regulates (1 or 0) at the end, and the end's VREF and VDD - VTOP."""
    run = read_one(folder / "cascode_state.raw", "transient")
    time, vref, vdd = run.scale, run.vector("v(vref)"), run.vector("v(vdd)")
    if time[-1] < STOP_S * (1 - 1e-9):
        raise Unjudgeable(f"cascode_state.raw ends at {time[-1] * 1e6:.4g} us, before {STOP_S * 1e6:g} us: it stopped early")
    nodes = {name: finite(name, run.vector(name)) for name in NODES}
    start = {"vtop": float(vdd[0]) - TOP_BELOW_V, "vgc": float(vdd[0]) - VGC_BELOW_V}
    for name, value in start.items():
        if abs(nodes[name][0] - value) > START_TOLERANCE_V:
            raise Unjudgeable(f"the run starts with {name} at {nodes[name][0]:.4f} V, not at the initial condition's {value:.4f} V")
    end = {"vref": float(vref[-1]), **{name: float(values[-1]) for name, values in nodes.items()}}
    settle, settled = settle_time(time, vref, vdd, nominal)
    reasons = regulation(end, float(vdd[-1]), nominal, settle, settled)
    for reason in reasons:
        print(f"cascode_state: does not regulate: {reason}", file=sys.stderr)
    return [("settle_us", settle * 1e6), ("regulates", int(not reasons)), ("vref_v", end["vref"]),
            ("vdd_vtop_v", float(vdd[-1]) - end["vtop"])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.cascode_state", description=__doc__.split("\n")[0])
    parser.add_argument("--top", default="spice/meegap.spice", help="the top file that defines meegap_open (default: spice/meegap.spice)")
    args = parser.parse_args(argv)
    try:
        top = Path(args.top) if Path(args.top).is_absolute() else ROOT / args.top
        folder, header, netlist = ngspice.bench_inputs("SIGNOFF_VDD", files=[("top", top)])
        nominal = nominal_vref(os.environ["SIGNOFF_RSEL"])
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise Unjudgeable(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
        mr = cascode_reference(netlist.read_text())
        (folder / "cascode_state.raw").unlink(missing_ok=True)
        rsel = int(float(os.environ["SIGNOFF_RSEL"]))
        log = ngspice.run(folder, "cascode_state", deck(header, netlist, top, vdd, rsel, mr), ngspice.environment(folder))
        applied = re.search(r"^mr_delvto_v = (\S+)", log, re.M)
        if not applied or not np.isclose(float(applied[1]), DELVTO_V, rtol=1e-6, atol=0):
            raise Unjudgeable(f"MR's delvto reads {applied[1] if applied else 'nothing'} after the alter, not {DELVTO_V:g}")
        found = figures(folder, nominal)
    except (Unjudgeable, RawError) as error:
        print(f"cascode_state: {error}", file=sys.stderr)
        return 1
    return post.report("cascode_state", found)


if __name__ == "__main__":
    sys.exit(main())
