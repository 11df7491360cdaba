# FRAME
# The unit array stands upside down at the bottom, its drain edge on top. A channel of Metal3
# tracks above it takes each drain line to its cell, and the 19 columns of the cell row abut above
# the channel, left to right T[14] .. T[0], B[3] .. B[0] (the array's trunk order). clkdrv sits over
# the row's middle, bias beside the array and the row, with the supply straps between them.
set pitch 12.0
set columns 19
set switch_height 20.6
set driver_height 25.0
set array_x 27.4                 ;# drain trunks under the middle of the row
set array_top 168.265
set trunk_x0 106.0               ;# REF, then S[14] .. S[0], SB[3] .. SB[0] at 0.8 um
set level_y0 [expr {$array_top + 1.6}]
set level_pitch 0.9
set row_y [expr {$array_top + 12.0}]
set row_top [expr {$row_y + $switch_height + $driver_height}]
set row_end [expr {$columns * $pitch}]
set clock_gap 4.0
set clock_right 111.8
set spine_ckb 113.0
set spine_ck 115.0
set left_edge -2.0

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical and horizontal wires of width w between two points
proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Metal2 to Metal4 at one place: via2 and via3 side by side on a Metal3 pad
proc up24 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.85}]
    via via2 $x $y
    via via3 $x [expr {$y + 0.6}]
    rect metal4 [expr {$x - 0.25}] [expr {$y + 0.35}] [expr {$x + 0.25}] [expr {$y + 0.85}]
}

proc pad34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

