* swdrv: one driver into a unary switch pair, both switching directions (crossing, dip, fall times)

* SUPPLIES
* VLO stands in for the bias block's stage: {vdd}-1.2 V through 20 ohm with about 50 pF of MIM.
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VLOS vlos 0 {vdd-1.2}
RLO vlos vlo 20
XCLO vlo 0 cap_cmim w=183u l=183u

* CLOCK AND DATA
* CK at AVDD levels with 100 ps edges through 200 ohm, CKB its complement. The latch is transparent while CK is low, so the cell switches on CK's falls at 3.5 ns
* and 8.5 ns. D (DVDD levels, 1.5 k) starts high, falls at 1.7 ns and rises at 6.7 ns.
VCK cks 0 pwl(0 0 0.95n 0 1.05n {vdd} 3.45n {vdd} 3.55n 0 5.95n 0 6.05n {vdd} 8.45n {vdd} 8.55n 0)
VCKB ckbs 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 3.45n 0 3.55n {vdd} 5.95n {vdd} 6.05n 0 8.45n 0 8.55n {vdd})
RCK cks ck 200
RCKB ckbs ckb 200
VD ds 0 pwl(0 {dvdd} 1.65n {dvdd} 1.75n 0 6.65n 0 6.75n {dvdd})
RD ds d 1.5k

* DEVICE UNDER TEST
Xdut avdd 0 dvdd 0 vlo ck ckb d gp gn swdrv

* SWITCH PAIR AND ITS LOAD
* The pair and cascode as in cellsw, fed by 16 units mirrored from a diode unit (250 uA), into
* rppd 50 ohm || 50 ohm + 2 pF per side. Each gate line gets an estimated 2 fF for its Metal2 inside
* the switch cell, from the pins at the cell's top edge down to the pair's gates.
XWGP gp 0 cparasitic c=2f
XWGN gn 0 cparasitic c=2f
XMSP iop gp cn 0 sg13_hv_nmos w=10u l=0.45u ng=2
XMSN ion gn cn 0 sg13_hv_nmos w=10u l=0.45u ng=2
XMCAS cn vcas s 0 sg13_hv_nmos w=40u l=0.5u ng=4
VCAS vcas 0 1.85
IREF avdd vbn 15.625u
XUD vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU0 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU1 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU2 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU3 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU4 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU5 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU6 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU7 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU8 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU9 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU10 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU11 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU12 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU13 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU14 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XU15 s vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XRLP avdd iop avdd rppd w=20e-6 l=3.58e-6 b=0
XRLN avdd ion avdd rppd w=20e-6 l=3.58e-6 b=0
RTP iop tp 50
RTN ion tn 50
XCTP tp avdd cap_cmim w=36.5u l=36.5u
XCTN tn avdd cap_cmim w=36.5u l=36.5u

* PULL-DOWN REPLICAS
* Extraction renames the cell's devices, so MDP and MDN are copied: each replica sees the nets of
* its original through ideal sources (source on GP or GN, gate on bp or bn, drain on VLO, body on
* AVDD) and gives its threshold at the real V_SB without loading the cell.
EDP_S rps 0 gp 0 1
EDP_G rpg 0 xdut.bp 0 1
EDN_S rns 0 gn 0 1
EDN_G rng 0 xdut.bn 0 1
EDP_D rpd 0 vlo 0 1
EDN_D rnd 0 vlo 0 1
XRDP rpd rpg rps avdd sg13_hv_pmos w=4u l=0.4u ng=1
XRDN rnd rng rns avdd sg13_hv_pmos w=4u l=0.4u ng=1

* The latch starts in the state that D high writes, so the operating point is not left to settle a
* cross-coupled pair.
.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.ls)={vdd} v(xdut.lsb)=0 v(xdut.bp)={vdd} v(xdut.bn)=0

.save v(ck) v(gp) v(gn) v(cn) v(vlo) v(avdd) v(xdut.q) v(xdut.qb) v(xdut.bp) v(xdut.bn)
.save @n.xrdp.nsg13_hv_pmos[vgs] @n.xrdp.nsg13_hv_pmos[vth]
.save @n.xrdn.nsg13_hv_pmos[vgs] @n.xrdn.nsg13_hv_pmos[vth]

.control
tran 2p 11n 0 10p

* levels and thresholds
meas tran x_vhi find v(avdd) at=3n
meas tran x_vlo find v(vlo) at=3n
let x_l90 = x_vlo + 0.9*(x_vhi - x_vlo)
let x_l10 = x_vlo + 0.1*(x_vhi - x_vlo)
let x_ck50 = x_vhi/2
meas tran x_ckf1 when v(ck)=$&x_ck50 fall=1
meas tran x_ckf2 when v(ck)=$&x_ck50 fall=2

