* vlo: the bias generator's VLO stage under its real load of 19 swdrv and cellsw on the array (R9)
.include ../build/netlist/bias.spice
.include ../build/netlist/csarray.spice
.include ../build/netlist/rload.spice
.include ../build/netlist/clkdrv.spice
.include ../build/netlist/swdrv.spice
.include ../build/netlist/cellsw.spice

* SUPPLIES AND REFERENCE
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
* the 100 uA reference from a bench supply of its own
Vrefsup refsup 0 {vdd}
Iref refsup iref 100u

* INPUTS
* PD released at 20 ns with the clock already running, through a logic output's resistance
Vpd pds 0 PWL(0 {dvdd} 20n {dvdd} 20.1n 0)
Rpd pds pd 1.5k
* 200 MHz clock: rises at 2.5 ns + k*5 ns, falls at 5 ns + k*5 ns (cells switch on the falling edge)
Vclk clks 0 PULSE(0 {dvdd} 2.5n 100p 100p 2.4n 5n)
Rclk clks clk 200
* Code lines change 0.5 ns after CLK rises, as from ctrl. T[14]..T[3] toggle every clock, the
* 95 MHz tone's worst case.
Vtog togs 0 PULSE(0 {dvdd} 3n 100p 100p 4.9n 10n)
Vtogb togbs 0 PULSE({dvdd} 0 3n 100p 100p 4.9n 10n)
Vhi his 0 {dvdd}
Vlo0 los 0 0
RT14 togs t14 1.5k
RT13 togbs t13 1.5k
RT12 togs t12 1.5k
RT11 togbs t11 1.5k
RT10 togs t10 1.5k
RT9 togbs t9 1.5k
RT8 togs t8 1.5k
RT7 togbs t7 1.5k
RT6 togs t6 1.5k
RT5 togbs t5 1.5k
RT4 togs t4 1.5k
RT3 togbs t3 1.5k
RT2 his t2 1.5k
RT1 his t1 1.5k
RT0 los t0 1.5k
RB3 his b3 1.5k
RB2 los b2 1.5k
RB1 his b1 1.5k
RB0 los b0 1.5k

* BIAS, CLOCK, DRIVERS AND CELLS
Xbias avdd 0 dvdd 0 pd iref ref vbn vcas vlob bias
* drivers' current into VLO
Vilo vlo vlob 0
Xclk avdd 0 dvdd 0 clk ck ckb clkdrv
Xarr 0 vbn ref s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 sb3 sb2 sb1 sb0 csarray
Xd14 avdd 0 dvdd 0 vlo ck ckb t14 gp14 gn14 swdrv
Xc14 0 vcas s14 gp14 gn14 iop ion cellsw
Xd13 avdd 0 dvdd 0 vlo ck ckb t13 gp13 gn13 swdrv
Xc13 0 vcas s13 gp13 gn13 iop ion cellsw
Xd12 avdd 0 dvdd 0 vlo ck ckb t12 gp12 gn12 swdrv
Xc12 0 vcas s12 gp12 gn12 iop ion cellsw
Xd11 avdd 0 dvdd 0 vlo ck ckb t11 gp11 gn11 swdrv
Xc11 0 vcas s11 gp11 gn11 iop ion cellsw
Xd10 avdd 0 dvdd 0 vlo ck ckb t10 gp10 gn10 swdrv
Xc10 0 vcas s10 gp10 gn10 iop ion cellsw
Xd9 avdd 0 dvdd 0 vlo ck ckb t9 gp9 gn9 swdrv
Xc9 0 vcas s9 gp9 gn9 iop ion cellsw
Xd8 avdd 0 dvdd 0 vlo ck ckb t8 gp8 gn8 swdrv
Xc8 0 vcas s8 gp8 gn8 iop ion cellsw
Xd7 avdd 0 dvdd 0 vlo ck ckb t7 gp7 gn7 swdrv
Xc7 0 vcas s7 gp7 gn7 iop ion cellsw
Xd6 avdd 0 dvdd 0 vlo ck ckb t6 gp6 gn6 swdrv
Xc6 0 vcas s6 gp6 gn6 iop ion cellsw
Xd5 avdd 0 dvdd 0 vlo ck ckb t5 gp5 gn5 swdrv
Xc5 0 vcas s5 gp5 gn5 iop ion cellsw
Xd4 avdd 0 dvdd 0 vlo ck ckb t4 gp4 gn4 swdrv
Xc4 0 vcas s4 gp4 gn4 iop ion cellsw
Xd3 avdd 0 dvdd 0 vlo ck ckb t3 gp3 gn3 swdrv
Xc3 0 vcas s3 gp3 gn3 iop ion cellsw
Xd2 avdd 0 dvdd 0 vlo ck ckb t2 gp2 gn2 swdrv
Xc2 0 vcas s2 gp2 gn2 iop ion cellsw
Xd1 avdd 0 dvdd 0 vlo ck ckb t1 gp1 gn1 swdrv
Xc1 0 vcas s1 gp1 gn1 iop ion cellsw
Xd0 avdd 0 dvdd 0 vlo ck ckb t0 gp0 gn0 swdrv
Xc0 0 vcas s0 gp0 gn0 iop ion cellsw
Xdb3 avdd 0 dvdd 0 vlo ck ckb b3 gpb3 gnb3 swdrv
Xcb3 0 vcas sb3 gpb3 gnb3 iop ion cellsw
Xdb2 avdd 0 dvdd 0 vlo ck ckb b2 gpb2 gnb2 swdrv
Xcb2 0 vcas sb2 gpb2 gnb2 iop ion cellsw
Xdb1 avdd 0 dvdd 0 vlo ck ckb b1 gpb1 gnb1 swdrv
Xcb1 0 vcas sb1 gpb1 gnb1 iop ion cellsw
Xdb0 avdd 0 dvdd 0 vlo ck ckb b0 gpb0 gnb0 swdrv
Xcb0 0 vcas sb0 gpb0 gnb0 iop ion cellsw

