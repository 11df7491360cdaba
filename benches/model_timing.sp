* model_timing: switching of a unary and the four binary cells, each into its own ammeters, for the model
.include header.spice
.include cells.spice
.include common_supplies.inc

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
Rdu mons du 1.5k
Xdu avdd 0 dvdd 0 vlo ck ckb du gpu gnu swdrv
Xcu 0 vcas su gpu gnu iopu ionu cellsw
Vpu outp iopu 0
Vnu outn ionu 0
XUu_0 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_1 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_2 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_3 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_4 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_5 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_6 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_7 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_8 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_9 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_10 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_11 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_12 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_13 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_14 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUu_15 su vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
Xwsu su 0 cparasitic c=30f
Rdw8 mons dw8 1.5k
Xdw8 avdd 0 dvdd 0 vlo ck ckb dw8 gpw8 gnw8 swdrv
Xcw8 0 vcas sw8 gpw8 gnw8 iopw8 ionw8 cellsw8
Vpw8 outp iopw8 0
Vnw8 outn ionw8 0
XUw8_0 sw8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_1 sw8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_2 sw8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_3 sw8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_4 sw8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_5 sw8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_6 sw8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw8_7 sw8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
Xwsw8 sw8 0 cparasitic c=30f
Rdw4 mons dw4 1.5k
Xdw4 avdd 0 dvdd 0 vlo ck ckb dw4 gpw4 gnw4 swdrv
Xcw4 0 vcas sw4 gpw4 gnw4 iopw4 ionw4 cellsw4
Vpw4 outp iopw4 0
Vnw4 outn ionw4 0
XUw4_0 sw4 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw4_1 sw4 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw4_2 sw4 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw4_3 sw4 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
Xwsw4 sw4 0 cparasitic c=30f
Rdw2 mons dw2 1.5k
Xdw2 avdd 0 dvdd 0 vlo ck ckb dw2 gpw2 gnw2 swdrv
Xcw2 0 vcas sw2 gpw2 gnw2 iopw2 ionw2 cellsw2
Vpw2 outp iopw2 0
Vnw2 outn ionw2 0
XUw2_0 sw2 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XUw2_1 sw2 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
Xwsw2 sw2 0 cparasitic c=30f
Rdw1 mons dw1 1.5k
Xdw1 avdd 0 dvdd 0 vlo ck ckb dw1 gpw1 gnw1 swdrv
Xcw1 0 vcas sw1 gpw1 gnw1 iopw1 ionw1 cellsw1
Vpw1 outp iopw1 0
Vnw1 outn ionw1 0
XUw1_0 sw1 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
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

* TRANSIENT
* Maximum step 5 ps, fine against the cells' 10-90 % times. The figures are each side's current,
* so the switches' feed-through stays in them as it does in the output.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(vpu) i(vnu) i(vpw8) i(vnw8) i(vpw4) i(vnw4) i(vpw2) i(vnw2) i(vpw1) i(vnw1)
tran 1p 11.2n 0 5p
wrdata model_timing.txt v(clk) i(vpu) i(vnu) i(vpw8) i(vnw8) i(vpw4) i(vnw4) i(vpw2) i(vnw2) i(vpw1) i(vnw1)
.endc
.end
