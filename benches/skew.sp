* skew: switching instant of the binary cells against a unary cell's, on delivered charge
.include ../build/netlist/bias.spice
.include ../build/netlist/clkdrv.spice
.include ../build/netlist/swdrv.spice
.include ../build/netlist/cellsw.spice
.include ../build/netlist/cellsw8.spice
.include ../build/netlist/cellsw4.spice
.include ../build/netlist/cellsw2.spice
.include ../build/netlist/cellsw1.spice
.include ../build/netlist/rload.spice
.include common_supplies.inc
.param dvdd=1.2

* BIAS AND REFERENCE UNITS
Vpd pds 0 0
Rpd pds pd 1.5k
Xbias avdd 0 dvdd 0 pd iref ref vbn vcas vlo bias
XR0 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR1 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR2 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR3 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR4 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR5 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR6 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR7 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1

* CLOCK
Vclk clks 0 PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n)
Rclk clks clk 200
Xclk avdd 0 dvdd 0 clk ck ckb clkdrv

* MONITORED CELLS
* Unary, 8, 4, 2 and 1 units, switching together at CLK's falls at 3.55 and 8.55 ns, each through
* its own ammeters. D rises 0.7 ns after CLK's first rise and falls 0.7 ns after its second, as from ctrl.
Vmon mons 0 PWL(0 0 1.7n 0 1.8n {dvdd} 6.7n {dvdd} 6.8n 0)
* 0 V in the measured run; the reference run sets 1.6 V, which turns the monitored units off
Vsrc vbn vbm 0
Rdu mons du 1.5k
Xdu avdd 0 dvdd 0 vlo ck ckb du gpu gnu swdrv
Xcu 0 vcas su gpu gnu iopu ionu cellsw
Vpu outp iopu 0
Vnu outn ionu 0
XUu_0 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_1 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_2 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_3 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_4 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_5 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_6 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_7 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_8 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_9 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_10 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_11 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_12 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_13 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_14 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_15 su vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
Xwsu su 0 cparasitic c=30f
Rdw8 mons dw8 1.5k
Xdw8 avdd 0 dvdd 0 vlo ck ckb dw8 gpw8 gnw8 swdrv
Xcw8 0 vcas sw8 gpw8 gnw8 iopw8 ionw8 cellsw8
Vpw8 outp iopw8 0
Vnw8 outn ionw8 0
XUw8_0 sw8 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_1 sw8 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_2 sw8 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_3 sw8 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_4 sw8 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_5 sw8 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_6 sw8 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_7 sw8 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
Xwsw8 sw8 0 cparasitic c=30f
Rdw4 mons dw4 1.5k
Xdw4 avdd 0 dvdd 0 vlo ck ckb dw4 gpw4 gnw4 swdrv
Xcw4 0 vcas sw4 gpw4 gnw4 iopw4 ionw4 cellsw4
Vpw4 outp iopw4 0
Vnw4 outn ionw4 0
XUw4_0 sw4 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw4_1 sw4 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw4_2 sw4 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw4_3 sw4 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
Xwsw4 sw4 0 cparasitic c=30f
Rdw2 mons dw2 1.5k
Xdw2 avdd 0 dvdd 0 vlo ck ckb dw2 gpw2 gnw2 swdrv
Xcw2 0 vcas sw2 gpw2 gnw2 iopw2 ionw2 cellsw2
Vpw2 outp iopw2 0
Vnw2 outn ionw2 0
XUw2_0 sw2 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw2_1 sw2 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
Xwsw2 sw2 0 cparasitic c=30f
Rdw1 mons dw1 1.5k
Xdw1 avdd 0 dvdd 0 vlo ck ckb dw1 gpw1 gnw1 swdrv
Xcw1 0 vcas sw1 gpw1 gnw1 iopw1 ionw1 cellsw1
Vpw1 outp iopw1 0
Vnw1 outn ionw1 0
XUw1_0 sw1 vbm 0 0 sg13_hv_nmos w=4u l=2u ng=1
Xwsw1 sw1 0 cparasitic c=30f

