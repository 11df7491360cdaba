import numpy as np

# From a search over 400,001 phases in [0, 2 pi) for the 15-cycle, 128-sample tone, whose ideal
# quantised vectors give 56.3 to 61.9 dBc (128-point DFT, spurs in bins 1..64). 0.0123 is the middle
# of the lowest-phase interval giving 61.32 dBc (0.011860 to 0.012739 rad, five times wider than its
# 61.23 and 61.45 dBc neighbours), so a rounding difference in the sine does not change the codes.
# As a held waveform through measure.sfdr it gives 61.38 dBc, because the hold's sinc response lowers
# the higher spurs more than the fundamental.
TONE_PHASE = 0.0123
TONE_N = 128
TONE_CYCLES = 15


def tone_codes(n=TONE_N, cycles=TONE_CYCLES, phase=TONE_PHASE):
    """Offset-binary full-scale tone, round(127.5 + 127.5 sin(2 pi cycles k / n + phase)), 0..255."""
    k = np.arange(n)
    codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * cycles * k / n + phase))
    return np.clip(codes, 0, 255).astype(int)
