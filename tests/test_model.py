"""measure.model: the model's parameters from block records, its figures, and the model itself."""
import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import MeasureError, cli, model, sfdr
from measure.stimulus import tone_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AVDD = 3.3
R_LOAD = (49.0, 51.0)
LSB = 4e-3 / 255
CURRENT = np.array([16 * LSB * (1 + 0.001 * k) for k in range(15)] + [LSB * w for w in (1, 2, 4, 8)])
CONDUCTANCE = np.array([2e-8] * 15 + [1e-9 * w for w in (1, 2, 4, 8)])
V0 = 3.29                        # where each line's current is CURRENT


def node(lines, r_load, term):
    """V of a side that sinks lines' linear cells, fed by r_load from AVDD and 50 ohm from term."""
    g = 1 / r_load + 1 / model.R_TERM + sum(CONDUCTANCE[k] for k in lines)
    sink = sum(CURRENT[k] - CONDUCTANCE[k] * V0 for k in lines)
    v = (AVDD / r_load + term / model.R_TERM - sink) / g
    return v, sum(CURRENT[k] + CONDUCTANCE[k] * (v - V0) for k in lines)


def staircase(wrdata, swap=False, steps=None):
    steps = steps or model.cell_steps()
    t, rows = [], []
    for s, (on, low) in enumerate(steps):
        term = AVDD - model.TERM_STEP if low else AVDD
        vp, ip = node(on, R_LOAD[0], term)
        vn, i_n = node([k for k in range(model.LINES) if k not in on], R_LOAD[1], AVDD)
        for time in (s * model.HOLD + 0.2e-9, (s + 1) * model.HOLD - 0.01e-9):
            t.append(time)
            rows.append([i_n, ip] if swap else [ip, i_n])
            rows[-1] += [vp, vn, AVDD, term]
    data = np.array(rows)
    names = ["time", "i(viop)", "i(vion)", "v(outp)", "v(outn)", "v(avdd)", "v(termp)"]
    return wrdata("cells.txt", names, [np.array(t)] + [data[:, j] for j in range(6)])


def ac_file(tmp_path, text="c_out 2.1E-12 2.2E-12\n"):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    return str(path)


# ---- CELLS

def test_cells_recover_currents_conductances_and_loads(wrdata, tmp_path):
    r = model.cells(staircase(wrdata), ac_file(tmp_path))
    v_ref = [node([k], R_LOAD[0], AVDD)[0] for k in range(model.LINES)]
    want = [CURRENT[k] + CONDUCTANCE[k] * (v_ref[k] - V0) for k in range(model.LINES)]
    assert np.allclose(r["current"], want, rtol=1e-9)
    assert np.allclose(r["conductance"], CONDUCTANCE, rtol=1e-6)
    assert r["r_load"] == pytest.approx(R_LOAD, rel=1e-9)
    assert r["c_out"] == pytest.approx((2.1e-12, 2.2e-12))
    assert r["ifs_ma"] == pytest.approx(sum(want) * 1e3, rel=1e-9)
    assert r["cells_fit_lsb"] < 1e-6


def test_cells_refuse_swapped_outputs(wrdata, tmp_path):
    with pytest.raises(MeasureError):
        model.cells(staircase(wrdata, swap=True), ac_file(tmp_path))


def test_cells_refuse_another_staircase(wrdata, tmp_path):
    steps = model.cell_steps()
    shuffled = [steps[0]] + steps[1:-1][::-1] + [steps[-1]]
    with pytest.raises(MeasureError):
        model.cells(staircase(wrdata, steps=shuffled), ac_file(tmp_path))


def test_cells_refuse_a_truncated_record(wrdata, tmp_path):
    path = staircase(wrdata)
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="truncated"):
        model.cells(path, ac_file(tmp_path))


@pytest.mark.parametrize("text", ["", "c_out 2e-12\n", "c_out nan 2e-12\n", "c_out -1e-12 2e-12\n"])
def test_cells_refuse_a_bad_admittance_file(wrdata, tmp_path, text):
    with pytest.raises(MeasureError):
        model.cells(staircase(wrdata), ac_file(tmp_path, text))


