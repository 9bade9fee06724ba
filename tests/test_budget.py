"""The mismatch budget (meegap/budget.py): netlist, kit sigmas, sums and the session's log, without ngspice."""

import math
import os
import re
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from meegap import budget
from meegap.measure import Unjudgeable

BLOCKS = """* a small stand-in of the four blocks
.subckt mg_core VDD VSS PB VA VB RSEL VREF S
XM1 d1 PB VDD VDD sg13_lv_pmos w=4u l=8.7u m=16
XQ1_0 VA VA VSS VSS npn13G2 Nx=1 selft=0
XR1_0 VB r1_0 VSS rhigh w=2u l=22u
.ends mg_core
.subckt mg_amp VDD VSS INP INN OUT IBN S cc=5p
XMN1  FT1 INP SN  VSS sg13_lv_nmos w=240u
+ l=2u ng=48
XCC   OUT VDD cap_cmim w={sqrt(cc/1.5e-15)*1e-6} l={sqrt(cc/1.5e-15)*1e-6}
.ends mg_amp
.subckt mg_bias VDD VSS VA IBN BUP
XQ3 pd VA VSS VSS npn13G2 Nx=1 selft=0
.ends mg_bias
.subckt mg_start VDD VSS PB BUP s
XMSB PB s VSS VSS sg13_hv_nmos w=1u l=2u
.ends mg_start
"""
TOP = (ROOT / "spice" / "meegap.spice").read_text()
PATHS = {"mg_core": "xcore", "mg_amp": "xamp", "mg_bias": "xbias", "mg_start": "xstart"}
LOG = CASES / "budget_session.log"


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root and Path(root, "ihp-sg13g2").is_dir(), "PDK_ROOT does not hold ihp-sg13g2: this test can't run, and fails"
    return budget.read_kit(Path(root, "ihp-sg13g2/libs.tech/ngspice/models"))


def schematic():
    return "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in budget.BLOCKS)


# Netlist

def test_the_blocks_are_read_with_their_sizes():
    blocks = budget.read_blocks(BLOCKS)
    assert [device.name for device in blocks["mg_core"]] == ["xm1", "xq1_0", "xr1_0"]
    m1, pair = blocks["mg_core"][0], blocks["mg_amp"][0]
    assert (m1.model, m1.number("m"), m1.number("w"), m1.number("l")) == ("sg13_lv_pmos", 16, pytest.approx(4e-6), pytest.approx(8.7e-6))
    assert (pair.number("w"), pair.number("l"), pair.number("ng"), pair.number("m", 1)) == (pytest.approx(240e-6), pytest.approx(2e-6), 48, 1)
    assert blocks["mg_core"][1].model == "npn13g2" and blocks["mg_start"][0].model == "sg13_hv_nmos"


def test_the_top_names_each_block():
    assert budget.block_paths(TOP) == PATHS


def test_spice_numbers():
    assert budget.spice_number("8.7u", "l") == pytest.approx(8.7e-6)
    assert budget.spice_number("2meg", "r") == 2e6 and budget.spice_number("1e-6", "w") == 1e-6
    with pytest.raises(Unjudgeable, match="not a number"):
        budget.spice_number("{sqrt(cc)}", "w")


def test_every_device_of_the_schematic_falls_in_one_group():
    blocks = budget.read_blocks(schematic())
    groups = {device: budget.group_of(device) for devices in blocks.values() for device in devices}
    core = [device.name for device in blocks["mg_core"]]
    assert sum(group == "q1" for group in groups.values()) == sum(bool(re.fullmatch(r"xq1_\d+", name)) for name in core)
    assert sum(group == "q2" for group in groups.values()) == sum(bool(re.fullmatch(r"xq2_\d+", name)) for name in core)
    assert {budget.group_of(device) for device in blocks["mg_amp"]} == {"amp"}
    assert budget.group_of(next(device for device in blocks["mg_core"] if device.name == "xmsga")) == "start"
    assert {key for key, *_ in budget.GROUPS} == set(groups.values())


