"""doc/datasheet.md and its curves, from the last signoff runs and the model cards."""

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import mc, plots
from . import measure as m
from .accuracy import BAND
from .plots import plt
from .raw import RawError, read_one
from .runs import parse_folder
from .runs import read as read_runs

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
RANGES = (0, 1)
LIMITS = "signoff/meegap.limits.toml"
CONFIG = "signoff/meegap.toml"
CORE_CONFIG = "signoff/mg_core.toml"
PENDING = "signoff/pending"
LAYOUT_PNG = "doc/mg_core_layout.png"
LISTED_MISS = "meegap:faults:cc_tenth"
MODEL_CURVE = "model_curve.csv"
MODEL_PARAMS = "model_params.json"
MODEL_HEADER = ["temp_c", "vref_transistors_v", "vref_model_v"]
BLOCK_BENCHES = {"amp": "amplifier", "bias": "bias generator"}
FIGURE_LINE = re.compile(r"^\*\s*figure\s+(?P<name>\w+)\s*=\s*(?P<value>\S+)\s+(?P<unit>[^:]+?)\s*:\s*(?P<about>.+?)\s*$")
# A card made with uncommitted changes in the tree names its commit as git describe does (HASH-dirty).
RUN_LINE = re.compile(r"^\*\s*run:\s*(?P<command>.+),\s*(?P<date>[^,]+),\s*commit\s+(?P<commit>[0-9a-fA-F]+(?:-dirty)?)\s*$")
SIZE, DPI = (8, 3.2), 90
SUPPLY_WORDS = re.compile(r",\s*[0-9.]+ V(?=,)")      # a card's own supply, in its figures' words


class DatasheetError(ValueError):
    """An input that the datasheet needs is missing or can't be read. The message says which."""


# Rows

@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple
    run: str
    locked: bool = False
    stretch: bool = False
    at: dict = field(default_factory=dict)
    samples: int = 0
    cells: list = field(default_factory=list)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} .. {self.high:g}"
        return f"≥ {self.low:g}" if self.low is not None else f"≤ {self.high:g}"


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path} can't be read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None


def corner_names(config, where):
    corners = config.get("corner", [])
    for corner in corners:
        if not {"name", "process", "vdd", "temp"} <= set(corner):
            raise DatasheetError(f"{where}: corner {corner.get('name')} lacks its name, process, vdd or temp")
    if not corners:
        raise DatasheetError(f"{where} names no [[corner]]")
    return tuple(corner["name"] for corner in corners)


def rows_of(config, corners, run, locked=False):
    """The [[spec]] rows of one parsed configuration, in order."""
    found = []
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"a [[spec]] row has no name or no figure: {spec}")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"row {spec['name']} has neither min nor max")
        found.append(Row(name=spec["name"], about=spec.get("about", spec["name"]), figure=spec["figure"],
                         unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"),
                         corners=tuple(spec.get("corners", corners)), run=run, locked=locked,
                         stretch=bool(spec.get("stretch", False)), at=dict(spec.get("at", {})),
                         samples=int(spec.get("samples", 0))))
    return found


def read_values(path):
    """{row: [(corner, where, value)]} from a run's spec/values.csv."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header is not row,where,value,unit,...")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {number}: row {line['row']} at {line['where']} has no number "
                                     f"({line['value']!r})") from None
            if not np.isfinite(value):
                raise DatasheetError(f"{path} line {number}: row {line['row']} is {value}")
            corner = line["where"].split()[0].rstrip(",") if line["where"].strip() else ""
            found.setdefault(line["row"], []).append((corner, line["where"], value, line["unit"]))
    return found


def read_statuses(path):
    """{row's about: signoff's status} from a run's spec/table.md."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds no table")
    head = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in head or "Status" not in head:
        raise DatasheetError(f"{path}: the table has no Row and Status columns")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(head):
            raise DatasheetError(f"{path}: line {line!r} has {len(cells)} cells, not {len(head)}")
        found[cells[head.index("Row")]] = cells[head.index("Status")]
    return found


def number(value):
    return f"{value:.4g}"


def worst(row, values):
    """The row's worst value over a corner's points as text: the extreme its limit bounds, or the span for a window."""
    if row.low is not None and row.high is not None:
        low, high = min(values), max(values)
        return number(low) if low == high else f"{number(low)} .. {number(high)}"
    return number(min(values) if row.low is not None else max(values))


def table_row(row, values, status, source):
    """The cells of one results line; DatasheetError where a corner that the row judges has no value.

    A row that signoff itself reports as not measured is written so, corner by corner, with no value.
    """
    mine = values.get(row.name)
    about = row.about if not row.stretch or "stretch" in row.about else f"{row.about} (stretch)"
    if status.startswith("not measured"):
        cells = ["—" if corner not in row.corners else "not measured" for corner in CORNERS]
        return [about, row.limit, row.unit, *cells, source, row.run, status]
    if not mine:
        raise DatasheetError(f"row {row.name} ({row.figure}): run {row.run} holds no value for it")
    for corner, where, _, unit in mine:
        if unit != row.unit:
            raise DatasheetError(f"row {row.name} at {where}: the run's unit is {unit!r}, the row's {row.unit!r}")
    cells = []
    for corner in CORNERS:
        at_corner = [value for name, _, value, _ in mine if name == corner]
        if corner not in row.corners:
            cells.append("—")
        elif not at_corner:
            raise DatasheetError(f"row {row.name}: run {row.run} holds no value at {corner}")
        else:
            cells.append(worst(row, at_corner))
    return [about, row.limit, row.unit, *cells, source, row.run, status]


