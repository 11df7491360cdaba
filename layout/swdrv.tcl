# FRAME
# Rows from the bottom: output PMOS (A), latch and buffer PMOS (B), latch NMOS (C), level-shifter
# NMOS (D), DVDD inverter (E). Channel tracks run on Metal3, stubs on Metal2, links on Metal4.
set width 12.0
set height 25.0
set y_a 3.7
set y_b 7.6
set y_c 13.5
set y_d 18.2
set y_e 22.5
set track_half 0.13

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {y x1 x2} {
    global track_half
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - $track_half}] [expr {$x2 + 0.15}] [expr {$y + $track_half}]
}

# load a cell empty, since earlier runs leave their cells in the same folder
proc fresh {cell} {
    load $cell
    box values -100um -100um 100um 100um
    select area
    delete
    box values 0 0 0 0
}

proc link {x y1 y2} {
    rect metal4 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    via via3 $x $y1
    via via3 $x $y2
}

# DEVICE CELLS
# Each device is its own generator instance, w per finger = W / ng. The gate contact sits on one
# side only (top or bottom), so source and drain strips can leave on the other side.
set geometry {
    sg13_hv_pmos {contact 0.39 strip_cut 0.135 jog 0.12}
    sg13_hv_nmos {contact 0.415 strip_cut 0.03 jog 0.02}
    sg13_lv_pmos {contact 0.255 strip_cut 0.135 jog 0.175}
    sg13_lv_nmos {contact 0.255 strip_cut 0.03 jog 0.175}
}

proc moved_gate {type finger} {
    return [expr {[string match sg13_lv_* $type] || $finger < 0.5 || ($type eq "sg13_hv_pmos" && $finger < 0.6)}]
}

proc device {name type w l nf x y gate} {
    global devices
    set finger [expr {double($w) / $nf}]
    set cell swdrv_[string tolower $name]
    fresh $cell
    set p [sg13g2::${type}_defaults]
    dict set p w $finger
    dict set p l $l
    dict set p nf $nf
    dict set p doports 0
    dict set p guard 0
    dict set p topc [expr {$gate eq "top"}]
    dict set p botc [expr {$gate eq "bottom"}]
    if {[moved_gate $type $finger]} { dict set p viagate 0 }
    sg13g2::${type}_draw $p
    save $cell
    # with one gate contact the generator centres the whole drawing, so the channel sits 0.095 um
    # away from the contact's side
    load swdrv_h
    set y0 [expr {$gate eq "top" ? $y + 0.095 : $y - 0.095}]
    getcell $cell child 0 0 parent ${x}um ${y0}um
    dict set devices $name [list $type $finger $nf $x $y $gate]

    # The thin-oxide and the narrowest thick-oxide generators put the gate's Via1 too close to the
    # source and drain Metal2, so the gate contact's Metal1 is stretched outwards and the Via1 sits
    # at its end.
    if {[moved_gate $type $finger]} {
        set side [expr {$gate eq "top" ? 1 : -1}]
        set y_pad [expr {$y + $side * ($finger / 2.0 + 0.22)}]
        rect metal1 [expr {$x - 0.13}] [expr {min($y_pad, $y_pad + $side * 0.45)}] [expr {$x + 0.13}] [expr {max($y_pad, $y_pad + $side * 0.45)}]
        via via1 $x [expr {$y_pad + $side * 0.3}]
    }
}

# x of contact column k (0 = left) and the strip's reach from the device's centre
proc column {name k} {
    global devices geometry
    lassign [dict get $devices $name] type finger nf x y gate
    set c [dict get $geometry $type contact]
    if {$nf == 1} {
        return [expr {$x + ($k == 0 ? -$c : $c)}]
    }
    return [expr {$x - 0.83 + $k * 0.83}]
}

proc strip_half {name} {
    global devices geometry
    lassign [dict get $devices $name] type finger nf x y gate
    return [expr {max($finger / 2.0 - [dict get $geometry $type strip_cut], 0.145)}]
}

