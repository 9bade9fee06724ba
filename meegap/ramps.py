"""Table of the startup bench's runs over several supply ramps: `python3 -m meegap.ramps OUT...`."""

import argparse
import sys

from .measure import Unjudgeable
from .runs import read

FIGURES = ("settle_us", "degenerate", "vref_peak_v", "over_us")
CORNERS = ("tt", "slow", "fast", "slow_mos", "fast_mos")
DEFAULT_RAMP_US = 10


def ramp_name(settings):
    ramp = settings.get("ramp_us", DEFAULT_RAMP_US)
    text = f"{ramp / 1000:g} ms" if ramp >= 1000 else f"{ramp:g} us"
    if settings.get("pause_v", 0) > 0:
        text += f", {settings.get('pause_us', 0):g} us at {settings['pause_v']:g} V"
    return text


def order(run):
    corner = CORNERS.index(run.corner) if run.corner in CORNERS else len(CORNERS)
    settings = run.settings
    return (settings.get("ramp_us", DEFAULT_RAMP_US), settings.get("pause_us", 0), corner, run.corner,
            settings.get("rsel", 0), settings.get("temp", 0), settings.get("vdd", 0))


def table(runs):
    """Markdown lines, one a run, and the number of runs that gave no figures."""
    lines = ["| Ramp | Corner | RSEL | Temp (C) | VDD (V) | Settle (us) | Degenerate | Peak VREF (V) | Above 1.1 x nominal (us) |",
             "|---|---|---|---|---|---|---|---|---|"]
    failed = 0
    for run in sorted(runs, key=order):
        settings = run.settings
        head = (f"| {ramp_name(settings)} | {run.corner} | {settings.get('rsel', 0):g} | {settings.get('temp', float('nan')):g} "
                f"| {settings.get('vdd', float('nan')):g} |")
        if missing := run.missing(FIGURES):
            failed += 1
            lines.append(f"{head} failed: no {', '.join(missing)} ({run.why()}) | | | |")
            continue
        figures = run.figures
        lines.append(f"{head} {figures['settle_us']:.4g} | {figures['degenerate']:g} | {figures['vref_peak_v']:.4g} | {figures['over_us']:.3g} |")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.ramps", description=__doc__.split(":")[0])
    parser.add_argument("out", nargs="+", help="out folders of `signoff sim CONFIG startup`")
    args = parser.parse_args(argv)
    try:
        runs = [run for out in args.out for run in read(out, "startup")]
    except Unjudgeable as error:
        print(f"ramps: {error}", file=sys.stderr)
        return 1
    lines, failed = table(runs)
    print("\n".join(lines))
    degenerate = sum(1 for run in runs if run.figures.get("degenerate", 0) != 0)
    print(f"\n{len(runs)} runs: {len(runs) - failed} measured, {failed} failed, {degenerate} degenerate")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
