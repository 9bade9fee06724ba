"""The datasheet's curves from a signoff run's spec folder."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .raw import RawError, read_one  # noqa: E402

CORNERS = ("slow", "tt", "fast")
STYLE = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}
TEMPCO_RUNS = r"(?P<corner>\w+?)_rsel_(?P<rsel>[\d.]+)_vdd_1\.08"
LINE_RUNS = r"(?P<corner>\w+?)_rsel_(?P<rsel>[\d.]+)_temp_27(\.0)?"


def runs_of(folder, bench, pattern):
    """{(corner, rsel): path of the raw file} for the run folders of a bench that match pattern."""
    found = {}
    for run in sorted((folder / bench).glob("*")):
        match = re.fullmatch(pattern, run.name)
        if match and (run / f"{bench}.raw").exists():
            found.setdefault((match["corner"], int(float(match["rsel"]))), run / f"{bench}.raw")
    return found


def vref_figure(runs, xlabel, title):
    """VREF of each corner against the sweep, one panel a range; RawError if a corner's run is missing."""
    missing = [(corner, rsel) for corner in CORNERS for rsel in (0, 1) if (corner, rsel) not in runs]
    if missing:
        raise RawError(f"{title}: no run for {', '.join(f'{c} rsel={r}' for c, r in missing)}")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for index, rsel in enumerate((0, 1)):
        for corner in CORNERS:
            plot = read_one(runs[corner, rsel])
            axes[index].plot(plot.scale, plot.vector("v(vref)") * 1e3, color=STYLE[corner], label=corner)
        axes[index].set_title(f"RSEL = {rsel}")
        axes[index].set_xlabel(xlabel)
        axes[index].set_ylabel("VREF (mV)")
        axes[index].grid(True, alpha=0.3)
        axes[index].legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    return figure


def save(figure, path):
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m meegap.plots RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 1
    folder, out = Path(args[0]), Path(args[1])
    try:
        if not folder.is_dir():
            raise RawError(f"the run folder {folder} does not exist")
        out.mkdir(parents=True, exist_ok=True)
        tempco = runs_of(folder, "tempco", TEMPCO_RUNS)
        save(vref_figure(tempco, "temperature (C)", f"VREF at 1.08 V, 10 pF (tempco bench, {folder})"), out / "vref_vs_temp.png")
        line = runs_of(folder, "line", LINE_RUNS)
        save(vref_figure(line, "VDD (V)", f"VREF against supply at 27 C, 10 pF (line bench, {folder})"), out / "vref_vs_vdd.png")
    except RawError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