def test_the_schematic_gives_one_or_two_alters_a_device(kit):
    blocks = budget.read_blocks(schematic())
    plan, skipped = budget.steps(blocks, budget.block_paths(TOP), kit)
    devices = [device for devices in blocks.values() for device in devices]
    assert [device.name for device in skipped] == ["xcc"]
    assert len({step.device for step in plan}) + len(skipped) == len(devices)
    mos = sum(device.model in budget.MOS for device in devices)
    assert len(plan) == len(devices) - len(skipped) + mos


def test_a_device_in_no_group_fails():
    text = BLOCKS.replace("XR1_0 VB", "XSPARE a b VSS sg13_lv_nmos w=1u l=1u\nXR1_0 VB")
    blocks = budget.read_blocks(text)
    with pytest.raises(Unjudgeable, match="mg_core xspare .* falls in no group"):
        [budget.group_of(device) for device in blocks["mg_core"]]


def test_a_missing_block_or_a_primitive_fails():
    with pytest.raises(Unjudgeable, match="defines no mg_bias"):
        budget.read_blocks(BLOCKS.replace("mg_bias", "other"))
    with pytest.raises(Unjudgeable, match="primitive element"):
        budget.read_blocks(BLOCKS.replace("XR1_0 VB r1_0 VSS rhigh w=2u l=22u", "R1 VB r1_0 15k"))


def test_an_unknown_model_fails(kit):
    blocks = budget.read_blocks(BLOCKS.replace("XMSB PB s VSS VSS sg13_hv_nmos", "XMSB PB s VSS VSS rppd"))
    with pytest.raises(Unjudgeable, match="xmsb is a rppd"):
        budget.steps(blocks, PATHS, kit)


def test_a_header_with_mismatch_fails():
    header = ".lib /k/models/cornerMOSlv.lib mos_ss_mismatch\n.lib /k/models/cornerRES.lib res_bcs\n"
    with pytest.raises(Unjudgeable, match="without mismatch"):
        budget.kit_models(header)
    assert budget.kit_models(".lib /k/models/cornerMOSlv.lib mos_ss\n.temp -40\n") == Path("/k/models")


# Kit sigmas

def test_the_kit_figures(kit):
    assert kit.mos["sg13_lv_pmos"] == (0.0022, 0.0033) and kit.mos["sg13_lv_nmos"] == (0.0039, 0.005)
    assert kit.mos["sg13_hv_nmos"] == (0.007, 0.005)
    assert kit.area == 0.1
    assert (kit.rhigh.smm_rsh, kit.rhigh.smm_w, kit.rhigh.smm_l) == (5, 0.01, 0.01)
    assert kit.rhigh.width_offset == pytest.approx(-0.04e-6) and kit.rhigh.xw == -0.04


def test_mos_sigmas_over_m_w_l(kit):
    core, amp, start = (budget.read_blocks(BLOCKS)[cell][0] for cell in ("mg_core", "mg_amp", "mg_start"))
    # M1: 16 units of 4/8.7 um, 556.8 um2
    assert budget.mos_sigmas(core, kit) == pytest.approx((0.0022 / math.sqrt(556.8), 0.0033 / math.sqrt(556.8)))
    # MN1: 240 um total width over 48 fingers, 480 um2: the fingers don't enter
    assert budget.mos_sigmas(amp, kit) == pytest.approx((0.0039 / math.sqrt(480), 0.005 / math.sqrt(480)))
    assert budget.mos_sigmas(start, kit)[0] == pytest.approx(0.007 / math.sqrt(2))


def test_one_rhigh_unit(kit):
    unit = budget.read_blocks(BLOCKS)["mg_core"][2]
    assert budget.rhigh_geometry(unit, kit.rhigh) == pytest.approx((1.96, 22, 1.92, 22))
    # sheet 5% um over sqrt(22 x 1.96 um2), width 0.01 um over sqrt(22 um) of 1.92 um, length 0.01 um over sqrt(1.96 um) of 22 um
    sheet, width, length = 0.05 / math.sqrt(22 * 1.96), 0.01 / math.sqrt(22) / 1.92, 0.01 / math.sqrt(1.96) / 22
    assert budget.rhigh_sigma(unit, kit.rhigh) == pytest.approx(math.sqrt(sheet ** 2 + width ** 2 + length ** 2))
    assert budget.rhigh_sigma(unit, kit.rhigh) == pytest.approx(0.00770, abs=1e-5)


