"""Output sampled at each CLK rising edge, half a period after the cells switched, against the code.

Columns: time, vout = V(OUTN) - V(OUTP), vclk. The codes file holds the expected code at each
rising edge from the first, or `-` for an edge not judged. The endpoint line runs through the
judged samples at codes 0 and 255 (their means where there are several):
    LSB = (v255 - v0) / 255,   error_k = (v_k - v0) / LSB - code_k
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


def run(path, codes_path):
    codes = read_codes(codes_path)
    _, data = wave.read(path, 3, "func waveform")
    r = sampled_error(data[:, 0], data[:, 1], data[:, 2], codes)
    return {"err_lsb": r["err_lsb"], "n_samples": r["n_samples"]}
