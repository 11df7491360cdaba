# Design failures

Each failure met while designing monsteer, with its cause and its fix. Figures name the bench and
corner that showed them; all are from the schematic unless said otherwise.

## Static sweep as a DC analysis (static bench)
- **Seen:** the first `static` deck swept the 256 codes with `.dc`, T/B from behavioural sources. Every
  code needed ngspice's gmin stepping (the previous point's solution is no starting point once a
  driver's level shifter has to flip), about 15 s a code on dac_core at tt: over an hour a sweep, for 30
  sweeps. A sweep that flips one code line a step (Gray order) still needed gmin stepping at 14 of 20
  codes with the first driver, and at 6 of 19 with the second.
- **Cause:** the drivers' cross-coupled level shifters and latches are bistable; a DC solution must jump
  between branches at each flip.
- **Fix:** the 256 codes run as a transient staircase (one line flips a step, 4 ns a code, read 3.9 ns
  after the step), which passes each flip the way the circuit does. With reltol 1e-3 in that deck (20
  codes compared with 1e-4 at tt: no current moved by more than 1e-4 LSB) a sweep takes about 4 CPU
  minutes at tt.

## Switch driver too large for the transient benches (swdrv)
- **Seen:** the first swdrv had 48 transistors and an isolbox; the 19 copies were 912 of dac_core's 1,321
  transistors, and a 20 ns idle run of dac_core cost 1.5 CPU minutes at tt. The spectrum, wake-up and
  staircase benches did not fit the CI's time.
- **Cause:** a separate level shifter, buffers, a transmission-gate latch with clocked keepers, and
  nand-and-delay break-before-make logic in front of the output stage.
- **Fix:** a 21-transistor driver: the unclocked level shifter drives a clocked cross-coupled latch (write
  NMOS on the level-shifter outputs, one clock NMOS on CKB), whose nodes drive the pull-ups directly and
  the PMOS pull-downs through one inverter each, so a pull-down turns on only after the other output's
  pull-up. Crossing 0.020–0.028 V below AVDD, node dip ≤ 0.059 V (drv bench, 4 conditions), and the
  flip converges in DC without gmin stepping.

## Level shifters too weak at ss_cold with AVDD 3.6 V (clkdrv, swdrv)
- **Seen:** CK rose 1.3 ns after CLK and the cells switched 2.1 ns after CLK fell (drv bench, ss_cold,
  vdd=3.6).
- **Cause:** the shifters' NMOS see only DVDD on their gates: about 32 uA/um at ss_cold against
  219 uA/um for the hv PMOS at 3.6 V, and the first sizes were nearly balanced.
- **Fix:** sized from those currents so the NMOS carries at least 3× the PMOS at ss_cold, 3.6 V.

## Break-before-make delay too long (first swdrv)
- **Seen:** CLK fall to GP/GN crossing 1.47 ns at tt.
- **Cause:** a 0.5/1.5 um PMOS delay stage delayed the pull-down 0.35 ns beyond what the crossing needed.
- **Fix:** L = 0.6 um and a faster clock chain (1.18 ns); then the 21-transistor driver (0.87 ns at tt).

## Cascode in triode at VCAS = 1.5 V (cellsw, bias)
- **Seen:** with a 20/1 um cascode at VCAS 1.5 V the unit sources sat at V_DS 0.35 V, in triode
  (margin −0.24 V), in the drv bench.
- **Cause:** the cascode's V_GS at 250 uA is about 1.25 V, so 1.5 V leaves the units too little.
- **Fix:** cascode 40/0.5 um (ng=4), VCAS generated at 1.77–1.99 V over the corners by a replica of the
  cascode at the same current density; unit margin V_DS − V_DSAT 0.49–0.58 V.

## SPARSE solver at ss_cold (drv bench)
- **Seen:** a 4 ns test run took 267 s at ss_cold, 214 s of it factoring the matrix, against 70 s at tt.
- **Cause:** ngspice's default sparse solver on this circuit at that corner.
- **Fix:** `klu` in the configuration's spice options: the same run took 20 s.

## VLO pull-up too weak, and too slow to recharge after power-down (bias)
- **Seen:** a 2/1 um PMOS diode gave 17 uA, leaving AVDD − VLO at 1.39 V; and VLO took 0.77 us to settle
  after power-down release.
- **Cause:** the follower's current density did not match the level-shift diode's; and the diode's
  current collapses as VLO nears its level.
- **Fix:** pull-up 24/1 um (about 100 uA), and a boost device that conducts while the follower carries
  no current: VLO settles in 0.11–0.17 us after release.

