* wakeup: power-down release to within 0.5 LSB of mid-scale on dac_core + rload (R4), then codes toggled about mid-scale
.include ../spice/dac_core.spice
.include ../build/netlist/rload.spice
.include common_supplies.inc
.param dvdd=1.2

Vclk clks 0 PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n)
Rclk clks clk 200

* POWER-DOWN
* PD high until 100 ns in the wake-up run, and low throughout with Vsel = 0 (the reference run)
Vpdw pdw 0 PWL(0 {dvdd} 100n {dvdd} 100.1n 0)
Vsel sel 0 1
Bpd pds 0 V = V(pdw) * V(sel)
Rpd pds pd 1.5k

* CODES
* 0x7F 0x80 0x81 0x80, a clock each, four times, launched 0.8 ns after CLK's rising edge 240 (1.2 us)
* in the wake-up run and edge 30 (150 ns) in the reference. Each pwl() ends on a flat segment
* because ngspice extrapolates the last one.
Bsh shift 0 V = V(sel) > 0.5 ? 1201.8n : 151.8n
B7f is7f 0 V = pwl(time - V(shift), -1n, 0, 0, 0, 0.1n, 1, 5n, 1, 5.1n, 0, 20n, 0, 20.1n, 1, 25n, 1,
+ 25.1n, 0, 40n, 0, 40.1n, 1, 45n, 1, 45.1n, 0, 60n, 0, 60.1n, 1, 65n, 1, 65.1n, 0, 1u, 0)
Bodd isodd 0 V = pwl(time - V(shift), -1n, 0, 0, 0, 0.1n, 1, 5n, 1, 5.1n, 0, 10n, 0, 10.1n, 1,
+ 15n, 1, 15.1n, 0, 20n, 0, 20.1n, 1, 25n, 1, 25.1n, 0, 30n, 0, 30.1n, 1, 35n, 1, 35.1n, 0, 40n, 0,
+ 40.1n, 1, 45n, 1, 45.1n, 0, 50n, 0, 50.1n, 1, 55n, 1, 55.1n, 0, 60n, 0, 60.1n, 1, 65n, 1, 65.1n, 0,
+ 70n, 0, 70.1n, 1, 75n, 1, 75.1n, 0, 1u, 0)
Bt7 t7s 0 V = {dvdd} * (1 - V(is7f))
Bb3 b3s 0 V = {dvdd} * V(is7f)
Bb0 b0s 0 V = {dvdd} * V(isodd)
Vhi his 0 {dvdd}
RT14 0 t14 1.5k
RT13 0 t13 1.5k
RT12 0 t12 1.5k
RT11 0 t11 1.5k
RT10 0 t10 1.5k
RT9 0 t9 1.5k
RT8 0 t8 1.5k
RT7 t7s t7 1.5k
RT6 his t6 1.5k
RT5 his t5 1.5k
RT4 his t4 1.5k
RT3 his t3 1.5k
RT2 his t2 1.5k
RT1 his t1 1.5k
RT0 his t0 1.5k
RB3 b3s b3 1.5k
RB2 b3s b2 1.5k
RB1 b3s b1 1.5k
RB0 b0s b0 1.5k

Xdut avdd 0 dvdd 0 clk pd iref t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+ iop ion dac_core
Viop outp iop 0
Vion outn ion 0
Xload avdd outp outn rload

* TRANSIENT
* Maximum step 500 ps, as each output is read once a clock, 2.5 ns after the cells could switch; the
* clock's edges set the steps near them. At tt, 200 ps gave the same t_wake and VLO error.
.param maxstep=500p
.csparam maxstep={maxstep}
.control
set wr_singlescale
set wr_vecnames
save v(avdd) v(outp) v(outn) v(clk) v(xdut.vlo)

* reltol 1e-3 and trtol 20, because the figures are read once a clock from settled outputs. rshunt
* (1 Tohm from every node, 3.6 pA at most) lets KLU solve the start at ss_cold, where a PSP internal
* node is singular and ngspice fell back to a transient start.
option reltol=1e-3 trtol=20 rshunt=1e12

* reference run, targets of both outputs and VLO
alter vsel dc = 0
tran 20p 240n 0 $&maxstep
wrdata wakeref.txt v(avdd)-v(outp) v(avdd)-v(outn) v(clk)
meas tran vlo_ref avg v(xdut.vlo) from=50n to=150n
let vlo_target = vlo_ref
set vlo_target = "$&vlo_target"

* wake-up run
alter vsel dc = 1
tran 20p 1.29u 0 $&maxstep
wrdata wake.txt v(avdd)-v(outp) v(avdd)-v(outn) v(clk)
meas tran vlo_1us find v(xdut.vlo) at=1.1u
let vlo_err_mv = abs(vlo_1us - $vlo_target) * 1000
echo "vlo_err_mv = $&vlo_err_mv"
.endc
.end
