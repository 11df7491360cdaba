"""Output sampled at each CLK rising edge, half a period after the cells switched, against the code.

Columns: time, vout = V(OUTN) - V(OUTP), vclk. The codes file holds the expected code at each
rising edge from the first, or `-` for an edge not judged. The endpoint line runs through the
judged samples at codes 0 and 255 (their means where there are several):
    LSB = (v255 - v0) / 255,   error_k = (v_k - v0) / LSB - code_k

Each major carry in the list (a one-LSB step that changes all four binary bits, 15 -> 16 or
128 -> 127) also gets its glitch impulse: the area between the output and an ideal step from the
sample before to the sample after, the step placed at CLK's falling edge plus the switching delay.
The delay is the median, over the list's large steps (64 codes or more), of the time from CLK's
falling edge to the output's half-way crossing.
"""
import numpy as np

from . import MeasureError
from . import wave


def read_codes(path):
    """Return a list of codes (int) and None for `-`, one per rising edge."""
    lines = wave.text_lines(path, "codes file")
    codes = []
    for lineno, line in enumerate(lines, start=1):
        word = line.split("#", 1)[0].strip()
        if not word:
            continue
        if word == "-":
            codes.append(None)
            continue
        try:
            code = int(word)
        except ValueError:
            raise MeasureError(f"codes file {path} line {lineno}: {word!r} is not a code or -") \
                from None
        if not 0 <= code <= 255:
            raise MeasureError(f"codes file {path} line {lineno}: {code} is outside 0..255")
        codes.append(code)
    if not codes:
        raise MeasureError(f"codes file {path} has no codes")
    return codes


def sampled_error(t, vout, vclk, codes):
    """Return err_lsb (worst |error|), n_samples (judged) and the per-sample errors."""
    edges = wave.rising_edges(t, vclk, "vclk")
    if len(edges) < len(codes):
        raise MeasureError(f"{len(edges)} CLK rising edges in the record, {len(codes)} codes")
    edges = edges[:len(codes)]
    judged = [(e, c) for e, c in zip(edges, codes) if c is not None]
    if not judged:
        raise MeasureError("no edge is judged")
    te = np.array([e for e, _ in judged])
    code = np.array([c for _, c in judged], dtype=float)
    v = np.interp(te, t, vout)
    if not np.any(code == 0) or not np.any(code == 255):
        raise MeasureError("the judged codes need both 0 and 255 for the endpoint line")
    v0 = float(np.mean(v[code == 0]))
    v255 = float(np.mean(v[code == 255]))
    if not v255 > v0:
        raise MeasureError(f"output does not rise with code: v(255) - v(0) = {v255 - v0:.4g} V "
                           "(swapped polarity?)")
    lsb = (v255 - v0) / 255.0
    err = (v - v0) / lsb - code
    return {"err_lsb": float(np.max(np.abs(err))), "n_samples": len(code), "errors": err}


def is_carry(a, b):
    """A one-LSB step across which all four binary bits change."""
    return abs(a - b) == 1 and (a ^ b) & 0xF == 0xF


def glitch_impulses(t, vout, vclk, codes, large=64):
    """Return the switching delay (s) and [(a, b, area in V s)] for every carry a -> b in codes."""
    edges, falls = wave.clock_edges(t, vclk, "vclk")
    if len(edges) < len(codes):
        raise MeasureError(f"{len(edges)} CLK rising edges in the record, {len(codes)} codes")

    # steps between judged samples, each with the CLK fall inside it
    steps = []
    for k in range(1, len(codes)):
        a, b = codes[k - 1], codes[k]
        if a is None or b is None:
            continue
        start, stop = edges[k - 1], edges[k]
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} CLK falling edges between samples {k - 1} and {k}")
        steps.append((a, b, start, stop, float(inside[0])))

    if not any(is_carry(a, b) for a, b, *_ in steps):
        return None, []

    # switching delay from the large steps
    delays = []
    for a, b, start, stop, fall in steps:
        if abs(b - a) < large:
            continue
        v0, v1 = np.interp([start, stop], t, vout)
        window = (t >= start) & (t <= stop)
        cross, _ = wave.crossings(t[window], vout[window], 0.5 * (v0 + v1))
        if len(cross) == 0:
            raise MeasureError(f"the output never crosses half-way in the step {a} -> {b}")
        delays.append(cross[0] - fall)
    if not delays:
        raise MeasureError(f"no step of {large} codes or more to find the switching delay")
    delay = float(np.median(delays))

    glitches = []
    for a, b, start, stop, fall in steps:
        if not is_carry(a, b):
            continue
        window = (t >= start) & (t <= stop)
        tw = np.concatenate(([start], t[window], [stop]))
        vw = np.interp(tw, t, vout)
        step_at = fall + delay
        ideal = np.where(tw < step_at, vw[0], vw[-1])
        glitches.append((a, b, wave.area(tw, vw - ideal)))
    return delay, glitches


def run(path, codes_path):
    codes = read_codes(codes_path)
    _, data = wave.read(path, 3, "func waveform")
    t, vout, vclk = data[:, 0], data[:, 1], data[:, 2]
    r = sampled_error(t, vout, vclk, codes)
    figures = {"err_lsb": r["err_lsb"], "n_samples": r["n_samples"]}
    delay, glitches = glitch_impulses(t, vout, vclk, codes)
    if glitches:
        figures["switch_delay_ns"] = delay * 1e9
        for a, b, impulse in glitches:
            figures[f"glitch_{a}_{b}_pvs"] = impulse * 1e12
        figures["glitch_max_pvs"] = max(abs(g[2]) for g in glitches) * 1e12
    return figures