def verdict_of(row, statuses):
    status = statuses.get(row.about)
    if status is None:
        raise DatasheetError(f"row {row.name}: run {row.run}'s spec/table.md has no line {row.about!r}")
    return status.replace(" on the schematic", "")


# Sources

def cells_kind(path):
    """'extracted' or 'schematic' for a run's cells.spice that holds mg_core, None if it holds no mg_core."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist, so what the run simulated is unknown")
    text = path.read_text(errors="replace")
    if not re.search(r"^\.subckt\s+mg_core\b", text, re.I | re.M):
        return None
    return "extracted" if re.search(r"^\*\s*mg_core, extracted", text, re.M) else "schematic"


def source_of(bench, folder):
    """What a bench's runs simulated, from each run folder's cells.spice."""
    runs = sorted(path for path in (folder / bench).glob("*") if path.is_dir())
    if not runs:
        raise DatasheetError(f"{folder / bench} holds no run folders")
    kinds = {cells_kind(run / "cells.spice") for run in runs}
    if len(kinds) != 1:
        raise DatasheetError(f"{folder / bench}: some runs hold the extracted mg_core and some do not")
    kind = kinds.pop()
    if bench == "model":
        if kind is None:
            raise DatasheetError(f"{folder / bench}: the model runs hold no mg_core to compare with")
        return f"model against {'extracted core' if kind == 'extracted' else 'schematic'}"
    if kind is None:
        return f"schematic ({BLOCK_BENCHES.get(bench, bench + ' bench')} alone)"
    return "extracted core" if kind == "extracted" else "schematic"


# Runs

@dataclass
class Run:
    letter: str
    folder: Path
    name: str
    command: str
    date: str
    verdict: str
    commit: str
    differ: list
    report: dict


def git_show(root, path):
    """The bytes of path at HEAD, or None where HEAD holds no such file."""
    done = subprocess.run(["git", "-C", str(root), "show", f"HEAD:{path}"], capture_output=True)
    return done.stdout if done.returncode == 0 else None


def head_commit(root):
    done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"{root} is not a git checkout with a commit: {done.stderr.strip()}")
    return done.stdout.strip()


def layout_words(root):
    """The commit that holds doc/mg_core_layout.png, or that the working tree's copy is not committed."""
    done = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h of %cs", "--", LAYOUT_PNG],
                          capture_output=True, text=True)
    changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--", LAYOUT_PNG],
                             capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip() or changed.stdout.strip():
        return "the working tree's copy, not committed"
    return f"as committed in {done.stdout.strip()}"


def input_differences(inputs, root, show=git_show):
    """The inputs (path: sha256) whose file at HEAD, or on disk for build/, differs or is absent."""
    differ = []
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            file = Path(root) / path
            data = file.read_bytes() if file.is_file() else None
        else:
            data = show(root, path)
        if data is None:
            differ.append(f"{path} (absent)")
        elif hashlib.sha256(data).hexdigest() != digest:
            differ.append(path)
    return differ


