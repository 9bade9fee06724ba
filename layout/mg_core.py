# mg_core layout: the kit's PCells placed one at a time, joined by straight metal.
import math
import os
import sys
import pya

KIT = "SG13_dev"
GDS = "build/gds/mg_core.gds"
PNG = "doc/mg_core_layout.png"

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("mg_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal3.pin": (30, 2),
    "Metal4.pin": (50, 2),
}
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


STATIC = {}


def pcell(name, params):
    """One PCell variant as a static cell of its own."""
    values = {parameter: str(value) for parameter, value in params.items()}
    key = (name, tuple(sorted(values.items())))
    if key not in STATIC:
        variant = ly.create_cell(name, KIT, values)
        static = ly.cell(ly.convert_cell_to_static(variant.cell_index()))
        tag = "_".join(parameter + value for parameter, value in values.items()).replace(".", "p")
        static.name = f"{name}_{tag}"
        STATIC[key] = static
    return STATIC[key]


def place(cell, device, x, y):
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))


def shapes_of(device, name):
    boxes = []
    iterator = device.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


# Rows and their pins

class Row:
    """Devices of one row in a cell of their own; pins face the channels above and below."""

    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.pins = {"top": [], "bottom": []}
        self.taps = {"top": [], "bottom": []}
        self.ties = []

    def pin(self, side, x, y, net, via=True):
        self.pins[side].append((x, y, net, via))
        if via:
            rect(self.cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def columns(boxes):
    """One box for each x position; the PCells draw some shapes twice."""
    kept = []
    for box in sorted(boxes, key=lambda b: b.left):
        if not kept or abs(box.left - kept[-1].left) > 0.01:
            kept.append(box)
    return kept


def mos(row, kind, w, l, ng, x, y, strips, gates, sides):
    """A pfet_lv, nfet_lv or nfet_hv; the PCell draws no gate contact, so each finger gets a tab
    below. Returns the device's right edge from x."""
    device = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    place(row.cell, device, x, y)
    strip_boxes = columns(shapes_of(device, "Metal1"))
    gate_boxes = columns(shapes_of(device, "GatPoly"))
    assert len(strip_boxes) == ng + 1 and len(gate_boxes) == ng, (kind, w, l, ng)

    for box, net, side in zip(strip_boxes, strips, sides):
        xs = x + box.center().x
        if side is None:
            # the shared diffusion of a series stack: no pin, metal enough for M1.d
            end = y + box.top
            rect(row.cell, "Metal1", xs - 0.13, end - 0.3, xs + 0.13, end + 0.3)
            continue
        if side == "top":
            end = y + box.top
            rect(row.cell, "Metal1", xs - 0.13, end - 0.3, xs + 0.13, end + 0.3)
            row.pin("top", xs, end + 0.145, net)
        else:
            end = y + box.bottom
            rect(row.cell, "Metal1", xs - 0.13, end - 0.3, xs + 0.13, end + 0.3)
            row.pin("bottom", xs, end - 0.145, net)

    for box, net in zip(gate_boxes, gates):
        xc = x + box.center().x
        yg = y + box.bottom
        rect(row.cell, "GatPoly", xc - 0.15, yg - 0.55, xc + 0.15, yg + 0.01)
        rect(row.cell, "Cont", xc - 0.08, yg - 0.45, xc + 0.08, yg - 0.29)
        rect(row.cell, "Metal1", xc - 0.15, yg - 0.7, xc + 0.15, yg - 0.24)
        row.pin("bottom", xc, yg - 0.585, net)
    return device.dbbox().right


def tap(row, kind, x, y, width, net, side):
    """A ptap1 or ntap1 strip, 1 um high; stubs of its net that cross it are tied to it."""
    strip = pcell(kind, {"w": f"{width}u", "l": "1u"})
    place(row.cell, strip, x, y)
    row.taps[side].append((net, y + 0.5, x + 0.3, x + width - 0.3))
    if kind == "ptap1":
        row.ties.append(pya.DBox(x, y, x + width, y + 1.0))
    return strip


def mos_turned(row, kind, w, l, x, y, facing, tie, drain, gate):
    """A single-finger device turned by 90 degrees: strips run along x, the gate tab sits right.

    The drain strip and the gate face the channel on side facing. The source strip is joined in
    Metal1 to a tap strip at height tie. A dummy (gate None) has every terminal strapped to the
    source strip; its drain strip gets a pin of net drain unless that is None."""
    device = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1})
    turned = device.dbbox().transformed(pya.DTrans(1, False, 0, 0))
    turn = pya.DTrans(1, False, x - turned.left, y - turned.bottom)
    row.cell.insert(pya.DCellInstArray(device.cell_index(), turn))
    strips = sorted({(round(b.bottom, 3), round(b.top, 3), round(b.left, 3), round(b.right, 3))
                     for b in (box.transformed(turn) for box in shapes_of(device, "Metal1"))})
    assert len(strips) == 2, strips
    low, high = strips
    drain_strip, source_strip = (low, high) if facing == "bottom" else (high, low)
    poly = shapes_of(device, "GatPoly")[0].transformed(turn)
    middle = (low[2] + low[3]) / 2
    ys = (source_strip[0] + source_strip[1]) / 2
    rect(row.cell, "Metal1", middle - 0.5, ys, middle + 0.5, tie)
    yd = (drain_strip[0] + drain_strip[1]) / 2
    rect(row.cell, "Metal1", middle - 0.3, yd - 0.13, middle + 0.3, yd + 0.13)
    if drain is not None:
        row.pin(facing, middle, yd, drain)
    yc = poly.center().y
    xr = poly.right
    rect(row.cell, "GatPoly", xr - 0.01, yc - 0.15, xr + 0.55, yc + 0.15)
    rect(row.cell, "Cont", xr + 0.29, yc - 0.08, xr + 0.45, yc + 0.08)
    rect(row.cell, "Metal1", xr + 0.24, yc - 0.15, xr + 0.7, yc + 0.15)
    if gate is None:
        # every terminal strapped to the source strip in Metal1
        rect(row.cell, "Metal1", xr + 0.24, low[0], xr + 0.7, high[1])
        for y0, y1, x0, x1 in (low, high):
            rect(row.cell, "Metal1", x1 - 0.1, y0, xr + 0.7, y1)
    else:
        rect(row.cell, "Via1", xr + 0.375, yc - 0.095, xr + 0.565, yc + 0.095)
        row.pins[facing].append((xr + 0.47, yc, gate, True))