* OUTPUTS
* on-chip loads and the bench termination, 50 ohm and 2 pF per side to AVDD
Xload avdd iop ion rload
Rtp iop avdd 50
Rtn ion avdd 50
Ctp iop avdd 2p
Ctn ion avdd 2p

* WIRE LOADS
* estimated for the routes between the blocks, which this bench builds from its parts (the kit's
* cparasitic follows the cap corner)
XwCK ck 0 cparasitic c=40f
XwCKB ckb 0 cparasitic c=40f
XwVLO vlo 0 cparasitic c=50f
XwVBN vbn 0 cparasitic c=80f
XwVCAS vcas 0 cparasitic c=50f
XwREF ref 0 cparasitic c=20f

.control
* An operating point first, because the transient's own one failed at ss_cold without it.
op
save v(vlo) v(avdd) i(vilo)
tran 100p 0.45u
let vlo_rel = v(vlo)

* Ripple is peak-to-peak over the last four clocks (two periods of the toggle pattern) from 0.43 us,
* once VLO has settled (0.28-0.32 us after release with the loop's compensation). Drift is the
* mean's move over the window.
meas tran vlo_max max v(vlo) from=0.43u to=0.45u
meas tran vlo_min min v(vlo) from=0.43u to=0.45u
meas tran vlo_early avg v(vlo) from=0.35u to=0.37u
meas tran vlo_late avg v(vlo) from=0.43u to=0.45u
meas tran vlo_mean_v avg v(vlo) from=0.35u to=0.45u
meas tran avdd_mean avg v(avdd) from=0.35u to=0.45u
meas tran iload_a avg i(vilo) from=0.35u to=0.45u
let vlo_ripple_mv = (vlo_max - vlo_min) * 1000
let vlo_drift_mv = abs(vlo_late - vlo_early) * 1000
let vlo_avdd_drop_v = avdd_mean - vlo_mean_v
let vlo_iload_ua = iload_a * 1e6

* settling: PD release to VLO within 20 mV of vlo_mean_v for good
let tt = time
let n = length(tt)
let k = n - 1
while k > 0
  if abs(vlo_rel[k] - vlo_mean_v) > 20e-3
    break
  end
  let k = k - 1
end
let vlo_settle_us = (tt[k] - 20e-9) * 1e6

echo "vlo_ripple_mv = $&vlo_ripple_mv"
echo "vlo_drift_mv = $&vlo_drift_mv"
echo "vlo_mean_v = $&vlo_mean_v"
echo "vlo_avdd_drop_v = $&vlo_avdd_drop_v"
echo "vlo_iload_ua = $&vlo_iload_ua"
echo "vlo_settle_us = $&vlo_settle_us"
.endc
.end
