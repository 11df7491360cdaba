* func: the whole macro (ctrl + dac_core + rload) at 200 MS/s from reset through 32 codes
.include ../spice/monsteer.spice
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

Xdut avdd 0 ldvdd dvss clk rst_n pd d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn monsteer

* TRANSIENT
* Maximum step 50 ps, as the figure is read 2.5 ns after each switching edge. reltol 1e-3 and
* trtol 20 instead of the configuration's 1e-4 and 7, because the figure is a settled level
* (doc/results.md compares them).
.option reltol=1e-3 trtol=20
.param maxstep=50p
.tran 10p {tstop} 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
* dac_core is simulated from its flat extraction, where each driver's ls is the net xd14_ls and so on
save v(outp) v(outn) v(clk) v(avdd) v(xdut.xcore.ckb) v(xdut.xcore.xd14_ls) v(xdut.xcore.xd13_ls) v(xdut.xcore.xd12_ls) v(xdut.xcore.xd11_ls) v(xdut.xcore.xd10_ls) v(xdut.xcore.xd9_ls) v(xdut.xcore.xd8_ls) v(xdut.xcore.xd7_ls) v(xdut.xcore.xd6_ls) v(xdut.xcore.xd5_ls) v(xdut.xcore.xd4_ls) v(xdut.xcore.xd3_ls) v(xdut.xcore.xd2_ls) v(xdut.xcore.xd1_ls) v(xdut.xcore.xd0_ls) v(xdut.xcore.xdb3_ls) v(xdut.xcore.xdb2_ls) v(xdut.xcore.xdb1_ls) v(xdut.xcore.xdb0_ls)
run
wrdata func.txt v(outn)-v(outp) v(clk)

* latch clock and latch inputs
* The latch is transparent while CKB is high, so its clock is written as AVDD - CKB, in CK's sense.
wrdata latch.txt v(avdd)-v(xdut.xcore.ckb) v(xdut.xcore.xd14_ls) v(xdut.xcore.xd13_ls) v(xdut.xcore.xd12_ls) v(xdut.xcore.xd11_ls) v(xdut.xcore.xd10_ls) v(xdut.xcore.xd9_ls) v(xdut.xcore.xd8_ls) v(xdut.xcore.xd7_ls) v(xdut.xcore.xd6_ls) v(xdut.xcore.xd5_ls) v(xdut.xcore.xd4_ls) v(xdut.xcore.xd3_ls) v(xdut.xcore.xd2_ls) v(xdut.xcore.xd1_ls) v(xdut.xcore.xd0_ls) v(xdut.xcore.xdb3_ls) v(xdut.xcore.xdb2_ls) v(xdut.xcore.xdb1_ls) v(xdut.xcore.xdb0_ls)
.endc
.end
