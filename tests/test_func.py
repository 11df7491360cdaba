"""measure.func: the output sampled at CLK's rising edges against the expected codes."""
import numpy as np
import pytest

from measure import MeasureError, func

FS = 200e6
P = 1 / FS
DVDD = 1.2
LSB_V = 0.2e-3                  # about 25 ohm x 2 x 4 mA / 255
CODES = [0, 255, 128, 127, 1, 254, 64, 192, 15, 240, 0, 255, 33, 99, 170, 221]


def waveform(codes, err=None, dt=10e-12, t_edge=100e-12):
    """CLK rises at (j + 0.5) P and falls at (j + 1) P, with 100 ps edges. The output moves to
    code j in a 100 ps ramp centred on the falling edge before rising edge j (the cells switch
    on CLK's falling edge), so it is settled at the rising edges and half-way at the falling ones."""
    n = len(codes)
    t = np.arange(0, (n + 0.25) * P, dt)
    h = t_edge / 2
    tc, vc = [0.0], [0.0]
    for j in range(n + 1):
        tc += [(j + 0.5) * P - h, (j + 0.5) * P + h, (j + 1) * P - h, (j + 1) * P + h]
        vc += [0.0, DVDD, DVDD, 0.0]
    vclk = np.interp(t, tc, vc)
    level = -50e-3 + LSB_V * (np.asarray(codes, dtype=float) + (0 if err is None else np.asarray(err)))
    v = np.full_like(t, level[0])
    for j in range(1, n):
        v += (level[j] - level[j - 1]) * np.clip((t - j * P + h) / t_edge, 0, 1)
    return t, v, vclk


def files(wrdata, tmp_path, codes, judged=None, err=None, invert_clock=False, negate=False):
    t, v, vclk = waveform(codes, err)
    if invert_clock:
        vclk = DVDD - vclk
    if negate:
        v = -v
    w = wrdata("func.txt", ["time", "v(vout)", "v(clk)"], [t, v, vclk])
    c = tmp_path / "codes.txt"
    judged = codes if judged is None else judged
    c.write_text("\n".join("-" if x is None else str(x) for x in judged) + "\n")
    return w, str(c)


def test_rising_edges_of_the_clock():
    t, _, vclk = waveform(CODES)
    from measure.wave import rising_edges
    e = rising_edges(t, vclk)
    assert len(e) == len(CODES)
    assert np.allclose(e, (np.arange(len(CODES)) + 0.5) * P, atol=1e-13)


def test_ideal_sequence(wrdata, tmp_path):
    r = func.run(*files(wrdata, tmp_path, CODES))
    assert r["err_lsb"] < 1e-6
    assert r["n_samples"] == len(CODES)


@pytest.mark.parametrize("a,b", [(0.3, -0.6), (-0.3, 0.6), (0.6, -0.3)])
def test_worst_error_in_both_orders(wrdata, tmp_path, a, b):
    err = np.zeros(len(CODES))
    err[4] = a
    err[8] = b
    r = func.run(*files(wrdata, tmp_path, CODES, err=err))
    assert r["err_lsb"] == pytest.approx(0.6, abs=1e-6)


def test_falling_edge_sampling_is_noticed(wrdata, tmp_path):
    # The same output with CLK inverted: the measure then samples where the cells switch,
    # half a period off; that must give a different, wrong answer.
    # The glitch measure refuses such a record on its own (no half-way crossing between the
    # samples of a large step), so the sampled error is read from sampled_error directly.
    t, v, vclk = waveform(CODES)
    good = func.sampled_error(t, v, vclk, CODES)
    bad = func.sampled_error(t, v, DVDD - vclk, CODES)
    assert good["err_lsb"] < 1e-6
    assert bad["err_lsb"] > 10
    with pytest.raises(MeasureError):
        func.run(*files(wrdata, tmp_path, CODES, invert_clock=True))


def test_swapped_polarity_is_caught(wrdata, tmp_path):
    with pytest.raises(MeasureError, match="polarity"):
        func.run(*files(wrdata, tmp_path, CODES, negate=True))


def test_unjudged_edges_are_skipped(wrdata, tmp_path):
    err = np.zeros(len(CODES))
    err[6] = 40.0                                  # a wild sample at an edge marked '-'
    judged = list(CODES)
    judged[6] = None
    r = func.run(*files(wrdata, tmp_path, CODES, judged=judged, err=err))
    assert r["err_lsb"] < 1e-6
    assert r["n_samples"] == len(CODES) - 1


def test_needs_both_endpoints(wrdata, tmp_path):
    codes = [c for c in CODES if c != 255]
    with pytest.raises(MeasureError, match="0 and 255"):
        func.run(*files(wrdata, tmp_path, codes))


