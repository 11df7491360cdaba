* window: the drivers' latch window at ctrl's pins, the whole macro at 200 MS/s through the func codes
.include ../spice/dac_core.spice
.include ../build/netlist/rload.spice
.include ../build/netlist/ctrl.spice
.include stim/func.inc
.include common_supplies.inc
.param dvdd=1.2
.param dvss_offset=0

* LOGIC GROUND
* dvss_offset moves DVSS against AVSS (ground 0). The logic supply, CLK, RST_N and PD ride on DVSS,
* so the shared DVDD source is left unloaded. D comes from the generated stimuli, on ground 0.
Vdvss dvss 0 {dvss_offset}
Vldvdd ldvdd dvss {dvdd}

* INPUTS
Vclk clks dvss PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n)
Rclk clks clk 200
Vrst rsts dvss PWL(0 0 13.5n 0 13.6n {dvdd})
Rrst rsts rst_n 1.5k
Vpd pds dvss 0
Rpd pds pd 1.5k
RD7 d7s d7 1.5k
RD6 d6s d6 1.5k
RD5 d5s d5 1.5k
RD4 d4s d4 1.5k
RD3 d3s d3 1.5k
RD2 d2s d2 1.5k
RD1 d1s d1 1.5k
RD0 d0s d0 1.5k

* MACRO
* monsteer.spice's instances at the top level, so that T/B can be probed at ctrl's pins
Xctrl ldvdd dvss clk rst_n d7 d6 d5 d4 d3 d2 d1 d0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 ctrl
Xcore avdd 0 ldvdd dvss clk pd iref t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 outp outn dac_core
Xload avdd outp outn rload
Xwt14 t14 dvss cparasitic c=15f
Xwt13 t13 dvss cparasitic c=15f
Xwt12 t12 dvss cparasitic c=15f
Xwt11 t11 dvss cparasitic c=15f
Xwt10 t10 dvss cparasitic c=15f
Xwt9 t9 dvss cparasitic c=15f
Xwt8 t8 dvss cparasitic c=15f
Xwt7 t7 dvss cparasitic c=15f
Xwt6 t6 dvss cparasitic c=15f
Xwt5 t5 dvss cparasitic c=15f
Xwt4 t4 dvss cparasitic c=15f
Xwt3 t3 dvss cparasitic c=15f
Xwt2 t2 dvss cparasitic c=15f
Xwt1 t1 dvss cparasitic c=15f
Xwt0 t0 dvss cparasitic c=15f
Xwb3 b3 dvss cparasitic c=15f
Xwb2 b2 dvss cparasitic c=15f
Xwb1 b1 dvss cparasitic c=15f
Xwb0 b0 dvss cparasitic c=15f
Xwclk clk dvss cparasitic c=30f
Xwoutp outp 0 cparasitic c=100f
Xwoutn outn 0 cparasitic c=100f

* TRANSIENT
* func's settings, so that the window is the one func's latch margins see
.option reltol=1e-3 trtol=20
.param maxstep=50p
.tran 10p {tstop} 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(avdd) v(xcore.ckb) v(t14) v(t13) v(t12) v(t11) v(t10) v(t9) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(b3) v(b2) v(b1) v(b0) v(xcore.xd14.ls) v(xcore.xd13.ls) v(xcore.xd12.ls) v(xcore.xd11.ls) v(xcore.xd10.ls) v(xcore.xd9.ls) v(xcore.xd8.ls) v(xcore.xd7.ls) v(xcore.xd6.ls) v(xcore.xd5.ls) v(xcore.xd4.ls) v(xcore.xd3.ls) v(xcore.xd2.ls) v(xcore.xd1.ls) v(xcore.xd0.ls) v(xcore.xdb3.ls) v(xcore.xdb2.ls) v(xcore.xdb1.ls) v(xcore.xdb0.ls)
run
* CK's sense is AVDD - CKB, as in func
wrdata window.txt v(clk) v(avdd)-v(xcore.ckb) v(t14) v(t13) v(t12) v(t11) v(t10) v(t9) v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(b3) v(b2) v(b1) v(b0) v(xcore.xd14.ls) v(xcore.xd13.ls) v(xcore.xd12.ls) v(xcore.xd11.ls) v(xcore.xd10.ls) v(xcore.xd9.ls) v(xcore.xd8.ls) v(xcore.xd7.ls) v(xcore.xd6.ls) v(xcore.xd5.ls) v(xcore.xd4.ls) v(xcore.xd3.ls) v(xcore.xd2.ls) v(xcore.xd1.ls) v(xcore.xd0.ls) v(xcore.xdb3.ls) v(xcore.xdb2.ls) v(xcore.xdb1.ls) v(xcore.xdb0.ls)

.endc
.end