def test_the_steps_and_the_deck(kit):
    plan, skipped = budget.steps(budget.read_blocks(BLOCKS), PATHS, kit)
    probes = {step.probe: (step.nominal, step.value) for step in plan}
    assert probes["@n.x1.xcore.xm1.nsg13_lv_pmos[delvto]"] == pytest.approx((0, 0.0022 / math.sqrt(556.8)))
    assert probes["@n.x1.xamp.xmn1.nsg13_lv_nmos[factuo]"] == pytest.approx((1, 1 + 0.005 / math.sqrt(480)))
    assert probes["@q.x1.xbias.xq3.qnpn13g2[area]"] == (1, 1.1)
    assert probes["@n.x1.xcore.xr1_0.nr1[l]"] == pytest.approx((22e-6, 22e-6 * (1 + budget.rhigh_sigma(plan[3].device, kit.rhigh))))
    assert len(plan) == 9 and [device.name for device in skipped] == ["xcc"]
    check = plan[3]
    text = budget.deck("h.spice", "n.spice", "top.spice", 1.08, 1, plan, check)
    assert text.startswith("* meegap mismatch budget")
    assert budget.POWER_ON in text and "x1 vdd 0 rsel vref pb pb meegap_open" in text and "ersel rsel 0 vdd 0 1" in text
    assert text.count("\nop\n") == 3 * (len(plan) + 2)
    assert text.count("alter @q.x1.xbias.xq3.qnpn13g2[area] = 1.1\n") == 3
    assert text.count("alter @q.x1.xbias.xq3.qnpn13g2[area] = 1\n") == 3
    assert text.count('echo "budget resistor ') == 2


# Sums

def term(group, cold, hot, room=0.0, name="x"):
    device = budget.Device("mg_core", name, "rhigh")
    step = budget.Step(device, group, f"x1.xcore.{name}", "@p", "l", 1.0, 1.01)
    return budget.Term(step, {-40: cold, 27: room, 125: hot}, (hot - cold) / (0.6 * 165) * 1e6)


def test_groups_add_as_a_root_sum_of_squares():
    session = budget.Session(nominal={-40: (0.6, 0.5, 1.08), 27: (0.6, 0.5, 1.08), 125: (0.6, 0.5, 1.08)})
    found = [term("q1", 3e-3, 3e-3, name="a"), term("q1", 4e-3, 4e-3, name="b"), term("r1", -1.2e-3, 0.0, name="c")]
    rows, total = budget.budget(found, session)
    assert [row.key for row in rows] == ["q1", "r1"]
    assert rows[0].cold_pct == pytest.approx(5e-3 / 0.6 * 100) and rows[0].tc_ppm == pytest.approx(0, abs=1e-12)
    assert rows[1].tc_ppm == pytest.approx(1.2e-3 / (0.6 * 165) * 1e6)
    assert total.cold_pct == pytest.approx(math.sqrt(3e-3 ** 2 + 4e-3 ** 2 + 1.2e-3 ** 2) / 0.6 * 100)
    assert (rows[0].devices, total.devices) == (2, 3)
    text = budget.table(rows, total, "slow, 1.08 V, RSEL 0")
    lines = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Group")]
    assert [line.split(" | ")[0] for line in lines] == ["| Q1", "| R1", "| Total"]


# The session's log

def plan_of_the_case(kit):
    plan, _ = budget.steps(budget.read_blocks(BLOCKS), PATHS, kit)
    return plan