# The npn and rhigh units, as the netlist holds them

NETLIST = "spice/mg_core.spice"
GROUP_PREFIXES = {"XQ1_": "Q1", "XQ2_": "Q2", "XR1_": "r1", "XR2a_": "r2a", "XR2b_": "r2b", "XRS_": "rs"}
RES_PARAMETERS = {"w": "2u", "l": "22u"}


def read_netlist(path):
    """Instances of mg_core as (name, nets, model, parameters)."""
    lines = []
    with open(path) as deck:
        for text in deck:
            text = text.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    instances, inside = [], False
    for text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == "mg_core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances.append((words[0], positional[:-1], positional[-1], parameters))
    return instances


def fail(message):
    # KLayout ends with status 0 on a SystemExit that carries a message, so print it and exit with 1
    print(f"{NETLIST}: {message}", file=sys.stderr)
    raise SystemExit(1)


npn_units = {"Q1": [], "Q2": []}
res_units = {"r1": [], "r2a": [], "r2b": [], "rs": []}
other_nets = set()
for name, nets, model, parameters in read_netlist(NETLIST):
    group = next((g for prefix, g in GROUP_PREFIXES.items() if name.startswith(prefix)), None)
    if group is None:
        if model in ("npn13G2", "rhigh"):
            fail(f"{name} is a {model} outside the groups the layout draws")
        other_nets.update(nets)
    elif group in npn_units:
        if model != "npn13G2" or len(nets) != 4:
            fail(f"{name} is no four-terminal npn13G2")
        collector, base, emitter, substrate = nets
        if collector != base or emitter != "VSS" or substrate != "VSS":
            fail(f"{name} is not a diode from its collector to VSS")
        if parameters.get("Nx", "1") != "1" or "m" in parameters:
            fail(f"{name} is not a single unit (Nx=1, no m)")
        npn_units[group].append((name, collector))
    else:
        if model != "rhigh" or len(nets) != 3 or nets[2] != "VSS":
            fail(f"{name} is no rhigh with its substrate on VSS")
        if "m" in parameters or any(parameters.get(key) != value for key, value in RES_PARAMETERS.items()):
            fail(f"{name} is not the {RES_PARAMETERS['w']}/{RES_PARAMETERS['l']} unit")
        if nets[0] == nets[1]:
            fail(f"{name} has both ends on {nets[0]}")
        res_units[group].append((name, nets[0], nets[1]))

npn_nets = {}
for group, units in npn_units.items():
    nets = {net for _, net in units}
    if len(nets) != 1:
        fail(f"{group} units on nets {sorted(nets)}, the array takes one net a group")
    npn_nets[group] = nets.pop()
if npn_nets["Q1"] != "VA" or npn_nets["Q2"] == "VA":
    fail(f"Q1 on {npn_nets['Q1']} and Q2 on {npn_nets['Q2']}, the layout expects Q1 on VA")
