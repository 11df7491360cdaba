* zout: output impedance of each switch cell at 23.4375 MHz, IOP switch on, fed by its own units
.include ../build/netlist/bias.spice
.include ../build/netlist/cellsw.spice
.include ../build/netlist/cellsw8.spice
.include ../build/netlist/cellsw4.spice
.include ../build/netlist/cellsw2.spice
.include ../build/netlist/cellsw1.spice

* SUPPLIES, BIAS AND REFERENCE UNITS
* VBN and VCAS from the bias generator with the array's 8 reference units; GP at AVDD and GN at
* VLO, so every cell's IOP switch is on.
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefsup refsup 0 {vdd}
Iref refsup iref 100u
Vpd pd 0 0
Xbias avdd 0 dvdd 0 pd iref ref vbn vcas vlob bias
XR0 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR1 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR2 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR3 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR4 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR5 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR6 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR7 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
Vlo vlo 0 {vdd-1.2}

* CELLSW AND ITS 16 UNITS
Xu 0 vcas su avdd vlo iopu ionu cellsw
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
VZu iopu oplu dc 0 ac 0
XRLPu avdd oplu avdd rppd w=20e-6 l=3.58e-6 b=0
RTPu oplu tpu 50
XCTPu tpu avdd cap_cmim w=36.5u l=36.5u
XRLNu avdd ionu avdd rppd w=20e-6 l=3.58e-6 b=0

* CELLSW8 AND ITS 8 UNITS
X8 0 vcas s8 avdd vlo iop8 ion8 cellsw8
XU8_0 s8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU8_1 s8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU8_2 s8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU8_3 s8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU8_4 s8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU8_5 s8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU8_6 s8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU8_7 s8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
VZ8 iop8 opl8 dc 0 ac 0
XRLP8 avdd opl8 avdd rppd w=20e-6 l=3.58e-6 b=0
RTP8 opl8 tp8 50
XCTP8 tp8 avdd cap_cmim w=36.5u l=36.5u
XRLN8 avdd ion8 avdd rppd w=20e-6 l=3.58e-6 b=0

* CELLSW4 AND ITS 4 UNITS
X4 0 vcas s4 avdd vlo iop4 ion4 cellsw4
XU4_0 s4 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU4_1 s4 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU4_2 s4 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU4_3 s4 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
VZ4 iop4 opl4 dc 0 ac 0
XRLP4 avdd opl4 avdd rppd w=20e-6 l=3.58e-6 b=0
RTP4 opl4 tp4 50
XCTP4 tp4 avdd cap_cmim w=36.5u l=36.5u
XRLN4 avdd ion4 avdd rppd w=20e-6 l=3.58e-6 b=0

* CELLSW2 AND ITS 2 UNITS
X2 0 vcas s2 avdd vlo iop2 ion2 cellsw2
XU2_0 s2 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XU2_1 s2 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
VZ2 iop2 opl2 dc 0 ac 0
XRLP2 avdd opl2 avdd rppd w=20e-6 l=3.58e-6 b=0
RTP2 opl2 tp2 50
XCTP2 tp2 avdd cap_cmim w=36.5u l=36.5u
XRLN2 avdd ion2 avdd rppd w=20e-6 l=3.58e-6 b=0

* CELLSW1 AND ITS 1 UNIT
X1 0 vcas s1 avdd vlo iop1 ion1 cellsw1
XU1_0 s1 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
VZ1 iop1 opl1 dc 0 ac 0
XRLP1 avdd opl1 avdd rppd w=20e-6 l=3.58e-6 b=0
RTP1 opl1 tp1 50
XCTP1 tp1 avdd cap_cmim w=36.5u l=36.5u
XRLN1 avdd ion1 avdd rppd w=20e-6 l=3.58e-6 b=0

* MEASUREMENT
* One AC run a cell, with only its own probe source on, so the shared bias lines carry no
* current from the other cells.
.control
op
let cellsw_cn_v = v(xu.cn)
let cellsw_s_v = v(su)
let cellsw8_cn_v = v(x8.cn)
let cellsw8_s_v = v(s8)
let cellsw4_cn_v = v(x4.cn)
let cellsw4_s_v = v(s4)
let cellsw2_cn_v = v(x2.cn)
let cellsw2_s_v = v(s2)
let cellsw1_cn_v = v(x1.cn)
let cellsw1_s_v = v(s1)
print cellsw_cn_v cellsw_s_v cellsw8_cn_v cellsw8_s_v cellsw4_cn_v cellsw4_s_v cellsw2_cn_v cellsw2_s_v cellsw1_cn_v cellsw1_s_v
alter @vzu[acmag] = 1
ac lin 1 23.4375e6 23.4375e6
let cellsw_kohm = mag(v(iopu) / vzu#branch) / 1e3
print cellsw_kohm
alter @vzu[acmag] = 0
alter @vz8[acmag] = 1
ac lin 1 23.4375e6 23.4375e6
let cellsw8_kohm = mag(v(iop8) / vz8#branch) / 1e3
print cellsw8_kohm
alter @vz8[acmag] = 0
alter @vz4[acmag] = 1
ac lin 1 23.4375e6 23.4375e6
let cellsw4_kohm = mag(v(iop4) / vz4#branch) / 1e3
print cellsw4_kohm
alter @vz4[acmag] = 0
alter @vz2[acmag] = 1
ac lin 1 23.4375e6 23.4375e6
let cellsw2_kohm = mag(v(iop2) / vz2#branch) / 1e3
print cellsw2_kohm
alter @vz2[acmag] = 0
alter @vz1[acmag] = 1
ac lin 1 23.4375e6 23.4375e6
let cellsw1_kohm = mag(v(iop1) / vz1#branch) / 1e3
print cellsw1_kohm
alter @vz1[acmag] = 0
.endc
.end
