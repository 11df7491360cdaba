# GRID
set cols 18                 ;# active places, dummy ring outside
set rows 16
set pitch_x 4.2
set slot_pitch 0.55         ;# drain tracks in the channel under each row
set slot_top -2.4
set unit_w 4
set unit_l 2
set avss_half 1.7           ;# AVSS Metal3 over each row
set strap_half 1.2          ;# AVSS Metal5 over each column
set bar_width 2.0

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# PLACEMENT
# Quadrant offsets (i, j) count from the array centre. Each place has three mirror images, so every
# line that takes a place in the upper right quadrant gets all four.
set centre {
    {0 0 REF REF REF REF}
    {0 1 REF REF REF REF}
    {1 0 SB[3] SB[3] SB[3] SB[3]}
    {1 1 SB[3] SB[3] SB[3] SB[3]}
    {2 0 SB[2] SB[2] SB[2] SB[2]}
    {2 1 SB[1] SB[0] SB[1] DUMMY}
}
set row_pitch_est 9.6        ;# the row pitch follows from the tracks placed below; the order needs only the aspect
set places {}
for {set i 0} {$i < $cols / 2} {incr i} {
    for {set j 0} {$j < $rows / 2} {incr j} {
        if {$i < 3 && $j < 2} continue
        set dx [expr {($i + 0.5) * $pitch_x}]
        set dy [expr {($j + 0.5) * $row_pitch_est}]
        lappend places [list [expr {$dx * $dx + $dy * $dy}] $i $j]
    }
}
set places [lsort -real -index 0 $places]

# The places farthest out stay dummies. The rest go to the unary lines in a snake over the distance
# order, so every line gets one place from each quarter of the distance range and the same rank sum,
# which balances the quadratic part of a gradient.
set unary_places [lrange $places 0 59]
set quadrant {}
foreach place $centre {
    lassign $place i j q1 q2 q3 q4
    dict set quadrant $i,$j [list $q1 $q2 $q3 $q4]
}
set rank 0
foreach place $unary_places {
    lassign $place d i j
    set group [expr {$rank / 15}]
    set k [expr {$rank % 15}]
    if {$group % 2} { set k [expr {14 - $k}] }
    dict set quadrant $i,$j [lrepeat 4 "S\[$k\]"]
    incr rank
}

# net of every active place (c, r); the ring and spare places are dummies
set half_c [expr {$cols / 2}]
set half_r [expr {$rows / 2}]
for {set c 0} {$c < $cols} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        set right [expr {$c >= $half_c}]
        set upper [expr {$r >= $half_r}]
        set i [expr {$right ? $c - $half_c : $half_c - 1 - $c}]
        set j [expr {$upper ? $r - $half_r : $half_r - 1 - $r}]
        set q [expr {$upper ? ($right ? 0 : 1) : ($right ? 3 : 2)}]
        set net(${c},$r) DUMMY
        if {[dict exists $quadrant $i,$j]} {
            set net(${c},$r) [lindex [dict get $quadrant $i,$j] $q]
        }
    }
}
for {set c -1} {$c <= $cols} {incr c} {
    set net(${c},-1) DUMMY
    set net(${c},$rows) DUMMY
}
for {set r 0} {$r < $rows} {incr r} {
    set net(-1,$r) DUMMY
    set net(${cols},$r) DUMMY
}

# drain trunks at the right edge, in port order
set trunks {REF}
for {set k 14} {$k >= 0} {incr k -1} { lappend trunks "S\[$k\]" }
for {set k 3} {$k >= 0} {incr k -1} { lappend trunks "SB\[$k\]" }

