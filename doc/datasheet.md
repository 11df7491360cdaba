# monsteer datasheet

monsteer is an 8-bit, 200 MS/s segmented current-steering DAC hard macro on IHP SG13G2 for the
transmit baseband of a low-IF radio. It sinks a differential 4 mA full scale from two on-chip rppd
50 ohm loads. The top four bits drive fifteen unary cells of 16 units and the low four bits drive
binary cells of 8, 4, 2 and 1 units. A clocked latch sits directly in front of every switch pair, so all
19 cells switch together on the falling edge of CLK whatever the decoder's skew. The latch drives the
switch gates between VLO (AVDD − 1.2 V) and AVDD with a high crossing point, so the pair is never off
together and C_GD feed-through is small (after Van den Bosch et al., "A 10-bit 1-GSample/s Nyquist
Current-Steering CMOS D/A Converter", section D, "The synchronization block"). A power-down input parks
every bias line between transmit bursts.

## Block diagram

```
 D[7:0] CLK RST_N   (DVDD 1.2 V)                             (AVDD 3.3 V)
   |     |                                                        AVDD
   v     v                                                          |
 +-------------------+  T[14:0]  +--------+  GP/GN  +--------+   rload 2 x 50 ohm
 | ctrl  register    |---------->| swdrv  |-------->| cellsw |--IOP--+--> OUTP
 | 4->15 decoder     |  B[3:0]   |  x19   |         |  x19   |--ION--+--> OUTN
 | matched delay     |---------->| latch  |         |        |
 +-------------------+           +--------+         +---+----+
       CLK --> clkdrv --CK/CKB (3.3 V)-->               ^  drains
 IREF (100 uA) --> bias --VBN--------------------> csarray (255 units + 8 reference)
 PD -------------->     --VCAS, VLO
```

## Pins

| pin | direction | domain | function | layer, edge, position (um) |
|---|---|---|---|---|
| AVDD, AVSS | supply | 3.0–3.6 V | analog supply and ground | Metal4, top, x 303.0–306.0 and 299.0–302.0 |
| DVDD, DVSS | supply | 1.08–1.32 V | logic supply and ground | Metal4, top, x 307.0–308.2 and 309.0–310.2 |
| CLK | input | DVDD | conversion clock, 200 MHz; D is registered on the rising edge, the cells switch on the falling edge | Metal4, top, x 65.75–66.25 |
| RST_N | input | DVDD | asynchronous reset, active low; loads mid-scale 0x80 | Metal4, top, x 225.8–226.2 |
| PD | input | DVDD | power-down, active high | Metal4, top, x 311.0–312.2 |
| D[7:0] | input | DVDD | code, offset binary (0x80 is mid-scale) | Metal4, top, D[7] at x 129.8–130.2, then every 12 um to D[0] at 213.8–214.2 |
| IREF | input | AVDD | 100 uA reference current into the macro | Metal4, top, x 313.0–314.2 |
| OUTP, OUTN | output | AVDD | differential current output across the internal 50 ohm loads; V(OUTN) − V(OUTP) rises with the code | Metal4 and Metal3, left, y 194.265–196.265 and 197.265–199.265 |

## Layout and views

The macro is 801.20 × 329.77 um (0.264 mm²), its lower left corner at (0, 0). `make macro` writes
its GDS (build/macro/monsteer.gds) and its LEF abstract (build/macro/monsteer.lef, CLASS BLOCK, the
pins above, every other shape under OBS); the pictures are doc/monsteer.png and, for the core,
doc/dac_core.png. The macro uses Metal1 to TopMetal2: TopMetal1 and TopMetal2 only in ctrl's supply
ring, the joins to it and bias's MIM capacitors.

| block | origin in the macro (um) | size (um) | area (um²) |
|---|---|---|---|
| dac_core (array, cell row, clkdrv, bias) | (70.00, 0) | 733.20 × 264.07 | 193,610 |
| ctrl, routed by OpenROAD-flow-scripts | (69.76, 272.065) | 225.60 × 56.70 | 12,792 |
| rload | (4.00, 202.00) | 61.00 × 17.00 | 1,037 |

ctrl's area is marked DIGITALID (GDS 16/0), so an LVS that honours that layer sees DVSS and AVSS as
two nets. They meet in the silicon substrate all the same; the chip should join them at one point
near the macro. The kit's KLayout LVS deck splits the substrate at layer 60/0 instead, which the macro
does not carry.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | −40 | 27 | 85 | °C |
| clock frequency | | 200 | | MHz |
| IREF, from a current source with no decoupling capacitor on the pin | | 100 | | uA |
| termination (bench) | | 50 ohm and 2 pF a side to AVDD | | |

The three corners that every figure below was run at are tt (3.3 V, 1.2 V, 27 °C), ss_cold (ss devices,
3.0 V, 1.08 V, −40 °C, resistors and capacitors at their high corner) and ff_hot (ff devices, 3.6 V,
1.32 V, 85 °C, resistors and capacitors at their low corner).

## Electrical characteristics

Every figure below comes from the CI run of commit 6b84486 (`bash .ci/run` on a clean clone with an
empty HOME, 2026-12-23 16:30–17:07, every configuration SIGNOFF PASS) unless its row names another
run. "extracted macro" means the macro's flat extraction from its drawn layout (Magic, capacitance
only: dac_core, rload, ctrl's routed standard cells and every route between them); "extracted core"
means dac_core's flat extraction with rload extracted, for the benches that drive the core's lines
directly; "model" means the real-number model with parameters from block runs of the extracted core
at the same corner. Mismatch rows take the worst of 10 fixed-seed samples a corner.

| parameter | condition | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| resolution | | | 8 bits | | | |
| INL, endpoint fit | 10 mismatch samples, worst | ≤ 0.7 LSB | 0.292 | 0.323 | 0.266 | extracted core |
| DNL | the same runs | ≤ 0.5 LSB | 0.189 | 0.210 | 0.172 | extracted core |
| full-scale current | codes 0 and 255 | 3.8–4.2 mA | 4.035 | 4.026 | 4.050 | extracted core |
| SFDR, 23.4375 MHz | 128 coherent samples, full scale | ≥ 50 dBc | 61.35 | 61.29 | 61.35 | extracted core |
| the same, ideal 8-bit codes of that record | | | 61.38 | 61.38 | 61.38 | the codes |
| the same, the DAC's own distortion | largest harmonic of output less ideal codes | | 74.0 | 83.4 | 92.3 | extracted core |
| the same, the model's own distortion | the same record on the model | | 70.4 | 82.3 | 94.6 | model |
| SNDR, 23.4375 MHz | the same record | | 52.09 dB | 52.10 dB | 52.12 dB | extracted core |
| SFDR, 95.3125 MHz (stretch) | through ctrl, 50 ps maximum step | ≥ 45 dBc | 58.64 | | | extracted macro |
| the same, the DAC's own distortion | 50 ps maximum step | | 61.15 | | | extracted macro |
| SNDR near Nyquist (stretch) | 2,048 samples at 95.41 MHz, .noise estimate added | ≥ 47 dB | 47.25 | 47.53 | 47.55 | model |
| the same without the noise estimate | | | 47.33 | 47.61 | 47.64 | model |
| model against transistors, SFDR at 23.4 MHz | the sfdr23 record on both | ≤ 3 dB | 0.040 | 0.130 | 0.052 | model and extracted core |
| model's full-scale current | codes 0 and 255 | 3.8–4.2 mA | 4.035 | 4.026 | 4.050 | model |
| whole circuit, worst sampled error | 36 clocks from reset, 200 MS/s | ≤ 1 LSB | 0.009 | 0.010 | 0.010 | extracted macro |
| glitch impulse, mid-scale carry 128 → 127 | func codes, differential output | | −0.050 pV·s | −0.077 pV·s | −0.055 pV·s | extracted macro |
| glitch impulse, carries 15 → 16, 31 → 32, 47 → 48 | the same | | −0.056, −0.056, −0.056 pV·s | −0.033, −0.033, −0.032 pV·s | −0.045, −0.047, −0.048 pV·s | extracted macro |
| cell-to-cell switching skew | delivered charge, binary against unary cells | ≤ 10 ps | 8.3 | 7.6 | 8.0 | extracted core (`make skew` on 3e70a1e's tree; not run again) |
| power | 200 MS/s, 95.3125 MHz tone | ≤ 32 mW | 20.20 | | | extracted macro |
| power-down AVDD current | 85 °C, clock stopped | ≤ 2 uA | 0.030 | 0.021 | 0.046 | extracted macro |
| wake-up to 0.5 LSB of mid-scale | PD released, clock running, IREF from an ideal 100 uA source | ≤ 1 us | 0.161 | 0.161 | 0.166 | extracted core |
| unknown outputs after reset | | 0 | 0 | | | Icarus, RTL and gate level |
| ctrl routed: violations | kit's OpenROAD flow | 0 | 0 | | | routed ctrl |
| ctrl routed: setup and hold slack | slow and fast Liberty, 5 % derate | ≥ 0 ns | setup 0.124 (slow), hold 0.072 (fast) | | | routed ctrl, parasitics extracted |

Every drawn block and the macro also pass the kit's DRC with no error and match their netlists in
LVS. The 23.4 MHz figure is set by the record's own quantisation (the ideal codes give 61.38 dBc),
so the DAC's own distortion is given beside it. The 95.3125 MHz figure, like the 23.4 MHz one, is
set by its record's quantisation and by the hold's sinc, which lowers the carrier against the
largest spur: the record's ideal codes give 61.32 dBc sampled and 58.90 dBc each held for a sample
(computed from the codes alone), so another record of the same tone can read several dB lower. The
own distortion at 95.3125 MHz also carries the bench's 50 ps step: on the schematic cells it read
69.1 dBc at 50 ps and 78.6 dBc in a 10 ps run of the same deck; no 10 ps run of the extracted macro
was made. The glitch impulse is the area between
V(OUTN) − V(OUTP) and an ideal step placed at CLK's falling edge plus the switching delay, read from
the func run (50 ps maximum step, reltol 1e-3, so a coarse reading); 1 LSB held for 1 ns is 0.78 pV·s.
The transistor SNDR figures are noiseless, because ngspice's devices are silent in transient. The
model's near-Nyquist SNDR adds the output noise of one .noise run at code 0 (28.5 uV rms from fs/2048
to fs/2 at tt), where the bias noise reaches the output at full scale, so the estimate is the upper
end over the codes.

## Analog interface and pin loads

These come from the same CI run: the IREF pin and the outputs from fullscale's two operating points
(extracted core, IREF fed from an ideal 100 uA source, the outputs terminated by the bench's 50 ohm
to AVDD on each side), the pin loads from the pins bench of `signoff/macro.toml` (extracted macro),
and the noise densities from the model bench's .noise runs (extracted core, terminations' noise
included; ngspice has no periodic noise analysis, so each is one operating point).

