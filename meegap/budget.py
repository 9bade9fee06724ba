"""Linear mismatch budget of VREF: each device of the four blocks one sigma off, one at a time."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice, post
from .measure import Unjudgeable, check_plausible, nominal_vref
from .poweron import POWER_ON

ROOT = Path(__file__).resolve().parents[1]
TEMPS_C = (-40, 27, 125)
COLD, ROOM, HOT = TEMPS_C
LOAD_F = 10e-12
# A device one sigma off that moves VREF by more than 1% has not moved the operating point but
# put the loop into another state.
SAME_STATE = 0.01
# Every alter is undone, so the closing op of a temperature repeats its opening op. The power-on
# transient itself scatters by about 10 nV from one op to the next.
REPEAT_V = 1e-6
BLOCKS = ("mg_core", "mg_amp", "mg_bias", "mg_start")
TOP = "meegap_open"

# Groups by block and instance name (lower case, as ngspice has them). Every instance of the four
# blocks must fall in exactly one; MSG belongs to the start-up, whose node S drives it.
GROUPS = (
    ("q1", "Q1", "mg_core", r"xq1_\w+"),
    ("q2", "Q2", "mg_core", r"xq2_\w+"),
    ("r1", "R1", "mg_core", r"xr1_\w+"),
    ("r2a", "R2a", "mg_core", r"xr2a_\w+"),
    ("r2b", "R2b", "mg_core", r"xr2b_\w+"),
    ("rs", "RS and its tap", "mg_core", r"xrs_\w+"),
    ("m1_m2", "M1/M2", "mg_core", r"xm[12]"),
    ("m3", "M3", "mg_core", r"xm3"),
    ("m5", "M5", "mg_core", r"xm5"),
    ("mr_mc5", "MR and MC5", "mg_core", r"xmrd?|xmc5d?"),
    ("mc1_mc2", "MC1/MC2", "mg_core", r"xmc[12]"),
    ("mn6_mn7", "MN6/MN7", "mg_core", r"xmn[67]\w*"),
    ("switch", "RSEL switch", "mg_core", r"xinv\w+|xt[01]\w+"),
    ("start", "Start-up and MSG", "mg_core", r"xmsg\w*"),
    ("start", "Start-up and MSG", "mg_start", r"x\w+"),
    ("amp", "Amplifier", "mg_amp", r"x\w+"),
    ("bias", "Bias", "mg_bias", r"x\w+"),
)
TITLES = {key: title for key, title, _, _ in GROUPS}

MOS = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos",
       "sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}
NPN = "npn13g2"
RHIGH = "rhigh"
# MIM capacitors carry no DC current, so their mismatch can't move VREF
NO_DC = {"cap_cmim"}
MOS_FILES = {"lv": ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"),
             "hv": ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib")}
HBT_FILE = "sg13g2_hbt_mod_mismatch.lib"
RES_FILE = "resistors_mod_mismatch.lib"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


def spice_number(text, what):
    """A SPICE number with its scale suffix (4u, 8.7u, 1e-6, 2meg); else Unjudgeable."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise Unjudgeable(f"{what} is {text!r}, not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """The lines of a SPICE file with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\$ ", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    params: dict = field(default_factory=dict, compare=False)

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise Unjudgeable(f"{self.cell} {self.name} ({self.model}) has no {key}=")
            return default
        return spice_number(self.params[key], f"{key} of {self.cell} {self.name}")


def instance(line):
    """(name, model, {parameter: text}) of an X line, names in lower case."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = re.findall(r"\{[^}]*\}|[^\s{]+(?:\{[^}]*\})?", line)
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    if len(positional) < 2:
        raise Unjudgeable(f"the instance line {line!r} names no subcircuit")
    return positional[0].lower(), positional[-1].lower(), params


def read_blocks(text, cells=BLOCKS):
    """{cell: [Device]} of the X instances in each of cells, in netlist order; each cell must be there."""
    found, inside = {}, None
    for line in logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            inside = words[1].lower() if words[1].lower() in cells else None
            if inside:
                found[inside] = []
        elif first == ".ends":
            inside = None
        elif inside and first.startswith("x"):
            name, model, params = instance(line)
            found[inside].append(Device(inside, name, model, params))
        elif inside and first[0].isalpha() and not first.startswith("."):
            raise Unjudgeable(f"{inside} holds {words[0]}, a primitive element that the budget has no mismatch for")
    if missing := [cell for cell in cells if cell not in found]:
        raise Unjudgeable(f"the netlist defines no {', '.join(missing)}")
    return found


