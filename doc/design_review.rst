Design review of the plan
=========================

The plan of monsteer (blocks, ports, budgets and benches) was reviewed before any design work by
reviewers who had no part in it. They worked concrete failing cases through it by hand from the kit's
model cards; nothing was simulated then. Every fault they showed was fixed in the plan before the
circuit was drawn, and no requirement was eased. A second reading of the plan added cases 1 to 5,
also without simulation; each was then run on the circuit where a short simulation shows it.

"Covered by" names the bench or test that now shows each rule and what its run printed. All figures
are from the schematic netlists (no block is drawn yet). Block benches were run with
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
       conditions; AVDD − VLO 1.05–1.27 V under load.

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
     - not built yet: listed under drawn_array in signoff/pending.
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
       release under a toggling load. Toggling codes after the wake-up and checking they settle is not
       built yet (listed as wakeup_toggle).
