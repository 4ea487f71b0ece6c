import pathlib

import numpy as np

from common import BenchError


class EdgeError(BenchError):
    pass


def load_wrdata(path, signals):
    """Return time and one array per signal from a wrdata file of (time, value) column pairs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise EdgeError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise EdgeError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * signals:
        raise EdgeError(f"{path}: {data.shape[1]} columns, expected {2 * signals}")
    if not np.all(np.isfinite(data)):
        raise EdgeError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise EdgeError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(signals)]


def crossings(time, value, level, rising=True):
    """Times where value crosses level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise EdgeError("time and value must be equal arrays of two or more samples")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cycles_per_period(clock_edges, divider_edges):
    """Clock edges in each half-open interval between consecutive divider edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise EdgeError("fewer than two divider edges")
    if clock_edges.size == 0 or clock_edges[0] > divider_edges[0] or clock_edges[-1] < divider_edges[-1]:
        raise EdgeError("clock edges do not span the divider periods")
    positions = np.searchsorted(clock_edges, divider_edges, side="left")
    return np.diff(positions)


def count_cycles(path, vdd, clock_rising=True, divider_rising=True, skip=0):
    """VCO cycles in each divider period, from a wrdata file holding the clock then the divider."""
    time, (clock, divider) = load_wrdata(path, 2)
    clock_edges = crossings(time, clock, vdd / 2, clock_rising)
    divider_edges = crossings(time, divider, vdd / 2, divider_rising)
    return cycles_per_period(clock_edges, divider_edges[skip:])
