"""The model row's bench: block simulations, the fit, and the Verilog-A model against the transistors."""

import argparse
import csv
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import ngspice
from .measure import NOMINAL_V, Unjudgeable, box_tempco, line_regulation, nominal_vref
from .raw import RawError, canonical, read

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "mg_core.spice"
VERILOG_A = ROOT / "model" / "meegap.va"

TEMPS_C = tuple(range(-40, 126, 5))
T0_C = 27.0
ROOM_C = 25                         # the grid point nearest T0
KELVIN = 273.15
BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19     # k/q, V/K

I_SWEEP = (0.25e-6, 12e-6, 0.025e-6)   # the branch current, every corner
VSG_SWEEP = (0.20, 0.80, 0.002)     # mirror gate drive
POWER_ON = "optran 0 0 0 500n 60u 0"
POWER_ON_RETRIES = (POWER_ON, "optran 0 0 0 100n 60u 0", "optran 0 0 0 50n 60u 0", "optran 0 0 0 1u 200u 0")
SETTLED_V = 0.02                    # the amplifier's output against the loop's PB
RON_OHM = 20e3                      # transmission gate, for the output resistance only

# the core's groups, by instance name
GROUPS = {
    "q1": r"XQ1_\d+",
    "q2": r"XQ2_\d+",
    "r1": r"XR1_\w+",
    "r2a": r"XR2a_\w+",
    "r2b": r"XR2b_\w+",
    "rs": r"XRS_\w+",
    "mirror": r"X(M1|M2|M3|M5|MC1|MC2|MC5|MR|MN6[abC]|MN7[abC])",
}


def core_groups(text):
    """{group: [instance lines]} of mg_core's schematic, each group non-empty."""
    groups = {name: [] for name in GROUPS}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        for name, pattern in GROUPS.items():
            if re.fullmatch(pattern, words[0]):
                groups[name].append(line.strip())
    if empty := [name for name, lines in groups.items() if not lines]:
        raise Unjudgeable(f"mg_core's schematic has no instances of {', '.join(empty)}")
    return groups


def rename_node(lines, old, new):
    """The instance lines with node old written as new (instance names and parameters kept)."""
    out = []
    for line in lines:
        words = line.split()
        nodes = [new if word == old else word for word in words[1:4]]
        out.append(" ".join([words[0], *nodes, *words[4:]]))
    return out


def crossing(x, f):
    """The x where f rises through zero for the last time, f staying positive above it, by a cubic
    through the four points about the crossing. Near the sweep's low end f can be pA of noise."""
    x, f = np.asarray(x, float), np.asarray(f, float)
    rising = np.nonzero((f[:-1] < 0) & (f[1:] >= 0))[0]
    if len(rising) == 0:
        raise Unjudgeable(f"no rising zero crossing in a sweep from {x[0]:.4g} to {x[-1]:.4g}")
    index = int(rising[-1])
    if np.any(f[index + 2:] <= 0):
        raise Unjudgeable(f"the crossing near {x[index]:.4g} is followed by more, in a sweep from {x[0]:.4g} to {x[-1]:.4g}")
    lo, hi = max(index - 1, 0), min(index + 3, len(x))
    if hi - lo < 4:
        raise Unjudgeable(f"the crossing near {x[index]:.4g} is at the end of its sweep")
    scale = x[hi - 1] - x[lo]
    poly = np.polyfit((x[lo:hi] - x[lo]) / scale, f[lo:hi], 3)
    roots = [r.real for r in np.roots(poly) if abs(r.imag) < 1e-9]
    inside = [r for r in roots if (x[index] - x[lo]) / scale - 1e-9 <= r <= (x[index + 1] - x[lo]) / scale + 1e-9]
    if len(inside) != 1:
        return x[index] - f[index] * (x[index + 1] - x[index]) / (f[index + 1] - f[index])
    return x[lo] + inside[0] * scale


def at(x, values, where):
    """values at where, by a cubic through the four nearest points."""
    x, values = np.asarray(x, float), np.asarray(values, float)
    index = int(np.clip(np.searchsorted(x, where) - 2, 0, len(x) - 4))
    span = slice(index, index + 4)
    scale = x[index + 3] - x[index]
    return float(np.polyval(np.polyfit((x[span] - x[index]) / scale, values[span], 3), (where - x[index]) / scale))


def thermal_voltage(temp_k):
    return BOLTZMANN_Q * np.asarray(temp_k, float)


