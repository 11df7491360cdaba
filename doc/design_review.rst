Design review of the plan
=========================

The plan of monsteer (blocks, ports, budgets and benches) was reviewed before any design work by
reviewers who had no part in it. They worked concrete failing cases through it by hand from the kit's
model cards; nothing was simulated then. Every fault they showed was fixed in the plan before the
circuit was drawn, and no requirement was eased. A second reading of the plan added cases 1 to 5,
also without simulation; each was then run on the circuit where a short simulation shows it.

"Covered by" names the bench or test that now shows each rule and what its run printed. The figures
of the first two tables are those of the first circuit, from the schematic netlists before the array
was drawn. Block benches were run with
``make blocks`` (``signoff sim signoff/monsteer.toml drv vlo`` at tt, ss_cold, ff_hot, at ss_cold
with AVDD 3.6 V and at ff_hot with AVDD 3.0 V: five conditions); the rows of the specification by ``signoff run signoff/monsteer.toml`` (CI) and
``signoff sim`` at tt while designing. doc/results.md keeps the figures of the last runs.

First review (R1 to R9)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - A plain hv NMOS pulling a switch gate down to VLO sits 1.8–2.4 V above the substrate; body
       effect leaves it barely on (0.7 uA at ss_cold), so the gate falls in ~26 ns against a 2.5 ns
       half period, with ~200 ps of weak-inversion skew.
     - breaks func, sfdr23
     - Every pull-down to VLO has ≥ 0.4 V overdrive at its real V_SB. swdrv pulls down with hv PMOS
       only, gates driven to AVSS, so the overdrive does not depend on VLO.
     - ``drv`` bench: pull-down overdrive (PSP operating point, start of the fall) 0.87–1.09 V,
       GP/GN fall 68–105 ps, at all five conditions.
   * - R2
     - A 60 % crossing leaves both switches 0.28 V under threshold for ~47 ps, and a unary cell's
       common node drops 0.24 V a toggle, past the cascode's margin.
     - costs SFDR; breaks the driver's premise
     - GP/GN cross within 0.15 V of AVDD, node dip ≤ 0.1 V: each pull-down turns on only after the
       other output's pull-up (break-before-make from the latch's own nodes).
     - ``drv`` bench (swdrv + cellsw with 16 units): crossing 0.019–0.028 V below AVDD, node dip
       0.046–0.059 V, at all five conditions.
   * - R3
     - Code 255 gives V(OUTP) − V(OUTN) = −100 mV, so a polarity check on OUTP − OUTN flags the right
       circuit; I_FS read as V/25 ohm errs by the load's corner spread (3.79 mA at ff_hot for an exact
       4.00 mA); a nominal ideal line errs 12–13.5 LSB at code 255.
     - breaks func, full_scale, the polarity test
     - Output = I_OP − I_ON, rising with code, seen as V(OUTN) − V(OUTP); 0 V ammeters for absolute
       current; endpoint line from codes 0 and 255 of the same run; one sample a code at CLK's rise.
     - ``fullscale`` (ammeters; 4.027–4.050 mA), ``static`` and ``func`` (endpoint lines);
       measure tests: swapped polarity refused by static, func and the staircase.
   * - R4
     - 0.5 LSB on one output is 0.19 mV; a clock kick on the off gates (~0.21 mV) and the supply's
       impedance (~0.26 mV) can keep the raw waveform from ever staying within it.
     - can fail wakeup for no real reason
     - Sample each output once a clock at the func phase; final value and LSB from a reference run
       (see case 2).
     - ``wakeup`` bench (0.161–0.166 us, CI); measure test with a 1 mV clock-rate ripple.
   * - R5
     - A DC sweep through monsteer can't set a code: ctrl's flip-flops keep the first solution.
     - breaks inl, dnl, full_scale
     - static and fullscale on dac_core + rload, CLK held low (latches transparent), T/B from bench
       sources. The static sweep then also failed as a DC analysis (gmin stepping at each code,
       doc/failures.md) and runs as a transient staircase, one settled point a code.
     - ``static`` (INL ≤ 0.39 LSB, DNL ≤ 0.36 LSB over 10 mismatch samples at each corner, about 2
       CPU minutes a run in CI) and ``fullscale`` (4.027–4.050 mA); ``func`` judges the path through
       ctrl (≤ 0.055 LSB).
   * - R6
     - At the plan's own cost per device and point, a 128-sample record on the macro and a wake-up
       run exceed signoff's 30-minute limit, and CI runs 71–88 minutes on 8 cores.
     - breaks the plan
     - Long runs on dac_core; maximum step from the measurement; CPU time recorded per bench and
       corner. The driver was cut from 48 to 21 transistors and the logic from about 970 to 610 to
       fit (doc/failures.md).
     - README's CPU table: the whole CI took 28 minutes on 8 cores (doc/results.md).
   * - R7
     - The sfdr95 stretch row had no corners, so it ran three long macro runs for a figure that gates
       nothing.
     - costs CI time
     - sfdr95 and power share one macro run at tt; the corner sweep is ``make sfdr95-corners``.
     - limits file; Makefile target.
   * - R8
     - A failed operating point at PD leaves a latch mid-rail at 3.6 V, drawing far more than 2 uA.
     - can fail pd_current
     - pdcurrent is a transient: reset, a few clocks, PD high, CLK stopped, current averaged at the
       end.
     - ``pdcurrent``: 0.025–0.050 uA at 85 C over the three corners (CI).
   * - R9
     - At the 95 MHz tone about 12 cells toggle a clock; VLO must sink ~130 uA and ~1 pC in one clock;
       a follower that only sources lets VLO rise and the off switches turn on.
     - breaks sfdr95, power
     - VLO from a PMOS follower that sinks, with cap_cmim decoupling to AVDD.
     - ``vlo`` bench (19 drivers, 12 toggling every clock): ripple 6.2–6.8 mV at all five
       conditions in the first circuit; with the compensated loop 3.7–5.5 mV at the three corners and
       2.6–6.3 mV at the crossings (``make blocks``, ``make crossings``).

