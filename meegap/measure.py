"""The benches' figures as pure functions on numpy arrays, SI units."""

import numpy as np

NOMINAL_V = {0: 0.600, 1: 0.800}          # VREF by RSEL
TEMP_BOX_C = (-40.0, 125.0)               # tempco sweep that the row asks for
VDD_BOX_V = (1.08, 1.32)                  # line sweep that the row asks for
PLAUSIBLE_VREF = 0.10                     # F8: VREF within +-10% of nominal at every point
PB_LOW_V, PB_HEADROOM_V = 0.05, 0.15      # F8: 0.05 V <= v(pb) <= v(vdd) - 0.15 V
MIN_DC_LOOP_GAIN_DB = 20.0                # F8: |T(DC)| >= 20 dB
RAMP_DONE = 0.999                         # the ramp ends when v(vdd) reaches 99.9% of its final value
SETTLE_BAND = 0.01                        # settled: within 1% of the final VREF
TAIL_S = 20e-6                            # F7: the last 20 us (never-settled test, flatness)
FLAT_BAND = 0.001                         # F7: VREF flat within 0.1% over the tail
MATCH_OP = 0.005                          # F7: end state within 0.5% of the .op
S_MAX_V = 0.050                           # F7: V(S) <= 50 mV at the end
TOP_MIN_V = 0.100                         # S2: VDD - VTOP >= 0.1 V at the end, the mirror out of triode
INPUT_MAX_V = 0.003                       # S2: |VB - VA| < 3 mV at the end
SETTLE_MAX_S = 50e-6                      # S2: settled within 1% by 50 us after the ramp
OVERSHOOT = 1.10                          # over_us: time above 1.1 x nominal
RAMP_START = 0.01                         # the ramp starts when v(vdd) passes 1% of its final value
IDD_WINDOW_S = 10e-6                      # idd: the last 10 us


class Unjudgeable(ValueError):
    """Input that a figure can't be judged on. The message is one line and says why."""