def test_the_log_case(kit):
    plan = plan_of_the_case(kit)
    session = budget.parse_log(LOG.read_text())
    assert session.nominal[-40] == (0.6012, 0.5311, 1.08) and session.closing[125] == 0.6005
    found = budget.terms(plan, session, 0.6)
    shifts = {(term.step.instance, term.step.parameter): term.shift for term in found}
    assert shifts[("x1.xcore.xq1_0", "area")][-40] == pytest.approx(-1.2e-3)
    assert shifts[("x1.xcore.xq1_0", "area")][125] == pytest.approx(-1.7e-3)
    sigma, moved = budget.check_resistor(session, plan[3], kit.rhigh)
    assert moved == pytest.approx(sigma, rel=1e-3)
    rows, total = budget.budget(found, session)
    q1 = next(row for row in rows if row.key == "q1")
    assert q1.cold_pct == pytest.approx(1.2e-3 / 0.6012 * 100)
    assert q1.tc_ppm == pytest.approx(0.5e-3 / (0.6 * 165) * 1e6)
    assert total.cold_pct == pytest.approx(math.sqrt(1.2e-3 ** 2 + 0.4e-3 ** 2 + 0.1e-3 ** 2) / 0.6012 * 100)


def test_a_line_the_budget_does_not_write_fails():
    with pytest.raises(Unjudgeable, match="not one the budget writes"):
        budget.parse_log("budget -40 nominal 0.6\n")
    with pytest.raises(Unjudgeable, match="not one the budget writes"):
        budget.parse_log("budget -40 nominal\nbudget_vref = 6.0e-01\nNote: Transient op started\n")
    with pytest.raises(Unjudgeable, match="belongs to no record"):
        budget.parse_log("budget 27 closing\nbudget_pb = 5.0e-01\n")
    with pytest.raises(Unjudgeable, match="not a number"):
        budget.parse_log("budget 27 closing\nbudget_vref = 6.021177Note:\n")
    with pytest.raises(Unjudgeable, match="has no pb, vdd"):
        budget.parse_log("budget 27 nominal\nbudget_vref = 6.0e-01\n")
    with pytest.raises(Unjudgeable, match="twice"):
        budget.parse_log("budget 27 closing\nbudget_vref = 6.0e-01\nbudget 27 closing\nbudget_vref = 6.0e-01\n")


def record(temp, where, value, vref):
    return f"budget {temp} {where}\nbudget_value = {value}\nbudget_vref = {vref}\n"


def test_a_missing_op_an_alter_that_did_not_take_or_another_state_fails(kit):
    plan = plan_of_the_case(kit)
    text = LOG.read_text()
    q3 = record(27, "x1.xbias.xq3 area", "1.100000000000e+00", "6.008000000000e-01")
    assert q3 in text
    with pytest.raises(Unjudgeable, match="no op for x1.xbias.xq3 area at 27 C"):
        budget.terms(plan, budget.parse_log(text.replace(q3, "")), 0.6)
    with pytest.raises(Unjudgeable, match="reads 1 after the alter"):
        budget.terms(plan, budget.parse_log(text.replace(q3, record(27, "x1.xbias.xq3 area", "1.0e+00", "6.008e-01"))), 0.6)
    with pytest.raises(Unjudgeable, match="another DC state"):
        budget.terms(plan, budget.parse_log(text.replace(q3, record(27, "x1.xbias.xq3 area", "1.1e+00", "8.0e-01"))), 0.6)
    closing = "budget 125 closing\nbudget_vref = 6.005000000000e-01\n"
    assert closing in text
    with pytest.raises(Unjudgeable, match="was not undone"):
        budget.terms(plan, budget.parse_log(text.replace(closing, closing.replace("6.005", "6.006"))), 0.6)


def test_the_checked_resistor_must_move_by_its_sigma(kit):
    plan = plan_of_the_case(kit)
    text = LOG.read_text().replace("budget_r0 = 1.174026", "budget_r0 = 1.175026")
    with pytest.raises(Unjudgeable, match="moved by"):
        budget.check_resistor(budget.parse_log(text), plan[3], kit.rhigh)
