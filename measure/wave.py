import math

import numpy as np

from . import MeasureError


def text_lines(path, what):
    """The lines of a small text file, or MeasureError naming what it is."""
    try:
        with open(path) as f:
            return f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"{what} {path}: {e.strerror or e}") from None


def read(path, ncols, what="waveform"):
    """(names, data) of an ngspice wrdata file (wr_singlescale, wr_vecnames), at least ncols wide."""
    lines = [ln for ln in text_lines(path, f"{what} file") if ln.strip()]
    if not lines:
        raise MeasureError(f"{what} file {path} is empty")
    names = lines[0].split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{what} file {path} has no header of vector names (set wr_vecnames)")
    if len(names) < ncols:
        raise MeasureError(f"{what} file {path} has {len(names)} columns, needs {ncols}")
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{what} file {path} line {lineno}: {len(words)} values, "
                               f"header has {len(names)}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise MeasureError(f"{what} file {path} line {lineno}: not a number") from None
        if not all(math.isfinite(v) for v in row):
            raise MeasureError(f"{what} file {path} line {lineno}: NaN or infinity")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{what} file {path} has a header but no rows")
    data = np.array(rows, dtype=float)
    scale = data[:, 0]
    if len(scale) > 1 and not np.all(np.diff(scale) > 0):
        i = int(np.argmin(np.diff(scale) > 0))
        raise MeasureError(f"{what} file {path}: the scale does not rise at line {i + 3}")
    return names, data


def crossings(t, v, level):
    """Times at which v crosses level either way (linear interpolation), and whether each rises."""
    above = v >= level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx]), above[idx + 1]


def clock_edges(t, v, what="clock"):
    """(rises, falls): times at which v crosses the middle of its range, refused under a 0.3 V swing."""
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo < 0.3:
        raise MeasureError(f"{what} swings only {hi - lo:.3g} V: no clock in the record")
    times, rising = crossings(t, v, 0.5 * (lo + hi))
    return times[rising], times[~rising]


def rising_edges(t, v, what="clock"):
    """Times at which v rises through the middle of its range, refused under a 0.3 V swing."""
    return clock_edges(t, v, what)[0]


def area(t, y):
    """Trapezoidal integral of y over the whole of t."""
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def mean_over(t, y, start, stop):
    """Mean of y over the points of t within start .. stop, refused with fewer than two."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return area(t[inside], y[inside]) / (t[inside][-1] - t[inside][0])