def test_cells_refuse_a_missing_admittance_file(wrdata, tmp_path):
    with pytest.raises(MeasureError):
        model.cells(staircase(wrdata), str(tmp_path / "none.txt"))


# ---- TIMING

PERIOD = 5e-9
# per side: on delay, 10-90 % time, off delay, 90-10 % time (s)
TIMES = {"u": [0.60e-9, 80e-12, 0.62e-9, 60e-12, 0.58e-9, 90e-12, 0.64e-9, 70e-12]}
for _name, _scale in (("w8", 1.0), ("w4", 1.01), ("w2", 1.02), ("w1", 1.03)):
    TIMES[_name] = [v * _scale for v in TIMES["u"]]
HELD_HIGH = {"u"}            # T[5] is on at code 128


def ramp(t, centre, ten_ninety):
    return np.clip((t - centre) / (ten_ninety / 0.8) + 0.5, 0, 1)


def clock(t):
    phase = np.mod(t - 1.05e-9, PERIOD)
    return 1.2 * (np.clip(phase / 100e-12 + 0.5, 0, 1) - np.clip((phase - 2.5e-9) / 100e-12 + 0.5, 0, 1))


def timing_records(wrdata, swap=False, held_moves=False):
    """Toggled and held records of the model_timing deck: cell k's line leaves its level before
    CLK fall 2k and returns before fall 2k + 1, with a common clock kick in both records."""
    stop = 3.55e-9 + 10 * PERIOD
    t = np.arange(0, stop, 2e-12)
    t_held = np.arange(0, stop, 2.6e-12)

    def background(tt):
        i = np.full_like(tt, 2.0e-3)
        for j in range(10):
            at = 3.55e-9 + j * PERIOD + 0.3e-9
            i += 20e-15 / (15e-12 * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((tt - at) / 15e-12) ** 2)
        return i

    p, n = background(t), background(t)
    columns, held = [], []
    for k, (cell, line) in enumerate(model.TIMING_LINES.items()):
        on_p, rise_p, off_p, fall_p, on_n, rise_n, off_n, fall_n = TIMES[cell]
        first, second = 3.55e-9 + 2 * k * PERIOD, 3.55e-9 + (2 * k + 1) * PERIOD
        amp = model.TIMING_CELLS[cell] * LSB
        away = ramp(t, first - 1.7e-9, 100e-12) - ramp(t, second - 1.7e-9, 100e-12)
        if cell in HELD_HIGH:
            dp = -ramp(t, first + off_p, fall_p) + ramp(t, second + on_p, rise_p)
            dn = ramp(t, first + on_n, rise_n) - ramp(t, second + off_n, fall_n)
            line_v = 1.2 * (1 - away)
        else:
            dp = ramp(t, first + on_p, rise_p) - ramp(t, second + off_p, fall_p)
            dn = -ramp(t, first + off_n, fall_n) + ramp(t, second + on_n, rise_n)
            line_v = 1.2 * away
        if swap and cell == "w2":
            dp, dn = dn, dp
        p += amp * dp
        n += amp * dn
        columns.append(line_v)
        level = 1.2 if cell in HELD_HIGH else 0.0
        held_v = np.full_like(t_held, level)
        if held_moves and cell == "w1":
            held_v = np.interp(t_held, t, line_v)
        held.append(held_v)
    names = ["time", "v(clk)", "i(viop)", "i(vion)"] + [f"v({line})" for line in model.TIMING_LINES.values()]
    toggled = wrdata("timing.txt", names, [t, clock(t), p, n] + columns)
    held_path = wrdata("timing_held.txt", names,
                       [t_held, clock(t_held), background(t_held), background(t_held)] + held)
    return toggled, held_path


def test_timing_recovers_delays_and_ramps(wrdata):
    r = model.timing(*timing_records(wrdata))
    for cell in model.TIMING_CELLS:
        got = np.array(r[cell])
        want = np.array(TIMES[cell])
        # crossings of the held record are interpolated onto the toggled record's 2 ps points
        assert np.all(np.abs(got - want) < 3e-12), (cell, got, want)


