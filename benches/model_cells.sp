* model_cells: each code line alone steered to OUTP on dac_core + rload, for the model's cells and output
.include header.spice
.include cells.spice
.include stim/model_cells.inc

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefsup refsup 0 {vdd}
Iref refsup iref 100u

* INPUTS
* CLK held low, so every latch is transparent and follows T/B
Vclk clks 0 0
Rclk clks clk 200
Vpd pds 0 0
Rpd pds pd 1.5k
RT14 t14s t14 1.5k
RT13 t13s t13 1.5k
RT12 t12s t12 1.5k
RT11 t11s t11 1.5k
RT10 t10s t10 1.5k
RT9 t9s t9 1.5k
RT8 t8s t8 1.5k
RT7 t7s t7 1.5k
RT6 t6s t6 1.5k
RT5 t5s t5 1.5k
RT4 t4s t4 1.5k
RT3 t3s t3 1.5k
RT2 t2s t2 1.5k
RT1 t1s t1 1.5k
RT0 t0s t0 1.5k
RB3 b3s b3 1.5k
RB2 b2s b2 1.5k
RB1 b1s b1 1.5k
RB0 b0s b0 1.5k

Xdut avdd 0 dvdd 0 clk pd iref t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+ iop ion dac_core
Viop outp iop 0
Vion outn ion 0
Xload avdd outp outn rload

* TERMINATION
* 50 ohm and 2 pF per side, as in the benches. OUTP's resistor returns to a supply of its own
* (Vtermp in the stimulus), which steps down for the cells' output conductance.
Rtp outp termp 50
Ctp outp avdd 2p
Vtermn termn 0 {vdd} ac 1
Rtn outn termn 50
Ctn outn avdd 2p

* STAIRCASE
* Each step is held 4 ns and read 0.1 ns before its end, with the static bench's reltol 1e-3 and
* trtol 20. At tt the lines' sum moved by 3e-5 of itself against reltol 1e-4, in 25 s against 66 s.
* Each conductance comes from two adjacent steps, because the lines' currents drift by a few nA
* over the run, which swamped the conductance when its two steps were 76 ns apart.
.option reltol=1e-3 trtol=20
.tran 10p {tstop} 0 0.5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(viop) i(vion) v(outp) v(outn) v(avdd) v(termp)
run
wrdata model_cells.txt i(viop) i(vion) v(outp) v(outn) v(avdd) v(termp)
delete all

* OUTPUT NODES
* Admittance of each output node at 100 MHz, from the terminations' AC drive, at the first step's
* operating point (every line on OUTN).
ac lin 1 100meg 100meg
let y_p = (1 - v(outp)) / (50 * v(outp))
let y_n = (1 - v(outn)) / (50 * v(outn))
let c_p = imag(y_p) / (2 * pi * 1e8)
let c_n = imag(y_n) / (2 * pi * 1e8)
echo "c_out $&c_p $&c_n" > model_ac.txt

* NOISE
* Differential output noise from fs/2048 to fs/2 at the same point. ngspice has no periodic noise
* analysis, so this stands in for the clocked circuit's noise. With every line on one side, the
* bias lines' noise reaches the output at full scale, so this is the upper end over the codes.
* KLU breaks .noise here.
option sparse
noise v(outn,outp) vtermn dec 10 97.65625k 100meg
setplot noise2
echo "noise_v $&onoise_total" > model_noise.txt
.endc
.end
