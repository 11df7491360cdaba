* model_noise: differential output noise density of dac_core + rload at codes 0 and 128
.include header.spice
.include cells.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefsup refsup 0 {vdd}
Iref refsup iref 100u

* INPUTS
* CLK held low, so every latch is transparent. Vmid drives T[7:0] and Vrest the other lines.
Vclk clks 0 0
Rclk clks clk 200
Vpd pds 0 0
Rpd pds pd 1.5k
Vrest rests 0 0
Vmid mids 0 0
RT14 rests t14 1.5k
RT13 rests t13 1.5k
RT12 rests t12 1.5k
RT11 rests t11 1.5k
RT10 rests t10 1.5k
RT9 rests t9 1.5k
RT8 rests t8 1.5k
RT7 mids t7 1.5k
RT6 mids t6 1.5k
RT5 mids t5 1.5k
RT4 mids t4 1.5k
RT3 mids t3 1.5k
RT2 mids t2 1.5k
RT1 mids t1 1.5k
RT0 mids t0 1.5k
RB3 rests b3 1.5k
RB2 rests b2 1.5k
RB1 rests b1 1.5k
RB0 rests b0 1.5k

Xdut avdd 0 dvdd 0 clk pd iref t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+ iop ion dac_core
Viop outp iop 0
Vion outn ion 0
Xload avdd outp outn rload

* TERMINATION
* 50 ohm and 2 pF per side, as in model_cells. Vtermn is only the noise run's input source.
Rtp outp avdd 50
Ctp outp avdd 2p
Vtermn termn 0 {vdd} ac 1
Rtn outn termn 50
Ctn outn avdd 2p

* NOISE
* Density of V(OUTN) - V(OUTP) at 1 and 10 MHz, at code 0 (every line on OUTN) and at code 128.
* The bench's terminations are noisy resistors too, so this is the output that the next stage sees.
* KLU breaks .noise here.
.control
set num_threads=1
option sparse
noise v(outn,outp) vtermn dec 1 1meg 10meg
setplot noise1
let at_1mhz = onoise_spectrum[0] * 1e9
let at_10mhz = onoise_spectrum[1] * 1e9
echo "noise_code0_nv $&at_1mhz $&at_10mhz" > model_noise_density.txt

let level = @vdvdd[dc]
alter vmid dc = $&level
noise v(outn,outp) vtermn dec 1 1meg 10meg
setplot noise3
let at_1mhz = onoise_spectrum[0] * 1e9
let at_10mhz = onoise_spectrum[1] * 1e9
echo "noise_mid_nv $&at_1mhz $&at_10mhz" >> model_noise_density.txt
.endc
.end