def fit_vbe(temp_k, vbe, t0_k):
    """(vg0, vbe0, eta_x) of VBE(T) = VG0 - (VG0 - VBE0) T/T0 - (eta - x) VT ln(T/T0), least squares."""
    temp_k, vbe = np.asarray(temp_k, float), np.asarray(vbe, float)
    ratio = temp_k / t0_k
    basis = np.column_stack([1 - ratio, ratio, -thermal_voltage(temp_k) * np.log(ratio)])
    return tuple(float(value) for value in np.linalg.lstsq(basis, vbe, rcond=None)[0])


def vbe_model(temp_k, t0_k, vg0, vbe0, eta_x):
    temp_k = np.asarray(temp_k, float)
    return vg0 - (vg0 - vbe0) * temp_k / t0_k - eta_x * thermal_voltage(temp_k) * np.log(temp_k / t0_k)


def fit_quadratic(temp_k, values, t0_k):
    """(c0, c1, c2) of values = c0 + c1 dT + c2 dT^2, dT = T - T0."""
    c2, c1, c0 = np.polyfit(np.asarray(temp_k, float) - t0_k, values, 2)
    return float(c0), float(c1), float(c2)


def quadratic(temp_k, t0_k, c0, c1, c2):
    dt = np.asarray(temp_k, float) - t0_k
    return c0 + c1 * dt + c2 * dt * dt


def vtop_model(temp_k, p):
    """The model's equation, as model/meegap.va has it, before the tap."""
    t0 = p["t0"]
    vbe1 = vbe_model(temp_k, t0, p["vg0"], p["vbe0"], p["eta_x"])
    dvbe = thermal_voltage(temp_k) * quadratic(temp_k, t0, p["dv0"], p["dv1"], p["dv2"])
    k31 = p["k0"] * quadratic(temp_k, t0, 1.0, p["k1"], p["k2"])
    vos = quadratic(temp_k, t0, p["vos0"], p["vos1"], p["vos2"])
    return k31 * p["rs2"] * (vbe1 + p["r21"] * (dvbe + vos))


# decks

def _deck(title, circuit, control):
    """A deck of circuit lines and control lines, writing binary raw files that each analysis appends to."""
    return "\n".join([title, *circuit, ".control", "set filetype=binary", "set appendwrite", *control, ".endc", ".end", ""])


def _temps_loop(body, temps=TEMPS_C):
    return [f"foreach t {' '.join(f'{t:g}' for t in temps)}", "  option temp=$t", *("  " + line for line in body), "end"]


def groups_deck(header, netlist, groups, vdd, temps=TEMPS_C, name="groups"):
    """Q1 and Q2 groups with R1, R2a, R2b, and mg_bias's Q3 on VA, both branches fed one swept current.

    Fed by current, each point has one solution. A swept voltage on both branches found a second,
    unphysical one at slow above 15 C, with Q2 sourcing current into R1.
    """
    return _deck("* meegap model: Q1 and Q2 groups, R1 and R2, Q3 attached",
                 [f'.include "{header}"',
                  f'.include "{netlist}"',
                  ".subckt model_groups VA VB VSS",
                  *groups["q1"], *groups["q2"], *groups["r1"], *groups["r2a"], *groups["r2b"],
                  ".ends model_groups",
                  f"vdd vdd 0 {vdd:g}",
                  f"ia 0 feed {I_SWEEP[0]:g}",
                  "vsense feed a 0",
                  "fb 0 b vsense 1",
                  "vibn ibn 0 0.4",
                  "xg a b 0 model_groups",
                  "xbias vdd 0 a ibn bup mg_bias"],
                 _temps_loop([f"dc ia {I_SWEEP[0]:g} {I_SWEEP[1]:g} {I_SWEEP[2]:g}",
                              f"write {name}.raw v(a) v(b) v(xg.e2) i(vsense)"], temps))


def mirror_deck(header, netlist, groups, vdd, va, temps=TEMPS_C, name="mirror"):
    """The mirror, its cascodes and the string, with VA and VB held at the loop's common mode."""
    body = []
    for temp, volts in zip(temps, va):
        body += [f"if $t = {temp:g}", f"  alter va = {volts:.9g}", f"  alter vb = {volts:.9g}", "end"]
    body += [f"dc vpb {vdd - VSG_SWEEP[1]:.6g} {vdd - VSG_SWEEP[0]:.6g} {VSG_SWEEP[2]:g}",
             f"write {name}.raw v(pb) v(vtop) i(va) i(vb) i(vstring) i(vpb)"]
    return _deck("* meegap model: mirror and cascodes at their own drain voltages",
                 [f'.include "{header}"',
                  f'.include "{netlist}"',
                  ".subckt model_mirror VDD VSS PB VA VB vtop vstring",
                  *groups["mirror"], *rename_node(groups["rs"], "vtop", "vstring"),
                  ".ends model_mirror",
                  f"vdd vdd 0 {vdd:g}",
                  f"vpb pb 0 {vdd - 0.5:g}",
                  "va a 0 0.6",
                  "vb b 0 0.6",
                  "vstring vtop vstr 0",
                  "xm vdd 0 pb a b vtop vstr model_mirror"],
                 _temps_loop(body, temps))


