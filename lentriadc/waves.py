"""Waveforms written by ngspice's wrdata, and the conversions found in them."""

import math
from dataclasses import dataclass
from typing import Optional


class WavesError(ValueError):
    """A waveform file that is missing, truncated or cannot be read."""


def column_name(vector):
    """v(xadc.xcore.compclk) is read as compclk, v(code0) as code0."""
    name = vector.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def read_wrdata(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to list of floats, the scale under 'time'.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WavesError(f"cannot read {path}: {error}") from error
    if not header:
        raise WavesError(f"{path}: empty file")
    names = ["time"] + [column_name(name) for name in header[1:]]
    if len(set(names)) != len(names):
        raise WavesError(f"{path}: two columns share a name in {' '.join(header)}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(rows, 2):
        if len(fields) != len(names):
            raise WavesError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise WavesError(f"{path}:{number}: {error}") from error
            if not math.isfinite(value):
                raise WavesError(f"{path}:{number}: {field} is not finite")
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise WavesError(f"{path}: fewer than two time points")
    for name in required:
        if name.lower() not in columns:
            raise WavesError(f"{path}: no column {name}")
    return columns


def crossings(time, values, threshold, rising=True):
    """Times at which values cross threshold in one direction, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < threshold <= after or not rising and before > threshold >= after:
            share = (threshold - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    """Linear interpolation of values at one instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise WavesError(f"instant {instant:g} s is outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


@dataclass
class Conversion:
    start: float
    end: float
    code: Optional[int]
    comparisons: int
    eoc_margin: float


def conversions(columns, period, track, count, threshold, comparator_clock="compclk",
                eoc="eoc", code_prefix="code", bits=10, first_start=0.0):
    """Split the record into conversions of one sample-clock period each.

    Conversion n starts where the sample clock falls, at first_start + n*period + track,
    and ends where it rises again. Its code is read from the code outputs at the first
    rising eoc inside it, and is None where eoc did not rise. Its comparisons are the
    rising edges of the comparator clock inside it, and its margin runs from eoc rising
    to the end.
    """
    time = columns["time"]
    clock_edges = crossings(time, columns[comparator_clock], threshold)
    eoc_edges = crossings(time, columns[eoc], threshold)
    result = []
    for number in range(count):
        start = first_start + number * period + track
        end = first_start + (number + 1) * period
        if end > time[-1]:
            raise WavesError(f"conversion {number} ends at {end:g} s, after the record")
        edges = [edge for edge in clock_edges if start < edge < end]
        rises = [edge for edge in eoc_edges if start < edge < end]
        code = None
        if rises:
            code = 0
            for bit in range(bits):
                level = value_at(time, columns[f"{code_prefix}{bit}"], rises[0])
                code |= (level > threshold) << bit
        margin = end - rises[0] if rises else -math.inf
        result.append(Conversion(start, end, code, len(edges), margin))
    return result
