# KEEP THE NETLIST
# Every cell and every net is marked dont_touch, so the resizer can neither resize a cell nor put a
# buffer between two. Only the nets from the data and reset pins stay open to it, because they
# reach the register alone and a hold buffer there moves no line.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
}
foreach net [$block getNets] {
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
