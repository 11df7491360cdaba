# FRAME
# dac_core stands at the bottom with its cell row's inputs on its top edge. ctrl's routed block sits
# above it, as wide as the 19 columns, and each code line drops straight from ctrl's pin to its own
# column (flow/pins.tcl puts the pins there), so the lines are equally long. rload sits at the left
# beside the output pins, and every supply, PD and IREF runs on dac_core's own straps to the top.
set core_x 70.0                  ;# dac_core's origin; its left edge is 2 um further left
set core_top 264.065
set gap 8.0                      ;# between dac_core's top edge and ctrl's die
set ctrl_x [expr {$core_x - 0.24}]
set ctrl_y [expr {$core_top + $gap}]
set ctrl_w 225.6
set ctrl_h 56.7
set top_edge [expr {$ctrl_y + $ctrl_h + 1.0}]
set load_x 4.0
set load_y 202.0
set pitch 12.0

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# a pad on two metals with the via between them, inset by 0.1 um
proc pad {lower via upper x1 y1 x2 y2} {
    rect $lower $x1 $y1 $x2 $y2
    rect $upper $x1 $y1 $x2 $y2
    rect $via [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# class and use go into the LEF
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
    switch -glob -- $name {
        AVDD - DVDD { port class inout; port use power }
        AVSS - DVSS { port class inout; port use ground }
        CLK         { port class input; port use clock }
        OUT*        { port class output; port use signal }
        default     { port class input; port use signal }
    }
}

# CTRL
# The flow's GDS is read as it is: its standard cells stay read-only, so their layers pass to the
# macro's GDS untouched. Each one is saved beside the macro for the extraction.
gds readonly true
gds rescale false
gds read $::env(CTRL_GDS)
set ctrl_cells [cellname list children ctrl]
foreach cell $ctrl_cells {
    load $cell
    save $cell
}
load ctrl
save ctrl

# start from an empty top cell, since earlier runs leave theirs in the same folder
load monsteer
box values -1000um -1000um 1000um 1000um
select area
delete
select clear

# BLOCKS
place dac_core xcore $core_x 0
place rload xload $load_x $load_y
place ctrl xctrl $ctrl_x $ctrl_y

# The logic's substrate under DIGITALID is kept apart from the common one, so DVSS, tied to it
# under every cell's rail, stays a net of its own against AVSS.
rect digisub $ctrl_x $ctrl_y [expr {$ctrl_x + $ctrl_w}] [expr {$ctrl_y + $ctrl_h}]

# CODE LINES
# T[14] .. T[0], B[3] .. B[0] left to right, Metal4 from ctrl's pin to dac_core's port
set k 0
foreach line {T[14] T[13] T[12] T[11] T[10] T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0]
              B[3] B[2] B[1] B[0]} {
    vwire metal4 [expr {$core_x + $pitch * $k + 6.0}] [expr {$core_top - 0.4}] [expr {$ctrl_y + 0.4}] 0.4
    incr k
}

# CLOCK
# One wire feeds ctrl's CLK pin and clkdrv's input right below it. It enters at the top left,
# clear of ctrl, and crosses the gap on Metal3 under the code lines.
set clk_pin_x [expr {$core_x + 84.24}]
set clk_in_x [expr {$core_x - 4.0}]
set clk_y [expr {$core_top + 2.5}]
rect metal4 [expr {$core_x + 83.77}] [expr {$core_top - 0.4}] [expr {$clk_pin_x + 0.2}] [expr {$ctrl_y + 0.4}]
hwire metal3 $clk_y [expr {$clk_in_x - 0.35}] [expr {$clk_pin_x + 0.2}] 0.5
pad metal3 via3 metal4 [expr {$clk_pin_x - 0.35}] [expr {$clk_y - 0.35}] [expr {$clk_pin_x + 0.2}] [expr {$clk_y + 0.35}]
pad metal3 via3 metal4 [expr {$clk_in_x - 0.35}] [expr {$clk_y - 0.35}] [expr {$clk_in_x + 0.35}] [expr {$clk_y + 0.35}]
vwire metal4 $clk_in_x $clk_y $top_edge 0.5
port_label CLK metal4 [expr {$clk_in_x - 0.25}] [expr {$top_edge - 0.5}] [expr {$clk_in_x + 0.25}] $top_edge

# DATA AND RESET
# ctrl's pins on its top edge at 12 um, each taken up to the macro's edge
set k 0
foreach pin {D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] RST_N} {
    set x [expr {$ctrl_x + 60.24 + $pitch * $k}]
    vwire metal4 $x [expr {$ctrl_y + $ctrl_h - 0.4}] $top_edge 0.4
    port_label $pin metal4 [expr {$x - 0.2}] [expr {$top_edge - 0.5}] [expr {$x + 0.2}] $top_edge
    incr k
}

