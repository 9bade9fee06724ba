"""Figures of each run that `signoff sim` left in its out folder."""

import re
from dataclasses import dataclass
from pathlib import Path

from .measure import Unjudgeable

KEYS = ("ramp_us", "pause_us", "pause_v", "rsel", "temp", "vdd", "sample")
FOLDER = re.compile(r"(?P<corner>[a-z0-9_]+?)(?P<rest>(?:_(?:%s)_[-+0-9.e]+)*)" % "|".join(KEYS))
SETTING = re.compile(r"_(%s)_([-+0-9.e]+)" % "|".join(KEYS))
LOGS = ("run.log", "command.log", "post.log")      # a deck's ngspice log, a command bench's, a deck's post
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass
class Run:
    """One run: its corner, its settings (rsel, temp, vdd, sample ...) and the figures it printed."""

    folder: Path
    corner: str
    settings: dict
    figures: dict

    def missing(self, names):
        return [name for name in names if name not in self.figures]

    def why(self):
        """The last line that the run's post or ngspice wrote, to say why a figure is missing."""
        for name in LOGS[::-1]:
            path = self.folder / name
            if path.exists():
                lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
                if lines:
                    return f"{name}: {lines[-1][:200]}"
        return f"no {', '.join(LOGS)}"


def parse_folder(name):
    """(corner, settings) of a run folder's name such as slow_mos_rsel_0_temp_-40_vdd_1.08."""
    match = FOLDER.fullmatch(name)
    if not match or any(f"_{key}_" in f"_{match['corner']}_" for key in KEYS):
        raise Unjudgeable(f"run folder {name!r} is not CORNER followed by settings of {', '.join(KEYS)}")
    settings = {key: float(value) for key, value in SETTING.findall(match["rest"])}
    return match["corner"], settings


def figures(text):
    """{name: value} of the lines 'name = number' in text; a line that names a figure without a number is refused."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise Unjudgeable(f"figure line {line.strip()!r} has no number") from None
    return found


def read(out, bench):
    """Every run of bench under OUT/spec/BENCH, sorted by folder name."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise Unjudgeable(f"{folder} does not exist: no runs of {bench} to read")
    runs = []
    for path in sorted(item for item in folder.iterdir() if item.is_dir()):
        corner, settings = parse_folder(path.name)
        found = {}
        for name in LOGS:
            if (path / name).exists():
                found |= figures((path / name).read_text(errors="replace"))
        runs.append(Run(path, corner, settings, found))
    if not runs:
        raise Unjudgeable(f"{folder} holds no runs")
    return runs