# tracks under each row: one per line that has a unit in the row
set max_slots 0
for {set r -1} {$r <= $rows} {incr r} {
    set present {}
    for {set c -1} {$c <= $cols} {incr c} {
        if {$net($c,$r) ne "DUMMY" && [lsearch -exact $present $net($c,$r)] < 0} {
            lappend present $net($c,$r)
        }
    }
    set slots($r) [lsort -command {apply {{a b} {
        upvar #0 trunks t
        expr {[lsearch -exact $t $a] - [lsearch -exact $t $b]}
    }}} $present]
    set max_slots [expr {max($max_slots, [llength $slots($r)])}]
}

# The lowest track's via must clear the next row's source and drain Metal2 (top at 1.875)
# and the next row's AVSS Metal3 by the 0.21 um spacing.
set pitch_y [snap [expr {-$slot_top + ($max_slots - 1) * $slot_pitch + 0.15 + 0.21 + 1.875 + 0.01}]]

proc xc {c} { global pitch_x; return [expr {$c * $pitch_x}] }
proc yc {r} { global pitch_y; return [expr {$r * $pitch_y}] }
proc slot_y {r s} { global slot_top slot_pitch; return [expr {[yc $r] + $slot_top - $s * $slot_pitch}] }

# UNIT CELLS
# hv NMOS with the gate contact on top only, a substrate tap beside the source and the source on
# Metal3 through Via2. The dummy also ties gate and drain to AVSS.
proc draw_unit {name dummy} {
    global unit_w unit_l
    load $name
    box values 0 0 0 0
    set p [sg13g2::sg13_hv_nmos_defaults]
    dict set p w $unit_w
    dict set p l $unit_l
    dict set p guard 0
    dict set p botc 0
    dict set p viagate 0
    dict set p doports 0
    sg13g2::sg13_hv_nmos_draw $p

    # substrate tap
    box values 1.80um -1.80um 2.16um 1.60um
    sg13g2::hvsubconn_draw
    rect metal1 1.04 -1.50 2.16 1.30
    rect via2 1.09 -1.60 1.29 1.60

    if {$dummy} {
        rect metal1 0.50 2.045 1.34 2.205
        rect metal1 1.04 1.70 1.34 2.205
        rect via2 -1.29 -1.60 -1.09 1.60
    } else {
        rect metal1 -0.20 2.10 0.20 2.55
    }
    save $name
}

draw_unit csunit 0
draw_unit csdummy 1

# ARRAY
load csarray_h
set x_first [xc -1]
set x_last [xc $cols]
set slot_low [expr {$slot_top - ($max_slots - 1) * $slot_pitch - 0.2}]
set y_bottom [expr {[yc -1] + $slot_low - 2.5}]
set y_top [expr {[yc $rows] + 5.0}]
set bus_x0 [expr {$x_last + 3.0}]
set vbn_x [expr {$x_first - 3.2}]

for {set r -1} {$r <= $rows} {incr r} {
    set y [yc $r]

    # AVSS on Metal3 over the row, gate line VBN on Metal1 above it
    rect metal3 [expr {$x_first - 1.5}] [expr {$y - $avss_half}] [expr {$x_last + 1.5}] [expr {$y + $avss_half}]
    rect metal1 [expr {$vbn_x - 0.3}] [expr {$y + 2.5}] [expr {$x_last + 1.4}] [expr {$y + 2.9}]
    rect via1 [expr {$vbn_x - 0.1}] [expr {$y + 2.6}] [expr {$vbn_x + 0.1}] [expr {$y + 2.8}]

    for {set c -1} {$c <= $cols} {incr c} {
        set x [xc $c]
        set d $net($c,$r)
        if {$d eq "DUMMY"} {
            getcell csdummy child 0 0 parent ${x}um ${y}um
        } else {
            getcell csunit child 0 0 parent ${x}um ${y}um
        }

        # AVSS up to the Metal5 straps
        rect via3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect via4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]

        # drain down to its line's track
        if {$d ne "DUMMY"} {
            set s [lsearch -exact $slots($r) $d]
            set ys [slot_y $r $s]
            rect metal2 [expr {$x - 1.29}] [expr {$ys - 0.15}] [expr {$x - 1.09}] [expr {$y - 1.9}]
            rect via2 [expr {$x - 1.29}] [expr {$ys - 0.1}] [expr {$x - 1.09}] [expr {$ys + 0.1}]
        }
    }

    # tracks from the leftmost unit of each line to its trunk
    set s 0
    foreach d $slots($r) {
        set ys [slot_y $r $s]
        set first $cols
        for {set c $cols} {$c >= -1} {incr c -1} {
            if {$net($c,$r) eq $d} { set first $c }
        }
        set xt [expr {$bus_x0 + [lsearch -exact $trunks $d] * 0.8}]
        rect metal3 [expr {[xc $first] - 1.34}] [expr {$ys - 0.15}] [expr {$xt + 0.15}] [expr {$ys + 0.15}]
        rect via2 [expr {$xt - 0.1}] [expr {$ys - 0.1}] [expr {$xt + 0.1}] [expr {$ys + 0.1}]
        if {![info exists trunk_top($d)] || $ys + 0.15 > $trunk_top($d)} {
            set trunk_top($d) [expr {$ys + 0.15}]
        }
        incr s
    }
}

