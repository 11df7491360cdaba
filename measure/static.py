"""Static linearity of the 256 codes.

Columns: code, i_op, i_on (A) from a DC sweep, or time, i_op, i_on from a staircase with a codes
file of 'time code' lines that reads each code once. y = i_op - i_on rises with the code (R3).
    LSB = (y255 - y0) / 255
    INL_k = (y_k - y0) / LSB - k
    DNL_k = (y_k - y_(k-1)) / LSB - 1
    I_FS = (y255 - y0) / 2 = 255 I_u
"""
import numpy as np

from . import MeasureError
from . import wave

NCODES = 256


def linearity(code, i_op, i_on):
    """Return a dict of inl_lsb, dnl_lsb (worst magnitudes), ifs_ma, and the arrays inl, dnl."""
    code = np.asarray(code, dtype=float)
    if len(code) != NCODES or not np.allclose(code, np.arange(NCODES), rtol=0, atol=1e-6):
        raise MeasureError("the codes must be exactly 0..255, each once, in order")
    y = np.asarray(i_op, dtype=float) - np.asarray(i_on, dtype=float)
    span = y[-1] - y[0]
    if not span > 0:
        raise MeasureError(f"output does not rise with code: y(255) - y(0) = {span:.4g} A "
                           "(swapped polarity?)")
    lsb = span / (NCODES - 1)
    k = np.arange(NCODES)
    inl = (y - y[0]) / lsb - k
    dnl = np.diff(y) / lsb - 1.0
    return {"inl_lsb": float(np.max(np.abs(inl))),
            "dnl_lsb": float(np.max(np.abs(dnl))),
            "ifs_ma": float(span / 2 * 1e3),
            "inl": inl, "dnl": dnl}


def read_reads(path):
    """Return (times, codes) from a codes file of 'time code' lines."""
    lines = wave.text_lines(path, "codes file")
    times, codes = [], []
    for lineno, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            t, c = float(words[0]), int(words[1])
        except (ValueError, IndexError):
            raise MeasureError(f"codes file {path} line {lineno}: not 'time code'") from None
        if len(words) != 2 or not 0 <= c < NCODES:
            raise MeasureError(f"codes file {path} line {lineno}: not 'time code' with a code 0..255")
        times.append(t)
        codes.append(c)
    if sorted(codes) != list(range(NCODES)):
        raise MeasureError(f"codes file {path} does not read each code 0..255 exactly once")
    if not np.all(np.diff(times) > 0):
        raise MeasureError(f"codes file {path}: the read times do not rise")
    return np.array(times), np.array(codes)


def analyse(path, codes=None):
    """linearity() of a DC sweep file, or of a staircase file read at the codes file's times."""
    _, data = wave.read(path, 3, "static sweep")
    if codes is None:
        return linearity(data[:, 0], data[:, 1], data[:, 2])
    times, order = read_reads(codes)
    t = data[:, 0]
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError(f"the staircase in {path} runs {t[0]:.4g} .. {t[-1]:.4g} s, and its reads "
                           f"{times[0]:.4g} .. {times[-1]:.4g} s (truncated?)")
    rank = np.argsort(order)
    i_op = np.interp(times, t, data[:, 1])[rank]
    i_on = np.interp(times, t, data[:, 2])[rank]
    return linearity(np.arange(NCODES), i_op, i_on)


def run(path, codes=None):
    r = analyse(path, codes)
    return {"inl_lsb": r["inl_lsb"], "dnl_lsb": r["dnl_lsb"], "ifs_ma": r["ifs_ma"]}