def read_json(path, absent=""):
    """The JSON in path; DatasheetError if it is missing (absent says what that means) or not JSON."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist{absent}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def read_run(letter, folder, name, root, commit, show=git_show):
    path = folder / "report.json"
    report = read_json(path, f": no run of signoff/{name}.toml to read")
    if report.get("name") != name:
        raise DatasheetError(f"{path} is a run of {report.get('name')!r}, not of {name}")
    if not report.get("inputs"):
        raise DatasheetError(f"{path} lists no inputs, so the run's commit can't be named")
    if not report.get("verdict"):
        raise DatasheetError(f"{path} holds no verdict")
    command = f"signoff run signoff/{name}.toml"
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return Run(letter, folder, name, command, date, f"SIGNOFF {report['verdict']}", commit,
               input_differences(report["inputs"], root, show), report)


# Run folders' figures

def bench_runs(folder, bench):
    try:
        return read_runs(folder, bench)
    except m.Unjudgeable as error:
        raise DatasheetError(str(error)) from None


def figure_of(run, name):
    if name not in run.figures:
        raise DatasheetError(f"{run.folder}: no {name} in its logs ({run.why()})")
    return run.figures[name]


def where(run):
    settings = {key: value for key, value in run.settings.items() if key not in ("rsel", "sample")}
    units = {"temp": " C", "vdd": " V"}
    return ", ".join(f"{value:g}{units.get(key, '')}" for key, value in sorted(settings.items()))


def pick(runs, bench, figure, choose):
    """{(corner, rsel): the run whose figure choose() picks}, for every corner and range."""
    found = {}
    for corner in CORNERS:
        for rsel in RANGES:
            mine = [run for run in runs if run.corner == corner and run.settings.get("rsel") == rsel]
            if not mine:
                raise DatasheetError(f"no {bench} run at {corner}, rsel={rsel}")
            found[corner, rsel] = choose(mine, key=lambda run: figure_of(run, figure))
    return found


def overshoot_rows(runs):
    """Worst start-up overshoot per corner and range: (corner, rsel, peak run, time-above run)."""
    peaks = pick(runs, "startup", "vref_peak_v", max)
    above = pick(runs, "startup", "over_us", max)
    return [(corner, rsel, peaks[corner, rsel], above[corner, rsel]) for corner in CORNERS for rsel in RANGES]


def accuracy_samples(runs, row):
    """{rsel: [(err_pct, in_band, regulates, settle_us) of each sample]} of the accuracy row's own runs (its `at`
    settings, nothing else)."""
    keys = set(row.at) | {"sample"}
    found = {}
    for run in runs:
        if set(run.settings) != keys or run.corner not in row.corners:
            continue
        found.setdefault(int(run.settings["rsel"]), []).append(tuple(figure_of(run, name) for name in
                                                                     ("err_pct", "in_band", "regulates", "settle_us")))
    for rsel in RANGES:
        count = len(found.get(rsel, []))
        if count != row.samples:
            raise DatasheetError(f"row {row.name}: {count} samples at rsel={rsel}, not {row.samples}")
    return found


# Model

@dataclass
class Card:
    corner: str
    path: Path
    figures: dict
    command: str
    date: str
    commit: str


def parse_card(text, path="card"):
    """The figure lines and the run line of a model card."""
    figures, runs, model = {}, [], False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if re.match(r"^\*\s*figure\b", stripped):
            match = FIGURE_LINE.match(stripped)
            if not match:
                raise DatasheetError(f"{path} line {number}: {stripped!r} is not '* figure NAME = VALUE UNIT: ABOUT'")
            try:
                float(match["value"])
            except ValueError:
                raise DatasheetError(f"{path} line {number}: figure {match['name']} has no number ({match['value']!r})") from None
            if match["name"] in figures:
                raise DatasheetError(f"{path} line {number}: figure {match['name']} is given twice")
            figures[match["name"]] = (match["value"], match["unit"], match["about"])
        elif re.match(r"^\*\s*run:", stripped):
            match = RUN_LINE.match(stripped)
            if not match:
                raise DatasheetError(f"{path} line {number}: {stripped!r} is not '* run: COMMAND, DATE, commit HASH'")
            runs.append(match)
        elif stripped.lower().startswith(".model"):
            model = True
    if not figures:
        raise DatasheetError(f"{path} holds no '* figure' line")
    if len(runs) != 1:
        raise DatasheetError(f"{path} holds {len(runs)} '* run:' lines, not one")
    if not model:
        raise DatasheetError(f"{path} holds no .model card")
    return figures, runs[0]["command"].strip(), runs[0]["date"].strip(), runs[0]["commit"]


def read_cards(folder):
    cards = []
    for corner in CORNERS:
        path = folder / f"meegap_{corner}.mod"
        if not path.is_file():
            raise DatasheetError(f"{path} does not exist (make model CORNER={corner})")
        cards.append(Card(corner, path, *parse_card(path.read_text(errors="replace"), path)))
    names = list(cards[0].figures)
    for card in cards[1:]:
        if set(card.figures) != set(names):
            raise DatasheetError(f"{card.path} gives figures {sorted(card.figures)}, {cards[0].path} {sorted(names)}")
        for name in names:
            if card.figures[name][1] != cards[0].figures[name][1]:
                raise DatasheetError(f"figure {name}: unit {card.figures[name][1]!r} in {card.path}, "
                                     f"{cards[0].figures[name][1]!r} in {cards[0].path}")
    return cards


def read_model_curve(path):
    """(temp_c, vref_transistors_v, vref_model_v) arrays of a model run's model_curve.csv."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [cell.strip() for cell in lines[0]] != MODEL_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(MODEL_HEADER)}")
    try:
        data = np.array([[float(cell) for cell in line] for line in lines[1:] if line], float)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3:
        raise DatasheetError(f"{path}: expected at least two rows of three numbers")
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value is not a number")
    if data[:, 0].min() > m.TEMP_BOX_C[0] or data[:, 0].max() < m.TEMP_BOX_C[1]:
        raise DatasheetError(f"{path}: the curve runs {data[:, 0].min():g}..{data[:, 0].max():g} C, not -40..125 C")
    return data[:, 0], data[:, 1], data[:, 2]


