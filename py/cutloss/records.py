import re
import warnings
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A simulation record that cannot be measured."""


class Record:
    """One wrdata file: a header of vector names, then numeric columns."""

    def __init__(self, path, names, values):
        self.path = path
        self.names = names
        self.values = values

    @property
    def scale(self):
        return self.values[:, 0]

    def find(self, name):
        key = _key(name)
        for candidate in (key, re.sub(r"^v\((.+)\)$", r"\1", key)):
            if candidate in self.names:
                return self.names.index(candidate)
        return None

    def has(self, name):
        return self.find(name) is not None

    def column(self, name):
        index = self.find(name)
        if index is None:
            raise RecordError(f"{self.path}: no column {name} (columns: {' '.join(self.names)})")
        return self.values[:, index]


def _key(name):
    """Lower-case vector name, with ngspice's two spellings of a source current made one."""
    name = name.lower()
    if name.endswith("#branch"):
        name = f"i({name[:-len('#branch')]})"
    return name


def read_record(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file not found")

    # HEADER
    try:
        with path.open() as handle:
            header_line, header = 0, []
            for header_line, line in enumerate(handle, start=1):
                header = line.split()
                if header:
                    break
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    if not header:
        raise RecordError(f"{path}: empty file")
    names = [_key(name) for name in header]
    if _is_number(header[0]):
        raise RecordError(f"{path}: line {header_line} is not a header of vector names (wr_vecnames unset?)")
    if names.count(names[0]) > 1:
        raise RecordError(f"{path}: scale column {names[0]} repeats (wr_singlescale unset?)")

    # ROWS
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            values = np.loadtxt(path, skiprows=header_line, comments=None, ndmin=2, encoding="utf-8")
    except (ValueError, UnicodeDecodeError) as error:
        _explain_bad_row(path, header_line, len(names))
        raise RecordError(f"{path}: cannot be parsed ({error})") from None
    if values.shape[0] == 0:
        raise RecordError(f"{path}: no data rows")
    if values.shape[1] != len(names):
        raise RecordError(f"{path}: {values.shape[1]} columns, the header has {len(names)}")
    finite = np.isfinite(values).all(axis=1)
    if not finite.all():
        number = _line_of_row(path, header_line, int(np.argmin(finite)))
        raise RecordError(f"{path}: line {number} holds NaN or infinity")
    step = np.diff(values[:, 0])
    if (step < 0).any():
        number = _line_of_row(path, header_line, int(np.argmax(step < 0)) + 1)
        raise RecordError(f"{path}: scale {names[0]} goes back at line {number}")

    # wrdata prints the scale to 11 digits, so the femtosecond steps that ngspice takes inside a
    # comparator's regeneration can print as equal times. Of each such run the last row is kept.
    values = values[np.append(step > 0, True)]
    return Record(path, names, values)


def _data_lines(path, header_line):
    with path.open(errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if number > header_line and line.strip():
                yield number, line.split()


def _line_of_row(path, header_line, row):
    for index, (number, _) in enumerate(_data_lines(path, header_line)):
        if index == row:
            return number
    return None


def _explain_bad_row(path, header_line, width):
    """Raise a RecordError naming the first line that the fast parser refused."""
    for number, fields in _data_lines(path, header_line):
        if len(fields) != width:
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, the header has {width} (truncated record?)")
        for field in fields:
            if not _is_number(field):
                raise RecordError(f"{path}: line {number} holds non-numeric field '{field}'") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# WAVEFORM HELPERS

def half_level(values, name, minimum_swing=0.05):
    """Midpoint of a logic signal's own range."""
    low, high = float(values.min()), float(values.max())

    # A swing below 50 mV is a stuck signal, and noise on it would count as edges.
    if high - low < minimum_swing:
        raise RecordError(f"{name} never toggles (swing {high - low:.3g} V)")
    return 0.5 * (low + high)


def crossings(time, values, level, rising):
    """Interpolated times where values cross level in one direction."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def value_at(time, values, at, name):
    at = np.asarray(at, dtype=float)
    if (at < time[0]).any() or (at > time[-1]).any():
        raise RecordError(f"{name} does not cover {at.min():.6g} s to {at.max():.6g} s")
    return np.interp(at, time, values)


def integral(time, values, start, stop):
    """Integrals of the piecewise-linear waveform over each interval start to stop."""
    start = np.atleast_1d(np.asarray(start, dtype=float))
    stop = np.atleast_1d(np.asarray(stop, dtype=float))
    if (start < time[0]).any() or (stop > time[-1]).any() or (stop < start).any():
        raise RecordError("an integration interval lies outside the record")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))

    def running(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        level = np.interp(at, time, values)
        return cumulative[index] + 0.5 * (values[index] + level) * (at - time[index])

    return running(stop) - running(start)
