* drv: clkdrv + 19 swdrv + cellsw block bench (rules R1, R2; latch timing; unary cell output impedance)
.include ../build/netlist/clkdrv.spice
.include ../build/netlist/swdrv.spice
.include ../build/netlist/cellsw.spice

* KLU, because the default sparse solver spends minutes factoring this matrix at ss_cold (20 s with KLU)
.option klu

* SUPPLIES AND BIAS STAND-INS
* VCAS at 1.85 V, because the W=2u L=4u stand-in units have V_DSAT 0.54-0.64 V and need
* V_DS >= V_DSAT + 0.2 V. The bias block's VLO stage stands in as {vdd}-1.2 V through 20 ohm with
* 50 pF. The units mirror a diode unit fed by 15.625 uA, so no ideal current is in the cell path.
.param vcas=1.85
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VLOS vlos 0 {vdd-1.2}
RLO vlos vlo 20
XCLO vlo 0 cap_cmim w=183u l=183u
VCAS vcas 0 {vcas}
IREF avdd vbn 15.625u
XUD vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1

* CLOCK
* 50 % rises at 1, 6 and 11 ns, falls at 3.5, 8.5 and 13.5 ns
VCLK clks 0 pulse(0 {dvdd} 0.95n 100p 100p 2.4n 5n)
RCLK clks clk 300
XCD avdd 0 dvdd 0 clk ck ckb clkdrv
* the drawn drivers carry the spine in their rails: what is left is clkdrv's route to the row
XWCK ck 0 cparasitic c=5f
XWCKB ckb 0 cparasitic c=5f

* MONITORED CELL
* D changes 0.7 ns after CLK rises (t_cq + t_dec) and alternates, so the cell switches both ways. It
* drives the 16 units of a unary cell into the real load, rppd 50 ohm || 50 ohm + 2 pF per side.
VD0 d0s 0 pwl(0 {dvdd} 1.65n {dvdd} 1.75n 0 6.65n 0 6.75n {dvdd} 11.65n {dvdd} 11.75n 0)
RD0 d0s d0 1k
X0 avdd 0 dvdd 0 vlo ck ckb d0 gp0 gn0 swdrv
XC0 0 vcas s0 gp0 gn0 iop ion cellsw
XU0_0 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_1 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_2 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_3 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_4 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_5 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_6 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_7 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_8 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_9 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_10 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_11 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_12 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_13 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_14 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0_15 s0 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VZP iop opl dc 0 ac 1
VZN ion onl dc 0
XRLP avdd opl avdd rppd w=20e-6 l=3.58e-6 b=0
XRLN avdd onl avdd rppd w=20e-6 l=3.58e-6 b=0
RTP opl tp 50
RTN onl tn 50
XCTP tp avdd cap_cmim w=36.5u l=36.5u
XCTN tn avdd cap_cmim w=36.5u l=36.5u