## Decoder left to the mapper (ctrl)
- **Seen:** ABC built the thermometer decoder 0 to 5 gates deep: line skew 0.53–0.70 ns at ss_cold, so
  the latch window (fastest line ≥ 0.7 ns at ff_hot, slowest ≤ 1.8 ns at ss_cold) could not be met.
- **Cause:** the mapper optimises area and depth of the slowest path, not equal delay per line.
- **Fix:** a fixed two-level NAND decoder from kit cells named in the RTL, a launch delay on the
  register's clock, equal output buffers: 0.74–0.89 ns at ff_hot, 1.39–1.76 ns at ss_cold.

## Delay row on every code line (ctrl)
- **Seen:** a delay cell and a buffer on each of the 19 lines cost about 360 transistors.
- **Cause:** the hold delay was placed per line rather than once.
- **Fix:** one launch delay on the register's clock (ctrl about 610 transistors).

## Bench errors met
- A driver's supply current read with the cell's outputs on the same source showed the cell current
  (0.34–0.55 mA); the driver now has its own supply source in that deck.
- A figure whose measure named a removed device would have failed silently; it was replaced with the
  redesign.
- In the wake-up measure's tests, the ripple sampled once a clock is part of the reference target and of
  the LSB taken from it; the expectations now include it.
- The vlo bench's transient operating point failed at ss_cold (gmin and source stepping); an explicit
  `op` before `tran` fixed it.
- The vlo bench first took VLO's ripple as its peak-to-peak over the last 20 clocks of a 0.3 us run;
  that window still held the end of VLO's settling after power-down release, so more decoupling read
  as more "ripple" (40.6 mV at ss_cold with 108 pF against 21.9 mV with 81 pF). The ripple is now read
  over the last four clocks, and the window's drift is printed apart (6.2 mV and 32 mV at ss_cold).
- The power of the sfdr95 run was first a `.meas ... avg par(...)` over the supplies' products; the
  expression's own vector was not among the saved ones, and a second `.meas param` pass after the
  control block failed. Each supply's mean current and voltage are now measured after the run, in the
  control block, and multiplied there.

## A 128-sample macro run at reltol 1e-4 (sfdr95)
- **Seen:** the sfdr95 run on monsteer at tt had not finished after signoff's 60 minutes, on a loaded
  machine.
- **Cause:** about 1,500 transistors for 680 ns, with the configuration's reltol 1e-4.
- **Fix:** reltol 1e-3 in that deck; its rows are an average power and a stretch SFDR.

## Operating point through the transient fallback (fullscale)
- **Seen:** at ss_cold the fullscale bench's first operating point failed gmin and source stepping, and
  ngspice fell back to a transient start (signoff printed a note each run). The figure it gave was right
  (4.027 mA, as the bias block bench), but a silent fallback set it.
- **Cause:** KLU declares the matrix singular at the cell cascode's internal source node (PSP's SI)
  at the start, and again at every gmin step.
- **Fix:** the bench solves its two operating points with Sparse 1.3 (`option sparse`), which
  converges by dynamic gmin stepping at every corner, with the same currents.

## Toggled codes ran off after the toggling (wakeup)
- **Seen:** the first wake-up bench with toggling read one unary cell off (−16 LSB) at the sample after
  the last toggled code, in both runs, so the comparison could not see it.
- **Cause:** the toggle patterns came from B-sources with `pwl()`, which extrapolates its last
  segment: the falling edge of the last pulse went on falling, to −190 V on the code lines after 25 ns.
- **Fix:** each `pwl()` ends on a flat segment. The measurement refuses a reference whose
  toggled samples do not move by one LSB.

## Binary cells switched early (cellsw, skew bench)
- **Seen:** with every cell on the unary cellsw, the 1-unit cell delivered its charge 55 ps (tt), 69 ps
  (ss_cold) and 44 ps (ff_hot) before a unary cell, the 2-unit cell 26–38 ps and the 4-unit cell
  12–15 ps early, against a 10 ps budget. A reading at the 50 % crossing of the cell current, less the
  source-off run, showed the 1-unit cell 6.5 ps late at tt instead, so only the delivered charge shows it.
- **Cause:** the charge that the cascode–switch node and the switches trade with the outputs at a toggle
  is that of a 16-unit cell, which at 1/16 of the current is 16 times larger against the step.
- **Fix:** cellsw8 to cellsw1, cascode and switches scaled with the current, each with an always-on gate
  load that gives the driver the unary cell's gate charge. Skew 2.4 ps or less at every corner, and the
  systematic INL and DNL at tt fell from 0.05 to 0.005 LSB.