| parameter | condition | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| IREF pin voltage | 100 uA in | 2.049 V | 2.205 V | 1.891 V | extracted core |
| room for the reference source, AVDD − V(IREF) | | 1.25 V | 0.80 V | 1.71 V | extracted core |
| IREF small-signal resistance | 5 uA step | 3.44 kΩ | 3.15 kΩ | 3.75 kΩ | extracted macro |
| OUTP, OUTN at code 0 | | 3.300, 3.199 V | 3.000, 2.895 V | 3.600, 3.504 V | extracted core |
| OUTP, OUTN at code 255 | | 3.199, 3.300 V | 2.895, 3.000 V | 3.504, 3.600 V | extracted core |
| output common mode | codes 0 and 255 | 3.250 V | 2.948 V | 3.552 V | extracted core |
| differential swing | code 0 to 255 | 0.202 Vpp | 0.210 Vpp | 0.193 Vpp | extracted core |
| input capacitance, D[4:0] | | 4.1–4.5 fF | 4.1–4.5 fF | 4.2–4.6 fF | extracted macro |
| input capacitance, D[5], D[6], D[7] | | 10.0, 10.8, 7.7 fF | 10.0, 10.8, 7.6 fF | 10.1, 10.9, 7.8 fF | extracted macro |
| input capacitance, CLK | ctrl, clkdrv and the macro's clock wire | 79.2 fF | 73.7 fF | 84.5 fF | extracted macro |
| input capacitance, RST_N | | 66.9 fF | 65.2 fF | 68.5 fF | extracted macro |
| input capacitance, PD | | 60.3 fF | 58.9 fF | 61.5 fF | extracted macro |
| output noise density, V(OUTN) − V(OUTP), code 128 | 1 MHz, 10 MHz | 1.03, 1.00 nV/√Hz | 0.94, 0.91 nV/√Hz | 1.08, 1.06 nV/√Hz | extracted core |
| the same at code 0 | 1 MHz, 10 MHz | 6.54, 5.08 nV/√Hz | 6.33, 5.05 nV/√Hz | 6.52, 4.90 nV/√Hz | extracted core |