* LATCH TIMING SWEEP
* Drivers 1..18 are the rest of the clock load, each with one unit. D rises at 8.5 ns + u_k (setup)
* and falls at 11 ns + h_k (hold).
VD1 d1s 0 pwl(0 0 6.650n 0 6.750n {dvdd} 10.550n {dvdd} 10.650n 0)
RD1 d1s d1 1k
X1 avdd 0 dvdd 0 vlo ck ckb d1 gp1 gn1 swdrv
XC1 0 vcas s1 gp1 gn1 avdd avdd cellsw
XU1 s1 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD2 d2s 0 pwl(0 0 7.450n 0 7.550n {dvdd} 10.650n {dvdd} 10.750n 0)
RD2 d2s d2 1k
X2 avdd 0 dvdd 0 vlo ck ckb d2 gp2 gn2 swdrv
XC2 0 vcas s2 gp2 gn2 avdd avdd cellsw
XU2 s2 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD3 d3s 0 pwl(0 0 7.850n 0 7.950n {dvdd} 10.750n {dvdd} 10.850n 0)
RD3 d3s d3 1k
X3 avdd 0 dvdd 0 vlo ck ckb d3 gp3 gn3 swdrv
XC3 0 vcas s3 gp3 gn3 avdd avdd cellsw
XU3 s3 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD4 d4s 0 pwl(0 0 8.050n 0 8.150n {dvdd} 10.850n {dvdd} 10.950n 0)
RD4 d4s d4 1k
X4 avdd 0 dvdd 0 vlo ck ckb d4 gp4 gn4 swdrv
XC4 0 vcas s4 gp4 gn4 avdd avdd cellsw
XU4 s4 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD5 d5s 0 pwl(0 0 8.250n 0 8.350n {dvdd} 10.950n {dvdd} 11.050n 0)
RD5 d5s d5 1k
X5 avdd 0 dvdd 0 vlo ck ckb d5 gp5 gn5 swdrv
XC5 0 vcas s5 gp5 gn5 avdd avdd cellsw
XU5 s5 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD6 d6s 0 pwl(0 0 8.350n 0 8.450n {dvdd} 11.000n {dvdd} 11.100n 0)
RD6 d6s d6 1k
X6 avdd 0 dvdd 0 vlo ck ckb d6 gp6 gn6 swdrv
XC6 0 vcas s6 gp6 gn6 avdd avdd cellsw
XU6 s6 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD7 d7s 0 pwl(0 0 8.450n 0 8.550n {dvdd} 11.050n {dvdd} 11.150n 0)
RD7 d7s d7 1k
X7 avdd 0 dvdd 0 vlo ck ckb d7 gp7 gn7 swdrv
XC7 0 vcas s7 gp7 gn7 avdd avdd cellsw
XU7 s7 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD8 d8s 0 pwl(0 0 8.550n 0 8.650n {dvdd} 11.100n {dvdd} 11.200n 0)
RD8 d8s d8 1k
X8 avdd 0 dvdd 0 vlo ck ckb d8 gp8 gn8 swdrv
XC8 0 vcas s8 gp8 gn8 avdd avdd cellsw
XU8 s8 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD9 d9s 0 pwl(0 0 8.650n 0 8.750n {dvdd} 11.150n {dvdd} 11.250n 0)
RD9 d9s d9 1k
X9 avdd 0 dvdd 0 vlo ck ckb d9 gp9 gn9 swdrv
XC9 0 vcas s9 gp9 gn9 avdd avdd cellsw
XU9 s9 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD10 d10s 0 pwl(0 0 8.750n 0 8.850n {dvdd} 11.200n {dvdd} 11.300n 0)
RD10 d10s d10 1k
X10 avdd 0 dvdd 0 vlo ck ckb d10 gp10 gn10 swdrv
XC10 0 vcas s10 gp10 gn10 avdd avdd cellsw
XU10 s10 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD11 d11s 0 pwl(0 0 8.850n 0 8.950n {dvdd} 11.250n {dvdd} 11.350n 0)
RD11 d11s d11 1k
X11 avdd 0 dvdd 0 vlo ck ckb d11 gp11 gn11 swdrv
XC11 0 vcas s11 gp11 gn11 avdd avdd cellsw
XU11 s11 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD12 d12s 0 pwl(0 0 8.950n 0 9.050n {dvdd} 11.300n {dvdd} 11.400n 0)
RD12 d12s d12 1k
X12 avdd 0 dvdd 0 vlo ck ckb d12 gp12 gn12 swdrv
XC12 0 vcas s12 gp12 gn12 avdd avdd cellsw
XU12 s12 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD13 d13s 0 pwl(0 0 9.050n 0 9.150n {dvdd} 11.350n {dvdd} 11.450n 0)
RD13 d13s d13 1k
X13 avdd 0 dvdd 0 vlo ck ckb d13 gp13 gn13 swdrv
XC13 0 vcas s13 gp13 gn13 avdd avdd cellsw
XU13 s13 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD14 d14s 0 pwl(0 0 9.150n 0 9.250n {dvdd} 11.400n {dvdd} 11.500n 0)
RD14 d14s d14 1k
X14 avdd 0 dvdd 0 vlo ck ckb d14 gp14 gn14 swdrv
XC14 0 vcas s14 gp14 gn14 avdd avdd cellsw
XU14 s14 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD15 d15s 0 pwl(0 0 9.250n 0 9.350n {dvdd} 11.450n {dvdd} 11.550n 0)
RD15 d15s d15 1k
X15 avdd 0 dvdd 0 vlo ck ckb d15 gp15 gn15 swdrv
XC15 0 vcas s15 gp15 gn15 avdd avdd cellsw
XU15 s15 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD16 d16s 0 pwl(0 0 9.350n 0 9.450n {dvdd} 11.550n {dvdd} 11.650n 0)
RD16 d16s d16 1k
X16 avdd 0 dvdd 0 vlo ck ckb d16 gp16 gn16 swdrv
XC16 0 vcas s16 gp16 gn16 avdd avdd cellsw
XU16 s16 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD17 d17s 0 pwl(0 0 9.450n 0 9.550n {dvdd} 11.650n {dvdd} 11.750n 0)
RD17 d17s d17 1k
X17 avdd 0 dvdd 0 vlo ck ckb d17 gp17 gn17 swdrv
XC17 0 vcas s17 gp17 gn17 avdd avdd cellsw
XU17 s17 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
VD18 d18s 0 pwl(0 0 9.650n 0 9.750n {dvdd} 11.950n {dvdd} 12.050n 0)
RD18 d18s d18 1k
X18 avdd 0 dvdd 0 vlo ck ckb d18 gp18 gn18 swdrv
XC18 0 vcas s18 gp18 gn18 avdd avdd cellsw
XU18 s18 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1