* STATIC CELLS
* The other 14 unary cells hold their code, 7 to each side. Each line's 16 units are one 16-finger
* device, which keeps the bus current and capacitance at a fraction of the cost.
Vhi his 0 {dvdd}
Rd0 his d0 1.5k
Xd0 avdd 0 dvdd 0 vlo ck ckb d0 gp0 gn0 swdrv
Xc0 0 vcas s0 gp0 gn0 outp outn cellsw
XU0 s0 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws0 s0 0 cparasitic c=30f
Rd1 0 d1 1.5k
Xd1 avdd 0 dvdd 0 vlo ck ckb d1 gp1 gn1 swdrv
Xc1 0 vcas s1 gp1 gn1 outp outn cellsw
XU1 s1 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws1 s1 0 cparasitic c=30f
Rd2 his d2 1.5k
Xd2 avdd 0 dvdd 0 vlo ck ckb d2 gp2 gn2 swdrv
Xc2 0 vcas s2 gp2 gn2 outp outn cellsw
XU2 s2 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws2 s2 0 cparasitic c=30f
Rd3 0 d3 1.5k
Xd3 avdd 0 dvdd 0 vlo ck ckb d3 gp3 gn3 swdrv
Xc3 0 vcas s3 gp3 gn3 outp outn cellsw
XU3 s3 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws3 s3 0 cparasitic c=30f
Rd4 his d4 1.5k
Xd4 avdd 0 dvdd 0 vlo ck ckb d4 gp4 gn4 swdrv
Xc4 0 vcas s4 gp4 gn4 outp outn cellsw
XU4 s4 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws4 s4 0 cparasitic c=30f
Rd5 0 d5 1.5k
Xd5 avdd 0 dvdd 0 vlo ck ckb d5 gp5 gn5 swdrv
Xc5 0 vcas s5 gp5 gn5 outp outn cellsw
XU5 s5 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws5 s5 0 cparasitic c=30f
Rd6 his d6 1.5k
Xd6 avdd 0 dvdd 0 vlo ck ckb d6 gp6 gn6 swdrv
Xc6 0 vcas s6 gp6 gn6 outp outn cellsw
XU6 s6 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws6 s6 0 cparasitic c=30f
Rd7 0 d7 1.5k
Xd7 avdd 0 dvdd 0 vlo ck ckb d7 gp7 gn7 swdrv
Xc7 0 vcas s7 gp7 gn7 outp outn cellsw
XU7 s7 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws7 s7 0 cparasitic c=30f
Rd8 his d8 1.5k
Xd8 avdd 0 dvdd 0 vlo ck ckb d8 gp8 gn8 swdrv
Xc8 0 vcas s8 gp8 gn8 outp outn cellsw
XU8 s8 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws8 s8 0 cparasitic c=30f
Rd9 0 d9 1.5k
Xd9 avdd 0 dvdd 0 vlo ck ckb d9 gp9 gn9 swdrv
Xc9 0 vcas s9 gp9 gn9 outp outn cellsw
XU9 s9 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws9 s9 0 cparasitic c=30f
Rd10 his d10 1.5k
Xd10 avdd 0 dvdd 0 vlo ck ckb d10 gp10 gn10 swdrv
Xc10 0 vcas s10 gp10 gn10 outp outn cellsw
XU10 s10 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws10 s10 0 cparasitic c=30f
Rd11 0 d11 1.5k
Xd11 avdd 0 dvdd 0 vlo ck ckb d11 gp11 gn11 swdrv
Xc11 0 vcas s11 gp11 gn11 outp outn cellsw
XU11 s11 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws11 s11 0 cparasitic c=30f
Rd12 his d12 1.5k
Xd12 avdd 0 dvdd 0 vlo ck ckb d12 gp12 gn12 swdrv
Xc12 0 vcas s12 gp12 gn12 outp outn cellsw
XU12 s12 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws12 s12 0 cparasitic c=30f
Rd13 0 d13 1.5k
Xd13 avdd 0 dvdd 0 vlo ck ckb d13 gp13 gn13 swdrv
Xc13 0 vcas s13 gp13 gn13 outp outn cellsw
XU13 s13 vbn 0 0 sg13_hv_nmos w=64u l=2u ng=16
Xws13 s13 0 cparasitic c=30f

* LOADS AS IN DAC_CORE AND MONSTEER
* The drawn cells carry CK, CKB, VLO, VCAS, IOP and ION in their rails; these are the routes
* between the blocks that stay estimated.
Xload avdd outp outn rload
Xwck ck 0 cparasitic c=5f
Xwckb ckb 0 cparasitic c=5f
* output bus: dac_core's 10 fF and monsteer's 100 fF to the pins
Xwoutp outp 0 cparasitic c=110f
Xwoutn outn 0 cparasitic c=110f
Xwvbn vbn 0 cparasitic c=80f
Xwvcas vcas 0 cparasitic c=10f
Xwvlo vlo 0 cparasitic c=10f
Xwref ref 0 cparasitic c=20f

