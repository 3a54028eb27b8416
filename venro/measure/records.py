import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from venro.measure import MeasureError


def checked(time, volts, label="record"):
    """Time and values as float arrays, refused when empty, unequal, not finite or not strictly increasing in time."""
    try:
        time = np.asarray(time, dtype=float)
        volts = np.asarray(volts, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label} does not hold numbers: {error}") from error
    if time.ndim != 1 or volts.ndim != 1:
        raise MeasureError(f"{label} must be one-dimensional, got shapes {time.shape} and {volts.shape}")
    if time.size == 0 or volts.size == 0:
        raise MeasureError(f"{label} is empty")
    if time.size != volts.size:
        raise MeasureError(f"{label} holds {time.size} times and {volts.size} values")
    if time.size < 3:
        raise MeasureError(f"{label} holds {time.size} samples, fewer than 3")
    for name, values in (("time", time), ("value", volts)):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{label} holds a {name} that is not finite ({values[bad[0]]}) at sample {bad[0]}")
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        raise MeasureError(f"{label} time does not increase after sample {backwards[0]} ({time[backwards[0]]:g} s)")
    return time, volts


def window(time, volts, start, stop, label="record"):
    """The samples from start to stop, which must lie inside the record."""
    time, volts = checked(time, volts, label)
    if not (math.isfinite(start) and math.isfinite(stop)) or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s does not lie inside {label}, "
                           f"{time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    return time[inside], volts[inside]


def uniform(time, volts, start, stop, step, label="record"):
    """The record resampled by a cubic spline on a grid of the given step from start to stop.

    A cubic is used because linear interpolation of the unequal steps of a transient leaves a
    floor near -50 dB in the spectrum, which is close to the rejection figures.
    """
    time, volts = checked(time, volts, label)
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"the resampling step must be a positive number of seconds, got {step!r}")
    window(time, volts, start, stop, label)
    count = int(round((stop - start) / step))
    if count < 16:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds {count} steps of {step:g} s, fewer than 16")
    grid = start + step * np.arange(count)
    lower = max(np.searchsorted(time, start) - 2, 0)
    upper = min(np.searchsorted(time, stop) + 2, time.size)
    return grid, CubicSpline(time[lower:upper], volts[lower:upper])(grid)


def read(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    The first column must be time, every named vector must be there once, and every row must
    hold one number a column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path} does not begin with a header of vector names after time: {lines[0][:80]!r}")
    for name in names:
        if header.count(name) != 1:
            raise MeasureError(f"{path} holds vector {name} {header.count(name)} times, expected once")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} holds {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number} does not parse: {line[:80]!r}") from error
    if not rows:
        raise MeasureError(f"{path} holds no data rows")

    table = np.array(rows)
    time = table[:, 0]
    columns = {}
    for name in names:
        _, columns[name] = checked(time, table[:, header.index(name)], f"{path.name} {name}")
    return time, columns
