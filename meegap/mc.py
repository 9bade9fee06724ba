"""Spread of the mismatch samples of `make mc`: `python3 -m meegap.mc ACCURACY_OUT TEMPCO_LINE_OUT [--start OUT] [--seed N --csv PATH]`."""

import argparse
import csv
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .measure import Unjudgeable
from .runs import read

SAMPLES = 40
TEMPCO_MAX = 60.0           # ppm/C, the specification's tempco row
LINE_MAX = 1.0              # %/V, the specification's line row
BAND_PCT = 4.0              # accuracy: within 4% of typical
SETTLE_MAX_US = 50.0        # start-up: the specification's settling row
CSV_HEADER = ["seed", "figure", "corner", "rsel", "vdd", "sample", "value"]


def worst(values, key=abs):
    """The value of values with the largest key; on a tie, the first."""
    values = list(values)
    return values[max(range(len(values)), key=lambda index: (key(values[index]), -index))]


def spread(values):
    """(mean, sigma, least, greatest) of at least two values; sigma with n - 1."""
    values = np.asarray(values, float)
    if values.size < 2:
        raise Unjudgeable(f"{values.size} samples can't give a spread")
    return float(values.mean()), float(values.std(ddof=1)), float(values.min()), float(values.max())


def conditions(run):
    settings = {key: value for key, value in run.settings.items() if key != "sample"}
    words = [run.corner] + [f"{key} {value:g}" for key, value in sorted(settings.items())]
    return ", ".join(words)


def groups(runs, figure, expected):
    """{conditions: [value of each sample]}; every run must carry the figure and each group `expected` samples."""
    found = {}
    for run in runs:
        if "sample" not in run.settings:
            raise Unjudgeable(f"{run.folder.name} is not a mismatch sample (no _sample_N in its name)")
        if run.missing([figure]):
            raise Unjudgeable(f"{run.folder.name} gave no {figure}: {run.why()}")
        found.setdefault(conditions(run), []).append(run.figures[figure])
    for name, values in found.items():
        if len(values) != expected:
            raise Unjudgeable(f"{name}: {len(values)} samples of {figure}, not {expected}")
    return found


def rows(accuracy, tempco, line):
    """Markdown lines of the table."""
    lines = ["| Figure | Conditions | Samples | Mean | Sigma | Least | Greatest | Worst | Limit | Outside |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for title, found, limit, outside in (("Accuracy error (%)", accuracy, f"within {BAND_PCT:g}%", lambda value: abs(value) > BAND_PCT),
                                         ("Tempco (ppm/C)", tempco, f"at most {TEMPCO_MAX:g}", lambda value: value > TEMPCO_MAX),
                                         ("Line regulation (%/V)", line, f"at most {LINE_MAX:g}", lambda value: value > LINE_MAX)):
        for name, values in sorted(found.items()):
            mean, sigma, least, greatest = spread(values)
            bad = sum(1 for value in values if outside(value))
            lines.append(f"| {title} | {name} | {len(values)} | {mean:.4g} | {sigma:.3g} | {least:.4g} | {greatest:.4g} "
                         f"| {worst(values):.4g} | {limit} | {bad} |")
    return lines


def start_rows(runs, expected):
    """Markdown lines of the power-ups: samples that regulate, and the longest settling, by conditions."""
    found = {}
    for run in runs:
        if "sample" not in run.settings:
            raise Unjudgeable(f"{run.folder.name} is not a mismatch sample (no _sample_N in its name)")
        if run.missing(["regulates", "settle_us"]):
            raise Unjudgeable(f"{run.folder.name} gave no regulates or settle_us: {run.why()}")
        found.setdefault(conditions(run), []).append(run)
    lines = ["| Power-up | Samples | Regulate | Longest settling (us) | Limit (us) | Samples that do not regulate |",
             "|---|---|---|---|---|---|"]
    for name, group in sorted(found.items()):
        if len(group) != expected:
            raise Unjudgeable(f"{name}: {len(group)} samples of regulates, not {expected}")
        stuck = sorted(int(run.settings["sample"]) for run in group if run.figures["regulates"] != 1)
        longest = max(run.figures["settle_us"] for run in group)
        lines.append(f"| {name} | {len(group)} | {len(group) - len(stuck)} | {longest:.4g} | {SETTLE_MAX_US:g} "
                     f"| {', '.join(map(str, stuck)) or 'none'} |")
    return lines


def sample_rows(seed, figure, runs):
    """CSV rows of one figure, one a run; every run must name its range, supply and sample."""
    found = []
    for run in runs:
        absent = [key for key in ("rsel", "vdd", "sample") if key not in run.settings]
        if absent:
            raise Unjudgeable(f"{run.folder.name} gives no {', '.join(absent)} in its name, which the CSV needs")
        if run.missing([figure]):
            raise Unjudgeable(f"{run.folder.name} gave no {figure}: {run.why()}")
        found.append([seed, figure, run.corner, f"{run.settings['rsel']:g}", f"{run.settings['vdd']:g}",
                      f"{run.settings['sample']:g}", f"{run.figures[figure]:.8g}"])
    return found


def write_csv(path, seed, folders, figures):
    """The samples' figures, as (figure, runs) pairs, to path, under a line that names the run."""
    rows = [row for figure, runs in figures for row in sample_rows(seed, figure, runs)]
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by make mc SEED={seed} (python3 -m meegap.mc) on {date} from {', '.join(folders)}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CSV_HEADER)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.mc", description=__doc__.split(":")[0])
    parser.add_argument("accuracy", help="out folder of `signoff sim signoff/meegap.toml accuracy --samples N`")
    parser.add_argument("tempco_line", help="out folder of `signoff sim char/corners.toml mc_tempco mc_line --samples N`")
    parser.add_argument("--start", action="append", default=[],
                        help="out folder of more accuracy runs (another corner), for the power-up table only")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples in each group (default {SAMPLES})")
    parser.add_argument("--seed", type=int, help="the seed of the runs, written into the CSV")
    parser.add_argument("--csv", help="write every sample's figures to this file (needs --seed)")
    args = parser.parse_args(argv)
    if args.csv and args.seed is None:
        parser.error("--csv needs --seed")
    try:
        runs = read(args.accuracy, "accuracy")
        accuracy = groups(runs, "err_pct", args.samples)
        tempco_runs, line_runs = read(args.tempco_line, "mc_tempco"), read(args.tempco_line, "mc_line")
        tempco = groups(tempco_runs, "tc_ppm", args.samples)
        line = groups(line_runs, "line_pct_per_v", args.samples)
        starts = runs + [run for out in args.start for run in read(out, "accuracy")]
        lines = rows(accuracy, tempco, line) + [""] + start_rows(starts, args.samples)
        if args.csv:
            write_csv(args.csv, args.seed, [args.accuracy, args.tempco_line, *args.start],
                      [("err_pct", runs), ("tc_ppm", tempco_runs), ("line_pct_per_v", line_runs),
                       ("settle_us", starts), ("regulates", starts)])
    except (Unjudgeable, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
