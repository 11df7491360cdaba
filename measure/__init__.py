"""monsteer's measurements: static linearity, sampled function, SFDR/SNDR and wake-up time.

Each reads a waveform written by ngspice `wrdata` (with `set wr_singlescale` and
`set wr_vecnames`) and returns its figures; `python3 -m measure.cli KIND FILE ...` prints them as
`name = number` lines. Any input that can't give an honest figure raises MeasureError.
"""


class MeasureError(Exception):
    """An input that the measurement refuses, with a one-line reason."""
