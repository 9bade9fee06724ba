"""Figures of one bench run, from the raw files that its deck wrote."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure as m
from .raw import RawError, canonical, read_one

STARTUP_STOP_S = 100e-6     # the startup bench's transient, unless startup_op.raw states stop_s


def _plot(folder, name, scale=None, complex_=False):
    plot = read_one(folder / name)
    scales = (scale,) if isinstance(scale, str) else scale
    if scale is not None and canonical(plot.scale_name) not in {canonical(name) for name in scales}:
        raise m.Unjudgeable(f"{plot.path}: the sweep is over {plot.scale_name}, not {' or '.join(scales)}")
    if plot.complex != complex_:
        raise m.Unjudgeable(f"{plot.path}: plot '{plot.plotname}' is {'complex' if plot.complex else 'real'}, "
                            f"not {'complex (.ac)' if complex_ else 'real'}")
    if plot.points == 0:
        raise m.Unjudgeable(f"{plot.path}: plot '{plot.plotname}' has no points")
    return plot


def operating_point(folder, name, *vectors, optional=()):
    """The values of an operating point's node voltages; those in optional only where the file has them."""
    plot = _plot(folder, name)
    if plot.points != 1:
        raise m.Unjudgeable(f"{plot.path}: an operating point has 1 point, this plot '{plot.plotname}' has {plot.points}")
    names = [*vectors, *(vector for vector in optional if plot.has(f"v({vector})"))]
    return {vector: float(m.finite(f"v({vector}) in {name}", plot.vector(f"v({vector})"))[0]) for vector in names}


HEADROOM = ("vtop", "d1", "d2", "va")        # the mirror's nodes, where a deck writes them


def _headroom(values):
    """Headroom figures where the deck wrote the mirror's nodes; none from older decks and cases."""
    found = [node for node in HEADROOM if node in values]
    if not found:
        return []
    if len(found) != len(HEADROOM):
        raise m.Unjudgeable(f"the deck wrote {', '.join(found)} but not every one of {', '.join(HEADROOM)}")
    return m.headroom(values["vdd"], values["pb"], *(values[node] for node in HEADROOM))


def _sweep_nodes(plot):
    return {node: plot.vector(f"v({node})") for node in ("vdd", "pb", *HEADROOM) if plot.has(f"v({node})")}


def tempco(folder, nominal):
    plot = _plot(folder, "tempco.raw", ("temp-sweep", "temp"))
    temp, vref = plot.scale, plot.vector("v(vref)")
    m.check_plausible(vref, plot.vector("v(pb)"), plot.vector("v(vdd)"), nominal, ("T", temp), " C")
    tc, vmin, vmax = m.box_tempco(temp, vref, nominal)
    return [("tc_ppm", tc), ("vref_min_v", vmin), ("vref_max_v", vmax), *_headroom(_sweep_nodes(plot))]


def line(folder, nominal):
    plot = _plot(folder, "line.raw", ("v-sweep", "supply"))
    vdd, vref = plot.vector("v(vdd)"), plot.vector("v(vref)")
    m.check_plausible(vref, plot.vector("v(pb)"), vdd, nominal, ("VDD", vdd), " V")
    return [("line_pct_per_v", m.line_regulation(vdd, vref, nominal)), *_headroom(_sweep_nodes(plot))]


def psrr(folder, nominal):
    op = operating_point(folder, "psrr_op.raw", "vref", "pb", "vdd", optional=HEADROOM)
    m.check_plausible(op["vref"], op["pb"], op["vdd"], nominal)
    plot = _plot(folder, "psrr.raw", "frequency", complex_=True)
    at_1k, at_dc = m.psrr_db(plot.scale, plot.vector("v(vref)"), plot.vector("v(vdd)"))
    return [("psrr_1k_db", at_1k), ("psrr_dc_db", at_dc), *_headroom(op)]


def loop(folder, nominal):
    op = operating_point(folder, "loop_op.raw", "vref", "pb", "vdd")
    m.check_plausible(op["vref"], op["pb"], op["vdd"], nominal)
    voltage = _plot(folder, "tian_v.raw", "frequency", complex_=True)
    current = _plot(folder, "tian_i.raw", "frequency", complex_=True)
    if voltage.points != current.points or not np.allclose(voltage.scale, current.scale, rtol=1e-9, atol=0):
        raise m.Unjudgeable("tian_v.raw and tian_i.raw are not over the same frequencies")
    # The probe's current is i(vtian), from PB through the source to PBA; Tian's is the other way.
    loop_gain = m.tian_return_ratio(voltage.vector("v(pb)"), -voltage.vector("i(vtian)"),
                                    current.vector("v(pb)"), -current.vector("i(vtian)"))
    found = m.loop_margins(voltage.scale, loop_gain)
    return [("pm_deg", found["pm_deg"]), ("gain_db", found["gain_db"]), ("ugf_hz", found["ugf_hz"])]


