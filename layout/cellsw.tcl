# FRAME
set width 12.0
set height 20.6
set axis 6.0                ;# the switch pair mirrors about this line
set avss_rail {0.40 1.90}
set vcas_rail {2.30 3.30}
set tap_band {0.95 1.35}
set iop_rail {14.00 16.00}
set ion_rail {17.00 19.00}
set cas_top 13.0            ;# every cascode ends here, under the pair's common node
set cn_strap {13.35 13.65}
set pair_bottom 14.0
set pair_x 4.0              ;# MSP's centre, on the GP pin; MSN mirrors it
set load_x 2.2              ;# MLP's centre; MLN mirrors it
set vcas_x 3.6              ;# VCAS drops, mirrored

set plate_x 2.6             ;# inner edge of GP's balance plate; GN's mirrors it

# per cell: cascode finger width and fingers, switch finger width and fingers, gate load width,
# balance plate width and height
set cells {
    cellsw  {10 4 5 2 0 0 0}
    cellsw8 {10 2 5 1 2.4 2.3 2.1}
    cellsw4 {10 1 2.5 1 3.6 2.3 2.0}
    cellsw2 {5 1 1.25 1 4.2 2.05 2.0}
    cellsw1 {2.5 1 0.625 1 4.5 1.9 2.0}
}

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# via stack from metal1 (or metal2) up to metal3 at one point
proc via12 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via23 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# DEVICES
# One hv NMOS a cell, gate contacts on one side only and no gate vias, so the other side stays free
# for the source and drain metal. Returns the channel's box in the device's own frame.
proc draw_device {name w l nf top} {
    file delete $name.mag
    load $name
    box values 0 0 0 0
    set p [sg13g2::sg13_hv_nmos_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc $top
    dict set p botc [expr {1 - $top}]
    dict set p viagate 0
    dict set p doports 0
    sg13g2::sg13_hv_nmos_draw $p
    save $name
    select top cell
    select area hvnmos
    set channel [select bbox]
    select clear
    return $channel
}

# Places a device so that its channel's lower left corner lands on (x0, y0). Returns the x of its
# source and drain columns, left to right, and the channel's bottom and top.
proc place {name channel l nf x0 y0 {orient 0}} {
    lassign $channel cx0 cy0 cx1 cy1
    set dx [expr {$x0 - $cx0}]
    set dy [expr {$y0 - $cy0}]
    if {$orient eq "h"} {
        set dx [expr {$x0 + $cx1}]
    }
    getcell $name $orient child 0 0 parent [snap $dx]um [snap $dy]um
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x0 - 0.19 + $k * $pitch}]
    }
    return [list $columns $y0 [expr {$y0 + $cy1 - $cy0}]]
}

proc channel_width {l nf} {
    return [expr {$nf * $l + ($nf - 1) * 0.38}]
}

