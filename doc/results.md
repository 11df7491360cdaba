# Figures of the last runs

The cells are simulated from their schematics (xschem leaf cells, the hand-written levels above, the
synthesised logic on the kit's standard-cell netlists), and the unit array from its drawn layout,
extracted with capacitance only ("schematic + array"). Block benches that say "schematic" ran with the
array's schematic. Figures marked "model" come from the real-number model (model/monsteer.sv) with
its parameters from block runs at the same corner. Each table names the command that printed it.

## The specification's rows (CI)

Run: `bash .ci/run` on a clean clone of commit 873cd45 with an empty HOME, 2026-12-22 21:34–22:02,
1,689 s and 172.8 CPU-minutes in all; verdict SIGNOFF PASS for csarray and for monsteer. A second run, of commit
c7d55a9 (22:10–22:36, 1,542 s, 161.8 CPU-minutes), printed every figure the same. Each cell is
the worst over the run's points at that corner (10 mismatch samples for INL and DNL). The earlier
runs of fd0e0de, b020c18 and 8e92f18, before the model, the flow and ctrl's launch and t14 changes,
printed the same figures except those marked †, which moved with ctrl (their earlier values in
brackets).

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| inl (LSB) | ≤ 0.7 | 0.342 | 0.377 | 0.313 | schematic + array |
| dnl (LSB) | ≤ 0.5 | 0.207 | 0.230 | 0.188 | schematic + array |
| sfdr23 (dBc) | ≥ 50 | 61.30 | 61.32 | 61.40 | schematic + array |
| sfdr23: the ideal held vector (dBc, printed) | | 61.38 | 61.38 | 61.38 | the codes |
| sfdr23: the DAC's own distortion (dBc, printed) | | 77.48 | 77.52 | 79.25 | schematic + array |
| sfdr23's SNDR (dB, printed) | | 52.09 | 52.13 | 52.14 | schematic + array |
| full_scale (mA), codes 0 and 255 | 3.8–4.2 | 4.035 | 4.026 | 4.050 | schematic + array |
| wakeup (us) | ≤ 1 | 0.141 | 0.146 | 0.146 | schematic + array |
| toggled codes after the wake-up against the reference (LSB, printed) | | 3e-7 | 7e-7 | 2e-7 | schematic + array |
| pd_current at 85 C (uA) | ≤ 2 | 0.033 | 0.024 | 0.050 | schematic + array |
| power (mW) | ≤ 32 | 19.10 | | | schematic + array |
| sfdr95 (dBc, stretch) † | ≥ 45 | 58.63 (58.54); ideal vector 58.90, own distortion 69.13, SNDR 48.73 dB | | | schematic + array |
| func_tt / func (LSB) | ≤ 1 | 0.013 | 0.015 | 0.013 | schematic + array |
| vlo_stability (deg) | ≥ 45 | 61.5 | 60.7 | 61.7 | schematic + array |
| latch_setup (ns) † | ≥ 0.5 | 1.47 (1.51) | 0.86 (0.92) | 1.79 (1.80) | schematic + array |
| latch_hold (ns) † | ≥ 0.2 | 0.64 (0.61) | 1.18 (1.14) | 0.35 (0.33) | schematic + array |
| latch_hold_fast_logic (ns), AVDD 3.0 V, DVDD 1.32 V † | ≥ 0.2 | | | 0.25 (0.23) | schematic + array |
| latch_setup_slow_logic (ns), AVDD 3.6 V, DVDD 1.08 V † | ≥ 0.5 | | 0.84 (0.89) | | schematic + array |
| vlo_wake (mV) | ≤ 20 | 0.005 | 0.027 | 0.002 | schematic + array |
| model_agreement (dB) | ≤ 3 | 0.023 | 0.089 | 0.018 | model and schematic + array |
| sfdr23 on the model / on the transistors (dBc, printed) | | 61.32 / 61.30 | 61.41 / 61.32 | 61.38 / 61.40 | model, schematic + array |
| sndr_model (dB, stretch), 2,048 samples at 95.41 MHz, .noise estimate added | ≥ 47 | 47.54 | 47.55 | 47.56 | model |
| the same without the noise estimate (dB, printed) | | 47.63 | 47.63 | 47.65 | model |
| model_full_scale (mA) | 3.8–4.2 | 4.035 | 4.026 | 4.050 | model |
| logic_bench (failed checks), logic_reset (unknowns) | 0 | 0, 0 | | | Icarus, RTL and Yosys netlist |
| flow_drc (violations) | 0 | 0 | | | routed ctrl |
| setup_slack / hold_slack (ns), slow and fast Liberty, 5 % derate | ≥ 0 | 0.043 / 0.022 | | | routed ctrl |

The ideal held vector is the sfdr23 codes held for one sample each; the DAC's own distortion is the
largest of harmonics 2 to 10 of the output less that vector, scaled and delayed to the output (measure/
sfdr.py). So the sfdr23 figure is the vector's quantisation, and the DAC's own distortion is about 16 dB
below it. The wake-up output is back at the reference level to 1e-6 LSB: once every node has settled,
the wake-up run and the PD-low reference reach the same operating point. No bench fell back to a
transient operating point.

### The model's parameters (model bench, same CI run)

Every model run takes them from its own block runs: dac_core with the extracted array, one line steered
at a time (currents, output conductance, load), an AC and a .noise run at code 0, and a driver run for
the switch timing.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full scale of the cells (mA) | 4.035 | 4.026 | 4.050 |
| cells superposed against the measured currents (LSB) | 0.022 | 0.022 | 0.020 |
| load per side (ohm) | 50.01 | 54.40 | 45.64 |
| output capacitance per side, with the bench's 2 pF (pF) | 2.13 / 2.17 | 2.14 / 2.17 | 2.12 / 2.16 |
| unary cell's largest output conductance (uS) | 0.037 | 0.036 | 0.039 |
| unary cell's switching delay after CLK's fall (ns) | 0.83 | 1.06 | 0.71 |
| unary cell's current rise, 10–90 % (ps) | 107 | 132 | 88 |
| the crossing's overlap (ps) | 3.9 | 1.2 | 7.9 |
| output noise, fs/2048 to fs/2 (uV rms) | 28.6 | 28.6 | 27.6 |

### The logic's flow (flow bench, same CI run)

| figure | slow (1.08 V, 125 C) | fast (1.32 V, −40 C) |
|---|---|---|
| setup slack (ns), 5 % derate | 0.043 | 1.262 |
| hold slack (ns), 5 % derate | 0.954 | 0.022 |
| T/B arrival after CLK (ns) | 1.60–2.09 | 0.67–0.87 |
| line skew (ns) | 0.22 | 0.08 |

The routed netlist holds Yosys's 94 cells by name and type, and the router reports no violation. The
output constraints are the latches' window at ctrl's pins, from the window bench below.

### The latches' window at ctrl's pins (`make window`, schematic + array)

Run once on the ctrl of commit 089e3c7 (CI's 873cd45 holds it unchanged). The window is the earliest
arrival that keeps the 0.2 ns hold margin and the latest that keeps the 0.5 ns setup margin, over
every line and edge of the func codes, counted from CLK's rise at ctrl's pin.

| crossing | earliest allowed (ns) | latest allowed (ns) | lines arrive (ns) |
|---|---|---|---|
| ff, −40 C, AVDD 3.0 V, DVDD 1.32 V (fast logic, slow clock driver) | 0.646 | 2.223 | 0.697–0.843 |
| ss, 85 C, AVDD 3.6 V, DVDD 1.08 V (slow logic, fast clock driver) | 0.499 | 2.136 | 1.638–1.969 |

Before ctrl's change (launch buffer buf_2, t14 on a nand2) the same crossings gave 0.645 and 2.136 ns
with lines at 0.674–0.829 and 1.564–1.917 ns (hand runs of the same deck). D's setup and hold time at
ctrl's pins, from `make input-timing` on the routed block of the same ctrl: setup −0.70 ns (slow) and
−0.31 ns (fast), hold 0.99 ns (slow) and 0.42 ns (fast), with the 5 % derate.

### The drawn array alone (`signoff/csarray.toml`, same CI run)

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no error |
| LVS against build/netlist/csarray.spice | match: 263 devices and 22 ports (360 extracted, the 97 shorted dummies dropped) |
| extraction | capacitance only, 2,754 fF of wiring; area 17,104 um² (101.65 × 168.27 um) |
| unary_lines: worst unary line against the mean line (LSB), limit 0.3 | 0.176 (tt) / 0.194 (ss_cold) / 0.161 (ff_hot), worst of 10 samples |
| planted fault: one unit's drain on its neighbour's line | caught by LVS (W = 60 and 68 um against 64) |

The row's limit: with an endpoint fit, the INL at the middle unary step is 1.94 line sigmas, so the
0.6 LSB INL budget at 3 sigma allows 0.103 LSB a line; no line may then be off by 0.3 LSB.

### Planted faults (same CI run)

| fault | caught by | figure |
|---|---|---|
| cascode gates on VBN along every cell instance of dac_core | full_scale | 3.04 / 2.99 / 3.09 mA at tt / ss_cold / ff_hot (2.995 to 3.087 in the run of 873cd45) |
| the pull-up's power-down switch (MPUS) left out of bias | pd_current | 1,156 / 860 / 1,508 uA at 85 C |
| one unit's drain on its neighbour's line in the drawn array | lvs (csarray) | W = 60 and 68 um against 64 |
| the cascode slip again, through the model (cascode_vbn_model) | model_full_scale | 2.995 to 3.087 mA over the corners |
| line 5 of ctrl's decoder one code above its threshold | logic_bench | 568 failed checks |

## Block benches

### skew: switching instant on delivered charge (`make skew`, schematic)

One clkdrv drives 19 swdrv + cells from the bias block; five cells are watched (unary, 8, 4, 2 and 1
unit). The instant is where the cell's delivered charge, less the same run with its units off, reaches
half its step; the figure is the binary cell's instant less the unary cell's, worst of both edges.

| cells | corner | 8-unit | 4-unit | 2-unit | 1-unit (ps) |
|---|---|---|---|---|---|
| all on the unary cellsw (before) | tt | −3.8 | −13.9 | −32.1 | −55.4 |
| | ss_cold | −3.7 | −15.1 | −37.8 | −69.2 |
| | ff_hot | −3.3 | −11.9 | −26.3 | −43.9 |
| cellsw8 … cellsw1 (after) | tt | −2.36 | −1.18 | −1.32 | −1.02 |
| | ss_cold | −2.06 | −0.28 | −0.28 | +0.42 |
| | ff_hot | −2.30 | −1.32 | −1.57 | −1.50 |

After: crossings 0.021–0.022 V below AVDD and node dips ≤ 0.049 V at all five cells; a 1 ps maximum
step moved no skew by more than 0.003 ps. static at tt with no mismatch (schematic): INL 0.047 → 0.0047
LSB, DNL 0.051 → 0.0054 LSB.

### vloloop and vlostep: VLO's recharge loop (schematic)

`vloloop` breaks the loop at MB's gate by Middlebrook's double injection, with the array's gates and
the 108 pF in place, over 17 DC sinks from 90 uA to 1.4 mA; the row takes the worst margin of the sinks
whose loop gain crosses unity. `vlostep` adds a 10 uA step to a DC sink (`make vlostep`).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst phase margin (deg), at 500 uA; before the compensation | 61.5; −15.1 | 60.7; −12.7 | 61.7; −15.2 |
| crossover over the active range (MHz) | 1.09–6.36 | 0.88–6.84 | 0.36–6.04 |
| sinks in the active range | 12 (110 uA–1 mA) | 10 (110–800 uA) | 14 (100 uA–1.1 mA) |
| step ringing 0.5–1 us after the step (mV p-p), 120 / 150 / 300 / 800 uA | 0.057 / 0.028 / 0.017 / 0.016 | 0.148 / 0.068 / 0.032 / 0.043 | 0.035 / 0.004 / 0.004 / 0.005 |
| the same before the compensation | 2.0 / 23.9 / 81.8 / 24.5 | | |

### vlo: bias driving VLO for 19 swdrv + cellsw, 12 toggling every clock (`make blocks`, schematic)

`signoff sim signoff/monsteer.toml vlo --corner tt,ss_cold,ff_hot`, 2026-12-22 05:00–05:20, with the
compensated loop and the ripple read over 0.43–0.45 us, once VLO has settled (it settles 0.1 us later
than the first circuit's, whose figures over 0.28–0.30 us were 6.2–6.8 mV).

| figure | rule | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VLO ripple, peak-to-peak over the last 4 clocks (mV) | ≤ 20 (R9) | 4.5 | 3.7 | 5.5 |
| AVDD − VLO under load (V) | 1.2 nominal | 1.14 | 1.24 | 1.03 |
| drivers' mean current into VLO (uA) | ~130 planned | 71 | 55 | 89 |
| VLO settled within 20 mV after PD release (us) | | 0.29 | 0.30 | 0.29 |
| VLO's mean moving over 0.35–0.45 us (mV) | | 11 | 12 | 10 |

### Source-line resistance of the drawn array (`make rnet`)

Each unit's AVSS path from the drawn geometry (Metal3 rows at 0.088 ohm/sq, Metal5 columns, 9 ohm a via
cut, AVSS fed at one point under its label, which is pessimistic): 1,383 resistors. static at tt on the
extracted array, with and without the network (plain ngspice on the bench's deck):

| run | INL (LSB) | DNL (LSB) |
|---|---|---|
| no mismatch, without / with the network | 0.0473 / 0.0426 | 0.0508 / 0.0459 |
| mismatch sample 1, without / with the network | 0.3227 / 0.3179 | 0.2361 / 0.2308 |

The largest source rise is 2.4 mV, 1.7 mV of it common to all units; the lines were not widened.

### drv: swdrv + cellsw, first circuit (before DVSS, scaled binary cells and the drawn array)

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


## Crossings of the ranges (`make crossings`, outside CI)

Each block's short bench, fullscale and func, once at each crossing, 2026-12-22 05:03–06:25 (run beside
CI; the figures do not depend on that). "ff, rc wcs" is the fast corner (3.6 V, 85 C) with the resistors
and capacitors at their worst case, "ss, rc bcs" the slow corner (3.0 V, −40 C) with them at their best
case (signoff/crossings/crossings.toml); the supply crossings use the locked corners with AVDD moved.
Schematic cells, extracted array. Every rule and row holds.

| figure | rule | ff, rc wcs | ss, rc bcs | ss_cold, AVDD 3.6 V | ff_hot, AVDD 3.0 V |
|---|---|---|---|---|---|
| GP/GN crossing below AVDD (V), drv | ≤ 0.15 (R2) | 0.022 | 0.020 | 0.028 | 0.019 |
| common-node dip (V), drv | ≤ 0.1 (R2) | 0.053 | 0.050 | 0.059 | 0.046 |
| pull-down overdrive at the start of the fall (V), drv | ≥ 0.4 (R1) | 1.08 | 0.87 | 0.98 | 0.96 |
| GP fall time (ps), drv | | 68 | 104 | 72 | 97 |
| worst binary-cell skew (ps), skew | ≤ 10 | 2.4 | 2.3 | 2.4 | 2.3 |
| VLO ripple (mV), vlo | ≤ 20 (R9) | 6.3 | 2.6 | 4.6 | 4.5 |
| AVDD − VLO under load (V), vlo | | 1.22 | 1.06 | 1.25 | 1.04 |
| VLO settled after release (us), vlo | | 0.32 | 0.20 | 0.31 | 0.28 |
| worst phase margin (deg), vloloop | ≥ 45 (vlo_stability) | 61.0 | 60.2 | 59.3 | 62.5 |
| full scale (mA), fullscale | 3.8–4.2 | 4.041 | 4.034 | 4.030 | 4.047 |
| worst sampled error (LSB), func | ≤ 1 | 0.013 | 0.016 | | |
| latch setup / hold (ns), func | ≥ 0.5 / ≥ 0.2 | 1.80 / 0.34 | 0.93 / 1.14 | | |
| the same with DVDD 1.32 V, AVDD 3.0 V | | 1.84 / 0.23 | 1.64 / 0.43 | | |
| the same with DVDD 1.08 V, AVDD 3.6 V | | 1.38 / 0.76 | 0.91 / 1.26 | | |

func at the supply crossings of the locked corners is in CI (latch_hold_fast_logic,
latch_setup_slow_logic). The array alone (csarray.toml) was not run at the passives' crossings: it holds
no resistor, and its row is a DC current ratio.

The temperature crossings of the logic (ff devices at −40 C and ss devices at 85 C) were first run
when the flow's Liberty corners were matched to the whole circuit. `signoff sim signoff/monsteer.toml
func --corner ff_hot --at temp=-40 --at vdd=3.0` on the ctrl before commit 089e3c7 gave a worst
sampled error of 0.0147 LSB, latch setup 1.90 ns and hold 0.26 ns (DVDD 1.32 V), and 1.49 / 0.66 ns
with DVDD 1.08 V. The window bench at both crossings, on the ctrl of 089e3c7, is in the table of the
latches' window above.

## Run settings compared once at tt

| bench | setting in CI | compared with | figure, CI setting | figure, comparison |
|---|---|---|---|---|
| sfdr23 | max step 50 ps, reltol 1e-3, trtol 20 | max step 10 ps, reltol 1e-4, trtol 7 | 61.301 dBc, SNDR 52.087 dB | 61.304 dBc, SNDR 52.083 dB |
| sfdr23 | max step 50 ps, reltol 1e-4 | the same 10 ps run | 61.326 dBc | 61.304 dBc |
| sfdr95 | max step 50 ps, reltol 1e-3, trtol 7 | trtol 20 (rejected: it moves the figure) | 58.535 dBc | 57.759 dBc |
| sfdr95 | max step 50 ps | max step 10 ps (plain ngspice on the bench's deck, 56 CPU-minutes) | 58.535 dBc, SNDR 48.71 dB, 19.10 mW | 58.725 dBc, SNDR 48.75 dB, 19.08 mW |
| wakeup | 0.24 us reference + 1.29 us wake-up run, targets from the reference | the first circuit's deck: 0.25 us reference, 2.1 us run, VLO's target from its own end (commit 3f9fdba's deck on commit 8647362's circuit) | t_wake 0.141 us, VLO 0.005 mV | t_wake 0.141 us, VLO 0.01 mV |
| wakeup | max step 100 ps | 200 ps (not taken: no faster) | t_wake 0.141 us | t_wake 0.141 us |
| pdcurrent | max step 5 ns | 0.5 ns | 0.0330 uA | 0.0332 uA |
| static | max step 0.5 ns | 2 ns (not taken: 3 % faster) | INL 0.0043, DNL 0.0048 LSB (no mismatch) | INL 0.0044, DNL 0.0050 LSB |
| static (20 codes, first circuit) | reltol 1e-3, trtol 20 | reltol 1e-4, trtol 7 | — | no code moved by more than 3e-4 LSB |
| func (first circuit) | max step 50 ps | 10 ps | err 0.054 LSB | err 0.0536 LSB |

## CPU time

The README's CPU table gives every run's minutes in the CI run of 873cd45 (21:34–22:02, nothing else
running: 1,689 s and 172.8 CPU-minutes for the whole `.ci/run`; 1,542 s and 161.8 for the run of
c7d55a9). Before the model and the flow, the CI
run of 8e92f18 took 1,735 s and 168 CPU-minutes on a slower day of the machine (static alone took 87
minutes then and 68 now), and earlier runs of that circuit with other jobs beside them 188 (8647362),
211 (fd0e0de) and 235 (b020c18) minutes of runs.
