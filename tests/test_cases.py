"""The generated cases in tests/cases/ are what tests/cases/make_cases.py writes today."""

import subprocess
import sys

import numpy as np

from conftest import CASES
from meegap import raw

# numpy's exp and complex products differ in the last bit from one CPU to another, so values are
# compared to within a few units in the last place of their vector's largest magnitude.
ULPS = 4


def mismatches(made, committed):
    """What differs between two raw files: headers, names, kinds, shapes and sizes exactly, values beyond ULPS."""
    found = []
    if made.stat().st_size != committed.stat().st_size:
        found.append(f"{made.stat().st_size} bytes against {committed.stat().st_size}")
    ours, theirs = raw.read(made), raw.read(committed)
    if len(ours) != len(theirs):
        return found + [f"{len(ours)} plots against {len(theirs)}"]
    for number, (mine, other) in enumerate(zip(ours, theirs), 1):
        where = f"plot {number}"
        for what in ("header", "names", "kinds"):
            if getattr(mine, what) != getattr(other, what):
                found.append(f"{where}: {what} {getattr(mine, what)} against {getattr(other, what)}")
        if mine.data.shape != other.data.shape or mine.complex != other.complex:
            found.append(f"{where}: data {mine.data.shape} {mine.data.dtype} against {other.data.shape} {other.data.dtype}")
            continue
        if not np.array_equal(np.isnan(mine.data), np.isnan(other.data)):
            found.append(f"{where}: NaN at other places")
            continue
        both = np.nan_to_num(np.abs(np.concatenate([mine.data, other.data])))
        tolerance = ULPS * np.spacing(both.max(axis=0))
        for part in (np.real, np.imag):
            apart = np.abs(np.nan_to_num(part(mine.data)) - np.nan_to_num(part(other.data)))
            for column in np.nonzero(np.any(apart > tolerance, axis=0))[0]:
                point = int(np.argmax(apart[:, column]))
                found.append(f"{where}: {mine.names[column]} at point {point} is {part(mine.data)[point, column]!r}"
                             f" against {part(other.data)[point, column]!r}")
    return found


def cut_from(path, folder):
    """The file in folder that path is a shortened copy of (a truncated case), else None."""
    blob = path.read_bytes()
    for other in sorted(folder.rglob("*.raw")):
        if other != path and len(other.read_bytes()) > len(blob) and other.read_bytes().startswith(blob):
            return other.relative_to(folder)
    return None


def test_generator_writes_the_committed_files(tmp_path):
    """Run the generator on a copy of tests/cases/ and compare every raw file with the committed one."""
    copy = tmp_path / "cases"
    copy.mkdir()
    (copy / "make_cases.py").write_text((CASES / "make_cases.py").read_text().replace(
        "HERE = Path(__file__).resolve().parent", f"HERE = Path({str(copy)!r})\nROOT = Path({str(CASES.parents[1])!r})").replace(
        "sys.path.insert(0, str(HERE.parents[1]))", "sys.path.insert(0, str(ROOT))"))
    done = subprocess.run([sys.executable, str(copy / "make_cases.py")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    made = sorted(path.relative_to(copy) for path in copy.rglob("*.raw"))
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*.raw"))
    assert made == committed
    for name in made:
        try:
            raw.read(CASES / name)
        except raw.RawError:
            # a truncated case: the same cut of a file that is compared in full
            source = cut_from(CASES / name, CASES)
            assert source is not None, f"{name} can't be read and is no cut of another case"
            assert cut_from(copy / name, copy) == source, f"{name} is not the generator's cut of {source}"
            assert (copy / name).stat().st_size == (CASES / name).stat().st_size, f"{name} is cut elsewhere"
            continue
        differences = mismatches(copy / name, CASES / name)
        assert not differences, f"{name} differs from what the generator writes: " + "; ".join(differences[:5])


def test_comparison_allows_a_last_bit_and_nothing_more(tmp_path):
    plot = raw.read(CASES / "idd_known/idd.raw")[0]
    variables = list(zip(plot.names, plot.kinds))

    def changed(name, data, names=variables):
        path = tmp_path / f"{name}.raw"
        raw.write(path, [(plot.title, plot.plotname, names, data)])
        return mismatches(path, CASES / "idd_known/idd.raw")

    assert not changed("same", plot.data)
    nudged, moved = plot.data.copy(), plot.data.copy()
    nudged[44, 1] = np.nextafter(nudged[44, 1], 1.0)
    moved[44, 1] *= 1 + 1e-9
    assert not changed("nudged", nudged)
    assert changed("moved", moved)
    assert changed("renamed", plot.data, [("time", "time"), ("v(vout)", "voltage"), *variables[2:]])
    assert changed("shorter", plot.data[:-1])


def test_every_generated_file_says_so():
    for path in CASES.rglob("*.raw"):
        assert path.read_bytes().startswith(b"Title: generated by tests/cases/make_cases.py"), path