def block_paths(text, top=TOP, cells=BLOCKS):
    """{cell: instance name} of each block inside the top subcircuit (mg_core: 'xcore')."""
    found, inside = {}, False
    for line in logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == top
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("x"):
            name, model, _ = instance(line)
            if model in cells:
                if model in found:
                    raise Unjudgeable(f"{top} holds two instances of {model}")
                found[model] = name
    if missing := [cell for cell in cells if cell not in found]:
        raise Unjudgeable(f"{top} holds no instance of {', '.join(missing)}")
    return found


def group_of(device):
    """The group key of a device: exactly one row of GROUPS must match it."""
    keys = {key for key, _, cell, pattern in GROUPS if cell == device.cell and re.fullmatch(pattern, device.name)}
    if len(keys) != 1:
        which = "no group" if not keys else f"groups {', '.join(sorted(keys))}"
        raise Unjudgeable(f"{device.cell} {device.name} ({device.model}) falls in {which}")
    return keys.pop()


# Kit figures

@dataclass(frozen=True)
class Rhigh:
    """The rhigh card's mismatch (smm_*, in % um, um^1.5) and the geometry its subcircuit hands R3_CMC."""
    smm_rsh: float
    smm_w: float
    smm_l: float
    width_offset: float     # weff = w + this, m
    xw: float               # R3_CMC's width offset, um


@dataclass(frozen=True)
class Kit:
    mos: dict               # model: (delvto_mm in V, factuo_mm)
    area: float             # sigma of an npn13G2's area
    rhigh: Rhigh


def _block(text, start, end, what):
    begin = text.lower().find(start.lower())
    if begin < 0:
        raise Unjudgeable(f"{what}: no {start!r}")
    stop = text.lower().find(end.lower(), begin)
    return text[begin:stop if stop > 0 else len(text)]


def _param(text, name, what):
    match = re.search(rf"(?im)^[.+\s]*(?:param\s+)?{re.escape(name)}\s*=\s*'?([-+0-9.eE]+)", text)
    if not match:
        raise Unjudgeable(f"{what} sets no {name}")
    return float(match[1])


def read_kit(models):
    """The kit's own mismatch figures from its ngspice model folder."""
    models = Path(models)
    texts = {}
    for name in (*(file for pair in MOS_FILES.values() for file in pair), HBT_FILE, RES_FILE):
        path = models / name
        if not path.exists():
            raise Unjudgeable(f"the kit's {path} does not exist")
        texts[name] = path.read_text(errors="replace")

    mos = {}
    for model, prefix in MOS.items():
        values, model_file = MOS_FILES[prefix.split("_")[1]]
        delvto = _param(texts[values], f"{prefix}_delvto_mm", values)
        factuo = _param(texts[values], f"{prefix}_factuo_mm", values)
        # the sigmas below assume the kit's own scaling, one draw per instance over m*W*L
        body = _block(texts[model_file], f".subckt {model} ", ".ends", model_file)
        for parameter in ("delvto", "factuo"):
            if f"{prefix}_{parameter}_mm/sqrt(m*l*w*1e12)" not in body.replace(" ", ""):
                raise Unjudgeable(f"{model_file}: {model}'s {parameter} is not scaled by 1/sqrt(m*l*w)")
        mos[model] = (delvto, factuo)

    npn = _block(texts[HBT_FILE], ".subckt npn13G2 ", ".ends", HBT_FILE)
    match = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", npn)
    if not match or not re.search(r"(?im)^Qnpn13G2\s.*\barea\s*=\s*qarea\b", npn):
        raise Unjudgeable(f"{HBT_FILE}: npn13G2 does not draw its area as agauss(1, sigma)")
    area = float(match[1])

    rhigh = _block(texts[RES_FILE], ".subckt rhigh ", ".ends", RES_FILE)
    offset = re.search(r"(?im)^\+\s*weff\s*=\s*w\s*([+-]\s*[0-9.eE+-]+)\s*$", rhigh)
    if not offset or not re.search(r"(?im)^\+\s*leff\s*=\s*\(b\+1\)\*l\+", rhigh):
        raise Unjudgeable(f"{RES_FILE}: rhigh's weff or leff is not the w - offset, (b + 1) l + ... known here")
    card = Rhigh(_param(rhigh, "smm_rsh", RES_FILE), _param(rhigh, "smm_w", RES_FILE), _param(rhigh, "smm_l", RES_FILE),
                 float(offset[1].replace(" ", "")), _param(rhigh, "xw", RES_FILE))
    return Kit(mos, area, card)


