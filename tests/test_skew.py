"""measure.skew: single cells' switching instants on the output's charge, toggled against held."""
import os

import numpy as np
import pytest

from measure import MeasureError, skew

from test_cli import cli

IU = 15.69e-6
DVDD = 1.2
PERIOD = 5e-9
FIRST_FALL = 3.55e-9
DELAY = 0.85e-9
ALL = ["t14", "t5", "t0", "b3", "b2", "b1", "b0"]
HIGH = {"t5", "t0"}          # held high at code 128
UNITS = {"t14": 16, "t5": 16, "t0": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1}


def falls(n):
    return [FIRST_FALL + j * PERIOD for j in range(n)]


def clock(t):
    """1.2 V CLK, 50 % rises at 1.05 + 5j ns and falls at 3.55 + 5j ns, 100 ps edges."""
    phase = np.mod(t - 1.05e-9, PERIOD)
    v = np.clip(phase / 100e-12 + 0.5, 0, 1) - np.clip((phase - 2.5e-9) / 100e-12 + 0.5, 0, 1)
    return DVDD * v


def ramp(t, at, width):
    return np.clip((t - at) / width + 0.5, 0, 1)


def kick(t, at, charge, width=60e-12):
    """A triangle of current holding the given charge."""
    return np.clip(1 - np.abs(t - at) / (width / 2), 0, None) * 2 * charge / width


def pulse(t, at, charge, sigma=20e-12):
    """A smooth pulse of current holding the given charge, as a simulator resolves it."""
    return charge / (sigma * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((t - at) / sigma) ** 2)


def records(wrdata, lines=ALL, late=None, toggled_kick=0.0, background=0.0, swap=(), units=UNITS,
            together=False, held_moves=(), names=None, held_stop=None, held_clock_shift=0.0):
    """Toggled and held records: line k leaves its held level before fall 2k and returns before
    fall 2k + 1, and its cell steps DELAY (plus late[line, direction]) after those falls."""
    late = late or {}
    n = 2 * len(lines)
    stop = FIRST_FALL + n * PERIOD
    t = np.arange(0, stop, 2e-12)
    t_held = np.arange(0, held_stop or stop, 2.6e-12)

    def common(tt):
        # every latch's clock kick at every fall, in both records
        i = np.full_like(tt, 1.5e-3)
        for tf in falls(n):
            i += pulse(tt, tf + 0.3e-9, background) - pulse(tt, tf + 0.6e-9, background)
        return i

    out = common(t)
    out_held = common(t_held + held_clock_shift)
    voltages, held_voltages = [], []
    for k, name in enumerate(lines):
        j = 0 if together else 2 * k
        away, back = falls(n)[j] - 1.7e-9, falls(n)[j + 1] - 1.7e-9
        held_high = name in HIGH
        level = ramp(t, away, 100e-12) - ramp(t, back, 100e-12)
        v = DVDD * (1 - level) if held_high else DVDD * level
        voltages.append(v)
        hv = np.full_like(t_held, DVDD if held_high else 0.0)
        if name in held_moves:
            hv = DVDD * (ramp(t_held, away, 100e-12) - ramp(t_held, back, 100e-12))
        held_voltages.append(hv)

        sign = -1 if name in swap else 1
        step = 2 * units[name] * IU * sign
        first, second = ("fall", "rise") if held_high else ("rise", "fall")
        on = falls(n)[j] + DELAY + late.get((name, first), 0.0)
        off = falls(n)[j + 1] + DELAY + late.get((name, second), 0.0)
        cell = ramp(t, on, 30e-12) - ramp(t, off, 30e-12)
        out += -step * cell if held_high else step * cell
        if toggled_kick:
            for at in (on, off):
                c = toggled_kick * UNITS[name] / 16
                out += kick(t, at - 50e-12, c) - kick(t, at + 200e-12, c)

    columns = names or ["time", "v(clk)", "i_out"] + [f"v({name})" for name in lines]
    toggled = wrdata("skew_toggle.txt", columns, [t, clock(t), out] + voltages)
    held = wrdata("skew_held.txt", columns,
                  [t_held, clock(t_held + held_clock_shift), out_held] + held_voltages)
    return toggled, held


def test_known_instants(wrdata):
    late = {("b0", "rise"): 6e-12, ("b0", "fall"): 9e-12, ("t14", "rise"): -3e-12,
            ("t5", "fall"): 2e-12}
    r = skew.run(*records(wrdata, late=late))
    assert r["edges"] == 14
    assert r["tsw_b0_rise_ns"] == pytest.approx((DELAY + 6e-12) * 1e9, abs=2e-4)
    assert r["tsw_b0_fall_ns"] == pytest.approx((DELAY + 9e-12) * 1e9, abs=2e-4)
    assert r["tsw_t14_rise_ns"] == pytest.approx((DELAY - 3e-12) * 1e9, abs=2e-4)
    assert r["tsw_t5_fall_ns"] == pytest.approx((DELAY + 2e-12) * 1e9, abs=2e-4)
    assert r["tsw_b3_rise_ns"] == pytest.approx(DELAY * 1e9, abs=2e-4)
    assert r["skew_ps"] == pytest.approx(12, abs=0.2)
    assert r["skew_rise_ps"] == pytest.approx(9, abs=0.2)
    assert r["skew_fall_ps"] == pytest.approx(9, abs=0.2)
    assert r["direction_ps"] == pytest.approx((3e-12 - 11e-12) / 7 * 1e12, abs=0.05)
    assert r["step_unit_ua"] == pytest.approx(2 * IU * 1e6, rel=1e-3)


