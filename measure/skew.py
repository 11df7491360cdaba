"""Switching instants of single cells on dac_core's output charge, and their spread.

Two records of one deck: in the toggled record each watched line in turn leaves its held level for
one clock, and in the held record every line holds. Columns by name: v(clk), i_out = I_OP - I_ON
(A), and v(t14), v(b3) ... for the watched lines. The difference d of the two i_out is the toggled
cell's own step, with its own feed-through. Each line change is latched at the next CLK fall t_f,
and at each such fall the step runs from i0, the mean of d over [t_f - pre, t_f + lead], to i1, the
mean of d over the last tail of the window [t_f - pre, t_f + span]. The instant is that of the ideal
step that delivers the same charge over the window:

    t_sw = t_f + span - integral(d - i0) / (i1 - i0)

It is where the final slope of the integrated difference, drawn back, meets zero, and it is the 50 %
point of a clean edge. Unlike the 50 % crossing it does not move with a spike whose charge returns
within the window. Each record is integrated on its own time points, so the two runs' steps need
not match. Figures: each cell's delay from CLK's fall in both directions of its line, and the
spread of all of them.
"""
import re

import numpy as np

from . import MeasureError
from . import wave

UNITS = {**{f"t{k}": 16 for k in range(15)}, "b3": 8, "b2": 4, "b1": 2, "b0": 1}
STEP_TOLERANCE = 0.25        # a cell's step against its weight's share of the unary cells' mean
MIN_SWING = 0.3              # V, a line or the clock that moves
PRE = 0.4e-9
LEAD = 0.1e-9
SPAN = 2.4e-9
TAIL = 0.4e-9
CLOCK_MATCH = 5e-12          # the two records' CLK falls


def columns(path, what):
    names, data = wave.read(path, 4, what)
    index = {name.lower(): j for j, name in enumerate(names)}
    for need in ("v(clk)", "i_out"):
        if need not in index:
            raise MeasureError(f"{what} {path} has no column {need}")
    lines = {}
    for name, j in index.items():
        match = re.fullmatch(r"v\(([tb]\d+)\)", name)
        if match and match.group(1) in UNITS:
            lines[match.group(1)] = data[:, j]
    if not lines:
        raise MeasureError(f"{what} {path} has no watched line column (v(t14), v(b0) ...)")
    t = data[:, 0]
    return t, data[:, index["v(clk)"]], data[:, index["i_out"]], lines


def charge(t, y, start, stop):
    """Integral of y from start to stop, its ends interpolated."""
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the record does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return wave.area(tt, yy)


def line_edges(t, v, name):
    """(time, rises) of the line's changes through the middle of its swing."""
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo < MIN_SWING:
        raise MeasureError(f"line {name} does not move in the toggled record")
    times, rises = wave.crossings(t, v, 0.5 * (lo + hi))
    if np.count_nonzero(rises) != 1 or np.count_nonzero(~rises) != 1:
        raise MeasureError(f"line {name} changes {len(times)} times, not once each way")
    return list(zip(times, rises))


def instant(toggled, held, t_fall, name):
    """(t_sw - t_fall, step) of the difference of the two records at the CLK fall t_fall (s)."""
    start, stop = t_fall - PRE, t_fall + SPAN

    def difference(a, b):
        return (charge(*toggled, a, b) - charge(*held, a, b)) / (b - a)

    i0 = difference(start, t_fall + LEAD)
    i1 = difference(stop - TAIL, stop)
    step = i1 - i0
    if step == 0.0:
        raise MeasureError(f"{name} does not step at the CLK fall at {t_fall * 1e9:.3f} ns")
    total = (charge(*toggled, start, stop) - charge(*held, start, stop)) - i0 * (stop - start)
    t_sw = stop - total / step
    if not t_fall + LEAD < t_sw < stop - TAIL:
        raise MeasureError(f"{name} switches at {t_sw * 1e9:.3f} ns, outside the window after the "
                           f"CLK fall at {t_fall * 1e9:.3f} ns")
    return t_sw - t_fall, step


def run(toggled_path, held_path):
    t, clk, out, lines = columns(toggled_path, "toggled record")
    t_held, clk_held, out_held, lines_held = columns(held_path, "held record")
    if sorted(lines_held) != sorted(lines):
        raise MeasureError("the two records hold different lines")
    for name, v in lines_held.items():
        if np.max(v) - np.min(v) >= MIN_SWING:
            raise MeasureError(f"line {name} moves in the held record")
    _, falls = wave.clock_edges(t, clk, "CLK")
    _, falls_held = wave.clock_edges(t_held, clk_held, "CLK of the held record")
    if len(falls) != len(falls_held) or np.any(np.abs(falls - falls_held) > CLOCK_MATCH):
        raise MeasureError("the two records' CLK falls differ")

    # each line change is latched at the next CLK fall, one line a fall
    changes = []
    for name, v in lines.items():
        for t_change, rises in line_edges(t, v, name):
            later = falls[falls > t_change]
            if len(later) == 0:
                raise MeasureError(f"line {name} changes at {t_change * 1e9:.3f} ns, after the last CLK fall")
            changes.append((float(later[0]), name, bool(rises)))
    changes.sort()
    for (a, first, _), (b, second, _) in zip(changes, changes[1:]):
        if a == b:
            raise MeasureError(f"lines {first} and {second} switch at the same CLK fall at {a * 1e9:.3f} ns")

    toggled, held = (t, out), (t_held, out_held)
    delays, steps = {}, {}
    for t_fall, name, rises in changes:
        direction = "rise" if rises else "fall"
        delay, step = instant(toggled, held, t_fall, f"{name.upper()} ({direction})")
        if (step > 0) != rises:
            raise MeasureError(f"{name.upper()}'s line {direction}s and I_OP - I_ON steps by "
                               f"{step * 1e6:.4g} uA (swapped outputs)")
        delays[name, direction] = delay
        steps[name, direction] = abs(step)

    unary = [s for (name, _), s in steps.items() if UNITS[name] == 16]
    if not unary:
        raise MeasureError("no unary line is watched, so no step to weigh the others against")
    unit = float(np.mean(unary)) / 16
    for (name, direction), s in steps.items():
        share = s / (unit * UNITS[name])
        if abs(share - 1) > STEP_TOLERANCE:
            raise MeasureError(f"{name.upper()} ({direction}) steps by {share:.3g} of its weight's share "
                               "of the unary cells' mean step")

    result = {"edges": len(changes), "step_unit_ua": unit * 1e6}
    order = sorted(lines, key=lambda name: (name[0] == "b", -int(name[1:])))
    for name in order:
        for direction in ("rise", "fall"):
            result[f"tsw_{name}_{direction}_ns"] = delays[name, direction] * 1e9
    values = np.array(list(delays.values()))
    for direction in ("rise", "fall"):
        one = np.array([d for (_, way), d in delays.items() if way == direction])
        result[f"skew_{direction}_ps"] = float(np.ptp(one)) * 1e12
    rise = np.mean([d for (_, way), d in delays.items() if way == "rise"])
    fall = np.mean([d for (_, way), d in delays.items() if way == "fall"])
    result["direction_ps"] = float(rise - fall) * 1e12
    result["skew_ps"] = float(np.ptp(values)) * 1e12
    return result