# STRAPS
# dac_core's supply, PD and IREF straps go on up to the top edge beside ctrl
foreach {net x1 x2} {AVSS 229.0 232.0 AVDD 233.0 236.0 DVDD 237.0 238.2 DVSS 239.0 240.2
                     PD 241.0 242.2 IREF 243.0 244.2} {
    set strap($net) [list [expr {$core_x + $x1}] [expr {$core_x + $x2}]]
    rect metal4 [expr {$core_x + $x1}] [expr {$core_top - 0.4}] [expr {$core_x + $x2}] $top_edge
    port_label $net metal4 [expr {$core_x + $x1}] [expr {$top_edge - 0.5}] [expr {$core_x + $x2}] $top_edge
}

# LOGIC SUPPLY
# DVDD onto the outer ring's right side on TopMetal1, DVSS over it on TopMetal2 onto the inner ring
set ring_vdd [expr {$ctrl_x + 219.34}]
set ring_vss [expr {$ctrl_x + 212.34}]
lassign $strap(DVDD) x1 x2
set y1 [expr {$ctrl_y + 28.0}]
set y2 [expr {$ctrl_y + 32.0}]
rect metal6 [expr {$ring_vdd + 1.0}] $y1 [expr {$x2 + 1.0}] $y2
pad metal4 via4 metal5 $x1 $y1 $x2 $y2
pad metal5 via5 metal6 $x1 [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]
lassign $strap(DVSS) x1 x2
set y1 [expr {$ctrl_y + 20.0}]
set y2 [expr {$ctrl_y + 24.0}]
rect metal7 [expr {$ring_vss + 0.5}] $y1 [expr {$x2 + 2.0}] $y2
pad metal6 via6 metal7 [expr {$ring_vss + 0.5}] $y1 [expr {$ring_vss + 4.5}] $y2
pad metal4 via4 metal5 $x1 $y1 $x2 $y2
rect metal6 [expr {$x1 - 0.5}] $y1 [expr {$x2 + 2.0}] $y2
pad metal5 via5 metal6 $x1 [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}]
pad metal6 via6 metal7 $x1 $y1 [expr {$x2 + 2.0}] $y2

# LOAD SUPPLY
# AVDD crosses the gap on Metal5 over the code lines and comes down onto rload's top edge
lassign $strap(AVDD) x1 x2
set avdd_y1 [expr {$core_top + 4.5}]
set avdd_y2 [expr {$core_top + 7.5}]
set load_mid [expr {$load_x + 30.5}]
pad metal4 via4 metal5 $x1 $avdd_y1 $x2 $avdd_y2
rect metal5 [expr {$load_mid - 1.5}] $avdd_y1 $x2 $avdd_y2
rect metal5 [expr {$load_mid - 1.5}] [expr {$load_y + 16.5}] [expr {$load_mid + 1.5}] $avdd_y2
pad metal3 via3 metal4 [expr {$load_mid - 1.5}] [expr {$load_y + 16.5}] [expr {$load_mid + 1.5}] [expr {$load_y + 19.5}]
pad metal4 via4 metal5 [expr {$load_mid - 1.5}] [expr {$load_y + 16.5}] [expr {$load_mid + 1.5}] [expr {$load_y + 19.5}]

# OUTPUTS
# IOP runs straight to the left edge as OUTP and up into rload's OUTP pin. ION turns up into rload's
# OUTN pin before IOP's riser, and reaches the edge on Metal3 under it.
set iop {194.265 196.265}
set ion {197.265 199.265}
set outp_x [expr {$load_x + 24.5}]
set outn_x [expr {$load_x + 33.5}]
rect metal4 0 [lindex $iop 0] $core_x [lindex $iop 1]
rect metal4 $outp_x [lindex $iop 0] [expr {$outp_x + 3.0}] [expr {$load_y + 0.5}]
rect metal4 $outn_x [lindex $ion 0] $core_x [lindex $ion 1]
rect metal4 $outn_x [lindex $ion 0] [expr {$outn_x + 3.0}] [expr {$load_y + 0.5}]
rect metal3 0 [lindex $ion 0] [expr {$outn_x + 3.0}] [lindex $ion 1]
pad metal3 via3 metal4 $outn_x [lindex $ion 0] [expr {$outn_x + 3.0}] [lindex $ion 1]
port_label OUTP metal4 0 [lindex $iop 0] 0.5 [lindex $iop 1]
port_label OUTN metal3 0 [lindex $ion 0] 0.5 [lindex $ion 1]

save monsteer
quit -noprompt
