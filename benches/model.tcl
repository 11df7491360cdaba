set mode [expr {[llength $argv] ? [lindex $argv 0] : "full"}]
if {$mode ni {full fullscale}} { puts stderr "model: unknown mode $mode"; exit 2 }
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} { puts stderr "model: $name is not set"; exit 1 }
}
set run [file normalize $::env(SIGNOFF_DIR)]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {set f [open $path]} message]} { fail $message }
    set text [read $f]
    close $f
    return $text
}

proc spill {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Runs a command with its output in a log; a failed command stops the bench.
proc step {name log args} {
    global run
    if {[catch {exec {*}$args >& $run/$log} message]} {
        puts stderr "model: $name failed: $message (see $run/$log)"
        exit 1
    }
}

# Runs a measure from measure/ and returns its "name = value" lines as a dict.
proc measure {name log args} {
    global run python
    step $name $log $python -m measure.cli {*}$args
    set figures [dict create]
    foreach line [split [slurp $run/$log] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    if {![dict size $figures]} { fail "$name printed no figure (see $run/$log)" }
    return $figures
}

proc simulate {deck wanted} {
    global run
    set log [file rootname $deck].log
    set root [pwd]
    cd $run
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $deck >& $run/$log} message]
    cd $root
    set text [slurp $run/$log]
    if {$status || [regexp -line {^(Error|error)\M.*$} $text line]} {
        puts stderr "model: ngspice failed on $deck (see $run/$log)"
        exit 1
    }
    foreach file $wanted {
        if {![file exists $run/$file] || [file size $run/$file] == 0} {
            fail "$deck wrote no $file (see $run/$log)"
        }
    }
}

# RUN FOLDER
# dac_core comes whole from signoff's netlist, as the other benches simulate it, so a slip in the
# core or its leaves reaches the model.
file mkdir $run/stim
if {[file normalize $::env(SIGNOFF_HEADER)] ne "$run/header.spice"} {
    file copy -force $::env(SIGNOFF_HEADER) $run/header.spice
}
file copy -force $::env(SIGNOFF_NETLIST) $run/cells.spice
if {![regexp -nocase -line {^\s*\.subckt\s+dac_core\s} [slurp $run/cells.spice]]} {
    fail "the netlist holds no dac_core (list it in the bench's cell)"
}
file copy -force $pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run/.spiceinit
foreach file {stim/model_cells.inc stim/sfdr23.inc common_supplies.inc model_cells.sp model_timing.sp model_noise.sp} {
    file copy -force benches/$file $run/$file
}

# The sfdr23 deck as CI runs it, on this run's netlist: its includes and its logic supply give way
# to the header's.
set deck [slurp benches/sfdr23.sp]
set count 0
incr count [regsub -line {^\.include \.\./spice/dac_core\.spice$} $deck \
                ".include header.spice\n.include cells.spice" deck]
incr count [regsub -line {^\.include \.\./build/netlist/rload\.spice\n} $deck {} deck]
incr count [regsub -line {^\.param dvdd=\S+\n} $deck {} deck]
incr count [regsub -line {^\.control$} $deck ".control\nset num_threads=1" deck]
if {$count != 4} { fail "benches/sfdr23.sp no longer has the lines this bench replaces" }
spill $run/sfdr23.sp $deck

# BLOCK RUNS
simulate model_cells.sp {model_cells.txt model_ac.txt model_noise.txt}
set t0_23 [string trim [slurp benches/stim/sfdr23_t0.txt]]
if {$mode eq "full"} {
    simulate model_timing.sp {model_timing.txt model_timing_held.txt}
    simulate model_noise.sp {model_noise_density.txt}
    set blocks [measure parameters parameters.log model-params $run/model_cells.txt \
                    --ac $run/model_ac.txt --timing $run/model_timing.txt \
                    --timing-held $run/model_timing_held.txt -o $run/model_params.txt]
} else {
    set blocks [measure parameters parameters.log model-params $run/model_cells.txt \
                    --ac $run/model_ac.txt -o $run/model_params.txt]
}