proc pad_y {name} {
    global devices
    lassign [dict get $devices $name] type finger nf x y gate
    set dy [expr {$finger / 2.0 + 0.22}]
    if {[moved_gate $type $finger]} { set dy [expr {$dy + 0.3}] }
    return [expr {$gate eq "top" ? $y + $dy : $y - $dy}]
}

# Extend contact column k to y_end and return the x where it arrives. A strip that passes the gate
# contact moves outwards, which keeps Metal2 spacing to the gate pad.
proc strip {name k y_end} {
    global devices geometry
    lassign [dict get $devices $name] type finger nf x y gate
    set xs [column $name $k]
    set h [strip_half $name]
    set up [expr {$y_end > $y}]
    set toward_gate [expr {($up && $gate eq "top") || (!$up && $gate eq "bottom")}]
    set y_far [expr {$up ? $y + $h : $y - $h}]
    set y_near [expr {$up ? $y_far - 0.3 : $y_far + 0.3}]
    if {!$toward_gate} {
        rect metal2 [expr {$xs - 0.1}] [expr {min($y, $y_end)}] [expr {$xs + 0.1}] [expr {max($y, $y_end)}]
        return $xs
    }
    set out [expr {$xs < $x ? -1 : 1}]
    set xj [expr {$xs + $out * [dict get $geometry $type jog]}]
    rect metal2 [expr {min($xs - 0.1, $xj - 0.1)}] [expr {min($y_near, $y_far)}] [expr {max($xs + 0.1, $xj + 0.1)}] [expr {max($y_near, $y_far)}]
    rect metal2 [expr {$xj - 0.1}] [expr {min($y_near, $y_end)}] [expr {$xj + 0.1}] [expr {max($y_near, $y_end)}]
    return $xj
}

# gate stub of finger k (nf = 2 has one contact a finger)
proc gate {name k y_end} {
    global devices
    lassign [dict get $devices $name] type finger nf x y gate
    set xg [expr {$nf == 1 ? $x : $x - 0.415 + $k * 0.83}]
    set yp [pad_y $name]
    if {[moved_gate $type $finger]} {
        set yp [expr {$yp + ($y_end > $yp ? -0.15 : 0.15)}]
    }
    rect metal2 [expr {$xg - 0.1}] [expr {min($yp, $y_end)}] [expr {$xg + 0.1}] [expr {max($yp, $y_end)}]
    return $xg
}

# strip to a track, with its via
proc to_track {name k y_track} {
    set y_end [expr {$y_track + ($y_track > [lindex [dict get $::devices $name] 4] ? 0.15 : -0.15)}]
    via via2 [strip $name $k $y_end] $y_track
}

proc gate_to_track {name k y_track} {
    set y_end [expr {$y_track + ($y_track > [pad_y $name] ? 0.15 : -0.15)}]
    via via2 [gate $name $k $y_end] $y_track
}

# via2 on a strip where a rail or strap crosses it; a short strip grows away from the gate to the
# Metal2 minimum area
proc tap_strip {name k y} {
    global devices
    lassign [dict get $devices $name] type finger nf x0 y0 gate
    set x [column $name $k]
    set h [strip_half $name]
    set grow [expr {0.75 - 2 * $h}]
    if {$grow > 0} {
        if {$gate eq "top"} {
            rect metal2 [expr {$x - 0.1}] [expr {$y0 - $h - $grow}] [expr {$x + 0.1}] $y0
        } else {
            rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$y0 + $h + $grow}]
        }
    }
    via via2 $x $y
}

fresh swdrv_h
set devices {}

# PLACEMENT
# Each pair sits at x and 12 - x, so the GP side is the mirror image of the GN side.
device MUP  sg13_hv_pmos 4    0.4  1 3.0  $y_a top
device MDP  sg13_hv_pmos 4    0.4  1 5.0  $y_a top
device MDN  sg13_hv_pmos 4    0.4  1 7.0  $y_a top
device MUN  sg13_hv_pmos 4    0.4  1 9.0  $y_a top

device MBPP sg13_hv_pmos 1    0.4  1 2.1  $y_b top
device MQP2 sg13_hv_pmos 1.5  0.4  1 3.6  $y_b top
device MLP2 sg13_hv_pmos 0.5  0.4  1 5.1  $y_b top
device MLP1 sg13_hv_pmos 0.5  0.4  1 6.9  $y_b top
device MQP1 sg13_hv_pmos 1.5  0.4  1 8.4  $y_b top
device MBNP sg13_hv_pmos 1    0.4  1 9.9  $y_b top