def test_every_direction_reaches_the_spread(wrdata):
    # a cell late in one direction only widens the whole spread, not the other direction's
    r = skew.run(*records(wrdata, lines=["t14", "t0", "b1"], late={("t0", "rise"): 15e-12}))
    assert r["skew_ps"] == pytest.approx(15, abs=0.2)
    assert r["skew_rise_ps"] == pytest.approx(15, abs=0.2)
    assert r["skew_fall_ps"] == pytest.approx(0, abs=0.2)


def test_returning_kick_leaves_the_instant(wrdata):
    # 3.6 fC on a unary cell (0.23 fC on B[0]) that returns 250 ps later: it would move the 50 %
    # crossing of B[0]'s 31 uA step by far more than 10 ps
    r = skew.run(*records(wrdata, lines=["t5", "b0"], late={("b0", "rise"): 4e-12},
                          toggled_kick=3.6e-15))
    assert r["tsw_b0_rise_ns"] == pytest.approx((DELAY + 4e-12) * 1e9, abs=2e-4)
    assert r["tsw_b0_fall_ns"] == pytest.approx(DELAY * 1e9, abs=2e-4)
    assert r["skew_ps"] == pytest.approx(4, abs=0.2)


def test_common_background_on_other_time_points_cancels(wrdata):
    # 50 fC clock kicks in both records, sampled at 2 and 2.6 ps
    r = skew.run(*records(wrdata, lines=["t14", "b0"], late={("b0", "fall"): 5e-12},
                          background=50e-15))
    assert r["tsw_b0_fall_ns"] == pytest.approx((DELAY + 5e-12) * 1e9, abs=2e-4)
    assert r["skew_ps"] == pytest.approx(5, abs=0.2)


def test_swapped_outputs_fail(wrdata):
    with pytest.raises(MeasureError, match="swapped"):
        skew.run(*records(wrdata, lines=["t14", "b2"], swap=("b2",)))


def test_wrong_weight_fails(wrdata):
    with pytest.raises(MeasureError, match="weight"):
        skew.run(*records(wrdata, lines=["t14", "b3"], units=dict(UNITS, b3=16)))


def test_no_unary_line_fails(wrdata):
    with pytest.raises(MeasureError, match="unary"):
        skew.run(*records(wrdata, lines=["b3", "b0"]))


def test_two_lines_at_one_fall_fail(wrdata):
    with pytest.raises(MeasureError, match="same CLK fall"):
        skew.run(*records(wrdata, lines=["t14", "b0"], together=True))


def test_line_moving_in_the_held_record_fails(wrdata):
    with pytest.raises(MeasureError, match="held record"):
        skew.run(*records(wrdata, lines=["t14", "b0"], held_moves=("b0",)))


def test_missing_column_fails(wrdata):
    names = ["time", "v(clk)", "i_op", "v(t14)", "v(b0)"]
    with pytest.raises(MeasureError, match="i_out"):
        skew.run(*records(wrdata, lines=["t14", "b0"], names=names))


def test_short_held_record_fails(wrdata):
    with pytest.raises(MeasureError):
        skew.run(*records(wrdata, lines=["t14", "b0"], held_stop=15e-9))


def test_shifted_clock_in_held_record_fails(wrdata):
    with pytest.raises(MeasureError, match="CLK falls differ"):
        skew.run(*records(wrdata, lines=["t14", "b0"], held_clock_shift=20e-12))


def test_missing_and_garbled_files_fail(tmp_path, wrdata):
    toggled, held = records(wrdata, lines=["t14", "b0"])
    with pytest.raises(MeasureError):
        skew.run(toggled, os.path.join(str(tmp_path), "none.txt"))
    lines = open(toggled).read().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:]) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        skew.run(str(garbled), held)
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:8000]) + "\n")
    with pytest.raises(MeasureError):
        skew.run(str(truncated), held)


def test_cli(wrdata):
    toggled, held = records(wrdata, lines=["t14", "b0"], late={("b0", "rise"): 7e-12})
    r = cli("skew", toggled, "--held", held)
    assert r.returncode == 0, r.stderr
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figures["skew_ps"]) == pytest.approx(7, abs=0.2)
    assert float(figures["tsw_b0_rise_ns"]) == pytest.approx((DELAY + 7e-12) * 1e9, abs=2e-4)
    r = cli("skew", toggled)
    assert r.returncode == 2