def amp_deck(header, netlist, vdd, va, pb, leak, temps=TEMPS_C, name="amp"):
    """mg_amp with its bias and the start-up on its output, held at the loop's common mode and output.

    The mirror's gate current at PB loads the output: about 1 nA against a Gm of some 20 uA/V.
    """
    body = []
    for temp, cm, out, load in zip(temps, va, pb, leak):
        body += [f"if $t = {temp:g}", f"  alter vinn = {cm:.9g}", f"  alter vpbt = {out:.9g}", f"  alter iload = {load:.9g}", "end"]
    body += ["op", f"write {name}.raw v(inp) v(inn) v(out) v(pbt)"]
    return _deck("* meegap model: amplifier offset at the loop's common mode and output",
                 [f'.include "{header}"',
                  f'.include "{netlist}"',
                  "* Sparse 1.3, not the configuration's KLU: with KLU Newton landed 330 mV off PB at slow",
                  ".option sparse",
                  f"vdd vdd 0 {vdd:g}",
                  "vinn inn 0 0.6",
                  f"vpbt pbt 0 {vdd - 0.5:g}",
                  "* INP - INN = (PBT - OUT)/100: OUT lands within a few mV of PBT, and INP - INN is the offset",
                  "* to 1 uV. A gain of 1 here stopped Newton at slow.",
                  "einp inp inn pbt out 0.01",
                  "* the mirror's gates",
                  "iload 0 out 0",
                  "xamp vdd 0 inp inn out ibn s mg_amp",
                  "xbias vdd 0 inn ibn bup mg_bias",
                  "xstart vdd 0 out bup s mg_start"],
                 _temps_loop(body, temps))


def reference_deck(header, netlist, top, vdd, rsel, temps=TEMPS_C, name="reference", power_on=POWER_ON):
    """The whole reference, one power-on operating point a temperature, as the tempco bench runs it."""
    return _deck("* meegap model: the whole reference over temperature",
                 [f'.include "{header}"',
                  f'.include "{netlist}"',
                  f'.include "{top}"',
                  f"vdd vdd 0 {vdd:g}",
                  f"vrs rsel 0 {rsel * vdd:g}",
                  "x1 vdd 0 rsel vref pb pb meegap_open",
                  "cl vref 0 10p"],
                 [power_on,
                  *_temps_loop(["op", f"write {name}.raw v(vref) v(pb) v(x1.va) v(x1.vb) i(vdd)"], temps)])


def model_card(params, name="meegap_fit"):
    """The .model card of the Verilog-A model."""
    words = " ".join(f"{key}={value:.10g}" for key, value in params.items())
    return f".model {name} meegap ({words})"


def model_deck(osdi, card, vdd, rsel, temps=TEMPS_C, name="model", model="meegap_fit"):
    """The model over temperature; card is the .model line, or an .include of a card file that defines model."""
    return _deck("* meegap model: the Verilog-A model over temperature",
                 [card,
                  f"vdd vdd 0 {vdd:g}",
                  f"vrs rsel 0 {rsel * vdd:g}",
                  f"n1 vdd 0 rsel vref {model}"],
                 [f"pre_osdi {osdi}",
                  *_temps_loop(["op", f"write {name}.raw v(vref) i(vdd)"], temps)])


# runs

def _plots(folder, name, text, environment, count):
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    ngspice.run(folder, name, text, environment)
    plots = read(raw)
    if len(plots) != count:
        raise Unjudgeable(f"{name}.raw holds {len(plots)} plots, not the {count} that the deck writes")
    return plots


def _each_temperature(folder, name, deck, environment):
    """One plot a temperature, each from its own ngspice run.

    A sweep carries its state into the next temperature's, and within one run the npn13G2 groups
    settled on a second, wrong solution after ten or so temperatures (tt from 35 C, slow from 15 C).
    """
    plots = []
    for index, temp in enumerate(TEMPS_C):
        tag = f"{name}_{temp + 40:03d}"
        plots += _plots(folder, tag, deck((temp,), tag, slice(index, index + 1)), environment, 1)
    return plots


