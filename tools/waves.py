# ----------------------------------------------------------------------------
# waves.py    ngspice wrdata reader and edge finder
# ----------------------------------------------------------------------------

import re
import warnings
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _table(path, width, named, error, merged=False):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} was not written")
    header = None
    try:
        with open(path) as stream:
            if named:
                line = stream.readline()
                while line.lstrip().startswith("#") or (line and not line.strip()):
                    line = stream.readline()
                header = line.split()
                width = len(header)
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(stream, ndmin=2)
    except UnicodeDecodeError:
        raise error(f"{path} is not a text file") from None
    except ValueError as reason:
        raise error(f"{path}: a row is short or holds a value that is not a number ({reason})") from None
    if named and (not header or node_name(header[0]) != "time"):
        raise error(f"{path}: the first line must name the columns, starting with time")
    if data.size == 0:
        raise error(f"{path} holds fewer than two rows of data")
    if data.shape[1] != width:
        raise error(f"{path}: {data.shape[1]} numbers a row, {width} expected")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: a value is not finite")

    # ngspice can write the final time point twice when a run stops
    steps = np.diff(data[:, 0])
    if len(steps) and steps[-1] == 0:
        data, steps = data[:-1], steps[:-1]

    # Steps shorter than the printed precision repeat a time. Only records
    # that ask for it lose those rows, keeping the first of each run.
    if merged and np.any(steps == 0):
        data = data[np.concatenate(([True], steps != 0))]
        steps = np.diff(data[:, 0])
    if len(data) < 2:
        raise error(f"{path} holds fewer than two rows of data")
    if np.any(steps <= 0):
        row = int(np.nonzero(steps <= 0)[0][0]) + 2
        raise error(f"{path}: time does not increase at row {row}")
    return header, data


def read_columns(path, count, error=WaveError, merged=False):
    """Columns of a wrdata file without a header line, count numbers a row.
    merged drops rows that repeat the time of the row before."""
    _, data = _table(path, count, False, error, merged)
    return [data[:, index] for index in range(count)]


def read_paired(path, count, error=WaveError, merged=False):
    """time and count vectors from a wrdata file written without
    wr_singlescale, where every vector carries its own copy of time."""
    columns = read_columns(path, 2 * count, error, merged)
    if any(np.any(columns[index] != columns[0]) for index in range(2, 2 * count, 2)):
        raise error(f"{path}: the time columns differ")
    return [columns[0], *columns[1::2]]


def node_name(vector):
    """'v(xpll.up)' and 'up' both give 'up'."""
    name = vector.strip().lower()
    name = re.sub(r"^v\((.*)\)$", r"\1", name)
    return name.rsplit(".", 1)[-1]


def read_named(path, names=(), key=str.lower, error=WaveError, merged=False):
    """{key(vector): column} of a wrdata file written with wr_singlescale and
    wr_vecnames. Each of names must be there once keyed."""
    header, data = _table(path, None, True, error, merged)
    waves = {key(name): data[:, index] for index, name in enumerate(header)}
    waves["time"] = data[:, 0]
    missing = [name for name in names if key(name) not in waves]
    if missing:
        raise error(f"{path}: no column for {', '.join(missing)}")
    return waves


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    """Times at which wave passes level in one direction, interpolated
    linearly. A sample exactly at level counts as below it."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulses(time, wave, level):
    """(rise, fall) of every stretch above level that begins and ends inside the record."""
    rises, falls = crossings(time, wave, level), crossings(time, wave, level, rising=False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found