* MEASURED RUN
* Maximum step 2 ps, because a 10 ps skew of the 1-unit cell is 0.16 fC against 3.6 fC of
* feed-through. 1 ps moved no skew by more than 0.01 ps at tt.
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(avdd) i(vpu) i(vnu) v(gpu) v(gnu) v(xcu.cn) i(vpw8) i(vnw8) v(gpw8) v(gnw8) v(xcw8.cn) i(vpw4) i(vnw4) v(gpw4) v(gnw4) v(xcw4.cn) i(vpw2) i(vnw2) v(gpw2) v(gnw2) v(xcw2.cn) i(vpw1) i(vnw1) v(gpw1) v(gnw1) v(xcw1.cn)
tran 1p 11.2n 0 2p

* CROSSING AND NODE DIP OF EVERY MONITORED CELL
meas tran x_vhi find v(avdd) at=3n
let vcross_below_avdd_v = 0
let dip_v = 0
meas tran x_tu0 when v(gpu)=v(gnu) cross=1 from=3.55n to=5.9n
meas tran x_vu0 find v(gpu) when v(gpu)=v(gnu) cross=1 from=3.55n to=5.9n
meas tran x_cu0 find v(xcu.cn) at=3.55n
meas tran x_mu0 min v(xcu.cn) from=3.55n to=5.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vu0)
let dip_v = max(dip_v, x_cu0 - x_mu0)
meas tran x_tu1 when v(gpu)=v(gnu) cross=1 from=8.55n to=10.9n
meas tran x_vu1 find v(gpu) when v(gpu)=v(gnu) cross=1 from=8.55n to=10.9n
meas tran x_cu1 find v(xcu.cn) at=8.55n
meas tran x_mu1 min v(xcu.cn) from=8.55n to=10.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vu1)
let dip_v = max(dip_v, x_cu1 - x_mu1)
meas tran x_tw80 when v(gpw8)=v(gnw8) cross=1 from=3.55n to=5.9n
meas tran x_vw80 find v(gpw8) when v(gpw8)=v(gnw8) cross=1 from=3.55n to=5.9n
meas tran x_cw80 find v(xcw8.cn) at=3.55n
meas tran x_mw80 min v(xcw8.cn) from=3.55n to=5.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vw80)
let dip_v = max(dip_v, x_cw80 - x_mw80)
meas tran x_tw81 when v(gpw8)=v(gnw8) cross=1 from=8.55n to=10.9n
meas tran x_vw81 find v(gpw8) when v(gpw8)=v(gnw8) cross=1 from=8.55n to=10.9n
meas tran x_cw81 find v(xcw8.cn) at=8.55n
meas tran x_mw81 min v(xcw8.cn) from=8.55n to=10.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vw81)
let dip_v = max(dip_v, x_cw81 - x_mw81)
meas tran x_tw40 when v(gpw4)=v(gnw4) cross=1 from=3.55n to=5.9n
meas tran x_vw40 find v(gpw4) when v(gpw4)=v(gnw4) cross=1 from=3.55n to=5.9n
meas tran x_cw40 find v(xcw4.cn) at=3.55n
meas tran x_mw40 min v(xcw4.cn) from=3.55n to=5.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vw40)
let dip_v = max(dip_v, x_cw40 - x_mw40)
meas tran x_tw41 when v(gpw4)=v(gnw4) cross=1 from=8.55n to=10.9n
meas tran x_vw41 find v(gpw4) when v(gpw4)=v(gnw4) cross=1 from=8.55n to=10.9n
meas tran x_cw41 find v(xcw4.cn) at=8.55n
meas tran x_mw41 min v(xcw4.cn) from=8.55n to=10.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vw41)
let dip_v = max(dip_v, x_cw41 - x_mw41)
meas tran x_tw20 when v(gpw2)=v(gnw2) cross=1 from=3.55n to=5.9n
meas tran x_vw20 find v(gpw2) when v(gpw2)=v(gnw2) cross=1 from=3.55n to=5.9n
meas tran x_cw20 find v(xcw2.cn) at=3.55n
meas tran x_mw20 min v(xcw2.cn) from=3.55n to=5.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vw20)
let dip_v = max(dip_v, x_cw20 - x_mw20)
meas tran x_tw21 when v(gpw2)=v(gnw2) cross=1 from=8.55n to=10.9n
meas tran x_vw21 find v(gpw2) when v(gpw2)=v(gnw2) cross=1 from=8.55n to=10.9n
meas tran x_cw21 find v(xcw2.cn) at=8.55n
meas tran x_mw21 min v(xcw2.cn) from=8.55n to=10.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vw21)
let dip_v = max(dip_v, x_cw21 - x_mw21)
meas tran x_tw10 when v(gpw1)=v(gnw1) cross=1 from=3.55n to=5.9n
meas tran x_vw10 find v(gpw1) when v(gpw1)=v(gnw1) cross=1 from=3.55n to=5.9n
meas tran x_cw10 find v(xcw1.cn) at=3.55n
meas tran x_mw10 min v(xcw1.cn) from=3.55n to=5.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vw10)
let dip_v = max(dip_v, x_cw10 - x_mw10)
meas tran x_tw11 when v(gpw1)=v(gnw1) cross=1 from=8.55n to=10.9n
meas tran x_vw11 find v(gpw1) when v(gpw1)=v(gnw1) cross=1 from=8.55n to=10.9n
meas tran x_cw11 find v(xcw1.cn) at=8.55n
meas tran x_mw11 min v(xcw1.cn) from=8.55n to=10.9n
let vcross_below_avdd_v = max(vcross_below_avdd_v, x_vhi - x_vw11)
let dip_v = max(dip_v, x_cw11 - x_mw11)
* gate crossing of each binary cell's driver against the unary cell's: the drivers' load
let tgate_w8_ps = max(abs(x_tw80 - x_tu0), abs(x_tw81 - x_tu1))*1e12
let tgate_w4_ps = max(abs(x_tw40 - x_tu0), abs(x_tw41 - x_tu1))*1e12
let tgate_w2_ps = max(abs(x_tw20 - x_tu0), abs(x_tw21 - x_tu1))*1e12
let tgate_w1_ps = max(abs(x_tw10 - x_tu0), abs(x_tw11 - x_tu1))*1e12
print vcross_below_avdd_v dip_v tgate_w8_ps tgate_w4_ps tgate_w2_ps tgate_w1_ps

