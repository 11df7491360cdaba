# Figures of the last runs

Every drawn block (the unit array csarray, the driver swdrv, the five switch cells, the clock driver
clkdrv, bias and rload) is simulated from its layout, extracted by Magic with capacitance only, and
every bench on dac_core simulates the drawn core's flat extraction, routes included ("extracted core").
Every bench on monsteer simulates the drawn macro's flat extraction ("extracted macro"), ctrl's
routed standard cells included. The CI table below is still the run of 96bbb76, on the leaves'
extractions with the routes estimated ("extracted cells"); the drawn macro's and the drawn core's CI
figures are in the next two sections and in the README. Figures
marked "model" come from the real-number model with its parameters from block runs at the same
corner. Each table names the command that printed it.

## What the macro moved (drawn macro, CI run of 6b84486)

"Before" is the CI run of 3e70a1e: the drawn core, with ctrl as its standard-cell schematic and the
wires between the blocks estimated (15 fF a code line, 30 fF on CLK, 100 fF an output). "After" is
`bash .ci/run` on a clean clone of 6b84486 (2026-12-23 16:30–17:07, every configuration SIGNOFF
PASS), where every bench on monsteer simulates the macro's flat extraction, unless the row names
another run. Between the two, ctrl was placed again as wide as the 19 columns, with its pins fixed
over the drivers' inputs, and its launch buffer became a buf_4.

| figure | before | after | run of the after figure |
|---|---|---|---|
| whole circuit, worst sampled error (LSB) | 0.009–0.010 | 0.009–0.010 | CI |
| latch setup, worst (ns), ss_cold | 0.77 | 0.71 | CI |
| latch hold, worst (ns), ff_hot | 0.43 | 0.44 | CI |
| latch hold, DVDD 1.32 V with AVDD 3.0 V (ns) | 0.35 | 0.35 | CI |
| latch setup, DVDD 1.08 V with AVDD 3.6 V (ns) | 0.78 | 0.71 | CI |
| glitch 128→127 (pV·s), tt / ss_cold | −0.072 / −0.095 | −0.050 / −0.077 | CI |
| SFDR at 95.3125 MHz (dBc), own distortion | 58.41, 59.85 | 58.64, 61.15 | CI |
| power (mW) | 20.18 | 20.20 | CI |
| power-down AVDD current (uA), worst | 0.046 | 0.046 | CI |
| latches' window at ctrl's pins (ns) | 0.566–2.163 | 0.568–2.194 | `make window` on 64f2b25 |
| flow slack, setup / hold (ns) | 0.060 / 0.107 | 0.124 / 0.072 | CI |
| T/B arrivals at ctrl's pins, slow / fast (ns) | 1.62–2.10 / 0.68–0.87 | 1.52–2.07 / 0.64–0.87 | CI |
| CLK pin capacitance at tt (fF) | 92.4 (30 fF estimate, schematic ctrl) | 79.2 | `make pins` before; CI (macro.toml) after |
| D[6] pin capacitance at tt (fF) | 1.72 (schematic ctrl) | 10.8 | the same |
| CI CPU-minutes | 187.7 | 222.6 on a slower hour | CI |