def _finite(what, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise Unjudgeable(f"{what} is not a number")


def solve_groups(plots):
    """The loop's solution of each temperature: VBE1, delta VBE, branch current."""
    vbe1, dvbe, current = [], [], []
    for temp, plot in zip(TEMPS_C, plots):
        feed, va, vb, e2 = plot.vector("i(vsense)"), plot.vector("v(a)"), plot.vector("v(b)"), plot.vector("v(xg.e2)")
        _finite(f"the groups at {temp} C", feed, va, vb, e2)
        # VB - VA rises through zero as the current grows
        try:
            wanted = crossing(feed, vb - va)
        except Unjudgeable as error:
            raise Unjudgeable(f"the groups at {temp} C: {error}") from None
        volts = at(feed, va, wanted)
        vbe1.append(volts)
        dvbe.append(volts - at(feed, e2, wanted))
        current.append(wanted)
    return np.array(vbe1), np.array(dvbe), np.array(current)


def solve_mirror(plots, current):
    """PB, string current over M1's and VTOP of each temperature, M1's current set to the loop's."""
    pb, k31, vtop, leak = [], [], [], []
    for temp, plot, wanted in zip(TEMPS_C, plots, current):
        gate, m1, string = plot.vector("v(pb)"), plot.vector("i(va)"), plot.vector("i(vstring)")
        top, gate_current = plot.vector("v(vtop)"), plot.vector("i(vpb)")
        _finite(f"the mirror at {temp} C", gate, m1, string, top, gate_current)
        if np.any(m1 <= 0):
            raise Unjudgeable(f"the mirror at {temp} C: M1's current is not positive over the whole sweep")
        # current falls as PB rises
        try:
            gate_at = crossing(gate, np.log(wanted) - np.log(m1))
        except Unjudgeable as error:
            raise Unjudgeable(f"the mirror at {temp} C: {error}") from None
        pb.append(gate_at)
        k31.append(at(gate, string, gate_at) / at(gate, m1, gate_at))
        vtop.append(at(gate, top, gate_at))
        leak.append(at(gate, gate_current, gate_at))
    return np.array(pb), np.array(k31), np.array(vtop), np.array(leak)


def fit(temps_c, vbe1, dvbe, k31, vos, r21, rs2, tap0, rs_ohm, idd):
    temp_k = np.asarray(temps_c, float) + KELVIN
    t0 = T0_C + KELVIN
    vg0, vbe0, eta_x = fit_vbe(temp_k, vbe1, t0)
    dv = fit_quadratic(temp_k, np.asarray(dvbe) / thermal_voltage(temp_k), t0)
    kk = fit_quadratic(temp_k, k31, t0)
    vs = fit_quadratic(temp_k, vos, t0)
    return {"t0": t0, "vg0": vg0, "vbe0": vbe0, "eta_x": eta_x,
            "dv0": dv[0], "dv1": dv[1], "dv2": dv[2],
            "k0": kk[0], "k1": kk[1] / kk[0], "k2": kk[2] / kk[0],
            "vos0": vs[0], "vos1": vs[1], "vos2": vs[2],
            "r21": r21, "rs2": rs2, "tap0": tap0, "rs": rs_ohm, "ron": RON_OHM, "idd": idd}


def compile_model(folder):
    """model/meegap.va compiled by OpenVAF into folder."""
    openvaf = shutil.which("openvaf")
    if not openvaf:
        raise Unjudgeable("openvaf is not on the PATH")
    out = Path(folder) / "meegap.osdi"
    done = subprocess.run([openvaf, str(VERILOG_A), "-o", str(out)], capture_output=True, text=True)
    if done.returncode != 0 or not out.exists():
        raise Unjudgeable(f"openvaf failed on {VERILOG_A.name}: {(done.stderr or done.stdout).strip()[:240]}")
    return out


def blocks(folder, header, netlist, vdd, environment):
    """Every term of the model from the block simulations, and the fitted parameters."""
    groups = core_groups(CORE.read_text())
    vbe1, dvbe, current = solve_groups(_each_temperature(
        folder, "groups", lambda temps, name, index: groups_deck(header, netlist, groups, vdd, temps, name), environment))
    pb, k31, vtop, leak = solve_mirror(_each_temperature(
        folder, "mirror", lambda temps, name, index: mirror_deck(header, netlist, groups, vdd, vbe1[index], temps, name), environment), current)
    amp = read_points(_each_temperature(
        folder, "amp", lambda temps, name, index: amp_deck(header, netlist, vdd, vbe1[index], pb[index], leak[index], temps, name),
        environment), TEMPS_C, "the amplifier")
    vos = np.array([amp[t]["inp"] - amp[t]["inn"] for t in TEMPS_C])
    settled = np.array([amp[t]["out"] - amp[t]["pbt"] for t in TEMPS_C])
    _finite("the amplifier's offset", vos, settled)
    if np.max(np.abs(settled)) > SETTLED_V:
        raise Unjudgeable(f"the amplifier's output missed the loop's PB by up to {np.max(np.abs(settled)) * 1e3:.3g} mV")

    # ratios from the unit counts in the groups, each unit one rhigh instance
    r1 = parallel_units(groups["r1"], "VB", "e2")
    r2 = parallel_units(groups["r2b"], "VB", "VSS")
    rs = parallel_units(groups["rs"], "vtop", "VSS")
    tap = parallel_units(groups["rs"], "rs_4", "VSS") / rs
    # the string's ohms at 25 C, for the output resistance
    index = TEMPS_C.index(ROOM_C)
    string_ohm = vtop[index] / (k31[index] * current[index])
    terms = {"temp_c": list(TEMPS_C), "vbe1": vbe1, "dvbe": dvbe, "current": current, "pb": pb, "k31": k31,
             "vtop": vtop, "vos": vos, "gate_current": leak}
    return fit(TEMPS_C, vbe1, dvbe, k31, vos, r2 / r1, rs / r2, tap, string_ohm, 0.0), terms


def parallel_units(lines, top, bottom):
    """Resistance in units between top and bottom of a group of equal two-terminal units."""
    nodes, edges = {}, []

    def index(name):
        return nodes.setdefault(name.lower(), len(nodes))

    for line in lines:
        words = line.split()
        edges.append((index(words[1]), index(words[2])))
    if top.lower() not in nodes or bottom.lower() not in nodes:
        raise Unjudgeable(f"the group {lines[0].split()[0]}... does not reach {top} and {bottom}")
    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b in edges:
        if a != b:
            conductance[a, a] += 1
            conductance[b, b] += 1
            conductance[a, b] -= 1
            conductance[b, a] -= 1
    ground, source = nodes[bottom.lower()], nodes[top.lower()]
    keep = [n for n in range(size) if n != ground]
    matrix = conductance[np.ix_(keep, keep)]
    drive = np.zeros(len(keep))
    drive[keep.index(source)] = 1.0
    try:
        volts = np.linalg.solve(matrix, drive)
    except np.linalg.LinAlgError:
        raise Unjudgeable(f"the group {lines[0].split()[0]}... has a floating part") from None
    return float(volts[keep.index(source)])


def compare(folder, header, netlist, top, vdd, rsel, params, environment, temps=TEMPS_C):
    """VREF of the whole reference and of the model over temps: (reference, model, supply current)."""
    reference = read_points(powered(folder, "reference", lambda points, name, power_on: reference_deck(
        header, netlist, top, vdd, rsel, points, name, power_on), temps, environment), temps, "the whole reference")
    vmodel = model_vref(folder, model_card(params), vdd, rsel, environment, temps, "model")
    vref = np.array([reference[t]["vref"] for t in temps])
    idd = np.array([-reference[t]["vdd#branch"] for t in temps])
    _finite("VREF", vref, vmodel, idd)
    return vref, vmodel, idd, reference


def model_vref(folder, card, vdd, rsel, environment, temps, name, model="meegap_fit", what="the model"):
    """VREF of the Verilog-A model over temps: card is a .model line, or an .include of a card file defining model."""
    osdi = compile_model(folder)
    points = read_points(_plots(folder, name, model_deck(osdi.name, card, vdd, rsel, temps, name, model), environment, len(temps)),
                         temps, what)
    return np.array([points[t]["vref"] for t in temps])


def card_name(text, path="card"):
    """The name of the one meegap .model in a card file."""
    names = re.findall(r"(?im)^\s*\.model\s+(\S+)\s+meegap\b", text)
    if len(names) != 1:
        raise Unjudgeable(f"{path} defines {len(names)} meegap models, not one")
    return names[0]


def card_compare(folder, card, vdd, rsel, vref, environment, temps=TEMPS_C):
    """VREF of a committed card file over temps, and its largest difference from vref in mV."""
    card = Path(card).resolve()
    try:
        name = card_name(card.read_text(), card)
    except OSError as error:
        raise Unjudgeable(f"the model card {card} can't be read: {error}") from None
    vcard = model_vref(folder, f'.include "{card}"', vdd, rsel, environment, temps, "card", name, f"the card {card.name}")
    _finite(f"VREF of the card {card.name}", vcard)
    return vcard, float(np.max(np.abs(vcard - np.asarray(vref)))) * 1e3


def powered(folder, name, deck, points, environment, chunk=len(TEMPS_C)):
    """One plot a point of the whole reference, in runs of chunk points.

    Where a run fails, each of its points runs alone, with finer power-on steps if need be: a
    1 C sweep at slow stopped once on 'timestep too small' at a point that ran alone.
    """
    plots = []
    for start in range(0, len(points), chunk):
        part = tuple(points[start:start + chunk])
        tag = name if len(points) <= chunk else f"{name}_{start:03d}"
        try:
            plots += _plots(folder, tag, deck(part, tag, POWER_ON), environment, len(part))
            continue
        except Unjudgeable as error:
            first = error
        for index, point in enumerate(part):
            for step, power_on in enumerate(POWER_ON_RETRIES):
                alone = f"{tag}_p{index:03d}_s{step}"
                try:
                    plots += _plots(folder, alone, deck((point,), alone, power_on), environment, 1)
                    break
                except Unjudgeable:
                    continue
            else:
                raise Unjudgeable(f"{name} at {point:g}: no power-on op held, alone or with finer steps ({first})")
    return plots


def read_points(plots, temps, what):
    values = {}
    for temp, plot in zip(temps, plots):
        if plot.points != 1:
            raise Unjudgeable(f"{what} at {temp} C has {plot.points} points, not one")
        values[temp] = {canonical(name): float(plot.data[0, index]) for index, name in enumerate(plot.names)}
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.model", description=__doc__.split("\n")[0])
    parser.add_argument("--top", default="spice/meegap.spice")
    parser.add_argument("--cards", help="folder of the committed cards: meegap_CORNER.mod of the run's corner is "
                        "compared with the same transistor runs (card_err_mv)")
    args = parser.parse_args(argv)
    try:
        top = Path(args.top).resolve()
        folder, header, netlist = ngspice.bench_inputs("SIGNOFF_VDD", files=[("top", top)])
        rsel = int(float(os.environ["SIGNOFF_RSEL"]))
        nominal, vdd = nominal_vref(os.environ["SIGNOFF_RSEL"]), float(os.environ["SIGNOFF_VDD"])
        environment = ngspice.environment(folder)
        params, terms = blocks(folder, header, netlist, vdd, environment)
        vref, vmodel, idd, reference = compare(folder, header, netlist, top, vdd, rsel, params, environment)
        card = None
        if args.cards:
            corner = os.environ.get("SIGNOFF_CORNER")
            if not corner:
                raise Unjudgeable("SIGNOFF_CORNER is not set, so no card can be chosen")
            card_path = Path(args.cards) / f"meegap_{corner}.mod"
            card = card_compare(folder, card_path, vdd, rsel, vref, environment)
    except (Unjudgeable, RawError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    # the model's supply current: the reference's at 25 C
    params["idd"] = float(idd[TEMPS_C.index(ROOM_C)])
    write_outputs(folder, params, terms, vref, vmodel, reference)
    error = (vmodel - vref) * 1e3
    print(f"err_mv = {np.max(np.abs(error)):.6g}")
    print(f"err_mean_mv = {np.mean(error):.6g}")
    print(f"vref_25c_v = {vref[TEMPS_C.index(ROOM_C)]:.6g}")
    if card is not None:
        write_curve(folder / "card_curve.csv", f"vref_{card_path.stem}_v", vref, card[0])
        print(f"card_err_mv = {card[1]:.6g}")
        print(f"card_vref_25c_v = {card[0][TEMPS_C.index(ROOM_C)]:.6g}")
    print(f"r21 = {params['r21']:.6g}")
    print(f"rs2 = {params['rs2']:.6g}")
    return 0


def write_curve(path, label, vref, other):
    """VREF of the transistors and of the model (column label) over TEMPS_C, as CSV."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["temp_c", "vref_transistors_v", label])
        for temp, a, b in zip(TEMPS_C, vref, other):
            writer.writerow([temp, f"{a:.9g}", f"{b:.9g}"])


def write_outputs(folder, params, terms, vref, vmodel, reference):
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    write_curve(folder / "model_curve.csv", "vref_model_v", vref, vmodel)
    with open(folder / "model_terms.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        names = ["temp_c", "vbe1", "dvbe", "current", "pb", "k31", "vtop", "vos", "gate_current", "va_loop", "vb_loop", "pb_loop"]
        writer.writerow(names)
        for index, temp in enumerate(TEMPS_C):
            point = reference[temp]
            row = [temp] + [f"{terms[name][index]:.9g}" for name in names[1:9]]
            row += [f"{point['x1.va']:.9g}", f"{point['x1.vb']:.9g}", f"{point['pb']:.9g}"]
            writer.writerow(row)


# make model: the card of one corner, and the dense sweeps

DENSE_TEMPS_C = tuple(range(-40, 126))
DENSE_CHUNK = 42                    # temperatures a run, so that four runs share a range
DENSE_VDD = tuple(round(1.08 + 0.01 * step, 2) for step in range(25))
SUPPLY_TEMPS_C = (-40, 27, 125)
CARD_KEYS = ("t0", "vg0", "vbe0", "eta_x", "dv0", "dv1", "dv2", "k0", "k1", "k2", "vos0", "vos1", "vos2",
             "r21", "rs2", "tap0", "rs", "ron", "idd")


def supply_deck(header, netlist, top, rsel, temp, name, model=None, supplies=DENSE_VDD, power_on=POWER_ON):
    """The whole reference, or the model (osdi, card), one operating point a supply at one temperature."""
    if model:
        circuit = [model[1], "n1 vdd 0 rsel vref meegap_fit"]
        start = [f"pre_osdi {model[0]}"]
    else:
        circuit = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{top}"',
                   "x1 vdd 0 rsel vref pb pb meegap_open", "cl vref 0 10p"]
        start = [power_on]
    body = []
    for vdd in supplies:
        body += [f"alter vdd = {vdd:g}", f"alter vrs = {rsel * vdd:g}", "op", f"write {name}.raw v(vref)"]
    return _deck(f"* meegap model: VREF over supply at {temp:g} C",
                 [*circuit,
                  f"vdd vdd 0 {supplies[0]:g}",
                  f"vrs rsel 0 {rsel * supplies[0]:g}"],
                 [*start,
                  f"option temp={temp:g}",
                  *body])


def run_folder(runs, corner, rsel):
    found = [folder for folder in sorted(Path(runs).glob(f"{corner}_rsel_{rsel}*"))
             if re.fullmatch(rf"{re.escape(corner)}_rsel_{rsel}(\.0)?", folder.name)]
    if len(found) != 1:
        raise Unjudgeable(f"{len(found)} run folders of {corner}, RSEL = {rsel} in {runs}, not one")
    if not (found[0] / "model_params.json").exists():
        raise Unjudgeable(f"{found[0]} holds no model_params.json: the model bench did not finish there")
    return found[0]


def ranges_agree(first, second):
    """The two ranges' fits, which come from the same block decks, must be one."""
    for key in CARD_KEYS:
        if key == "idd":
            continue
        a, b = first[key], second[key]
        if abs(a - b) > 1e-9 * max(abs(a), abs(b), 1e-12):
            raise Unjudgeable(f"the fits of the two ranges differ in {key}: {a!r} and {b!r}")


def card_text(corner, params, figures, run_line):
    lines = [f"* meegap Verilog-A model (model/meegap.va), {corner} corner",
             f"* Generated by make model CORNER={corner} (python3 -m meegap.model card); do not edit.",
             f"* run: {run_line}"]
    lines += [f"* figure {name} = {value:.4g} {unit}: {about}" for name, value, unit, about in figures]
    lines.append(f".model meegap_{corner} meegap")
    lines += [f"+ {key}={params[key]:.10g}" for key in CARD_KEYS]
    return "\n".join(lines) + "\n"


def _commit():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                              capture_output=True, text=True)
    except OSError:
        return "unknown (no git)"
    return done.stdout.strip() or "unknown"


def dense(folder, header, netlist, top, vdd, params, jobs):
    """The dense sweeps of both ranges: [(name, value, unit, about)]."""
    from concurrent.futures import ThreadPoolExecutor

    environment = ngspice.environment(folder)
    osdi = compile_model(folder)
    card = model_card(params)
    jobs_of = {}
    for rsel in (0, 1):
        for start in range(0, len(DENSE_TEMPS_C), DENSE_CHUNK):
            part = DENSE_TEMPS_C[start:start + DENSE_CHUNK]
            jobs_of[f"ref_t{rsel}_{start:03d}"] = (lambda name, rsel=rsel, part=part: powered(
                folder, name, lambda points, tag, power_on: reference_deck(header, netlist, top, vdd, rsel, points, tag, power_on),
                part, environment, DENSE_CHUNK))
        jobs_of[f"mod_t{rsel}"] = (lambda name, rsel=rsel: _plots(
            folder, name, model_deck(osdi.name, card, vdd, rsel, DENSE_TEMPS_C, name), environment, len(DENSE_TEMPS_C)))
        for temp in SUPPLY_TEMPS_C:
            tag = f"{rsel}_{temp + 40}"
            jobs_of[f"ref_v{tag}"] = (lambda name, rsel=rsel, temp=temp: powered(
                folder, name, lambda points, label, power_on: supply_deck(header, netlist, top, rsel, temp, label, None, points, power_on),
                DENSE_VDD, environment, len(DENSE_VDD)))
            jobs_of[f"mod_v{tag}"] = (lambda name, rsel=rsel, temp=temp: _plots(
                folder, name, supply_deck(header, netlist, top, rsel, temp, name, (osdi.name, card)), environment, len(DENSE_VDD)))

    def one(name):
        return name, np.array([plot.vector("v(vref)")[0] for plot in jobs_of[name](name)])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(pool.map(one, sorted(jobs_of, key=lambda name: not name.startswith("ref_t"))))
    vref = {name: value for name, value in done.items() if not name.startswith("ref_t")}
    for rsel in (0, 1):
        vref[f"ref_t{rsel}"] = np.concatenate([done[name] for name in sorted(done) if name.startswith(f"ref_t{rsel}_")])
    figures = []
    for rsel in (0, 1):
        nominal = NOMINAL_V[rsel]
        reference, model = vref[f"ref_t{rsel}"], vref[f"mod_t{rsel}"]
        _finite("VREF of the dense sweep", reference, model)
        label = f"{nominal:.1f} V range"
        figures += [(f"err_mv_dense_rsel{rsel}", np.max(np.abs(model - reference)) * 1e3, "mV",
                     f"largest model error, -40..125 C in 1 C steps, {vdd:g} V, {label}"),
                    (f"tc_ppm_transistors_rsel{rsel}", box_tempco(DENSE_TEMPS_C, reference, nominal)[0], "ppm/C",
                     f"tempco of the transistors, 1 C steps, {label}"),
                    (f"tc_ppm_model_rsel{rsel}", box_tempco(DENSE_TEMPS_C, model, nominal)[0], "ppm/C",
                     f"tempco of the model, 1 C steps, {label}")]
        errors, lines = [], []
        for temp in SUPPLY_TEMPS_C:
            tag = f"{rsel}_{temp + 40}"
            reference, model = vref[f"ref_v{tag}"], vref[f"mod_v{tag}"]
            _finite("VREF of the supply sweep", reference, model)
            errors.append(np.max(np.abs(model - reference)) * 1e3)
            lines.append(line_regulation(DENSE_VDD, reference, nominal))
        figures += [(f"err_mv_supply_rsel{rsel}", max(errors), "mV",
                     f"largest model error, 1.08..1.32 V in 10 mV steps at -40, 27 and 125 C, {label}"),
                    (f"line_pct_per_v_transistors_rsel{rsel}", max(lines), "%/V",
                     f"line regulation of the transistors, 10 mV steps, worst of -40, 27, 125 C, {label}")]
    return figures


def card_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.model card", description="the model card of one corner")
    parser.add_argument("runs", help="the model bench's run folders (signoff sim ... --out DIR: DIR/spec/model)")
    parser.add_argument("corner")
    parser.add_argument("card", help="the card to write, model/meegap_CORNER.mod")
    parser.add_argument("--top", default="spice/meegap.spice")
    parser.add_argument("--no-dense", action="store_true", help="the fit only, without the dense sweeps")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        folders = [run_folder(args.runs, args.corner, rsel) for rsel in (0, 1)]
        fits = [json.loads((folder / "model_params.json").read_text()) for folder in folders]
        ranges_agree(*fits)
        params = dict(fits[1])
        params["idd"] = 0.5 * (fits[0]["idd"] + fits[1]["idd"])
        header, netlist = folders[1] / "header.spice", folders[1] / "cells.spice"
        vdd = float(re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header.read_text())[1])
        figures = []
        for rsel, folder in zip((0, 1), folders):
            rows = list(csv.DictReader(open(folder / "model_curve.csv")))
            error = max(abs(float(row["vref_model_v"]) - float(row["vref_transistors_v"])) for row in rows) * 1e3
            figures.append((f"err_mv_rsel{rsel}", error, "mV", f"the model row's figure, 5 C steps, {vdd:g} V, "
                            f"{NOMINAL_V[rsel]:.1f} V range"))
        if not args.no_dense:
            place = Path(args.runs).parent.parent / "dense"
            place.mkdir(parents=True, exist_ok=True)
            figures += dense(place.resolve(), header.resolve(), netlist.resolve(), Path(args.top).resolve(), vdd, params, args.jobs)
    except (Unjudgeable, RawError, OSError, KeyError, TypeError) as error:
        print(f"model card: {error}", file=sys.stderr)
        return 1
    run_line = (f"make model CORNER={args.corner} (signoff sim signoff/meegap.toml model --corner {args.corner}), "
                f"{datetime.date.today().isoformat()}, commit {_commit()}")
    Path(args.card).write_text(card_text(args.corner, params, figures, run_line))
    for name, value, unit, _ in figures:
        print(f"{name} = {value:.4g} {unit}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "card":
        sys.exit(card_main(sys.argv[2:]))
    sys.exit(main())
