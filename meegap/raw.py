"""ngspice raw files, binary and ascii, real and complex."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = ["Plot", "RawError", "read", "read_one", "write", "canonical"]


class RawError(ValueError):
    """A raw file that can't be read as ngspice wrote it, or a vector it doesn't hold."""


def canonical(name):
    """The name of a vector as compared here: lower case, no blanks, v(x) as x, i(x) as x#branch.

    ngspice writes a node voltage as v(vref) or vref and a source's current as i(vdd) or
    vdd#branch, depending on how the vector was named in `write`; both spellings match.
    """
    name = re.sub(r"\s+", "", name.lower())
    if match := re.fullmatch(r"v\((.+)\)", name):
        return match[1]
    if match := re.fullmatch(r"i\((.+)\)", name):
        return match[1] + "#branch"
    return name


@dataclass
class Plot:
    """One plot of a raw file. data has one row a point and one column a variable."""

    path: str
    title: str
    plotname: str
    flags: str
    names: list
    kinds: list
    data: np.ndarray
    header: dict = field(default_factory=dict)

    @property
    def complex(self):
        return np.iscomplexobj(self.data)

    @property
    def points(self):
        return self.data.shape[0]

    @property
    def scale(self):
        """The first variable (temp-sweep, v-sweep, frequency, time). Real for an .ac plot too."""
        column = self.data[:, 0]
        return column.real.copy() if self.complex else column.copy()

    @property
    def scale_name(self):
        return self.names[0]

    def find(self, *names):
        """The column of the first of names (any spelling, see canonical) that the plot holds, else None."""
        wanted = [canonical(name) for name in names]
        have = [canonical(name) for name in self.names]
        for name in wanted:
            # An operating point repeats its first vector as the scale: either column will do.
            if name in have:
                return have.index(name)
        return None

    def has(self, *names):
        return self.find(*names) is not None

    def vector(self, *names):
        """The values of the first of names that the plot holds; RawError if it holds none of them."""
        column = self.find(*names)
        if column is None:
            listed = ", ".join(self.names)
            raise RawError(f"{self.path}: plot '{self.plotname}' has no vector {' or '.join(names)} (it has {listed})")
        return self.data[:, column].copy()


_HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "dimensions", "option")


def _line(blob, start):
    """The text line that starts at start, and where the next one starts. None at the end of blob."""
    if start >= len(blob):
        return None, start
    end = blob.find(b"\n", start)
    if end < 0:
        return blob[start:].decode("latin-1").rstrip("\r"), len(blob)
    return blob[start:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_header(blob, start, path, number):
    """Read one plot's header from start. Returns (header dict, names, kinds, data start, 'binary'|'values')."""
    header, names, kinds = {}, [], []
    where = f"{path}: plot {number}"
    line, here = _line(blob, start)
    if line is None or not line.lower().startswith("title:"):
        raise RawError(f"{where} does not start with 'Title:' (found {line!r})" if line is not None else f"{where}: the file is empty")
    while True:
        if line is None:
            raise RawError(f"{where} ('{header.get('plotname', '?')}'): the file ends inside the header, before its data")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise RawError(f"{where}: data starts before the list of variables")
        if key not in _HEADER_KEYS:
            raise RawError(f"{where}: unexpected header line {line!r}")
        header[key] = value.strip()
        line, here = _line(blob, here)
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"{where}: the header has no '{key.title()}:' line")
    try:
        variables, points = int(header["no. variables"]), int(header["no. points"])
    except ValueError:
        raise RawError(f"{where}: unreadable counts '{header['no. variables']}' variables, '{header['no. points']}' points") from None
    if variables < 1 or points < 0:
        raise RawError(f"{where}: {variables} variables and {points} points can't be a plot")
    for index in range(variables):
        line, here = _line(blob, here)
        words = (line or "").split()
        if line is None or words[:1] in ([], ["Binary:"], ["Values:"]):
            raise RawError(f"{where} ('{header['plotname']}'): it states {variables} variables and lists {index}")
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{where}: variable line {index} is {line!r}")
        names.append(words[1])
        kinds.append(words[2])
    line, here = _line(blob, here)
    if line is None:
        raise RawError(f"{where} ('{header['plotname']}'): the file ends after the list of variables, before its data")
    kind = line.strip().lower().rstrip(":")
    if kind not in ("binary", "values"):
        raise RawError(f"{where}: expected 'Binary:' or 'Values:' after {variables} variables, found {line!r}")
    header["variables"], header["points"] = variables, points
    return header, names, kinds, here, kind


def _flags(header, where):
    words = header["flags"].lower().split()
    if not words or words[0] not in ("real", "complex") or any(word not in ("real", "complex", "padded") for word in words):
        raise RawError(f"{where}: unsupported flags '{header['flags']}' (read: real or complex, padded)")
    return words[0] == "complex"


