import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def report(tool, compute):
    """Prints each figure of compute() as 'name = value', or the error; returns the exit code."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# WAVEFORM INPUT

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time and one column per name."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read waveform ({error})") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {names}")
    time = table[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite sample")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


# EDGES AND PERIOD MEANS

def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, linearly interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _integral_to(time, values, at):
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    return np.interp(at, time, cumulative)


def period_means(time, values, edges):
    """Mean of values over each interval between successive edges; returns (interval ends, means)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two edges: no whole period to average")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("edges lie outside the waveform")
    area = _integral_to(time, values, edges)
    return edges[1:], np.diff(area) / np.diff(edges)


# SETTLING

def settle_time(ends, means, band, start):
    """Time from start until every later period mean stays within +-band."""
    outside = np.nonzero(np.abs(means) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(means) - 1:
        raise MeasureError(f"not settled: the last period mean is {means[-1]:.3e}, band {band:.3e}")
    return max(ends[last] - start, 0.0)


def mean_at(ends, means, at):
    """The mean of the last whole period that ends at or before at."""
    index = np.nonzero(ends <= at * (1 + 1e-9))[0]
    if index.size == 0:
        raise MeasureError(f"no whole period ends before {at:.3e} s")
    return means[index[-1]]


# SKEWS READ BACK

SKEWS_HEADER = ["device", "asked", "read"]


def skews_beside(waveform):
    return Path(waveform).with_name("skews.txt")


def read_skews(path):
    """Checks each delvto that the deck read back against the one it asked for; returns the count."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the skews ({error})") from None
    if not lines or lines[0].split() != SKEWS_HEADER:
        raise MeasureError(f"{path}: no header '{' '.join(SKEWS_HEADER)}'")
    count = 0
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: no read-back in '{line.strip()}'")
        device, asked, read = fields
        try:
            asked, read = float(asked), float(read)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed '{line.strip()}'") from None
        if abs(read - asked) > 1e-9 + 1e-6 * abs(asked):
            raise MeasureError(f"{path}:{number}: {device} holds delvto {read:g} where {asked:g} was asked")
        count += 1
    return count
