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

| pin | direction | domain | function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0–3.6 V | analog supply and ground |
| DVDD, DVSS | supply | 1.08–1.32 V | logic supply and ground |
| CLK | input | DVDD | conversion clock, 200 MHz; D is registered on the rising edge, the cells switch on the falling edge |
| RST_N | input | DVDD | asynchronous reset, active low; loads mid-scale 0x80 |
| PD | input | DVDD | power-down, active high |
| D[7:0] | input | DVDD | code, offset binary (0x80 is mid-scale) |
| IREF | input | AVDD | 100 uA reference current into the macro |
| OUTP, OUTN | output | AVDD | differential current output across the internal 50 ohm loads; V(OUTN) − V(OUTP) rises with the code |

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

Every figure was printed by `signoff run` in CI. "schematic + array" means the schematic cells with the
drawn unit array extracted (capacitance only); "model" means the real-number model with parameters from
block runs at the same corner. Mismatch rows take the worst of 10 fixed-seed samples a corner.

| parameter | condition | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| resolution | | | 8 bits | | | |
| INL, endpoint fit | 10 mismatch samples, worst | ≤ 0.7 LSB | 0.342 | 0.377 | 0.313 | schematic + array |
| DNL | the same runs | ≤ 0.5 LSB | 0.207 | 0.230 | 0.188 | schematic + array |
| full-scale current | codes 0 and 255 | 3.8–4.2 mA | 4.035 | 4.026 | 4.050 | schematic + array |
| SFDR, 23.4375 MHz | 128 coherent samples, full scale | ≥ 50 dBc | 61.30 | 61.32 | 61.40 | schematic + array |
| the same, ideal 8-bit codes of that record | | | 61.38 | 61.38 | 61.38 | the codes |
| the same, the DAC's own distortion | largest harmonic of output less ideal codes | | 77.5 | 77.5 | 79.3 | schematic + array |
| SNDR, 23.4375 MHz | the same record | | 52.09 dB | 52.13 dB | 52.14 dB | schematic + array |
| SFDR, 95.3125 MHz (stretch) | through ctrl | ≥ 45 dBc | 58.63 | | | schematic + array |
| SNDR near Nyquist (stretch) | 2,048 samples at 95.41 MHz, .noise estimate added | ≥ 47 dB | 47.54 | 47.55 | 47.56 | model |
| the same without the noise estimate | | | 47.63 | 47.63 | 47.65 | model |
| model against transistors, SFDR at 23.4 MHz | the sfdr23 record on both | ≤ 3 dB | 0.023 | 0.089 | 0.018 | model and schematic + array |
| model's full-scale current | codes 0 and 255 | 3.8–4.2 mA | 4.035 | 4.026 | 4.050 | model |
| power | 200 MS/s, 95.3125 MHz tone | ≤ 32 mW | 19.10 | | | schematic + array |
| power-down AVDD current | 85 °C, clock stopped | ≤ 2 uA | 0.033 | 0.024 | 0.050 | schematic + array |
| wake-up to 0.5 LSB of mid-scale | PD released, clock running | ≤ 1 us | 0.141 | 0.146 | 0.146 | schematic + array |
| VLO 1 us after PD release, from its final level | | ≤ 20 mV | 0.005 | 0.027 | 0.002 | schematic + array |
| whole circuit, worst sampled error | 32 codes at 200 MS/s from reset | ≤ 1 LSB | 0.013 | 0.015 | 0.013 | schematic + array |
| latch setup margin | | ≥ 0.5 ns | 1.47 | 0.86 | 1.79 | schematic + array |
| latch hold margin | | ≥ 0.2 ns | 0.64 | 1.18 | 0.35 | schematic + array |
| latch hold, DVDD 1.32 V with AVDD 3.0 V | | ≥ 0.2 ns | | | 0.25 | schematic + array |
| latch setup, DVDD 1.08 V with AVDD 3.6 V | | ≥ 0.5 ns | | 0.84 | | schematic + array |
| VLO loop, worst phase margin | boost conducting | ≥ 45° | 61.5 | 60.7 | 61.7 | schematic + array |
| unary line against the mean line | array alone, 10 samples | ≤ 0.3 LSB | 0.176 | 0.194 | 0.161 | extracted array |
| logic bench, failed checks | every code and a random sequence | 0 | 0 | | | Icarus, RTL and gate level |
| unknown outputs after reset | | 0 | 0 | | | Icarus, RTL and gate level |
| ctrl routed: violations | kit's OpenROAD flow | 0 | 0 | | | routed ctrl |
| ctrl routed: setup and hold slack | slow and fast Liberty, 5 % derate | ≥ 0 ns | setup 0.043 (slow), hold 0.022 (fast) | | | routed ctrl, parasitics extracted |
| array size | | | 101.65 × 168.27 um | | | drawn |

