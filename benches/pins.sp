* pins: input capacitance of D[7:0], CLK, RST_N and PD, and IREF's resistance, on the whole macro
.include ../spice/monsteer.spice
.include common_supplies.inc
.param dvdd=1.2

* PIN EDGES
* One pin at a time leaves its level and returns 4 ns later, with 200 ps edges, from 10 ns on in
* 8 ns slots. D holds 0x80, the code that reset loads, and CLK stays low between its own edges, so
* every register takes the code it already holds and each pin sees the macro in one state. PD comes
* last because the bias takes far longer than a slot to wake.
Vd0 d0s 0 PWL(0 0 10n 0 10.2n {dvdd} 14n {dvdd} 14.2n 0)
Vd1 d1s 0 PWL(0 0 18n 0 18.2n {dvdd} 22n {dvdd} 22.2n 0)
Vd2 d2s 0 PWL(0 0 26n 0 26.2n {dvdd} 30n {dvdd} 30.2n 0)
Vd3 d3s 0 PWL(0 0 34n 0 34.2n {dvdd} 38n {dvdd} 38.2n 0)
Vd4 d4s 0 PWL(0 0 42n 0 42.2n {dvdd} 46n {dvdd} 46.2n 0)
Vd5 d5s 0 PWL(0 0 50n 0 50.2n {dvdd} 54n {dvdd} 54.2n 0)
Vd6 d6s 0 PWL(0 0 58n 0 58.2n {dvdd} 62n {dvdd} 62.2n 0)
Vd7 d7s 0 PWL(0 {dvdd} 66n {dvdd} 66.2n 0 70n 0 70.2n {dvdd})
Vclk clks 0 PWL(0 0 74n 0 74.2n {dvdd} 78n {dvdd} 78.2n 0)
Vrst rsts 0 PWL(0 0 4n 0 4.2n {dvdd} 82n {dvdd} 82.2n 0 86n 0 86.2n {dvdd})
Vpd pds 0 PWL(0 0 114n 0 114.2n {dvdd} 118n {dvdd} 118.2n 0)

* SOURCE IMPEDANCE
RD0 d0s d0 1.5k
RD1 d1s d1 1.5k
RD2 d2s d2 1.5k
RD3 d3s d3 1.5k
RD4 d4s d4 1.5k
RD5 d5s d5 1.5k
RD6 d6s d6 1.5k
RD7 d7s d7 1.5k
Rclk clks clk 200
Rrst rsts rst_n 1.5k
Rpd pds pd 1.5k

* REFERENCE STEP
* 5 uA more into IREF from 90 to 106 ns, beside the 100 uA reference
Istep refsup iref PWL(0 0 90n 0 90.2n 5u 106n 5u 106.2n 0)

Xdut avdd 0 dvdd 0 clk rst_n pd d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn monsteer

* CHARGE
* Each source's current is integrated on a 1 pF capacitor, 1 V for each pC that leaves the source.
* The simulator integrates it with its own method, so the charge holds at loose tolerances, where
* a .meas integ of the sampled current read D[0] 25 % high. The 1 GOhm keeps the gates' leakage
* out of the reading (time constant 1 ms).
Fq_d0 q_d0 0 vd0 1
Cq_d0 q_d0 0 1p
Rq_d0 q_d0 0 1g
Fq_d1 q_d1 0 vd1 1
Cq_d1 q_d1 0 1p
Rq_d1 q_d1 0 1g
Fq_d2 q_d2 0 vd2 1
Cq_d2 q_d2 0 1p
Rq_d2 q_d2 0 1g
Fq_d3 q_d3 0 vd3 1
Cq_d3 q_d3 0 1p
Rq_d3 q_d3 0 1g
Fq_d4 q_d4 0 vd4 1
Cq_d4 q_d4 0 1p
Rq_d4 q_d4 0 1g
Fq_d5 q_d5 0 vd5 1
Cq_d5 q_d5 0 1p
Rq_d5 q_d5 0 1g
Fq_d6 q_d6 0 vd6 1
Cq_d6 q_d6 0 1p
Rq_d6 q_d6 0 1g
Fq_d7 q_d7 0 vd7 1
Cq_d7 q_d7 0 1p
Rq_d7 q_d7 0 1g
Fq_clk q_clk 0 vclk 1
Cq_clk q_clk 0 1p
Rq_clk q_clk 0 1g
Fq_rst_n q_rst_n 0 vrst 1
Cq_rst_n q_rst_n 0 1p
Rq_rst_n q_rst_n 0 1g
Fq_pd q_pd 0 vpd 1
Cq_pd q_pd 0 1p
Rq_pd q_pd 0 1g