# drain trunks on Metal2, down to the bottom edge
foreach d $trunks {
    set xt [expr {$bus_x0 + [lsearch -exact $trunks $d] * 0.8}]
    rect metal2 [expr {$xt - 0.15}] $y_bottom [expr {$xt + 0.15}] $trunk_top($d)
}

# VBN trunk on the left
rect metal2 [expr {$vbn_x - 0.2}] $y_bottom [expr {$vbn_x + 0.2}] [expr {[yc $rows] + 2.9}]

# AVSS on Metal5: a strap over every column, bars below and above the array
for {set c -1} {$c <= $cols} {incr c} {
    set x [xc $c]
    rect metal5 [expr {$x - $strap_half}] $y_bottom [expr {$x + $strap_half}] $y_top
}
rect metal5 [expr {$x_first - $strap_half}] $y_bottom [expr {$x_last + $strap_half}] [expr {$y_bottom + $bar_width}]
rect metal5 [expr {$x_first - $strap_half}] [expr {$y_top - $bar_width}] [expr {$x_last + $strap_half}] $y_top

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}
port_label AVSS metal5 [expr {$x_first - $strap_half}] $y_bottom [expr {$x_first + $strap_half}] [expr {$y_bottom + $bar_width}]
port_label VBN metal2 [expr {$vbn_x - 0.2}] $y_bottom [expr {$vbn_x + 0.2}] [expr {$y_bottom + 0.4}]
foreach d $trunks {
    set xt [expr {$bus_x0 + [lsearch -exact $trunks $d] * 0.8}]
    port_label $d metal2 [expr {$xt - 0.15}] $y_bottom [expr {$xt + 0.15}] [expr {$y_bottom + 0.4}]
}
save csarray_h

# GEOMETRY FOR THE SOURCE-LINE NETWORK
# layout/csarray_rnet.py rebuilds the AVSS path from these figures (um), so they must follow the
# drawing above.
set geom [open csarray.geom w]
puts $geom "pitch_x $pitch_x"
puts $geom "pitch_y $pitch_y"
puts $geom "row_line_width [expr {2 * $avss_half}]"
puts $geom "source_via2 0.2 3.2"
puts $geom "stack_via 1.0 1.0"
puts $geom "strap_width [expr {2 * $strap_half}]"
puts $geom "bar_width $bar_width"
puts $geom "bottom_bar_y [expr {$y_bottom + $bar_width / 2}]"
puts $geom "top_bar_y [expr {$y_top - $bar_width / 2}]"
puts $geom "avss_port_column -1"
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $cols} {incr c} {
        puts $geom "unit $c $r $net($c,$r)"
    }
}
close $geom

# FLAT CELL
# flattened because the configurations read one .mag
flatten csarray
load csarray
save csarray
quit -noprompt
