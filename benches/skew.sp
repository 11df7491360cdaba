* skew: switching instant of seven watched cells on dac_core + rload, from the output's charge
.include ../spice/dac_core.spice
.include ../build/netlist/rload.spice
.include common_supplies.inc
.param dvdd=1.2
* 1 in the measured run, 0 in the held run
.param toggle=1

* CLOCK
* 50 % rises at 1.05 + 5j ns, falls at 3.55 + 5j ns
Vclk clks 0 PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n)
Rclk clks clk 200
Vpd pds 0 0
Rpd pds pd 1.5k

* WATCHED LINES
* Mid-scale code 128 (T[0] .. T[7] high) is held. Each watched line in turn leaves its level 0.8 ns
* after a CLK rise and returns one clock later, so its cell switches at two CLK falls, one in each
* direction, while every other line holds: T[14] at 3.55 and 8.55 ns, T[5] at 13.55 and 18.55 ns,
* T[0] at 23.55 and 28.55 ns, then B[3] .. B[0] every 10 ns up to 68.55 ns. The held run keeps the
* same PWL corners, so both runs get the same breakpoints.
Vt14 t14s 0 PWL(0 0 1.8n 0 1.9n {dvdd*toggle} 6.8n {dvdd*toggle} 6.9n 0)
Vt5 t5s 0 PWL(0 {dvdd} 11.8n {dvdd} 11.9n {dvdd*(1-toggle)} 16.8n {dvdd*(1-toggle)} 16.9n {dvdd})
Vt0 t0s 0 PWL(0 {dvdd} 21.8n {dvdd} 21.9n {dvdd*(1-toggle)} 26.8n {dvdd*(1-toggle)} 26.9n {dvdd})
Vb3 b3s 0 PWL(0 0 31.8n 0 31.9n {dvdd*toggle} 36.8n {dvdd*toggle} 36.9n 0)
Vb2 b2s 0 PWL(0 0 41.8n 0 41.9n {dvdd*toggle} 46.8n {dvdd*toggle} 46.9n 0)
Vb1 b1s 0 PWL(0 0 51.8n 0 51.9n {dvdd*toggle} 56.8n {dvdd*toggle} 56.9n 0)
Vb0 b0s 0 PWL(0 0 61.8n 0 61.9n {dvdd*toggle} 66.8n {dvdd*toggle} 66.9n 0)

* HELD LINES
Vhi his 0 {dvdd}
RT14 t14s t14 1.5k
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
.param maxstep=10p
.tran 1p 71n 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
save v(clk) i(viop) i(vion) v(t14) v(t5) v(t0) v(b3) v(b2) v(b1) v(b0)
run
let i_out = i(viop) - i(vion)
wrdata skew_toggle.txt v(clk) i_out v(t14) v(t5) v(t0) v(b3) v(b2) v(b1) v(b0)

alterparam toggle=0
reset
run
let i_out = i(viop) - i(vion)
wrdata skew_held.txt v(clk) i_out v(t14) v(t5) v(t0) v(b3) v(b2) v(b1) v(b0)
.endc
.end