def read_model_runs(folder):
    """{(corner, rsel): (curve, params)} of the model bench's run folders."""
    bench = folder / "model"
    if not bench.is_dir():
        raise DatasheetError(f"{bench} does not exist: no runs of the model bench")
    found = {}
    for path in sorted(item for item in bench.iterdir() if item.is_dir()):
        try:
            corner, settings = parse_folder(path.name)
        except m.Unjudgeable as error:
            raise DatasheetError(str(error)) from None
        if corner not in CORNERS or "rsel" not in settings:
            continue
        key = (corner, int(settings["rsel"]))
        if key in found:
            raise DatasheetError(f"{bench}: more than one run at {corner}, rsel={key[1]}")
        params_path = path / MODEL_PARAMS
        params = read_json(params_path)
        if not isinstance(params, dict) or not params or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in params.values()):
            raise DatasheetError(f"{params_path} is not a flat object of names and numbers")
        found[key] = (read_model_curve(path / MODEL_CURVE), params)
    missing = [f"{corner} rsel={rsel}" for corner in CORNERS for rsel in RANGES if (corner, rsel) not in found]
    if missing:
        raise DatasheetError(f"{bench}: no run at {', '.join(missing)}")
    return found


def model_figure(model_runs, title):
    figure, axes = plt.subplots(1, 3, figsize=SIZE, dpi=DPI)
    for corner in plots.CORNERS:
        for rsel in RANGES:
            (temp, transistors, model), _ = model_runs[corner, rsel]
            color = plots.STYLE[corner]
            axes[rsel].plot(temp, transistors, color=color, label=f"{corner} transistors")
            axes[rsel].plot(temp, model, color=color, linestyle="--", label=f"{corner} model")
            axes[2].plot(temp, (model - transistors) * 1e3, color=color, linestyle="-" if rsel == 0 else ":",
                         label=f"{corner} RSEL {rsel}")
    for rsel in RANGES:
        axes[rsel].set_title(f"RSEL = {rsel}", fontsize=9)
    axes[2].set_title("model - transistors", fontsize=9)
    figure.suptitle(title, fontsize=9)
    return finish(figure, axes, "temperature (C)", ("VREF (V)", "VREF (V)", "mV"), legend=5)


# Curves from raw files

def raw_runs(folder, bench, pattern):
    """plots.runs_of, where a run folder without its raw file fails."""
    for run in sorted((folder / bench).glob("*")):
        if re.fullmatch(pattern, run.name) and not (run / f"{bench}.raw").is_file():
            raise DatasheetError(f"{run / bench}.raw does not exist")
    return plots.runs_of(folder, bench, pattern)


def psrr_curve(folder):
    plot = read_one(folder / "psrr.raw")
    gain = np.abs(m.finite("v(vref)", plot.vector("v(vref)")) / m.finite("v(vdd)", plot.vector("v(vdd)")))
    if np.any(gain == 0):
        raise DatasheetError(f"{folder / 'psrr.raw'}: v(vref) is 0, no PSRR")
    return plot.scale, -20 * np.log10(gain)


def loop_curve(folder):
    """Frequency and Tian's return ratio T, as meegap.post computes it for the loop bench."""
    voltage, current = read_one(folder / "tian_v.raw"), read_one(folder / "tian_i.raw")
    if voltage.points != current.points or not np.allclose(voltage.scale, current.scale, rtol=1e-9, atol=0):
        raise DatasheetError(f"{folder}: tian_v.raw and tian_i.raw are not over the same frequencies")
    loop = m.tian_return_ratio(voltage.vector("v(pb)"), -voltage.vector("i(vtian)"),
                               current.vector("v(pb)"), -current.vector("i(vtian)"))
    return voltage.scale, loop


def panels(title):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    figure.suptitle(title, fontsize=9)
    return figure, axes


def finish(figure, axes, xlabel, ylabels, log=False, legend=6):
    for axis, ylabel in zip(axes, ylabels):
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        if log:
            axis.set_xscale("log")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=legend)
    figure.tight_layout()
    return figure


def psrr_figure(chosen, title):
    figure, axes = panels(title)
    for rsel in RANGES:
        for corner in plots.CORNERS:
            run = chosen[corner, rsel]
            freq, rejection = psrr_curve(run.folder)
            axes[rsel].plot(freq, rejection, color=plots.STYLE[corner], label=f"{corner}, {where(run)}")
        axes[rsel].axvline(1e3, color="grey", linewidth=0.6)
        axes[rsel].set_title(f"RSEL = {rsel}", fontsize=9)
    return finish(figure, axes, "frequency (Hz)", ["PSRR (dB)"] * 2, log=True)


def loop_figure(chosen, title):
    figure, axes = panels(title)
    for corner in plots.CORNERS:
        for rsel in RANGES:
            run = chosen[corner, rsel]
            freq, loop = loop_curve(run.folder)
            style = {"color": plots.STYLE[corner], "linestyle": "-" if rsel == 0 else "--"}
            label = f"{corner} RSEL {rsel}, {where(run)}"
            axes[0].plot(freq, 20 * np.log10(np.abs(loop)), label=label, **style)
            axes[1].plot(freq, np.degrees(np.unwrap(np.angle(loop))), label=label, **style)
    axes[0].axhline(0, color="grey", linewidth=0.6)
    axes[1].axhline(-180, color="grey", linewidth=0.6)
    axes[0].set_title("|T|", fontsize=9)
    axes[1].set_title("phase of T", fontsize=9)
    return finish(figure, axes, "frequency (Hz)", ["loop gain (dB)", "phase (deg)"], log=True)


