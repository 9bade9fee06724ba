"""The figures of meegap/measure.py as functions, on arrays with known answers."""

import numpy as np
import pytest

from meegap import measure as m

TEMPS = np.arange(-40.0, 125.1, 5.0)


def test_parabola_gives_its_exact_tempco():
    a = 3e-7
    vref = 0.8 * (1 + a * (TEMPS - 40) ** 2)                       # vertex on the grid; Vmax at 125 C
    tc, vmin, vmax = m.box_tempco(TEMPS, vref, 0.8)
    assert tc == pytest.approx(a * 85**2 / 165 * 1e6, rel=1e-12)
    assert (vmin, vmax) == (pytest.approx(0.8, rel=1e-15), pytest.approx(0.8 * (1 + a * 85**2), rel=1e-15))


def test_swapped_order_gives_the_same_tempco():
    vref = 0.6 * (1 + 4e-7 * (TEMPS - 27.5) ** 2)
    forward = m.box_tempco(TEMPS, vref, 0.6)
    backward = m.box_tempco(TEMPS[::-1], vref[::-1], 0.6)
    shuffled = np.random.default_rng(7).permutation(TEMPS.size)
    assert forward == backward == m.box_tempco(TEMPS[shuffled], vref[shuffled], 0.6)


def test_tempco_needs_the_whole_box():
    with pytest.raises(m.Unjudgeable, match="not the whole -40..125 C"):
        m.box_tempco(TEMPS[1:], np.full(TEMPS.size - 1, 0.6), 0.6)


def test_line_regulation_of_a_straight_line():
    vdd = np.linspace(1.32, 1.08, 13)
    assert m.line_regulation(vdd, 0.8 * (1 + 0.003 * (vdd - 1.2)), 0.8) == pytest.approx(0.3, rel=1e-12)


@pytest.mark.parametrize("vref, pb, why", [
    (0.0, 0.5, "VREF = 0 V"),                       # dead operating point
    (0.6 * 1.11, 0.5, "VREF = 0.666"),
    (0.6, 0.04, "PB = 0.04 V"),
    (0.6, 1.06, "PB = 1.06 V"),                     # above VDD - 0.15 V
    (np.nan, 0.5, "not a number"),
])
def test_implausible_points_are_refused(vref, pb, why):
    with pytest.raises(m.Unjudgeable, match=why):
        m.check_plausible([0.6, vref], [0.5, pb], [1.2, 1.2], 0.6)


def test_plausible_points_pass():
    m.check_plausible([0.541, 0.659], [0.05, 1.05], [1.2, 1.2], 0.6)


def test_psrr_interpolates_in_log_frequency():
    freq = np.array([100.0, 10e3])
    ratio = np.array([1e-3, 1e-1])                   # 60 dB falling to 20 dB: 40 dB at 1 kHz in log frequency
    at_1k, at_dc = m.psrr_db(freq, ratio, np.ones(2))
    assert at_1k == pytest.approx(40.0, abs=1e-12) and at_dc == pytest.approx(60.0)
    with pytest.raises(m.Unjudgeable, match="outside the sweep"):
        m.psrr_db(freq * 20, ratio, np.ones(2))


def _loop(freq, a0=1000.0, poles=(1e3, 1e6), sign=1.0):
    s = 2j * np.pi * freq
    return sign * a0 / np.prod([1 + s / (2 * np.pi * p) for p in poles], axis=0)


FREQ = 10 ** np.linspace(-1, 9, 501)


def test_two_pole_margin():
    found = m.loop_margins(FREQ, _loop(FREQ))
    # |T| = 1 where (1 + x^2)(1 + y^2) = 1e6 with x = f/1k, y = f/1M: f = 786.151 kHz.
    assert found["ugf_hz"] == pytest.approx(786150.9, rel=1e-5)
    pm = 180 - np.degrees(np.arctan(found["ugf_hz"] / 1e3) + np.arctan(found["ugf_hz"] / 1e6))
    assert found["pm_deg"] == pytest.approx(pm, abs=0.01)
    assert found["gain_db"] == pytest.approx(60.0, abs=1e-6)


def test_under_0db_everywhere_fails():
    with pytest.raises(m.Unjudgeable, match="no crossing"):
        m.loop_margins(FREQ, _loop(FREQ, a0=0.9))


def test_inverted_loop_fails_with_its_own_message():
    with pytest.raises(m.Unjudgeable, match="inverted loop"):
        m.loop_margins(FREQ, _loop(FREQ, sign=-1))