def test_timing_refuses_swapped_sides(wrdata):
    with pytest.raises(MeasureError, match="swapped"):
        model.timing(*timing_records(wrdata, swap=True))


def test_timing_refuses_a_held_record_that_moves(wrdata):
    with pytest.raises(MeasureError, match="moves"):
        model.timing(*timing_records(wrdata, held_moves=True))


def test_timing_refuses_a_record_without_clock(wrdata):
    toggled, held = timing_records(wrdata)
    text = open(toggled).read().splitlines()
    names = text[0].split()
    j = names.index("v(clk)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[j] = "0"
    open(toggled, "w").write("\n".join([text[0]] + [" ".join(r) for r in rows]) + "\n")
    with pytest.raises(MeasureError, match="no clock"):
        model.timing(toggled, held)


# ---- PARAMETER FILE, CODES AND FIGURES

def test_params_file_holds_every_cell(wrdata, tmp_path):
    out = tmp_path / "params.txt"
    toggled, held = timing_records(wrdata)
    figures = model.params(staircase(wrdata), ac_file(tmp_path), toggled, str(out), held)
    lines = out.read_text().splitlines()
    assert [line.split()[0] for line in lines[:4]] == ["avdd", "r_load", "r_term", "c_out"]
    cells = [line.split() for line in lines[4:]]
    assert len(cells) == model.LINES and all(len(c) == 13 for c in cells)
    assert float(cells[18][2]) == pytest.approx(CURRENT[18], rel=1e-3)
    assert float(cells[18][5]) == pytest.approx(TIMES["w8"][0], abs=3e-12)
    assert figures["t_on_unary_ns"] == pytest.approx(0.60, abs=0.003)
    assert figures["overlap_unary_ps"] == pytest.approx(40, abs=3)


def test_codes_of_the_23_mhz_record_are_the_sfdr23_vector(tmp_path):
    path = tmp_path / "codes.txt"
    model.write_codes(str(path), 128, 15)
    codes = [int(c) for c in path.read_text().split()]
    tone = tone_codes(128, 15)
    assert codes == [int(tone[k % 128]) for k in range(-4, 128)]


def test_codes_refuse_a_bin_sharing_a_factor(tmp_path):
    with pytest.raises(MeasureError):
        model.write_codes(str(tmp_path / "codes.txt"), 2048, 976)


def levels_file(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    return str(path)


def test_full_scale_from_levels(tmp_path):
    path = levels_file(tmp_path, "0 1e-8 4.0e-3\n0 1e-8 4.0e-3\n255 4.02e-3 1e-8\n")
    assert model.full_scale(path)["ifs_ma"] == pytest.approx(4.01999, abs=1e-4)


@pytest.mark.parametrize("text", ["0 4.0e-3 1e-8\n255 1e-8 4.0e-3\n", "255 4e-3 0\n",
                                  "0 1e-8 x\n255 4e-3 0\n", ""])
def test_full_scale_refuses_swapped_missing_or_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        model.full_scale(levels_file(tmp_path, text))


def test_sndr_adds_the_output_noise(wrdata):
    fs, n, k = 200e6, 512, 241
    t = np.arange(0, (n + 8) / fs, 1 / (16 * fs))
    amplitude = 0.05
    v = amplitude * np.sin(2 * np.pi * k * fs / n * t) + 1e-4 * np.sin(2 * np.pi * 7 * fs / n * t)
    path = wrdata("rec.txt", ["time", "v(x)"], [t, v])
    fin = k * fs / n
    quiet = model.sndr_with_noise(path, fs, n, fin, 0.0, 0.0)
    assert quiet["sfdr_dbc"] == pytest.approx(20 * math.log10(0.05 / 1e-4), abs=0.01)
    assert quiet["sndr_db"] == pytest.approx(quiet["sndr_noiseless_db"], abs=1e-9)
    assert quiet["amplitude_mv"] == pytest.approx(50, rel=1e-3)
    # noise equal to the spur's power takes 3 dB off
    noisy = model.sndr_with_noise(path, fs, n, fin, 0.0, 1e-4 / math.sqrt(2))
    assert noisy["sndr_db"] == pytest.approx(quiet["sndr_db"] - 10 * math.log10(2), abs=0.01)
    with pytest.raises(MeasureError):
        model.sndr_with_noise(path, fs, n, fin, 0.0, float("nan"))


def test_cli_model_params_fails_on_a_missing_record(tmp_path, capsys):
    assert cli.main(["model-params", str(tmp_path / "none.txt"), "--ac", str(tmp_path / "a"),
                     "-o", str(tmp_path / "p")]) == 1


# ---- THE MODEL IN ICARUS

def run_model(tmp_path, params, codes, extra=()):
    build = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(build),
                    os.path.join(ROOT, "benches/model_tb.sv"), os.path.join(ROOT, "model/monsteer.sv")],
                   check=True)
    (tmp_path / "codes.txt").write_text("\n".join(str(c) for c in codes) + "\n")
    args = ["vvp", "-n", str(build), f"+codes={tmp_path / 'codes.txt'}", f"+wave={tmp_path / 'w.txt'}",
            f"+levels={tmp_path / 'l.txt'}", "+t0=23.5", *extra]
    if params is not None:
        (tmp_path / "p.txt").write_text(params)
        args.append(f"+model_params={tmp_path / 'p.txt'}")
    return subprocess.run(args, capture_output=True, text=True)