def startup_figure(run, title):
    plot = read_one(run.folder / "startup.raw")
    time, vref, vdd = plot.scale, plot.vector("v(vref)"), plot.vector("v(vdd)")
    settled = m.ramp_end(time, vdd) + figure_of(run, "settle_us") * 1e-6
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.plot(time * 1e6, vdd, color="grey", label="VDD")
    axis.plot(time * 1e6, vref, color="tab:blue", label="VREF")
    axis.axvline(settled * 1e6, color="tab:red", linewidth=0.8, label=f"settled, {figure_of(run, 'settle_us'):.4g} us after the ramp")
    figure.suptitle(title, fontsize=9)
    return finish(figure, [axis], "time (us)", ("V",), legend=7)


def histogram_figure(samples, title, band):
    figure, axes = panels(title)
    for rsel in RANGES:
        errors = [sample[0] for sample in samples[rsel]]
        axes[rsel].hist(errors, bins=16, color="tab:blue", alpha=0.8, label=f"{len(errors)} samples")
        for edge in (-band, band):
            axes[rsel].axvline(edge, color="tab:red", linewidth=0.8)
        axes[rsel].set_xlim(-1.2 * band, 1.2 * band)
        axes[rsel].set_title(f"RSEL = {rsel}", fontsize=9)
    return finish(figure, axes, "error against typical (%)", ["samples"] * 2)


# Pending and faults

def read_pending(path):
    """[(key, reason)] of signoff/pending."""
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    found = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: row {key!r} gives no reason")
        found.append((key, reason.strip()))
    return found


def fault_summary(patch):
    """What a planted fault does: the first sentence after 'Deliberate test bug:'."""
    if not patch.is_file():
        raise DatasheetError(f"{patch} does not exist")
    head = patch.read_text(errors="replace").split("\n\n")[0].replace("\n", " ")
    match = re.match(r"Deliberate test bug:\s*(.+?\.)(\s|$)", head)
    if not match:
        raise DatasheetError(f"{patch} does not begin with 'Deliberate test bug:'")
    return match[1]


def fault_rows(faults, report, root, config):
    items = {item["name"]: item for item in report.get("checks", {}).get("faults", {}).get("items", [])}
    found = []
    for fault in faults:
        name = Path(fault["patch"]).stem
        if name not in items:
            raise DatasheetError(f"the run of {config} holds no faults result for {name}")
        item = items[name]
        if "status" not in item or "text" not in item:
            raise DatasheetError(f"the faults result of {name} in the run of {config} has no status or text")
        caught = "caught" if item["status"] == "pass" else "not caught"
        found.append((name, fault["patch"], fault_summary(Path(root) / fault["patch"]), fault["fails"], caught, item["text"]))
    return found


# The document

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in rows]
    return lines


def run_words(run):
    return f"run {run.letter}, `{run.command}` of {run.date}"