def kit_models(header):
    """The kit's model folder, as the header's corner libraries name it; the header must carry no mismatch."""
    folder = None
    for line in logical_lines(header):
        words = line.split()
        if words[0].lower() != ".lib":
            continue
        if len(words) != 3:
            raise Unjudgeable(f"the header's line {line!r} is not '.lib FILE SECTION'")
        if words[2].lower().endswith("_mismatch"):
            raise Unjudgeable(f"the header loads {words[2]}: the budget is taken about a corner without mismatch (--samples 0)")
        if Path(words[1].strip("'\"")).name.lower() == "cornermoslv.lib":
            folder = Path(words[1].strip("'\"")).parent
    if folder is None:
        raise Unjudgeable("the header loads no cornerMOSlv.lib: the kit's model folder is unknown")
    return folder


# Sigmas

def mos_sigmas(device, kit):
    """(delvto in V, factuo relative) of one sigma: the kit's *_mm over sqrt(m W L), W the total width in um."""
    delvto, factuo = kit.mos[device.model]
    area = device.number("m", 1) * device.number("w") * device.number("l") * 1e12
    if area <= 0:
        raise Unjudgeable(f"{device.cell} {device.name} has an area of {area:g} um2")
    return delvto / math.sqrt(area), factuo / math.sqrt(area)


def rhigh_geometry(device, card):
    """(W, L) in um as the rhigh subcircuit hands them to R3_CMC, and R3_CMC's (weff, leff) in um."""
    if device.number("b", 0) != 0:
        raise Unjudgeable(f"{device.cell} {device.name} is a bent rhigh (b != 0), which the budget does not size")
    width = (device.number("w") + card.width_offset) * 1e6
    length = device.number("l") * 1e6
    return width, length, width + card.xw, length


def rhigh_sigma(device, card):
    """Relative sigma of one unit's body resistance.

    R3_CMC draws the sheet (log-normal, smm_rsh % over sqrt(m W L)), the width (smm_w over sqrt(m L))
    and the length (smm_l over sqrt(m W)), W and L as drawn (sw_mmgeo = 0); the body resistance
    goes with rsh leff / weff.
    """
    width, length, weff, leff = rhigh_geometry(device, card)
    count = device.number("m", 1)
    sheet = 0.01 * card.smm_rsh / math.sqrt(count * length * width)
    narrow = card.smm_w / math.sqrt(count * length) / weff
    short = card.smm_l / math.sqrt(count * width) / leff
    return math.sqrt(sheet ** 2 + narrow ** 2 + short ** 2)


@dataclass(frozen=True)
class Step:
    """One alter: the kit's inner device, its parameter, the nominal and the value one sigma off."""
    device: Device
    group: str
    instance: str           # x1.xcore.xm1
    probe: str              # @n.x1.xcore.xm1.nsg13_lv_pmos[delvto]
    parameter: str
    nominal: float
    value: float


def steps(blocks, paths, kit):
    """Every alter of the budget, in netlist order, and the devices that carry no DC term."""
    found, skipped = [], []
    for cell, devices in blocks.items():
        for device in devices:
            group = group_of(device)
            where = f"x1.{paths[cell]}.{device.name}"
            if device.model in MOS:
                delvto, factuo = mos_sigmas(device, kit)
                inner = f"@n.{where}.n{device.model}"
                found.append(Step(device, group, where, f"{inner}[delvto]", "delvto", 0.0, delvto))
                found.append(Step(device, group, where, f"{inner}[factuo]", "factuo", 1.0, 1.0 + factuo))
            elif device.model == NPN:
                found.append(Step(device, group, where, f"@q.{where}.q{NPN}[area]", "area", 1.0, 1.0 + kit.area))
            elif device.model == RHIGH:
                _, length, _, _ = rhigh_geometry(device, kit.rhigh)
                sigma = rhigh_sigma(device, kit.rhigh)
                found.append(Step(device, group, where, f"@n.{where}.nr1[l]", "l", length * 1e-6, length * 1e-6 * (1 + sigma)))
            elif device.model in NO_DC:
                skipped.append(device)
            else:
                raise Unjudgeable(f"{cell} {device.name} is a {device.model}, whose mismatch the budget does not know")
    return found, skipped


