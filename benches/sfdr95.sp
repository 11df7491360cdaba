* sfdr95: 95.3125 MHz full-scale tone at 200 MS/s through the whole macro, with its power (R7)
.include ../spice/monsteer.spice
.include stim/sfdr95.inc
.include common_supplies.inc
.param dvdd=1.2

* INPUTS
Vclk clks 0 PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n)
Rclk clks clk 200
Vrst rsts 0 PWL(0 0 13.5n 0 13.6n {dvdd})
Rrst rsts rst_n 1.5k
Vpd pds 0 0
Rpd pds pd 1.5k
RD7 d7s d7 1.5k
RD6 d6s d6 1.5k
RD5 d5s d5 1.5k
RD4 d4s d4 1.5k
RD3 d3s d3 1.5k
RD2 d2s d2 1.5k
RD1 d1s d1 1.5k
RD0 d0s d0 1.5k

Xdut avdd 0 dvdd 0 clk rst_n pd d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn monsteer

* TRANSIENT
* Maximum step 50 ps, as in sfdr23. reltol 1e-3 instead of the configuration's 1e-4, because this
* macro run is the longest of CI and its rows are power (an average) and a stretch SFDR
* (doc/results.md compares them).
.save v(outp) v(outn) v(avdd) v(dvdd) v(refsup) i(vavdd) i(vdvdd) i(vrefsup)
.option reltol=1e-3
.param maxstep=50p
.tran 10p {tstop} 0 {maxstep}
* the 128-sample record
.csparam t0={t0}
.csparam t1={t0+640n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata sfdr95.txt v(outn)-v(outp)

* POWER
* Mean current and voltage of AVDD, DVDD and the reference's own supply over the record. A source's
* current is negative when it delivers.
meas tran iavdd avg i(vavdd) from=$&t0 to=$&t1
meas tran idvdd avg i(vdvdd) from=$&t0 to=$&t1
meas tran irefs avg i(vrefsup) from=$&t0 to=$&t1
meas tran vavdd avg v(avdd) from=$&t0 to=$&t1
meas tran vdvdd avg v(dvdd) from=$&t0 to=$&t1
meas tran vrefs avg v(refsup) from=$&t0 to=$&t1
let power_mw = -(iavdd*vavdd + idvdd*vdvdd + irefs*vrefs) * 1000
echo "power_mw = $&power_mw"
.endc
.end