def joined(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


@dataclass
class Sheet:
    """Everything read, before anything is written."""
    runs: dict
    corners: list
    locked: list
    own: list
    drawn: list
    undrawn: list
    overshoot: list
    accuracy: dict
    accuracy_row: Row
    cards: list
    model_runs: dict
    model_row: Row
    pending: list
    faults: list
    notes: list
    figures: list = field(default_factory=list)


def load(args, root):
    meegap_run, core_run = Path(args.meegap_run), Path(args.core_run)
    need = [meegap_run / "report.json", meegap_run / "spec" / "values.csv", meegap_run / "spec" / "table.md",
            core_run / "report.json", core_run / "spec" / "values.csv", core_run / "spec" / "table.md",
            *(Path(args.models) / f"meegap_{corner}.mod" for corner in CORNERS),
            meegap_run / "spec" / "model", root / PENDING, root / LAYOUT_PNG]
    limits, config, core = (load_toml(root / name) for name in (LIMITS, CONFIG, CORE_CONFIG))
    benches = {row["figure"].split(".")[0] for part in (limits, config) for row in part.get("spec", [])}
    need += [meegap_run / "spec" / bench for bench in sorted(benches | {"startup"})]
    need += [core_run / "spec" / row["figure"].split(".")[0] for row in core.get("spec", [])]
    missing = [str(path) for path in dict.fromkeys(need) if not path.exists()]
    if missing:
        raise DatasheetError("missing: " + ", ".join(missing))

    commit = head_commit(root)
    runs = {"A": read_run("A", meegap_run, "meegap", root, commit), "B": read_run("B", core_run, "mg_core", root, commit)}
    corners = limits.get("corner", [])
    locked = rows_of(limits, corner_names(limits, LIMITS), "A", locked=True)
    own = rows_of(config, corner_names(limits, LIMITS), "A") + rows_of(core, corner_names(core, CORE_CONFIG), "B")
    values = {"A": read_values(meegap_run / "spec" / "values.csv"), "B": read_values(core_run / "spec" / "values.csv")}
    statuses = {"A": read_statuses(meegap_run / "spec" / "table.md"), "B": read_statuses(core_run / "spec" / "table.md")}
    sources = {}
    for row in locked + own:
        if (row.run, row.bench) not in sources:
            sources[row.run, row.bench] = source_of(row.bench, runs[row.run].folder / "spec")
        row.cells = table_row(row, values[row.run], verdict_of(row, statuses[row.run]), sources[row.run, row.bench])

    cells = config.get("cell", [])
    drawn = [cell["name"] for cell in cells if "layout" in cell]
    undrawn = [cell["name"] for cell in cells if "layout" not in cell]

    startup = bench_runs(meegap_run, "startup")
    accuracy_row = next((row for row in locked if row.name == "accuracy"), None)
    model_row = next((row for row in locked + own if row.bench == "model"), None)
    if accuracy_row is None or model_row is None:
        raise DatasheetError(f"{LIMITS} has no accuracy row or no model row")
    accuracy = accuracy_samples(bench_runs(meegap_run, "accuracy"), accuracy_row)
    cards = read_cards(Path(args.models))
    model_runs = read_model_runs(meegap_run / "spec")

    faults = fault_rows(config.get("fault", []), runs["A"].report, root, CONFIG)
    faults += fault_rows(core.get("fault", []), runs["B"].report, root, CORE_CONFIG)
    notes = runs["A"].report.get("checks", {}).get("spec", {}).get("notes", [])
    sheet = Sheet(runs, corners, locked, own, drawn, undrawn, overshoot_rows(startup), accuracy, accuracy_row,
                  cards, model_runs, model_row, read_pending(root / PENDING), faults, notes)

    # curves, drawn before anything is written
    spec = meegap_run / "spec"
    a = run_words(runs["A"])
    tempco = raw_runs(spec, "tempco", plots.TEMPCO_RUNS)
    line = raw_runs(spec, "line", plots.LINE_RUNS)
    psrr = pick(bench_runs(meegap_run, "psrr"), "psrr", "psrr_1k_db", min)
    loop = pick(bench_runs(meegap_run, "loop"), "loop", "pm_deg", min)
    slowest = max(startup, key=lambda run: figure_of(run, "settle_us"))
    band = 100 * BAND
    sheet.figures = [
        ("vref_temp", "VREF against temperature",
         plots.vref_figure(tempco, "temperature (C)", "VREF against temperature, 1.08 V, 10 pF"),
         f"the tempco bench at 1.08 V, {a}."),
        ("vref_vdd", "VREF against supply",
         plots.vref_figure(line, "VDD (V)", "VREF against supply, 27 C, 10 pF"), f"the line bench at 27 C, {a}."),
        ("psrr", "PSRR against frequency", psrr_figure(psrr, "PSRR, 10 pF, the lowest at 1 kHz of each corner"),
         f"the psrr bench, {a}. Each curve is the run with the lowest PSRR at 1 kHz at its corner and range."),
        ("loop", "Loop gain and phase", loop_figure(loop, "Return ratio T at PB (Tian's probe)"),
         f"the loop bench, {a}. Each curve is the run with the smallest phase margin at its corner and range."),
        ("startup", "Start-up", startup_figure(slowest, f"Start-up, {slowest.folder.name}"),
         f"the startup bench, {a}. This is the run that settles last ({slowest.corner}, "
         f"RSEL {slowest.settings['rsel']:g}, {where(slowest)})."),
        ("mismatch", "Mismatch", histogram_figure(accuracy, "Accuracy samples: VREF against typical", band),
         f"the accuracy bench, {a}, {accuracy_row.samples} samples a range at slow, -40 C, 1.08 V. "
         f"The red lines are the row's ±{band:g}% band."),
        ("model", "Model against transistors", model_figure(model_runs, "Model against transistors"),
         f"the model bench, {a}. The model is dashed, the transistors solid."),
    ]
    return sheet


def commit_words(run):
    if not run.differ:
        return run.commit
    return f"differs from {run.commit}"


def write_sheet(sheet, root, meegap_run, core_run, models, allow_dirty):
    runs = sheet.runs
    lines = ["# meegap datasheet", "",
             f"Generated by `make datasheet` (meegap/datasheet.py) from the signoff runs in {meegap_run} and {core_run} "
             f"and the model cards in {models}. It must not be edited by hand.", ""]

    lines += ["meegap is a current-mode bandgap reference for IHP SG13G2. It delivers 0.600 V or 0.800 V, selected by RSEL, "
              "into a high-impedance load of up to 10 pF, from a 1.08-1.32 V supply over -40 to 125 C. A Banba core of "
              "npn13G2 diodes at 1:8, with every resistor made of one rhigh unit, sets a current that a pfet_lv mirror "
              "copies into a tapped rhigh string. An error amplifier holds the core's two branch nodes equal, a bias "
              "generator slaved to the core feeds the amplifier, and a three-transistor start-up pulls the loop out of "
              "its zero-current state. The output is not trimmed.", ""]

    lines += ["## Pins", ""]
    lines += table(["Pin", "Direction", "Range", "Note"], [
        ["VDD", "supply", "1.08 to 1.32 V", "core supply"],
        ["VSS", "ground", "0 V", "substrate tie and the only ground"],
        ["RSEL", "input", "VSS or VDD (static CMOS level)", "0 selects 0.600 V, 1 selects 0.800 V"],
        ["VREF", "output", "0.600 V or 0.800 V", "high-impedance load, up to 10 pF"]])
    lines += ["", "## Operating conditions", ""]
    lines += table(["Condition", "Range"], [
        ["Supply VDD", "1.08 to 1.32 V"], ["Temperature", "-40 to 125 C"],
        ["Load on VREF", "up to 10 pF, high impedance"], ["RSEL", "static, at VSS or VDD"]])
    lines += ["", "Every result is given at three corners of the kit's models:", ""]
    lines += table(["Corner", "MOS", "Resistors", "Capacitors", "npn13G2", "VDD (V)", "Temperature (C)"],
                   [[corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                     corner.get("hbt", "typ"), f"{corner['vdd']:g}", f"{corner['temp']:g}"] for corner in sheet.corners])

    lines += ["", "## Results", "", "The figures come from two signoff runs:", ""]
    lines += table(["Run", "Command", "Date", "Commit", "Verdict"],
                   [[run.letter, f"`{run.command}`", run.date, commit_words(run), run.verdict] for run in runs.values()])
    lines.append("")
    for run in runs.values():
        if run.differ:
            lines += [f"Run {run.letter}'s inputs differ from commit {run.commit} in: {', '.join(run.differ)}.", ""]
    if any(run.differ for run in runs.values()) and not allow_dirty:
        lines += ["This datasheet was generated without --allow-dirty, so `make datasheet` failed on it.", ""]
    for run in runs.values():
        if run.report.get("not_run"):
            lines += [f"Run {run.letter} left out: {', '.join(map(str, run.report['not_run']))}.", ""]
    lines += ["Each value is the worst over the row's points at that corner (its supplies, temperatures and ranges), "
              "from the run's `spec/values.csv`. For a window both ends are given. A dash marks a corner at which the "
              "row is not judged. Stretch rows gate nothing. The last column is signoff's status of the row.", "",
              "Source *extracted core* means the whole reference with the drawn `mg_core` as extracted (C only, "
              "npn13G2 with selft=0) and the other blocks as schematics. *schematic (... alone)* is a block's own "
              "testbench on its schematic. Every run folder's `cells.spice` was read to tell which.", ""]
    head = ["Row", "Limit", "Unit", "tt", "slow", "fast", "Source", "Run", "Status"]
    lines += ["### Rows of the meegap specification (\"Binding rows\")", ""]
    lines += table(head, [row.cells for row in sheet.locked])
    lines += ["", "### The project's own rows", ""]
    lines += table(head, [row.cells for row in sheet.own])
    a = run_words(runs["A"])
    lines += ["", f"signoff calls every row of run A \"on the schematic\" because {joined(sheet.undrawn)} are not "
              "drawn. The status column leaves those words out.", ""]

    lines += ["### Start-up overshoot", "",
              "At power-up VREF rises above its final value before the loop takes over. No row bounds it. The table "
              f"gives the worst of each corner and range over the startup bench's runs ({a}), from their figures "
              "vref_peak_v and over_us.", ""]
    lines += table(["Corner", "RSEL", "Peak VREF (V)", "At", "Time above 1.1 × nominal (us)", "At"],
                   [[corner, rsel, number(figure_of(peak, "vref_peak_v")), where(peak),
                     number(figure_of(above, "over_us")), where(above)] for corner, rsel, peak, above in sheet.overshoot])

    row = sheet.accuracy_row
    lines += ["", "### Accuracy spread", "",
              f"The accuracy row takes {row.samples} mismatch samples a range at slow, -40 C, 1.08 V ({a}). The error "
              "is each sample's VREF against the typical VREF (tt without mismatch, 27 C, 1.2 V). Each sample is "
              "powered up from 0 V and must also regulate: settle within 1% by 50 us after the ramp and end with "
              "|VB - VA| under 3 mV, VDD - VTOP of 0.1 V or more and the start-up node under 50 mV.", ""]
    spread_rows = []
    for rsel in RANGES:
        samples = sheet.accuracy[rsel]
        errors = [sample[0] for sample in samples]
        mean, sigma, _, _ = mc.spread(errors)
        spread_rows.append([rsel, len(errors), f"{mean:+.3g}", f"{sigma:.3g}", f"{mc.worst(errors):+.3g}",
                            f"{sum(sample[1] for sample in samples):g}", f"{sum(sample[2] for sample in samples):g}",
                            f"{max(sample[3] for sample in samples):.3g}"])
    lines += table(["RSEL", "Samples", "Mean error (%)", "Sigma (%)", "Worst error (%)", "In band (in_band = 1)",
                    "Regulate", "Longest settling (us)"], spread_rows)

    lines += ["", "## Curves", ""]
    for name, title, _, caption in sheet.figures:
        lines += [f"![{title}](datasheet_{name}.png)", "", f"{title}: {caption}", ""]
    lines += ["![mg_core layout](mg_core_layout.png)", "",
              f"Layout: the drawn core, from `make layout` (layout/mg_core.py), {layout_words(root)}.", ""]

    lines += ["## What was run and what was not", ""]
    by_source = {}
    for item in sheet.locked + sheet.own:
        by_source.setdefault(item.cells[6], []).append(f"`{item.name}`")
    lines += ["The rows by what they simulate:", ""]
    for source, names in by_source.items():
        lines.append(f"- {source}: {', '.join(dict.fromkeys(names))}")
    lines += ["", f"Only {joined(sheet.drawn)} is drawn. {joined(sheet.undrawn)} are not drawn and enter every "
              "run as schematics.", ""]
    pending = dict(sheet.pending)
    if LISTED_MISS in pending:
        lines += [f"The compensation fault is a listed miss. signoff/pending gives for `{LISTED_MISS}`: "
                  f"\"{pending[LISTED_MISS]}\"", ""]
    lines += ["The planted faults, each a patch that signoff applies to a copy of the project:", ""]
    lines += table(["Fault", "What it plants", "Meant to fail", "Result", "signoff's words"],
                   [[f"`{patch}`", summary, f"`{fails}`", caught, text] for _, patch, summary, fails, caught, text in sheet.faults])
    lines += ["", "Open items in signoff/pending besides the listed miss:", ""]
    lines += table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in sheet.pending if key != LISTED_MISS])
    if sheet.notes:
        lines += ["", "signoff's notes on run A's rows:", ""]
        lines += [f"- {note}" for note in dict.fromkeys(sheet.notes)]

    lines += ["", "## Model", ""]
    model = sheet.model_row
    lines += [f"The model cards `{models}/meegap_<corner>.mod` hold the fitted model of each corner. Row `{model.name}` "
              f"({model.about}, {model.limit} {model.unit}) compares it with the transistors in the model bench of {a}. "
              "The cards' own dense sweeps give:", ""]
    first = sheet.cards[0]
    supply = {corner["name"]: f"{corner['vdd']:g} V" for corner in sheet.corners}
    lines += table(["Figure", *(f"{card.corner} ({supply.get(card.corner, '?')})" for card in sheet.cards), "Unit", "About"],
                   [[f"`{name}`", *(card.figures[name][0] for card in sheet.cards), first.figures[name][1],
                     SUPPLY_WORDS.sub(", at the corner's supply", first.figures[name][2])] for name in first.figures])
    lines += ["", "Each card names the run that wrote it:", ""]
    lines += table(["Card", "Command", "Date", "Commit"],
                   [[f"`{card.path.name}`", f"`{card.command}`", card.date, card.commit] for card in sheet.cards])
    names = sorted({name for _, params in sheet.model_runs.values() for name in params})
    keys = [(corner, rsel) for corner in CORNERS for rsel in RANGES]
    for key in keys:
        absent = [name for name in names if name not in sheet.model_runs[key][1]]
        if absent:
            raise DatasheetError(f"model run {key[0]} rsel={key[1]}: {MODEL_PARAMS} has no {', '.join(absent)}")
    lines += ["", f"The fitted parameters of each model run ({MODEL_PARAMS}):", ""]
    lines += table(["Parameter", *(f"{corner} RSEL {rsel}" for corner, rsel in keys)],
                   [[f"`{name}`", *(f"{sheet.model_runs[key][1][name]:.6g}" for key in keys)] for name in names])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meegap.datasheet", description=__doc__)
    parser.add_argument("meegap_run", nargs="?", default="build/signoff/meegap", help="run of signoff/meegap.toml")
    parser.add_argument("core_run", nargs="?", default="build/signoff/mg_core", help="run of signoff/mg_core.toml")
    parser.add_argument("--models", default="model", help="folder of meegap_<corner>.mod")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its curves")
    parser.add_argument("--root", default=str(ROOT), help="the project's root (git checkout)")
    parser.add_argument("--allow-dirty", action="store_true", help="write the datasheet when the run's inputs differ from HEAD")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        sheet = load(args, root)
        text = write_sheet(sheet, root, args.meegap_run, args.core_run, args.models, args.allow_dirty)
    except (DatasheetError, RawError, m.Unjudgeable) as error:
        plt.close("all")
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, _, figure, _ in sheet.figures:
        plots.save(figure, out / f"datasheet_{name}.png")
    (out / "datasheet.md").write_text(text)
    dirty = [run for run in sheet.runs.values() if run.differ]
    for run in dirty:
        print(f"datasheet: run {run.letter}'s inputs differ from commit {run.commit} in: {', '.join(run.differ)}", file=sys.stderr)
    if dirty and not args.allow_dirty:
        print("datasheet: written, but the runs are not those of the commit (--allow-dirty to accept)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
