"""Setup and hold of the switch drivers' latches.

Columns: time, ck (the 3.3 V latch clock), then each driver's latch input (0..AVDD). The latch is
opaque while CK is high, so a new code must arrive after CK's rise (hold) and before its fall
(setup). For a data transition at t after CK's first rise:
    last CK edge a rise at t_r, next fall at t_f:   hold = t - t_r,   setup = t_f - t
    last CK edge a fall at t_f (latch open):        setup = t_f - t (negative),
                                                    hold = t - t_r of the rise before it
The figures are the least over every transition of every driver.
"""
import numpy as np

from . import MeasureError
from . import wave


def latch_clock(t, ck):
    """CK's edges, whether each rises, and its first rise; refused under a 1 V swing."""
    lo, hi = float(np.min(ck)), float(np.max(ck))
    if hi - lo < 1.0:
        raise MeasureError(f"CK swings only {hi - lo:.3g} V: no latch clock in the record")
    edges, rising = wave.crossings(t, ck, 0.5 * (lo + hi))
    if not np.any(rising):
        raise MeasureError("CK never rises in the record")
    return edges, rising, edges[np.argmax(rising)]


def margins(t, ck, data):
    """Return (setup, hold) in seconds, the worst over every transition of every data column."""
    edges, rising, first_rise = latch_clock(t, ck)
    setups, holds = [], []
    for j, d in enumerate(data.T):
        dlo, dhi = float(np.min(d)), float(np.max(d))
        if dhi - dlo < 1.0:
            continue                        # this line never switched in the record
        times, _ = wave.crossings(t, d, 0.5 * (dlo + dhi))
        for tx in times[times > first_rise]:
            k = np.searchsorted(edges, tx) - 1          # the last CK edge before the transition
            if rising[k]:
                if k + 1 >= len(edges):
                    raise MeasureError(f"driver column {j}: a transition at {tx:.4g} s has no CK fall "
                                       "after it in the record (truncated?)")
                holds.append(tx - edges[k])
                setups.append(edges[k + 1] - tx)
            else:
                setups.append(edges[k] - tx)
                holds.append(tx - edges[k - 1])
    if not setups:
        raise MeasureError("no data line switched after CK's first rise: nothing to time")
    return min(setups), min(holds)


def run(path):
    names, data = wave.read(path, 3, "latch timing")
    setup, hold = margins(data[:, 0], data[:, 1], data[:, 2:])
    return {"latch_setup_ns": setup * 1e9, "latch_hold_ns": hold * 1e9}


def window(t, clk, ck, pins, latched, hold=0.2e-9, setup=0.5e-9):
    """The latches' window as seen at ctrl's pins, after CLK's rise, in seconds.

    clk is ctrl's clock, ck the latch clock (CK's sense), pins the T/B lines at ctrl's outputs and
    latched the same lines at the latches' inputs, column for column. A line's pin-to-latch delay
    is taken from its last pin crossing before each crossing at the latch. Returns (early, late,
    first, last): the earliest pin arrival that keeps the hold margin, the latest that keeps the
    setup margin, and the earliest and latest arrivals seen.
    """
    clock_rises = wave.rising_edges(t, clk, "CLK")
    edges, rising, first_rise = latch_clock(t, ck)
    pin_level = 0.5 * (float(np.min(clk)) + float(np.max(clk)))
    early, late, arrivals = [], [], []
    for j in range(pins.shape[1]):
        d = latched[:, j]
        dlo, dhi = float(np.min(d)), float(np.max(d))
        if dhi - dlo < 1.0:
            continue
        pin_times, _ = wave.crossings(t, pins[:, j], pin_level)
        times, _ = wave.crossings(t, d, 0.5 * (dlo + dhi))
        for tx in times[times > first_rise]:
            before = pin_times[pin_times < tx]
            if len(before) == 0:
                raise MeasureError(f"line {j}: the latch input moved at {tx:.4g} s with no pin edge before it")
            tp = before[-1]
            clock = clock_rises[clock_rises < tp]
            if len(clock) == 0:
                raise MeasureError(f"line {j}: a pin edge at {tp:.4g} s comes before CLK's first rise")
            k = np.searchsorted(edges, tx) - 1
            if k < 1 or k + 1 >= len(edges):
                raise MeasureError(f"line {j}: a transition at {tx:.4g} s lacks a CK edge on one side")
            rise, fall = (edges[k], edges[k + 1]) if rising[k] else (edges[k - 1], edges[k])
            delay = tx - tp
            early.append(rise + hold - delay - clock[-1])
            late.append(fall - setup - delay - clock[-1])
            arrivals.append(tp - clock[-1])
    if not arrivals:
        raise MeasureError("no line switched at the latches after CK's first rise: nothing to time")
    return max(early), min(late), min(arrivals), max(arrivals)


def run_window(path, lines=19):
    """window_early_ns, window_late_ns, line_first_ns, line_last_ns from a window bench record.

    Columns: time, CLK, CK (CK's sense), the lines at ctrl's pins, then the same lines at the
    latches' inputs.
    """
    names, data = wave.read(path, 3 + 2 * lines, "latch window")
    if len(names) != 3 + 2 * lines:
        raise MeasureError(f"latch window file {path} has {len(names)} columns, expects {3 + 2 * lines}")
    early, late, first, last = window(data[:, 0], data[:, 1], data[:, 2], data[:, 3:3 + lines],
                                      data[:, 3 + lines:])
    return {"window_early_ns": early * 1e9, "window_late_ns": late * 1e9,
            "line_first_ns": first * 1e9, "line_last_ns": last * 1e9}
