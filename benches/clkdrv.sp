* clkdrv: delay from CLK to CK and CKB, loaded with the 19 latches' clock tails and the spine
.param dvdd=1.2

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* CLOCK
* 200 MS/s from a DVDD source through 200 ohm, as in skew.sp; CLK's wire to ctrl and clkdrv as in window.sp
Vclk clks 0 PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n)
Rclk clks clk 200
Xwclk clk 0 cparasitic c=30f

Xdut avdd 0 dvdd 0 clk ck ckb clkdrv

* SPINE
* Each clock runs on a Metal3 rail the width of the cell row (19 x 12 um = 228 um) plus about 20 um
* from clkdrv, 250 um at about 0.2 fF/um (fringe to the substrate, the neighbouring rails and the
* Metal2 of the drivers below), and 19 short Metal2 drops to the latches, about 8 fF: 60 fF a clock.
Xwck ck 0 cparasitic c=60f
Xwckb ckb 0 cparasitic c=60f

* LATCH CLOCK INPUTS
* swdrv's tail MCK has its gate on CKB, its source on AVSS and its drain on the write stacks' common
* node, which sits near AVSS while the tail conducts. CK drives no device in swdrv.
XL0 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL1 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL2 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL3 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL4 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL5 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL6 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL7 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL8 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL9 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL10 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL11 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL12 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL13 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL14 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL15 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL16 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL17 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
XL18 0 ckb 0 0 sg13_hv_nmos w=6u l=0.45u ng=2

* TRANSIENT
* CLK's second period (rise at 6.05 ns, fall at 8.55 ns) is measured, after the level shifter has settled
.tran 2p 11n 0 5p
.control
run
let clk_mid = mean(v(dvdd)) / 2
let ck_mid = mean(v(avdd)) / 2
meas tran t_clk_rise when v(clk)=clk_mid rise=2
meas tran t_clk_fall when v(clk)=clk_mid fall=2
meas tran t_ckb_fall when v(ckb)=ck_mid fall=2
meas tran t_ckb_rise when v(ckb)=ck_mid rise=2
meas tran t_ck_rise when v(ck)=ck_mid rise=2
meas tran t_ck_fall when v(ck)=ck_mid fall=2

* CKB's fall closes the latches, its rise opens them
let ckb_fall_ns = (t_ckb_fall - t_clk_rise) * 1e9
let ckb_rise_ns = (t_ckb_rise - t_clk_fall) * 1e9
let ck_rise_ns = (t_ck_rise - t_clk_rise) * 1e9
let ck_fall_ns = (t_ck_fall - t_clk_fall) * 1e9
let skew_rise_ps = (t_ck_rise - t_ckb_fall) * 1e12
let skew_fall_ps = (t_ck_fall - t_ckb_rise) * 1e12
echo "ckb_fall_ns = $&ckb_fall_ns"
echo "ckb_rise_ns = $&ckb_rise_ns"
echo "ck_rise_ns = $&ck_rise_ns"
echo "ck_fall_ns = $&ck_fall_ns"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
.endc
.end
