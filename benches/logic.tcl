set out [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $out
if {![info exists ::env(PDK_ROOT)]} { puts stderr "PDK_ROOT is not set"; exit 1 }
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set kit [list $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]

# NETLISTS
# The gate-level run takes Yosys's netlist from the build; one older than its sources would
# judge an old design, so it stops the bench.
set gate build/ctrl/ctrl.v
foreach file [list $gate rtl/ctrl.sv scripts/ctrl_synth.tcl model/monsteer.sv {*}$kit] {
    if {![file readable $file]} { puts stderr "missing $file"; exit 1 }
}
foreach source {rtl/ctrl.sv scripts/ctrl_synth.tcl} {
    if {[file mtime $source] > [file mtime $gate]} {
        puts stderr "$gate is older than $source: run make build/ctrl/ctrl.json"
        exit 1
    }
}
set netlists [dict create rtl rtl/ctrl.sv gate $gate]

# RUN ONE BENCH
# Returns the log's "name = N" counts; a failed compile or run, or a count missing or printed
# twice, stops the bench.
proc simulate {name bench ctrl wanted} {
    global out kit
    set log $out/$name.log
    set image $out/$name.vvp
    file delete $image
    set top [file rootname [file tail $bench]]
    if {[catch {exec iverilog -g2012 -gno-specify -s $top -o $image $bench $ctrl model/monsteer.sv \
                    {*}$kit >& $out/$name.compile.log}]} {
        puts stderr "$name: iverilog failed (see $out/$name.compile.log)"
        exit 1
    }
    if {[catch {exec vvp -n $image >& $log} message]} {
        puts stderr "$name: vvp failed: $message (see $log)"
        exit 1
    }
    set text [read [set f [open $log]]][close $f]
    set counts [dict create]
    foreach count $wanted {
        set found [regexp -all -line -inline "^$count = (\\d+)\$" $text]
        if {[llength $found] != 2} {
            puts stderr "$name: no single '$count = N' line in $log"
            exit 1
        }
        dict set counts $count [lindex $found 1]
    }
    return $counts
}

# BOTH BENCHES ON BOTH NETLISTS
set failures 0
set unknowns 0
dict for {level ctrl} $netlists {
    set counts [simulate logic_tb_$level benches/logic_tb.sv $ctrl {failures}]
    puts "$level, codes and random sequence: [dict get $counts failures] failed checks"
    incr failures [dict get $counts failures]

    set counts [simulate logic_reset_tb_$level benches/logic_reset_tb.sv $ctrl {unknowns failures}]
    puts "$level, reset: [dict get $counts unknowns] unknowns, [dict get $counts failures] failed checks"
    incr failures [dict get $counts failures]
    incr unknowns [dict get $counts unknowns]
}

puts "failures = $failures"
puts "unknowns = $unknowns"