BLOCKS = math.isqrt(len(npn_units["Q1"]))
if BLOCKS < 1 or BLOCKS ** 2 != len(npn_units["Q1"]) or len(npn_units["Q2"]) != 8 * BLOCKS ** 2:
    fail(f"{len(npn_units['Q1'])}:{len(npn_units['Q2'])} npn units, the array takes N:8N with N square")
for group, units in res_units.items():
    if not units:
        fail(f"no {group} units")


def components(units, cut):
    """Units joined through nets other than those in cut, each part in netlist order."""
    parts = []
    for index, unit in enumerate(units):
        nets = set(unit[1:]) - cut
        touching = [part for part in parts if part[1] & nets]
        members = sorted([index] + [member for part in touching for member in part[0]])
        parts = [part for part in parts if part not in touching]
        parts.append((members, nets.union(*(part[1] for part in touching))))
    return [[units[index] for index in members] for members, _ in parts]


# RS splits at its tap into the units above it and those below
rs_count = {}
for _, start, end in res_units["rs"]:
    for net in (start, end):
        rs_count[net] = rs_count.get(net, 0) + 1
rs_ends = {net for net, count in rs_count.items() if count == 1}
rs_taps = sorted(set(rs_count) & other_nets - rs_ends)
if rs_ends != {"vtop", "VSS"} or len(rs_taps) != 1:
    fail(f"RS runs between {sorted(rs_ends)} with taps {rs_taps}, the layout takes one tap between vtop "
         "and VSS")
rs_parts = components(res_units["rs"], {rs_taps[0], "VSS"})
rs_lower = [part for part in rs_parts if any("VSS" in unit[1:] for unit in part)]
rs_upper = [part for part in rs_parts if not any("VSS" in unit[1:] for unit in part)]
if len(rs_lower) != 1 or len(rs_upper) != 1:
    fail(f"RS does not split at {rs_taps[0]} into one part above and one below")

GROUPS = {"r1": res_units["r1"], "r2a": res_units["r2a"], "r2b": res_units["r2b"],
          "rs_upper": rs_upper[0], "rs_lower": rs_lower[0]}


def ends(units):
    """Each unit's nets by side, every net of the group on one side wherever the units allow it."""
    flip = {"top": "bottom", "bottom": "top"}
    side = {}
    while len(side) < len({net for unit in units for net in unit[1:]}):
        fresh = next(unit for unit in units if unit[1] not in side and unit[2] not in side)
        side[fresh[1]] = "top"
        grown = True
        while grown:
            grown = False
            for _, start, end in units:
                for known, other in ((start, end), (end, start)):
                    if known in side and other not in side:
                        side[other] = flip[side[known]]
                        grown = True
    placed = []
    for name, start, end in units:
        if side[start] == side[end]:
            # an odd loop of units: the net then has pins in both channels and its spine joins them
            placed.append((name, {"top": start, "bottom": end}))
        else:
            placed.append((name, {side[start]: start, side[end]: end}))
    return placed


def common_centroid(counts, per_row, weight_y=10, weight_spread=0.5):
    """Deal the groups over the rows, then swap units until each group's centroid and mean squared
    distance from the centre along the rows are the array's."""
    total = sum(counts.values())
    sequence, placed = [], {group: 0 for group in counts}
    for position in range(total):
        lag = {g: counts[g] * (position + 1) / total - placed[g] for g in counts}
        group = max(counts, key=lambda g: (lag[g], counts[g]))
        sequence.append(group)
        placed[group] += 1
    spots = [(index, row) for row, count in enumerate(per_row) for index in range(count)][:total]
    mean_x = sum(x for x, _ in spots) / total
    mean_y = sum(y for _, y in spots) / total
    spread_x = sum((x - mean_x) ** 2 for x, _ in spots) / total

    def error(seq):
        cost = 0.0
        for group in counts:
            members = [spots[i] for i, g in enumerate(seq) if g == group]
            cost += abs(sum(x for x, _ in members) - counts[group] * mean_x)
            cost += weight_y * abs(sum(y for _, y in members) - counts[group] * mean_y)
            spread = sum((x - mean_x) ** 2 for x, _ in members) / counts[group]
            cost += weight_spread * abs(spread - spread_x)
        return cost

    best = error(sequence)
    improved = True
    while improved:
        improved = False
        for i in range(total):
            for j in range(i + 1, total):
                if sequence[i] == sequence[j]:
                    continue
                sequence[i], sequence[j] = sequence[j], sequence[i]
                trial = error(sequence)
                if trial < best - 1e-9:
                    best, improved = trial, True
                else:
                    sequence[i], sequence[j] = sequence[j], sequence[i]
    rows, start = [], 0
    for count in per_row:
        rows.append(sequence[start:start + count])
        start += count
    return rows, best


