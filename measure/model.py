"""Parameters of the real-number model from block runs, and its figures.

Cells (model_cells bench, dac_core + rload + 50 ohm and 2 pF terminations, CLK low): a staircase of
4 ns steps, read 0.1 ns before each step's end. Step 0 steers every line to OUTN; steps 1 + 2k
steer line k alone to OUTP, and steps 2 + 2k repeat them with OUTP's termination returned 0.4 V
below AVDD; step 39 steers every line to OUTP. Lines are T[0] .. T[14], then B[0] .. B[3].
    current_k     = I_OP(step 1 + 2k) - I_OP(step 0)          (the off switches' leakage removed)
    v_ref_k       = V(OUTP) at step 1 + 2k
    conductance_k = dI_OP / dV(OUTP) between steps 1 + 2k and 2 + 2k
    r_load        = 1 / (I / (AVDD - V) - 1 / 50 ohm), OUTN at step 0 and OUTP at step 39
    cells_fit_lsb = worst error of the superposed cells against the OUTN current of steps 1 + 2k
                    and the OUTP current of step 39, in LSB of the full scale
The output capacitance per side is Im(Y) / omega of the node at 100 MHz (model_ac.txt).

Timing (model_timing bench, dac_core + rload with code 128 held): T[5] and B[3] .. B[0] each leave
their level for one clock in turn, and a second run holds every line. Per side and edge, d is the
side's current less the held run's:
    delay = the instant of the ideal step that delivers d's charge over the window, from CLK's
            50 % fall (measure.skew's instant, on one side)
    time  = 10-90 % (rising) or 90-10 % (falling) crossings of d about its last 50 % crossing
T[5] stands for every unary cell.
"""
import math

import numpy as np

from . import MeasureError
from . import sfdr
from . import skew
from . import stimulus
from . import wave

LINES = 19                       # T[0..14], then B[0..3]
UNARY = 15
HOLD = 4e-9
READ_BEFORE = 0.1e-9
TERM_STEP = 0.4                  # V, OUTP's termination supply below AVDD
R_TERM = 50.0
STEPS = 2 * LINES + 2
WEIGHT = [16] * UNARY + [1, 2, 4, 8]
UNIT_TOLERANCE = 0.25            # a line's current against its weight's share of the full scale
G_LIMIT = 1e-3                   # S, no cell conducts like a 1 kohm resistor
G_NEGATIVE = 1e-6                # S, numerical noise allowed below zero

TIMING_CELLS = {"u": UNARY, "w8": 8, "w4": 4, "w2": 2, "w1": 1}
TIMING_LINES = {"u": "t5", "w8": "b3", "w4": "b2", "w2": "b1", "w1": "b0"}
FREQUENCY_AC = 1e8


def cell_steps():
    """(lines steered to OUTP, OUTP termination low) for each staircase step."""
    steps = [(frozenset(), False)]
    for k in range(LINES):
        steps += [(frozenset([k]), False), (frozenset([k]), True)]
    steps += [(frozenset(range(LINES)), False)]
    assert len(steps) == STEPS
    return steps


def read_times():
    return [(s + 1) * HOLD - READ_BEFORE for s in range(STEPS)]


# ---- CELLS

def columns(path, wanted, what):
    names, data = wave.read(path, len(wanted) + 1, what)
    index = {name.lower(): j for j, name in enumerate(names)}
    missing = [w for w in wanted if w not in index]
    if missing:
        raise MeasureError(f"{what} {path} has no column {', '.join(missing)}")
    return data[:, 0], {w: data[:, index[w]] for w in wanted}


def two_numbers(path, key, what):
    for line in wave.text_lines(path, what):
        words = line.split()
        if words and words[0] == key:
            if len(words) != 3:
                raise MeasureError(f"{what} {path}: '{line}' is not '{key} A B'")
            try:
                values = [float(w) for w in words[1:]]
            except ValueError:
                raise MeasureError(f"{what} {path}: '{line}' holds no numbers") from None
            if not all(math.isfinite(v) for v in values):
                raise MeasureError(f"{what} {path}: '{line}' is not finite")
            return values
    raise MeasureError(f"{what} {path} has no '{key}' line")