# The ngspice session

# The session appends its records to a log of their own: each is a line 'budget WHAT' and the values
# that `print` writes under it, one 'budget_NAME = VALUE' a line. Echo writes six digits only, and a
# term can be a few uV. ngspice's own output is no place for them, because its buffered prints and
# its notes on stderr cut into each other's lines there.
RECORDS = "budget_session.log"
NOMINAL = ("vref", "pb", "vdd")
ALTERED = ("value", "vref")
CLOSING = ("vref",)
RESISTOR = ("w", "l", "weff_um", "leff_um", "r0")
PARAMETERS = ("delvto", "factuo", "area", "l")


def _record(title, values):
    return [*(f"let budget_{name} = {value}" for name, value in values), f'echo "budget {title}" >> {RECORDS}',
            "print " + " ".join(f"budget_{name}" for name, _ in values) + f" >> {RECORDS}"]


def deck(header, netlist, top, vdd, rsel, plan, check):
    """The deck: the power-on op at each temperature, then one op for each step, undone after it.

    check is the rhigh step whose geometry and body resistance the log reports around its alter.
    """
    inner = check.probe.rsplit("[", 1)[0]
    resistor = [(name, f"{inner}[{name}]") for name in RESISTOR]
    lines = ["* meegap mismatch budget: VREF with one device at a time one sigma off",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{top}"',
             f"vdd vdd 0 dc {vdd:g}",
             f"ersel rsel 0 vdd 0 {rsel:g}",
             f"x1 vdd 0 rsel vref pb pb {TOP}",
             f"cl vref 0 {LOAD_F:g}",
             ".control",
             "set numdgt=12",
             "save v(vref) v(pb) v(vdd)",
             POWER_ON]
    for temp in TEMPS_C:
        lines += [f"* {temp} C", f"option temp={temp}", "op",
                  *_record(f"{temp} nominal", [(name, f"v({name})") for name in NOMINAL])]
        if temp == TEMPS_C[0]:
            lines += _record(f"resistor nominal {check.instance}", resistor)
        for step in plan:
            lines += [f"alter {step.probe} = {step.value:.12g}", "op",
                      *_record(f"{temp} {step.instance} {step.parameter}", [("value", step.probe), ("vref", "v(vref)")])]
            if temp == TEMPS_C[0] and step == check:
                lines += _record(f"resistor altered {check.instance}", resistor)
            lines.append(f"alter {step.probe} = {step.nominal:.12g}")
        lines += ["op", *_record(f"{temp} closing", [("vref", "v(vref)")])]
    return "\n".join([*lines, ".endc", ".end", ""])


@dataclass
class Session:
    nominal: dict = field(default_factory=dict)     # temp: (vref, pb, vdd)
    closing: dict = field(default_factory=dict)     # temp: vref
    altered: dict = field(default_factory=dict)     # (temp, instance, parameter): (value read back, vref)
    resistor: dict = field(default_factory=dict)    # 'nominal' or 'altered': (instance, {variable: value})


def _title(words, line):
    """(dictionary, key, names of the values) that a record's title line names."""
    if len(words) == 4 and words[1] == "resistor" and words[2] in ("nominal", "altered"):
        return "resistor", words[2], RESISTOR
    try:
        temp = int(words[1])
    except (IndexError, ValueError):
        raise Unjudgeable(f"the log's line {line!r} is not one the budget writes") from None
    if len(words) == 3 and words[2] in ("nominal", "closing"):
        return words[2], temp, NOMINAL if words[2] == "nominal" else CLOSING
    if len(words) == 4 and words[3] in PARAMETERS:
        return "altered", (temp, words[2], words[3]), ALTERED
    raise Unjudgeable(f"the log's line {line!r} is not one the budget writes")