## The skew bench's operating points (skew bench)
- **Seen:** gmin and source stepping failed for the source-off run at tt and for both runs at ss_cold,
  and ngspice fell back to a transient operating point.
- **Cause:** the same bistable drivers and latches as in dac_core, with the watched units' gates below
  AVSS in the source-off run.
- **Fix:** none needed for the figure: the latches are transparent and driven from t = 0, so their states
  are set, and the deck prints how far the gate crossings move between the two runs (≤ 7.3 ps), which the
  charge window (0.4 ns before to 2.4 ns after the clock edge) does not feel.

## VLO's recharge loop oscillated (bias)
- **Seen:** with a DC sink holding the boost on, a 10 uA step rang at about 11 MHz and grew (81.8 mV
  peak-to-peak at 300 uA, tt); the loop's phase margin was −13 to −15° at every corner (vloloop).
- **Cause:** a loop gain of about 130 with two poles near 1.2–1.6 MHz, at the boost's gate (4 MOhm,
  25 fF) and at VLO (108 pF).
- **Fix:** RZ (rppd, about 200 kOhm) and CC (cap_cmim, 0.5 pF) from the boost's gate to AVDD: a dominant
  pole near 80 kHz and a zero on VLO's pole. Worst margin 60.7° over the active range at every corner;
  the step then rings by at most 0.15 mV.

## First compensation slowed the wake-up (bias)
- **Seen:** with 100 kOhm and 2 pF the margin was 86°, but VLO took 0.53 us to come within 20 mV after
  release (bias and array alone, tt).
- **Cause:** MS6's 6 uA slews CC before the boost turns on.
- **Fix:** 200 kOhm and 0.5 pF: 0.22 us on the same run, 0.28 us in the vlo bench under its toggling load.

## The logic ground returned through AVSS (swdrv, clkdrv, bias)
- **Seen:** the DVDD input inverters of swdrv, clkdrv and bias had their NMOS sources on AVSS, so
  dac_core's DVSS carried nothing but a wire load.
- **Cause:** the first cells had no DVSS pin.
- **Fix:** a DVSS pin on the three cells, with the inverters' sources on it (bodies on AVSS, the common
  substrate). func at tt with DVSS 50 mV above and below AVSS: 0.0169 / 0.0170 LSB against 0.0169.

## Extracted array: terminal order and dummies (csarray)
- **Seen:** Magic's extraction can name a unit's AVSS diffusion first, and gives the shared AVSS diffusion
  to one dummy, with an area of square millimetres.
- **Cause:** Magic chooses the terminal order and the owner of a shared diffusion.
- **Fix:** the source-line network generator takes the terminal on AVSS as the source and stops if a
  unit has none; the dummy's diffusion is harmless, since its four terminals are all on AVSS.

## Wake-up start through the transient fallback (wakeup)
- **Seen:** in CI at ss_cold both the reference and the wake-up run began with ngspice's transient
  fallback (signoff noted it), after the bias compensation, the scaled cells and the drawn array came in.
- **Cause:** KLU calls a PSP internal node singular (bias's cascode MP2C, a cell switch's noise node)
  under every gmin and source step. Sparse 1.3 converged, but made the transient slower.
- **Fix:** `rshunt=1e12` in the bench's options (at most 3.6 pA a node): KLU's gmin stepping then
  converges at every corner, and no bench in CI falls back.