* DELIVERED CURRENT OF EACH CELL, SOURCES ON AND OFF
let i_unary = i(vpu) - i(vnu)
let i_w8 = i(vpw8) - i(vnw8)
let i_w4 = i(vpw4) - i(vnw4)
let i_w2 = i(vpw2) - i(vnw2)
let i_w1 = i(vpw1) - i(vnw1)
wrdata skew_on.txt v(clk) i_unary i_w8 i_w4 i_w2 i_w1

* REFERENCE RUN, MONITORED UNITS OFF
* Their gates go below AVSS, so the measure can subtract the switches' C_GD feed-through. Operating
* points that gmin and source stepping miss (this run's at tt, both runs' at ss_cold) come from
* ngspice's transient fallback, which sets the latches because they are transparent and driven at
* t = 0.
alter vsrc dc = 1.6
tran 1p 11.2n 0 2p

* Gate crossings move 6.6 to 7.3 ps from the measured run's. The measure integrates the
* feed-through over its whole window, so such a shift does not reach it.
let offrun_gate_shift_ps = 0
meas tran x_ou0 when v(gpu)=v(gnu) cross=1 from=3.55n to=5.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ou0 - tran1.x_tu0)*1e12)
meas tran x_ou1 when v(gpu)=v(gnu) cross=1 from=8.55n to=10.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ou1 - tran1.x_tu1)*1e12)
meas tran x_ow80 when v(gpw8)=v(gnw8) cross=1 from=3.55n to=5.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ow80 - tran1.x_tw80)*1e12)
meas tran x_ow81 when v(gpw8)=v(gnw8) cross=1 from=8.55n to=10.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ow81 - tran1.x_tw81)*1e12)
meas tran x_ow40 when v(gpw4)=v(gnw4) cross=1 from=3.55n to=5.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ow40 - tran1.x_tw40)*1e12)
meas tran x_ow41 when v(gpw4)=v(gnw4) cross=1 from=8.55n to=10.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ow41 - tran1.x_tw41)*1e12)
meas tran x_ow20 when v(gpw2)=v(gnw2) cross=1 from=3.55n to=5.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ow20 - tran1.x_tw20)*1e12)
meas tran x_ow21 when v(gpw2)=v(gnw2) cross=1 from=8.55n to=10.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ow21 - tran1.x_tw21)*1e12)
meas tran x_ow10 when v(gpw1)=v(gnw1) cross=1 from=3.55n to=5.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ow10 - tran1.x_tw10)*1e12)
meas tran x_ow11 when v(gpw1)=v(gnw1) cross=1 from=8.55n to=10.9n
let offrun_gate_shift_ps = max(offrun_gate_shift_ps, abs(x_ow11 - tran1.x_tw11)*1e12)
print offrun_gate_shift_ps

let i_unary = i(vpu) - i(vnu)
let i_w8 = i(vpw8) - i(vnw8)
let i_w4 = i(vpw4) - i(vnw4)
let i_w2 = i(vpw2) - i(vnw2)
let i_w1 = i(vpw1) - i(vnw1)
wrdata skew_off.txt v(clk) i_unary i_w8 i_w4 i_w2 i_w1
.endc
.end