Second review (cases 1 to 5)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 25 25

   * - Case
     - Failing case
     - Held for the plan?
     - Fix
     - Covered by, and result
   * - 1
     - No row saw a logic-to-latch timing failure: new T/B could pass an open latch at ss_cold while
       func, which samples half a period later, still passed.
     - held (no row measured it)
     - func now times every code change at all 19 latch inputs against the latch clock: setup ≥ 0.5 ns
       and hold ≥ 0.2 ns at every corner, and once with DVDD high / AVDD low (ff_hot) and once the
       other way round (ss_cold).
     - project rows latch_setup (≥ 0.92 ns), latch_hold (≥ 0.33 ns), latch_hold_fast_logic (0.23 ns),
       latch_setup_slow_logic (0.89 ns), all met in CI; measure tests for the latch timing (known
       margins, data in the open phase, inverted clock).
   * - 2
     - The wake-up target and LSB were taken from the wake run's own end, so a partial wake-up
       (e.g. half the array current) passed.
     - held
     - Target and LSB per side from a reference run at the same corner with PD low throughout and
       code 0x80.
     - ``wakeup`` runs both (CI: back to the reference level within 5e-9 LSB); measure test: a
       wake-up that settles at half the reference level fails.
   * - 3
     - Capacitance-only extraction makes every AVSS line of the array a short, so a badly fed source
       line (5 mV of drop, 0.4 LSB) passes every row.
     - held for the drawn array, which is not built yet
     - The drawn array's static run must carry the AVSS line resistances (from Magic's resistance
       extraction or from drawn geometry and the kit's sheet resistance).
     - static with the drawn lines' resistance network (item A1 below): −0.005 LSB of INL.
   * - 4
     - A macro with OUTP and OUTN swapped met every row.
     - held for the plan; the measurement refuses it now
     - func (through monsteer) and static fail unless the output, with R3's sign, is higher at code
       255 than at 0: the measurement exits with an error, never a figure.
     - measure tests: swapped polarity refused by static (sweep and staircase) and func.
   * - 5
     - VLO's recharge after power-down was in no budget, and a wake-up run holding 0x80 can't see
       VLO still low.
     - held
     - The VLO stage has a recharge boost (on while the follower carries no current); the wake-up
       run prints VLO's distance from its final level 1 us after release, held to ≤ 20 mV.
     - project row vlo_wake (≤ 0.013 mV in CI); the vlo bench shows VLO settled 0.17–0.19 us after
       release under a toggling load. The wake-up run now toggles codes after VLO's check (item 6
       below).