The code lines are now 8.5 to 11.2 fF each in the extraction (ctrl's own route to its pin 1.6 to 4.5
fF of it), against the 15 fF estimated, so flow/ctrl.sdc loads them with 25 fF (route and the
drivers' input). The setup margin at ss_cold lost 0.06 ns although the lines come earlier at the
flow's slow corner. This was not traced; the first suspect is ctrl's standard cells, which now carry
their own extracted capacitance where the schematic had none.

## What the routes moved (drawn core, CI run of 3e70a1e)

"Before" is the leaves extracted with the routes estimated (CI runs of 96bbb76 and c6abdd6, same
figures, or the run named); "after" is the drawn core (`bash .ci/run` on a clean clone of 3e70a1e,
2026-12-23 10:37–11:10, every configuration SIGNOFF PASS, unless the row names another run).

| figure | before | after | run of the after figure |
|---|---|---|---|
| skew, spread of the watched cells' instants, both directions (ps), tt / ss_cold / ff_hot | 20.7 at tt (leaves extracted, hand run) | 21.0 / 22.3 / 19.5 with the first switch cells; 8.3 / 7.6 / 8.0 with the balance plates | `signoff sim ... skew --corner X`, 2026-12-23 |
| latches' window at ctrl's pins (ns) | 0.567–2.181 | 0.566–2.163 | `make window`, 2026-12-23 |
| flow's setup / hold slack (ns) | 0.080 / 0.107 | 0.060 / 0.107 (ctrl.sdc at 2.16 ns) | CI |
| sfdr23 (dBc), tt / ss_cold / ff_hot | 61.38 / 61.40 / 61.46 | 61.35 / 61.29 / 61.35 | CI |
| sfdr23's own distortion (dBc) | 73.5 / 83.0 / 87.1 | 74.0 / 83.4 / 92.3 | CI |
| INL / DNL, worst of 10 samples (LSB) | 0.251 / 0.177 | 0.323 / 0.210 (other draws, see README) | CI |
| wake-up (us) | 0.141–0.146 | 0.161–0.166 | CI |
| VLO's phase margin, worst (deg) | 60.7 (bias a schematic) | 53.9 (bias drawn; vloloop places bias and the array alone) | CI |
| full scale (mA) | 4.026–4.050 | 4.026–4.050 | CI |
| func's worst error (LSB) | 0.016 | 0.010 | CI |
| glitch impulse at 128→127, tt / worst (pV·s) | −0.110 / −0.126 | −0.072 / −0.095 (ss_cold) | CI |
| latch setup / hold / crossed hold (ns) | 0.78 / 0.43 / 0.33 | 0.77 / 0.43 / 0.35 | CI |
| model_agreement (dB), worst | 0.059 | 0.130 | CI |
| own distortion, model / transistors (dBc), tt | 74.4 / 73.5 | 70.4 / 74.0 | CI |
| sndr_model (dB, stretch) | 47.43 | 47.25 | CI |
| sfdr95 (dBc, stretch), own distortion | 58.69, 58.7 | 58.41, 59.9 | CI |
| power (mW) | 20.17 | 20.18 | CI |
| CI CPU-minutes | 182.4 (c6abdd6) | 187.7 | CI |

## The specification's rows (CI)

Run: `bash .ci/run` on a clean clone of commit 96bbb76 with an empty HOME, 2026-12-23 03:59–04:40,
2,474 s and 210 CPU-minutes in all (other simulations ran beside it for its first 25 minutes, see the
CPU section); every configuration ends in SIGNOFF PASS: cellsw, clkdrv, csarray, monsteer and
swdrv. Each cell is the worst over the run's points at that corner (10 mismatch samples for INL and
DNL). Figures in brackets are the schematic + array ones of the CI run of 873cd45.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| inl (LSB) | ≤ 0.7 | 0.231 | 0.251 (0.377) | 0.214 | extracted cells |
| dnl (LSB) | ≤ 0.5 | 0.161 | 0.177 (0.230) | 0.148 | extracted cells |
| sfdr23 (dBc) | ≥ 50 | 61.38 (61.30) | 61.40 | 61.46 | extracted cells |
| sfdr23: the ideal held vector (dBc, printed) | | 61.38 | 61.38 | 61.38 | the codes |
| sfdr23: the DAC's own distortion (dBc, printed) | | 73.55 (77.48) | 82.97 (77.52) | 87.11 (79.25) | extracted cells |
| sfdr23's SNDR (dB, printed) | | 52.08 | 52.10 | 52.11 | extracted cells |
| full_scale (mA), codes 0 and 255 | 3.8–4.2 | 4.035 | 4.026 | 4.050 | extracted cells |
| wakeup (us) | ≤ 1 | 0.141 | 0.146 | 0.146 | extracted cells |
| toggled codes after the wake-up against the reference (LSB, printed) | | 4e-6 | 8e-7 | 1e-7 | extracted cells |
| pd_current at 85 C (uA) | ≤ 2 | 0.032 | 0.022 | 0.050 | extracted cells |
| power (mW) | ≤ 32 | 20.17 (19.10) | | | extracted cells |
| sfdr95 (dBc, stretch) | ≥ 45 | 58.69 (58.63); ideal vector 58.90, own distortion 58.69 (69.13), SNDR 48.19 dB | | | extracted cells |
| func_tt / func (LSB) | ≤ 1 | 0.011 | 0.016 | 0.010 | extracted cells |
| glitch impulse at 15→16, 31→32, 47→48, 128→127 (pV·s, printed by func) | | −0.010, −0.007, −0.006, −0.110 | 0.002, 0.010, 0.012, −0.126 | 0.011, 0.013, 0.014, −0.110 | extracted cells |
| vlo_stability (deg) | ≥ 45 | 61.5 | 60.7 | 61.7 | extracted cells |
| latch_setup (ns) | ≥ 0.5 | 1.41 | 0.78 (0.86) | 1.73 | extracted cells |
| latch_hold (ns) | ≥ 0.2 | 0.70 | 1.25 | 0.43 (0.35) | extracted cells |
| latch_hold_fast_logic (ns), AVDD 3.0 V, DVDD 1.32 V | ≥ 0.2 | | | 0.33 (0.25) | extracted cells |
| latch_setup_slow_logic (ns), AVDD 3.6 V, DVDD 1.08 V | ≥ 0.5 | | 0.78 (0.84) | | extracted cells |
| vlo_wake (mV) | ≤ 20 | 0.005 | 0.027 | 0.002 | extracted cells |
| model_agreement (dB) | ≤ 3 | 0.040 | 0.058 | 0.059 | model and extracted cells |
| sfdr23 on the model / on the transistors (dBc, printed) | | 61.34 / 61.38 | 61.35 / 61.40 | 61.40 / 61.46 | model, extracted cells |
| own distortion at 23.4375 MHz on the model / on the transistors, and their difference (dBc, dB, printed) | | 74.41 / 73.55, +0.86 | 86.61 / 82.97, +3.64 | 79.64 / 87.11, −7.47 | model, extracted cells |
| sndr_model (dB, stretch), 2,048 samples at 95.41 MHz, .noise estimate added | ≥ 47 | 47.43 | 47.54 | 47.51 | model |
| the same without the noise estimate (dB, printed) | | 47.51 | 47.62 | 47.60 | model |
| model_full_scale (mA) | 3.8–4.2 | 4.035 | 4.026 | 4.050 | model |
| logic_bench (failed checks), logic_reset (unknowns) | 0 | 0, 0 | | | Icarus, RTL and Yosys netlist |
| flow_drc (violations) | 0 | 0 | | | routed ctrl |
| setup_slack / hold_slack (ns), slow and fast Liberty, 5 % derate | ≥ 0 | 0.080 / 0.107 (0.043 / 0.022) | | | routed ctrl |

