* wakeup: power-down release to within 0.5 LSB of mid-scale on dac_core + rload (R4)
* Code 0x80 held (T[7:0] high, T[14:8] and B low), CLK running, PD released at 100 ns, 2.1 us run.
* A second run at the same corner with PD low throughout gives the target level and the LSB of each
* side (so a partial wake-up cannot set its own target). V(AVDD) - V(OUTP) and V(AVDD) - V(OUTN) are
* sampled once a clock at CLK's rising edge by the post script. VLO must be back too: its error 1 us
* after release against its final value is printed.
.include ../spice/dac_core.spice
.include ../build/netlist/rload.spice
.include common_supplies.inc
.param dvdd=1.2

Vclk clks 0 PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n)
Rclk clks clk 200
* PD: high until 100 ns in the wake-up run; Vsel = 0 turns it into the PD-low reference run
Vpdw pdw 0 PWL(0 {dvdd} 100n {dvdd} 100.1n 0)
Vsel sel 0 1
Bpd pds 0 V = V(pdw) * V(sel)
Rpd pds pd 1.5k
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
RT5 his t5 1.5k
RT4 his t4 1.5k
RT3 his t3 1.5k
RT2 his t2 1.5k
RT1 his t1 1.5k
RT0 his t0 1.5k
RB3 0 b3 1.5k
RB2 0 b2 1.5k
RB1 0 b1 1.5k
RB0 0 b0 1.5k

Xdut avdd 0 dvdd 0 clk pd iref t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+ iop ion dac_core
Viop outp iop 0
Vion outn ion 0
Xload avdd outp outn rload

* maximum step 100 ps: each output is read once a clock, 2.5 ns after the cells could switch
.param maxstep=100p
.csparam maxstep={maxstep}
.control
set wr_singlescale
set wr_vecnames
save v(avdd) v(outp) v(outn) v(clk) v(xdut.vlo)
* reltol 1e-3 and trtol 20 here (the configuration sets 1e-4 and 7): the figure is read once a clock
* from settled outputs
option reltol=1e-3 trtol=20
* the reference: PD low throughout, 250 ns (50 samples, the last 20 averaged)
alter vsel dc = 0
tran 20p 250n 0 $&maxstep
wrdata wakeref.txt v(avdd)-v(outp) v(avdd)-v(outn) v(clk)
* the wake-up run
alter vsel dc = 1
tran 20p 2.1u 0 $&maxstep
wrdata wake.txt v(avdd)-v(outp) v(avdd)-v(outn) v(clk)
meas tran vlo_1us find v(xdut.vlo) at=1.1u
meas tran vlo_end avg v(xdut.vlo) from=1.9u to=2.1u
let vlo_err_mv = abs(vlo_1us - vlo_end) * 1000
echo "vlo_err_mv = $&vlo_err_mv"
.endc
.end
