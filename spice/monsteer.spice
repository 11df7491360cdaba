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

* WIRE LOADS
* estimated for the 19 code lines from the logic to the drivers (about 150 um each), the clock into
* the core and the output nets to the pins
XwT14 T[14] DVSS cparasitic c=15f
XwT13 T[13] DVSS cparasitic c=15f
XwT12 T[12] DVSS cparasitic c=15f
XwT11 T[11] DVSS cparasitic c=15f
XwT10 T[10] DVSS cparasitic c=15f
XwT9 T[9] DVSS cparasitic c=15f
XwT8 T[8] DVSS cparasitic c=15f
XwT7 T[7] DVSS cparasitic c=15f
XwT6 T[6] DVSS cparasitic c=15f
XwT5 T[5] DVSS cparasitic c=15f
XwT4 T[4] DVSS cparasitic c=15f
XwT3 T[3] DVSS cparasitic c=15f
XwT2 T[2] DVSS cparasitic c=15f
XwT1 T[1] DVSS cparasitic c=15f
XwT0 T[0] DVSS cparasitic c=15f
XwB3 B[3] DVSS cparasitic c=15f
XwB2 B[2] DVSS cparasitic c=15f
XwB1 B[1] DVSS cparasitic c=15f
XwB0 B[0] DVSS cparasitic c=15f
XwCLK CLK DVSS cparasitic c=30f
XwOUTP OUTP AVSS cparasitic c=100f
XwOUTN OUTN AVSS cparasitic c=100f
.ends monsteer
