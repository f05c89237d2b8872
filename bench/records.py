"""Waveform records written by ngspice's wrdata."""

import os
import re
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A record that is missing, garbled or does not hold what a measurement needs."""


def lines_of(path):
    """The words of every line of a text record that is not blank."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]


def numbers(rows, path):
    """The rows as an array of finite numbers."""
    try:
        found = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if not np.all(np.isfinite(found)):
        raise RecordError(f"{path} holds a value that is not a number")
    return found


def column_name(name):
    """A column's name as the measurements use it: lower case, without ngspice's v()."""
    return re.sub(r"^v\((.*)\)$", r"\1", name.lower())


def read(path, names=None):
    """Columns of a wrdata file, by name.

    A file written with wr_vecnames names its own columns, and names, if given, must match them.
    A file without that header needs names, one for each of its columns.
    """
    lines = lines_of(path)
    if not lines:
        raise RecordError(f"{path} is empty")
    header = [column_name(name) for name in lines[0]]
    if any(re.match(r"^[-+]?[0-9.]", name) for name in header):
        if names is None:
            raise RecordError(f"{path} has no header, and no column names were given")
        header, rows = [column_name(name) for name in names], lines
    else:
        rows = lines[1:]
        if names is not None and header != [column_name(name) for name in names]:
            raise RecordError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    if len(rows) < 2:
        raise RecordError(f"{path} holds fewer than two samples")
    if any(len(row) != len(header) for row in rows):
        raise RecordError(f"{path}: a row has other than {len(header)} columns")
    found = numbers(rows, path)
    if np.any(np.diff(found[:, 0]) < 0):
        raise RecordError(f"{path}: {header[0]} runs backwards")
    return {name: found[:, index] for index, name in enumerate(header)}


def table(record):
    """The record's columns side by side, in the file's order."""
    return np.column_stack(list(record.values()))


def read_ac(path):
    """Complex source currents of a one-frequency AC record written with wr_vecnames, by name, and the frequency."""
    lines = lines_of(path)
    if len(lines) != 2:
        raise RecordError(f"{path} holds {len(lines)} lines, expected a header and one frequency")
    names, values = lines
    if names[0] != "frequency" or len(names) % 2 == 0:
        raise RecordError(f"{path} does not start with the frequency and pairs of columns")
    if len(values) != len(names):
        raise RecordError(f"{path}: {len(values)} values under {len(names)} names")
    found = numbers(values, path)
    currents = {}
    for index in range(1, len(names), 2):
        if names[index] != names[index + 1]:
            raise RecordError(f"{path}: column {index} is {names[index]} but its imaginary part is {names[index + 1]}")
        currents[names[index].lower()] = complex(found[index], found[index + 1])
    if found[0] <= 0:
        raise RecordError(f"{path}: frequency {found[0]} is not positive")
    return currents, found[0]


def run_folder():
    """The run folder that signoff gives a measurement, else the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def column(record, name):
    try:
        return record[name.lower()]
    except KeyError:
        raise RecordError(f"the record has no column {name}; it has {', '.join(record)}") from None


def crossings(time, values, level, rising=True):
    """Times at which values cross level in the given direction, interpolated."""
    above = values > level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    start, end = values[steps], values[steps + 1]
    return time[steps] + (level - start) / (end - start) * (time[steps + 1] - time[steps])


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise RecordError(f"{instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, values))


def environment_text(name):
    text = os.environ.get(name)
    if not text:
        raise RecordError(f"{name} is not set")
    return text


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise RecordError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{name} = {text!r} is not a number") from None


def run(main):
    """Call main, and turn a RecordError into a message and exit code 1."""
    try:
        main()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def settled_at(time, values, final, band, since):
    """The time after since at which values last entered final +- band, or None if they end outside it."""
    window = time >= since
    outside = np.flatnonzero(np.abs(values[window] - final) > band)
    if not len(outside):
        return since
    last = outside[-1]
    if last == np.count_nonzero(window) - 1:
        return None
    return float(time[window][last + 1])


def average(time, values, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise RecordError(f"the window {start * 1e6:.3g} to {end * 1e6:.3g} us holds fewer than two samples")
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))