def test_low_dc_gain_fails():
    with pytest.raises(m.Unjudgeable, match="under the 20 dB"):
        m.loop_margins(FREQ, _loop(FREQ, a0=5.0))


def test_gain_above_0db_at_the_top_fails():
    with pytest.raises(m.Unjudgeable, match="top of the sweep"):
        m.loop_margins(FREQ, _loop(FREQ, a0=1e9, poles=(10.0,)))


def _resonant(freq, fp, qp, fz, qz, far=()):
    """1000 / (1 + s/1 kHz) with a pole pair (fp, qp) and a zero pair (fz, qz): |T| rises past 0 dB again."""
    s = 2j * np.pi * freq
    wp, wz = 2 * np.pi * fp, 2 * np.pi * fz
    loop = 1000 / (1 + s / (2 * np.pi * 1e3)) * (1 + s / (qz * wz) + (s / wz) ** 2) / (1 + s / (qp * wp) + (s / wp) ** 2)
    return loop / np.prod([1 + s / (2 * np.pi * p) for p in far], axis=0) if far else loop


def _exact_margins(function):
    """Every downward crossing of |T| = 1 found on a 20 000-point-a-decade grid and by root search."""
    from scipy.optimize import brentq
    freq = 10 ** np.linspace(-1, 9, 200001)
    magnitude = np.abs(function(freq))
    found = []
    for k in np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)):
        at = brentq(lambda x: abs(function(np.array([10 ** x]))[0]) - 1, np.log10(freq[k]), np.log10(freq[k + 1]), xtol=1e-13)
        phase = np.degrees(np.unwrap(np.angle(function(np.append(freq[:k + 1], 10 ** at)))))[-1]
        found.append(180 + phase)
    return found


@pytest.mark.parametrize("shape, smaller", [
    (dict(fp=3e6, qp=5, fz=3.6e6, qz=1), "second"),                   # about 104 and 39 deg
    (dict(fp=2e6, qp=2, fz=1.5e6, qz=2, far=(30e6, 30e6)), "first"),   # about 95 and 110 deg
])
def test_two_crossings_report_the_smaller_margin(shape, smaller):
    function = lambda freq: _resonant(freq, **shape)
    exact = _exact_margins(function)
    assert len(exact) == 2 and (exact[0] < exact[1]) == (smaller == "first")
    found = m.loop_margins(FREQ, function(FREQ))
    assert found["crossings"] == 2
    assert found["pm_deg"] == pytest.approx(min(exact), abs=0.1)


def test_tian_formula_on_a_unilateral_break():
    """Probe responses solved on a two-port y = [[g, gm], [0, g]] give back T = gm / (2 g)."""
    g, gm = 1e-3, 0.37 + 0.2j
    system = np.array([[g, gm, 1], [0, g, -1], [-1, 1, 0]], complex)
    _, v1, i1 = np.linalg.solve(system, [0, 0, 1])
    _, v2, i2 = np.linalg.solve(system, [0, -1, 0])
    assert m.tian_return_ratio([v1], [i1], [v2], [i2])[0] == pytest.approx(gm / (2 * g), rel=1e-12)


TIME = np.linspace(0, 100e-6, 1001)
VDD = np.clip(TIME / 10e-6, 0, 1) * 1.2


def test_settle_time_of_an_exponential():
    vref = np.where(TIME > 10e-6, 0.6 * (1 - np.exp(-(TIME - 10e-6) / 4e-6)), 0)
    settle, settled = m.settle_time(TIME, vref, VDD, 0.6)
    assert settled
    assert settle == pytest.approx(10e-6 + 4e-6 * np.log(100) - 9.99e-6, abs=2e-9)


def test_a_fast_start_is_never_negative():
    settle, settled = m.settle_time(TIME, np.minimum(TIME / 9e-6, 1) * 0.6, VDD, 0.6)
    assert settled and settle == 0.0


def test_never_settled_gives_the_time_left():
    for vref in (np.full_like(TIME, 1e-3), 0.6 * (1 + 0.05 * np.sin(TIME / 3e-6))):
        settle, settled = m.settle_time(TIME, vref, VDD, 0.6)
        assert not settled and settle == pytest.approx(100e-6 - 9.99e-6, abs=1e-12)


