"""measure.static on a transient staircase: the codes read in an arbitrary order at given times."""
import numpy as np
import pytest

from measure import MeasureError, static

IU = 4e-3 / 255
STEP = 4e-9


def order():
    """A non-monotonic order of all codes (the benches use a Gray-like one; any order must do)."""
    return list(np.random.default_rng(7).permutation(256))


def staircase(wrdata, tmp_path, err_lsb, codes, held=256, reads=None):
    """Hold code codes[k] from k*STEP to (k+1)*STEP, ramping linearly for 0.5 ns at each step."""
    t, iop, ion = [], [], []
    for k, c in enumerate(codes[:held]):
        yop = c * IU + err_lsb[c] * IU
        yon = (255 - c) * IU - err_lsb[c] * IU
        for dt in (0.5e-9, STEP - 1e-12):
            t.append(k * STEP + dt)
            iop.append(yop)
            ion.append(yon)
    path = wrdata("static.txt", ["time", "i(viop)", "i(vion)"], [t, iop, ion])
    reads = reads if reads is not None else [((k + 1) * STEP - 100e-12, c) for k, c in enumerate(codes)]
    cfile = tmp_path / "reads.txt"
    cfile.write_text("# time code\n" + "".join(f"{r[0]:.6e} {r[1]}\n" for r in reads))
    return path, str(cfile)


def test_bow_in_any_order(wrdata, tmp_path):
    k = np.arange(256)
    bow = 0.5 * 4 * k * (255 - k) / 255 ** 2
    r = static.run(*staircase(wrdata, tmp_path, bow, order()))
    assert r["inl_lsb"] == pytest.approx(np.max(bow), abs=1e-6)
    assert r["ifs_ma"] == pytest.approx(4.0, abs=1e-9)


def test_one_wide_code_gives_its_dnl(wrdata, tmp_path):
    err = np.zeros(256)
    err[100:] = 0.3                     # code 100 steps 1.3 LSB: DNL +0.3 there, and the line tilts
    r = static.run(*staircase(wrdata, tmp_path, err, order()))
    # the endpoint line spans 255.3 ideal steps, so the wide step is 1.3 * 255 / 255.3 of an LSB
    assert r["dnl_lsb"] == pytest.approx(1.3 * 255 / 255.3 - 1, abs=1e-9)


def test_swapped_polarity_is_caught(wrdata, tmp_path):
    err = -2.0 * np.arange(256)         # output falls with code
    with pytest.raises(MeasureError, match="polarity"):
        static.run(*staircase(wrdata, tmp_path, err, order()))


def test_truncated_staircase_fails(wrdata, tmp_path):
    path, reads = staircase(wrdata, tmp_path, np.zeros(256), order(), held=200)
    with pytest.raises(MeasureError, match="truncated"):
        static.run(path, reads)


def test_a_code_read_twice_fails(wrdata, tmp_path):
    codes = order()
    reads = [((k + 1) * STEP - 100e-12, c) for k, c in enumerate(codes)]
    reads[10] = (reads[10][0], reads[11][1])
    with pytest.raises(MeasureError, match="exactly once"):
        static.run(*staircase(wrdata, tmp_path, np.zeros(256), codes, reads=reads))