The INL and DNL samples are other draws than before, not a better array. The kit's mismatch draws
follow the order of the devices in the netlist, and the extracted clkdrv, which comes before the array
in dac_core, has a device for every finger where its schematic had one for every transistor. So seed k
gives the array's units other draws: the worst of 10 samples is 0.251 LSB now, against 0.377 LSB for
other draws of the same array. With only swdrv and the switch cells extracted (clkdrv, which comes
before the array, still a schematic) the first tt sample gave 0.143 LSB against 0.142 on the schematic
cells (`signoff sim ... static --corner tt --samples 2`, this day).

The ideal held vector is the sfdr23 codes held for one sample each; the DAC's own distortion is the
largest of harmonics 2 to 10 of the output less that vector, scaled and delayed to the output (measure/
sfdr.py), so the sfdr23 figure is the vector's quantisation. At 95.3125 MHz the own distortion of the
extracted cells, 58.69 dBc, is now the largest spur, about 10 dB below the schematic cells' figure at
the same 50 ps step. The glitch impulse is the area between the output (V(OUTN) − V(OUTP)) and an
ideal step at CLK's falling edge plus the switching delay, from the sample before the step to the one
after; at 128→127 it is ten times the schematic cells' −0.009 pV·s (func at tt, this day), while the
three upward carries stay near 0.01 pV·s. Where it comes from is not traced yet. The wake-up output
is back at the reference level to 1e-6 LSB.

### The model's parameters (model bench, same CI run)

Every model run takes them from its own block runs: dac_core with the drawn blocks extracted, one
line steered at a time (currents, output conductance, load), an AC and a .noise run at code 0, and a
driver run for the switch timing.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full scale of the cells (mA) | 4.035 | 4.026 | 4.050 |
| cells superposed against the measured currents (LSB) | 0.025 | 0.021 | 0.015 |
| load per side (ohm) | 50.01 | 54.40 | 45.64 |
| output capacitance per side, with the bench's 2 pF (pF) | 2.12 / 2.10 | 2.12 / 2.10 | 2.12 / 2.10 |
| unary cell's largest output conductance (uS) | 0.060 (0.037) | 0.058 | 0.060 |
| unary cell's switching delay after CLK's fall (ns) | 0.89 (0.83) | 1.15 | 0.76 |
| unary cell's current rise, 10–90 % (ps) | 159 (107) | 194 | 134 |
| the crossing's overlap (ps) | −1.5 (3.9) | −3.5 | 2.3 |
| output noise, fs/2048 to fs/2 (uV rms) | 28.6 | 28.6 | 27.7 |