device MBPN sg13_hv_nmos 1    0.45 1 1.5  $y_c bottom
device MQN2 sg13_hv_nmos 0.5  0.45 1 2.85 $y_c bottom
device MSA  sg13_hv_nmos 3    0.45 1 4.2  $y_c bottom
device MCK  sg13_hv_nmos 6    0.45 2 6.0  $y_c bottom
device MSB  sg13_hv_nmos 3    0.45 1 7.8  $y_c bottom
device MQN1 sg13_hv_nmos 0.5  0.45 1 9.15 $y_c bottom
device MBNN sg13_hv_nmos 1    0.45 1 10.5 $y_c bottom

device MLN2 sg13_hv_nmos 8    0.45 2 2.6  $y_d top
device MLN1 sg13_hv_nmos 8    0.45 2 9.4  $y_d top

device MI1N sg13_lv_nmos 0.5  0.13 1 4.8  $y_e bottom
device MI1P sg13_lv_pmos 1    0.13 1 7.2  $y_e bottom

# WELLS AND TAPS
# AVDD NWell over rows A and B, 0.9 um in from the sides so a neighbour's well of any net clears it
rect nwell 0.9 [expr {$y_a - 2.62}] [expr {$width - 0.9}] [expr {$y_b + 1.37}]
foreach x {1.75 10.25} {
    rect hvnsc [expr {$x - 0.15}] 3.5 [expr {$x + 0.15}] 5.3
    rect hvnsd [expr {$x - 0.22}] 3.43 [expr {$x + 0.22}] 5.37
    rect metal1 [expr {$x - 0.2}] 3.45 [expr {$x + 0.2}] 5.35
    rect metal2 [expr {$x - 0.15}] 3.55 [expr {$x + 0.15}] 5.25
    rect via1 [expr {$x - 0.1}] 3.6 [expr {$x + 0.1}] 5.2
    rect via2 [expr {$x - 0.1}] 3.6 [expr {$x + 0.1}] 5.2
}

# substrate tap (AVSS) between the level-shifter NMOS
box values 4.6um [expr {$y_d - 0.25}]um 7.4um [expr {$y_d + 0.25}]um
sg13g2::hvsubconn_draw
rect metal2 4.75 [expr {$y_d - 0.15}] 7.25 [expr {$y_d + 0.15}]
rect via1 4.8 [expr {$y_d - 0.1}] 7.2 [expr {$y_d + 0.1}]
rect via2 4.8 [expr {$y_d - 0.1}] 7.2 [expr {$y_d + 0.1}]

# DVDD NWell of the inverter, with its own tap
rect nwell 6.2 [expr {$y_e - 1.0}] 8.9 [expr {$y_e + 0.8}]
rect nsc 8.2 [expr {$y_e - 0.2}] 8.4 [expr {$y_e + 0.2}]
rect nsd 8.13 [expr {$y_e - 0.27}] 8.47 [expr {$y_e + 0.27}]
rect metal1 8.15 [expr {$y_e - 0.25}] 8.45 [expr {$y_e + 0.25}]
via via1 8.3 $y_e

# RAILS
# full width on Metal3; AVDD and AVSS also feed a strap over the next row through Metal3 at the sides
set rails {
    VLO  1.9   3.1
    AVDD 3.4   5.4
    CKB  11.6  12.1
    CK   12.35 12.65
    AVSS 12.9  14.4
    DVDD 23.5  23.9
    DVSS 24.2  24.6
}
foreach {net y1 y2} $rails {
    rect metal3 0 $y1 $width $y2
    set rail($net) [list $y1 $y2]
}
set avdd_strap {7.35 7.85}
set avss_strap {17.9 18.5}
rect metal3 0.3 [lindex $avdd_strap 0] [expr {$width - 0.3}] [lindex $avdd_strap 1]
rect metal3 0.3 [lindex $avss_strap 0] [expr {$width - 0.3}] [lindex $avss_strap 1]
foreach x1 [list 0.3 [expr {$width - 0.8}]] {
    rect metal3 $x1 [lindex $rail(AVDD) 0] [expr {$x1 + 0.5}] [lindex $avdd_strap 1]
    rect metal3 $x1 [lindex $rail(AVSS) 0] [expr {$x1 + 0.5}] [lindex $avss_strap 1]
}