All rows come from the CI run of commit 873cd45 (`bash .ci/run` on a clean clone with an empty HOME,
2026-12-22 21:34–22:02; the run of c7d55a9 printed the same figures). The drawn array also passes the kit's DRC with no error and matches its
schematic in LVS. The 23.4 MHz figure is set by the record's own quantisation (the ideal codes give
61.38 dBc), so the DAC's own distortion is given beside it. The transistor SNDR figures are noiseless,
because ngspice's devices are silent in transient. The model's near-Nyquist SNDR adds the output noise
of one .noise run at code 0 (28.6 uV rms from fs/2048 to fs/2 at tt), where the bias noise reaches the
output at full scale, so the estimate is the upper end over the codes.

## Interface timing

| parameter | slow | fast | from |
|---|---|---|---|
| D setup time to CLK rising | −0.70 ns | −0.31 ns | routed ctrl, OpenSTA, 5 % derate (`make input-timing`) |
| D hold time after CLK rising | 0.99 ns | 0.42 ns | the same |
| CLK rising to T/B at ctrl's pins | 1.60–2.09 ns | 0.67–0.87 ns | routed ctrl, flow bench |
| latches' window at ctrl's pins (0.5 ns setup and 0.2 ns hold margin kept) | until 2.136 ns | from 0.646 ns | window bench, schematic + array |
| latency | 1 clock | | func |

A negative setup time means that D may settle after CLK's rise. The register's clock passes a launch
delay inside ctrl, so the window in which D must be stable starts after the CLK edge, and we drive D
from CLK's falling edge, half a period away. The slow and fast columns are the kit's Liberty corners
(1.08 V at 125 °C, 1.32 V at −40 °C). The latches' window is measured on the whole circuit at the
crossings that bound it for those corners: ff devices at −40 °C with DVDD 1.32 V against the slowest
clock driver (AVDD 3.0 V), and ss devices at 85 °C with DVDD 1.08 V against the fastest (AVDD 3.6 V).
The code registered on a rising edge of CLK reaches the output from the next falling edge, and is
sampled at the rising edge after that. The D times come from `make input-timing` on the block routed by
`make flow`, and the window from `make window`, both run once on the ctrl of commit 089e3c7, which CI's
run of 873cd45 holds unchanged. The T/B arrivals are CI's flow bench.

## Power-down and wake-up

1. Assert PD. The bias block pulls VBN and VCAS to AVSS, parks VLO at AVSS and holds IREF at AVSS, so
   no array current flows and every switch gate sits at a defined level.
2. Stop CLK if wanted. The AVDD current is then leakage only.
3. Release PD with CLK running. The output is within 0.5 LSB of a held mid-scale code after t_wake.

Power and the power-down current are in the table above (power, pd_current), and the wake-up figure is
the wakeup row.

## Curves

![INL and DNL, worst ss_cold sample](inl_ss_cold.png)
![spectrum at 23.4375 MHz, tt](sfdr23_tt.png)
![spectrum at 95.3125 MHz, tt](sfdr95_tt.png)
![SFDR and SNDR against output frequency on the model](model_sweep.png)
![wake-up at the three corners](wakeup.png)
![whole circuit at tt](func_tt.png)
![the drawn unit array](csarray.png)

`make plots` (doc/plots.py) draws the transistor curves from the CI run's folders: INL and DNL, both
spectra, the wake-up and the whole circuit, all schematic cells with the extracted array. The curve
against frequency is the model at each corner (`make model-sweep`, doc/model_sweep.md), 1,024 coherent
samples a point, from the model runs of CI's run of c7d55a9. Its 95.3125 MHz point on the sfdr95 vector
gives 58.76 dBc against 58.63 dBc from the transistors at tt in the same CI run.
