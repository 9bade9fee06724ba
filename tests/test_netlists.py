"""Every MOS in spice/ inside the range over which the kit's PSP models are fitted."""

import os
import re
from pathlib import Path

import pytest

from conftest import ROOT

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SI = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
DEVICE = re.compile(r"^x\S*\s+(?:\S+\s+){4}(sg13_(lv|hv)_(nmos|pmos))\b(.*)$", re.I)


def number(text):
    """A SPICE number with an optional scale letter; anything else raises ValueError."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munp]?)", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found.group(1)) * SI.get(found.group(2), 1.0)


def kit_ranges(root):
    """{(oxide, kind): (lmin, lmax, wmin, wmax)} in m, from the headers of cornerMOSlv.lib and cornerMOShv.lib."""
    ranges = {}
    for oxide in ("lv", "hv"):
        text = Path(root, MODELS, f"cornerMOS{oxide}.lib").read_text()
        lengths = re.findall(r"L = \(([0-9.]+) - ([0-9.]+)\)um(?:\s+(nmos|pmos))?", text)
        widths = re.findall(r"W = \(([0-9.]+) - ([0-9.]+)\)um", text)
        assert lengths and len(widths) == 1, f"cornerMOS{oxide}.lib states no valid range"
        wmin, wmax = (float(value) * 1e-6 for value in widths[0])
        for low, high, kind in lengths:
            for each in ([kind] if kind else ["nmos", "pmos"]):
                ranges[(oxide, each)] = (float(low) * 1e-6, float(high) * 1e-6, wmin, wmax)
    return ranges


def outside(text, ranges):
    """Lines of a netlist whose MOS has L or finger W (w / ng) outside its model's range."""
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        _, oxide, kind, rest = match.groups()
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", rest))
        if "w" not in values or "l" not in values:
            raise ValueError(f"no w or l in {line.strip()!r}")
        width, length = number(values["w"]), number(values["l"])
        finger = width / number(values.get("ng", "1"))
        lmin, lmax, wmin, wmax = ranges[(oxide.lower(), kind.lower())]
        if not (lmin * 0.999 <= length <= lmax * 1.001 and wmin * 0.999 <= finger <= wmax * 1.001):
            found.append(line.strip())
    return found


@pytest.fixture(scope="module")
def ranges():
    root = os.environ.get("PDK_ROOT")
    assert root and Path(root, MODELS).is_dir(), "no kit under $PDK_ROOT: the model ranges can't be read, so this fails"
    return kit_ranges(root)


def test_kit_ranges_are_read(ranges):
    assert ranges[("lv", "nmos")] == pytest.approx((0.13e-6, 10e-6, 0.15e-6, 10e-6))
    assert ranges[("hv", "nmos")][:2] == pytest.approx((0.45e-6, 10e-6))
    assert ranges[("hv", "pmos")][:2] == pytest.approx((0.40e-6, 10e-6))


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.spice")), ids=lambda path: path.name)
def test_every_mos_inside_the_model_range(path, ranges):
    assert outside(path.read_text(), ranges) == []


def test_a_long_device_and_a_wide_finger_are_found(ranges):
    netlist = "\n".join(["XA d g s b sg13_lv_nmos w=0.5u l=20u",        # too long
                         "XB d g s b sg13_lv_pmos w=24u l=1u ng=2",      # 12 um fingers
                         "XC d g s b sg13_hv_nmos w=0.3u l=0.4u",        # under hv nMOS's 0.45 um
                         "XD d g s b sg13_lv_pmos w=24u l=10u ng=3 m=4",
                         "XE d g s b sg13_hv_pmos w=1u l=0.4u"])
    assert outside(netlist, ranges) == ["XA d g s b sg13_lv_nmos w=0.5u l=20u",
                                        "XB d g s b sg13_lv_pmos w=24u l=1u ng=2",
                                        "XC d g s b sg13_hv_nmos w=0.3u l=0.4u"]


def test_a_garbled_size_fails(ranges):
    with pytest.raises(ValueError):
        outside("XA d g s b sg13_lv_nmos w=0.5x l=2u", ranges)
    with pytest.raises(ValueError):
        outside("XA d g s b sg13_lv_nmos l=2u", ranges)