def _binary(blob, start, header, is_complex, where):
    width = 16 if is_complex else 8
    row = header["variables"] * width
    need = header["points"] * row
    have = len(blob) - start
    if have < need:
        whole = have // row
        raise RawError(f"{where} ('{header['plotname']}'): the file ends after {whole} of its {header['points']} points"
                       f" ({have} of {need} data bytes): truncated")
    values = np.frombuffer(blob, dtype="<f8", count=need // 8, offset=start).astype(float)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(header["points"], header["variables"]), start + need


def _number(word, is_complex, where):
    try:
        if is_complex:
            real, _, imag = word.partition(",")
            return complex(float(real), float(imag))
        return float(word)
    except ValueError:
        raise RawError(f"{where}: unreadable value {word!r}") from None


def _ascii(blob, start, header, is_complex, where):
    """Text values: for each point its index, then one value a variable. Stops where the data ends."""
    variables, points = header["variables"], header["points"]
    data = np.zeros((points, variables), complex if is_complex else float)
    tokens = re.finditer(rb"\S+", blob[start:])
    end = start
    for point in range(points):
        for column in range(-1, variables):
            token = next(tokens, None)
            if token is None:
                raise RawError(f"{where} ('{header['plotname']}'): the file ends inside point {point} of its {points}: truncated")
            word = token[0].decode("latin-1")
            if column < 0:
                if word != str(point):
                    raise RawError(f"{where}: point {point} starts with {word!r}, not its index: truncated or garbled")
                continue
            data[point, column] = _number(word, is_complex, where)
            end = start + token.end()
    # ngspice ends every value with a newline: a last number that runs into the end was cut short.
    if points and (end >= len(blob) or blob[end:end + 1] not in (b"\n", b"\r")):
        raise RawError(f"{where} ('{header['plotname']}'): the file ends inside its last value: truncated")
    return data, end


def read(path):
    """Every plot of the raw file at path, in order."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: can't be read ({error.strerror or error})") from None
    plots, here, number = [], 0, 1
    while True:
        header, names, kinds, start, kind = _parse_header(blob, here, path, number)
        where = f"{path}: plot {number}"
        is_complex = _flags(header, where)
        data, here = (_binary if kind == "binary" else _ascii)(blob, start, header, is_complex, where)
        plots.append(Plot(str(path), header.get("title", ""), header["plotname"], header["flags"], names, kinds, data, header))
        rest = blob[here:]
        if not rest.strip():
            return plots
        skipped = len(rest) - len(rest.lstrip())
        if not rest.lstrip().startswith(b"Title:"):
            raise RawError(f"{where} ('{header['plotname']}'): {len(rest)} bytes follow its {header['points']} points and are no plot")
        here += skipped
        number += 1


def read_one(path, plotname=None):
    """The one plot of a file that should hold one (or the one whose Plotname starts with plotname)."""
    plots = read(path)
    if plotname is not None:
        plots = [plot for plot in plots if plot.plotname.lower().startswith(plotname.lower())]
    if len(plots) != 1:
        names = ", ".join(repr(plot.plotname) for plot in read(path))
        wanted = f" named '{plotname}...'" if plotname else ""
        raise RawError(f"{path}: expected one plot{wanted}, found {len(plots)} (plots: {names})")
    return plots[0]


def write(path, plots, binary=True, date="Thu Jan  1 00:00:00  1970"):
    """Write plots, each (title, plotname, [(name, kind), ...], data with one row a point), as ngspice does.

    Used by the project's test-case generator; the fixed date keeps its output reproducible.
    """
    chunks = []
    for title, plotname, variables, data in plots:
        data = np.asarray(data)
        if data.ndim != 2 or data.shape[1] != len(variables):
            raise ValueError(f"plot {plotname}: data is {data.shape}, for {len(variables)} variables")
        is_complex = np.iscomplexobj(data)
        lines = [f"Title: {title}", f"Date: {date}", f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
                 f"No. Variables: {len(variables)}", f"No. Points: {data.shape[0]}", "Variables:"]
        lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
        if binary:
            chunks.append(("\n".join(lines) + "\nBinary:\n").encode())
            if is_complex:
                pairs = np.empty(data.shape + (2,))
                pairs[..., 0], pairs[..., 1] = data.real, data.imag
                chunks.append(pairs.astype("<f8").tobytes())
            else:
                chunks.append(data.astype("<f8").tobytes())
        else:
            text = []
            for point, row in enumerate(data):
                words = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}" for value in row]
                text.append(f" {point}\t{words[0]}\n" + "".join(f"\t{word}\n" for word in words[1:]))
            chunks.append(("\n".join(lines) + "\nValues:\n" + "\n".join(text) + "\n").encode())
    Path(path).write_bytes(b"".join(chunks))