# npn array: Q1 at the centre of each 3 x 3 block and Q2 around it, inside a ring of dummies

NPN_PITCH_X = 8.5
NPN = pcell("npn13G2", {"Nx": 1})
NPN_SIDE = 3 * BLOCKS + 2
npn_rows = []
npn_spots = {"Q1": [], "Q2": []}
drawn = {"Q1": 0, "Q2": 0}
for r in range(NPN_SIDE):
    row = Row(f"npn_row{r}")
    for c in range(NPN_SIDE):
        cx = 3.35 + c * NPN_PITCH_X
        cy = 3.33
        place(row.cell, NPN, cx, cy)
        if r in (0, NPN_SIDE - 1) or c in (0, NPN_SIDE - 1):
            kind = "dummy"
        elif r % 3 == 2 and c % 3 == 2:
            kind = "Q1"
        else:
            kind = "Q2"
        node = npn_nets.get(kind, "VSS")
        # collector to base, beside the emitter
        rect(row.cell, "Metal1", cx + 0.62, cy - 1.2, cx + 0.87, cy + 1.2)
        row.pin("top", cx + 0.6, cy + 1.145, node)
        if kind != "dummy":
            drawn[kind] += 1
            npn_spots[kind].append((c, r))
        row.pin("top", cx, cy + 0.5, "VSS", via=False)
    tap(row, "ptap1", 0.3, 7.51, NPN_SIDE * NPN_PITCH_X - 2.4, "VSS", "top")
    npn_rows.append(row)
assert drawn == {group: len(units) for group, units in npn_units.items()}, drawn

# rhigh rows: the groups in common centroid over two rows, two dummies at each end

