* window: the drivers' latch window at ctrl's pins, the drawn macro at 200 MS/s through the func codes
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

* MACRO
* the drawn macro; the code lines are probed on their nets between ctrl's pins and dac_core, which the
* extraction keeps by the schematic's names (T[14] .. B[0])
Xdut avdd 0 ldvdd dvss clk rst_n pd d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn monsteer

* TRANSIENT
* func's settings, so that the window is the one func's latch margins see
.option reltol=1e-3 trtol=20
.param maxstep=50p
.tran 10p {tstop} 0 {maxstep}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(avdd) v(xdut.xcore.ckb) "xdut.t[14]" "xdut.t[13]" "xdut.t[12]" "xdut.t[11]" "xdut.t[10]" "xdut.t[9]" "xdut.t[8]" "xdut.t[7]" "xdut.t[6]" "xdut.t[5]" "xdut.t[4]" "xdut.t[3]" "xdut.t[2]" "xdut.t[1]" "xdut.t[0]" "xdut.b[3]" "xdut.b[2]" "xdut.b[1]" "xdut.b[0]" v(xdut.xcore.xd14_ls) v(xdut.xcore.xd13_ls) v(xdut.xcore.xd12_ls) v(xdut.xcore.xd11_ls) v(xdut.xcore.xd10_ls) v(xdut.xcore.xd9_ls) v(xdut.xcore.xd8_ls) v(xdut.xcore.xd7_ls) v(xdut.xcore.xd6_ls) v(xdut.xcore.xd5_ls) v(xdut.xcore.xd4_ls) v(xdut.xcore.xd3_ls) v(xdut.xcore.xd2_ls) v(xdut.xcore.xd1_ls) v(xdut.xcore.xd0_ls) v(xdut.xcore.xdb3_ls) v(xdut.xcore.xdb2_ls) v(xdut.xcore.xdb1_ls) v(xdut.xcore.xdb0_ls)
run
* the lines by name, since a bracket in a node name reads as an index unless quoted
let line0 = v("xdut.t[14]")
let line1 = v("xdut.t[13]")
let line2 = v("xdut.t[12]")
let line3 = v("xdut.t[11]")
let line4 = v("xdut.t[10]")
let line5 = v("xdut.t[9]")
let line6 = v("xdut.t[8]")
let line7 = v("xdut.t[7]")
let line8 = v("xdut.t[6]")
let line9 = v("xdut.t[5]")
let line10 = v("xdut.t[4]")
let line11 = v("xdut.t[3]")
let line12 = v("xdut.t[2]")
let line13 = v("xdut.t[1]")
let line14 = v("xdut.t[0]")
let line15 = v("xdut.b[3]")
let line16 = v("xdut.b[2]")
let line17 = v("xdut.b[1]")
let line18 = v("xdut.b[0]")
* CK's sense is AVDD - CKB, as in func
wrdata window.txt v(clk) v(avdd)-v(xdut.xcore.ckb) line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14 line15 line16 line17 line18 v(xdut.xcore.xd14_ls) v(xdut.xcore.xd13_ls) v(xdut.xcore.xd12_ls) v(xdut.xcore.xd11_ls) v(xdut.xcore.xd10_ls) v(xdut.xcore.xd9_ls) v(xdut.xcore.xd8_ls) v(xdut.xcore.xd7_ls) v(xdut.xcore.xd6_ls) v(xdut.xcore.xd5_ls) v(xdut.xcore.xd4_ls) v(xdut.xcore.xd3_ls) v(xdut.xcore.xd2_ls) v(xdut.xcore.xd1_ls) v(xdut.xcore.xd0_ls) v(xdut.xcore.xdb3_ls) v(xdut.xcore.xdb2_ls) v(xdut.xcore.xdb1_ls) v(xdut.xcore.xdb0_ls)

.endc
.end
