"""ngspice raw files: read one plot, write one (for tests), and take whole cycles of a transient.

The format, as ngspice 45 writes it with `set filetype=binary` and `write NAME.raw vec...`:

    Title: ...             Date: ...            Command: ngspice-45, ...
    Plotname: Transient Analysis | AC Analysis | SP Analysis
    Flags: real | complex
    No. Variables: V
    No. Points: P
    Variables:
    <tab>0<tab>time<tab>time                      (the scale comes first)
    <tab>1<tab>v(vout)<tab>voltage                (a voltage vector is written v(name), a current
                                                   one i(name), any other type bare: p, s11 ...)
    Binary:
    P x V float64 (real) or P x V complex128 (complex; the scale too, with zero imaginary part),
    point by point, little-endian: exactly P V 8 or P V 16 bytes.

`Values:` in place of `Binary:` starts the ascii form: for each point its index, then V numbers
(`re,im` when complex). Vectors are looked up by their stable name, so `let vout = v(rfout)`,
written as v(vout), is found as `vout`; a node xdut.x1.n1 is written v(xdut.x1.n1).
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mirrortank.common import MeasureError

_WRAPPED = re.compile(r"^[vi]\((.+)\)$")
# Header keys that ngspice writes before `Variables:`; a key outside these means a form not read here.
_KNOWN = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points", "option"}


def stable_name(name):
    """v(vout) and i(isup) as written by ngspice -> vout, isup; any other name as it is."""
    name = name.strip().lower()
    match = _WRAPPED.match(name)
    return match[1] if match else name


@dataclass
class Plot:
    path: Path
    title: str
    plotname: str
    complex: bool
    names: list          # as written in the file, lower case
    types: list
    data: np.ndarray     # points x variables

    def _index(self, name, kind=None, only=False):
        """The column of a vector. A bare name finds v(name), i(name) or name; given a kind, the one
        of that type wins (let vsup = v(vdd) is v(vsup) beside the source vsup's current i(vsup))."""
        key = name.strip().lower()
        if _WRAPPED.match(key):
            found = [i for i, written in enumerate(self.names) if written == key]
        else:
            found = [i for i, written in enumerate(self.names) if stable_name(written) == key]
        if kind is not None:
            # A current never stands for a voltage, nor the reverse; a let of no type may stand for either.
            fitting = [i for i in found if self.types[i] == kind]
            loose = [i for i in found if self.types[i] not in ("voltage", "current")]
            found = fitting if fitting or only else loose
        if len(found) > 1:
            raise MeasureError(f"{self.path.name}: {name} is ambiguous, the file holds "
                               f"{', '.join(self.names[i] for i in found)}")
        return found[0] if found else None

    def has(self, name):
        return self._index(name) is not None

    def vector(self, name, kind=None):
        index = self._index(name, kind)
        if index is None:
            raise MeasureError(f"{self.path.name}: vector {name} is missing (the file holds "
                               f"{_few(self.names)})")
        return self.data[:, index]

    def voltage(self, node):
        """A node voltage, as .save v(node) or write ... v(node) put it in the file; None if absent."""
        index = self._index(node, "voltage", only=True)
        return None if index is None else self.data[:, index].real

    def require(self, names, kinds=None):
        kinds = kinds or {}
        missing = [name for name in names if self._index(name, kinds.get(name)) is None]
        if missing:
            raise MeasureError(f"{self.path.name}: missing vector{'s' * (len(missing) > 1)} "
                               f"{', '.join(missing)} (the file holds {_few(self.names)})")

    def time(self):
        """The transient scale, checked: named time, real, finite, never going back."""
        if self.complex or self.names[0] != "time":
            raise MeasureError(f"{self.path.name}: not a transient record (plot {self.plotname!r}, "
                               f"scale {self.names[0]})")
        t = self.data[:, 0]
        steps = np.diff(t)
        if len(t) < 2 or t[-1] <= t[0]:
            raise MeasureError(f"{self.path.name}: time does not advance")
        if np.any(steps < 0):
            at = int(np.argmax(steps < 0))
            raise MeasureError(f"{self.path.name}: time goes back at point {at + 1} "
                               f"({t[at]:.6g} s -> {t[at + 1]:.6g} s)")
        return t

    def frequency(self):
        """The AC scale, checked: named frequency, complex data, real positive rising frequencies."""
        if not self.complex or self.names[0] != "frequency":
            raise MeasureError(f"{self.path.name}: not an AC record (plot {self.plotname!r}, "
                               f"scale {self.names[0]})")
        f = self.data[:, 0]
        if np.any(f.imag != 0) or np.any(f.real <= 0) or np.any(np.diff(f.real) <= 0):
            raise MeasureError(f"{self.path.name}: the frequency scale is not real, positive and rising")
        return f.real


def _few(names, count=12):
    shown = ", ".join(names[:count])
    return shown + (f" and {len(names) - count} more" if len(names) > count else "")


def read_raw(path):
    """The one plot of an ngspice raw file, checked for size, form and finite values."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    plot, end = _read_plot(path, blob, 0)
    rest = blob[end:]
    if rest:     # binary data ends exactly at P V 8 (or 16) bytes; ascii is read to its end
        if rest.lstrip().startswith(b"Title:"):
            raise MeasureError(f"{path.name}: holds more than one plot; write one analysis per file")
        raise MeasureError(f"{path.name}: {len(rest)} bytes past the end of its data (oversized)")
    bad = [plot.names[i] for i in np.nonzero(~np.isfinite(plot.data).all(axis=0))[0]]
    if bad:
        raise MeasureError(f"{path.name}: NaN or inf in {_few(bad, 10)}")
    return plot


def _read_plot(path, blob, start):
    header, position = {}, start
    variables = None
    while True:
        newline = blob.find(b"\n", position)
        if newline < 0:
            raise MeasureError(f"{path.name}: truncated in its header")
        line = blob[position:newline].decode("latin-1").rstrip("\r")
        position = newline + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if variables is not None and key not in ("binary", "values"):
            variables.append(line)
            continue
        if key == "variables":
            variables = []
            continue
        if key in ("binary", "values"):
            if variables is None:
                raise MeasureError(f"{path.name}: no Variables section")
            break
        if not line.strip():
            continue
        if key not in _KNOWN:
            raise MeasureError(f"{path.name}: header line {line!r} is not a form read here")
        header[key] = value.strip()
    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in header:
            raise MeasureError(f"{path.name}: header has no {needed!r} line (not an ngspice raw file?)")
    flags = header["flags"].lower().split()
    if flags not in (["real"], ["complex"]):
        raise MeasureError(f"{path.name}: flags {header['flags']!r} (only real or complex, padded, are read)")
    is_complex = flags == ["complex"]
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except ValueError:
        raise MeasureError(f"{path.name}: variable or point count is not a whole number") from None
    names, types = [], []
    for number, line in enumerate(v for v in variables if v.strip()):
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise MeasureError(f"{path.name}: variable line {line.strip()!r} is out of form")
        names.append(words[1].lower())
        types.append(words[2].lower())
    if len(names) != count or count < 2:
        raise MeasureError(f"{path.name}: {len(names)} variables listed, the header says {count}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path.name}: a variable name is listed twice")
    if points < 1:
        raise MeasureError(f"{path.name}: no points")
    if key == "binary":
        size = 16 if is_complex else 8
        need = points * count * size
        if len(blob) - position < need:
            raise MeasureError(f"{path.name}: truncated: {len(blob) - position} bytes of data where "
                               f"{points} points x {count} variables x {size} bytes = {need} are due")
        # A read-only view of the file's bytes: a long wake record is held once, not twice.
        data = np.frombuffer(blob, dtype="<c16" if is_complex else "<f8", count=points * count, offset=position)
        return Plot(path, header.get("title", ""), header["plotname"], is_complex, names, types,
                    data.reshape(points, count)), position + need
    return _read_values(path, blob, position, header, is_complex, names, types, points)


def _read_values(path, blob, position, header, is_complex, names, types, points):
    """The ascii form: each point is its index and then one number (re,im) per variable."""
    count = len(names)
    words = blob[position:].decode("latin-1").split()
    if len(words) < points * (count + 1):
        raise MeasureError(f"{path.name}: truncated: {len(words)} ascii entries where "
                           f"{points * (count + 1)} are due")
    if len(words) > points * (count + 1) and not words[points * (count + 1)] == "Title:":
        raise MeasureError(f"{path.name}: entries past the {points} points the header gives (oversized)")
    if len(words) > points * (count + 1):
        raise MeasureError(f"{path.name}: holds more than one plot; write one analysis per file")
    table = np.array(words[: points * (count + 1)], dtype=object).reshape(points, count + 1)
    if any(table[i, 0] != str(i) for i in range(points)):
        raise MeasureError(f"{path.name}: ascii point indices out of order")
    try:
        if is_complex:
            data = np.array([[complex(*map(float, w.split(","))) for w in row[1:]] for row in table])
        else:
            data = np.array([[float(w) for w in row[1:]] for row in table])
    except (TypeError, ValueError):
        raise MeasureError(f"{path.name}: an ascii value is not a number") from None
    return Plot(path, header.get("title", ""), header["plotname"], is_complex, names, types, data), len(blob)


def _type_of(name):
    name = name.lower()
    if name in ("time", "frequency"):
        return name
    return {"v": "voltage", "i": "current"}.get(name[0], "notype") if _WRAPPED.match(name) else "notype"


def write_raw(path, title, plotname, vectors, binary=True, date="Thu Jan  1 00:00:00  1970"):
    """Write one plot as ngspice does. vectors: [(name as written, values) or (name, type, values)],
    the scale first; complex data if any vector is complex. Used to make test records."""
    columns = [(v[0], v[1] if len(v) == 3 else _type_of(v[0]), np.asarray(v[-1])) for v in vectors]
    points = len(columns[0][2])
    if any(len(c[2]) != points for c in columns):
        raise ValueError("vectors differ in length")
    is_complex = any(np.iscomplexobj(c[2]) for c in columns)
    lines = [f"Title: {title}", f"Date: {date}", "Command: mirrortank.raw.write_raw", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(columns)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind, _) in enumerate(columns)]
    data = np.column_stack([c[2].astype(complex if is_complex else float) for c in columns])
    if binary:
        body = data.astype("<c16" if is_complex else "<f8").tobytes()
        Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode("latin-1") + body)
        return
    text = ["\n".join(lines), "Values:"]
    for i, row in enumerate(data):
        cells = [f"{x.real:.16e},{x.imag:.16e}" if is_complex else f"{x:.16e}" for x in row]
        text.append(f" {i}\t" + "\n\t".join(cells) + ("\n" if is_complex else ""))
    Path(path).write_text("\n".join(text) + "\n", encoding="latin-1")


# ---- Transient helpers: whole cycles of f0 on a uniform grid

PER_CYCLE = 256


def uniform(t, x, start, cycles, f0, per_cycle=PER_CYCLE):
    """x over `cycles` whole cycles of f0 from `start`, resampled at per_cycle points a cycle.

    Linear interpolation (np.interp) is exact enough because the decks limit their step to T/100 or
    finer: a harmonic n sampled every h and joined by straight lines keeps sinc^2(n h / T) of its
    amplitude, 1 - 3e-3 for n = 3 at T/100 (0.026 dB; 0.006 dB at T/200). coarse_steps() refuses a
    record coarser than its bound.
    """
    grid = start + np.arange(int(cycles) * per_cycle) / (per_cycle * f0)
    return np.interp(grid, t, x)


def coarse_steps(t, start, end, f0, worst=100):
    """Refuse a window whose time step exceeds T/worst: linear resampling would bend its harmonics."""
    inside = (t >= start) & (t <= end)
    steps = np.diff(t[inside])
    if len(steps) == 0 or steps.max() * f0 * worst > 1.0 + 1e-9:
        largest = steps.max() * f0 if len(steps) else math.inf
        raise MeasureError(f"time step up to T/{1 / largest:.0f} between {start:.6g} s and {end:.6g} s; "
                           f"the measure needs T/{worst} or finer")


def whole_cycles(t, f0):
    """How many whole cycles of f0 the record spans."""
    return int(math.floor((t[-1] - t[0]) * f0 * (1 + 1e-12)))


def window_mean(t, x, start, end):
    """Time average of x (piecewise linear between samples) from start to end."""
    inner = (t > start) & (t < end)
    tt = np.concatenate(([start], t[inner], [end]))
    xx = np.concatenate(([np.interp(start, t, x)], x[inner], [np.interp(end, t, x)]))
    return float(np.sum((xx[1:] + xx[:-1]) * np.diff(tt)) / 2 / (end - start))
