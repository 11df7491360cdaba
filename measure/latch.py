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


def margins(t, ck, data):
    """Return (setup, hold) in seconds, the worst over every transition of every data column."""
    lo, hi = float(np.min(ck)), float(np.max(ck))
    if hi - lo < 1.0:
        raise MeasureError(f"CK swings only {hi - lo:.3g} V: no latch clock in the record")
    edges, rising = wave.crossings(t, ck, 0.5 * (lo + hi))
    if not np.any(rising):
        raise MeasureError("CK never rises in the record")
    first_rise = edges[np.argmax(rising)]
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