### The logic's flow (flow bench, same CI run)

| figure | slow (1.08 V, 125 C) | fast (1.32 V, −40 C) |
|---|---|---|
| setup slack (ns), 5 % derate | 0.080 | 1.307 |
| hold slack (ns), 5 % derate | 1.046 | 0.107 |
| T/B arrival after CLK (ns) | 1.62–2.10 | 0.68–0.87 |
| line skew (ns) | 0.22 | 0.09 |

The output constraints are the latches' window at ctrl's pins (below), 0.57 to 2.18 ns, with 30 fF of
load on each line (was 0.65 to 2.13 ns and 25 fF).

### The latches' window at ctrl's pins (`make window`)

The window is the earliest arrival that keeps the 0.2 ns hold margin and the latest that keeps the
0.5 ns setup margin, over every line and edge of the func codes, counted from CLK's rise at ctrl's pin.

| run | fast crossing: earliest allowed (ns) | slow crossing: latest allowed (ns) | lines arrive, fast / slow (ns) |
|---|---|---|---|
| schematic + array, first clkdrv (ctrl of 089e3c7) | 0.646 | 2.136 | 0.697–0.843 / 1.638–1.969 |
| schematic cells, clkdrv's pull-downs widened (hand runs of the same bench) | 0.577 | 2.178 | 0.703–0.836 / 1.630–1.961 |
| extracted cells, first level shifter (this day) | 0.569 | 1.815 | 0.691–0.832 / 1.634–1.962 |
| extracted cells, level shifter at 8 / 0.5 um (this day, in flow/ctrl.sdc) | 0.567 | 2.181 | 0.695–0.837 / 1.642–1.969 |

The crossings are ff, −40 C, AVDD 3.0 V, DVDD 1.32 V (fast logic, slow clock driver) and ss, 85 C,
AVDD 3.6 V, DVDD 1.08 V (slow logic, fast clock driver). D's setup and hold time at ctrl's pins, from
`make input-timing` on the routed block of ctrl 089e3c7: setup −0.70 ns (slow) and −0.31 ns (fast),
hold 0.99 ns (slow) and 0.42 ns (fast), with the 5 % derate (not run again).

### The drawn blocks alone (their configurations, same CI run)

Each configuration runs the kit's KLayout DRC (no error in any), LVS against the block's xschem netlist
(match in each), a capacitance-only extraction, and its rows at their corners.

| block | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| csarray | unary_lines: worst unary line against the mean line (LSB), 10 samples | ≤ 0.3 | 0.176 | 0.194 | 0.161 |
| swdrv | crossing: GP and GN below AVDD, the worse direction (V), unary switch pair as load | ≤ 0.15 | 0.0136 | 0.0119 | 0.0157 |
| cellsw | output impedance at 23.4375 MHz (kOhm) | ≥ 63 | 978 | 981 | 975 |
| cellsw8 | the same | ≥ 126 | 1,134 | 1,126 | 1,140 |
| cellsw4 | the same | ≥ 252 | 1,578 | 1,571 | 1,584 |
| cellsw2 | the same | ≥ 504 | 1,931 | 1,926 | 1,935 |
| cellsw1 | the same | ≥ 1,008 | 2,172 | 2,169 | 2,175 |
| clkdrv | ckb_fall_delay: CLK's rise to CKB's fall (ns), ff, −40 C, AVDD 3.0 V, DVDD 1.32 V | ≤ 0.600 | | | 0.486 |
| clkdrv | ckb_rise_delay: CLK's fall to CKB's rise (ns), ss, 85 C, AVDD 3.6 V, DVDD 1.08 V | ≥ 0.834 | | 0.907 | |

| block | extracted wiring (fF) | size (um) |
|---|---|---|
| csarray | 2,754 | 101.65 × 168.27 |
| swdrv | 52.2 | 12.00 × 25.00 |
| cellsw, cellsw8, cellsw4, cellsw2, cellsw1 | 25.0, 20.7, 17.0, 15.7, 15.2 | 12.00 × 20.60 each |
| clkdrv | 72.2 | 25.08 × 33.20 |

The cellsw rows and wiring are from `signoff run signoff/cellsw.toml -j 2` (2026-12-23, SIGNOFF PASS)
after the balance plates went in. Before them the same run gave 969 to 975, 1,180 to 1,194, 1,671 to
1,686, 2,076 to 2,087 and 2,367 to 2,373 kOhm. The plates add about 0.4 fF from each output to a
gate in the binary cells, which costs them 4 to 8 % of their impedance.

