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
| IREF | | 100 | | uA |
| termination (bench) | | 50 ohm and 2 pF a side to AVDD | | |

The three corners that every figure below was run at are tt (3.3 V, 1.2 V, 27 °C), ss_cold (ss devices,
3.0 V, 1.08 V, −40 °C, resistors and capacitors at their high corner) and ff_hot (ff devices, 3.6 V,
1.32 V, 85 °C, resistors and capacitors at their low corner).

## Electrical characteristics

"extracted cells" means swdrv, the five switch cells, clkdrv and the unit array simulated from their
drawn layouts, extracted with capacitance only, with bias and rload as schematics and the routes
between the blocks as wire estimates (CI run of 96bbb76); "model" means the real-number model with
parameters from block runs at the same corner. The drawn core (every block drawn, routes included)
gave the figures of the README's results and doc/results.md, "What the routes moved" (CI run of
3e70a1e); the table below was not redrawn from that run. Mismatch rows take the worst of 10 fixed-seed samples a corner.

| parameter | condition | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| resolution | | | 8 bits | | | |
| INL, endpoint fit | 10 mismatch samples, worst | ≤ 0.7 LSB | 0.231 | 0.251 | 0.214 | extracted cells |
| DNL | the same runs | ≤ 0.5 LSB | 0.161 | 0.177 | 0.148 | extracted cells |
| full-scale current | codes 0 and 255 | 3.8–4.2 mA | 4.035 | 4.026 | 4.050 | extracted cells |
| SFDR, 23.4375 MHz | 128 coherent samples, full scale | ≥ 50 dBc | 61.38 | 61.40 | 61.46 | extracted cells |
| the same, ideal 8-bit codes of that record | | | 61.38 | 61.38 | 61.38 | the codes |
| the same, the DAC's own distortion | largest harmonic of output less ideal codes | | 73.5 | 83.0 | 87.1 | extracted cells |
| the same, the model's own distortion | the same record on the model | | 74.4 | 86.6 | 79.6 | model |
| SNDR, 23.4375 MHz | the same record | | 52.08 dB | 52.10 dB | 52.11 dB | extracted cells |
| SFDR, 95.3125 MHz (stretch) | through ctrl, 50 ps maximum step | ≥ 45 dBc | 58.69 | | | extracted cells |
| the same, the DAC's own distortion | 50 ps maximum step | | 58.69 | | | extracted cells |
| SNDR near Nyquist (stretch) | 2,048 samples at 95.41 MHz, .noise estimate added | ≥ 47 dB | 47.43 | 47.54 | 47.51 | model |
| the same without the noise estimate | | | 47.51 | 47.62 | 47.60 | model |
| model against transistors, SFDR at 23.4 MHz | the sfdr23 record on both | ≤ 3 dB | 0.040 | 0.058 | 0.059 | model and extracted cells |
| model's full-scale current | codes 0 and 255 | 3.8–4.2 mA | 4.035 | 4.026 | 4.050 | model |
| glitch impulse, mid-scale carry 128 → 127 | func codes, differential output | | −0.110 pV·s | −0.126 pV·s | −0.110 pV·s | extracted cells |
| glitch impulse, carries 15 → 16, 31 → 32, 47 → 48 | the same | | −0.010, −0.007, −0.006 pV·s | 0.002, 0.010, 0.012 pV·s | 0.011, 0.013, 0.014 pV·s | extracted cells |
| cell-to-cell switching skew | delivered charge, binary against unary cells | ≤ 10 ps | 5.2 | 6.3 | 4.5 | extracted cells (`make skew`) |
| power | 200 MS/s, 95.3125 MHz tone | ≤ 32 mW | 20.17 | | | extracted cells |
| power-down AVDD current | 85 °C, clock stopped | ≤ 2 uA | 0.032 | 0.022 | 0.050 | extracted cells |
| wake-up to 0.5 LSB of mid-scale | PD released, clock running | ≤ 1 us | 0.141 | 0.146 | 0.146 | extracted cells |
| unknown outputs after reset | | 0 | 0 | | | Icarus, RTL and gate level |
| ctrl routed: violations | kit's OpenROAD flow | 0 | 0 | | | routed ctrl |
| ctrl routed: setup and hold slack | slow and fast Liberty, 5 % derate | ≥ 0 ns | setup 0.080 (slow), hold 0.107 (fast) | | | routed ctrl, parasitics extracted |
| layout | csarray, swdrv, each switch cell, clkdrv | | 101.65 × 168.27, 12.00 × 25.00, 12.00 × 20.60, 25.08 × 33.20 um | | | drawn |

