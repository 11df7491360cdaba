"""measure.latch: setup and hold of the drivers' latches against CK."""
import numpy as np
import pytest

from measure import MeasureError, latch

T = 5e-9


def clock(t, inverted=False):
    """A 3.3 V CK: rises at 1 ns + k*T, falls half a period later, 50 ps edges."""
    phase = np.mod(t - 1e-9, T)
    high = (phase < T / 2)
    v = np.where(high, 3.3, 0.0)
    return 3.3 - v if inverted else v


def record(wrdata, arrivals, inverted=False, lines=2):
    """Data lines that toggle at the given times (s), sampled on a 1 ps grid."""
    t = np.arange(0, 30e-9, 1e-12)
    cols = [clock(t, inverted)]
    for _ in range(lines):
        level = np.zeros_like(t)
        for a in sorted(arrivals):
            level = np.where(t >= a, 3.3 - level, level)
        cols.append(level)
    return wrdata("latch.txt", ["time", "ck"] + [f"ls{i}" for i in range(lines)], [t] + cols)


def test_known_margins(wrdata):
    # data changes 0.3 ns after CK's rise at 6 ns: hold 0.3 ns, setup 2.2 ns to the fall at 8.5 ns
    r = latch.run(record(wrdata, [6.3e-9, 11.3e-9]))
    assert r["latch_hold_ns"] == pytest.approx(0.3, abs=2e-3)
    assert r["latch_setup_ns"] == pytest.approx(2.2, abs=2e-3)


def test_worst_is_picked_in_both_orders(wrdata):
    a = latch.run(record(wrdata, [6.3e-9, 11.9e-9]))   # hold 0.3 then 0.9
    b = latch.run(record(wrdata, [6.9e-9, 11.3e-9]))   # hold 0.9 then 0.3
    assert a["latch_hold_ns"] == pytest.approx(0.3, abs=2e-3)
    assert b["latch_hold_ns"] == pytest.approx(0.3, abs=2e-3)
    assert a["latch_setup_ns"] == pytest.approx(1.6, abs=2e-3)
    assert b["latch_setup_ns"] == pytest.approx(1.6, abs=2e-3)


def test_data_while_transparent_fails_setup(wrdata):
    # a change 0.4 ns after CK falls (8.5 ns) came through the open latch: setup -0.4 ns
    r = latch.run(record(wrdata, [8.9e-9]))
    assert r["latch_setup_ns"] == pytest.approx(-0.4, abs=2e-3)


def test_swapped_clock_edge_is_caught(wrdata):
    # the same data against an inverted CK falls in the transparent phase: the result must differ
    good = latch.run(record(wrdata, [6.3e-9, 11.3e-9]))
    bad = latch.run(record(wrdata, [6.3e-9, 11.3e-9], inverted=True))
    assert good["latch_setup_ns"] > 2 and bad["latch_setup_ns"] < 0


def test_no_clock_fails(wrdata):
    t = np.arange(0, 10e-9, 1e-12)
    path = wrdata("latch.txt", ["time", "ck", "ls0"], [t, np.zeros_like(t), np.zeros_like(t)])
    with pytest.raises(MeasureError, match="no latch clock"):
        latch.run(path)


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "latch.txt"
    p.write_text("time ck ls0\n0 0 0\n1e-9 x 0\n")
    with pytest.raises(MeasureError):
        latch.run(str(p))


# WINDOW AT CTRL'S PINS
def window_record(wrdata, delays, pin_at=1.0e-9, lines=2):
    """CLK rises at 0.5 ns + k*T (1.2 V), CK 0.5 ns later (3.3 V); line j reaches ctrl's pin
    pin_at after CLK's rise at 5.5 and 10.5 ns and the latch delays[j] later."""
    t = np.arange(0, 30e-9, 1e-12)
    clk = np.where(np.mod(t - 0.5e-9, T) < T / 2, 1.2, 0.0)
    cols = [clk, clock(t)]
    pins, latched = [], []
    for j in range(lines):
        edges = [5.5e-9 + pin_at, 10.5e-9 + pin_at]
        pin = np.zeros_like(t)
        lat = np.zeros_like(t)
        for e in edges:
            pin = np.where(t >= e, 1.2 - pin, pin)
            lat = np.where(t >= e + delays[j], 3.3 - lat, lat)
        pins.append(pin)
        latched.append(lat)
    names = ["time", "clk", "ck"] + [f"p{j}" for j in range(lines)] + [f"l{j}" for j in range(lines)]
    return wrdata("window.txt", names, [t] + cols + pins + latched)


def test_window_known_answer(wrdata):
    # CK rises 0.5 ns and falls 3.0 ns after CLK; 0.2 ns pin-to-latch delay:
    # early 0.5 + 0.2 - 0.2 = 0.5 ns, late 3.0 - 0.5 - 0.2 = 2.3 ns
    r = latch.run_window(window_record(wrdata, [0.2e-9, 0.2e-9]), lines=2)
    assert r["window_early_ns"] == pytest.approx(0.5, abs=3e-3)
    assert r["window_late_ns"] == pytest.approx(2.3, abs=3e-3)
    assert r["line_first_ns"] == pytest.approx(1.0, abs=3e-3)
    assert r["line_last_ns"] == pytest.approx(1.0, abs=3e-3)


def test_window_worst_line_in_both_orders(wrdata):
    # the slower line (0.4 ns) sets the late bound, the faster (0.1 ns) the early one
    for delays in ([0.1e-9, 0.4e-9], [0.4e-9, 0.1e-9]):
        r = latch.run_window(window_record(wrdata, delays), lines=2)
        assert r["window_early_ns"] == pytest.approx(0.6, abs=3e-3)
        assert r["window_late_ns"] == pytest.approx(2.1, abs=3e-3)


def test_window_wrong_width_and_missing(wrdata, tmp_path):
    with pytest.raises(MeasureError):
        latch.run_window(window_record(wrdata, [0.2e-9, 0.2e-9]), lines=3)
    with pytest.raises(MeasureError):
        latch.run_window(tmp_path / "absent.txt")
