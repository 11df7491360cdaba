# SUPPLY PINS
# The supply pins are joined first, because global_connect skips a dont_touch cell, and the grid's
# own pass after this would leave the kept cells' VDD and VSS unconnected.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# KEEP THE NETLIST
# Every cell and every signal net is marked dont_touch, so the resizer can neither resize a cell
# nor put a buffer between two. Only the nets from the data and reset pins stay open to it, because
# they reach the register alone and a hold buffer there moves no line.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
}
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set open 0
  foreach port [$net getBTerms] {
    if {[$port getIoType] eq "INPUT" && [$port getName] ne "CLK"} {
      set open 1
    }
  }
  if {!$open} {
    $net setDoNotTouch 1
  }
}
