set out [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/flow"}]
set out [file normalize $out]
set root [pwd]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "missing $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# INPUTS
# The flow places and routes Yosys's netlist from the build, the one the logic and func benches
# simulate. One older than its sources would judge an old design, so it stops the bench.
if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)" }
set makefile $::env(FLOW_HOME)/Makefile
set netlist build/ctrl/ctrl.v
foreach file [list $makefile $netlist flow/config.mk flow/ctrl.sdc] {
    if {![file readable $file]} { fail "missing $file" }
}
foreach source {rtl/ctrl.sv scripts/ctrl_synth.tcl} {
    if {[file mtime $source] > [file mtime $netlist]} {
        fail "$netlist is older than $source: run make build/ctrl/ctrl.json"
    }
}

# RUN THE FLOW
# Every output of ORFS goes under the run's own folder, which is emptied first. The flow stops at
# the routed, filled block with its final report. Its `make lvs` fails as installed, so LVS is not
# run here.
set work $out/orfs
file delete -force $work
file mkdir $work
cd $work
set log $out/flow.log
if {[catch {exec make -f $makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
                 FLOW_VARIANT=base NUM_CORES=1 >& $log}]} {
    fail "ORFS stopped (see $log)"
}
cd $root
# A dont_touch cell left out of global_connect has no supply in the netlist (ODB-0383).
if {[regexp {ODB-0383[^\n]*} [slurp $log] warning]} { fail "$warning" }

set tail ihp-sg13g2/ctrl/base
set logs $work/logs/$tail
set reports $work/reports/$tail
set results $work/results/$tail

# FIGURES FROM THE FLOW
proc metric {path key} {
    set text [slurp $path]
    set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\"$key\":\\s*($number)\[,\\s\}\]" $text -> value]} {
        fail "no number for $key in $path"
    }
    return $value
}

# The router's count after its last iteration; its report lists each violation. The kit's KLayout
# deck (make drc) is not run, because on a block this small without metal fill it flags only the
# density rules, which the chip's fill settles.
set violations [metric $logs/5_2_route.json detailedroute__route__drc_errors]
if {![file exists $reports/5_route_drc.rpt]} { fail "missing $reports/5_route_drc.rpt" }
set listed [regexp -all -line {^\s*violation type:} [slurp $reports/5_route_drc.rpt]]
if {$listed != $violations} {
    fail "the router counts $violations violations and its report lists $listed"
}

# SLACK AND LINE ARRIVALS BY CORNER
# From flow/lines.tcl, run in the flow's final report session after the routed parasitics.
set text [slurp $reports/6_lines.rpt]
set lines {T[0] T[1] T[2] T[3] T[4] T[5] T[6] T[7] T[8] T[9] T[10] T[11] T[12] T[13] T[14]
           B[0] B[1] B[2] B[3]}
set corners {slow fast}
set number {-?[0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?}
foreach corner $corners {
    foreach check {setup hold} {
        set found [regexp -all -line -inline "^corner $corner ${check}_slack ($number)\$" $text]
        if {[llength $found] != 2} { fail "no single $check slack for corner $corner in 6_lines.rpt" }
        set slack($corner,$check) [lindex $found 1]
    }
    foreach delay {max min} {
        set start [string first "arrivals $corner $delay\n" $text]
        if {$start < 0} { fail "no $delay arrivals for corner $corner in 6_lines.rpt" }
        set section [string range $text $start end]
        set next [string first "\narrivals " $section 1]
        if {$next > 0} { set section [string range $section 0 $next] }
        foreach line $lines {
            set pattern "^[string map {[ \\[ ] \\]} $line] \\(output\\)\\s+$number\\s+($number)\\s"
            set found [regexp -all -line -inline $pattern $section]
            if {[llength $found] != 2} { fail "no single $delay arrival of $line at $corner" }
            set arrival($corner,$delay,$line) [lindex $found 1]
        }
    }
}

# The flow's own worst slack must be the worse of the two corners.
foreach {check key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
    set worst [expr {min($slack(slow,$check), $slack(fast,$check))}]
    set flow [metric $logs/6_report.json $key]
    if {abs($worst - $flow) > 0.001} {
        fail "$check slack by corner ($worst ns) and the flow's metric ($flow ns) disagree"
    }
    set worst_slack($check) $worst
}

# KEPT CELLS
# The routed netlist must hold exactly Yosys's cells, by name and type: no cell resized, removed
# or added (the flow's buffers and any cell swap would show here).
proc instances {path} {
    set cells [dict create]
    foreach {-> type name} [regexp -all -line -inline {^\s*(sg13g2_\w+)\s+(\S+)\s*\(} [slurp $path]] {
        dict set cells [string trimleft $name \\] $type
    }
    return $cells
}
set before [instances $netlist]
set after [instances $results/6_final.v]
if {[dict size $before] == 0} { fail "no kit cells read from $netlist" }
set named 0
set kept 0
dict for {name type} $before {
    set public [expr {![string match _* $name]}]
    incr named $public
    if {![dict exists $after $name]} {
        puts stderr "flow: $name ($type) is missing after routing"
    } elseif {[dict get $after $name] ne $type} {
        puts stderr "flow: $name is [dict get $after $name] after routing, $type in the netlist"
    } else {
        incr kept $public
    }
}
set added {}
foreach name [dict keys $after] {
    if {![dict exists $before $name]} { lappend added $name }
}
if {[llength $added] > 0} { puts stderr "flow: cells added by the flow: [join $added {, }]" }
puts "named cells kept: $kept of $named; cells added: [llength $added]"
if {$kept != $named || [dict size $after] != [dict size $before] || [llength $added] > 0} {
    fail "the routed netlist is not Yosys's"
}

# PRINT
# A line's skew is the spread of the latest arrivals at the outputs, at each corner.
puts "drc_violations = $violations"
puts [format "setup_slack_ns = %.4f" $worst_slack(setup)]
puts [format "hold_slack_ns = %.4f" $worst_slack(hold)]
foreach corner $corners {
    set late [lmap line $lines {set arrival($corner,max,$line)}]
    set early [lmap line $lines {set arrival($corner,min,$line)}]
    puts [format "setup_slack_%s_ns = %.4f" $corner $slack($corner,setup)]
    puts [format "hold_slack_%s_ns = %.4f" $corner $slack($corner,hold)]
    puts [format "line_first_%s_ns = %.4f" $corner [tcl::mathfunc::min {*}$early]]
    puts [format "line_last_%s_ns = %.4f" $corner [tcl::mathfunc::max {*}$late]]
    puts [format "line_skew_%s_ns = %.4f" $corner \
              [expr {[tcl::mathfunc::max {*}$late] - [tcl::mathfunc::min {*}$late]}]]
}
