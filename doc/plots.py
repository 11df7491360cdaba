#!/usr/bin/env python3
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import func, sfdr, static, wave  # noqa: E402

OUT = ROOT / "doc"


def func_plot(spec):
    names, d = wave.read(spec / "func" / "tt" / "func.txt", 3)
    codes = func.read_codes(ROOT / "benches" / "stim" / "func_codes.txt")
    edges = wave.rising_edges(d[:, 0], d[:, 2])[:len(codes)]
    fig, ax = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    ax.plot(d[:, 0] * 1e9, d[:, 1] * 1e3, lw=0.8, label="V(OUTN) − V(OUTP)")
    ax.plot(edges * 1e9, np.interp(edges, d[:, 0], d[:, 1]) * 1e3, "o", ms=2.5, label="sample at CLK rise")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("mV")
    ax.set_title("func, tt, drawn cells extracted: 32 codes at 200 MS/s from reset", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(OUT / "func_tt.png")


def sfdr_plot(spec, bench, fin):
    _, d = wave.read(spec / bench / "tt" / f"{bench}.txt", 2)
    t0 = float((ROOT / "benches" / "stim" / f"{bench}_t0.txt").read_text())
    power = sfdr.spectrum(d[:, 0], d[:, 1], 200e6, 128, t0)
    k = sfdr.tone_bin(200e6, 128, fin)
    db = 10 * np.log10(power / power[k])
    f = np.arange(len(power)) * 200e6 / 128
    fig, ax = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    ax.stem(f[1:] / 1e6, db[1:], basefmt=" ", markerfmt=" ", bottom=-100)
    ax.set_ylim(-100, 5)
    ax.set_xlabel("frequency (MHz), DC to fs/2")
    ax.set_ylabel("dBc")
    r = sfdr.tone_figures(power, k)
    circuit = "dac_core" if bench == "sfdr23" else "monsteer"
    ax.set_title(f"{bench}, {circuit}, tt, drawn cells extracted: SFDR {r['sfdr_dbc']:.1f} dBc, "
                 f"SNDR {r['sndr_db']:.1f} dB", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / f"{bench}_tt.png")


def wakeup_plot(spec):
    fig, ax = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    for corner in ("tt", "ss_cold", "ff_hot"):
        _, d = wave.read(spec / "wakeup" / corner / "wake.txt", 4)
        keep = d[:, 0] < 1.2e-6
        ax.plot((d[keep, 0] - 100e-9) * 1e6, d[keep, 1] * 1e3, lw=0.8, label=f"{corner}, AVDD − OUTP")
    ax.set_xlabel("time after PD release (us)")
    ax.set_ylabel("mV")
    ax.set_title("wakeup, dac_core, drawn cells extracted: mid-scale code held", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "wakeup.png")


def inl_plot(spec):
    worst, best = None, -1
    for run in sorted((spec / "static").glob("ss_cold_sample_*")):
        r = static.analyse(run / "static.txt", ROOT / "benches" / "stim" / "static_codes.txt")
        if r["inl_lsb"] > best:
            best, worst = r["inl_lsb"], (run.name, r)
    name, r = worst
    fig, ax = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    ax.plot(r["inl"], lw=0.9, label="INL")
    ax.plot(np.arange(1, 256), r["dnl"], lw=0.6, label="DNL")
    ax.set_xlabel("code")
    ax.set_ylabel("LSB")
    ax.set_title(f"static, {name.replace('_', ' ')}, drawn cells extracted, mismatch: worst INL {r['inl_lsb']:.2f} LSB",
                 fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "inl_ss_cold.png")


if __name__ == "__main__":
    spec = pathlib.Path(sys.argv[1])
    func_plot(spec)
    sfdr_plot(spec, "sfdr23", 23.4375e6)
    sfdr_plot(spec, "sfdr95", 95.3125e6)
    wakeup_plot(spec)
    inl_plot(spec)