* start state
meas tran x_gp0 find v(gp) at=3.4n
meas tran x_gn0 find v(gn) at=3.4n
let gp_start_v = x_gp0
let gn_start_v = x_gn0

* crossing of GP and GN, both directions
meas tran x_tc1 when v(gp)=v(gn) cross=1 from=3.4n to=6n
meas tran x_vc1 find v(gp) at=$&x_tc1
meas tran x_tc2 when v(gp)=v(gn) cross=1 from=8.4n to=11n
meas tran x_vc2 find v(gp) at=$&x_tc2
let vcross_fall_v = x_vhi - x_vc1
let vcross_rise_v = x_vhi - x_vc2
let vcross_below_avdd_v = max(vcross_fall_v, vcross_rise_v)

* switching instant after CK's 50 % fall
let tsw_gp_fall_ns = (x_tc1 - x_ckf1)*1e9
let tsw_gp_rise_ns = (x_tc2 - x_ckf2)*1e9
let tsw_skew_ps = abs(tsw_gp_fall_ns - tsw_gp_rise_ns)*1e3

* gate fall times, 90 % to 10 % of the VLO..AVDD swing
meas tran x_gp90 when v(gp)=$&x_l90 fall=1 from=3.4n
meas tran x_gp10 when v(gp)=$&x_l10 fall=1 from=3.4n
meas tran x_gn90 when v(gn)=$&x_l90 fall=1 from=8.4n
meas tran x_gn10 when v(gn)=$&x_l10 fall=1 from=8.4n
let tfall_gp_ps = (x_gp10 - x_gp90)*1e12
let tfall_gn_ps = (x_gn10 - x_gn90)*1e12

* dip of the pair's common node at each toggle
meas tran x_cn1 find v(cn) at=$&x_ckf1
meas tran x_cnmin1 min v(cn) from=$&x_ckf1 to=6n
meas tran x_cn2 find v(cn) at=$&x_ckf2
meas tran x_cnmin2 min v(cn) from=$&x_ckf2 to=11n
let dip_v = max(x_cn1 - x_cnmin1, x_cn2 - x_cnmin2)

* The replicas read bp and bn: a net that the extraction lost would leave them at 0 V, so the run
* stops unless both swing.
meas tran x_bp_hi max v(xdut.bp) from=1n to=11n
meas tran x_bp_lo min v(xdut.bp) from=1n to=11n
meas tran x_bn_hi max v(xdut.bn) from=1n to=11n
meas tran x_bn_lo min v(xdut.bn) from=1n to=11n
meas tran x_avdd find v(avdd) at=1n
if (x_bp_hi - x_bp_lo < 0.5*x_avdd) | (x_bn_hi - x_bn_lo < 0.5*x_avdd)
  echo "swdrv: bp or bn does not swing: the net is not in the netlist"
  quit 1
end

* Pull-down overdrive |VGS| - |VTH| once its gate line has fallen by 10 %, and at the end of the
* fall (largest V_SB)
meas tran x_pg find @n.xrdp.nsg13_hv_pmos[vgs] at=$&x_gp90
meas tran x_pt find @n.xrdp.nsg13_hv_pmos[vth] at=$&x_gp90
meas tran x_ng find @n.xrdn.nsg13_hv_pmos[vgs] at=$&x_gn90
meas tran x_nt find @n.xrdn.nsg13_hv_pmos[vth] at=$&x_gn90
meas tran x_pge find @n.xrdp.nsg13_hv_pmos[vgs] at=5.9n
meas tran x_pte find @n.xrdp.nsg13_hv_pmos[vth] at=5.9n
meas tran x_nge find @n.xrdn.nsg13_hv_pmos[vgs] at=10.9n
meas tran x_nte find @n.xrdn.nsg13_hv_pmos[vth] at=10.9n
let ovd_mdp_v = abs(x_pg) - abs(x_pt)
let ovd_mdn_v = abs(x_ng) - abs(x_nt)
let ovd_mdp_end_v = abs(x_pge) - abs(x_pte)
let ovd_mdn_end_v = abs(x_nge) - abs(x_nte)
let ovd_pd_v = min(min(ovd_mdp_v, ovd_mdn_v), min(ovd_mdp_end_v, ovd_mdn_end_v))

print gp_start_v gn_start_v vcross_fall_v vcross_rise_v vcross_below_avdd_v
print tsw_gp_fall_ns tsw_gp_rise_ns tsw_skew_ps tfall_gp_ps tfall_gn_ps dip_v
print ovd_mdp_v ovd_mdn_v ovd_mdp_end_v ovd_mdn_end_v ovd_pd_v
.endc
.end