def one_number(path, key, what):
    for line in wave.text_lines(path, what):
        words = line.split()
        if words and words[0] == key:
            try:
                value = float(words[1]) if len(words) == 2 else float("nan")
            except ValueError:
                value = float("nan")
            if not math.isfinite(value):
                raise MeasureError(f"{what} {path}: '{line}' is not '{key} number'")
            return value
    raise MeasureError(f"{what} {path} has no '{key}' line")


def load_resistance(current, avdd, v):
    drop = avdd - v
    if not (current > 0 and drop > 0):
        raise MeasureError(f"no load drop to read: {current:.4g} A at {drop:.4g} V below AVDD")
    g = current / drop - 1 / R_TERM
    if not g > 0:
        raise MeasureError(f"the load reads no positive conductance ({g:.4g} S)")
    return 1 / g


def cells(path, ac_path):
    t, c = columns(path, ["i(viop)", "i(vion)", "v(outp)", "v(outn)", "v(avdd)", "v(termp)"],
                   "cells record")
    reads = read_times()
    if t[0] > reads[0] or t[-1] < reads[-1]:
        raise MeasureError(f"the cells record ends at {t[-1]:.4g} s, before its last read at "
                           f"{reads[-1]:.4g} s (truncated?)")
    at = {name: np.interp(reads, t, v) for name, v in c.items()}
    ip, i_n, vp, vn, avdd, term = (at[n] for n in ("i(viop)", "i(vion)", "v(outp)", "v(outn)",
                                                    "v(avdd)", "v(termp)"))
    supply = float(avdd[0])
    steps = cell_steps()
    for s, (_, low) in enumerate(steps):
        want = supply - TERM_STEP if low else supply
        if abs(term[s] - want) > 0.01:
            raise MeasureError(f"OUTP's termination reads {term[s]:.4g} V at step {s}, not "
                               f"{want:.4g} V: a record of another staircase")

    leak = ip[0]
    nominal = [1 + 2 * k for k in range(LINES)]
    current = np.array([ip[s] - leak for s in nominal])
    v_ref = np.array([vp[s] for s in nominal])
    dv = np.array([vp[s + 1] - vp[s] for s in nominal])
    if np.any(dv > -0.05):
        raise MeasureError("OUTP did not move down with its termination supply")
    conductance = np.array([(ip[s + 1] - ip[s]) / dv[k] for k, s in enumerate(nominal)])

    full = float(np.sum(current))
    if not full > 0:
        raise MeasureError(f"the lines sum to {full:.4g} A: swapped or dead outputs")
    lsb = full / 255
    for k in range(LINES):
        share = current[k] / (WEIGHT[k] * lsb)
        if abs(share - 1) > UNIT_TOLERANCE:
            raise MeasureError(f"line {k} carries {current[k]:.4g} A, {share:.3g} of its weight's "
                               "share: the staircase is not one line at a time")
        if conductance[k] < -G_NEGATIVE or conductance[k] > G_LIMIT:
            raise MeasureError(f"line {k} reads an output conductance of {conductance[k]:.4g} S")

    r_n = load_resistance(i_n[0], supply, vn[0])
    r_p = load_resistance(ip[-1], supply, vp[-1])

    def sink(lines, v):
        return sum(current[j] + conductance[j] * (v - v_ref[j]) for j in lines)

    errors = [abs(sink([j for j in range(LINES) if j != k], vn[s]) - i_n[s])
              for k, s in enumerate(nominal)]
    errors.append(abs(sink(range(LINES), vp[-1]) + leak - ip[-1]))

    c_p, c_n = two_numbers(ac_path, "c_out", "output admittance file")
    if not (0 < c_p < 1e-9 and 0 < c_n < 1e-9):
        raise MeasureError(f"output capacitances {c_p:.4g} and {c_n:.4g} F are not a node's")
    return {"avdd": supply, "r_load": (r_p, r_n), "c_out": (c_p, c_n), "current": current,
            "conductance": conductance, "v_ref": v_ref, "leak": float(leak),
            "ifs_ma": full * 1e3, "cells_fit_lsb": max(errors) / lsb}


# ---- TIMING

