.include ../build/netlist/bias.spice
.include ../build/netlist/clkdrv.spice
.include ../build/netlist/swdrv.spice
.include ../build/netlist/cellsw.spice
.include ../build/netlist/cellsw8.spice
.include ../build/netlist/cellsw4.spice
.include ../build/netlist/cellsw2.spice
.include ../build/netlist/cellsw1.spice
.include ../build/netlist/csarray.spice

.subckt dac_core AVDD AVSS DVDD DVSS CLK PD IREF
+ T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0]
+ B[3] B[2] B[1] B[0] IOP ION

* BIAS, CLOCK AND ARRAY
* cascode mirror from IREF (100 uA), 125 uA into the array's 8 reference units
Xbias AVDD AVSS DVDD DVSS PD IREF REF VBN VCAS VLO bias
* one clock driver for all 19 latches
Xclk AVDD AVSS DVDD DVSS CLK CK CKB clkdrv
* 15 unary lines of 16 units, binary lines of 8/4/2/1 units, 8 reference units
Xarr AVSS VBN REF S[14] S[13] S[12] S[11] S[10] S[9] S[8] S[7] S[6] S[5] S[4] S[3] S[2] S[1] S[0]
+ SB[3] SB[2] SB[1] SB[0] csarray

* CELLS
* Code lines are latched on CLK's falling edge, and I_OP - I_ON rises with the code.
* 19 cells: a synchronized switch driver and a cascoded switch pair each. The binary cells' pairs
* are scaled with their current (cellsw8 .. cellsw1), so every cell switches at the same instant.
Xd14 AVDD AVSS DVDD DVSS VLO CK CKB T[14] GP14 GN14 swdrv
Xc14 AVSS VCAS S[14] GP14 GN14 IOP ION cellsw
Xd13 AVDD AVSS DVDD DVSS VLO CK CKB T[13] GP13 GN13 swdrv
Xc13 AVSS VCAS S[13] GP13 GN13 IOP ION cellsw
Xd12 AVDD AVSS DVDD DVSS VLO CK CKB T[12] GP12 GN12 swdrv
Xc12 AVSS VCAS S[12] GP12 GN12 IOP ION cellsw
Xd11 AVDD AVSS DVDD DVSS VLO CK CKB T[11] GP11 GN11 swdrv
Xc11 AVSS VCAS S[11] GP11 GN11 IOP ION cellsw
Xd10 AVDD AVSS DVDD DVSS VLO CK CKB T[10] GP10 GN10 swdrv
Xc10 AVSS VCAS S[10] GP10 GN10 IOP ION cellsw
Xd9 AVDD AVSS DVDD DVSS VLO CK CKB T[9] GP9 GN9 swdrv
Xc9 AVSS VCAS S[9] GP9 GN9 IOP ION cellsw
Xd8 AVDD AVSS DVDD DVSS VLO CK CKB T[8] GP8 GN8 swdrv
Xc8 AVSS VCAS S[8] GP8 GN8 IOP ION cellsw
Xd7 AVDD AVSS DVDD DVSS VLO CK CKB T[7] GP7 GN7 swdrv
Xc7 AVSS VCAS S[7] GP7 GN7 IOP ION cellsw
Xd6 AVDD AVSS DVDD DVSS VLO CK CKB T[6] GP6 GN6 swdrv
Xc6 AVSS VCAS S[6] GP6 GN6 IOP ION cellsw
Xd5 AVDD AVSS DVDD DVSS VLO CK CKB T[5] GP5 GN5 swdrv
Xc5 AVSS VCAS S[5] GP5 GN5 IOP ION cellsw
Xd4 AVDD AVSS DVDD DVSS VLO CK CKB T[4] GP4 GN4 swdrv
Xc4 AVSS VCAS S[4] GP4 GN4 IOP ION cellsw
Xd3 AVDD AVSS DVDD DVSS VLO CK CKB T[3] GP3 GN3 swdrv
Xc3 AVSS VCAS S[3] GP3 GN3 IOP ION cellsw
Xd2 AVDD AVSS DVDD DVSS VLO CK CKB T[2] GP2 GN2 swdrv
Xc2 AVSS VCAS S[2] GP2 GN2 IOP ION cellsw
Xd1 AVDD AVSS DVDD DVSS VLO CK CKB T[1] GP1 GN1 swdrv
Xc1 AVSS VCAS S[1] GP1 GN1 IOP ION cellsw
Xd0 AVDD AVSS DVDD DVSS VLO CK CKB T[0] GP0 GN0 swdrv
Xc0 AVSS VCAS S[0] GP0 GN0 IOP ION cellsw
Xdb3 AVDD AVSS DVDD DVSS VLO CK CKB B[3] GPB3 GNB3 swdrv
Xcb3 AVSS VCAS SB[3] GPB3 GNB3 IOP ION cellsw8
Xdb2 AVDD AVSS DVDD DVSS VLO CK CKB B[2] GPB2 GNB2 swdrv
Xcb2 AVSS VCAS SB[2] GPB2 GNB2 IOP ION cellsw4
Xdb1 AVDD AVSS DVDD DVSS VLO CK CKB B[1] GPB1 GNB1 swdrv
Xcb1 AVSS VCAS SB[1] GPB1 GNB1 IOP ION cellsw2
Xdb0 AVDD AVSS DVDD DVSS VLO CK CKB B[0] GPB0 GNB0 swdrv
Xcb0 AVSS VCAS SB[0] GPB0 GNB0 IOP ION cellsw1

.ends dac_core
