* fullscale: full-scale current at codes 0 and 255 on dac_core + rload, through 0 V ammeters (R3), with the IREF pin and output levels
.include ../spice/dac_core.spice
.include ../build/netlist/rload.spice
.include common_supplies.inc

.param dvdd=1.2

* CLK held low, so the latches are transparent
Vclk clks 0 0
Rclk clks clk 200
Vpd pds 0 0
Rpd pds pd 1.5k

* CODE LINES
* one level for all 19 lines
Vsel sel 0 0
Bcode codes 0 V = V(sel) * V(dvdd)
RT14 codes t14 1.5k
RT13 codes t13 1.5k
RT12 codes t12 1.5k
RT11 codes t11 1.5k
RT10 codes t10 1.5k
RT9 codes t9 1.5k
RT8 codes t8 1.5k
RT7 codes t7 1.5k
RT6 codes t6 1.5k
RT5 codes t5 1.5k
RT4 codes t4 1.5k
RT3 codes t3 1.5k
RT2 codes t2 1.5k
RT1 codes t1 1.5k
RT0 codes t0 1.5k
RB3 codes b3 1.5k
RB2 codes b2 1.5k
RB1 codes b1 1.5k
RB0 codes b0 1.5k

Xdut avdd 0 dvdd 0 clk pd iref t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
+ iop ion dac_core
Viop outp iop 0
Vion outn ion 0
Xload avdd outp outn rload

.control
save i(viop) i(vion) v(iref) v(outp) v(outn)

* Sparse 1.3 instead of KLU, because at ss_cold KLU finds the cell cascode's internal source node
* singular under every gmin and source step, and ngspice falls back to a transient start.
option sparse

* CODE 0
op
let ion0 = i(vion) * 1000
echo "ifs_ma = $&ion0"
echo "iref_pin_v = $&v(iref)"
echo "outp_code0_v = $&v(outp)"
echo "outn_code0_v = $&v(outn)"
let common0 = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&common0"
let diff0 = v(outn) - v(outp)
set diff0 = "$&diff0"

* CODE 255
alter vsel dc = 1
op
let iop255 = i(viop) * 1000
let ion255 = i(vion) * 1e6
echo "ifs_ma = $&iop255"
echo "leak_off_ua = $&ion255"
echo "iref_pin_v = $&v(iref)"
echo "outp_code255_v = $&v(outp)"
echo "outn_code255_v = $&v(outn)"
let common255 = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&common255"

* differential swing from code 0 to code 255, peak to peak
let swing = v(outn) - v(outp) - $diff0
echo "out_swing_vpp = $&swing"
.endc
.end