The switch cells' impedance on their schematics (`signoff sim signoff/cellsw.toml zout --schematic`,
tt) is 1,195 / 1,857 / 3,595 / 7,088 / 13,706 kOhm; about 2.6 fF of IOP wiring (the Metal4 rails'
coupling to AVSS and ION) sets the extracted figures, which is why they hardly move over the corners.
clkdrv's limits are derived in signoff/clkdrv.toml from the latch budget, the flow's arrivals and the
window above.

### Planted faults (same CI run)

| fault | caught by | figure |
|---|---|---|
| cascode gates on VBN along every cell instance of dac_core | full_scale | 2.995 to 3.087 mA over the corners |
| the pull-up's power-down switch (MPUS) left out of bias | pd_current | 860 to 1,508 uA at 85 C |
| one unit's drain on its neighbour's line in the drawn array | lvs (csarray) | ports S[2] and S[0] shorted |
| GP and GN crossed at the unary switch pair in the drawn cellsw | lvs (cellsw) | MSP's gate on GN and MSN's on GP against the schematic |
| the cascode slip again, through the model (cascode_vbn_model) | model_full_scale | 2.995 to 3.087 mA over the corners |
| line 5 of ctrl's decoder one code above its threshold | logic_bench | 568 failed checks |

## Block benches

### skew on dac_core whole (`make skew`, 2026-12-23, schematic leaves)

dac_core is listed as a cell with its schematic and no layout yet, and a listed parent hides its
leaves' layouts, so these runs simulate the leaves' schematics with the core's wire estimates. Code
128 is held, and each watched line in turn leaves its level for one clock. The instant is that of the
ideal current step that delivers the same charge of I_OP − I_ON (outside the core) as the cell over
a window from 0.4 ns before to 2.4 ns after CLK's fall, less the same run with every line held. It is
the 50 % point of a clean edge, and a spike whose charge returns inside the window does not move it.
A charge that stays, such as the gate's feed-through to IOP and ION, moves it by that charge over the
step, as it moves the output. The figures are delays after CLK's 50 % fall (ps), line rising / line
falling.

