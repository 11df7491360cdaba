* pdcurrent: analog-supply current in power-down, clock stopped, reference pin held (R8)
.include ../spice/monsteer.spice
.include common_supplies.inc
.param dvdd=1.2

* five clocks, two of them after reset to load the code, then CLK stays low, and PD rises at 40 ns
Vclk clks 0 PULSE(0 {dvdd} 1n 100p 100p 2.4n 5n 5)
Rclk clks clk 200
Vrst rsts 0 PWL(0 0 13.5n 0 13.6n {dvdd})
Rrst rsts rst_n 1.5k
Vpd pds 0 PWL(0 0 40n 0 40.1n {dvdd})
Rpd pds pd 1.5k

* D holds 0x5A, so both outputs carry current before power-down
Vd7 d7s 0 0
Vd6 d6s 0 {dvdd}
Vd5 d5s 0 0
Vd4 d4s 0 {dvdd}
Vd3 d3s 0 {dvdd}
Vd2 d2s 0 0
Vd1 d1s 0 {dvdd}
Vd0 d0s 0 0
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
* A transient, never an operating point. The AVDD current is averaged from 1.5 us to 2 us, when the
* bias lines have discharged. reltol 1e-3, trtol 20 (the configuration sets 1e-4 and 7) and a 5 ns
* maximum step suffice for the average of a settled leakage current (0.5 ns gave the same 0.033 uA
* at tt).
.save i(vavdd)
.option reltol=1e-3 trtol=20
.param maxstep=5n
.tran 20p 2u 0 {maxstep}
.meas tran iavdd avg i(vavdd) from=1.5u to=2u
.meas tran iavdd_ua param='-iavdd*1e6'
.end