def test_degenerate_rules():
    op = {"vref": 0.6, "va": 0.7, "vb": 0.7, "pb": 0.45}
    end = op | {"s": 0.01, "vtop": 0.8}
    flat = np.full(200, 0.6)
    assert m.degenerate(end, op, 1.2, flat) == (0, [])
    for change, tail in (({"vref": 0.604}, flat), ({"vb": 0.69}, flat), ({"pb": 0.458}, flat), ({"s": 0.051}, flat),
                         ({"vtop": 1.101}, flat), ({}, flat * np.linspace(1.002, 1, 200))):
        flag, reasons = m.degenerate(end | change, op, 1.2, tail)
        assert flag == 1 and len(reasons) == 1
    assert m.degenerate(end | {"vtop": 1.099}, op, 1.2, flat) == (0, [])


def test_regulation_rules():
    end = {"vref": 0.6, "va": 0.7, "vb": 0.7015, "vtop": 0.98, "s": 0.04}
    assert m.regulation(end, 1.08, 0.6, 30e-6, True) == []
    for change, settle, settled, words in (({}, 50.1e-6, True, "50.1 us after the ramp"),
                                           ({}, 90e-6, False, "never settled"),
                                           ({"vref": 0.661}, 30e-6, True, "outside 0.600 V +-10%"),
                                           ({"vref": 0.539}, 30e-6, True, "outside 0.600 V +-10%"),
                                           ({"vb": 0.697}, 30e-6, True, "VB - VA ends at -3 mV"),
                                           ({"vtop": 0.985}, 30e-6, True, "VDD - VTOP ends at 95 mV"),
                                           ({"s": 0.051}, 30e-6, True, "V(S) ends at 0.051 V")):
        reasons = m.regulation(end | change, 1.08, 0.6, settle, settled)
        assert len(reasons) == 1 and words in reasons[0], reasons


def test_window_mean_is_time_weighted():
    time = np.array([0, 1, 2, 10.0])
    values = np.array([0, 1, 2, 10.0])
    assert m.window_mean(time, values, 0.5, 10) == pytest.approx(5.25)
    assert m.window_mean(time, values ** 0 * 3, 1.5, 9) == pytest.approx(3)


def test_supply_current_sign_and_window():
    current = -np.full_like(TIME, 8e-6)
    consumed, window = m.supply_current(TIME, current, VDD)
    assert consumed == pytest.approx(8e-6) and window == pytest.approx((90e-6, 100e-6))
    with pytest.raises(m.Unjudgeable, match="none or negative"):
        m.supply_current(TIME, -current, VDD)
    with pytest.raises(m.Unjudgeable, match="before the ramp ends"):
        m.supply_current(TIME[:150], current[:150], VDD[:150])


def test_rsel_gives_the_nominal():
    assert (m.nominal_vref("0"), m.nominal_vref("1.0"), m.nominal_vref(1)) == (0.6, 0.8, 0.8)
    with pytest.raises(m.Unjudgeable):
        m.nominal_vref("2")


def test_headroom_known_point():
    found = dict(m.headroom(1.08, 0.78, 0.82, 0.8202, 0.8199, 0.48))
    assert found["vsd_m1_v"] == pytest.approx(0.2598) and found["vsd_m2_v"] == pytest.approx(0.2601)
    assert found["vsd_m3_v"] == pytest.approx(0.26) and found["vdd_pb_v"] == pytest.approx(0.30)
    assert found["d1_vtop_mv"] == pytest.approx(0.2) and found["vtop_va_v"] == pytest.approx(0.34)


def test_headroom_takes_the_worst_point_in_either_order():
    vdd = np.array([1.08, 1.32])
    pb, vtop, va = np.array([0.70, 1.00]), np.array([0.80, 0.81]), np.array([0.70, 0.48])
    d1 = vtop + np.array([-0.0005, 0.0002])
    for order in (slice(None), slice(None, None, -1)):
        found = dict(m.headroom(vdd[order], pb[order], vtop[order], d1[order], vtop[order], va[order]))
        assert found["vsd_m3_v"] == pytest.approx(0.28) and found["vdd_pb_v"] == pytest.approx(0.32)
        assert found["d1_vtop_mv"] == pytest.approx(-0.5) and found["vtop_va_v"] == pytest.approx(0.10)


def test_headroom_refuses_garbled_nodes():
    with pytest.raises(m.Unjudgeable):
        m.headroom([1.08, 1.2], [0.7, 0.8], [0.8, np.nan], [0.8, 0.8], [0.8, 0.8], [0.5, 0.5])
    with pytest.raises(m.Unjudgeable, match="same points"):
        m.headroom([1.08, 1.2], [0.7, 0.8], [0.8], [0.8, 0.8], [0.8, 0.8], [0.5, 0.5])
