# Figures of the last runs

Every figure here is from the schematic netlists (xschem leaf cells, the hand-written levels above,
the synthesised logic on the kit's standard-cell netlists); nothing is drawn or extracted yet, and no
figure comes from a model. Each table names the command that printed it and when it ran.

## The specification's rows (CI)

Run: `bash .ci/run` on a clean clone (CI_RUN). Each cell is the worst over the run's points at that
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

## Block benches for the review's rules (R1, R2, R9)

### drv: swdrv + cellsw, one clkdrv driving 19 swdrv, a unary cell with 16 units

Bench `drv` (benches/drv.sp), `signoff sim`; tt, ss_cold and ff_hot ran on 2026-12-21 at 19:13 with the
final 21-transistor swdrv, ss_cold at AVDD 3.6 V again at 20:12 with signoff/monsteer.toml (same figures
as an earlier run of the same deck and netlists).

| figure | rule | tt | ss_cold | ff_hot | ss_cold, AVDD 3.6 V |
|---|---|---|---|---|---|
| GP/GN crossing below AVDD (V) | ≤ 0.15 (R2) | 0.022 | 0.020 | 0.021 | 0.028 |
| common-node dip at a toggle (V) | ≤ 0.1 (R2) | 0.051 | 0.050 | 0.053 | 0.059 |
| pull-down overdrive at its V_SB, start of fall (V) | ≥ 0.4 (R1) | 0.97 | 0.87 | 1.09 | 0.98 |
| pull-down overdrive, settled at VLO (V) | | 1.05 | 0.64 | 1.47 | 1.23 |
| GP / GN fall time, 90→10 % (ps) | | 81 / 83 | 105 / 105 | 68 / 69 | 72 / 73 |
| CLK rise → CK rise at a latch, t_clkdrv (ns) | | 0.45 | 0.57 | 0.39 | 0.55 |
| CLK fall → GP/GN crossing (ns) | | 0.87 | 1.12 | 0.74 | 1.06 |
| cell-to-cell switching skew in the bench (ps) | ≤ 10 | 0.41 | 0.38 | 0.26 | 0.27 |
| latch: D may still arrive after CLK fall by (ns) | | 0.21 | 0.29 | 0.16 | 0.23 |
| latch: D must not change before CLK rise + (ns) | | 0.20 | 0.15 | 0.23 | 0.10 |
| unary cell output impedance at 23.4 / 70.3 MHz (kOhm) | ≥ 63 | 1230 / 411 | 1235 / 413 | 1221 / 408 | 1239 / 414 |

The overdrive is |V_GS| − V_TH of the pull-down PMOS from the PSP model's operating point, read when GP
has fallen 10 % of its swing, and again once settled at VLO.

### vlo: bias driving VLO for 19 swdrv + cellsw, 12 toggling every clock (the 95 MHz tone's worst case)

Bench `vlo` (benches/vlo.sp), `signoff sim signoff/monsteer.toml vlo`; tt, ss_cold, ff_hot ran on
2026-12-21 at 19:51–20:02, ss_cold at AVDD 3.6 V at 20:05–20:16, all with 108 pF of VLO decoupling.

| figure | rule | tt | ss_cold | ff_hot | ss_cold, AVDD 3.6 V |
|---|---|---|---|---|---|
| VLO ripple, peak-to-peak over the last 4 clocks (mV) | ≤ 20 (R9) | 6.3 | 6.2 | 6.8 | 6.8 |
| AVDD − VLO under load (V) | 1.2 nominal | 1.16 | 1.26 | 1.05 | 1.27 |
| drivers' mean current into VLO (uA) | ~130 planned | 71 | 55 | 89 | 73 |
| VLO settled within 20 mV after PD release (us) | | 0.18 | 0.19 | 0.17 | 0.19 |
| VLO's mean moving over 0.2–0.3 us (mV) | | 26 | 32 | 20 | 31 |

With 81 pF the same bench showed 17.0 / 21.9 / 13.3 mV (tt / ss_cold / ff_hot) measured over the last
20 clocks, a window that also held the end of VLO's settling; the decoupling went to 108 pF and the
window to the last four clocks (doc/failures.md).

## Solver settings compared once at tt

| bench | setting in CI | compared with | figure, CI setting | figure, comparison |
|---|---|---|---|---|
| static (20 codes) | reltol 1e-3, trtol 20, max step 0.5 ns | reltol 1e-4, trtol 7 | — | no code moved by more than 3e-4 LSB |
| static (20 codes) | max step 0.5 ns | max step 10 ps | — | no code moved by more than 3e-4 LSB |
| func | max step 50 ps (reltol 1e-3, trtol 7) | max step 10 ps (same tolerances) | err 0.054 LSB | err 0.0536 LSB |
| sfdr23 | max step 25 ps | max step 10 ps (`make step-check`) | STEP23 | STEP23_10 |
| sfdr95, wakeup | max step 25 ps / 100 ps | 10 ps | not run: at 10 ps these records take over an hour each | |

## CPU time

Minutes from each run's start to its end during the CI run above (one ngspice process a core, eight at
a time): the README's CPU table. The whole of `.ci/run` took 1,685 s (28 minutes) on 8 cores, about
185 CPU-minutes of simulation, 81 of them the 30 static staircases.