def startup(folder, nominal):
    op = operating_point(folder, "startup_op.raw", "vref", "pb", "va", "vb", "s", optional=("vdd", "stop_s"))
    stop = op.get("stop_s", STARTUP_STOP_S)
    run = _plot(folder, "startup.raw", "time")
    time = run.scale
    if time[-1] < stop * (1 - 1e-9):
        raise m.Unjudgeable(f"{run.path}: the transient ends at {time[-1] * 1e6:.4g} us, before the bench's "
                            f"{stop * 1e6:g} us: it stopped early")
    vref, vdd = run.vector("v(vref)"), run.vector("v(vdd)")
    final_vdd = float(vdd[-1])
    op_vdd = op.get("vdd", final_vdd)

    # The .op is itself a power-on state. If it does not regulate, the part powers up into a
    # degenerate state whatever the transient shows, so that is a verdict, not a refusal.
    try:
        m.check_plausible(op["vref"], op["pb"], op_vdd, nominal)
        dead_op = []
    except m.Unjudgeable as error:
        dead_op = [f"the power-on .op does not regulate: {error}"]
    vectors = {name: run.vector(f"v({name})") for name in ("pb", "va", "vb", "s", "vtop")}
    for name, values in vectors.items():
        m.finite(f"v({name})", values)

    settle, settled = m.settle_time(time, vref, vdd, nominal)
    peak, over = m.overshoot(time, vref, vdd, nominal)
    end = {"vref": float(vref[-1]), **{name: float(values[-1]) for name, values in vectors.items()}}
    tail = vref[time >= time[-1] - m.TAIL_S]
    _, reasons = m.degenerate(end, op, final_vdd, tail)
    reasons = dead_op + reasons
    flag = int(bool(reasons))
    if not settled:
        print(f"post startup: VREF never settled within 1% (final {vref[-1]:.6g} V); settle_us is the time left after the ramp",
              file=sys.stderr)
    for reason in reasons:
        print(f"post startup: degenerate: {reason}", file=sys.stderr)
    return [("settle_us", settle * 1e6), ("degenerate", flag), ("vref_peak_v", peak), ("over_us", over * 1e6)]


def idd(folder, nominal):
    run = _plot(folder, "idd.raw", "time")
    time, vref, vdd = run.scale, run.vector("v(vref)"), run.vector("v(vdd)")
    current = run.vector("i(vdd)")              # or vdd#branch: raw.canonical matches both
    consumed, (start, stop) = m.supply_current(time, current, vdd)
    window = time >= start
    m.check_plausible(vref[window], run.vector("v(pb)")[window], vdd[window], nominal, ("t", time[window] * 1e6), " us")
    return [("idd_ua", consumed * 1e6), ("vref_v", m.window_mean(time, vref, start, stop))]


BENCHES = {"tempco": tempco, "line": line, "psrr": psrr, "loop": loop, "startup": startup, "idd": idd}


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def report(who, figures):
    """Print each figure as `name = number` and return 0; or, if one is not a finite number, say so and return 1."""
    for figure, value in figures:
        if not np.isfinite(value):
            print(f"{who}: {figure} came out as {value}", file=sys.stderr)
            return 1
    for figure, value in figures:
        print(f"{figure} = {_format(value)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.post", description=__doc__.split("\n")[0])
    parser.add_argument("bench", help=", ".join(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rsel", default=os.environ.get("SIGNOFF_RSEL"), help="0 or 1 (default: $SIGNOFF_RSEL)")
    args = parser.parse_args(argv)
    name = args.bench.lower()
    try:
        if name not in BENCHES:
            raise m.Unjudgeable(f"no bench {args.bench!r}: one of {', '.join(BENCHES)}")
        if not args.dir:
            raise m.Unjudgeable("SIGNOFF_DIR is not set (or give --dir): no run folder to read")
        if args.rsel is None:
            raise m.Unjudgeable("SIGNOFF_RSEL is not set (or give --rsel): the range, 0.600 or 0.800 V, is unknown")
        folder = Path(args.dir)
        if not folder.is_dir():
            raise m.Unjudgeable(f"the run folder {folder} does not exist")
        figures = BENCHES[name](folder, m.nominal_vref(args.rsel))
    except (m.Unjudgeable, RawError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    return report(f"post {args.bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
