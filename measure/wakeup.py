"""Wake-up time from power-down release to within 0.5 LSB of mid-scale (R4).

Columns: time, va = V(AVDD) - V(OUTP), vb = V(AVDD) - V(OUTN), vclk. The reference run has PD low
throughout at code 0x80. Each output is sampled at CLK's rising edges, so a ripple at the clock rate
is not an error.
    target = mean of the reference's last 20 samples, per side
    LSB = target / 128 for va (IOP sinks 128 units at 0x80), target / 127 for vb
    t_wake = first sample from which every sample is within 0.5 LSB on both sides, less the release
             time. If the last sample is outside, the run's end is taken, so an output that never
             settles fails its limit instead of reading as zero.
    final_err_lsb = worst |mean of the last 20 samples - target| / LSB

With toggle and toggle_ref the codes move about mid-scale from the next CLK rising edge in both runs.
The figures above then use the samples up to that edge, and the n_toggle samples after it give
    toggle_err_lsb = worst |wake sample - reference sample| / LSB
A reference whose toggled samples span less than one LSB shows no toggling and is refused.
"""
import numpy as np

from . import MeasureError
from . import wave

UNITS = (128, 127)     # units sunk at IOP and at ION for code 0x80
N_FINAL = 20


def sample(t, va, vb, vclk, what):
    edges = wave.rising_edges(t, vclk, f"{what} vclk")
    edges = edges[(edges >= t[0]) & (edges <= t[-1])]
    if len(edges) < N_FINAL:
        raise MeasureError(f"{what} has {len(edges)} CLK rising edges; needs at least {N_FINAL}")
    return edges, np.interp(edges, t, va), np.interp(edges, t, vb)


def split(edges, levels, toggle, n_toggle, what):
    """Samples up to the toggling edge, and the n_toggle samples after it."""
    if toggle is None:
        return (edges, *levels), None
    period = float(np.median(np.diff(edges)))
    before = edges <= toggle + period / 2
    after = np.nonzero(~before)[0][:n_toggle]
    if len(after) < n_toggle:
        raise MeasureError(f"{what} has {len(after)} samples after the toggling starts at "
                           f"{toggle:g} s; needs {n_toggle}")
    return (edges[before], *(v[before] for v in levels)), [v[after] for v in levels]


def wake_time(wake, ref, release, toggle=None, toggle_ref=None, n_toggle=16):
    """wake, ref: (t, va, vb, vclk) arrays. Return t_wake_us, final_err_lsb (and toggle_err_lsb)."""
    if (toggle is None) != (toggle_ref is None):
        raise MeasureError("toggling needs its start in both runs")
    re, ra, rb = sample(*ref, "reference run")
    (re, ra, rb), ref_toggled = split(re, (ra, rb), toggle_ref, n_toggle, "reference run")
    if len(re) < N_FINAL:
        raise MeasureError(f"reference run has {len(re)} samples before toggling; needs {N_FINAL}")
    te, wa, wb = sample(*wake, "wake run")
    (te, wa, wb), wake_toggled = split(te, (wa, wb), toggle, n_toggle, "wake run")
    t_end = float(wake[0][-1]) if toggle is None else float(te[-1])
    if not wake[0][0] <= release < t_end:
        raise MeasureError(f"release time {release:g} s is outside the wake run")
    targets = (float(np.mean(ra[-N_FINAL:])), float(np.mean(rb[-N_FINAL:])))
    lsbs = []
    for target, units in zip(targets, UNITS):
        if not target > 0:
            raise MeasureError(f"reference output {target:.4g} V is not positive: no current in "
                               "the reference run (or swapped sides)")
        lsbs.append(target / units)
    after = te > release
    if not np.any(after):
        raise MeasureError("no CLK rising edge after the release time")
    te, wa, wb = te[after], wa[after], wb[after]
    inside = (np.abs(wa - targets[0]) <= 0.5 * lsbs[0]) & (np.abs(wb - targets[1]) <= 0.5 * lsbs[1])
    if not inside[-1]:
        t_wake = t_end - release
    else:
        outside = np.nonzero(~inside)[0]
        first = outside[-1] + 1 if len(outside) else 0
        t_wake = float(te[first]) - release
    if len(wa) < N_FINAL:
        raise MeasureError(f"only {len(wa)} samples after release; needs at least {N_FINAL}")
    final = max(abs(np.mean(w[-N_FINAL:]) - target) / lsb
                for w, target, lsb in zip((wa, wb), targets, lsbs))
    figures = {"t_wake_us": t_wake * 1e6, "final_err_lsb": float(final)}
    if toggle is not None:
        for r, lsb in zip(ref_toggled, lsbs):
            if np.ptp(r) < lsb:
                raise MeasureError("the reference run shows no toggling: its toggled samples span "
                                   f"{np.ptp(r) / lsb:.3g} LSB")
        figures["toggle_err_lsb"] = float(max(np.max(np.abs(w - r)) / lsb for w, r, lsb
                                              in zip(wake_toggled, ref_toggled, lsbs)))
    return figures


def run(path, ref_path, release, toggle=None, toggle_ref=None, n_toggle=16):
    _, w = wave.read(path, 4, "wake-up waveform")
    _, r = wave.read(ref_path, 4, "reference waveform")
    return wake_time(tuple(w[:, i] for i in range(4)), tuple(r[:, i] for i in range(4)), release,
                     toggle, toggle_ref, n_toggle)
