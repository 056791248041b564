"""Reader for ngspice raw files (binary and ascii, real and complex, several plots).

A raw file is a sequence of plots. Each plot has a text header:

    Title: ...
    Date: ...
    Plotname: Transient Analysis
    Flags: real                (or complex)
    No. Variables: 3
    No. Points: 526
    Variables:
            0       time    time
            1       v(out)  voltage
    Binary:                    (or Values:)

followed by the data. Binary data is point-major, little-endian float64, one
value per variable (two, real and imaginary, for complex plots). Ascii data is,
per point, the point index then one value per variable ("re,im" for complex).
Any defect in a file raises RawFileError; nothing is skipped or filled in.
"""

from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """A raw file is missing, malformed or incomplete."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str  # 'real' or 'complex'
    names: list[str]  # lower-cased; names[0] is the scale (e.g. 'time')
    data: dict[str, np.ndarray] = field(repr=False)

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"{name!r} not in plot {self.plotname!r}; has {self.names}")
        return self.data[key]

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.names[0]]

    @property
    def npoints(self) -> int:
        return len(self.scale)


def read_raw(path) -> list[Plot]:
    """Read every plot of an ngspice raw file, in file order."""
    try:
        with open(path, "rb") as f:
            buf = f.read()
    except OSError as exc:
        raise RawFileError(f"cannot read raw file {path}: {exc}") from exc
    plots = []
    pos = _skip_blank(buf, 0)
    while pos < len(buf):
        plot, pos = _read_plot(buf, pos, path)
        plots.append(plot)
        pos = _skip_blank(buf, pos)
    if not plots:
        raise RawFileError(f"{path}: no plots in file")
    return plots


def _skip_blank(buf: bytes, pos: int) -> int:
    while pos < len(buf) and buf[pos : pos + 1] in (b" ", b"\t", b"\r", b"\n"):
        pos += 1
    return pos


def _next_line(buf: bytes, pos: int, path) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        end = len(buf)
    if end == pos == len(buf):
        raise RawFileError(f"{path}: unexpected end of file in header")
    try:
        line = buf[pos:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as exc:
        raise RawFileError(f"{path}: non-text bytes in header at offset {pos}") from exc
    return line, end + 1


def _read_plot(buf: bytes, pos: int, path) -> tuple[Plot, int]:
    start = pos
    head = {}
    while True:
        line, pos = _next_line(buf, pos, path)
        key, sep, value = line.partition(":")
        if not sep:
            raise RawFileError(f"{path}: header line without ':' at offset {start}: {line!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        head[key] = value.strip()
    if "title" not in head:
        raise RawFileError(f"{path}: plot at offset {start} does not start with 'Title:'")
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in head:
            raise RawFileError(f"{path}: header at offset {start} lacks {key!r}")
    flags = head["flags"].lower().split()
    if "complex" in flags:
        kind = "complex"
    elif "real" in flags:
        kind = "real"
    else:
        raise RawFileError(f"{path}: unknown flags {head['flags']!r}")
    try:
        nvars = int(head["no. variables"])
        npoints = int(head["no. points"])
    except ValueError as exc:
        raise RawFileError(f"{path}: bad variable or point count: {exc}") from exc
    if nvars < 1:
        raise RawFileError(f"{path}: plot {head['plotname']!r} has no variables")
    if npoints < 1:
        raise RawFileError(f"{path}: plot {head['plotname']!r} has zero points")

    names = []
    for i in range(nvars):
        line, pos = _next_line(buf, pos, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(i):
            raise RawFileError(f"{path}: bad variable line {i}: {line!r}")
        name = fields[1].lower()
        if name in names:
            raise RawFileError(f"{path}: variable {name!r} listed twice")
        names.append(name)

    line, pos = _next_line(buf, pos, path)
    section = line.strip().lower()
    if section == "binary:":
        values, pos = _read_binary(buf, pos, npoints, nvars, kind, path)
    elif section == "values:":
        values, pos = _read_ascii(buf, pos, npoints, nvars, kind, path)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', got {line!r}")

    data = {name: values[:, i].copy() for i, name in enumerate(names)}
    plot = Plot(head["title"], head["plotname"], kind, names, data)
    return plot, pos


def _read_binary(buf, pos, npoints, nvars, kind, path):
    width = 2 if kind == "complex" else 1
    nbytes = npoints * nvars * width * 8
    if len(buf) - pos < nbytes:
        raise RawFileError(
            f"{path}: binary data truncated: need {nbytes} bytes "
            f"({npoints} points x {nvars} variables), have {len(buf) - pos}"
        )
    flat = np.frombuffer(buf, dtype="<f8", count=npoints * nvars * width, offset=pos)
    if kind == "complex":
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(npoints, nvars), pos + nbytes


def _read_ascii(buf, pos, npoints, nvars, kind, path):
    dtype = complex if kind == "complex" else float
    values = np.empty((npoints, nvars), dtype=dtype)
    tokens = []
    want = npoints * (nvars + 1)
    while len(tokens) < want:
        if pos >= len(buf):
            raise RawFileError(
                f"{path}: ascii data has missing values: "
                f"{len(tokens)} of {want} fields before end of file"
            )
        line, pos = _next_line(buf, pos, path)
        if line.startswith("Title:"):
            raise RawFileError(
                f"{path}: ascii data has missing values: "
                f"{len(tokens)} of {want} fields before the next plot"
            )
        tokens.extend(line.split())
    if len(tokens) != want:
        raise RawFileError(f"{path}: ascii data has extra fields after the last point")
    for p in range(npoints):
        row = tokens[p * (nvars + 1) : (p + 1) * (nvars + 1)]
        if row[0] != str(p):
            raise RawFileError(f"{path}: ascii point {p} has index {row[0]!r}")
        try:
            for i, tok in enumerate(row[1:]):
                values[p, i] = _parse_value(tok, kind)
        except ValueError as exc:
            raise RawFileError(f"{path}: ascii point {p}: {exc}") from exc
    return values, pos


def _parse_value(tok: str, kind: str):
    if kind == "real":
        return float(tok)
    re, sep, im = tok.partition(",")
    if not sep:
        raise ValueError(f"complex value {tok!r} lacks ','")
    return complex(float(re), float(im))
