"""SFDR and SNDR of a coherent tone from the continuous output.

Columns: time, vout. The output is resampled linearly at os points a sample (at least 16) from t0,
t0 + j / (os fs) for j = 0 .. n os - 1, so glitches and settling count. The transform has no window
because the tone is coherent, and bin b is at b fs / n. Bins 1 .. n/2 are counted, so DC and the
content above fs/2 are not, while aliases of the code errors are.
    k = fin n / fs, an integer with 1 <= k < n/2
    sfdr_dbc = fundamental power over the largest other bin
    sndr_db  = fundamental power over the sum of all other bins

k must share no factor with n. Otherwise a harmonic folds onto the fundamental and hides in it
(k = 16 of 128: the 9th harmonic, bin 144, folds to bin 16).

For a record made from known codes:
    sfdr_ideal_dbc = the same figure of the ideal codes, each held for a sample
    dist_dbc = fundamental over the largest harmonic (h = 2 .. 10, folded) of the output less the
               ideal held codes, scaled and delayed by the fundamental's complex ratio so the
               switching delay is not counted. A delay outside -0.25 .. 0.75 of a sample (an
               inverted or misaligned output) is refused.
"""
import math

import numpy as np

from . import MeasureError
from . import wave

MIN_OVERSAMPLING = 16
HARMONICS = range(2, 11)


def tone_bin(fs, n, fin):
    """Return the fundamental's bin k, refusing a tone that isn't coherent or is mishandled."""
    if not (fs > 0 and fin > 0 and n >= 4):
        raise MeasureError("fs, fin must be positive and n at least 4")
    kf = fin * n / fs
    k = int(round(kf))
    if abs(kf - k) > 1e-6:
        raise MeasureError(f"fin = {fin:g} Hz is not coherent: fin n / fs = {kf:.6f} is not an "
                           "integer")
    if not 1 <= k < n // 2:
        raise MeasureError(f"the tone's bin {k} is not within 1 .. n/2 - 1 = {n // 2 - 1}")
    if math.gcd(k, n) != 1:
        raise MeasureError(f"the tone's bin {k} shares the factor {math.gcd(k, n)} with n = {n}: "
                           "harmonics fold onto the fundamental")
    return k


def spectrum(t, v, fs, n, t0, os=MIN_OVERSAMPLING):
    """Resample v(t) at os points a sample over n samples from t0; return the bin powers 0..n/2."""
    x = resample(t, v, fs, n, t0, os)
    return (np.abs(np.fft.rfft(x)) ** 2)[: n // 2 + 1]


def tone_figures(power, k):
    """sfdr_dbc and sndr_db from bin powers 0..n/2 with the fundamental at bin k."""
    band = power[1:]                        # bins 1 .. n/2; DC excluded
    fund = band[k - 1]
    others = np.delete(band, k - 1)
    if not fund > 0 or not np.max(others) > 0:
        raise MeasureError("no tone or no spur in the record: a flat or pure output")
    return {"sfdr_dbc": float(10 * np.log10(fund / np.max(others))),
            "sndr_db": float(10 * np.log10(fund / np.sum(others)))}


def harmonic_bins(k, n):
    """The bins in 1 .. n/2 where harmonics 2 .. 10 of bin k fall, folded, without k itself."""
    bins = set()
    for h in HARMONICS:
        m = (h * k) % n
        m = min(m, n - m)
        if m not in (0, k):
            bins.add(m)
    return sorted(bins)


def ideal_figures(x, codes, fs, n, k, os=MIN_OVERSAMPLING):
    """sfdr_ideal_dbc and dist_dbc of the resampled output x against the ideal held codes."""
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (n,):
        raise MeasureError(f"{codes.size} ideal codes for a record of {n} samples")
    ideal = np.fft.rfft(np.repeat(codes, os))[: n // 2 + 1]
    out = np.fft.rfft(x)[: n // 2 + 1]
    if not abs(ideal[k]) > 0 or not abs(out[k]) > 0:
        raise MeasureError("no fundamental in the output or in the ideal codes")
    ratio = out[k] / ideal[k]
    delay = -np.angle(ratio) / (2 * np.pi * k * fs / n)
    if not -0.25 / fs <= delay <= 0.75 / fs:
        raise MeasureError(f"the output lags the ideal codes by {delay * 1e9:.3f} ns, outside "
                           f"{-0.25e9 / fs:.3f} .. {0.75e9 / fs:.3f} ns: inverted or misaligned")
    m = np.arange(n // 2 + 1)
    residual = out - abs(ratio) * ideal * np.exp(-2j * np.pi * m * fs / n * delay)
    worst = max(abs(residual[b]) for b in harmonic_bins(k, n))
    return {"sfdr_ideal_dbc": tone_figures(np.abs(ideal) ** 2, k)["sfdr_dbc"],
            "dist_dbc": float(20 * np.log10(abs(out[k]) / worst)) if worst > 0 else float("inf"),
            "delay_ns": float(delay * 1e9)}


def resample(t, v, fs, n, t0, os=MIN_OVERSAMPLING):
    """v(t) at os points a sample over n samples from t0."""
    if os < MIN_OVERSAMPLING:
        raise MeasureError(f"resampling at {os} points a sample; at least {MIN_OVERSAMPLING}")
    t_end = t0 + n / fs
    tol = 1e-6 / fs
    if t[0] > t0 + tol or t[-1] < t_end - tol:
        raise MeasureError(f"the record ({t[0]:.6g} .. {t[-1]:.6g} s) does not cover the window "
                           f"{t0:.6g} .. {t_end:.6g} s (truncated?)")
    return np.interp(t0 + np.arange(n * os) / (fs * os), t, v)


def run(path, fs, n, fin, t0, os=MIN_OVERSAMPLING, codes=None):
    k = tone_bin(fs, n, fin)
    _, data = wave.read(path, 2, "sfdr waveform")
    x = resample(data[:, 0], data[:, 1], fs, n, t0, os)
    figures = tone_figures((np.abs(np.fft.rfft(x)) ** 2)[: n // 2 + 1], k)
    if codes is not None:
        figures.update(ideal_figures(x, codes, fs, n, k, os))
    return figures
