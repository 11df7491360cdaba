"""Switching instant of a cell on delivered charge.

Columns by name: v(clk), i_unary and some of i_w8 .. i_w1, each a cell's I_OP - I_ON (A). The record
with the monitored sources off holds the C_GD feed-through and is subtracted first. At each CLK fall
the step runs from i0, the mean over [t_f - pre, t_f + lead], to i1, the mean over the last tail of
[t_f - pre, t_f + span]. The ideal step that delivers the same charge switches at

    t_sw = t_f + span - integral(i - i0) / (i1 - i0)

This is the 50 % point of a clean edge, and unlike the 50 % crossing it does not move with a spike
whose charge returns within the window. A binary cell's skew is its t_sw less the unary cell's, and
its figure is the edge of larger magnitude, sign kept (positive: the binary cell is later).
"""
import numpy as np

from . import MeasureError
from . import wave

UNARY = "i_unary"
WEIGHTS = {"i_w8": 8, "i_w4": 4, "i_w2": 2, "i_w1": 1}
UNITS_UNARY = 16
STEP_TOLERANCE = 0.25        # allowed error of a step against its weight's share
PRE = 0.4e-9
LEAD = 0.1e-9
SPAN = 2.4e-9
TAIL = 0.4e-9


def columns(path, what):
    names, data = wave.read(path, 3, what)
    index = {name.lower(): j for j, name in enumerate(names)}
    for need in ("v(clk)", UNARY):
        if need not in index:
            raise MeasureError(f"{what} {path} has no column {need}")
    cells = [name for name in WEIGHTS if name in index]
    if not cells:
        raise MeasureError(f"{what} {path} has no binary cell column ({', '.join(WEIGHTS)})")
    return data, index, cells


def integral(t, y, start, stop):
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return wave.area(tt, yy)


def switching_instant(t, i, t_fall, name):
    """(t_sw, step) of one cell's net current i at the CLK fall t_fall."""
    start, stop = t_fall - PRE, t_fall + SPAN
    i0 = wave.mean_over(t, i, start, t_fall + LEAD)
    i1 = wave.mean_over(t, i, stop - TAIL, stop)
    step = i1 - i0
    if step == 0.0:
        raise MeasureError(f"{name} does not switch at the CLK fall at {t_fall * 1e9:.3f} ns")
    t_sw = stop - integral(t, i - i0, start, stop) / step
    if not t_fall + LEAD < t_sw < stop - TAIL:
        raise MeasureError(f"{name} switches at {t_sw * 1e9:.3f} ns, outside the window after the "
                           f"CLK fall at {t_fall * 1e9:.3f} ns")
    return t_sw, step


def skews(t, clk, net, cells):
    """Per edge: the unary cell's delay from CLK's fall, and each binary cell's skew (s)."""
    lo, hi = float(np.min(clk)), float(np.max(clk))
    if hi - lo < 0.3:
        raise MeasureError(f"CLK swings only {hi - lo:.3g} V: no clock in the record")
    times, rising = wave.crossings(t, clk, 0.5 * (lo + hi))
    falls = [tf for tf in times[~rising] if tf - PRE >= t[0] and tf + SPAN <= t[-1]]
    if not falls:
        raise MeasureError("no CLK fall with a whole window in the record")
    edges = []
    for tf in falls:
        t_unary, step_unary = switching_instant(t, net[UNARY], tf, UNARY)
        skew = {}
        for name in cells:
            t_sw, step = switching_instant(t, net[name], tf, name)
            share = step / step_unary
            want = WEIGHTS[name] / UNITS_UNARY
            if share <= 0:
                raise MeasureError(f"{name} steps against the unary cell at {tf * 1e9:.3f} ns "
                                   "(swapped outputs)")
            if abs(share / want - 1) > STEP_TOLERANCE:
                raise MeasureError(f"{name} steps by {share:.3g} of the unary cell, not {want:.3g}")
            skew[name] = t_sw - t_unary
        edges.append((t_unary - tf, skew))
    return edges


def run(on_path, off_path):
    on, index, cells = columns(on_path, "sources-on record")
    off, index_off, cells_off = columns(off_path, "sources-off record")
    if cells_off != cells:
        raise MeasureError("the two records hold different cells")
    t = on[:, 0]
    t_off = off[:, 0]
    if t_off[0] > t[0] or t_off[-1] < t[-1]:
        raise MeasureError("the sources-off record does not cover the sources-on record")
    net = {}
    for name in [UNARY] + cells:
        net[name] = on[:, index[name]] - np.interp(t, t_off, off[:, index_off[name]])
    edges = skews(t, on[:, index["v(clk)"]], net, cells)

    result = {"edges": len(edges),
              "tsw_unary_ns": max(delay for delay, _ in edges) * 1e9}
    worst = 0.0
    for name in cells:
        values = [skew[name] for _, skew in edges]
        pick = max(values, key=abs)
        result[f"skew_{name[2:]}_ps"] = pick * 1e12
        worst = max(worst, abs(pick))
    result["skew_ps"] = worst * 1e12
    return result
