# Figures of the last runs

Every figure here is from the schematic netlists (xschem leaf cells, the hand-written levels above,
the synthesised logic on the kit's standard-cell netlists); nothing is drawn or extracted yet, and no
figure comes from a model. Each table names the command that printed it and when it ran.

## The specification's rows (CI)

Run: `bash .ci/run` on a clean clone of commit 40771d9 with an empty HOME, 2026-12-21 21:00–21:28,
1,651 s in all; verdict SIGNOFF OPEN (the open items are the rows whose benches come later). A second
run on a clean clone of commit 6e0cad1 (21:41–22:12, 1,856 s, with the two sfdr95 corner runs beside it)
printed the same table, figure for figure. Each cell is the worst over the run's points at that
corner (10 mismatch samples for INL and DNL).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| inl (LSB) | ≤ 0.7 | 0.358 | 0.394 | 0.327 |
| dnl (LSB) | ≤ 0.5 | 0.333 | 0.360 | 0.311 |
| sfdr23 (dBc) | ≥ 50 | 61.84 | 61.54 | 61.38 |
| sfdr23's SNDR (dB, printed, no row) | | 51.58 | 51.91 | 52.01 |
| full_scale (mA), codes 255 and 0 | 3.8–4.2 | 4.036 / 4.036 | 4.027 / 4.027 | 4.050 / 4.050 |
| wakeup (us) | ≤ 1 | 0.166 | 0.161 | 0.161 |
| wake-up final error against the reference (LSB, printed) | | 5e-9 | 4e-9 | 5e-9 |
| pd_current at 85 C (uA) | ≤ 2 | 0.034 | 0.025 | 0.050 |
| power (mW) | ≤ 32 | 19.10 | | |
| sfdr95 (dBc, stretch) | ≥ 45 | 59.36 (SNDR 48.79 dB) | | |
| func_tt / func (LSB) | ≤ 1 | 0.054 | 0.055 | 0.055 |
| latch_setup (ns) | ≥ 0.5 | 1.51 | 0.92 | 1.80 |
| latch_hold (ns) | ≥ 0.2 | 0.61 | 1.14 | 0.33 |
| latch_hold_fast_logic (ns), AVDD 3.0 V, DVDD 1.32 V | ≥ 0.2 | | | 0.23 |
| latch_setup_slow_logic (ns), AVDD 3.6 V, DVDD 1.08 V | ≥ 0.5 | | 0.89 | |
| vlo_wake (mV) | ≤ 20 | 0.004 | 0.013 | 0.002 |

Not measured, and listed in signoff/pending: model_agreement and sndr_model (the model), logic_bench,
logic_reset, flow_drc, setup_slack, hold_slack (the logic's benches and flow).

The wake-up output is back at the reference level to 5e-9 LSB: once every node has settled, the
wake-up run and the PD-low reference reach the same operating point. At ss_cold the fullscale bench's
first operating point converges only through ngspice's transient fallback (signoff prints a note);
its 4.027 mA equals the bias block bench's figure at that corner.

## The stretch row's corner sweep (`make sfdr95-corners`, outside CI)

`signoff sim signoff/monsteer.toml sfdr95 --corner ss_cold,ff_hot`, 2026-12-21 21:41–22:10 (tt is CI's run):

| figure | tt (CI) | ss_cold | ff_hot |
|---|---|---|---|
| SFDR at 95.3125 MHz (dBc), stretch ≥ 45 | 59.36 | 59.31 | 58.97 |
| SNDR (dB, printed) | 48.79 | 48.75 | 48.80 |
| power, every supply (mW) | 19.10 | 16.79 | 21.68 |

## Block benches for the review's rules (R1, R2, R9)

### drv: swdrv + cellsw, one clkdrv driving 19 swdrv, a unary cell with 16 units

Bench `drv` (benches/drv.sp), `signoff sim`; tt, ss_cold and ff_hot ran on 2026-12-21 at 19:13 (the same deck
and netlists in a scratch configuration) with the
final 21-transistor swdrv, ss_cold at AVDD 3.6 V again at 20:12 with signoff/monsteer.toml (same figures
as an earlier run of the same deck and netlists), and ff_hot at AVDD 3.0 V (the fast-and-hot crossing at
low supply) at 21:29.

| figure | rule | tt | ss_cold | ff_hot | ss_cold, AVDD 3.6 V | ff_hot, AVDD 3.0 V |
|---|---|---|---|---|---|---|
| GP/GN crossing below AVDD (V) | ≤ 0.15 (R2) | 0.022 | 0.020 | 0.021 | 0.028 | 0.019 |
| common-node dip at a toggle (V) | ≤ 0.1 (R2) | 0.051 | 0.050 | 0.053 | 0.059 | 0.046 |
| pull-down overdrive at its V_SB, start of fall (V) | ≥ 0.4 (R1) | 0.97 | 0.87 | 1.09 | 0.98 | 0.96 |
| pull-down overdrive, settled at VLO (V) | | 1.05 | 0.64 | 1.47 | 1.23 | 0.88 |
| GP / GN fall time, 90→10 % (ps) | | 81 / 83 | 105 / 105 | 68 / 69 | 72 / 73 | 97 / 99 |
| CLK rise → CK rise at a latch, t_clkdrv (ns) | | 0.45 | 0.57 | 0.39 | 0.55 | 0.44 |
| CLK fall → GP/GN crossing (ns) | | 0.87 | 1.12 | 0.74 | 1.06 | 0.84 |
| cell-to-cell switching skew in the bench (ps) | ≤ 10 | 0.41 | 0.38 | 0.26 | 0.27 | 0.80 |
| latch: D may still arrive after CLK fall by (ns) | | 0.21 | 0.29 | 0.16 | 0.23 | 0.21 |
| latch: D must not change before CLK rise + (ns) | | 0.20 | 0.15 | 0.23 | 0.10 | 0.25 |
| unary cell output impedance at 23.4 / 70.3 MHz (kOhm) | ≥ 63 | 1230 / 411 | 1235 / 413 | 1221 / 408 | 1239 / 414 | 1213 / 405 |

The overdrive is |V_GS| − V_TH of the pull-down PMOS from the PSP model's operating point, read when GP
has fallen 10 % of its swing, and again once settled at VLO.

### vlo: bias driving VLO for 19 swdrv + cellsw, 12 toggling every clock (the 95 MHz tone's worst case)

Bench `vlo` (benches/vlo.sp), `signoff sim signoff/monsteer.toml vlo`; tt, ss_cold, ff_hot ran on
2026-12-21 at 19:51–20:02, ss_cold at AVDD 3.6 V at 20:05–20:16, ff_hot at AVDD 3.0 V at 21:29–21:40, all
with 108 pF of VLO decoupling.

| figure | rule | tt | ss_cold | ff_hot | ss_cold, AVDD 3.6 V | ff_hot, AVDD 3.0 V |
|---|---|---|---|---|---|---|
| VLO ripple, peak-to-peak over the last 4 clocks (mV) | ≤ 20 (R9) | 6.3 | 6.2 | 6.8 | 6.8 | 6.6 |
| AVDD − VLO under load (V) | 1.2 nominal | 1.16 | 1.26 | 1.05 | 1.27 | 1.06 |
| drivers' mean current into VLO (uA) | ~130 planned | 71 | 55 | 89 | 73 | 71 |
| VLO settled within 20 mV after PD release (us) | | 0.18 | 0.19 | 0.17 | 0.19 | 0.18 |
| VLO's mean moving over 0.2–0.3 us (mV) | | 26 | 32 | 20 | 31 | 25 |

With 81 pF the same bench showed 17.0 / 21.9 / 13.3 mV (tt / ss_cold / ff_hot) measured over the last
20 clocks, a window that also held the end of VLO's settling; the decoupling went to 108 pF and the
window to the last four clocks (doc/failures.md).

## Solver settings compared once at tt

| bench | setting in CI | compared with | figure, CI setting | figure, comparison |
|---|---|---|---|---|
| static (20 codes) | reltol 1e-3, trtol 20, max step 0.5 ns | reltol 1e-4, trtol 7 | — | no code moved by more than 3e-4 LSB |
| static (20 codes) | max step 0.5 ns | max step 10 ps | — | no code moved by more than 3e-4 LSB |
| func | max step 50 ps (reltol 1e-3, trtol 7) | max step 10 ps (same tolerances) | err 0.054 LSB | err 0.0536 LSB |
| sfdr23 | max step 25 ps | max step 10 ps (`make step-check`, 2026-12-21 20:59) | 61.84 dBc, SNDR 51.58 dB | 61.86 dBc, SNDR 51.57 dB |
| sfdr95, wakeup | max step 25 ps / 100 ps | 10 ps | not run: at 10 ps these records take over an hour each | |

## CPU time

Minutes from each run's start to its end during the CI run above (one ngspice process a core, eight at
a time): the README's CPU table. The whole of `.ci/run` took 1,651 s (28 minutes) on 8 cores, about
177 CPU-minutes of simulation, 66 of them the 30 static staircases. A `make step-check` run (18
minutes) ran beside it.