* TRANSIENT
* reltol 1e-3 and trtol 20: the charges moved by 0.03 % against reltol 1e-4 and trtol 7, in half
* the time.
.save v(q_d0) v(q_d1) v(q_d2) v(q_d3) v(q_d4) v(q_d5) v(q_d6) v(q_d7) v(q_clk) v(q_rst_n) v(q_pd) v(iref)
.option reltol=1e-3 trtol=20
.tran 100p 122n 0 2n

* PIN CAPACITANCE
* The charge of both edges over twice the swing, in fF
.meas tran q_d0_before find v(q_d0) at=9.8n
.meas tran q_d0_high find v(q_d0) at=13.8n
.meas tran q_d0_after find v(q_d0) at=17.8n
.meas tran c_d0_ff param='(2 * q_d0_high - q_d0_before - q_d0_after) / (2 * dvdd) * 1000'
.meas tran q_d1_before find v(q_d1) at=17.8n
.meas tran q_d1_high find v(q_d1) at=21.8n
.meas tran q_d1_after find v(q_d1) at=25.8n
.meas tran c_d1_ff param='(2 * q_d1_high - q_d1_before - q_d1_after) / (2 * dvdd) * 1000'
.meas tran q_d2_before find v(q_d2) at=25.8n
.meas tran q_d2_high find v(q_d2) at=29.8n
.meas tran q_d2_after find v(q_d2) at=33.8n
.meas tran c_d2_ff param='(2 * q_d2_high - q_d2_before - q_d2_after) / (2 * dvdd) * 1000'
.meas tran q_d3_before find v(q_d3) at=33.8n
.meas tran q_d3_high find v(q_d3) at=37.8n
.meas tran q_d3_after find v(q_d3) at=41.8n
.meas tran c_d3_ff param='(2 * q_d3_high - q_d3_before - q_d3_after) / (2 * dvdd) * 1000'
.meas tran q_d4_before find v(q_d4) at=41.8n
.meas tran q_d4_high find v(q_d4) at=45.8n
.meas tran q_d4_after find v(q_d4) at=49.8n
.meas tran c_d4_ff param='(2 * q_d4_high - q_d4_before - q_d4_after) / (2 * dvdd) * 1000'
.meas tran q_d5_before find v(q_d5) at=49.8n
.meas tran q_d5_high find v(q_d5) at=53.8n
.meas tran q_d5_after find v(q_d5) at=57.8n
.meas tran c_d5_ff param='(2 * q_d5_high - q_d5_before - q_d5_after) / (2 * dvdd) * 1000'
.meas tran q_d6_before find v(q_d6) at=57.8n
.meas tran q_d6_high find v(q_d6) at=61.8n
.meas tran q_d6_after find v(q_d6) at=65.8n
.meas tran c_d6_ff param='(2 * q_d6_high - q_d6_before - q_d6_after) / (2 * dvdd) * 1000'
.meas tran q_d7_before find v(q_d7) at=65.8n
.meas tran q_d7_low find v(q_d7) at=69.8n
.meas tran q_d7_after find v(q_d7) at=73.8n
.meas tran c_d7_ff param='(q_d7_before + q_d7_after - 2 * q_d7_low) / (2 * dvdd) * 1000'
.meas tran q_clk_before find v(q_clk) at=73.8n
.meas tran q_clk_high find v(q_clk) at=77.8n
.meas tran q_clk_after find v(q_clk) at=81.8n
.meas tran c_clk_ff param='(2 * q_clk_high - q_clk_before - q_clk_after) / (2 * dvdd) * 1000'
.meas tran q_rst_n_before find v(q_rst_n) at=81.8n
.meas tran q_rst_n_low find v(q_rst_n) at=85.8n
.meas tran q_rst_n_after find v(q_rst_n) at=89.8n
.meas tran c_rst_n_ff param='(q_rst_n_before + q_rst_n_after - 2 * q_rst_n_low) / (2 * dvdd) * 1000'
.meas tran q_pd_before find v(q_pd) at=113.8n
.meas tran q_pd_high find v(q_pd) at=117.8n
.meas tran q_pd_after find v(q_pd) at=121.8n
.meas tran c_pd_ff param='(2 * q_pd_high - q_pd_before - q_pd_after) / (2 * dvdd) * 1000'

* IREF
* resistance from the 5 uA step, and how far the pin still moved in its last 4 ns
.meas tran iref_low find v(iref) at=89.8n
.meas tran iref_settling find v(iref) at=101.8n
.meas tran iref_high find v(iref) at=105.8n
.meas tran r_iref_kohm param='(iref_high - iref_low) / 5u / 1000'
.meas tran iref_unsettled_pct param='(iref_high - iref_settling) / (iref_high - iref_low) * 100'
.end
