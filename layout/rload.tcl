# STALE CELLS
# Magic would load a segment cell left by an earlier run and paint the new one over it.
foreach old [glob -nocomplain rload_*.mag rload_*.gds] { file delete $old }

# GRID
# Ten rppd segments side by side, bodies vertical: a dummy at each end and the four segments of
# each load in the order P N N P P N N P between them, so both loads share one centroid. Every top
# head lands on the AVDD plate, every bottom head drops on Metal2 to its own output bus.
set order {D P N N P P N N P D}
set seg_w 5.0               ;# one segment: a quarter of the 20 um load
set seg_l 3.58
set pitch 6.0
set margin 1.0
set width [expr {2 * $margin + [llength $order] * $pitch - ($pitch - $seg_w)}]
set y_seg 11.0              ;# centre of every body
set head_in 1.845           ;# the generator's head Metal2, from the body's centre
set head_out 2.215

# Each output bus carries up to 4 mA (full scale on one side); at the kit's 2 mA/um on Metal2 to
# Metal4 that asks for 2 um, and 3 um is drawn.
set outn_bus {0.0 3.0}
set outp_bus {3.6 6.6}
set avdd_bus {14.0 17.0}
set height [lindex $avdd_bus 1]
set port_w 3.0

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [snap $xa]um [snap $ya]um [snap $xb]um [snap $yb]um
    paint $layer
}

proc seg_x {i} {
    global margin pitch seg_w
    return [expr {$margin + $i * $pitch + $seg_w / 2.0}]
}

# SEGMENTS
# Magic writes no EXTBlock (111/0) for rppd, and without it the resistor is no device. So the
# generator's segment goes out to GDS once, gets its EXTBlock there, and comes back as a read-only
# cell that keeps its GDS layers. The ten instances of it therefore stay cells in rload.
load rload_seg_drawn
box values 0 0 0 0
set p [sg13g2::rppd_defaults]
dict set p w $seg_w
dict set p l $seg_l
dict set p guard 0
dict set p bar 0
dict set p doports 0
sg13g2::rppd_draw $p
save rload_seg_drawn
gds write rload_seg_drawn.gds
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python ../../layout/rload_extblock.py rload_seg_drawn.gds rload_seg.gds rload_seg
gds readonly true
gds read [file normalize rload_seg.gds]

load rload
box values 0 0 0 0
for {set i 0} {$i < [llength $order]} {incr i} {
    getcell rload_seg child 0 0 parent [snap [seg_x $i]]um [snap $y_seg]um
}

# AVDD BODY WELL
# The schematic returns the poly's body to AVDD, so the segments sit in one AVDD NWell with its tap
# under the AVDD plate.
set x_last [expr {$width - $margin}]
set y_tap [expr {[lindex $avdd_bus 0] + 0.9}]
rect nwell [expr {$margin - 0.9}] [expr {$y_seg - $head_out - 1.2}] [expr {$x_last + 0.9}] [expr {$y_tap + 0.9}]
rect hvnsc $margin [expr {$y_tap - 0.15}] $x_last [expr {$y_tap + 0.15}]
rect hvnsd [expr {$margin - 0.07}] [expr {$y_tap - 0.22}] [expr {$x_last + 0.07}] [expr {$y_tap + 0.22}]
rect metal1 [expr {$margin - 0.05}] [expr {$y_tap - 0.2}] [expr {$x_last + 0.05}] [expr {$y_tap + 0.2}]
rect via1 [expr {$margin + 0.1}] [expr {$y_tap - 0.1}] [expr {$x_last - 0.1}] [expr {$y_tap + 0.1}]

# AVDD
# Metal2 plate over every top head up to the tap, Metal3 bus over it, joined by via2 fields
set y_top_head [expr {$y_seg + $head_in}]
rect metal2 0 $y_top_head $width $height
rect metal3 0 [lindex $avdd_bus 0] $width $height
for {set i 0} {$i < [llength $order]} {incr i} {
    set x [seg_x $i]
    rect via2 [expr {$x - $seg_w / 2 + 0.3}] [expr {[lindex $avdd_bus 0] + 1.4}] [expr {$x + $seg_w / 2 - 0.3}] [expr {$height - 0.3}]
}

# DUMMIES
# shorted to AVDD on Metal2 from head to head
foreach i [lsearch -all $order D] {
    set x [seg_x $i]
    rect metal2 [expr {$x - $seg_w / 2 + 0.07}] [expr {$y_seg - $head_out}] [expr {$x + $seg_w / 2 - 0.07}] $y_top_head
}

# OUTPUTS
# Each bottom head drops on a Metal2 strap as wide as the segment to its bus; the OUTN straps pass
# under the OUTP bus.
foreach i [lsearch -all -not $order D] {
    set x [seg_x $i]
    set bus [expr {[lindex $order $i] eq "P" ? $outp_bus : $outn_bus}]
    rect metal2 [expr {$x - $seg_w / 2 + 0.07}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + $seg_w / 2 - 0.07}] [expr {$y_seg - $head_in}]
    rect via2 [expr {$x - $seg_w / 2 + 0.3}] [expr {[lindex $bus 0] + 0.3}] [expr {$x + $seg_w / 2 - 0.3}] [expr {[lindex $bus 1] - 0.3}]
}
rect metal3 0 [lindex $outn_bus 0] $width [lindex $outn_bus 1]
rect metal3 0 [lindex $outp_bus 0] $width [lindex $outp_bus 1]

# Both outputs reach the bottom edge on Metal4, OUTP left and OUTN right of the centre line. OUTP's
# drop crosses the OUTN bus with no via there.
set x_mid [expr {$width / 2.0}]
set x_outp [expr {$x_mid - 4.5}]
set x_outn [expr {$x_mid + 4.5}]
foreach {x bus} [list $x_outp $outp_bus $x_outn $outn_bus] {
    rect metal4 [expr {$x - $port_w / 2}] 0 [expr {$x + $port_w / 2}] [lindex $bus 1]
    rect via3 [expr {$x - $port_w / 2 + 0.3}] [expr {[lindex $bus 0] + 0.3}] [expr {$x + $port_w / 2 - 0.3}] [expr {[lindex $bus 1] - 0.3}]
}

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}
port_label AVDD metal3 0 [expr {$height - 0.5}] $width $height
port_label OUTP metal4 [expr {$x_outp - $port_w / 2}] 0 [expr {$x_outp + $port_w / 2}] 0.5
port_label OUTN metal4 [expr {$x_outn - $port_w / 2}] 0 [expr {$x_outn + $port_w / 2}] 0.5

# TOP CELL
# everything but the read-only segments is painted in the top cell itself
save rload
load rload_seg
save rload_seg
quit -noprompt