# MODEL
step iverilog iverilog.log iverilog -g2012 -s model_tb -o $run/model_tb.vvp benches/model_tb.sv model/monsteer.sv
proc record {name codes_args t0} {
    global run python
    step "$name codes" $name.codes.log $python -m measure.cli model-codes {*}$codes_args -o $run/$name.codes
    step "$name model" $name.vvp.log vvp -n $run/model_tb.vvp +model_params=$run/model_params.txt \
        +codes=$run/$name.codes +wave=$run/$name.txt +levels=$run/$name.levels +t0=[expr {$t0 * 1e9}]
}

if {$mode eq "fullscale"} {
    record levels {--levels} 0
    set figures [measure "full scale" fullscale.log model-fullscale $run/levels.levels]
    puts "ifs_ma = [dict get $figures ifs_ma]"
    dict for {key value} $blocks { puts "$key = $value" }
    exit 0
}

# the 128-sample 23.4375 MHz record of the sfdr23 bench, and a 2048-sample record near Nyquist
record model23 {--n 128 --bin 15} $t0_23
set model23 [measure "model sfdr23" model23.log sfdr $run/model23.txt --fin 23.4375e6 --t0 $t0_23 --tone]
set noise [lindex [regexp -inline {noise_v\s+(\S+)} [slurp $run/model_noise.txt]] 1]
if {$noise eq ""} { fail "model_noise.txt holds no noise_v" }
set long_n 2048
set long_bin 977
record nyquist [list --n $long_n --bin $long_bin] $t0_23
set fin [expr {$long_bin * 200e6 / $long_n}]
set nyquist [measure "model near Nyquist" nyquist.log model-sndr $run/nyquist.txt --n $long_n \
                 --fin $fin --t0 $t0_23 --noise $noise]

# TRANSISTORS
simulate sfdr23.sp {sfdr23.txt}
set transistor [measure "transistor sfdr23" sfdr23.log sfdr $run/sfdr23.txt --fin 23.4375e6 --t0 $t0_23 --tone]

# FIGURES
set delta [expr {abs([dict get $model23 sfdr_dbc] - [dict get $transistor sfdr_dbc])}]
puts [format "sfdr23_delta_db = %.4f" $delta]
puts "sndr_db = [dict get $nyquist sndr_db]"

# The agreement row reads SFDR, which the record's quantisation sets at 23.4375 MHz, so the own
# distortion of each (harmonics of the output less the ideal held codes) is printed beside it.
set dist_model [dict get $model23 dist_dbc]
set dist_transistor [dict get $transistor dist_dbc]
puts "dist23_model_dbc = $dist_model"
puts "dist23_transistor_dbc = $dist_transistor"
puts [format "dist23_delta_db = %.4f" [expr {$dist_model - $dist_transistor}]]
puts "sfdr23_model_dbc = [dict get $model23 sfdr_dbc]"
puts "sfdr23_transistor_dbc = [dict get $transistor sfdr_dbc]"
puts "sndr23_model_db = [dict get $model23 sndr_db]"
puts "sndr23_transistor_db = [dict get $transistor sndr_db]"
puts "sndr_noiseless_db = [dict get $nyquist sndr_noiseless_db]"
puts "sfdr_nyquist_dbc = [dict get $nyquist sfdr_dbc]"
puts [format "fin_nyquist_mhz = %.6g" [expr {$fin / 1e6}]]
puts [format "noise_uv = %.4g" [expr {$noise * 1e6}]]
dict for {key value} $blocks { puts "$key = $value" }

# differential output noise density at 1 and 10 MHz, codes 0 and 128
set density [slurp $run/model_noise_density.txt]
foreach code {code0 mid} {
    set pattern "noise_${code}_nv\\s+(\\S+)\\s+(\\S+)"
    if {![regexp $pattern $density -> at_1mhz at_10mhz]} { fail "model_noise_density.txt holds no noise_${code}_nv" }
    foreach value [list $at_1mhz $at_10mhz] {
        if {![string is double -strict $value] || !($value > 0)} { fail "noise density $value at $code is no positive number" }
    }
    puts "noise_${code}_1mhz_nv = $at_1mhz"
    puts "noise_${code}_10mhz_nv = $at_10mhz"
}
puts "model: sndr_db adds the output noise of a .noise run at one operating point (ngspice has no periodic noise); the model's record itself is noiseless"