proc net_label {name layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# start from an empty top cell, since earlier runs leave theirs in the same folder
load dac_core
box values -1000um -1000um 1000um 1000um
select area
delete
select clear

# COLUMNS
# column k: its line, switch cell and instance names as in spice/dac_core.spice
set lines {}
for {set i 14} {$i >= 0} {incr i -1} { lappend lines [list "T\[$i\]" "S\[$i\]" cellsw xc$i xd$i] }
foreach i {3 2 1 0} n {8 4 2 1} { lappend lines [list "B\[$i\]" "SB\[$i\]" cellsw$n xcb$i xdb$i] }

proc column_x {k} { global pitch; return [expr {$k * $pitch + $pitch / 2.0}] }
proc trunk_x {i} { global trunk_x0; return [expr {$trunk_x0 + 0.8 * $i}] }
proc level_y {i} { global level_y0 level_pitch; return [expr {$level_y0 + $level_pitch * $i}] }

# BLOCKS
place csarray xarr $array_x [expr {$array_top - 18.545}] v
set k 0
foreach line $lines {
    lassign $line d s cell switch driver
    place $cell $switch [expr {$k * $pitch}] $row_y
    place swdrv $driver [expr {$k * $pitch}] [expr {$row_y + $switch_height}]
    incr k
}
set clock_y [expr {$row_top + $clock_gap + 16.6}]
place clkdrv xclk [expr {$clock_right - 25.08}] $clock_y

# rails of the row, in the core's frame
set rail(avss_sw) [list [expr {$row_y + 0.4}] [expr {$row_y + 1.9}]]
set rail(vcas) [list [expr {$row_y + 2.3}] [expr {$row_y + 3.3}]]
set rail(iop) [list [expr {$row_y + 14.0}] [expr {$row_y + 16.0}]]
set rail(ion) [list [expr {$row_y + 17.0}] [expr {$row_y + 19.0}]]
set driver_y [expr {$row_y + $switch_height}]
foreach {name y1 y2} {vlo 1.9 3.1 avdd 3.4 5.4 ckb 11.6 12.1 ck 12.35 12.65 avss_drv 12.9 14.4 dvdd 23.5 23.9 dvss 24.2 24.6} {
    set rail($name) [list [expr {$driver_y + $y1}] [expr {$driver_y + $y2}]]
}
proc rail_mid {name} { global rail; return [expr {([lindex $rail($name) 0] + [lindex $rail($name) 1]) / 2.0}] }

# DRAIN LINES
# Each line rises on Metal2 from its trunk to a track of its own, runs on Metal3 to its column and
# rises on Metal2 into the switch cell. Lines left of the middle take the low tracks from the left,
# lines right of it from the right, so no two tracks share a place; T[5]'s trunk is under its cell.
set k 0
foreach line $lines {
    lassign $line d s
    set xt [trunk_x [expr {$k + 1}]]
    set xc [column_x $k]
    if {abs($xt - $xc) < 0.01} {
        vwire metal2 $xc $array_top [expr {$row_y - 1.0}] 0.3
        vwire metal2 $xc [expr {$row_y - 1.0}] [expr {$row_y + 0.4}] 0.6
        set label_y [expr {$row_y - 0.5}]
    } else {
        set level [expr {$xc < $xt ? 2 + $k : 2 + ($columns - 1 - $k)}]
        set y [level_y $level]
        vwire metal2 $xt $array_top [expr {$y + 0.2}] 0.3
        hwire metal3 $y [expr {min($xt, $xc) - 0.2}] [expr {max($xt, $xc) + 0.2}] 0.4
        via via2 $xt $y
        via via2 $xc $y
        rect metal2 [expr {$xc - 0.3}] [expr {$y - 0.2}] [expr {$xc + 0.3}] [expr {$row_y + 0.4}]
        set label_y [expr {$y + 0.5}]
    }
    net_label $s metal2 $xc $label_y
    incr k
}

# VBN and REF leave the array on the two lowest tracks, towards bias
set vbn_x [expr {$array_x - 7.6}]
set vbn_y [level_y 0]
set ref_y [level_y 1]
vwire metal2 $vbn_x $array_top [expr {$vbn_y + 0.2}] 0.4
via via2 $vbn_x $vbn_y
vwire metal2 [trunk_x 0] $array_top [expr {$ref_y + 0.2}] 0.3
via via2 [trunk_x 0] $ref_y

# AVSS
# Metal5 straps at the column edges join the switch cells' and the drivers' AVSS rails; over the
# array they come down onto its Metal5 bar.
set bar_y1 [expr {$array_top - 2.0}]
for {set b 1} {$b < $columns} {incr b} {
    set x [expr {$b * $pitch}]
    set y1 [expr {[lindex $rail(avss_sw) 0]}]
    if {$x > $array_x - 5.4 + 1.0 && $x < $array_x + 76.8 - 1.0} { set y1 $bar_y1 }
    vwire metal5 $x $y1 [lindex $rail(avss_drv) 1] 1.0
    foreach name {avss_sw avss_drv} {
        set y [rail_mid $name]
        rect via3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        rect via4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
}

# CLOCK SPINE
# CK and CKB leave clkdrv at its right edge and come down the middle column to the row's rails, so
# the 9 cells on either side see the same wire.
set ck_y [expr {$clock_y + 1.0}]
set ckb_y [expr {$clock_y - 1.0}]
hwire metal3 $ck_y $clock_right [expr {$spine_ck + 0.2}] 0.5
hwire metal3 $ckb_y $clock_right [expr {$spine_ckb + 0.2}] 0.5
pad34 $spine_ck $ck_y
pad34 $spine_ckb $ckb_y
vwire metal4 $spine_ck [expr {[rail_mid ck] - 0.15}] [expr {$ck_y + 0.25}] 0.4
vwire metal4 $spine_ckb [expr {[rail_mid ckb] - 0.15}] [expr {$ckb_y + 0.25}] 0.4
via via3 $spine_ck [rail_mid ck]
via via3 $spine_ckb [rail_mid ckb]
net_label CK metal4 $spine_ck [expr {$row_top + 1.0}]
net_label CKB metal4 $spine_ckb [expr {$row_top + 1.0}]

# clkdrv's supplies down to the row's rails at free column edges
set clock_left [expr {$clock_right - 25.08}]
set dvdd_x [expr {$clock_left - 1.7}]
set dvss_x [expr {$clock_left - 2.9}]
set clk_x [expr {$clock_left - 2.7}]
set avss_x 120.0
set avdd_x 121.9
# DVDD pin at the bottom left, DVSS at the middle left
hwire metal2 [expr {$clock_y - 16.4}] [expr {$dvdd_x - 0.25}] [expr {$clock_left + 0.4}] 0.4
up24 $dvdd_x [expr {$clock_y - 16.4}]
vwire metal4 $dvdd_x [expr {[rail_mid dvdd] - 0.15}] [expr {$clock_y - 16.4 + 0.85}] 0.6
pad34 $dvdd_x [rail_mid dvdd]
hwire metal2 [expr {$clock_y - 0.1}] [expr {$dvss_x - 0.25}] [expr {$clock_left + 0.4}] 0.8
up24 $dvss_x [expr {$clock_y - 0.1}]
vwire metal4 $dvss_x [expr {[rail_mid dvss] - 0.15}] [expr {$clock_y + 0.75}] 0.6
pad34 $dvss_x [rail_mid dvss]
# AVDD at the top right, AVSS at the middle right
hwire metal2 [expr {$clock_y + 16.4}] [expr {$clock_right - 1.0}] [expr {$avdd_x + 0.25}] 0.4
up24 $avdd_x [expr {$clock_y + 16.4}]
vwire metal4 $avdd_x [expr {[rail_mid avdd] - 0.25}] [expr {$clock_y + 16.4 + 0.85}] 0.5
pad34 $avdd_x [rail_mid avdd]
hwire metal2 $clock_y [expr {$clock_right - 0.4}] [expr {$avss_x + 0.25}] 1.0
up24 $avss_x $clock_y
vwire metal4 $avss_x [rail_mid avss_drv] [expr {$clock_y + 0.85}] 0.6

# CODE LINES
# T and B enter at the top edge on Metal4, over clkdrv where they pass it, and step down to each
# driver's D pin on Metal2 just above the row.
set top_edge [expr {$clock_y + 16.6 + 1.0}]
set step_y [expr {$row_top + 1.0}]
set k 0
foreach line $lines {
    lassign $line d
    set x [column_x $k]
    vwire metal2 $x [expr {$row_top - 0.4}] [expr {$step_y + 0.25}] 0.4
    up24 $x $step_y
    vwire metal4 $x [expr {$step_y + 0.35}] $top_edge 0.4
    port_label $d metal4 [expr {$x - 0.2}] [expr {$top_edge - 0.4}] [expr {$x + 0.2}] $top_edge
    incr k
}

# CLK from the top edge to clkdrv's input
set clk_y [expr {$clock_y + 4.0}]
hwire metal3 $clk_y [expr {$clk_x - 0.25}] [expr {$clock_left + 0.4}] 0.5
pad34 $clk_x $clk_y
vwire metal4 $clk_x $clk_y $top_edge 0.5
port_label CLK metal4 [expr {$clk_x - 0.25}] [expr {$top_edge - 0.4}] [expr {$clk_x + 0.25}] $top_edge

# OUTPUTS
# IOP and ION leave the row's Metal4 rails at its left end
foreach name {iop ion} port {IOP ION} {
    lassign $rail($name) y1 y2
    port_label $port metal4 $left_edge $y1 0.0 $y2
}


# a via from x1 to x2 over the middle of a wire from y1 to y2, at most 1 um tall
proc via_band {layer x1 x2 y1 y2} {
    set h [expr {min(0.5, ($y2 - $y1) / 2.0 - 0.1)}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Metal3 that crosses the straps: the free part of a port's height at a strap is where its pad can go
set crossing {}
proc crossing {net x1 x2 y1 y2} {
    global crossing
    lappend crossing [list $net $x1 $x2 $y1 $y2]
}

proc free_span {net xa xb y1 y2} {
    global crossing
    # the net's own Metal3 close by joins the pad, since it must not stand just beside it
    foreach c $crossing {
        lassign $c other cx1 cx2 cy1 cy2
        if {$other ne $net || $cx2 < $xa - 0.3 || $cx1 > $xb + 0.3} continue
        if {$cy2 + 0.3 > $y1 && $cy1 - 0.3 < $y2} {
            set y1 [expr {min($y1, $cy1)}]
            set y2 [expr {max($y2, $cy2)}]
        }
    }
    set spans [list [list $y1 $y2]]
    foreach c $crossing {
        lassign $c other cx1 cx2 cy1 cy2
        if {$other eq $net || $cx2 < $xa - 0.3 || $cx1 > $xb + 0.3} continue
        set next {}
        foreach span $spans {
            lassign $span a b
            if {$cy2 + 0.3 <= $a || $cy1 - 0.3 >= $b} { lappend next $span; continue }
            if {$cy1 - 0.3 > $a} { lappend next [list $a [expr {$cy1 - 0.3}]] }
            if {$cy2 + 0.3 < $b} { lappend next [list [expr {$cy2 + 0.3}] $b] }
        }
        set spans $next
    }
    set best {}
    foreach span $spans {
        lassign $span a b
        if {$b - $a >= 0.5 && ($best eq "" || $b - $a > [lindex $best 1] - [lindex $best 0])} { set best $span }
    }
    if {$best eq ""} { error "no free Metal3 at the strap for the port's pad ($xa..$xb, $y1..$y2)" }
    return $best
}

# SUPPLY STRAPS
# Metal4 straps between the row's right end and bias, from the bottom edge to the top edge. The
# array's AVSS bars come onto the AVSS strap on Metal5, since the whole output current returns there.
set strap(AVSS) {229.0 232.0}
set strap(AVDD) {233.0 236.0}
set strap(DVDD) {237.0 238.2}
set strap(DVSS) {239.0 240.2}
foreach net {AVSS AVDD DVDD DVSS} {
    lassign $strap($net) x1 x2
    rect metal4 $x1 0 $x2 $top_edge
    port_label $net metal4 $x1 [expr {$top_edge - 0.4}] $x2 $top_edge
}
proc strap_via {net y1 y2} {
    global strap
    lassign $strap($net) x1 x2
    via_band via3 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y1 $y2
}
set supply_rails {avss_sw AVSS avss_drv AVSS avdd AVDD dvdd DVDD dvss DVSS}
foreach {y1 y2 y3} [list 0 2.0 7.0 $bar_y1 $array_top [expr {$array_top - 7.0}]] {
    rect metal5 [expr {$array_x + 76.6}] $y1 [lindex $strap(AVSS) 1] $y2
    rect metal5 122.0 $y1 [lindex $strap(AVSS) 1] $y3
    lassign $strap(AVSS) x1 x2
    rect via4 [expr {$x1 + 0.3}] [expr {min($y1, $y3) + 0.3}] [expr {$x2 - 0.3}] [expr {max($y1, $y3) - 0.3}]
}

foreach {name net} $supply_rails {
    lassign $rail($name) y1 y2
    rect metal3 $row_end $y1 [lindex $strap($net) 1] $y2
    strap_via $net $y1 $y2
    crossing $net $row_end [lindex $strap($net) 1] $y1 $y2
}

# BIAS
# Every port of bias is on its left edge. Nets arrive on Metal3 (the row's rails, the channel's
# tracks), change height on a Metal4 jog of their own, and enter bias on Metal2, which nothing else
# uses between the row and bias, so no two arrivals cross on one layer.
set bias_x 254.0
set strap(PD) {241.0 242.2}
set strap(IREF) {243.0 244.2}
set strap(VLO) {245.0 246.2}
set strap(VCAS) {247.0 248.2}
set strap(VBN) {249.0 250.2}
set strap(REF) {251.0 252.2}

# bias's ports and lower left corner in um, from its drawn cell
proc read_pins {cell} {
    set f [open $cell.mag]
    set unit 0.01
    set x0 1e9
    set y0 1e9
    set pins {}
    while {[gets $f line] >= 0} {
        set w [split [regsub -all { +} [string trim $line] " "] " "]
        switch -- [lindex $w 0] {
            magscale { set unit [expr {0.01 * [lindex $w 1] / double([lindex $w 2])}] }
            rect {
                set x0 [expr {min($x0, [lindex $w 1])}]
                set y0 [expr {min($y0, [lindex $w 2])}]
            }
            flabel {
                if {[lindex $w 1] eq "metal3"} { dict set pins [lindex $w end] [lrange $w 2 5] }
            }
        }
    }
    close $f
    dict for {name box} $pins {
        dict set pins $name [lmap v $box {expr {$v * $unit}}]
    }
    return [list [expr {$x0 * $unit}] [expr {$y0 * $unit}] $pins]
}
lassign [read_pins bias] bias_x0 bias_y0 bias_pins
place bias xbias [expr {$bias_x - $bias_x0}] [expr {0.0 - $bias_y0}]

proc pin_y {net} {
    global bias_pins bias_y0
    if {![dict exists $bias_pins $net]} { error "bias has no Metal3 port $net" }
    lassign [dict get $bias_pins $net] x1 y1 x2 y2
    return [list [expr {$y1 - $bias_y0}] [expr {$y2 - $bias_y0}]]
}

# from a strap or jog into the port: a Metal3 pad with via3 and via2 side by side where no arrival
# crosses, Metal2 across, via2 onto a Metal3 pad that overlaps the port
proc enter_bias {net} {
    global strap bias_x
    lassign $strap($net) xa xb
    lassign [pin_y $net] y1 y2
    lassign [free_span $net $xa $xb $y1 $y2] p1 p2
    set m [expr {($xa + $xb) / 2.0}]
    rect metal3 $xa $p1 $xb $p2
    via_band via3 [expr {$xa + 0.1}] [expr {$m - 0.1}] $p1 $p2
    via_band via2 [expr {$m + 0.1}] [expr {$xb - 0.1}] $p1 $p2
    rect metal2 $m $y1 [expr {$bias_x - 0.1}] $y2
    rect metal3 [expr {$bias_x - 0.7}] $y1 [expr {$bias_x + 0.3}] $y2
    via_band via2 [expr {$bias_x - 0.6}] [expr {$bias_x - 0.2}] $y1 $y2
}

# a Metal3 arrival at y1..y2 ending on the jog of net, which then spans it and the port
proc arrive {net y1 y2} {
    global strap reach
    lassign $strap($net) xa xb
    via_band via3 [expr {$xa + 0.1}] [expr {$xb - 0.1}] $y1 $y2
    lappend reach($net) $y1 $y2
}

proc jog {net} {
    global strap reach
    lassign $strap($net) xa xb
    set ys [concat $reach($net) [pin_y $net]]
    rect metal4 $xa [tcl::mathfunc::min {*}$ys] $xb [tcl::mathfunc::max {*}$ys]
}

foreach net {VLO VCAS VBN REF} { set reach($net) {} }

# VLO and VCAS along the row, from its right end
proc from_row {name net} {
    global rail row_end strap
    lassign $rail($name) y1 y2
    rect metal3 $row_end $y1 [lindex $strap($net) 1] $y2
    crossing $net $row_end [lindex $strap($net) 1] $y1 $y2
    arrive $net $y1 $y2
    net_label $net metal3 [expr {$row_end + 0.5}] [expr {($y1 + $y2) / 2.0}]
}
from_row vlo VLO
from_row vcas VCAS

# VBN and REF on their tracks from the array
hwire metal3 $vbn_y [expr {$vbn_x - 0.2}] [lindex $strap(VBN) 1] 0.4
crossing VBN $vbn_x [lindex $strap(VBN) 1] [expr {$vbn_y - 0.2}] [expr {$vbn_y + 0.2}]
arrive VBN [expr {$vbn_y - 0.2}] [expr {$vbn_y + 0.2}]
hwire metal3 $ref_y [expr {[trunk_x 0] - 0.2}] [lindex $strap(REF) 1] 0.4
crossing REF [trunk_x 0] [lindex $strap(REF) 1] [expr {$ref_y - 0.2}] [expr {$ref_y + 0.2}]
arrive REF [expr {$ref_y - 0.2}] [expr {$ref_y + 0.2}]
net_label VBN metal3 [expr {$vbn_x + 1.0}] $vbn_y
net_label REF metal3 [expr {[trunk_x 0] + 0.5}] $ref_y

# PD and IREF from the top edge
foreach net {PD IREF} {
    lassign $strap($net) x1 x2
    set reach($net) [list $top_edge]
    port_label $net metal4 $x1 [expr {$top_edge - 0.4}] $x2 $top_edge
}

foreach net {VLO VCAS VBN REF PD IREF} { jog $net }
foreach net {AVSS AVDD DVDD DVSS PD IREF VLO VCAS VBN REF} { enter_bias $net }

save dac_core
quit -noprompt