At code 0 every cell is on one side, so the bias lines' noise reaches the output at full scale; at
code 128 it cancels between the two sides, and the 25 ohm a side of load and termination gives most
of the 1 nV/√Hz. D[5] and D[6] carry the longest routes inside ctrl.

## Interface timing

| parameter | slow | fast | from |
|---|---|---|---|
| D setup time to CLK rising | −0.64 ns | −0.28 ns | routed ctrl, OpenSTA, 5 % derate (`make input-timing`) |
| D hold time after CLK rising | 0.92 ns | 0.40 ns | the same |
| CLK rising to T/B at ctrl's pins | 1.52–2.07 ns | 0.64–0.87 ns | routed ctrl, flow bench |
| latches' window at ctrl's pins (0.5 ns setup and 0.2 ns hold margin kept) | until 2.194 ns | from 0.568 ns | window bench, extracted macro |
| latency | 1 clock | | func |

A negative setup time means that D may settle after CLK's rise. The register's clock passes a launch
delay inside ctrl, so the window in which D must be stable starts after the CLK edge, and we drive D
from CLK's falling edge, half a period away. The slow and fast columns are the kit's Liberty corners
(1.08 V at 125 °C, 1.32 V at −40 °C). The latches' window is measured on the drawn macro at the
crossings that bound it for those corners: ff devices at −40 °C with DVDD 1.32 V against the slowest
clock driver (AVDD 3.0 V), and ss devices at 85 °C with DVDD 1.08 V against the fastest (AVDD 3.6 V).
The code registered on a rising edge of CLK reaches the output from the next falling edge, and is
sampled at the rising edge after that. The window comes from `make window` on the macro of 64f2b25,
whose ctrl was routed under the earlier output constraints (2.16 ns, 30 fF); its pins and the macro's
wires are the same as in the CI run; the D times come from `make input-timing` on the block `make flow` routed from the
tree of 6b84486, and the T/B arrivals from CI's flow bench.