| cell (column) | tt | ss_cold | ff_hot |
|---|---|---|---|
| T[14] (1, row's end) | 813.14 / 813.14 | 1049.53 / 1049.50 | 702.60 / 702.60 |
| T[5] (10, spine) | 813.15 / 813.15 | 1049.53 / 1049.50 | 702.60 / 702.60 |
| T[0] (15) | 813.15 / 813.15 | 1049.54 / 1049.51 | 702.61 / 702.61 |
| B[3] (16) | 813.48 / 813.47 | 1050.26 / 1050.24 | 702.74 / 702.75 |
| B[2] (17) | 814.40 / 814.39 | 1051.66 / 1051.64 | 703.64 / 703.64 |
| B[1] (18) | 813.76 / 813.75 | 1051.03 / 1051.01 | 703.00 / 703.00 |
| B[0] (19, row's end) | 813.43 / 813.42 | 1050.81 / 1050.78 | 702.59 / 702.59 |
| spread of all 14 instants (ps) | 1.25 | 2.16 | 1.05 |
| CPU time (s), two 71 ns runs | 177 | 190 | 172 |

The budget is 10 ps. The unary cells agree to 0.01 ps, which is the method's floor on identical
cells. A 5 ps maximum step moved every instant at tt by 0.27 ps and the spread by 0.11 ps (1.14 ps),
in 291 s.

A hand run of the same deck on the model bench's netlist of that day, in which the extracted leaves
come first and ngspice keeps them, gave a spread of 20.7 ps at tt (209 s): the unary cells at
863.3 / 858.0 ps, B[3] +3.3, B[2] +4.2, B[1] +7.7 and B[0] +15.4 ps after them, and every cell 5.2
ps later with its line rising than falling. B[0]'s 15.4 ps is 0.49 fC on its 31.6 uA step. The old
bench, which subtracted a run with the watched units off and so removed the gates' feed-through,
read 5.2 ps for the same cell. The drawn core is therefore expected to miss the budget on this
method unless the binary cells' gate coupling to IOP and ION is cut or scaled with their current.

### skew on dac_core whole with the leaves extracted (2026-12-23)

These runs take dac_core from spice/dac_core.spice with every drawn leaf extracted. For them alone
"dac_core" was taken out of signoff/monsteer.toml's library.cells and its [[cell]] entry dropped,
and they were run with `signoff sim signoff/monsteer.toml skew --corner CORNER`. The method is the
one above. Before is the layout of the switch cells without balance plates, after is with them.
Instants are delays after CLK's 50 % fall (ps), line rising / line falling.

| cell | tt, before | tt, after | ss_cold, after | ff_hot, after |
|---|---|---|---|---|
| T[14] | 863.27 / 857.91 | 863.12 / 857.76 | 1116.9 / 1111.7 | 742.12 / 736.99 |
| T[5] | 863.41 / 858.18 | 863.26 / 858.03 | 1117.1 / 1112.0 | 742.24 / 737.22 |
| T[0] | 863.22 / 857.99 | 863.07 / 857.84 | 1116.8 / 1111.8 | 742.08 / 737.04 |
| B[3] | 866.57 / 861.35 | 864.96 / 859.80 | 1119.2 / 1114.2 | 743.71 / 738.71 |
| B[2] | 867.53 / 862.33 | 863.84 / 858.72 | 1118.4 / 1113.6 | 742.58 / 737.60 |
| B[1] | 870.99 / 865.97 | 863.72 / 858.77 | 1118.2 / 1113.7 | 742.46 / 737.63 |
| B[0] | 878.62 / 873.63 | 864.32 / 859.40 | 1118.8 / 1114.3 | 743.02 / 738.23 |
| spread of all 14 instants | 20.71 | 7.20 | 7.47 | 6.72 |
| rise less fall (direction) | 5.18 | 5.14 | 4.87 | 4.97 |
| CPU time (s) | not timed | 199 | 203 | 222 |

The budget is 10 ps. The binary cells now sit 0.4 to 2.4 ps after the unary cells at the three corners,
and the spread is mostly the 5 ps between a line's rise and its fall, which every cell shows alike.

The cells' extractions (capacitance only, `signoff extract signoff/cellsw.toml CELL`) give these
couplings from the gates into the outputs (fF), the first four after the plates. The difference is (GP-IOP − GP-ION) − (GN-IOP −
GN-ION), and per unit it is that over the cell's units.

| cell | GP-IOP | GP-ION | GN-ION | GN-IOP | difference before | difference after | after, per unit |
|---|---|---|---|---|---|---|---|
| cellsw | 0.377 | 0.040 | 0.385 | 0.032 | 0.745 | 0.691 | 0.043 |
| cellsw8 | 0.603 | 0.443 | 0.622 | 0.426 | 0.851 | 0.356 | 0.045 |
| cellsw4 | 0.496 | 0.475 | 0.567 | 0.424 | 0.638 | 0.164 | 0.041 |
| cellsw2 | 0.471 | 0.452 | 0.497 | 0.432 | 0.513 | 0.084 | 0.042 |
| cellsw1 | 0.457 | 0.435 | 0.459 | 0.434 | 0.449 | 0.047 | 0.047 |

The unary cell's difference is mostly its poly fingers beside its drain's contacts, which grows with
the switch width as the devices' own overlap does. The binary cells are therefore set to the unary
cell's share per unit rather than to zero. The plates are sized from these extractions, and the
skew runs above only check them. Removing cellsw1's plate alone raised its difference by 0.24 fF and
moved B[0] 9.0 ps later at tt, which puts the bench's sensitivity at 38 ps per fF of difference per
unit (about 1.2 V of gate swing over the 31.6 uA unit step).

### The model bench on dac_core whole (`signoff sim signoff/monsteer.toml model --corner tt`, 2026-12-23)

The model bench lists dac_core and rload, so both block runs simulate whatever dac_core the netlist
holds; here the leaves' schematics, as in the skew runs above. The switch timing now comes from
dac_core itself: T[5] and B[3] .. B[0] each toggled for one clock with code 128 held, each side's
current less the same run held, the delay from that side's charge and the ramp time from its 10 %
and 90 % crossings. The old bench is the leaf bench of commit 0bc5cd9 with its own ammeters at each
cell and the delay at the 50 % crossing, run with `--schematic` on the same leaves.

| figure | this bench | old bench, same leaves |
|---|---|---|
| model_agreement (dB) | 0.182 | 0.114 |
| sfdr23 on the model / on the transistors (dBc) | 61.39 / 61.21 | 61.32 / 61.21 |
| own distortion on the model / on the transistors (dBc) | 109.97 / 76.61 | 97.06 / 76.61 |
| sndr_model (dB), .noise estimate added | 47.53 | 47.53 |
| unary cell's delay after CLK's fall, OUTP on / off (ps) | 811.6 / 812.9 | 826.1 / 830.0 |
| unary cell's OUTP ramp, on / off (ps) | 108.6 / 151.7 | 108.1 / 154.1 |
| B[0]'s delay, OUTP on / off (ps) | 812.0 / 813.5 | 819.3 / 826.6 |
| CPU time (s): whole bench, of it the timing runs | 361, 104 | 270, 20 |

On these leaves the model's own distortion is above 95 dBc, where it is numerical: the same bench
with a 10 ps step in its timing runs gave 101.99 dBc (and 0.184 dB of agreement). With the extracted
leaves, which the bench's netlist still held first while the leaves stood in its cell list beside
dac_core (doc/failures.md), the same timing method gave 0.069 dB of agreement and an own distortion
of 69.96 dBc on the model against 73.55 dBc on the transistors (472 s). The CI run of 96bbb76
had 0.040 dB and 74.41 against 73.55 dBc there. So on the extracted leaves the new timing moves the
model's own distortion 4.5 dB down and under the transistors'. Reading the delay at the 50 %
crossing of the same records instead gave 71.08 dBc, so most of the move comes from the whole-core
records, not from the charge.

### The cell row on its extracted cells (`make skew`, `make blocks`, 2026-12-23)

The same benches as below, with swdrv, the switch cells, clkdrv and the array extracted. `make blocks`
runs drv and vlo at the three corners and at the two supply crossings; the supply crossings come from
the `make crossings` run of the same tree, which runs the same commands. drv reads the pull-down's
overdrive and the cascode's and switch's margins from bench copies driven to the voltages of the nets
around them, since extraction renames the devices.

| figure | rule | tt | ss_cold | ff_hot | ss_cold, AVDD 3.6 V | ff_hot, AVDD 3.0 V |
|---|---|---|---|---|---|---|
| GP/GN crossing below AVDD (V), drv | ≤ 0.15 (R2) | 0.0115 | 0.0103 | 0.0124 | 0.0147 | 0.0105 |
| common-node dip at a toggle (V), drv | ≤ 0.1 (R2) | 0.037 | 0.037 | 0.037 | 0.043 | 0.034 |
| pull-down overdrive at its V_SB, start of fall (V), drv | ≥ 0.4 (R1) | 0.92 | 0.83 | 1.03 | 0.93 | 0.90 |
| pull-down overdrive, settled at VLO (V), drv | | 1.05 | 0.64 | 1.47 | 1.23 | 0.88 |
| GP / GN fall time, 90→10 % (ps), drv | | 90 / 89 | 112 / 112 | 79 / 79 | 82 / 81 | 107 / 107 |
| CLK rise → CK rise at a latch (ns), drv | | 0.38 | 0.50 | 0.33 | 0.51 | 0.36 |
| CLK fall → GP/GN crossing (ns), drv | | 0.87 | 1.14 | 0.74 | 1.10 | 0.84 |
| unary cell output impedance at 23.4 MHz (kOhm), drv | ≥ 63 | 996 | 998 | 992 | 1,000 | 987 |
| worst binary-cell skew on delivered charge (ps), skew | ≤ 10 | 5.17 | 6.29 | 4.53 | 5.66 | 4.71 |
| crossing below AVDD / node dip of the five watched cells (V), skew | | 0.012 / 0.034 | 0.010 / 0.035 | 0.013 / 0.033 | | |
| VLO ripple at the clock rate (mV), vlo | ≤ 20 (R9) | 5.3 | 4.4 | 6.4 | 5.4 | 5.3 |
| AVDD − VLO under load (V), vlo | | 1.13 | 1.23 | 1.02 | 1.24 | 1.02 |
| VLO settled after release (us), vlo | | 0.30 | 0.30 | 0.30 | 0.31 | 0.29 |

In the skew bench the 1-unit cell is the latest, 5.2 / 6.3 / 4.5 ps after the unary cell (tt / ss_cold /
ff_hot); the 8, 4 and 2-unit cells are within 1.6, 2.2 and 3.5 ps. On the schematic cells all four were
within 2.4 ps. The binary cells keep the unary cell's footprint, so their common node carries about the
same wiring while their current is 1/16 to 1/2 of it. The 1-unit cell's driver crosses 3.5 ps before
the unary cell's, so the extra time is in the cell, not the driver. It is inside the 10 ps budget and
was not mended.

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

Each block's short bench, fullscale and func, once at each crossing, with the drawn blocks extracted
(2026-12-23 03:53–04:40, beside other runs; the figures do not depend on that). "ff, rc wcs" is the
fast corner (3.6 V, 85 C) with the resistors and capacitors at their worst case, "ss, rc bcs" the slow
corner (3.0 V, −40 C) with them at their best case (signoff/crossings/crossings.toml); the supply
crossings use the locked corners with AVDD moved. Every rule and row holds.

| figure | rule | ff, rc wcs | ss, rc bcs | ss_cold, AVDD 3.6 V | ff_hot, AVDD 3.0 V |
|---|---|---|---|---|---|
| GP/GN crossing below AVDD (V), drv | ≤ 0.15 (R2) | 0.012 | 0.010 | 0.015 | 0.010 |
| common-node dip (V), drv | ≤ 0.1 (R2) | 0.037 | 0.037 | 0.043 | 0.034 |
| pull-down overdrive at the start of the fall (V), drv | ≥ 0.4 (R1) | 1.03 | 0.82 | 0.93 | 0.90 |
| GP fall time (ps), drv | | 80 | 112 | 82 | 107 |
| worst binary-cell skew (ps), skew | ≤ 10 | 5.1 | 5.3 | 5.7 | 4.7 |
| VLO ripple (mV), vlo | ≤ 20 (R9) | 7.0 | 3.5 | 5.4 | 5.3 |
| AVDD − VLO under load (V), vlo | | 1.20 | 1.05 | 1.24 | 1.02 |
| VLO settled after release (us), vlo | | 0.33 | 0.21 | 0.31 | 0.29 |
| worst phase margin (deg), vloloop | ≥ 45 (vlo_stability) | 61.0 | 60.2 | 59.3 | 62.5 |
| full scale (mA), fullscale | 3.8–4.2 | 4.041 | 4.034 | 4.030 | 4.047 |
| worst sampled error (LSB), func | ≤ 1 | 0.010 | 0.017 | | |
| latch setup / hold (ns), func | ≥ 0.5 / ≥ 0.2 | 1.74 / 0.43 | 0.79 / 1.25 | | |
| the same with DVDD 1.32 V, AVDD 3.0 V | | 1.75 / 0.34 | 1.52 / 0.53 | | |
| the same with DVDD 1.08 V, AVDD 3.6 V | | 1.35 / 0.81 | 0.80 / 1.35 | | |
| glitch impulse at 128→127 (pV·s), func | | −0.117 | −0.119 | | |

The previous run of these crossings, on the schematic cells with the array extracted (2026-12-22
05:03–06:25), had crossings of 0.019 to 0.028 V, dips of 0.046 to 0.059 V, skew of 2.3 to 2.4 ps and
latch hold of 0.23 ns at its worst (ff, rc wcs, DVDD 1.32 V, AVDD 3.0 V, before clkdrv's change).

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
| skew at tt, every drawn cell extracted | every coupling capacitance Magic extracts | the cells' capacitances under 0.5 fF dropped (146 of 264), plain ngspice on the bench's deck, 1.8 CPU-minutes (rejected: it moves the figures) | worst skew 5.17 ps (1-unit cell), unary instant 0.847 ns | worst skew 2.68 ps, unary instant 0.825 ns |
| sfdr23, swdrv and switch cells extracted (first level shifter) | every coupling capacitance Magic extracts | the cells' capacitances under 0.5 fF dropped (128 of 449), plain ngspice on the bench's deck (rejected: it moves the figures) | 61.397 dBc, own distortion 70.9 dBc, delay 1.150 ns | 61.388 dBc, own distortion 75.0 dBc, delay 1.128 ns |

## CPU time

The README's CPU table gives every run's minutes in the CI run of c6abdd6 (2026-12-23 04:41–05:12,
nothing else running: 1,830 s and 182.4 CPU-minutes for the whole `.ci/run`), with every drawn block
extracted in every bench. The run of 96bbb76 (03:59–04:40) printed the same figures but shared the
machine with the crossings for its first 25 minutes, which took it to 2,474 s and 210 CPU-minutes,
so it is not used for CPU. The run of d9ee886 (05:24–05:58, nothing else running, every figure the
same) took 2,046 s and 213 CPU-minutes: its sfdr23 at tt took 5.7 minutes against 4.8 in the run of
c6abdd6, so the machine ran about a quarter slower that hour. Before the cell row was drawn, on the schematic cells, the CI runs of
873cd45, c7d55a9 and eb1303c took 172.8, 161.8 and 158.0 CPU-minutes on a day when sfdr23 at tt alone
took 5.3 CPU-minutes; it took 4.04 on 2026-12-23. Earlier runs of the first circuit with other jobs
beside them took 188 (8647362), 211 (fd0e0de) and 235 (b020c18) minutes of runs.
