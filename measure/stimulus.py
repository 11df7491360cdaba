"""Code vectors for the spectral benches.

tone_codes(n, cycles, phase) is the offset-binary full-scale tone
    code_k = round(127.5 + 127.5 sin(2 pi cycles k / n + phase)), clipped to 0..255.

TONE_PHASE is the phase that the benches use. It was found by a search over 400,001 evenly
spaced phases in [0, 2 pi) for the 15-cycle, 128-sample tone (23.4375 MHz at 200 MS/s): each phase
gives a code vector, and the SFDR of the ideal quantised vector (its 128-point DFT, spurs in bins
1..64) ranges from 56.3 to 61.9 dBc over them. The constant is the middle of the lowest-phase
interval of phases (0.011860 to 0.012739 rad; its neighbours, at 61.23 and 61.45 dBc, are
about five times narrower) whose vector gives 61.32 dBc; being mid-interval, a rounding
difference in the sine does not change the codes. The same vector seen as a zero-order-hold
waveform through measure.sfdr's continuous resampling gives 61.38 dBc, since the hold's sinc
response lowers the higher spurs more than the fundamental.
"""
import numpy as np

TONE_PHASE = 0.0123
TONE_N = 128
TONE_CYCLES = 15


def tone_codes(n=TONE_N, cycles=TONE_CYCLES, phase=TONE_PHASE):
    """Return the n codes (numpy int array, 0..255) of a full-scale tone of `cycles` periods."""
    k = np.arange(n)
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * cycles * k / n + phase))
    return np.clip(codes, 0, 255).astype(int)