## CI above its 160 CPU-minute aim (static)
- **Seen:** the CI run of 8e92f18 took 168 CPU-minutes; static's 30 runs are 87 of them.
- **Cause:** each code's one-line flip toggles a level shifter, latch and driver, so ngspice takes about
  30 time points and 110 Newton iterations a code, whatever the hold time; every iteration evaluates
  every PSP device (the array's 97 dummies among them).
- **Tried:** four levers on the first 32 codes of the staircase at tt, no mismatch, one ngspice thread
  (hand runs of the CI deck, 2026-12-22): a 2 ns maximum step (3 % faster, recorded earlier); a hold of
  3 ns or 2 ns a code (3.5 % and 7 % fewer iterations, reads within 0.001 LSB); trapezoidal integration
  (24 % faster, but reads off by up to 0.23 LSB: not taken); `bypass=1` (1 to 7 % faster within the
  machine's spread, reads unchanged). Looser abstol and vntol gave nothing (recorded earlier).
- **Fix:** none that keeps the rows: the figure stays in signoff/pending (ci_cpu) at 168 CPU-minutes.
  With the model and the flow added, the CI run of 873cd45 took 172.8 CPU-minutes (static 68 of
  them on that day's machine), over the 150 held for CI and inside the 200 of a 2-core machine.

## The flow rebuilt the launch delay as a clock tree (flow)
- **Seen:** the tree builder stopped with ODB-0370 while it tried to rebuild clk_d through the
  dont_touch flip-flops.
- **Cause:** left to find the clock nets itself, it took the launch delay's output as a tree to build.
- **Fix:** `CTS_ARGS = -clk_nets CLK`. It skips that net for its single sink, so the launch delay's
  buffer stays the clock tree, as simulated.

## Kept cells without supply (flow)
- **Seen:** ODB-0383 for all 94 cells, whose VDD and VSS were left unconnected.
- **Cause:** `global_connect` skips dont_touch cells, and the cells were marked before the grid's pass.
- **Fix:** flow/keep.tcl joins the supply pins first, then marks the cells. flow/flow.tcl fails on
  ODB-0383.

## Setup and hold slack missed in the flow (ctrl)
- **Seen:** with the output window taken from the architecture's budget (T/B settled 0.7 to 1.8 ns
  after CLK), the flow's setup slack was −0.249 ns at the slow corner and its hold slack −0.057 ns at
  the fast one, with the 5 % derate. A smaller core (−0.266/−0.059), the stock repair without
  dont_touch (+0.195/−0.344, with 30 named cells removed) and a shorter launch delay (−0.069/−0.136)
  gave nothing that kept the decoder.
- **Cause:** the budget's 1.8 ns bound includes the level shifter in swdrv, and its 0.7 ns bound
  came from ff_hot while the flow's fast Liberty is at −40 C. Held at both corners, the window was
  narrower than the lines' spread from the fast to the slow corner.
- **Fix:** the window bench measures the window at ctrl's pins on the whole circuit at the crossings
  that bound it for each Liberty corner: 0.646 ns (ff, −40 C, DVDD 1.32 V, AVDD 3.0 V) to 2.136 ns
  (ss, 85 C, DVDD 1.08 V, AVDD 3.6 V). flow/ctrl.sdc takes 0.65 to 2.13 ns. The slack was then
  +0.080/−0.007 ns. A buf_1 in place of the launch delay's buf_2 moved every line 28 ps later at
  the fast corner, which left T[14] 14 ps late at the slow one, 60 ps behind the other lines because
  of its nand4. T[14]'s second level is now an inverter, and the slack is +0.043/+0.022 ns
  (`make flow`). A buf_1 in the row buffers also met the flow (+0.016/+0.010 ns) but slowed the
  pins' edges, which took 0.09 ns off the window's late bound, so it was not kept.

## Output conductance swamped by drift (model_cells bench)
- **Seen:** the first staircase gave the cells' output conductance as ±2e-8 S, with a trend across
  the lines.
- **Cause:** each conductance came from two steps 76 ns apart, and the lines' currents drift by a few
  nA over the run, which is as large as the conductance's own step.
- **Fix:** each line's two steps are adjacent (benches/stim/model_cells.inc).

## Slow near-Nyquist record on the model (model)
- **Seen:** the 2,048-sample record took 45 to 80 s in Icarus.
- **Cause:** every cell was stepped every 12.5 ps, whether it switched or not.
- **Fix:** only the cells still ramping are stepped, at 25 ps, which moved the sfdr23 record's SFDR
  by 0.002 dB against 6.25 ps.

## Icarus traps in the model (model)
- **Seen:** compile errors on the names `step` and `before`, and a run-time failure of a `case` on a
  string in vvp.
- **Cause:** both names are keywords in Icarus, and vvp does not handle `case` on a string.
- **Fix:** other names, and an if/else chain on the parameter file's keys.

# cellsw

## Devices drawn twice on a second build (cellsw layout)
- **Seen:** the first build of layout/cellsw.tcl matched in LVS, the second gave each gate load as
  W=4.77 L=0.56 where the schematic has 4.5/0.45.
- **Cause:** Magic's `load` reads a cell that is already on disk, so the script's device and
  hierarchy cells from the previous run were painted over and placed again.
- **Fix:** the script deletes its own intermediate cells before it loads them. Two builds in a row
  now give the same cells and pass LVS.

## Metal2 area and spacing at the vias (cellsw layout)
- **Seen:** the kit's DRC reported M2.d (area under 0.144 um²) at every via stack and at the
  0.63 um switch's drain column of cellsw1, and M2.b between the substrate tap's via stacks and the
  gate loads' columns in the binary cells.
- **Cause:** a 0.36 um square pad has 0.13 um², the short drain column alone only 0.12 um², and
  the via2 pads on the load columns came within 0.19 um of the tap's pads.
- **Fix:** 0.4 um pads, the drain column's Metal2 lengthened beside the gate contacts, and the gate
  loads moved to x = 2.2 and 9.8.

## swdrv

### Gate vias of the narrow generators (swdrv layout)
- **Seen:** Magic's DRC found Metal2 and Via1 spacing errors at the gates of MI1P, MI1N and the
  0.35 um level-shifter PMOS.
- **Cause:** for the thin-oxide devices and the 0.35 um finger, the generator puts the gate's Via1
  and Metal2 pad 0.11 um from the source and drain Metal2.
- **Fix:** those devices are drawn without the gate via; the script stretches the gate contact's
  Metal1 outwards by 0.45 um and puts the Via1 at its end.

### Devices off their rows (swdrv layout)
- **Seen:** vias and stubs of the first drawing missed the strips of the smaller devices.
- **Cause:** with the gate contact on one side only, the generator centres the whole drawing, so the
  channel sits 0.095 um away from the contact's side.
- **Fix:** each instance is placed 0.095 um the other way.

### Cells of an earlier run drawn over (swdrv layout)
- **Seen:** a second run of layout/swdrv.tcl gave doubled devices and new DRC errors.
- **Cause:** `load` reads the device cells that the last run left in build/layout, and the
  generators paint on top of them.
- **Fix:** every cell is emptied after it is loaded.

### Minimum areas and a shared track (swdrv layout)
- **Seen:** Metal1 and Metal2 minimum-area errors on the 0.35 um PMOS, the 0.5 um latch NMOS and
  MCK's gate pads, and Via2 spacing where MBPP's gate and MQN2's drain meet the qb track 0.3 um apart.
- **Fix:** short strips and pads grow away from their gates, and the two stubs on qb (and their
  mirror images on q) share one Metal2 patch and one via.

## clkdrv

**Device cells left by an earlier run (layout).** After MI1N was widened, the layout failed DRC on
the DVDD inverter (Act, Gat and Cnt rules) and LVS found CLK shorted to DVSS. Magic had loaded the
device cell that the previous run left in build/layout and painted the new 2 um device over the old
1 um one. layout/clkdrv.tcl now deletes its own clkdrv_*.mag cells before it draws.

**Latch window too narrow at ctrl's pins (schematic).** The flow's lines arrived 22 ps after the
window's early bound at the hold crossing (ff, −40 C, DVDD 1.32 V, AVDD 3.0 V) and 43 ps before its
late bound at the setup crossing (ss, 85 C, DVDD 1.08 V, AVDD 3.6 V), against flow/ctrl.sdc's 0.65
and 2.13 ns. CKB's fall, which closes the latches, waited on n2's rise through the weak MLP2 and on
CLKB's fall, and the stage-1 inverters switched at mid-rail on both edges. MI1N and the stage-1
pull-downs MA1N and MB1N went from 1 um to 2 um: CKB now falls 69 ps sooner at the hold crossing and
rises 42 ps later at the setup crossing, and the window bench gives 0.577 to 2.178 ns (was 0.646 to
2.136 ns, `make window` on the schematic cells).

## The level shifter on the drawn swdrv (extracted cells)

**The latches' window shut at the setup crossing.** With swdrv, the switch cells and clkdrv
extracted, the window bench at ss, 85 C, AVDD 3.6 V, DVDD 1.08 V gave a late bound of 1.815 ns, 0.36
ns earlier than the 2.178 ns of the schematic cells, while ctrl's lines arrive up to 2.09 ns after
CLK (flow) and 1.96 ns (whole circuit). The pin-to-latch delay had grown from 0.73 to 1.10 ns. The
level shifter's flip is a fight between the 4 um NMOS, whose gate sees only DVDD, and the 0.35 um
cross-coupled PMOS, and the drawn wiring put about 5 fF more on each of ls and lsb, with 1.5 fF
between them. Widening the PMOS alone made it worse (late bound 1.63 ns, on the extracted netlist
with the sizes edited); 6 um of NMOS gave 2.11 ns, 8 um 2.17 ns, 8 um with 0.5 um PMOS 2.21 ns.
**Fix:** MLN1 and MLN2 at 8 um (two 4 um fingers) and MLP1 and MLP2 at 0.5 um, in xschem and in
layout/swdrv.tcl together; swdrv grew from 23 to 25 um in height. The NMOS is now 16 times the PMOS
(11 before), so the flip at ss_cold with AVDD 3.6 V keeps its margin. The window bench on the redrawn
cell gives 0.567 to 2.181 ns, and the flow 0.080 ns of setup and 0.107 ns of hold slack.

## rload

**rppd without EXTBlock (layout).** The first drawing placed the kit's Magic rppd generator and
passed DRC, but LVS found no resistor at all: Magic writes no EXTBlock (111/0) for rppd, and without
it the body is no device. layout/rload.tcl now writes the generator's segment to GDS once,
layout/rload_extblock.py adds the EXTBlock there, and the segment comes back with
`gds readonly true`, so its ten instances stay read-only cells beside rload.mag instead of being
flattened into it. The first EXTBlock was grown from GatPoly (5/0) alone, which Magic draws only at
the heads (the body is PolyRes, 128/0), so LVS still found no device; it is now grown from both.

**NWell tie enclosure (layout).** The AVDD NWell under the segments ended 0.48 um above its n-tap,
against 0.62 um for a tie in thick-oxide N+ Activ (NW.e1). The well now ends 0.9 um above the tap's
centre line (0.68 um past its Activ).

## Benches on dac_core whole (skew, model)

**The model bench simulated its leaves twice.** With dac_core added to the model bench's cell list
beside its leaves, signoff's netlist held the extracted leaves and then dac_core's schematic with its
own copies of them. ngspice warns of each redefined subcircuit and keeps the first, so the bench
simulated the extracted leaves while every deck bench on dac_core simulated the schematic ones.
**Fix:** the model and modelfs benches list dac_core and rload only, which are what their decks
instantiate.

**The binary cells come late on the output's charge with the leaves extracted.** A hand run of the
skew deck on a netlist with the extracted leaves gave a spread of 20.7 ps at tt against the 10 ps
budget: B[0] 15.4 ps, B[1] 7.7 ps after the unary cells, and every cell 5.2 ps later with its line
rising than falling. On the schematic leaves the spread is 1.3 ps. The cause is not traced. A likely
one is the charge that the binary cells' gates couple into IOP and ION, which does not scale with
their current because they keep the unary cell's footprint and rails. The old bench removed all gate
feed-through with its units-off run and read 5.2 ps for B[0]. The cause was confirmed and mended in
the switch cells' layout (see "cellsw: the gates' charge into the outputs" below).

## bias

**VLO's MIM devices too large (layout).** The eight 95 x 95 um cap_cmim of the schematic failed the
kit's DRC: a MIM device may hold at most 5625 um² (MIM.g). **Fix:** 14 cap_cmim of 54.3 x 95 um, the
same 72,200 um² and 109.1 pF with their perimeters (108.9 pF before), in xschem/bias.sch and
layout/bias.tcl together; they stand in two rows of seven.

**Old device cells left in the drawing (layout).** After the MIM change DRC still found two 95 x 95
um MIMs. The script cleared the cells it reloads from build/layout over ±300 um only, and the 435 um
wide bias_h kept the right part of the previous run. The clearing box is now ±2000 um.

**rppd without EXTBlock (layout).** Magic's GDS had no EXTBlock (111/0) over the three resistors, so
the extraction read back from that GDS would find no rppd; 'property MASKHINTS_EXTBLOCK' set from
the script reaches the GDS in the same session, but Magic 8.3.629 saves it empty. The script writes
the hint, the resistor's poly grown by 0.18 um as the kit's cifout rule means it, into the saved
bias.mag, and LVS then matches RV, RLO and RZ.

**Phase margin lost to GB's wiring (extracted layout).** On the first drawn bias the vloloop bench
gave 50.7, 49.2 and 51.8 degrees at tt, ss_cold and ff_hot (500 uA sink), against 60.7 degrees worst
on the schematic: GB carried 42 fF of wiring, 14 fF of it to VLO's Metal5 plate above its trunk and
10 fF to the trunk of C beside it, which moves RZ's pole under the crossing. **Fix:** the MIM starts
right of the unmatched groups at the left (x = 62 um), so GB, MB's group and the power-down nets lie
outside its plate, and the Metal4 trunks keep 1 um apart. GB has 28 fF, and the margins are 55.3,
53.9 and 56.2 degrees.

## cellsw: the gates' charge into the outputs (skew bench, extracted leaves)

**The binary cells were late by their gates' coupling.** In every cell each gate couples into its
own drain's stub and rail more than into the other side's (cellsw1: GP-IOP 0.349 fF against GP-ION
0.097 fF). The difference, (GP-IOP − GP-ION) − (GN-IOP − GN-ION), is 0.45 to 0.85 fF in the binary
cells, nearly the unary cell's 0.75 fF, so per unit of current it is up to 10 times the unary cell's.
At 38 ps per fF per unit it predicts B[0] +15.3, B[1] +8.0, B[2] +4.3 and B[3] +2.3 ps after the
unary cells, against +15.4, +7.7, +4.2 and +3.3 ps measured. **Fix:** a Metal3 plate on each gate
load's line, under the other side's rail, sized per cell from its extraction so that every binary
cell's difference is the unary cell's share per unit (0.043 fF). The drain's Metal2 also ends with
the channel now. The spread at tt fell from 20.7 to 7.2 ps.

**A first mend moved the binary cells early.** Zeroing the difference in every cell, the unary one
included, with the gate lines moved between the pair and run down to the lower rail, left B[0] 4.4 ps
early. Setting only the binary cells to the unary cell's share on the same wiring left it 8.4 ps
early. That wiring coupled each gate to cn (0.2 fF in cellsw1, against 0.024 fF before). We take
the reason to be that GP and GN reach cn at different moments of the switching, so their charges
leave through different switches; the runs show only that the shift went away with the coupling.
**Fix:** the plates hang from the gate loads' lines at the cell's sides,
clear of the pair, and the gates' couplings to cn and to each other are as before.

## dac_core

**A port's pad beside its own track (layout).** The first assembly, tried with a stand-in bias of
bare Metal3 ports, failed the kit's DRC with a Metal3 notch of 0.065 um at bias's REF port: the pad
that takes REF from its Metal4 jog down to Metal2 stood just below REF's own track on the same jog.
The script's search for a free place at each strap skipped the net's own Metal3 altogether. **Fix:**
the pad first joins any Metal3 of its own net that comes within 0.3 um, and only other nets' Metal3
is kept clear.

**func lost its latch probes (bench).** With dac_core drawn, func stopped with "no such vector
xdut.xcore.xd14.ls": the core is one flat extraction, in which each driver's ls is the net xd14_ls,
and signoff writes a probe over to the flat name only where the deck itself instantiates the drawn
cell, not through spice/monsteer.spice. **Fix:** func reads xdut.xcore.xd14_ls and so on; window,
which instantiates dac_core itself, keeps the schematic's names.

**The latches' window lost 18 ps at its late end (extracted core).** On the drawn core the window
bench gave 0.566 to 2.163 ns at ctrl's pins, against 0.567 to 2.181 ns with the leaves extracted and
the routes estimated, so flow/ctrl.sdc's 2.18 ns was 17 ps past what the latches take. **Fix:** the
constraint is 2.16 ns (`set_output_delay -max 2.84`), and the flow's setup slack is 0.060 ns (0.080
before).

**The binary cells late on the output's charge (extracted core).** The skew bench on the drawn core
gave 21.0 ps at tt against the 10 ps budget: T[14], T[5] and T[0] within 0.6 ps of each other (the
clock spine is balanced), B[3] +3.8, B[2] +4.4, B[1] +7.7 and B[0] +15.6 ps after them, and every
cell 5.1 ps later with its line rising than falling. It is the leaves' own coupling (the same deck on
the leaves' extractions with estimated routes gave 20.7 ps), not the routes. **Fix:** the switch
cells' balance plates (cellsw, above); the skew bench on the drawn core then gives 8.3 ps at tt.

## digisub_pair

**The standard cells' VSS and AVSS extracted as one net (layout).** Drawn without DIGITALID, the
pair failed LVS with "the ports DVSS and AVSS are shorted (that net is the substrate's)": Magic
extracted a single substrate node for the cells' VSS taps and MN's AVSS tap, and MN's source and
body, MP's gate and every standard-cell NMOS body landed on it. **Fix:** digisub (GDS 16/0) is
painted over the row, so the extraction keeps that region out of the common substrate and the
cells' taps and bodies form a DVSS net of their own. The patch tests/faults/digisub_pair_no_digisub.patch
plants this slip again, and LVS must refuse it.

**DIGITALID on the row's boundary was not enough (layout).** With digisub drawn exactly on the row's
boundary (0, 0 to 6.72, 3.78 um), the short came back. The VSS rail's tap diffusion runs 0.15 um
(Activ) and 0.18 um (pSD) below the row, and the part outside digisub joined the substrate; the same
happened with digisub cut at the rail's centre line, or stopped short of the last fill cell, because
the rail's taps abut into one diffusion. **Fix:** digisub reaches 0.3 um past the row on every side.
It need not cover the NWell (digisub up to half the row's height still matched). It may end at MN's
active edge, but over MN it moves MN's body onto DVSS, and over MN's tap it shorts AVSS to DVSS.

**Generators draw at the origin (layout).** The first script painted MN and MP into the top cell
with the box on their places; both came out at (0, 0), because the kit's MOS generator resets the
box before it draws. **Fix:** each device is drawn in a cell of its own, placed with getcell and
merged into the top cell with `flatten -doinplace` (getcell leaves the new instance selected), so the
standard cells stay the only subcells.

**Read-only cells cannot be renamed or saved under a path (layout).** `cellname rename` on a cell read
after `gds readonly true` is refused, and `save digisub_pair_cells/sg13g2_inv_1` renamed the cell to
that path, after which Magic's GDS output stopped with "Structure name not found at GDS file
position". **Fix:** the cells keep the kit's names and are saved from inside build/layout/digisub_pair_cells,
which the configuration lists in mag_path, so no other script's cells of the same name are touched.

**Via cuts of 0.19 um (layout).** Via1 and Via2 painted as 0.19 um squares gave no cut in the GDS,
and LVS found IN, INB, GATE and MP's gate open. **Fix:** 0.2 um squares, as in the other scripts.

**Metal2 area and notch (layout).** The kit's DRC found MP's source stripe (0.2 by 0.44 um) under the
0.144 um² minimum area, and a 0.2 um notch where GATE's riser was narrower than its via pad. **Fix:**
the stripe is lengthened on Metal2, and the riser is the pad's width.

## The macro (monsteer)

**The platform's supply grid did not fit ctrl's five rows (flow).** With the die as wide as the 19
columns (225.6 × 56.7 um), the flow stopped in the supply grid: PDN-0185, no room for the
platform's TopMetal2 stripes in a 18.9 um tall core. **Fix:** flow/pdn.tcl is the platform's grid
less those stripes; the ring and the TopMetal1 stripes stay, and the macro joins DVDD and DVSS to
the ring.

**Setup missed on the wide block (flow).** The first routed wide block missed setup by 0.114 ns at
the slow corner (T[14] at 2.27 ns against 2.16): the launch delay's buf_1 now drove eight flip-flops
spread over 190 um, 0.29 ns with a 0.28 ns slew. **Fix:** a buf_4 in the launch delay (rtl/ctrl.sv);
the lines came 0.19 ns earlier at slow and 0.06 ns at fast, setup slack +0.081 and hold +0.083 ns.
With the window measured on the drawn macro (late bound 2.19 ns) and the extracted wire load in
flow/ctrl.sdc, the slacks are +0.124 and +0.072 ns.

**TopVia1 enclosure at the DVSS strap (layout).** The kit's DRC found four TV1.d errors (TopMetal1
must enclose TopVia1 by 0.42 um) where DVSS climbs from its 1.2 um strap to TopMetal2. **Fix:** the
TopVia1 areas are inset 0.5 um from the TopMetal1 pad's edges, and the pad reaches 0.5 um left of
the strap.

**LVS found the launch buffer's old size (netlist).** The first LVS of the macro matched every net
but found u_launch's buffer four times the schematic's width: build/netlist/ctrl.spice was older
than the rebuilt Yosys netlist. **Fix:** none in the design; `make netlists` writes it again from
build/ctrl/ctrl.json, which the flow and the macro share.

## Pins and output noise (pins, model benches)

**The pins bench ran past its 5 minutes (bench).** The first pins deck had `.tran 10p 122n` with no
maximum step, and ngspice takes the print step as the maximum when it is the smaller, so the whole
macro crawled in 10 ps steps (2,032 points in the first 20 ns). **Fix:** `.tran 100p 122n 0 2n`, and
the edges' own breakpoints set the steps where the pins move. A corner now takes about 35 CPU-seconds.

**Pin charge read 25 % high from the sampled current (bench).** `.meas integ` of each source's current
gave 2.17 fF at D[0] and 106 fF at CLK at reltol 1e-4, and 2.16 and 112 fF at reltol 1e-3: the
trapezoid over the saved points misses the charge at the edges. **Fix:** each source's current is
integrated on a 1 pF capacitor through a current-controlled source, which the simulator integrates
with its own method. D[0] reads 1.720 fF and CLK 92.43 fF at both tolerances.

**No density at code 0 (bench).** The first noise deck read `onoise_spectrum` straight after its
first `.noise`, where ngspice has already moved to the integrated plot, so the line for code 0 came
out empty. **Fix:** `setplot noise1` (and `noise3` for the second run) before the spectrum is read,
and the model bench fails unless both codes give two positive numbers.