Review of the first circuit (items 1 to 7)
------------------------------------------

The first circuit was then read as netlists and waveforms, and its loop tried with a short run outside
the benches. Each item below comes with the run that shows it before and after. "CI" is
``signoff run`` on a clean clone (doc/results.md names the commit); every figure there is from the
schematic cells with the drawn array extracted (capacitance only), unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1 (S5)
     - All 19 cells used the unary cellsw, so the 1-unit line ran at 1/16 of the unary current
       density. On delivered charge (the cell's integrated current less the same run with its source
       off, at half its step) the 1-unit cell switched 55 ps (tt), 69 ps (ss_cold) and 44 ps (ff_hot)
       before a unary cell, the 2-unit cell 26–38 ps and the 4-unit cell 12–15 ps. A reading at the
       50 % current crossing showed the 1-unit cell 6.5 ps late at tt, so it would have hidden this.
     - breaks the 10 ps skew budget
     - cellsw8, cellsw4, cellsw2 and cellsw1: cascode and switches scaled with the current, each with
       an always-on gate load that keeps the unary cell's gate charge on the driver.
     - ``skew`` bench (``make skew``, schematic): worst skew 2.4 / 2.1 / 2.3 ps at tt / ss_cold /
       ff_hot; crossings 0.021–0.022 V below AVDD, node dip ≤ 0.049 V. ``static`` at tt with no
       mismatch (schematic): INL 0.047 → 0.0047 LSB, DNL 0.051 → 0.0054 LSB.
   * - 2
     - The DVDD inverters at the inputs of swdrv, clkdrv and bias returned to AVSS, so the logic
       domain's switching current flowed in the array's ground and dac_core's DVSS carried only a wire
       load.
     - couples logic current into the array's ground (its size before the fix was not measured)
     - A DVSS pin on swdrv, clkdrv and bias; the inverters' sources on it, their bodies on the common
       substrate (AVSS).
     - ``func`` at tt with DVSS 50 mV above and below AVSS (schematic, plain ngspice on the bench's
       deck): err 0.0169 / 0.0170 LSB against 0.0169, latch setup 1.511 / 1.488 ns against 1.505,
       hold 0.594 / 0.633 ns against 0.611.
   * - 3
     - TONE_PHASE was chosen as the phase whose ideal quantised vector gives the best SFDR (61.3 dBc
       against 56.3 at the worst), so the sfdr23 figure is mostly the vector's own.
     - misleading figure
     - Beside every SFDR figure the measurement prints the ideal held vector's SFDR and the DAC's own
       distortion: the largest of harmonics 2 to 10 of the output less the ideal held codes, scaled and
       delayed to the output. The locked row's bench is unchanged.
     - CI: sfdr23 61.30 / 61.32 / 61.40 dBc at tt / ss_cold / ff_hot against 61.38 for the ideal
       vector; the DAC's own distortion is 77.5 / 77.5 / 79.3 dBc. sfdr95 58.54 dBc against 58.90
       ideal, own distortion 68.7 dBc (78.6 dBc with a 10 ps step, so most of it is the 50 ps
       step's). measure tests: a known harmonic at −60 dBc reads 60.0 dB, a
       delay and offset read as no distortion, an inverted output is refused.
   * - 4
     - At ss_cold the fullscale bench's first operating point converged only through ngspice's
       transient fallback, and signoff printed a note each run.
     - a silent fallback set a figure
     - The bench solves its operating points with Sparse 1.3, which converges by gmin stepping where
       KLU calls the cascode's internal node singular.
     - CI: fullscale 4.026–4.050 mA with no fallback at any corner (and at ss_cold and ff_hot with the
       passives crossed, ``make crossings``).
   * - 5 (S1)
     - VLO's recharge loop (follower, sense mirror, boost) oscillated near 11 MHz while the boost
       conducted: a 10 uA step on a 300 uA sink grew to 82 mV peak-to-peak. Loop gain about 130 with
       poles at 1.2 and 1.6 MHz: phase margin −15.1 / −12.7 / −15.2° at tt / ss_cold / ff_hot.
     - latent oscillation on every wake-up's path
     - RZ (rppd, about 200 kOhm) and CC (cap_cmim, 0.5 pF) from the boost's gate to AVDD: a dominant
       pole near 80 kHz and a zero on VLO's pole. A first choice of 100 kOhm and 2 pF slowed VLO's
       recharge to 0.53 us and was dropped.
     - ``vloloop`` (Middlebrook's double injection at MB's gate, 17 sinks from 90 uA to 1.4 mA), row
       vlo_stability in CI: worst margin 61.5 / 60.7 / 61.7° at tt / ss_cold / ff_hot. ``vlostep``
       (``make vlostep``): ringing 0.02–0.15 mV peak-to-peak after the step at 120 to 800 uA.
   * - 6
     - No run toggled codes after the wake-up, so a driver or bias line that recovered only at
       mid-scale would pass.
     - held
     - After VLO's check the wake-up run toggles 0x7F, 0x80, 0x81, 0x80 a clock each for 16 clocks,
       and the reference run the same; each toggled sample is compared with the reference's.
     - CI: toggled samples within 7e-7 LSB of the reference at every corner; measure tests: a toggle
       a clock late reads 1 LSB, a reference that does not toggle is refused.
   * - 7 (S4)
     - CI took 176 CPU-minutes, and the model, the faults, the drawn array and the flow add 50 to 70,
       past the 200 CPU-minutes that fit a 2-core machine.
     - CI times out on 2 cores
     - sfdr23 and sfdr95 at a 50 ps maximum step, sfdr23 also at reltol 1e-3 and trtol 20 (10 ps at
       reltol 1e-4 agrees within 0.003 dB; sfdr95 at 10 ps within 0.19 dB); the wake-up run 1.29 us with both targets from the
       reference run; pdcurrent at a 5 ns maximum step.
     - README's CPU table: the CI run of 8e92f18 took 168 CPU-minutes (8 runs at a time, nothing
       beside it), over the 160 aimed at, so it stands in signoff/pending (ci_cpu). Side by side at tt
       with the first circuit's decks the benches cost ×0.36 (sfdr23) to ×1.12 (func); static's 30
       runs are 87 minutes of it.
   * - S3
     - A cascode-to-VBN slip on one cell leaves full scale inside its window.
     - fault not caught
     - The planted fault takes the whole VCAS bus of the cell instances.
     - ``cascode_vbn`` fault in CI: full scale 3.04 / 3.00 / 3.09 mA at tt / ss_cold / ff_hot, caught
       by full_scale.
   * - A1
     - Capacitance-only extraction makes the array's AVSS lines shorts (second review, case 3).
     - can hide a badly fed source line
     - Each unit's AVSS path computed from the drawn geometry (Metal3 rows, Metal5 columns, via cuts;
       1,383 resistors, ``make rnet``) and static run with it.
     - static at tt, extracted array: INL 0.0473 → 0.0426 LSB, DNL 0.0508 → 0.0459 LSB with no
       mismatch, and 0.3227 → 0.3179 / 0.2361 → 0.2308 LSB on one mismatch sample; the largest source
       rise is 2.4 mV. The lines were not widened.
   * - A2
     - The drain lines are not of equal length: 7.6 fF (SB[1]) to 54 fF (S[3]) of wiring, with up to
       17 fF of coupling between neighbouring lines.
     - may cost SFDR
     - None: the figure it could move is measured with the array extracted.
     - CI's sfdr23 on the extracted array (own distortion ≥ 77.5 dBc, above).


