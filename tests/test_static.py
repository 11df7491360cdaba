"""measure.static: INL, DNL and full scale from a 256-code DC sweep."""
import numpy as np
import pytest

from measure import MeasureError, static

IU = 4e-3 / 255          # unit current for exactly 4 mA full scale
K = np.arange(256)


def currents(err_lsb=None):
    """i_op, i_on of an ideal DAC whose output y = i_op - i_on carries err_lsb (in LSB = 2 I_u)."""
    e = np.zeros(256) if err_lsb is None else np.asarray(err_lsb, dtype=float)
    i_op = K * IU + e * IU
    i_on = (255 - K) * IU - e * IU
    return i_op, i_on


def sweep(wrdata, i_op, i_on, codes=K, name="static.txt"):
    return wrdata(name, ["v-sweep", "i(vop)", "i(von)"], [codes, i_op, i_on])


def test_ideal(wrdata):
    r = static.run(sweep(wrdata, *currents()))
    assert r["inl_lsb"] < 1e-9 and r["dnl_lsb"] < 1e-9
    assert r["ifs_ma"] == pytest.approx(4.0, abs=1e-9)


def test_bow_gives_its_inl(wrdata):
    bow = 0.5 * 4 * K * (255 - K) / 255 ** 2     # parabola, 0.5 LSB at its peak
    r = static.run(sweep(wrdata, *currents(bow)))
    peak = np.max(bow)                            # 0.5 at the integer codes nearest mid-scale
    assert r["inl_lsb"] == pytest.approx(peak, abs=1e-6)
    assert peak == pytest.approx(0.5, abs=1e-4)
    assert r["ifs_ma"] == pytest.approx(4.0, abs=1e-9)


def test_swapped_polarity_is_caught(wrdata):
    i_op, i_on = currents()
    with pytest.raises(MeasureError, match="polarity"):
        static.run(sweep(wrdata, i_on, i_op))


def test_double_step_changes_dnl_by_the_right_amount(wrdata):
    # the step into code 100 is 2 LSB instead of 1: every code from 100 up sits 1 LSB high
    e = np.where(K >= 100, 1.0, 0.0)
    r = static.linearity(K, *currents(e))
    # endpoint span is 256 ideal LSB over 255 steps
    assert r["dnl"][99] == pytest.approx(2 * 255 / 256 - 1, abs=1e-9)
    assert r["dnl_lsb"] == pytest.approx(2 * 255 / 256 - 1, abs=1e-9)
    ideal = static.linearity(K, *currents())
    assert r["dnl_lsb"] - ideal["dnl_lsb"] == pytest.approx(0.9921875, abs=1e-9)


@pytest.mark.parametrize("first,second", [(0.3, -0.6), (-0.3, 0.6), (0.6, -0.3), (-0.6, 0.3)])
def test_worst_inl_in_both_orders(wrdata, first, second):
    e = np.zeros(256)
    e[50] = first
    e[200] = second
    r = static.run(sweep(wrdata, *currents(e)))
    assert r["inl_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert r["dnl_lsb"] == pytest.approx(0.6, abs=1e-9)


def test_codes_must_be_each_once(wrdata):
    i_op, i_on = currents()
    codes = K.copy()
    codes[17] = 16
    with pytest.raises(MeasureError):           # 16 twice, 17 missing; the scale doesn't rise
        static.run(sweep(wrdata, i_op, i_on, codes))
    with pytest.raises(MeasureError, match="0..255"):
        static.run(sweep(wrdata, i_op[:255], i_on[:255], K[:255] + 1))


def test_truncated_sweep_fails(wrdata):
    i_op, i_on = currents()
    with pytest.raises(MeasureError, match="0..255"):
        static.run(sweep(wrdata, i_op[:200], i_on[:200], K[:200]))


def test_garbled_files_fail(tmp_path, wrdata):
    good = open(sweep(wrdata, *currents())).read().splitlines()
    cases = {
        "text": good[:10] + [good[10].replace("e", "x", 1)] + good[11:],
        "short": good[:10] + [" ".join(good[10].split()[:2])] + good[11:],
        "nan": good[:10] + ["9 nan 1"] + good[11:],
        "noheader": good[1:],
        "norows": good[:1],
        "empty": [],
        "fewcols": [" ".join(ln.split()[:2]) for ln in good],
    }
    for name, lines in cases.items():
        p = tmp_path / f"{name}.txt"
        p.write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasureError):
            static.run(str(p))
    with pytest.raises(MeasureError, match="No such file"):
        static.run(str(tmp_path / "missing.txt"))