def side_edge(toggled, held, t_fall, name):
    """(delay, 10-90 % time, step) of one side's difference of the two records at the CLK fall."""
    delay, step = skew.instant(toggled, held, t_fall, name)
    t, i = toggled
    start, stop = t_fall - skew.PRE, t_fall + skew.SPAN
    inside = (t >= start) & (t <= stop)
    tt = t[inside]
    d = i[inside] - np.interp(tt, *held)
    x = (d - np.mean(d[tt <= t_fall + skew.LEAD])) / step
    mid = wave.crossings(tt, x, 0.5)[0]
    if len(mid) == 0:
        raise MeasureError(f"{name} never crosses its 50 % level after {t_fall * 1e9:.3f} ns")
    t50 = mid[-1]
    low, up_low = wave.crossings(tt, x, 0.1)
    high, up_high = wave.crossings(tt, x, 0.9)
    low, high = low[up_low & (low <= t50)], high[up_high & (high >= t50)]
    if len(low) == 0 or len(high) == 0:
        raise MeasureError(f"{name} has no 10 % or 90 % crossing about its 50 % point")
    return delay, high[0] - low[-1], step


def timing(path, held_path):
    wanted = ["v(clk)", "i(viop)", "i(vion)"] + [f"v({line})" for line in TIMING_LINES.values()]
    t, c = columns(path, wanted, "timing record")
    t_held, h = columns(held_path, wanted, "held timing record")
    for line in TIMING_LINES.values():
        v = h[f"v({line})"]
        if np.max(v) - np.min(v) >= skew.MIN_SWING:
            raise MeasureError(f"line {line} moves in the held timing record")
    _, falls = wave.clock_edges(t, c["v(clk)"], "CLK")
    _, falls_held = wave.clock_edges(t_held, h["v(clk)"], "CLK of the held timing record")
    if len(falls) != len(falls_held) or np.any(np.abs(falls - falls_held) > skew.CLOCK_MATCH):
        raise MeasureError("the two timing records' CLK falls differ")

    result, used = {}, set()
    for cell, line in TIMING_LINES.items():
        edges = {}
        for t_change, rises in skew.line_edges(t, c[f"v({line})"], line):
            later = falls[falls > t_change]
            if len(later) == 0:
                raise MeasureError(f"line {line} changes after the last CLK fall")
            t_fall = float(later[0])
            if t_fall in used:
                raise MeasureError(f"two watched lines switch at the CLK fall at {t_fall * 1e9:.3f} ns")
            used.add(t_fall)
            p = side_edge((t, c["i(viop)"]), (t_held, h["i(viop)"]), t_fall, f"{cell} OUTP")
            n = side_edge((t, c["i(vion)"]), (t_held, h["i(vion)"]), t_fall, f"{cell} OUTN")
            if (p[2] > 0) == (n[2] > 0) or (p[2] > 0) != rises:
                raise MeasureError(f"{cell}'s line {'rises' if rises else 'falls'} and OUTP and OUTN "
                                   f"step by {p[2] * 1e6:.4g} and {n[2] * 1e6:.4g} uA at "
                                   f"{t_fall * 1e9:.3f} ns (swapped outputs?)")
            edges["p_on" if p[2] > 0 else "p_off"] = p
            edges["n_on" if n[2] > 0 else "n_off"] = n
        # per side: on delay, on time, off delay, off time
        result[cell] = [edges["p_on"][0], edges["p_on"][1], edges["p_off"][0], edges["p_off"][1],
                        edges["n_on"][0], edges["n_on"][1], edges["n_off"][0], edges["n_off"][1]]
    return result


def cell_timing(timing_by_cell, k):
    if k < UNARY:
        return timing_by_cell["u"]
    return timing_by_cell[f"w{WEIGHT[k]}"]


