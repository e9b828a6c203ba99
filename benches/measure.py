"""Waveform measurements"""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns=None):
    """Read an ngspice wrdata file: pairs of (time, value) columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal or odd width")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    values = data[:, 1::2]
    if columns is not None and values.shape[1] != columns:
        raise MeasureError(f"{path}: {values.shape[1]} signals, expected {columns}")
    if values.shape[1] == 1:
        return time, values[:, 0]
    return time, values


def crossings(time, value, level, rising=True):
    """Linearly interpolated times where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be equal 1-D arrays")
    before, after = value[:-1], value[1:]
    if rising:
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    share = -before[hits] / (after[hits] - before[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def frequency(times):
    """Frequency from the mean period of consecutive crossing times."""
    times = np.asarray(times, dtype=float)
    if times.size < 3:
        raise MeasureError(f"{times.size} crossings, need at least 3")
    periods = np.diff(times)
    if np.any(periods <= 0):
        raise MeasureError("crossing times not increasing")
    return (times.size - 1) / (times[-1] - times[0])


def phase_at(edges, instants):
    """DCO phase in cycles at each instant, counted from the first edge."""
    edges = np.asarray(edges, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if edges.size < 2:
        raise MeasureError("need at least two DCO edges")
    if np.any(instants < edges[0]) or np.any(instants > edges[-1]):
        raise MeasureError("instant outside the span of DCO edges")
    index = np.searchsorted(edges, instants, side="right") - 1
    index = np.minimum(index, edges.size - 2)
    share = (instants - edges[index]) / (edges[index + 1] - edges[index])
    return index + share


def wrap(cycles):
    """Wrap a phase in cycles into [-1/2, 1/2)."""
    return np.mod(np.asarray(cycles, dtype=float) + 0.5, 1.0) - 0.5


def tracking_error(dco_edges, ref_edges, fcw, start, offset):
    """Wrapped phase error of the DCO against an ideal reference of FCW cycles per period.

    The reference phase is loaded at ref edge `start` from the DCO phase plus `offset`,
    as the logic's zero-phase restart does; positive error means the DCO lags.
    """
    phase = phase_at(dco_edges, ref_edges)
    steps = np.arange(ref_edges.size) - start
    reference = phase[start] + offset + fcw * steps
    return wrap(reference - phase)


def print_figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no value")
    print(f"{name} = {value:.6g}")
