yosys -import

if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set out [expr {[info exists ::env(CTRL_OUT)] ? $::env(CTRL_OUT) : "build/ctrl"}]
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $lib]} { error "no Liberty file $lib" }
file mkdir $out

# READ
# The kit's cells are read as black boxes, so the delay cells that ctrl.sv names stay.
read_liberty -lib $lib
read_slang rtl/ctrl.sv
hierarchy -check -top ctrl
synth -top ctrl -flatten

# MAP
# dfrbp has both outputs, so bit 7, which resets to 1, is kept inverted in a reset flip-flop and
# read from Q_N with no inverter after it. The _2 drive is for the top nibble's fan-out to the
# decoder, and all eight flip-flops share the cell so the binary bits see the same t_cq.
dfflibmap -liberty $lib -dont_use sg13g2_dfrbpq_1 -dont_use sg13g2_dfrbpq_2 -dont_use sg13g2_sdf*
chtype -set sg13g2_dfrbp_2 t:sg13g2_dfrbp_1
# only the register's glue is left, the rest being kit cells named in ctrl.sv
abc -liberty $lib
# a surviving constant becomes a tie cell, never a bare 0/1 net
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# WRITE
tee -o $out/ctrl.stat stat -liberty $lib
write_json $out/ctrl.json
write_verilog -noattr $out/ctrl.v