def nominal_vref(rsel):
    """Nominal VREF of the range that RSEL selects (0: 0.600 V, 1: 0.800 V)."""
    try:
        value = float(rsel)
    except (TypeError, ValueError):
        raise Unjudgeable(f"RSEL is {rsel!r}, not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise Unjudgeable(f"RSEL is {rsel!r}, not 0 or 1")
    return NOMINAL_V[int(value)]


def finite(name, values):
    """values as an array, if it has points and every one is a finite number; else Unjudgeable."""
    values = np.asarray(values)
    if values.size == 0:
        raise Unjudgeable(f"{name} has no points")
    bad = ~np.isfinite(values)
    if bad.any():
        raise Unjudgeable(f"{name} is not a number at {int(bad.sum())} of its {values.size} points (first at point {int(np.argmax(bad))})")
    return values


def _at(axis, index, unit, count):
    if axis is None:
        return "the operating point" if count == 1 else f"point {index}"
    name, values = axis
    return f"{name} = {values[index]:.6g}{unit}"


def check_plausible(vref, pb, vdd, nominal, axis=None, unit=""):
    """F8: VREF within +-10% of nominal and 0.05 V <= PB <= VDD - 0.15 V at every point; else Unjudgeable.

    axis is (name, values) of the sweep, to say where the first bad point lies.
    """
    vref, pb, vdd = (np.atleast_1d(finite(name, values)).astype(float) for name, values in (("v(vref)", vref), ("v(pb)", pb), ("v(vdd)", vdd)))
    if not vref.shape == pb.shape == vdd.shape:
        raise Unjudgeable(f"v(vref), v(pb) and v(vdd) have {vref.size}, {pb.size} and {vdd.size} points")
    low, high = nominal * (1 - PLAUSIBLE_VREF), nominal * (1 + PLAUSIBLE_VREF)
    off = np.flatnonzero((vref < low) | (vref > high))
    if off.size:
        k = off[np.argmax(np.abs(vref[off] - nominal))]
        raise Unjudgeable(f"implausible operating point: VREF = {vref[k]:.6g} V at {_at(axis, k, unit, vref.size)} lies outside "
                          f"{low:.3f}..{high:.3f} V (nominal {nominal:.3f} V +-10%) at {off.size} of {vref.size} points")
    top = vdd - PB_HEADROOM_V
    off = np.flatnonzero((pb < PB_LOW_V) | (pb > top))
    if off.size:
        k = off[0]
        raise Unjudgeable(f"implausible operating point: PB = {pb[k]:.6g} V at {_at(axis, k, unit, vref.size)} lies outside "
                          f"{PB_LOW_V:.2f}..{top[k]:.4g} V (0.05 V to VDD - 0.15 V) at {off.size} of {pb.size} points")


def _covers(name, values, box, unit, tolerance):
    low, high = float(np.min(values)), float(np.max(values))
    if low > box[0] + tolerance or high < box[1] - tolerance:
        raise Unjudgeable(f"the sweep runs {name} {low:g}..{high:g}{unit}, not the whole {box[0]:g}..{box[1]:g}{unit}")


def box_tempco(temp, vref, nominal):
    """Box-method tempco in ppm/C: (Vmax - Vmin) / (Vnom * (Tmax - Tmin)) * 1e6, with Vmin and Vmax.

    The sweep's order does not matter; it must cover -40..125 C.
    """
    temp, vref = finite("temperature", temp).astype(float), finite("v(vref)", vref).astype(float)
    if temp.shape != vref.shape:
        raise Unjudgeable(f"{temp.size} temperatures for {vref.size} values of v(vref)")
    _covers("temperature", temp, TEMP_BOX_C, " C", 1e-6)
    vmin, vmax = float(vref.min()), float(vref.max())
    return (vmax - vmin) / (nominal * (temp.max() - temp.min())) * 1e6, vmin, vmax


def line_regulation(vdd, vref, nominal):
    """Box-method line regulation in %/V: (Vmax - Vmin) / (Vnom * (VDDmax - VDDmin)) * 100.

    vdd is the supply at each point (v(vdd)); the sweep's order does not matter; it must cover
    1.08..1.32 V (to 1 mV).
    """
    vdd, vref = finite("v(vdd)", vdd).astype(float), finite("v(vref)", vref).astype(float)
    if vdd.shape != vref.shape:
        raise Unjudgeable(f"{vdd.size} supply values for {vref.size} values of v(vref)")
    _covers("v(vdd)", vdd, VDD_BOX_V, " V", 1e-3)
    return (vref.max() - vref.min()) / (nominal * (vdd.max() - vdd.min())) * 100


def _log_interpolate(freq, values, at, what):
    freq = finite("frequency", freq).real.astype(float)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise Unjudgeable("the frequencies are not positive and rising")
    if not freq[0] <= at <= freq[-1]:
        raise Unjudgeable(f"{what} is asked at {at:g} Hz, outside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(freq), values))


def psrr_db(freq, vref, vdd, at=1e3):
    """PSRR in dB, -20 log10 |v(vref)/v(vdd)|: at the frequency at (interpolated in log frequency) and at the lowest one.

    Returns (psrr at `at`, psrr at the lowest frequency).
    """
    vref, vdd = finite("v(vref)", vref), finite("v(vdd)", vdd)
    if np.any(np.abs(vdd) == 0):
        raise Unjudgeable("v(vdd) is 0 in the .ac run: the VDD source carries no AC 1")
    gain = np.abs(vref / vdd)
    if np.any(gain == 0):
        raise Unjudgeable("v(vref) is exactly 0 in the .ac run: no path from VDD is seen, so no PSRR")
    rejection = -20 * np.log10(gain)
    return _log_interpolate(freq, rejection, at, "PSRR"), float(rejection[0])


def tian_return_ratio(v1, i1, v2, i2):
    """Return ratio T by Tian's formula from the two runs of benches/tian_probe.inc.

    v1, i1: v(pb) and the probe current of the voltage-injection run; v2, i2: the same in the
    current-injection run. The currents are those that flow from PBA through the probe's voltage
    source into PB (ngspice's -i(vtian)); the injected current is drawn from PB to ground.
    T = D / (1 - D) with D = 2 (i1 v2 - v1 i2) + v1 + i2. A stable negative-feedback loop has
    T(DC) large and positive.
    """
    v1, i1, v2, i2 = (finite(name, values).astype(complex) for name, values in (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2)))
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(d == 1):
        raise Unjudgeable("Tian's D is exactly 1 at some frequency: T is infinite there")
    return d / (1 - d)


def loop_margins(freq, loop):
    """Phase margin of a return ratio T(f) (F8). Returns dict(pm_deg, gain_db, ugf_hz).

    Needs Re T > 0 and |T| >= 20 dB at the lowest frequency (taken as DC) and |T| < 1 at the top
    of the sweep. The phase is unwrapped from DC; every downward 0 dB crossing is interpolated in
    log frequency (cubic splines of dB and phase), and the crossing with the smallest margin,
    180 + phase(T), is reported.
    """
    freq = finite("frequency", freq).real.astype(float)
    loop = finite("T", loop).astype(complex)
    if freq.shape != loop.shape or freq.size < 2:
        raise Unjudgeable(f"{freq.size} frequencies for {loop.size} values of T")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise Unjudgeable("the frequencies are not positive and rising")
    magnitude = np.abs(loop)
    gain_db = 20 * np.log10(magnitude)
    if np.all(magnitude < 1):
        raise Unjudgeable(f"|T| < 1 (0 dB) at every frequency ({gain_db.max():.3g} dB at most): no crossing, no phase margin")
    if loop[0].real <= 0:
        raise Unjudgeable(f"inverted loop: Re T = {loop[0].real:.4g} <= 0 at {freq[0]:g} Hz (phase {np.degrees(np.angle(loop[0])):.1f} deg): "
                          "the loop feeds back positively at DC")
    if gain_db[0] < MIN_DC_LOOP_GAIN_DB:
        raise Unjudgeable(f"|T| at {freq[0]:g} Hz is {gain_db[0]:.3g} dB, under the {MIN_DC_LOOP_GAIN_DB:g} dB that a regulating loop needs")
    if magnitude[-1] >= 1:
        raise Unjudgeable(f"|T| is {gain_db[-1]:.3g} dB at the top of the sweep ({freq[-1]:g} Hz): the last crossing is not in the sweep")
    from scipy.interpolate import CubicSpline      # here, not at the top: the other benches start faster
    from scipy.optimize import brentq

    phase = np.degrees(np.unwrap(np.angle(loop)))
    # Cubic splines in log frequency: near a resonance, straight lines between points 5% apart
    # miss the margin by about a degree.
    logf = np.log10(freq)
    gain_curve, phase_curve = CubicSpline(logf, gain_db), CubicSpline(logf, phase)
    crossings = []
    for k in np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)):
        at = brentq(gain_curve, logf[k], logf[k + 1], xtol=1e-12) if gain_db[k] > 0 else logf[k]
        crossings.append((180 + float(phase_curve(at)), 10 ** at))
    margin, ugf = min(crossings)
    return {"pm_deg": float(margin), "gain_db": float(gain_db[0]), "ugf_hz": float(ugf), "crossings": len(crossings)}