.save v(clk) v(ck) v(ckb) v(gp0) v(gn0) v(x0.bp) v(xc0.cn) v(s0) v(iop) v(ion) v(vlo) v(avdd) v(dvdd) v(gp1) v(gn1) v(gp2) v(gn2) v(gp3) v(gn3) v(gp4) v(gn4) v(gp5) v(gn5) v(gp6) v(gn6) v(gp7) v(gn7) v(gp8) v(gn8) v(gp9) v(gn9) v(gp10) v(gn10) v(gp11) v(gn11) v(gp12) v(gn12) v(gp13) v(gn13) v(gp14) v(gn14) v(gp15) v(gn15) v(gp16) v(gn16) v(gp17) v(gn17) v(gp18) v(gn18) i(vzp)

* REPLICAS AT THE DRAWN CELLS' VOLTAGES
* Extraction renames the devices inside swdrv and cellsw, so the margins are read from bench copies
* of MDP (GP's pull-down), MCAS and MSP held at the voltages of the nets around them. Their sizes
* follow xschem/swdrv.sch and xschem/cellsw.sch. A net that the extraction lost would leave a copy
* at 0 V, so the control section stops the run unless each copy sees its real operating point.
Erdp_g rdp_g 0 x0.bp 0 1
Erdp_s rdp_s 0 gp0 0 1
Erdp_d rdp_d 0 vlo 0 1
Erdp_b rdp_b 0 avdd 0 1
XRDP rdp_d rdp_g rdp_s rdp_b sg13_hv_pmos w=4u l=0.4u ng=1
Ercas_d rcas_d 0 xc0.cn 0 1
Ercas_g rcas_g 0 vcas 0 1
Ercas_s rcas_s 0 s0 0 1
XRCAS rcas_d rcas_g rcas_s 0 sg13_hv_nmos w=40u l=0.5u ng=4
Ersw_d rsw_d 0 iop 0 1
Ersw_g rsw_g 0 gp0 0 1
Ersw_s rsw_s 0 xc0.cn 0 1
XRSW rsw_d rsw_g rsw_s 0 sg13_hv_nmos w=10u l=0.45u ng=2

.save @n.xrdp.nsg13_hv_pmos[vgs]
.save @n.xrdp.nsg13_hv_pmos[vth]
.control
* OUTPUT IMPEDANCE
* unary cell at IOP, switch on (D of driver 0 starts high)
ac lin 1 23.4375e6 23.4375e6
let zout23_kohm = mag(v(iop)/vzp#branch)/1e3
print zout23_kohm
ac lin 1 70.3125e6 70.3125e6
let zout70_kohm = mag(v(iop)/vzp#branch)/1e3
print zout70_kohm

* OPERATING POINT WITH GP ON
op
let op_cn_v = v(xc0.cn)
let op_s_v = v(s0)
let op_iop_v = v(iop)
let m_unit_v = @n.xu0_0.nsg13_hv_nmos[vds] - @n.xu0_0.nsg13_hv_nmos[vdss]
* the copies carry the unit cell's 250 uA only where they sit at the cell's real nets
let x_ids_cas = abs(@n.xrcas.nsg13_hv_nmos[ids])
let x_ids_sw = abs(@n.xrsw.nsg13_hv_nmos[ids])
if (x_ids_cas < 100e-6) | (x_ids_sw < 100e-6)
  echo "drv: the cascode or switch copy carries no cell current: xc0.cn not found in the netlist"
  quit 1
end
let m_cas_v = @n.xrcas.nsg13_hv_nmos[vds] - @n.xrcas.nsg13_hv_nmos[vdss]
let m_sw_v = @n.xrsw.nsg13_hv_nmos[vds] - @n.xrsw.nsg13_hv_nmos[vdss]
let vdss_unit_v = @n.xu0_0.nsg13_hv_nmos[vdss]
print op_cn_v op_s_v op_iop_v m_unit_v m_cas_v m_sw_v vdss_unit_v

* TRANSIENT
tran 2p 14.8n 0 10p
meas tran x_vhi find v(avdd) at=3n
meas tran x_vlo find v(vlo) at=3n
let x_l90 = x_vlo + 0.9*(x_vhi - x_vlo)
let x_l10 = x_vlo + 0.1*(x_vhi - x_vlo)
let x_ck50 = x_vhi/2
let x_clk50 = v(dvdd)[0]/2
meas tran x_clkf1 when v(clk)=$&x_clk50 fall=1
meas tran x_clkr2 when v(clk)=$&x_clk50 rise=2
meas tran x_clkf2 when v(clk)=$&x_clk50 fall=2
meas tran x_clkr3 when v(clk)=$&x_clk50 rise=3
meas tran x_ckr2 when v(ck)=$&x_ck50 rise=2
let tck_ns = (x_ckr2 - x_clkr2)*1e9

* gate fall times
meas tran x_gp90 when v(gp0)=$&x_l90 fall=1 from=3.2n
meas tran x_gp10 when v(gp0)=$&x_l10 fall=1 from=3.2n
meas tran x_gn90 when v(gn0)=$&x_l90 fall=1 from=8.2n
meas tran x_gn10 when v(gn0)=$&x_l10 fall=1 from=8.2n
let tfall_gp_ps = (x_gp10 - x_gp90)*1e12
let tfall_gn_ps = (x_gn10 - x_gn90)*1e12

* Overdrive |VGS| - VTH of MDP, the GP pull-down, once GP has fallen by 10 % of its swing and at
* 5.8 ns, when GP has settled at VLO (largest V_SB).
meas tran x_bp_hi max v(x0.bp) from=3n to=10.9n
meas tran x_bp_lo min v(x0.bp) from=3n to=10.9n
if (x_bp_hi - x_bp_lo) < 0.5*x_vhi
  echo "drv: x0.bp does not swing: the net is not in the netlist"
  quit 1
end
meas tran x_vgs find @n.xrdp.nsg13_hv_pmos[vgs] at=$&x_gp90
meas tran x_vth find @n.xrdp.nsg13_hv_pmos[vth] at=$&x_gp90
meas tran x_evgs find @n.xrdp.nsg13_hv_pmos[vgs] at=5.8n
meas tran x_evth find @n.xrdp.nsg13_hv_pmos[vth] at=5.8n
let ovd_pd_v = abs(x_vgs) - abs(x_vth)
let ovd_pd_end_v = abs(x_evgs) - abs(x_evth)

* gate crossing and switching instant
meas tran x_tc1 when v(gp0)=v(gn0) cross=1 from=3.2n to=5.9n
meas tran x_vc1 find v(gp0) when v(gp0)=v(gn0) cross=1 from=3.2n to=5.9n
meas tran x_tc2 when v(gp0)=v(gn0) cross=1 from=8.2n to=10.9n
meas tran x_vc2 find v(gp0) when v(gp0)=v(gn0) cross=1 from=8.2n to=10.9n
let vcross_below_avdd_v = x_vhi - min(x_vc1, x_vc2)
let tsw_fall_ns = (x_tc1 - x_clkf1)*1e9
let tsw_rise_ns = (x_tc2 - x_clkf2)*1e9
let tsw_ns = max(tsw_fall_ns, tsw_rise_ns)
let tsw_skew_ps = abs(tsw_fall_ns - tsw_rise_ns)*1e3

* dip of the cascode node
meas tran x_cn1 find v(xc0.cn) at=$&x_clkf1
meas tran x_cnmin1 min v(xc0.cn) from=$&x_clkf1 to=5.9n
meas tran x_cn2 find v(xc0.cn) at=$&x_clkf2
meas tran x_cnmin2 min v(xc0.cn) from=$&x_clkf2 to=10.9n
let dip_v = max(x_cn1 - x_cnmin1, x_cn2 - x_cnmin2)

* sweep offsets u_k and h_k (ns)
let uu = vector(18)
let hh = vector(18)
let uu[0] = -1.8
let hh[0] = -0.4
let uu[1] = -1
let hh[1] = -0.3
let uu[2] = -0.6
let hh[2] = -0.2
let uu[3] = -0.4
let hh[3] = -0.1
let uu[4] = -0.2
let hh[4] = 0
let uu[5] = -0.1
let hh[5] = 0.05
let uu[6] = 0
let hh[6] = 0.1
let uu[7] = 0.1
let hh[7] = 0.15
let uu[8] = 0.2
let hh[8] = 0.2
let uu[9] = 0.3
let hh[9] = 0.25
let uu[10] = 0.4
let hh[10] = 0.3
let uu[11] = 0.5
let hh[11] = 0.35
let uu[12] = 0.6
let hh[12] = 0.4
let uu[13] = 0.7
let hh[13] = 0.45
let uu[14] = 0.8
let hh[14] = 0.5
let uu[15] = 0.9
let hh[15] = 0.6
let uu[16] = 1
let hh[16] = 0.7
let uu[17] = 1.2
let hh[17] = 1

* switching instant against driver 1, and GP's excursion before 13.4 ns
let dd = vector(18)
let dev = vector(18)
meas tran x_ts1 when v(gp1)=v(gn1) cross=1 from=7n to=10.95n
let dd[0] = x_ts1 - x_ts1
let x_f = max(x_ts1 + 0.3e-9, 10.2e-9)
meas tran x_hm1 min v(gp1) from=$&x_f to=13.4n
let dev[0] = x_vhi - x_hm1
meas tran x_ts2 when v(gp2)=v(gn2) cross=1 from=7n to=10.95n
let dd[1] = x_ts2 - x_ts1
let x_f = max(x_ts2 + 0.3e-9, 10.2e-9)
meas tran x_hm2 min v(gp2) from=$&x_f to=13.4n
let dev[1] = x_vhi - x_hm2
meas tran x_ts3 when v(gp3)=v(gn3) cross=1 from=7n to=10.95n
let dd[2] = x_ts3 - x_ts1
let x_f = max(x_ts3 + 0.3e-9, 10.2e-9)
meas tran x_hm3 min v(gp3) from=$&x_f to=13.4n
let dev[2] = x_vhi - x_hm3
meas tran x_ts4 when v(gp4)=v(gn4) cross=1 from=7n to=10.95n
let dd[3] = x_ts4 - x_ts1
let x_f = max(x_ts4 + 0.3e-9, 10.2e-9)
meas tran x_hm4 min v(gp4) from=$&x_f to=13.4n
let dev[3] = x_vhi - x_hm4
meas tran x_ts5 when v(gp5)=v(gn5) cross=1 from=7n to=10.95n
let dd[4] = x_ts5 - x_ts1
let x_f = max(x_ts5 + 0.3e-9, 10.2e-9)
meas tran x_hm5 min v(gp5) from=$&x_f to=13.4n
let dev[4] = x_vhi - x_hm5
meas tran x_ts6 when v(gp6)=v(gn6) cross=1 from=7n to=10.95n
let dd[5] = x_ts6 - x_ts1
let x_f = max(x_ts6 + 0.3e-9, 10.2e-9)
meas tran x_hm6 min v(gp6) from=$&x_f to=13.4n
let dev[5] = x_vhi - x_hm6
meas tran x_ts7 when v(gp7)=v(gn7) cross=1 from=7n to=10.95n
let dd[6] = x_ts7 - x_ts1
let x_f = max(x_ts7 + 0.3e-9, 10.2e-9)
meas tran x_hm7 min v(gp7) from=$&x_f to=13.4n
let dev[6] = x_vhi - x_hm7
meas tran x_ts8 when v(gp8)=v(gn8) cross=1 from=7n to=10.95n
let dd[7] = x_ts8 - x_ts1
let x_f = max(x_ts8 + 0.3e-9, 10.2e-9)
meas tran x_hm8 min v(gp8) from=$&x_f to=13.4n
let dev[7] = x_vhi - x_hm8
meas tran x_ts9 when v(gp9)=v(gn9) cross=1 from=7n to=10.95n
let dd[8] = x_ts9 - x_ts1
let x_f = max(x_ts9 + 0.3e-9, 10.2e-9)
meas tran x_hm9 min v(gp9) from=$&x_f to=13.4n
let dev[8] = x_vhi - x_hm9
meas tran x_ts10 when v(gp10)=v(gn10) cross=1 from=7n to=10.95n
let dd[9] = x_ts10 - x_ts1
let x_f = max(x_ts10 + 0.3e-9, 10.2e-9)
meas tran x_hm10 min v(gp10) from=$&x_f to=13.4n
let dev[9] = x_vhi - x_hm10
meas tran x_ts11 when v(gp11)=v(gn11) cross=1 from=7n to=10.95n
let dd[10] = x_ts11 - x_ts1
let x_f = max(x_ts11 + 0.3e-9, 10.2e-9)
meas tran x_hm11 min v(gp11) from=$&x_f to=13.4n
let dev[10] = x_vhi - x_hm11
meas tran x_ts12 when v(gp12)=v(gn12) cross=1 from=7n to=10.95n
let dd[11] = x_ts12 - x_ts1
let x_f = max(x_ts12 + 0.3e-9, 10.2e-9)
meas tran x_hm12 min v(gp12) from=$&x_f to=13.4n
let dev[11] = x_vhi - x_hm12
meas tran x_ts13 when v(gp13)=v(gn13) cross=1 from=7n to=10.95n
let dd[12] = x_ts13 - x_ts1
let x_f = max(x_ts13 + 0.3e-9, 10.2e-9)
meas tran x_hm13 min v(gp13) from=$&x_f to=13.4n
let dev[12] = x_vhi - x_hm13
meas tran x_ts14 when v(gp14)=v(gn14) cross=1 from=7n to=10.95n
let dd[13] = x_ts14 - x_ts1
let x_f = max(x_ts14 + 0.3e-9, 10.2e-9)
meas tran x_hm14 min v(gp14) from=$&x_f to=13.4n
let dev[13] = x_vhi - x_hm14
meas tran x_ts15 when v(gp15)=v(gn15) cross=1 from=7n to=10.95n
let dd[14] = x_ts15 - x_ts1
let x_f = max(x_ts15 + 0.3e-9, 10.2e-9)
meas tran x_hm15 min v(gp15) from=$&x_f to=13.4n
let dev[14] = x_vhi - x_hm15
meas tran x_ts16 when v(gp16)=v(gn16) cross=1 from=7n to=10.95n
let dd[15] = x_ts16 - x_ts1
let x_f = max(x_ts16 + 0.3e-9, 10.2e-9)
meas tran x_hm16 min v(gp16) from=$&x_f to=13.4n
let dev[15] = x_vhi - x_hm16
meas tran x_ts17 when v(gp17)=v(gn17) cross=1 from=7n to=10.95n
let dd[16] = x_ts17 - x_ts1
let x_f = max(x_ts17 + 0.3e-9, 10.2e-9)
meas tran x_hm17 min v(gp17) from=$&x_f to=13.4n
let dev[16] = x_vhi - x_hm17
meas tran x_ts18 when v(gp18)=v(gn18) cross=1 from=7n to=10.95n
let dd[17] = x_ts18 - x_ts1
let x_f = max(x_ts18 + 0.3e-9, 10.2e-9)
meas tran x_hm18 min v(gp18) from=$&x_f to=13.4n
let dev[17] = x_vhi - x_hm18

* Setup point, interpolated: the first u at which a driver's switching instant moves more than
* 10 ps (the skew budget) from driver 1's.
let x_su = 1e9
let k = 0
while k < 17
  if (x_su > 1e8) & (dd[k] <= 10e-12) & (dd[k+1] > 10e-12)
    let x_su = uu[k] + (uu[k+1] - uu[k])*(10e-12 - dd[k])/(dd[k+1] - dd[k])
  end
  let k = k + 1
end

* Hold point, interpolated: the earliest h that keeps GP within 0.1 V of AVDD until 13.4 ns.
let x_hd = 1e9
let k = 0
while k < 17
  if (dev[k] >= 0.1) & (dev[k+1] < 0.1)
    let x_hd = hh[k] + (hh[k+1] - hh[k])*(dev[k] - 0.1)/(dev[k] - dev[k+1])
  end
  let k = k + 1
end

print tfall_gp_ps tfall_gn_ps ovd_pd_v ovd_pd_end_v vcross_below_avdd_v dip_v tck_ns tsw_ns tsw_rise_ns tsw_fall_ns tsw_skew_ps

* tsetup_ns is how much later than the nominal 6.7 ns D could arrive, thold_ns how much earlier than
* the nominal 11.7 ns. tsu_req_ns and th_req_ns are the latch's own setup before CLK's 50 % fall and
* hold after its rise (negative setup: D may arrive after the fall).
if x_su < 1e8
  let tsetup_ns = x_su - (-1.8)
  let tsu_req_ns = -x_su
  print tsetup_ns tsu_req_ns
else
  echo drv: setup point outside the swept range
end
if x_hd < 1e8
  let thold_ns = 0.7 - x_hd
  let th_req_ns = x_hd
  print thold_ns th_req_ns
else
  echo drv: hold point outside the swept range
end
.endc
.end
