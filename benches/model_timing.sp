* model_timing: switching of T[5] and B[3] .. B[0] on dac_core + rload, each side's current, for the model
.include header.spice
.include cells.spice
.include common_supplies.inc
* 1 in the measured run, 0 in the held run
.param toggle=1

* CLOCK
* 50 % rises at 1.05 + 5j ns, falls at 3.55 + 5j ns
Vclk clks 0 PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n)
Rclk clks clk 200
Vpd pds 0 0
Rpd pds pd 1.5k

* WATCHED LINES
* Mid-scale code 128 is held. Each watched line in turn leaves its level 0.8 ns after a CLK rise
* and returns one clock later: T[5] switches at 3.55 and 8.55 ns, then B[3] .. B[0] every 10 ns up
* to 48.55 ns. T[5] is the unary cell at clkdrv's spine. The held run keeps the same PWL corners,
* so both runs get the same breakpoints.
Vt5 t5s 0 PWL(0 {dvdd} 1.8n {dvdd} 1.9n {dvdd*(1-toggle)} 6.8n {dvdd*(1-toggle)} 6.9n {dvdd})
Vb3 b3s 0 PWL(0 0 11.8n 0 11.9n {dvdd*toggle} 16.8n {dvdd*toggle} 16.9n 0)
Vb2 b2s 0 PWL(0 0 21.8n 0 21.9n {dvdd*toggle} 26.8n {dvdd*toggle} 26.9n 0)
Vb1 b1s 0 PWL(0 0 31.8n 0 31.9n {dvdd*toggle} 36.8n {dvdd*toggle} 36.9n 0)
Vb0 b0s 0 PWL(0 0 41.8n 0 41.9n {dvdd*toggle} 46.8n {dvdd*toggle} 46.9n 0)

* HELD LINES
Vhi his 0 {dvdd}
RT14 0 t14 1.5k
RT13 0 t13 1.5k
RT12 0 t12 1.5k
RT11 0 t11 1.5k
RT10 0 t10 1.5k
RT9 0 t9 1.5k
RT8 0 t8 1.5k
RT7 his t7 1.5k
RT6 his t6 1.5k
RT5 t5s t5 1.5k
RT4 his t4 1.5k
RT3 his t3 1.5k
RT2 his t2 1.5k
RT1 his t1 1.5k
RT0 his t0 1.5k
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
* Maximum step 20 ps: against 10 ps it moved the delays by 2 ps or less and the ramp times by under
* 2 ps at tt, in 116 s against 160 s. The measure takes each side's difference of the two runs, so
* the switches' feed-through stays in it as it does in the output.
.tran 1p 51n 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(viop) i(vion) v(t5) v(b3) v(b2) v(b1) v(b0)
run
wrdata model_timing.txt v(clk) i(viop) i(vion) v(t5) v(b3) v(b2) v(b1) v(b0)

alterparam toggle=0
reset
run
wrdata model_timing_held.txt v(clk) i(viop) i(vion) v(t5) v(b3) v(b2) v(b1) v(b0)
.endc
.end