def parse_log(text):
    """The session's records. A line that is none of them, or a record short of a value, is Unjudgeable; '*' starts a comment."""
    found, records, current = Session(), [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "budget":
            current = (*_title(words, line), line, {})
            records.append(current)
        elif words[0].startswith("budget_") and len(words) == 3 and words[1] == "=":
            name = words[0][len("budget_"):]
            if current is None or name not in current[2]:
                raise Unjudgeable(f"the log's line {line!r} belongs to no record")
            if name in current[4]:
                raise Unjudgeable(f"the log's record {current[3]!r} gives {name} twice")
            current[4][name] = _float(words[2], line)
        else:
            raise Unjudgeable(f"the log's line {line!r} is not one the budget writes")
    for kind, key, names, title, values in records:
        if missing := [name for name in names if name not in values]:
            raise Unjudgeable(f"the log's record {title!r} has no {', '.join(missing)}")
        record = getattr(found, kind)
        if key in record:
            raise Unjudgeable(f"the log reports {title!r} twice")
        if kind == "resistor":
            record[key] = (title.split()[3], values)
        elif kind == "closing":
            record[key] = values["vref"]
        else:
            record[key] = tuple(values[name] for name in names)
    return found


def _float(text, line):
    try:
        value = float(text)
    except ValueError:
        raise Unjudgeable(f"the log's line {line!r} holds {text!r}, not a number") from None
    if not math.isfinite(value):
        raise Unjudgeable(f"the log's line {line!r} holds {text}")
    return value


# Figures

@dataclass(frozen=True)
class Term:
    step: Step
    shift: dict             # temp: VREF one sigma off less nominal VREF, V
    slope_ppm: float        # the shift's slope from COLD to HOT over the range's nominal VREF


def terms(plan, session, nominal):
    """One Term a step; Unjudgeable where the session misses a record, an alter did not take or the state changed."""
    for temp in TEMPS_C:
        if temp not in session.nominal or temp not in session.closing:
            raise Unjudgeable(f"the log has no nominal or closing op at {temp} C")
        vref, pb, vdd = session.nominal[temp]
        check_plausible(vref, pb, vdd, nominal)
        if abs(session.closing[temp] - vref) > REPEAT_V:
            raise Unjudgeable(f"at {temp} C the closing op gives VREF {session.closing[temp]:.9g} V against the opening "
                              f"{vref:.9g} V: an alter was not undone")
    expected = {(temp, step.instance, step.parameter) for temp in TEMPS_C for step in plan}
    if extra := sorted(set(session.altered) - expected, key=str):
        raise Unjudgeable(f"the log reports {len(extra)} alters that the deck does not make, first {extra[0]}")
    found = []
    for step in plan:
        shift = {}
        for temp in TEMPS_C:
            key = (temp, step.instance, step.parameter)
            if key not in session.altered:
                raise Unjudgeable(f"the log has no op for {step.instance} {step.parameter} at {temp} C")
            value, vref = session.altered[key]
            if not math.isclose(value, step.value, rel_tol=1e-5, abs_tol=1e-12):
                raise Unjudgeable(f"{step.instance} {step.parameter} reads {value:.6g} after the alter, not {step.value:.6g}")
            reference = session.nominal[temp][0]
            if abs(vref - reference) > SAME_STATE * reference:
                raise Unjudgeable(f"{step.instance} {step.parameter} one sigma off moves VREF from {reference:.6g} V to "
                                  f"{vref:.6g} V at {temp} C: another DC state")
            shift[temp] = vref - reference
        slope = (shift[HOT] - shift[COLD]) / (nominal * (HOT - COLD)) * 1e6
        found.append(Term(step, shift, slope))
    return found


def check_resistor(session, step, card):
    """The rhigh unit that the log reports: R3_CMC's geometry as derived here, and its body one sigma longer."""
    if set(session.resistor) != {"nominal", "altered"}:
        raise Unjudgeable("the log does not report the checked resistor before and after its alter")
    for where, _ in session.resistor.values():
        if where != step.instance:
            raise Unjudgeable(f"the log reports the resistor {where}, not {step.instance}")
    width, length, weff, leff = rhigh_geometry(step.device, card)
    before, after = session.resistor["nominal"][1], session.resistor["altered"][1]
    for name, value in (("weff_um", weff), ("leff_um", leff), ("w", width * 1e-6), ("l", length * 1e-6)):
        if not math.isclose(before[name], value, rel_tol=1e-6):
            raise Unjudgeable(f"{step.instance}: R3_CMC reports {name} = {before[name]:.6g}, not the {value:.6g} derived here")
    sigma = step.value / step.nominal - 1
    moved = after["r0"] / before["r0"] - 1
    if not math.isclose(moved, sigma, rel_tol=1e-6):
        raise Unjudgeable(f"{step.instance}: its body resistance moved by {moved * 100:.4g}% under the alter, not {sigma * 100:.4g}%")
    return sigma, moved


def rss(values):
    return math.sqrt(sum(value * value for value in values))


@dataclass(frozen=True)
class Row:
    key: str
    title: str
    devices: int
    cold_pct: float
    room_pct: float
    tc_ppm: float


def budget(found, session):
    """Rows per group in GROUPS' order, then the total: RSS of the terms of the group's alters."""
    cold, room = session.nominal[COLD][0], session.nominal[ROOM][0]

    def row(key, title, members):
        return Row(key, title, len({term.step.device for term in members}),
                   rss(term.shift[COLD] for term in members) / cold * 100,
                   rss(term.shift[ROOM] for term in members) / room * 100,
                   rss(term.slope_ppm for term in members))

    rows = []
    for key in dict.fromkeys(key for key, _, _, _ in GROUPS):
        members = [term for term in found if term.step.group == key]
        if members:
            rows.append(row(key, TITLES[key], members))
    return rows, row("total", "Total", found)


def table(rows, total, conditions):
    """budget.md: one line a group, largest accuracy term first."""
    lines = ["# Mismatch budget of VREF", "",
             f"{conditions}. Each device is moved by one sigma of the kit's own mismatch, one at a time, and "
             "the terms add as a root sum of squares. The tempco term is the slope of VREF from -40 to 125 C "
             "over the range's nominal VREF.", "",
             "| Group | Devices | Accuracy at -40 C (%) | At 27 C (%) | Tempco (ppm/C) |",
             "|---|---|---|---|---|"]
    for row in (*sorted(rows, key=lambda row: -row.cold_pct), total):
        lines.append(f"| {row.title} | {row.devices} | {row.cold_pct:.4f} | {row.room_pct:.4f} | {row.tc_ppm:.3f} |")
    return "\n".join(lines) + "\n"


def figures(rows, total, session, count):
    found = [("vref_cold_v", session.nominal[COLD][0]), ("vref_room_v", session.nominal[ROOM][0]),
             ("vref_hot_v", session.nominal[HOT][0]), ("devices", count),
             ("acc_total_pct", total.cold_pct), ("room_total_pct", total.room_pct), ("tc_total_ppm", total.tc_ppm)]
    for row in rows:
        found += [(f"acc_{row.key}_pct", row.cold_pct), (f"room_{row.key}_pct", row.room_pct), (f"tc_{row.key}_ppm", row.tc_ppm)]
    return found


def _number(name):
    try:
        return float(os.environ[name])
    except ValueError:
        raise Unjudgeable(f"{name} is {os.environ[name]!r}, not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.budget", description=__doc__.split("\n")[0])
    parser.add_argument("--top", default="spice/meegap.spice", help=f"the top file that defines {TOP} (default: spice/meegap.spice)")
    args = parser.parse_args(argv)
    try:
        top = Path(args.top) if Path(args.top).is_absolute() else ROOT / args.top
        folder, header, netlist = ngspice.bench_inputs("SIGNOFF_VDD", files=[("top", top)])
        nominal = nominal_vref(os.environ["SIGNOFF_RSEL"])
        vdd, rsel = _number("SIGNOFF_VDD"), int(_number("SIGNOFF_RSEL"))
        kit = read_kit(kit_models(header.read_text()))
        blocks = read_blocks(netlist.read_text())
        plan, skipped = steps(blocks, block_paths(top.read_text()), kit)
        check = next((step for step in plan if step.parameter == "l"), None)
        if check is None:
            raise Unjudgeable("the netlist holds no rhigh unit")
        records = folder / RECORDS
        records.unlink(missing_ok=True)
        ngspice.run(folder, "budget", deck(header, netlist, top, vdd, rsel, plan, check), ngspice.environment(folder))
        if not records.exists():
            raise Unjudgeable(f"ngspice wrote no {records}")
        session = parse_log(records.read_text())
        found = terms(plan, session, nominal)
        check_resistor(session, check, kit.rhigh)
        rows, total = budget(found, session)
        count = len({step.device for step in plan})
        conditions = (f"{os.environ.get('SIGNOFF_CORNER', '?')}, {vdd:g} V, RSEL {rsel}: VREF {session.nominal[COLD][0]:.5f} V "
                      f"at -40 C, {len(plan)} alters on {count} devices")
        if skipped:
            conditions += (". Left out, as they carry no DC current: "
                           + ", ".join(f"{device.name} of {device.cell} ({device.model})" for device in skipped))
        (folder / "budget.md").write_text(table(rows, total, conditions))
    except Unjudgeable as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return post.report("budget", figures(rows, total, session, count))


if __name__ == "__main__":
    sys.exit(main())
