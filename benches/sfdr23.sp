* sfdr23: 23.4375 MHz full-scale tone at 200 MS/s on dac_core + rload: 4 lead-in + 128 coherent samples
.include ../spice/dac_core.spice
.include ../build/netlist/rload.spice
.include stim/sfdr23.inc
.include common_supplies.inc
.param dvdd=1.2

* INPUTS
* T/B change 0.8 ns after CLK rises, through a standard cell's output resistance, as from ctrl
Vclk clks 0 PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n)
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

* TRANSIENT
* Maximum step 50 ps (1/100 of a sample), set by the spectrum. reltol 1e-3 and trtol 20 instead of
* the configuration's 1e-4 and 7, because they take a third of the time points. Both were compared
* once at tt with a 10 ps step at 1e-4 (doc/results.md).
.option reltol=1e-3 trtol=20
.param maxstep=50p
.tran 10p {tstop} 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
run
wrdata sfdr23.txt v(outn)-v(outp)
.endc
.end