def _crossing_time(time, values, level, k):
    """Time at which values passes level between samples k and k + 1 (linear)."""
    span = values[k + 1] - values[k]
    share = 0.0 if span == 0 else (level - values[k]) / span
    return float(time[k] + min(max(share, 0.0), 1.0) * (time[k + 1] - time[k]))


def _transient(time, *vectors):
    time = finite("time", time).astype(float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise Unjudgeable("the time axis has fewer than 2 points or runs backwards")
    for name, values in vectors:
        if np.shape(finite(name, values)) != time.shape:
            raise Unjudgeable(f"{name} has {np.size(values)} points for {time.size} times")
    return time


def ramp_end(time, vdd):
    """First time v(vdd) reaches 99.9% of its final value (the last sample), interpolated."""
    time = _transient(time, ("v(vdd)", vdd))
    vdd = np.asarray(vdd, float)
    final = vdd[-1]
    if final <= 0:
        raise Unjudgeable(f"v(vdd) ends at {final:.4g} V: no supply ramp")
    level = RAMP_DONE * final
    k = int(np.argmax(vdd >= level))
    if k == 0:
        return float(time[0])
    return _crossing_time(time, vdd, level, k - 1)


def settle_time(time, vref, vdd, nominal):
    """Settling time in s after the ramp's end, and whether VREF settled (F7).

    The final value is VREF's last sample. VREF has settled from the last time it enters the 1%
    band around it, never before the ramp's end (so never negative). A run that never settles
    (that entry lies in the last 20 us, or the final value is outside +-10% of nominal) gives the
    time left after the ramp. Returns (seconds, settled).
    """
    time = _transient(time, ("v(vref)", vref), ("v(vdd)", vdd))
    vref = np.asarray(vref, float)
    start = ramp_end(time, vdd)
    left = float(time[-1] - start)
    final = vref[-1]
    if abs(final - nominal) > PLAUSIBLE_VREF * nominal:
        return left, False
    band = SETTLE_BAND * abs(final)
    outside = np.flatnonzero(np.abs(vref - final) > band)
    if outside.size == 0:
        entered = float(time[0])
    else:
        k = outside[-1]
        level = final + band if vref[k] > final else final - band
        entered = _crossing_time(time, vref, level, k)
    if entered > time[-1] - TAIL_S:
        return left, False
    return max(0.0, entered - start), True


def held(end, vdd_end):
    """Reasons why an end state is held off regulation: VDD - VTOP under 0.1 V (the mirror in triode,
    the cascodes setting the current) or V(S) above 50 mV (the start-up still pulling)."""
    reasons = []
    if vdd_end - end["vtop"] < TOP_MIN_V:
        reasons.append(f"VDD - VTOP ends at {1e3 * (vdd_end - end['vtop']):.4g} mV, under {TOP_MIN_V * 1e3:.0f} mV: "
                       "the mirror is in triode")
    if end["s"] > S_MAX_V:
        reasons.append(f"V(S) ends at {end['s']:.4g} V, above {S_MAX_V * 1e3:.0f} mV: the start-up still pulls")
    return reasons


def degenerate(end, op, vdd_end, tail_vref):
    """F7: 0 only if the end state matches the steered .op and is regulating; else 1. Returns (flag, reasons).

    end and op map 'vref', 'va', 'vb', 'pb' to the last transient sample and the .op value; end
    also holds 'vtop' and 's'. VREF, VA and VB match within 0.5%, PB within 0.5% of VDD; the end
    state is not held (see held); VREF is flat within 0.1% of its final value over the last 20 us
    (tail_vref holds those samples).
    """
    reasons = []
    for name in ("vref", "va", "vb"):
        if op[name] == 0 or abs(end[name] / op[name] - 1) > MATCH_OP:
            reasons.append(f"V({name.upper()}) ends at {end[name]:.6g} V against {op[name]:.6g} V in the .op")
    if abs(end["pb"] - op["pb"]) > MATCH_OP * vdd_end:
        reasons.append(f"V(PB) ends at {end['pb']:.6g} V against {op['pb']:.6g} V in the .op (more than 0.5% of VDD apart)")
    reasons += held(end, vdd_end)
    tail = np.asarray(tail_vref, float)
    final = tail[-1]
    spread = float(np.max(np.abs(tail - final)))
    if spread > FLAT_BAND * abs(final):
        reasons.append(f"VREF moves {spread * 1e3:.4g} mV over the last 20 us, more than 0.1% of {final:.6g} V")
    return int(bool(reasons)), reasons


def regulation(end, vdd_end, nominal, settle, settled):
    """S2: reasons why a power-up does not regulate; none if it does.

    It regulates when VREF settled within 1% by 50 us after the ramp (settle_time's figures) and,
    at the end, VREF lies within 10% of nominal, |VB - VA| is under 3 mV and the state is not held
    (see held). end maps 'vref', 'va', 'vb', 'vtop' and 's' to the last sample.
    """
    reasons = []
    if not settled or settle > SETTLE_MAX_S:
        reasons.append("VREF never settled within 1%" if not settled else
                       f"VREF settled within 1% only {settle * 1e6:.4g} us after the ramp, past {SETTLE_MAX_S * 1e6:g} us")
    if abs(end["vref"] / nominal - 1) > PLAUSIBLE_VREF:
        reasons.append(f"VREF ends at {end['vref']:.6g} V, outside {nominal:.3f} V +-{PLAUSIBLE_VREF:.0%}")
    if abs(end["vb"] - end["va"]) >= INPUT_MAX_V:
        reasons.append(f"VB - VA ends at {1e3 * (end['vb'] - end['va']):.4g} mV, not under {INPUT_MAX_V * 1e3:g} mV")
    return reasons + held(end, vdd_end)


def window_mean(time, values, start, stop):
    """Time-weighted (trapezoidal) mean of values over [start, stop], the ends interpolated."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise Unjudgeable(f"the window {start:g}..{stop:g} s is not inside the run {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


def supply_current(time, current, vdd):
    """Mean supply current in A over the last 10 us, consumed current positive, and the window.

    current is ngspice's i(vdd) of a source written 'vdd vdd 0 ...', negative while it delivers.
    The window must start after the ramp's end.
    """
    time = _transient(time, ("i(vdd)", current), ("v(vdd)", vdd))
    stop = float(time[-1])
    start = stop - IDD_WINDOW_S
    ramp = ramp_end(time, vdd)
    if start < ramp:
        raise Unjudgeable(f"the last 10 us start at {start * 1e6:.4g} us, before the ramp ends at {ramp * 1e6:.4g} us")
    consumed = -window_mean(time, current, start, stop)
    if consumed <= 0:
        raise Unjudgeable(f"the supply delivers {consumed * 1e6:.4g} uA, none or negative: i(vdd) must be that of a source "
                          "written 'vdd vdd 0', which ngspice gives as negative while it feeds the circuit")
    return consumed, (start, stop)


def time_above(time, values, level):
    """Time that values spends above level, with straight lines between samples."""
    above = values - level
    first, second = above[:-1], above[1:]
    step = np.diff(time)
    share = np.where((first >= 0) & (second >= 0), 1.0, 0.0)
    crossing = (first >= 0) != (second >= 0)
    span = np.abs(first) + np.abs(second)
    share[crossing] = np.maximum(first, second)[crossing] / span[crossing]
    return float(np.sum(share * step))


def overshoot(time, vref, vdd, nominal):
    """Peak VREF and the time above 1.1 x nominal, both from the start of the ramp."""
    final = float(vdd[-1])
    started = np.flatnonzero(vdd > RAMP_START * final)
    if final <= 0 or started.size == 0:
        raise Unjudgeable(f"v(vdd) ends at {final:.4g} V: no supply ramp")
    k = max(int(started[0]) - 1, 0)
    return float(np.max(vref[k:])), time_above(time[k:], vref[k:], OVERSHOOT * nominal)


def headroom(vdd, pb, vtop, d1, d2, va):
    """The mirror's and cascodes' headroom from node voltages, the worst over a sweep.

    VSD of M1, M2 (VDD - D1, VDD - D2) and M3 (VDD - VTOP), VDD - PB, D1 - VTOP (the point
    farthest from zero, in mV) and the cascodes' VTOP - VA. Every input has the same length.
    """
    nodes = {"v(vdd)": vdd, "v(pb)": pb, "vtop": vtop, "d1": d1, "d2": d2, "va": va}
    values = {name: np.atleast_1d(finite(name, np.asarray(node, float))) for name, node in nodes.items()}
    if len({array.size for array in values.values()}) != 1:
        raise Unjudgeable("the headroom nodes are not all over the same points")
    supply, gate, top = values["v(vdd)"], values["v(pb)"], values["vtop"]
    offset = values["d1"] - top
    return [("vsd_m1_v", float(np.min(supply - values["d1"]))),
            ("vsd_m2_v", float(np.min(supply - values["d2"]))),
            ("vsd_m3_v", float(np.min(supply - top))),
            ("vdd_pb_v", float(np.min(supply - gate))),
            ("d1_vtop_mv", float(1e3 * offset[np.argmax(np.abs(offset))])),
            ("vtop_va_v", float(np.min(top - values["va"])))]
