"""Reading ngspice wrdata files and finding edges in them."""

import math
import os
import sys
from pathlib import Path

import numpy


class WaveformError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_file(name, argv):
    """The file named on the command line, else NAME in the signoff run folder."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError(f"no file given and SIGNOFF_DIR is not set, so {name} can't be found")
    return Path(folder) / name


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.

    Every wanted name must be a column, every row must hold a number in every column, and time must rise.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} does not exist; the simulation wrote no waveform")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds {max(len(lines) - 1, 0)} rows, too few to measure")
    header = [word.lower() for word in lines[0]]
    if missing := [name for name in names if name.lower() not in header]:
        raise WaveformError(f"{path} has no column {', '.join(missing)} (columns: {' '.join(header)})")
    try:
        table = numpy.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: a row is not numeric ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not have the {len(header)} columns of its header")
    if not numpy.all(numpy.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time does not rise from row to row")
    return {name: table[:, header.index(name.lower())] for name in ["time", *names] if name.lower() in header}


def crossings(time, values, level, rising):
    """Times at which values cross level in the given direction, by linear interpolation."""
    above = values > level
    if rising:
        steps = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = numpy.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for index in steps:
        share = (level - values[index]) / (values[index + 1] - values[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return numpy.array(found)


def at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(numpy.interp(instant, time, values))


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf
