"""The forced start from the cascode-held state (meegap/cascode_state.py): MR's search and the figures."""

import numpy as np
import pytest

from conftest import ROOT
from meegap import cascode_state as cs
from meegap.measure import Unjudgeable
from meegap.raw import write

VDD = 1.08
TIME = np.linspace(0, 100e-6, 1001)


def test_mr_is_found_in_the_schematic():
    assert cs.cascode_reference((ROOT / "spice" / "mg_core.spice").read_text()) == "xmr"


def test_mr_is_found_by_its_nodes_in_either_order():
    extracted = "\n".join([".subckt mg_core VDD VSS PB VA VB RSEL VREF S",
                           "X3 VA vgc d1 d1 sg13_lv_pmos w=4u l=2u",
                           "X10 vtop vtop vtop vtop sg13_lv_pmos w=4u l=2u",
                           "X104 d5 vgc n5 d5 sg13_lv_pmos w=5u l=2u",
                           "X203 vgc vgc vtop vtop sg13_lv_pmos w=4u l=2u",
                           ".ends mg_core",
                           ".subckt other a b",
                           "X9 vtop vgc vgc vtop sg13_lv_pmos w=4u l=2u",
                           ".ends other"])
    assert cs.cascode_reference(extracted) == "x203"


def test_no_mr_or_two_fail():
    with pytest.raises(Unjudgeable, match="has 0 pfet_lv"):
        cs.cascode_reference(".subckt mg_core a\nX1 d5 vgc n5 d5 sg13_lv_pmos w=5u l=2u\n.ends\n")
    with pytest.raises(Unjudgeable, match="has 2 pfet_lv"):
        cs.cascode_reference(".subckt mg_core a\nX1 vtop vgc vgc vtop sg13_lv_pmos\nX2 vgc vgc vtop vtop sg13_lv_pmos\n.ends\n")


def test_the_deck_alters_mr_and_holds_the_state():
    text = cs.deck("h.spice", "n.spice", "top.spice", VDD, 1, "x203")
    assert "alter @n.x1.xcore.x203.nsg13_lv_pmos[delvto] = -0.004" in text
    assert ".ic v(x1.xcore.vtop)=1.07 v(x1.xcore.d1)=1.07" in text and "v(x1.xcore.vgc)=0.64 v(x1.s)=0" in text
    assert "ersel rsel 0 vdd 0 1" in text


def run_folder(tmp_path, vref, vtop, start_vtop=VDD - 0.010, va=0.70, vb=0.70, s=0.002, stop=100e-6):
    """A forced-start raw file: VTOP starts at start_vtop and ends at vtop; VGC starts at its initial condition."""
    time = TIME[TIME <= stop]
    columns = {"v(vref)": vref[:time.size], "v(vdd)": np.full(time.size, VDD), "v(pb)": np.full(time.size, 0.6),
               "va": np.full(time.size, va), "vb": np.full(time.size, vb),
               "vtop": np.linspace(start_vtop, vtop, time.size), "s": np.full(time.size, s),
               "vgc": np.linspace(VDD - cs.VGC_BELOW_V, 0.35, time.size)}
    variables = [("time", "time")] + [(name, "voltage") for name in columns]
    write(tmp_path / "cascode_state.raw", [("test", "Transient Analysis", variables, np.column_stack([time, *columns.values()]))])
    return tmp_path


def leaving(final=0.6, tau=4e-6, start=0.806):
    """VREF from the state's 0.806 V to final with time constant tau."""
    return final + (start - final) * np.exp(-TIME / tau)


def test_a_run_that_leaves_the_state(tmp_path):
    found = dict(cs.figures(run_folder(tmp_path, leaving(), 0.81), 0.6))
    # 1% of 0.6 V is reached when 0.206 exp(-t / 4 us) = 0.006
    assert found["settle_us"] == pytest.approx(4 * np.log(0.206 / 0.006), abs=0.1)
    assert found["regulates"] == 1 and found["vdd_vtop_v"] == pytest.approx(0.27)


def test_a_run_that_stays_in_the_state(tmp_path, capsys):
    found = dict(cs.figures(run_folder(tmp_path, np.full(TIME.size, 0.806), VDD - 0.007), 0.6))
    assert found["regulates"] == 0 and found["settle_us"] == pytest.approx(100)
    assert "VDD - VTOP ends at 7 mV" in capsys.readouterr().err


def test_a_slow_exit_does_not_regulate(tmp_path):
    found = dict(cs.figures(run_folder(tmp_path, leaving(tau=15e-6), 0.81), 0.6))
    assert found["settle_us"] > 50 and found["regulates"] == 0


def test_a_run_that_did_not_start_in_the_state_fails(tmp_path):
    with pytest.raises(Unjudgeable, match="starts with vtop at 0.8000 V"):
        cs.figures(run_folder(tmp_path, leaving(), 0.81, start_vtop=0.80), 0.6)


def test_a_short_run_fails(tmp_path):
    with pytest.raises(Unjudgeable, match="stopped early"):
        cs.figures(run_folder(tmp_path, leaving(), 0.81, stop=40e-6), 0.6)
