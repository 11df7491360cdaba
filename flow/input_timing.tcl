# ROUTED BLOCK
set results build/flow/orfs/results/ihp-sg13g2/ctrl/base
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
foreach file [list $results/6_final.odb $results/6_final.spef] {
  if {![file readable $file]} { puts stderr "input_timing: missing $file (run make flow)"; exit 1 }
}

# CORNERS
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# CONSTRAINTS
# D is launched on CLK's rise itself, so the slacks read directly as D's setup and hold times.
create_clock -name CLK -period 5.0 [get_ports CLK]
set_clock_transition 0.1 [get_clocks CLK]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock CLK [get_ports {D[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {D[*]}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SETUP AND HOLD TIME
foreach corner {slow fast} {
  set setup [expr {5.0 - [worst_slack -max -corner $corner]}]
  set hold [expr {-[worst_slack -min -corner $corner]}]
  puts [format "%s: D setup time %.3f ns, hold time %.3f ns" $corner $setup $hold]
}
