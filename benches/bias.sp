* bias: current into the eight reference units from the 100 uA reference, after wake-up

* SUPPLIES AND REFERENCE
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefsup refsup 0 {vdd}
Iref refsup iref 100u

* PD from a DVDD logic output through 1.5 k, released at 50 ns
Vpd pds 0 PWL(0 {dvdd} 50n {dvdd} 50.1n 0)
Rpd pds pd 1.5k

* DEVICE UNDER TEST
Xdut avdd 0 dvdd 0 pd iref refpin vbn vcas vlo bias

* REFERENCE UNITS
* the array's eight reference units, fed through a 0 V source that reads their current
Vref refpin ref 0
XR0 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR1 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR2 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR3 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR4 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR5 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR6 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XR7 ref vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1

* ARRAY LOAD
* The other 255 units on VBN and the 19 cascodes on VCAS, as the cells place them: 15 unary
* cascodes over 16 units each and the binary ones over 8, 4, 2 and 1. The drains sit at the
* switches' common source, so every gate sees its operating capacitance. m is used only here, where
* the copies are loads and no mismatch is drawn.
Vsw sw 0 1.8
XU16 s16 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=240
XC16 sw vcas s16 0 sg13_hv_nmos w=40u l=0.5u ng=4 m=15
XU8 s8 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=8
XC8 sw vcas s8 0 sg13_hv_nmos w=20u l=0.5u ng=2
XU4 s4 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
XC4 sw vcas s4 0 sg13_hv_nmos w=10u l=0.5u ng=1
XU2 s2 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
XC2 sw vcas s2 0 sg13_hv_nmos w=5u l=0.5u ng=1
XU1 s1 vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1
XC1 sw vcas s1 0 sg13_hv_nmos w=2.5u l=0.5u ng=1

* VLO LOAD
* 500 uA drawn from VLO, the point at which the recharge loop's figures are given
Isink vlo 0 500u

* TRANSIENT
* A transient, never an operating point: the current is averaged over the last 0.5 us, 2.5 us after
* PD falls, when the mirror and VLO have settled.
.save i(vref) v(vbn) v(vcas) v(vlo)
.tran 1n 3u 0 10n
.meas tran iref avg i(vref) from=2.5u to=3u
.meas tran iref_ua param='iref*1e6'
.meas tran iref_err_pct param='(iref/125u - 1)*100'
.meas tran vbn_v avg v(vbn) from=2.5u to=3u
.meas tran vcas_v avg v(vcas) from=2.5u to=3u
.meas tran vlo_v avg v(vlo) from=2.5u to=3u
.end