def write_params(path, cell_figures, timing_by_cell):
    lines = [f"avdd {cell_figures['avdd']:.9g}",
             "r_load {:.9g} {:.9g}".format(*cell_figures["r_load"]),
             f"r_term {R_TERM:.9g}",
             "c_out {:.9g} {:.9g}".format(*cell_figures["c_out"])]
    for k in range(LINES):
        values = [cell_figures["current"][k], cell_figures["conductance"][k],
                  cell_figures["v_ref"][k]] + cell_timing(timing_by_cell, k)
        lines.append(f"cell {k} " + " ".join(f"{v:.9g}" for v in values))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def params(cells_path, ac_path, timing_path, out, held_path=None):
    """Write the model's parameter file; return the figures printed about it.

    Without a timing record every cell switches at CLK's fall with no ramp, which serves the
    full-scale runs alone."""
    figures = cells(cells_path, ac_path)
    summary = {"ifs_cells_ma": figures["ifs_ma"], "cells_fit_lsb": figures["cells_fit_lsb"],
               "r_load_p_ohm": figures["r_load"][0], "r_load_n_ohm": figures["r_load"][1],
               "c_out_p_pf": figures["c_out"][0] * 1e12, "c_out_n_pf": figures["c_out"][1] * 1e12,
               "g_unary_max_us": float(np.max(figures["conductance"][:UNARY])) * 1e6}
    if timing_path is None:
        write_params(out, figures, {cell: [0.0] * 8 for cell in TIMING_CELLS})
        return summary
    if held_path is None:
        raise MeasureError("a timing record needs its held record")
    times = timing(timing_path, held_path)
    write_params(out, figures, times)
    unary = times["u"]
    return {**summary, "t_on_unary_ns": unary[0] * 1e9, "t_rise_unary_ps": unary[1] * 1e12,
            "overlap_unary_ps": (unary[6] - unary[0]) * 1e12}


# ---- FIGURES OF THE MODEL'S RECORDS

LEAD_IN = 4


def tone_record(n, k):
    """measure.stimulus's tone of n samples at bin k, with its last LEAD_IN codes ahead of it."""
    tone = stimulus.tone_codes(n, k)
    return [int(tone[j % n]) for j in range(-LEAD_IN, n)]


def write_codes(path, n=None, k=None, levels=False):
    """A tone record's codes (measure.stimulus, LEAD_IN samples ahead), or 0 and 255 held."""
    if levels:
        codes = [0] * 3 + [255] * 3
    else:
        if n is None or k is None:
            raise MeasureError("a tone record needs --n and --bin")
        sfdr.tone_bin(1.0, n, k / n)
        codes = tone_record(n, k)
    with open(path, "w") as f:
        f.write("\n".join(str(c) for c in codes) + "\n")
    return {"codes": len(codes)}


def full_scale(path):
    """ifs_ma from the model's levels file: 'code iop ion' lines (A) for codes 0 and 255."""
    levels = {}
    for line in wave.text_lines(path, "model levels file"):
        words = line.split()
        if not words:
            continue
        try:
            code, iop, ion = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise MeasureError(f"model levels file {path}: '{line}' is not 'code iop ion'") from None
        levels[code] = (iop, ion)
    if set(levels) != {0, 255}:
        raise MeasureError(f"model levels file {path} holds codes {sorted(levels)}, not 0 and 255")
    ifs = levels[255][0] - levels[0][0]
    if not ifs > 0:
        raise MeasureError(f"OUTP's current falls from code 0 to 255 ({ifs:.4g} A): swapped sides")
    return {"ifs_ma": ifs * 1e3}


def sndr_with_noise(path, fs, n, fin, t0, noise_v, os=sfdr.MIN_OVERSAMPLING):
    """The record's figures, and sndr_db with the output noise (V rms over the band) added."""
    k = sfdr.tone_bin(fs, n, fin)
    if not (math.isfinite(noise_v) and noise_v >= 0):
        raise MeasureError(f"output noise {noise_v!r} V is not a number")
    _, data = wave.read(path, 2, "model record")
    x = sfdr.resample(data[:, 0], data[:, 1], fs, n, t0, os)
    spectrum = np.fft.rfft(x)
    power = (np.abs(spectrum) ** 2)[: n // 2 + 1]
    figures = sfdr.tone_figures(power, k)
    amplitude = 2 * abs(spectrum[k]) / len(x)
    p_fund = amplitude ** 2 / 2
    p_rest = p_fund * 10 ** (-figures["sndr_db"] / 10)
    return {"sfdr_dbc": figures["sfdr_dbc"], "sndr_noiseless_db": figures["sndr_db"],
            "sndr_db": float(10 * math.log10(p_fund / (p_rest + noise_v ** 2))),
            "amplitude_mv": amplitude * 1e3}