# OUTPUT STAGE
# GP and GN leave at the bottom edge, each from a Metal2 bar under its pull-up and pull-down.
foreach {up down pin} {MUP MDP 4.0 MUN MDN 8.0} {
    set k_up [expr {$up eq "MUP" ? 1 : 0}]
    set k_down [expr {$down eq "MDP" ? 0 : 1}]
    set x1 [strip $up $k_up 0.9]
    set x2 [strip $down $k_down 0.9]
    rect metal2 [expr {min($x1, $x2) - 0.1}] 0.9 [expr {max($x1, $x2) + 0.1}] 1.3
    rect metal2 [expr {$pin - 0.2}] 0 [expr {$pin + 0.2}] 1.3
    rect via2 [expr {[column $up [expr {1 - $k_up}]] - 0.1}] 3.5 [expr {[column $up [expr {1 - $k_up}]] + 0.1}] 5.3
    rect via2 [expr {[column $down [expr {1 - $k_down}]] - 0.1}] 2.0 [expr {[column $down [expr {1 - $k_down}]] + 0.1}] 3.0
}

# CHANNEL TRACKS BETWEEN ROWS B AND C
set t_bp 9.0
set t_qb 9.55
set t_q 10.1
set t_ls 10.65
set t_lsb 11.2
track $t_bp 1.05 5.0
track $t_bp 7.0 10.95
track $t_qb 1.5 9.15
track $t_q 2.85 10.5
track $t_ls 2.6 6.9
track $t_lsb 5.1 9.4

# output-stage gates reach the tracks on Metal4
set y_stack 6.45
foreach {name y_track} [list MUP $t_qb MDP $t_bp MDN $t_bp MUN $t_q] {
    set x [gate $name 0 [expr {$y_stack + 0.15}]]
    rect metal3 [expr {$x - 0.15}] [expr {$y_stack - 0.25}] [expr {$x + 0.15}] [expr {$y_stack + 0.25}]
    via via2 $x $y_stack
    link $x $y_stack $y_track
}

# The narrow level-shifter PMOS get more Metal1 on source and drain for the minimum area.
foreach name {MLP2 MLP1} {
    foreach k {0 1} {
        set x [column $name $k]
        rect metal1 [expr {$x - 0.13}] [expr {$y_b - 0.4}] [expr {$x + 0.13}] $y_b
    }
}

# row B: sources on the AVDD strap, drains and gates up to the tracks
foreach {name source drain d_track g_track} [list \
        MBPP 1 0 $t_bp $t_qb  MQP2 0 1 $t_qb $t_q  MLP2 0 1 $t_ls $t_lsb \
        MLP1 1 0 $t_lsb $t_ls MQP1 1 0 $t_q $t_qb  MBNP 0 1 $t_bp $t_q] {
    tap_strip $name $source $y_b
    to_track $name $drain $d_track
    gate_to_track $name 0 $g_track
}

# row C: sources on the AVSS rail, drains and gates down to the tracks
foreach {name source drain d_track g_track} [list \
        MBPN 1 0 $t_bp $t_qb  MQN2 1 0 $t_qb $t_q \
        MQN1 0 1 $t_q $t_qb   MBNN 0 1 $t_bp $t_q] {
    tap_strip $name $source $y_c
    to_track $name $drain $d_track
    gate_to_track $name 0 $g_track
}
# MBPP's gate and MQN2's drain (and their mirror images) land 0.3 um apart on the same track, so
# they share one via
set x1 [lindex [dict get $devices MBPP] 3]
set x2 [expr {[column MQN2 0] - 0.02}]
rect metal2 [expr {$x1 - 0.1}] [expr {$t_qb - 0.15}] [expr {$x2 + 0.1}] [expr {$t_qb + 0.15}]
rect metal2 [expr {$width - $x2 - 0.1}] [expr {$t_q - 0.15}] [expr {$width - $x1 + 0.1}] [expr {$t_q + 0.15}]
rect via2 [expr {$x1 - 0.1}] [expr {$t_qb - 0.1}] [expr {$x2 + 0.1}] [expr {$t_qb + 0.1}]
rect via2 [expr {$width - $x2 - 0.1}] [expr {$t_q - 0.1}] [expr {$width - $x1 + 0.1}] [expr {$t_q + 0.1}]
to_track MSA 1 $t_qb
gate_to_track MSA 0 $t_ls
to_track MSB 0 $t_q
gate_to_track MSB 0 $t_lsb