All rows come from the CI run of commit 96bbb76 (`bash .ci/run` on a clean clone with an empty HOME,
2026-12-23 03:59–04:40), except the skew, from `make skew` on the same tree. Every drawn block also
passes the kit's DRC with no error and matches its schematic in LVS. The 23.4 MHz figure is set by the
record's own quantisation (the ideal codes give 61.38 dBc), so the DAC's own distortion is given beside
it. At 95.3125 MHz the own distortion also carries the bench's 50 ps step: on the schematic cells it
read 69.1 dBc at 50 ps and 78.6 dBc in a 10 ps run of the same deck; no 10 ps run of the extracted
cells was made. The glitch impulse is the area between V(OUTN) − V(OUTP) and an ideal step placed at
CLK's falling edge plus the switching delay, read from the func run (50 ps maximum step, reltol 1e-3,
so a coarse reading); 1 LSB held for 1 ns is 0.78 pV·s. On the schematic cells the mid-scale carry
read −0.009 pV·s. The transistor SNDR figures are noiseless, because ngspice's devices are silent in
transient. The model's near-Nyquist SNDR adds the output noise of one .noise run at code 0 (28.6 uV rms
from fs/2048 to fs/2 at tt), where the bias noise reaches the output at full scale, so the estimate is
the upper end over the codes.

## Interface timing

| parameter | slow | fast | from |
|---|---|---|---|
| D setup time to CLK rising | −0.70 ns | −0.31 ns | routed ctrl, OpenSTA, 5 % derate (`make input-timing`) |
| D hold time after CLK rising | 0.99 ns | 0.42 ns | the same |
| CLK rising to T/B at ctrl's pins | 1.62–2.10 ns | 0.68–0.87 ns | routed ctrl, flow bench |
| latches' window at ctrl's pins (0.5 ns setup and 0.2 ns hold margin kept) | until 2.181 ns | from 0.567 ns | window bench, extracted cells |
| latency | 1 clock | | func |

A negative setup time means that D may settle after CLK's rise. The register's clock passes a launch
delay inside ctrl, so the window in which D must be stable starts after the CLK edge, and we drive D
from CLK's falling edge, half a period away. The slow and fast columns are the kit's Liberty corners
(1.08 V at 125 °C, 1.32 V at −40 °C). The latches' window is measured on the whole circuit at the
crossings that bound it for those corners: ff devices at −40 °C with DVDD 1.32 V against the slowest
clock driver (AVDD 3.0 V), and ss devices at 85 °C with DVDD 1.08 V against the fastest (AVDD 3.6 V).
The code registered on a rising edge of CLK reaches the output from the next falling edge, and is
sampled at the rising edge after that. The D times come from `make input-timing` on the block routed by
`make flow`, run once on the ctrl of commit 089e3c7 (the flow's output constraints have changed since,
so they were not run again), and the window from `make window` on the tree of CI's run of 96bbb76. The
T/B arrivals are that run's flow bench.

## Power-down and wake-up

1. Assert PD. The bias block pulls VBN and VCAS to AVSS, parks VLO at AVSS and holds IREF at AVSS, so
   no array current flows and every switch gate sits at a defined level.
2. Stop CLK if wanted. The AVDD current is then leakage only.
3. Release PD with CLK running. The output is within 0.5 LSB of a held mid-scale code after t_wake.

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
the committed files it gives the figures below (model; parameters from `signoff sim ... model` runs
on the drawn core at 7e96cdc for tt, 2f93866 for ss_cold and 2dc21f1 for ff_hot).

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
![the drawn unit array](csarray.png)
![one driver on its switch cell, as the cell row places them](cellrow.png)

`make plots` (doc/plots.py) draws the transistor curves from the CI run's folders: INL and DNL, both
spectra, the wake-up and the whole circuit, all from the extracted cells (CI run of 96bbb76). The curve
against frequency is the model at each corner (`make model-sweep`, doc/model_sweep.md), 1,024 coherent
samples a point, from the model runs of CI's run of c7d55a9, with the schematic cells (not run again).
Its 95.3125 MHz point on the sfdr95 vector gave 58.76 dBc against 58.63 dBc from the transistors at tt
in that CI run.