def test_fewer_edges_than_codes(wrdata, tmp_path):
    w, c = files(wrdata, tmp_path, CODES, judged=CODES + [5, 6])
    with pytest.raises(MeasureError, match="rising edges"):
        func.run(w, c)


def test_truncated_or_garbled_input(wrdata, tmp_path):
    w, c = files(wrdata, tmp_path, CODES)
    lines = open(w).read().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="rising edges"):
        func.run(str(cut), c)
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(lines[:50] + ["1e-9 0.1"] + lines[51:]) + "\n")
    with pytest.raises(MeasureError, match="values"):
        func.run(str(bad), c)
    back = tmp_path / "back.txt"
    back.write_text("\n".join(lines[:50] + [lines[40]] + lines[51:]) + "\n")
    with pytest.raises(MeasureError, match="scale"):
        func.run(str(back), c)
    garbled = tmp_path / "codes_bad.txt"
    garbled.write_text("0\n255\nx7\n")
    with pytest.raises(MeasureError, match="not a code"):
        func.run(w, str(garbled))
    garbled.write_text("0\n256\n")
    with pytest.raises(MeasureError, match="outside"):
        func.run(w, str(garbled))


# GLITCH IMPULSE AT THE MAJOR CARRIES
GLITCH_CODES = [0, 255, 15, 16, 128, 127, 0, 255, 47, 48, 100, 101]


def with_glitches(codes, bumps, delay=0.0, dt=10e-12):
    """The waveform of `waveform`, moved `delay` later, plus a triangle of area A (V s), 200 ps
    wide, centred 50 ps after the switching instant of each step j in bumps {j: A}."""
    t, v, vclk = waveform(codes, dt=dt)
    v = np.interp(t - delay, t, v, left=v[0])
    for j, a in bumps.items():
        centre = j * P + delay + 50e-12
        half = 100e-12
        v = v + (a / half) * np.clip(1 - np.abs(t - centre) / half, 0, None)
    return t, v, vclk


def glitch_files(wrdata, tmp_path, bumps, delay=0.0):
    t, v, vclk = with_glitches(GLITCH_CODES, bumps, delay)
    w = wrdata("func.txt", ["time", "v(vout)", "v(clk)"], [t, v, vclk])
    c = tmp_path / "codes.txt"
    c.write_text("\n".join(str(x) for x in GLITCH_CODES) + "\n")
    return w, str(c)


def test_carries_are_the_steps_that_change_every_binary_bit():
    assert func.is_carry(15, 16) and func.is_carry(128, 127) and func.is_carry(48, 47)
    assert not func.is_carry(16, 17) and not func.is_carry(15, 17) and not func.is_carry(100, 101)


def test_known_glitch_areas(wrdata, tmp_path):
    # 15 -> 16 is step 3, 128 -> 127 step 5, 47 -> 48 step 9; 100 -> 101 is no carry
    bumps = {3: 0.15e-12, 5: -0.3e-12, 9: 0.05e-12, 11: 0.4e-12}
    r = func.run(*glitch_files(wrdata, tmp_path, bumps))
    assert r["glitch_15_16_pvs"] == pytest.approx(0.15, rel=0.01)
    assert r["glitch_128_127_pvs"] == pytest.approx(-0.3, rel=0.01)
    assert r["glitch_47_48_pvs"] == pytest.approx(0.05, abs=0.002)
    assert "glitch_100_101_pvs" not in r
    assert r["glitch_max_pvs"] == pytest.approx(0.3, rel=0.01)
    assert r["switch_delay_ns"] == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("first,second", [(0.1e-12, 0.25e-12), (0.25e-12, 0.1e-12)])
def test_worst_glitch_in_both_orders(wrdata, tmp_path, first, second):
    r = func.run(*glitch_files(wrdata, tmp_path, {3: first, 9: second}))
    assert r["glitch_max_pvs"] == pytest.approx(0.25, rel=0.01)


def test_switching_delay_is_found_and_the_step_placed_there(wrdata, tmp_path):
    # The same glitch with the cells switching 0.4 ns after CLK's fall. Placing the ideal step at
    # the falling edge itself would add 0.4 ns x 1 LSB = 0.08 pV s.
    r = func.run(*glitch_files(wrdata, tmp_path, {3: 0.15e-12}, delay=0.4e-9))
    assert r["switch_delay_ns"] == pytest.approx(0.4, abs=0.005)
    assert r["glitch_15_16_pvs"] == pytest.approx(0.15, rel=0.01)


def test_no_large_step_for_the_delay_is_refused(wrdata, tmp_path):
    codes = [0, 1, 15, 16, 15, 14]
    t, v, vclk = waveform(codes)
    w = wrdata("func.txt", ["time", "v(vout)", "v(clk)"], [t, v, vclk])
    with pytest.raises(MeasureError, match="switching delay"):
        func.glitch_impulses(t, v, vclk, codes)
