.include dac_core.spice
.include ../build/netlist/rload.spice
.include ../build/netlist/ctrl.spice

.subckt monsteer AVDD AVSS DVDD DVSS CLK RST_N PD D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] IREF OUTP OUTN
Xctrl DVDD DVSS CLK RST_N D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]
+ T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0]
+ B[3] B[2] B[1] B[0] ctrl
* IOP sinks from OUTP and ION from OUTN, so V(OUTN) - V(OUTP) rises with the code (R3)
Xcore AVDD AVSS DVDD DVSS CLK PD IREF
+ T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0]
+ B[3] B[2] B[1] B[0] OUTP OUTN dac_core
Xload AVDD OUTP OUTN rload

.ends monsteer