# CELL
proc draw_cell {cell sizes} {
    global width height axis avss_rail vcas_rail tap_band iop_rail ion_rail cas_top cn_strap
    global pair_bottom pair_x load_x vcas_x plate_x
    lassign $sizes cas_w cas_nf sw_w sw_nf load_w plate_w plate_h

    set cas_channel [draw_device ${cell}_mcas $cas_w 0.5 $cas_nf 0]
    set sw_channel [draw_device ${cell}_msw $sw_w 0.45 $sw_nf 1]
    if {$load_w > 0} {
        set load_channel [draw_device ${cell}_mload $load_w 0.45 1 1]
    }

    file delete ${cell}_h.mag
    load ${cell}_h
    box values 0 0 0 0

    # RAILS
    rect metal3 0 [lindex $avss_rail 0] $width [lindex $avss_rail 1]
    rect metal3 0 [lindex $vcas_rail 0] $width [lindex $vcas_rail 1]
    rect metal4 0 [lindex $iop_rail 0] $width [lindex $iop_rail 1]
    rect metal4 0 [lindex $ion_rail 0] $width [lindex $ion_rail 1]

    # substrate tap under AVSS
    box values 0.9um [lindex $tap_band 0]um 11.1um [lindex $tap_band 1]um
    sg13g2::hvsubconn_draw
    set avss_y [expr {([lindex $avss_rail 0] + [lindex $avss_rail 1]) / 2}]
    set tap_y [expr {([lindex $tap_band 0] + [lindex $tap_band 1]) / 2}]
    foreach x {1.0 4.4} {
        foreach xx [list $x [mirror $x]] {
            via12 $xx $tap_y
            via23 $xx $tap_y
            rect metal2 [expr {$xx - 0.2}] $tap_y [expr {$xx + 0.2}] $avss_y
            via23 $xx $avss_y
        }
    }

    # CASCODE
    # Centred on the axis with even fingers; a single finger has its source column on the axis,
    # so S runs straight up into it.
    set cw [channel_width 0.5 $cas_nf]
    if {$cas_nf % 2} {
        set cx0 [expr {$axis + 0.19}]
    } else {
        set cx0 [expr {$axis - $cw / 2}]
    }
    lassign [place ${cell}_mcas $cas_channel 0.5 $cas_nf $cx0 [expr {$cas_top - $cas_w}]] columns cb ct
    set source_columns {}
    set cn_columns {}
    foreach x $columns {
        if {abs($x - $axis) < 0.01 || ($cas_nf == 4 && abs(abs($x - $axis) - 1.76) < 0.01)} {
            lappend source_columns $x
        } else {
            lappend cn_columns $x
        }
    }

    # S from the bottom edge into the source column on the axis; outer source columns on Metal3
    rect metal2 [expr {$axis - 0.3}] 0 [expr {$axis + 0.3}] [expr {$cb + 0.3}]
    if {[llength $source_columns] > 1} {
        set ys [expr {($cb + $ct) / 2}]
        rect metal3 [expr {[lindex $source_columns 0] - 0.15}] [expr {$ys - 0.15}] [expr {[lindex $source_columns end] + 0.15}] [expr {$ys + 0.15}]
        foreach x $source_columns {
            rect via2 [expr {$x - 0.1}] [expr {$ys - 0.1}] [expr {$x + 0.1}] [expr {$ys + 0.1}]
        }
    }

    # gate contacts joined under the channel, down to VCAS at both sides
    set gy0 [expr {$cb - 0.30}]
    set gy1 [expr {$cb - 0.14}]
    set gy [expr {($gy0 + $gy1) / 2}]
    set vcas_y [expr {([lindex $vcas_rail 0] + [lindex $vcas_rail 1]) / 2}]
    rect metal1 $vcas_x $gy0 [mirror $vcas_x] $gy1
    foreach x [list $vcas_x [mirror $vcas_x]] {
        via12 $x $gy
        rect metal2 [expr {$x - 0.2}] $vcas_y [expr {$x + 0.2}] $gy
        via23 $x $vcas_y
    }

    # SWITCH PAIR
    set sw [channel_width 0.45 $sw_nf]
    set px0 [expr {$pair_x - $sw / 2}]
    lassign [place ${cell}_msw $sw_channel 0.45 $sw_nf $px0 $pair_bottom] msp_columns pb pt
    place ${cell}_msw $sw_channel 0.45 $sw_nf [expr {[mirror $pair_x] - $sw / 2}] $pair_bottom h

    # drain on the centre column of two fingers, else on the outer one
    if {$sw_nf == 2} {
        set iop_x [lindex $msp_columns 1]
        set pair_cn [list [lindex $msp_columns 0] [lindex $msp_columns 2]]
    } else {
        set iop_x [lindex $msp_columns 0]
        set pair_cn [list [lindex $msp_columns 1]]
    }
    foreach x $pair_cn { lappend pair_cn [mirror $x] }

    # common node: one strap over the cascode, every cn column straight onto it
    set sy0 [lindex $cn_strap 0]
    set sy1 [lindex $cn_strap 1]
    set all_cn [lsort -real [concat $pair_cn $cn_columns]]
    rect metal2 [expr {[lindex $all_cn 0] - 0.1}] $sy0 [expr {[lindex $all_cn end] + 0.1}] $sy1
    foreach x $cn_columns {
        rect metal2 [expr {$x - 0.1}] [expr {$ct - 0.3}] [expr {$x + 0.1}] $sy1
    }
    foreach x $pair_cn {
        rect metal2 [expr {$x - 0.1}] $sy0 [expr {$x + 0.1}] [expr {$pb + 0.3}]
    }
    box values [snap [expr {$axis - 0.1}]]um [snap $sy0]um [snap [expr {$axis + 0.1}]]um [snap $sy1]um
    label cn FreeSans 0.1um 0 0 0 c metal2

    # drains: equal Metal3 stubs over both output rails, each with Via3 on its own rail only
    set stub0 [expr {[lindex $iop_rail 0] + 0.1}]
    set stub1 [expr {[lindex $ion_rail 1] - 0.1}]
    set vy0 [expr {$pb + 0.1}]
    set vy1 [expr {max($pt - 0.1, $vy0 + 0.2)}]
    foreach x [list $iop_x [mirror $iop_x]] rail [list $iop_rail $ion_rail] {
        # the drain's Metal2 ends with the channel, short of its own gate's strap
        rect metal2 [expr {$x - 0.1}] [expr {$pb - 0.1}] [expr {$x + 0.1}] $pt
        rect metal3 [expr {$x - 0.15}] [expr {min($stub0, $vy0 - 0.05)}] [expr {$x + 0.15}] $stub1
        rect via2 [expr {$x - 0.1}] $vy0 [expr {$x + 0.1}] $vy1
        rect via3 [expr {$x - 0.1}] [expr {[lindex $rail 0] + 0.25}] [expr {$x + 0.1}] [expr {[lindex $rail 1] - 0.25}]
    }

    # gates: contacts joined over the channel, a via above, and the pin straight up to the top edge
    set gate_y0 [expr {$pt + 0.14}]
    set gate_y1 [expr {$pt + 0.30}]
    set via_y [expr {$pt + 0.7}]
    foreach x [list $pair_x [mirror $pair_x]] {
        rect metal1 [expr {$x - $sw / 2}] $gate_y0 [expr {$x + $sw / 2}] $gate_y1
        rect metal1 [expr {$x - 0.1}] $gate_y0 [expr {$x + 0.1}] $via_y
        via12 $x $via_y
        rect metal2 [expr {$x - 0.2}] $via_y [expr {$x + 0.2}] $height
    }

    # GATE LOADS
    # MLP beside the cascode, fed from GP's via by a branch; drain and source down to AVSS.
    # MLP's and MLN's gate lines rise across both output rails to carry the balance plates.
    if {$load_w > 0} {
        set lx0 [expr {$load_x - 0.225}]
        set ly0 [expr {$cas_top - $load_w}]
        lassign [place ${cell}_mload $load_channel 0.45 1 $lx0 $ly0] mlp_columns lb lt
        lassign [place ${cell}_mload $load_channel 0.45 1 [expr {[mirror $load_x] - 0.225}] $ly0 h] mln_columns
        foreach x [concat $mlp_columns $mln_columns] {
            rect metal2 [expr {$x - 0.1}] $avss_y [expr {$x + 0.1}] [expr {$lb + 0.3}]
            via23 $x $avss_y
        }
        set load_via [expr {$lt + 0.7}]
        foreach x [list $load_x [mirror $load_x]] {
            set gx [expr {$x == $load_x ? $pair_x : [mirror $pair_x]}]
            rect metal1 [expr {$x - 0.225}] [expr {$lt + 0.14}] [expr {$x + 0.225}] [expr {$lt + 0.30}]
            rect metal1 [expr {$x - 0.1}] [expr {$lt + 0.14}] [expr {$x + 0.1}] $load_via
            via12 $x $load_via
            rect metal2 [expr {$x - 0.2}] $load_via [expr {$x + 0.2}] [expr {max($via_y, [lindex $ion_rail 1] - 0.3) + 0.2}]
            rect metal2 [expr {min($x, $gx) - 0.2}] [expr {$via_y - 0.2}] [expr {max($x, $gx) + 0.2}] [expr {$via_y + 0.2}]
        }

        # BALANCE PLATES
        # Each switch's gate couples into its own drain's stub and rail more than into the other
        # side's, which puts a fixed charge into IOP - ION at every switching and makes a small cell
        # late. A Metal3 plate under the other side's rail (GP's under ION, GN's under IOP) brings a
        # binary cell's difference down to a unary cell's share for its current; the sizes are set
        # from the cells' extractions. The plates stay clear of the pair and of cn, because a gate's
        # coupling to cn moves the cell early by about as much.
        foreach x [list $load_x [mirror $load_x]] rail [list $ion_rail $iop_rail] edge [list $plate_x [mirror $plate_x]] side {-1 1} {
            if {$plate_w > 0} {
                set py [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
                set far [expr {$edge + $side * $plate_w}]
                rect metal3 [expr {min($edge, $far)}] [expr {$py - $plate_h / 2}] [expr {max($edge, $far)}] [expr {$py + $plate_h / 2}]
                via23 $x $py
            }
        }
    }

    # PORTS
    port_label AVSS metal3 0 [lindex $avss_rail 0] 0.4 [lindex $avss_rail 1]
    port_label VCAS metal3 0 [lindex $vcas_rail 0] 0.4 [lindex $vcas_rail 1]
    port_label S metal2 [expr {$axis - 0.3}] 0 [expr {$axis + 0.3}] 0.4
    port_label GP metal2 [expr {$pair_x - 0.2}] [expr {$height - 0.4}] [expr {$pair_x + 0.2}] $height
    port_label GN metal2 [expr {[mirror $pair_x] - 0.2}] [expr {$height - 0.4}] [expr {[mirror $pair_x] + 0.2}] $height
    port_label IOP metal4 0 [lindex $iop_rail 0] 0.4 [lindex $iop_rail 1]
    port_label ION metal4 0 [lindex $ion_rail 0] 0.4 [lindex $ion_rail 1]
    save ${cell}_h

    # flattened because the configuration reads one .mag a cell
    flatten $cell
    load $cell
    save $cell
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

foreach {cell sizes} $cells {
    draw_cell $cell $sizes
}
quit -noprompt