# clock tail: source on AVSS, gates straight onto the CKB rail
tap_strip MCK 1 $y_c
foreach k {0 1} {
    set x [expr {6.0 - 0.415 + $k * 0.83}]
    rect metal2 [expr {$x - 0.1}] [pad_y MCK] [expr {$x + 0.1}] [expr {[pad_y MCK] + 0.6}]
    via via2 $x [pad_y MCK]
}

# t, the write stacks' common source, above row C
set t_t 15.5
track $t_t [column MSA 0] [column MSB 1]
foreach {name k} {MSA 0 MCK 0 MCK 2 MSB 1} {
    to_track $name $k $t_t
}

# LEVEL SHIFTER NMOS
# drains (middle column) down to a Metal3 landing, then on Metal4 to the ls and lsb tracks
set y_land 16.05
foreach {name y_track} [list MLN2 $t_ls MLN1 $t_lsb] {
    set x [strip $name 1 [expr {$y_land - 0.15}]]
    rect metal3 [expr {$x - 0.15}] [expr {$y_land - 0.25}] [expr {$x + 0.15}] [expr {$y_land + 0.25}]
    via via2 $x $y_land
    link $x $y_land $y_track
    tap_strip $name 0 $y_d
    tap_strip $name 2 $y_d
}

# DVDD INVERTER AND D, DB
set t_d 21.0
set t_db 21.55
track $t_d 4.8 [expr {9.4 + 0.415}]
track $t_db [expr {2.6 - 0.415}] [expr {7.2 - 0.255 - 0.175}]
foreach k {0 1} {
    gate_to_track MLN2 $k $t_db
    gate_to_track MLN1 $k $t_d
}
gate_to_track MI1N 0 $t_d
gate_to_track MI1P 0 $t_d
to_track MI1N 1 $t_db
to_track MI1P 0 $t_db

# sources up to their rails
set x [strip MI1N 0 [expr {[lindex $rail(DVSS) 1] - 0.05}]]
via via2 $x [expr {[lindex $rail(DVSS) 0] + 0.2}]
set x [strip MI1P 1 [expr {[lindex $rail(DVDD) 1] - 0.05}]]
via via2 $x [expr {[lindex $rail(DVDD) 0] + 0.2}]
rect metal2 8.2 [expr {$y_e - 0.15}] 8.4 [expr {[lindex $rail(DVDD) 1] - 0.05}]
via via2 8.3 [expr {[lindex $rail(DVDD) 0] + 0.2}]

# D enters at the top edge
rect metal2 5.8 [expr {$t_d - 0.15}] 6.2 $height
via via2 6.0 $t_d

# PORTS AND INNER NETS
proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}
port_label GP metal2 3.8 0 4.2 0.4
port_label GN metal2 7.8 0 8.2 0.4
port_label D metal2 5.8 [expr {$height - 0.4}] 6.2 $height
foreach {net y1 y2} $rails {
    port_label $net metal3 0 $y1 0.4 $y2
}

foreach {net x y} [list qb 6.0 $t_qb q 6.0 $t_q ls 5.0 $t_ls lsb 7.0 $t_lsb bp 2.5 $t_bp bn 9.5 $t_bp t 6.0 $t_t] {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net FreeSans 0.1um 0 0 0 c metal3
}
save swdrv_h

# FLAT CELL
flatten swdrv
load swdrv
save swdrv
quit -noprompt
