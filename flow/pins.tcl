# PINS
# Every pin is fixed where the macro's straight wires meet it. The code lines leave the bottom edge
# on Metal4 at the drivers' 12 um pitch, each right above its column's input at the top of dac_core,
# so the 19 wires between the two blocks are equally long. The die's left edge lies 0.24 um left of
# dac_core's, which puts every pin on a Metal4 track. CLK leaves the bottom edge too, above clkdrv's
# input, and one wire feeds both. The data and reset pins are on the top edge, under the macro's own.
set lines {}
for {set i 14} {$i >= 0} {incr i -1} { lappend lines "T\[$i\]" }
foreach i {3 2 1 0} { lappend lines "B\[$i\]" }

set k 0
foreach line $lines {
  place_pin -pin_name $line -layer Metal4 -location [list [expr {6.24 + 12.0 * $k}] 0.0] \
    -pin_size {0.4 0.8}
  incr k
}
place_pin -pin_name CLK -layer Metal4 -location {84.48 0.0} -pin_size {0.4 0.8}

set top [expr {[ord::dbu_to_microns [[[ord::get_db_block] getDieArea] yMax]]}]
set k 0
foreach pin {D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] RST_N} {
  place_pin -pin_name $pin -layer Metal4 -location [list [expr {60.24 + 12.0 * $k}] $top] \
    -pin_size {0.4 0.8}
  incr k
}