def params_text(scale=1.0, delay=0.0):
    lines = ["avdd 3.3", "r_load 50 50", "r_term 50", "c_out 2e-12 2e-12"]
    for k in range(model.LINES):
        current = scale * (16 if k < 15 else 1 << (k - 15)) * LSB
        lines.append(f"cell {k} {current} 0 3.3 " + " ".join([f"{delay} 50e-12"] * 4))
    return "\n".join(lines) + "\n"


def test_model_full_scale_and_sign(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    done = run_model(tmp_path, params_text(scale=1.02), [0, 0, 0, 255, 255, 255])
    assert done.returncode == 0, done.stdout + done.stderr
    assert model.full_scale(str(tmp_path / "l.txt"))["ifs_ma"] == pytest.approx(4.08, rel=1e-6)
    # code 255 steers everything to OUTP: V(OUTN) - V(OUTP) = +4.08 mA * 25 ohm
    _, data = model.wave.read(str(tmp_path / "w.txt"), 2)
    assert data[-1, 1] == pytest.approx(4.08e-3 * 25, rel=1e-4)


def test_model_delay_reaches_the_measured_phase(tmp_path):
    codes = [int(c) for c in np.array(tone_codes(128, 15))[np.arange(-4, 128) % 128]]
    early = run_model(tmp_path, params_text(delay=0.2e-9), codes)
    assert early.returncode == 0, early.stdout + early.stderr
    a = sfdr.run(str(tmp_path / "w.txt"), 200e6, 128, 23.4375e6, 23.5e-9, 16, tone_codes())
    late = run_model(tmp_path, params_text(delay=1.2e-9), codes)
    assert late.returncode == 0
    b = sfdr.run(str(tmp_path / "w.txt"), 200e6, 128, 23.4375e6, 23.5e-9, 16, tone_codes())
    # the output is read on a 312.5 ps grid, so the delays show to within about one grid step
    assert b["delay_ns"] - a["delay_ns"] == pytest.approx(1.0, abs=0.2)
    assert a["sfdr_dbc"] == pytest.approx(61.38, abs=0.2)


@pytest.mark.parametrize("params", ["avdd 3.3\n", params_text().replace("cell 7 ", "cel 7 "),
                                    params_text().replace("r_load 50 50", "r_load 50")])
def test_model_refuses_a_garbled_parameter_file(tmp_path, params):
    done = run_model(tmp_path, params, [0, 255, 0])
    assert done.returncode != 0 or "dac_model" in done.stdout + done.stderr
    assert "dac_model" in done.stdout + done.stderr