Review of the drawn array and of the drawn cell row (items a to e, T1 to T5)
----------------------------------------------------------------------------

The landing of the drawn array was read again, and the work that draws swdrv, the switch cells and
clkdrv was reviewed before it started. Items a to e are from that reading; T1 to T5 are the third
round's findings above, with the part of each that the drawn cell row covers. T2 (two grounds on one
substrate in the macro) and T3 (dac_core as a drawn cell of its own) belong to the assembly of the
core and the macro, which is not built yet, so they are not covered here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - a
     - model_agreement compares SFDR at 23.4375 MHz, which the record's quantisation sets (ideal
       vector 61.38 dBc), so a model with no distortion at all would pass it.
     - the row cannot see the model's distortion
     - The model bench also prints the model's and the transistors' own distortion at 23.4375 MHz
       (harmonics of the output less the ideal held codes, as the sfdr bench defines it) and their
       difference. A printed figure, not a row.
     - CI run of 96bbb76 (extracted cells): own distortion 74.4 / 86.6 / 79.6 dBc on the model
       against 73.5 / 83.0 / 87.1 dBc on the transistors at tt / ss_cold / ff_hot, a difference of
       +0.9 / +3.6 / −7.5 dB; SFDR agreement 0.040 / 0.058 / 0.059 dB.
   * - b
     - sfdr95's own distortion (69.1 dBc) is set by the 50 ps maximum step: the 10 ps run of the same
       deck gave 78.6 dBc (item 3 above).
     - misleading figure
     - The README and the datasheet say so beside every such figure and give the 10 ps figure.
     - README, doc/datasheet.md.
   * - c (T4)
     - The latches' window at ctrl's pins left 22 ps of hold slack at the fast corner and 43 ps of
       setup slack at the slow one with schematic drivers, and one limit on clkdrv's delay at the
       three locked corners could not hold it.
     - thin margin; a row that fails or protects nothing
     - clkdrv's DVDD inverter pull-down and the stage-1 pull-downs from 1 to 2 um, so CKB closes the
       latches sooner and opens them later. Once extracted, swdrv's level shifter needed 8 um NMOS and
       0.5 um PMOS (below). clkdrv gets two rows at the crossings that bind, each with its derivation
       from the latch budget and the flow's arrivals (``signoff/clkdrv.toml``).
     - ``make window`` on the extracted cells: 0.567 to 2.181 ns (was 0.646 to 2.136 ns on the
       schematic cells); flow/ctrl.sdc holds 0.57 to 2.18 ns and ``make flow`` gives 0.080 ns of
       setup slack (slow) and 0.107 ns of hold slack (fast), against 0.043 and 0.022 before.
       clkdrv's rows: CKB falls 0.486 ns after CLK at the hold crossing (at most 0.600), and rises
       0.907 ns after CLK's fall at the setup crossing (at least 0.834).
   * - d
     - ``make`` in a fresh clone with an empty HOME stopped after 7 s: ``all`` built the netlists
       and stimuli but not the drawn layout that signoff/monsteer.toml names. CI never saw it,
       because ``make test`` drew the array first.
     - the README's first command fails
     - ``make`` builds every layout that a configuration names, and .ci/run runs ``make`` before
       ``make test``, so a main job that no longer starts fails CI.
     - The CI run of 96bbb76 ran ``make`` on a clean clone with an empty HOME (every layout drawn,
       func at tt) before ``make test``; every configuration SIGNOFF PASS.
   * - e
     - No figure showed what the synchronized driver is for: a transmit DAC's data sheet gives the
       glitch impulse at the major carries.
     - missing figure
     - The func measurement prints the glitch impulse of every major carry in its code list: the
       area between the output and an ideal step at CLK's falling edge plus the switching delay
       (the median over the list's large steps). measure tests: known glitches of 0.05 to 0.3 pV·s
       read within 2 %, a 0.4 ns switching delay is found, the worst glitch in both orders.
     - func at tt, schematic cells with the array extracted (before): 0.007, 0.012, 0.013 and
       −0.009 pV·s at 15 → 16, 31 → 32, 47 → 48 and 128 → 127. Extracted cells, CI run of 96bbb76:
       −0.010, −0.007, −0.006 and −0.110 pV·s at tt; the mid-scale carry is −0.110 to −0.126 pV·s at
       every corner and crossing, ten times the schematic cells' figure, and its cause is not traced
       yet.
   * - T1
     - Extraction renames the devices inside a drawn cell, so drv's probes on ``@n.x0.xmdp`` and
       ``@n.xc0.xmcas`` stop working once swdrv and cellsw are drawn.
     - a block bench stops working
     - drv reads the margins from bench copies of MDP, MCAS and MSP driven to the voltages of the
       nets around them (``x0.bp``, ``xc0.cn``, ...), and stops with an error unless the copies carry
       the cell's current and bp swings. The faults in bias and dac_core move with their layouts when
       those are drawn.
     - ``make blocks`` on the extracted cells: table below.
   * - T5
     - Every extraction slows each transient; static's 30 runs stay fixed.
     - CI past 200 CPU-minutes on 2 cores
     - sfdr23 and two static samples at tt were run on the extracted swdrv and switch cells against
       the schematic cells before clkdrv was drawn, and CI was projected from the ratio.
     - sfdr23 at tt 242 → 297 CPU-s and static 120 → 147 CPU-s a sample (×1.23 both), which
       projected CI at about 160 CPU-minutes on this machine. The CI run of c6abdd6, with clkdrv
       drawn as well, took 182.4 CPU-minutes (1,830 s), under 200 but over the 160 aimed at
       (signoff/pending, ci_cpu). The coupling threshold was tried and not taken (README).
   * - L1
     - With swdrv extracted, the level shifter's flip at ss, 85 C, AVDD 3.6 V, DVDD 1.08 V took
       0.37 ns longer (about 5 fF more on ls and lsb and 1.5 fF between them), and the window's late
       bound fell from 2.18 to 1.82 ns, before ctrl's latest line at 2.09 ns.
     - breaks the latches' setup margin at the slow corner
     - MLN1 and MLN2 from 4 to 8 um, MLP1 and MLP2 from 0.35 to 0.5 um, in xschem and the layout
       (tried first on the extracted netlist: a wider PMOS alone gave 1.63 ns, 6 um NMOS 2.11 ns).
     - ``make window``: late bound 2.181 ns; swdrv's crossing row still met (below).

What the extraction moved
~~~~~~~~~~~~~~~~~~~~~~~~~

"Before" is the schematic cells with the drawn array extracted; "after" is swdrv, the switch cells,
clkdrv and the array extracted (capacitance only), with the routes between the blocks estimated.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Figure
     - Before
     - After
     - Runs
   * - Unary cell's output impedance at 23.4375 MHz, cellsw's own bench, tt
     - 1,195 kOhm
     - 972 kOhm
     - ``signoff sim signoff/cellsw.toml zout --schematic``; CI run of 96bbb76
   * - GP/GN crossing below AVDD, drv (tt / ss_cold / ff_hot)
     - 0.022 / 0.020 / 0.021 V
     - 0.012 / 0.010 / 0.012 V
     - ``make blocks``, 2026-12-22 and 2026-12-23
   * - Common-node dip at a toggle, drv
     - 0.051 / 0.050 / 0.053 V
     - 0.037 / 0.037 / 0.037 V
     - the same
   * - Pull-down overdrive at the start of the fall, drv
     - 0.97 / 0.87 / 1.09 V
     - 0.92 / 0.83 / 1.03 V
     - the same
   * - Worst binary-cell skew on delivered charge
     - 2.4 / 2.1 / 2.3 ps
     - 5.2 / 6.3 / 4.5 ps
     - ``make skew``, 2026-12-22 and 2026-12-23
   * - Latches' window at ctrl's pins (fast crossing's early bound, slow crossing's late bound)
     - 0.646 / 2.136 ns
     - 0.567 / 2.181 ns (1.815 ns before the level shifter's resize)
     - ``make window``; see item c
   * - Flow's setup / hold slack
     - 0.043 / 0.022 ns
     - 0.080 / 0.107 ns
     - CI runs of 873cd45 and 96bbb76
   * - sfdr23 at tt, and its own distortion
     - 61.30 dBc, 77.5 dBc
     - 61.38 dBc, 73.5 dBc
     - CI runs of 873cd45 and 96bbb76
   * - sfdr95 at tt, and its own distortion (50 ps step)
     - 58.63 dBc, 69.1 dBc
     - 58.69 dBc, 58.7 dBc
     - the same
   * - Glitch impulse at 128 → 127, func at tt
     - −0.009 pV·s
     - −0.110 pV·s (−0.128 pV·s at a 10 ps step with reltol 1e-4)
     - func at tt on the schematic cells and in CI; the 10 ps run by hand on CI's deck
   * - Power at tt
     - 19.10 mW
     - 20.17 mW
     - CI runs of 873cd45 and 96bbb76
   * - Latch setup (ss_cold) / hold (ff_hot)
     - 0.86 / 0.35 ns
     - 0.78 / 0.43 ns
     - the same
   * - Unary cell's switching delay after CLK's fall, model's block run (tt)
     - 0.83 ns
     - 0.89 ns
     - the same
   * - Unary cell's current rise, 10–90 %, model's block run (tt)
     - 107 ps
     - 159 ps
     - the same
   * - Unary cell's largest output conductance, model's block run (tt)
     - 0.037 uS
     - 0.060 uS
     - the same
   * - INL / DNL, first two static samples at tt
     - 0.142, 0.155 / 0.101, 0.129 LSB
     - 0.143, 0.158 / 0.103, 0.127 LSB (swdrv and switch cells extracted, clkdrv a schematic)
     - ``signoff sim ... static --corner tt --samples 2``, 2026-12-23

The mid-scale carry's glitch is real at a fine step: a 10 ps run with the configuration's tolerances
reads −0.128 pV·s there and 0.002 to 0.006 pV·s at the upward carries. In both directions the output
dips by about 0.5 LSB for 150 ps as the cells switch and then overshoots in the step's own direction,
so at 128 → 127 the two add and at 15 → 16 they cancel. The cell row was not changed for it; where the
dip comes from is not traced yet. One candidate was measured: swdrv's own bench at tt switches a cell
away from IOP 3.0 ps before a cell towards it (GP falling at 0.307 ns, rising at 0.310 ns after CK),
and at a carry 16 units leaving against 15 arriving 3 ps later would alone give about −0.04 pV·s, in
either direction. That is an estimate from the bench's timing, not a run. sfdr95's own distortion fell with the same extraction (58.7 dBc);
whether it has the same cause was not checked.


The drawn core (T1, T3, T5) and what the routes moved
-----------------------------------------------------

bias, rload and dac_core are now drawn, so the third round's T1, T3 and T5 are covered; T2 (two
grounds on one substrate) belongs to the macro, which is not drawn yet.

- T1: both circuit faults in drawn blocks patch the schematic and the layout script together. The
  cascode fault joins the row's VCAS rail to VBN's jog in ``layout/dac_core.tcl`` as well as every
  cell's VCAS pin to VBN in ``spice/dac_core.spice``; the pull-up fault leaves MPUS out of
  ``layout/bias.tcl`` as well as ``xschem/bias.sch``. Each build remakes the layouts, and both passed
  LVS and failed their rows at every corner in the CI run of 3e70a1e (full scale 2.995–3.087 mA in the faults run before CI, model's
  full scale the same, power-down current 860–1,508 uA). ``benches/vloloop.py`` finds MB as the one
  sg13_hv_pmos of bias with its gate on GB and VLO on a diffusion terminal (Magic's extraction does not
  keep drain and source apart) and stops unless it finds exactly one; vlo_stability on the drawn bias
  is 53.9° at worst.
- T3: dac_core is a drawn cell of its own (``signoff/dac_core.toml``: DRC, LVS against
  ``spice/dac_core.spice`` with its leaves, extraction, full scale 4.026–4.050 mA), listed with its
  layout in ``signoff/monsteer.toml``. The model's block runs and the skew bench take it whole; skew is
  read one watched cell at a time from the output's charge against the same run with that line held.
- T5: sfdr23 and the first static sample were run at tt on the drawn core against the leaves'
  extractions before it went into the benches, and the whole CI projected (README, CPU time).

"Before" is the leaves extracted with the routes between them estimated (the CI run of c6abdd6, or the
run named); "after" is the drawn core's flat extraction, routes included.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Before
     - After
     - Run
   * - Skew over T[14], T[5], T[0], B[3]..B[0], both directions (tt / ss_cold / ff_hot)
     - 20.7 ps at tt (hand run on the leaves' extractions)
     - 21.0 / 22.3 / 19.5 ps; 8.3 / 7.6 / 8.0 ps with the switch cells' balance plates
     - ``signoff sim ... skew``, 2026-12-23
   * - Latches' window at ctrl's pins
     - 0.567 / 2.181 ns
     - 0.566 / 2.163 ns (ctrl.sdc now 2.16 ns)
     - ``make window``
   * - Flow's setup / hold slack
     - 0.080 / 0.107 ns
     - 0.060 / 0.107 ns
     - CI runs of c6abdd6 and 3e70a1e
   * - sfdr23's own distortion, tt / ss_cold / ff_hot
     - 73.5 / 83.0 / 87.1 dBc
     - 74.0 / 83.4 / 92.3 dBc
     - the same
   * - INL / DNL, worst of 10 samples
     - 0.251 / 0.177 LSB
     - 0.323 / 0.210 LSB (new mismatch draws with the flat netlist's device order)
     - the same
   * - Wake-up
     - 0.141–0.146 us
     - 0.161–0.166 us
     - the same
   * - VLO's phase margin
     - 60.7° (bias a schematic)
     - 53.9° (bias drawn; the bench places bias and the array alone)
     - the same
   * - Glitch impulse at 128 → 127, tt
     - −0.110 pV·s
     - −0.072 pV·s
     - the same
   * - CI CPU-minutes
     - 182.4
     - 187.7 (projected about 207 before two step and run-count changes; README)
     - the same

The routes themselves moved little: the window lost 18 ps at its late end, which ctrl's constraint
now follows, and the skew between the row's ends and its middle stayed within 0.6 ps, so the clock
spine is balanced. The skew miss was the switch cells' own: each gate coupled into its own drain more
than into the other side's, a fixed charge that a 1-unit cell cannot hide. The balance plates in
``layout/cellsw.tcl`` bring every binary cell to a unary cell's share per unit. About 5 ps of the
remaining spread is a line's rise against its fall in every cell, traced to swdrv's q and qb tracks
(qb sits next to bp and bn); swdrv was not changed.