RES_PITCH = 3.0
RES = pcell("rhigh", RES_PARAMETERS)
res_total = sum(len(units) for units in GROUPS.values())
res_per_row = [(res_total + 1) // 2, res_total // 2]
unit_rows, _ = common_centroid({g: len(u) for g, u in GROUPS.items()}, res_per_row)
res_rows = []
slot_of = {group: [] for group in GROUPS}
for number, groups in enumerate(unit_rows):
    row = Row(f"rhigh_row{number}")
    slots = ["dummy"] * 2 + groups + ["dummy"] * (2 + res_per_row[0] - len(groups))
    for slot, group in enumerate(slots):
        place(row.cell, RES, slot * RES_PITCH, 0.61)
        slot_of.setdefault(group, []).append((number, slot))
    res_rows.append(row)

# each group's units snake along the first row and back along the second
for group, units in GROUPS.items():
    spots = sorted(slot_of[group], key=lambda spot: (spot[0], spot[1] if spot[0] == 0 else -spot[1]))
    for (number, slot), (name, nets) in zip(spots, ends(units)):
        res_rows[number].pin("top", slot * RES_PITCH + 1.0, 0.61 + 22.28, nets["top"])
        res_rows[number].pin("bottom", slot * RES_PITCH + 1.0, 0.61 - 0.28, nets["bottom"])
for number, slot in slot_of["dummy"]:
    for side, y in (("top", 0.61 + 22.28), ("bottom", 0.61 - 0.28)):
        res_rows[number].pin(side, slot * RES_PITCH + 1.0, y, "VSS")
RES_WIDTH = (res_per_row[0] + 4) * RES_PITCH

# Cascodes: four wells, each tied to its device's source; MR and MC5 carry seven dummy fingers

cas_row = Row("cascode_row")
CAS_WELL = 24.0
WELL_MARGIN = 1.6
# MR's and MC5's own finger is the fourth of the eight, its drain the middle strip, so that it
# has dummies on both sides. The fifth finger shares that drain and is a device of its own in the
# schematic (XMRd, XMC5d), gate and source on the well's net. The other six have every terminal on
# the well's net and LVS drops them. MC5's fingers are 5 um wide, the others 4 um.
cascodes = [
    # strip nets (9), finger gates (8), well net, finger width
    (["d5"] * 4 + ["n5"] + ["d5"] * 4, ["d5"] * 3 + ["vgc"] + ["d5"] * 4, "d5", 5),
    (["d1", "VA"] * 4 + ["d1"], ["vgc"] * 8, "d1", 4),
    (["vtop"] * 4 + ["vgc"] + ["vtop"] * 4, ["vtop"] * 3 + ["vgc"] + ["vtop"] * 4, "vtop", 4),
    (["d2", "VB"] * 4 + ["d2"], ["vgc"] * 8, "d2", 4),
]
x = 0.0
for strips, gates, well, finger in cascodes:
    sides = ["top" if net in ("d1", "d2", "d5", "vtop") else "bottom" for net in strips]
    mos(cas_row, "pmos", 8 * finger, 2, 8, x + WELL_MARGIN, 1.5, strips, gates, sides)
    tap(cas_row, "ntap1", x + WELL_MARGIN, 1.5 + finger + 0.9, 19.66, well, "top")
    rect(cas_row.cell, "NWell", x + WELL_MARGIN - 1.0, 1.5 - 0.31, x + WELL_MARGIN + 20.66, 1.5 + finger + 2.14)
    x += CAS_WELL

# MN6 and MN7 side by side between their cascodes MN6C and MN7C (two 4/2 um fingers each, sources
# outside), then MSG; a substrate tie above them all. The bottoms of MN6 and MN7 and MSG are each
# two 10 um fingers in series, sharing their middle diffusion.
x += 3.0
nfet_start = x
for kind, w, l, ng, strips, gate in [
        ("nmos", 8, 2, 2, ["x6", "n5", "x6"], "n5"),
        ("nmos", 1, 10, 2, ["x6", "y6", "VSS"], "n5"),
        ("nmos", 1, 10, 2, ["VSS", "y7", "x7"], "n5"),
        ("nmos", 8, 2, 2, ["x7", "vgc", "x7"], "n5")]:
    sides = [None if net in ("y6", "y7") else "top" if net == "VSS" else "bottom" for net in strips]
    x += mos(cas_row, kind, w, l, ng, x, 1.5, strips, [gate] * ng, sides) + 1.0
# MSG's thick oxide reaches 0.27 um past its diffusion and keeps 0.27 um from other diffusion
x += 0.6
x += mos(cas_row, "nmosHV", 0.6, 10, 2, x, 1.5, ["vgc", "msg", "VSS"], ["S", "S"], ["bottom", None, "top"]) + 0.3
tap(cas_row, "ptap1", nfet_start, 1.5 + 4 + 0.9, round(x - nfet_start, 3), "VSS", "top")
CAS_WIDTH = x

# The RSEL switch: pfets in a VDD well, nfets beside it under a substrate tie

switch_row = Row("switch_row")
x = 1.0
for source, drain, gate, width in [("VDD", "rselb", "RSEL", 0.5), ("vtop", "VREF", "rselb", 2),
                                   ("rs_4", "VREF", "RSEL", 2)]:
    mos(switch_row, "pmos", width, 0.13, 1, x, 1.5, [source, drain], [gate], ["top", "top"])
    x += 2.0
tap(switch_row, "ntap1", 0.0, 1.5 + 2 + 0.9, x - 0.5, "VDD", "top")
rect(switch_row.cell, "NWell", -0.4, 1.5 - 0.4, x + 0.3, 1.5 + 2 + 2.14)
x += 4.0
nfet_start = x
for source, drain, gate, width in [("VSS", "rselb", "RSEL", 0.5), ("vtop", "VREF", "RSEL", 2),
                                   ("rs_4", "VREF", "rselb", 2)]:
    mos(switch_row, "nmos", width, 0.13, 1, x, 1.5, [source, drain], [gate], ["top", "top"])
    x += 2.0
tap(switch_row, "ptap1", nfet_start - 0.5, 1.5 + 2 + 0.9, x - nfet_start, "VSS", "top")
SWITCH_WIDTH = x

# Mirror: two rows of 26 fingers turned by 90 degrees, a dummy at each end of each row, in one VDD
# well. The rows share the ntap strip between them: each finger's source strip is joined to it in
# Metal1, and its drain and gate face the channel on its own side. Each row is symmetric about its
# centre but for the middle pair, which the other row holds the other way round, and the second
# row swaps M1 and M2, so M1, M2, M3 and M5 all have the array's centroid.

MIRROR_PITCH = 5.5
FINGER_W, FINGER_L = 4, 8.7
FINGER = pcell("pmos", {"w": f"{FINGER_W}u", "l": f"{FINGER_L}u", "ng": 1})
FINGER_WIDTH = FINGER.dbbox().height()
FINGER_HEIGHT = FINGER.dbbox().width()
half = list("ABCCBAABCCBA")
swapped = [{"A": "B", "B": "A"}.get(unit, unit) for unit in half]
mirror_units = [["dummy"] + half + ["C", "D"] + half[::-1] + ["dummy"],
                ["dummy"] + swapped + ["D", "C"] + swapped[::-1] + ["dummy"]]
drain_net = {"A": "d1", "B": "d2", "C": "vtop", "D": "d5"}
for units in mirror_units:
    assert [units.count(u) for u in "ABCD"] == [8, 8, 9, 1], units
mirror_row = Row("mirror_row")
mirror_tap = FINGER_HEIGHT + 0.6
mirror_slots = {}
for number, (units, facing) in enumerate(zip(mirror_units, ("bottom", "top"))):
    # the upper row starts 0.6 um above the 1 um tap strip
    y = 0.0 if facing == "bottom" else mirror_tap + 1.6
    for slot, unit in enumerate(units):
        mirror_slots.setdefault(unit, []).append((number, slot))
        if unit == "dummy":
            # the lower row's dummies bring VDD to the channel below
            drain, gate = ("VDD" if facing == "bottom" else None), None
        else:
            drain, gate = drain_net[unit], "PB"
        mos_turned(mirror_row, "pmos", FINGER_W, FINGER_L, slot * MIRROR_PITCH, y, facing, mirror_tap + 0.5,
                   drain, gate)
MIRROR_WIDTH = (len(mirror_units[0]) - 1) * MIRROR_PITCH + FINGER_WIDTH
place(mirror_row.cell, pcell("ntap1", {"w": f"{round(MIRROR_WIDTH - 0.6, 3)}u", "l": "1u"}),
      0.3, mirror_tap)
rect(mirror_row.cell, "NWell", 0.0, 0.0, MIRROR_WIDTH, 2 * FINGER_HEIGHT + 2.2)

# Stacking: rows and the channels between them

TRACK_PITCH = 0.9
TRACK_WIDTH = 0.4
STUB_HALF = 0.13


class Channel:
    def __init__(self, name, row, side, offset):
        self.name, self.row, self.side, self.offset = name, row, side, offset
        self.pins = row.pins[side]
        self.taps = row.taps[side]
        self.direction = 1 if side == "top" else -1
        self.extra = {}
        self.tracks = {}
        self.start = None

    def nets(self):
        return sorted({pin[2] for pin in self.pins})

    def span(self, net):
        xs = [pin[0] + self.offset for pin in self.pins if pin[2] == net] + self.extra.get(net, [])
        return min(xs) - 0.3, max(xs) + 0.3

    def assign(self):
        ends = []
        for net in sorted(self.nets(), key=lambda n: self.span(n)[0]):
            left, right = self.span(net)
            for index, end in enumerate(ends):
                if end + 0.8 < left:
                    ends[index] = right
                    self.tracks[net] = index
                    break
            else:
                self.tracks[net] = len(ends)
                ends.append(right)
        self.count = len(ends)

    def height(self):
        return 0.7 + self.count * TRACK_PITCH

    def track_y(self, net):
        return self.start + self.direction * (0.7 + self.tracks[net] * TRACK_PITCH)


layout_rows = npn_rows + res_rows + [cas_row, switch_row, mirror_row]
npn_width = (NPN_SIDE - 1) * NPN_PITCH_X + 6.7
widths = {row.cell.name: npn_width for row in npn_rows}
widths.update({row.cell.name: RES_WIDTH for row in res_rows})
widths.update({"cascode_row": CAS_WIDTH, "switch_row": SWITCH_WIDTH, "mirror_row": MIRROR_WIDTH})
widest = max(widths.values())
RING = 1.0
X0 = RING + 3.0
row_x = {name: round(X0 + (widest - width) / 2, 2) for name, width in widths.items()}

channels = []
for row in layout_rows:
    offset = row_x[row.cell.name]
    for side in ("bottom", "top"):
        if row.pins[side]:
            channels.append(Channel(f"{row.cell.name}.{side}", row, side, offset))

# spines: one Metal4 line for each net that spans channels, VA and VB side by side
spine_x = {}
net_channels = {}
for channel in channels:
    for net in channel.nets():
        net_channels.setdefault(net, []).append(channel)
spine_nets = sorted((n for n, chs in net_channels.items() if len(chs) > 1),
                    key=lambda n: (n not in ("VA", "VB"), n))
taken = []


def free(x):
    return all(abs(x - other) >= 1.2 for other in taken)


for net in spine_nets:
    xs = sorted(pin[0] + ch.offset for ch in net_channels[net] for pin in ch.pins if pin[2] == net)
    if net == "VB":
        x = spine_x["VA"] + 1.2
    else:
        x = round(xs[len(xs) // 2], 1)
        step = 0
        while not free(x + step):
            step = -step if step > 0 else -step + 0.4
        x += step
    spine_x[net] = x
    taken.append(x)
    for channel in net_channels[net]:
        channel.extra.setdefault(net, []).append(x)
for channel in channels:
    channel.assign()
# one track count for every channel of the npn array keeps its rows at one pitch, where the rows
# holding Q1 would otherwise be spaced wider than the others
npn_channels = [channel for channel in channels if channel.row in npn_rows]
for channel in npn_channels:
    channel.count = max(other.count for other in npn_channels)

# vertical stack
y = RING + 2.0
row_y = {}
for row in layout_rows:
    box = row.cell.dbbox()
    below = [c for c in channels if c.row is row and c.side == "bottom"]
    if below:
        below[0].start = y + below[0].height()
        y = below[0].start + 0.3
    row_y[row.cell.name] = y - box.bottom
    place(top, row.cell, row_x[row.cell.name], row_y[row.cell.name])
    y = row_y[row.cell.name] + box.top + 0.3
    above = [c for c in channels if c.row is row and c.side == "top"]
    if above:
        channel = above[0]
        channel.start = y
        y += channel.height() + 0.3

# stubs, tracks and tie vias
for channel in channels:
    offset_x = channel.offset
    offset_y = row_y[channel.row.cell.name]
    for net, index in channel.tracks.items():
        left, right = channel.span(net)
        ty = channel.track_y(net)
        rect(top, "Metal3", left, ty - TRACK_WIDTH / 2, right, ty + TRACK_WIDTH / 2)
    xs = sorted(pin[0] + offset_x for pin in channel.pins)
    for a, b in zip(xs, xs[1:]):
        assert b - a >= 0.5 or abs(b - a) < 1e-6, (channel.name, a, b)
    for px, py, net, via in channel.pins:
        px += offset_x
        py += offset_y
        ty = channel.track_y(net)
        start = py - channel.direction * (0.145 if via else 0.0)
        rect(top, "Metal2", px - STUB_HALF, start, px + STUB_HALF, ty + channel.direction * 0.145)
        rect(top, "Via2", px - 0.095, ty - 0.095, px + 0.095, ty + 0.095)
    for net, ty, left, right in channel.taps:
        ty += offset_y
        crossings = 0
        for px, py, pin_net, via in channel.pins:
            px += offset_x
            if pin_net == net and left + offset_x <= px <= right + offset_x:
                rect(top, "Via1", px - 0.095, ty - 0.095, px + 0.095, ty + 0.095)
                crossings += 1
        assert crossings, (channel.name, net)

# substrate-tie ring
ties = [box.moved(row_x[row.cell.name], row_y[row.cell.name]) for row in layout_rows for box in row.ties]
core_box = top.dbbox()
ring_left, ring_bottom = 0.0, 0.0
ring_right = core_box.right + 3.0
ring_top = core_box.top + 2.0
for x0, y0, width, height in [
        (ring_left, ring_bottom, ring_right - ring_left, RING),
        (ring_left, ring_top, ring_right - ring_left, RING),
        (ring_left, ring_bottom + RING + 0.6, RING, ring_top - ring_bottom - RING - 1.2),
        (ring_right - RING, ring_bottom + RING + 0.6, RING, ring_top - ring_bottom - RING - 1.2)]:
    strip = pcell("ptap1", {"w": f"{round(width, 3)}u", "l": f"{round(height, 3)}u"})
    place(top, strip, x0, y0)
    ties.append(pya.DBox(x0, y0, x0 + width, y0 + height))
for x0 in (ring_left, ring_right - RING):
    for y0 in (ring_bottom, ring_top):
        rect(top, "Metal1", x0 + 0.08, y0 + 0.08, x0 + RING - 0.08,
             y0 + RING + 1.5 if y0 == ring_bottom else y0 - 1.5)

# spines, with the VSS spine carried down to the ring at both ends
for net, x in spine_x.items():
    ys = [ch.track_y(net) for ch in net_channels[net]]
    if net in ("VA", "VB"):
        ys = [ch.track_y(n) for n in ("VA", "VB") for ch in net_channels[n]]
    low, high = min(ys), max(ys)
    if net == "VSS":
        low, high = ring_bottom + 0.5, ring_top + 0.5
        for ry in (low, high):
            rect(top, "Via1", x - 0.095, ry - 0.095, x + 0.095, ry + 0.095)
            rect(top, "Metal2", x - 0.2, ry - 0.2, x + 0.2, ry + 0.2)
            rect(top, "Via2", x - 0.095, ry - 0.095, x + 0.095, ry + 0.095)
            rect(top, "Metal3", x - 0.2, ry - 0.2, x + 0.2, ry + 0.2)
            rect(top, "Via3", x - 0.095, ry - 0.095, x + 0.095, ry + 0.095)
    rect(top, "Metal4", x - 0.2, low - 0.3, x + 0.2, high + 0.3)
    for channel in net_channels[net]:
        ty = channel.track_y(net)
        rect(top, "Via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)

# ports, labelled on metal in the top cell
for net in ("VDD", "VSS", "PB", "VA", "VB", "RSEL", "VREF", "S"):
    if net in spine_x:
        x = spine_x[net]
        ys = [ch.track_y(net) for ch in net_channels[net]]
        y = max(ys)
        pin = "Metal4.pin"
    else:
        channel = net_channels[net][0]
        left, right = channel.span(net)
        x, y = (left + right) / 2, channel.track_y(net)
        pin = "Metal3.pin"
    rect(top, pin, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    top.shapes(layer[pin]).insert(pya.DText(net, pya.DTrans(x, y)))

# Figures of the drawn layout

def region(name):
    return pya.Region(top.begin_shapes_rec(layer[name]))


nplus = (region("Activ") - region("pSD") - region("NWell")).merged()
worst = 0.0
for polygon in nplus.each():
    for point in polygon.each_point_hull():
        px, py = point.x * ly.dbu, point.y * ly.dbu
        nearest = min(((max(box.left - px, 0, px - box.right)) ** 2
                       + (max(box.bottom - py, 0, py - box.top)) ** 2) ** 0.5 for box in ties)
        worst = max(worst, nearest)
print(f"largest distance from N+ outside a well to a substrate tie: {worst:.1f} um")

WIDE = {"Metal1": 0.3, "Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39}
for name, limit in WIDE.items():
    metal = region(name).merged()
    half_width = int(limit / 2 / ly.dbu) + 1
    wide = metal.sized(-half_width).sized(half_width) & metal
    pairs = metal.space_check(int(2.0 / ly.dbu)).interacting(wide)
    least = min((pair.distance() * ly.dbu for pair in pairs.each()), default=None)
    shown = "none within 2 um" if least is None else f"{least:.2f} um"
    print(f"least space beside a wide {name} line: {shown}")


def moments(points, centre):
    """Centroid of (x, y) points and their mean squared distance from centre along x and y."""
    count = len(points)
    mean = [sum(point[axis] for point in points) / count for axis in (0, 1)]
    spread = [sum((point[axis] - centre[axis]) ** 2 for point in points) / count for axis in (0, 1)]
    return mean, spread


pitches = {round(row_y[upper.cell.name] - row_y[lower.cell.name], 3)
           for lower, upper in zip(npn_rows, npn_rows[1:])}
assert len(pitches) == 1, pitches
middle = (NPN_SIDE - 1) / 2
print(f"npn array: {NPN_SIDE} x {NPN_SIDE} with its ring, pitch {NPN_PITCH_X:.2f} um across and "
      f"{pitches.pop():.2f} um up, centre at column {middle:.1f}, row {middle:.1f}")
for group, spots in npn_spots.items():
    (x, y), (across, up) = moments(spots, (middle, middle))
    print(f"{group} centroid: column {x:.3f}, row {y:.3f}; mean squared distance "
          f"{across + up:.2f} pitch^2 (columns {across:.2f}, rows {up:.2f})")

res_spots = {group: [(slot * RES_PITCH, number) for number, slot in slot_of[group]] for group in GROUPS}
res_centre, _ = moments([spot for spots in res_spots.values() for spot in spots], (0, 0))
print(f"resistor centre: x {res_centre[0]:.2f} um, row {res_centre[1]:.3f}")
for group, spots in res_spots.items():
    (x, y), (across, up) = moments(spots, res_centre)
    print(f"{group} centroid: x {x:.2f} um, row {y:.3f}; mean squared distance x {across:.1f} um^2, "
          f"row {up:.3f}")

centre = (len(mirror_units[0]) - 1) / 2 * MIRROR_PITCH + FINGER_WIDTH / 2
print(f"mirror centre: x {centre:.2f} um, row 0.500")
for unit, name in (("A", "M1"), ("B", "M2"), ("C", "M3"), ("D", "M5")):
    spots = [(slot * MIRROR_PITCH + FINGER_WIDTH / 2, number) for number, slot in mirror_slots[unit]]
    (x, y), (across, up) = moments(spots, (centre, 0.5))
    print(f"{name} centroid: x {x:.2f} um, row {y:.3f}; mean squared distance x {across:.1f} um^2, "
          f"row {up:.3f}")
print(f"cell {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

# GDS and picture
os.makedirs(os.path.dirname(GDS), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
# no timestamps, so the same script writes the same GDS
options.gds2_write_timestamps = False
ly.write(GDS, options)

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
view.max_hier()
for properties in view.each_layer():
    if properties.source_layer in (63, 51, 52, 26, 40) or properties.source_datatype != 0:
        properties.visible = False
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
outline = top.dbbox()
view.save_image(PNG, 640, round(640 * outline.height() / outline.width()))
print(f"wrote {GDS} and {PNG}")