## Power-down and wake-up

1. Assert PD. The bias block pulls VBN and VCAS to AVSS, parks VLO at AVSS and holds IREF at AVSS, so
   no array current flows and every switch gate sits at a defined level.
2. Stop CLK if wanted. The AVDD current is then leakage only.
3. Release PD with CLK running. The output is within 0.5 LSB of a held mid-scale code after t_wake.

PD holds IREF at AVSS, so any capacitance on IREF is recharged by the reference current after release
and adds at least C × V(IREF) / 100 uA to t_wake (about 20 ns a picofarad at tt).

Power and the power-down current are in the table above (power, pd_current), and the wake-up figure is
the wakeup row.

## Behavioural model

`monsteer_model` (model/monsteer.sv) can stand in for the macro in a system testbench. It contains
ctrl's RTL and a real-number model of the 19 cells into the two loads, whose currents, output
conductances, switch timing, loads and output capacitance come from a parameter file.

| port | direction | type | function |
|---|---|---|---|
| CLK, RST_N, PD | input | logic | as the macro's pins |
| D[7:0] | input | logic [7:0] | as the macro's pin |
| OUTP, OUTN | output | real | output voltages (V) of the terminated macro |

The supplies and IREF have no port. The parameter file fixes AVDD and the cells' currents at one
corner, so the model has no dependence on them. The currents drawn through each side's load are
`u_dac.iop` and `u_dac.ion` (A). PD turns every cell off at once, and the model has no wake-up time.

The file is named by `+model_params=FILE`, and one is committed for each corner
(model/params/monsteer_tt.txt, monsteer_ss_cold.txt and monsteer_ff_hot.txt). model/write_params.py
writes it from one corner's run folder of the model bench, and its first lines name the run, its commit
and whether dac_core and rload came from their drawn layouts. The loads in it include the bench's
termination (50 ohm and 2 pF a side to AVDD), so OUTP and OUTN are the voltages of the terminated
macro.

`make model-example CORNER=tt` runs model/example_tb.sv in Icarus: reset, codes 0 and 255, then a
15.625 MHz tone of 64 codes at 200 MS/s. A code registered on CLK's rising edge reaches the outputs
at the falling edge that follows, and the example reads them just before the next rising edge. On
the committed files it gives the figures below (model; the files are written from the model bench of
the CI run of 6b84486, whose block runs simulate the extracted core).

| corner | AVDD (V) | V(OUTN) − V(OUTP) at code 255 (mV) | load a side, with termination (ohm) | full scale (mA) | common mode (V) |
|---|---|---|---|---|---|
| tt | 3.3 | 100.81 | 24.98 | 4.035 | 3.2496 |
| ss_cold | 3.0 | 104.81 | 26.03 | 4.026 | 2.9476 |
| ff_hot | 3.6 | 96.54 | 23.84 | 4.050 | 3.5517 |

## Curves

![INL and DNL, worst ss_cold sample](inl_ss_cold.png)
![spectrum at 23.4375 MHz, tt](sfdr23_tt.png)
![spectrum at 95.3125 MHz, tt](sfdr95_tt.png)
![SFDR and SNDR against output frequency on the model](model_sweep.png)
![wake-up at the three corners](wakeup.png)
![whole circuit at tt](func_tt.png)
![the drawn macro](monsteer.png)
![the drawn unit array](csarray.png)
![one driver on its switch cell, as the cell row places them](cellrow.png)

`make plots` (doc/plots.py) draws the transistor curves from the CI run's folders (CI run of
6b84486): INL and DNL and the 23.4375 MHz spectrum (extracted core), the 95.3125 MHz spectrum and the
whole circuit (extracted macro), and the wake-up (extracted core). The curve against frequency is the
model at each corner (`make model-sweep`, doc/model_sweep.md), 1,024 coherent samples a point, from
the model runs of CI's run of c7d55a9, with the schematic cells (not run again). Its 95.3125 MHz
point on the sfdr95 vector gave 58.76 dBc against 58.63 dBc from the transistors at tt in that CI run.
