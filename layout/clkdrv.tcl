# STALE CELLS
# Magic would load a device cell left by an earlier run and paint the new one over it, so the
# script deletes its own cells first.
foreach old [glob -nocomplain clkdrv_*.mag] { file delete $old }

# GRID
# The CK chain lies above the AVSS rail and the CKB chain below it, an exact mirror through y = 0:
# NMOS next to the rail, PMOS outside, and each stage's drains joined on Metal2 in the channel
# between them. The DVDD inverter sits alone at the lower left.
set n_inner 1.3             ;# NMOS active's edge, distance from the axis
set p_inner 9.6             ;# PMOS active's edge
set bar_low 8.0             ;# channel bar, Metal2
set bar_high 8.4
set rail_outer 16.6         ;# AVDD and DVDD rails on Metal2, flush with the cell's edge
set rail_inner 15.35
set tap_low 15.6            ;# n-tap under the outer rail
set tap_high 15.9
set avss_half 0.5           ;# AVSS rail on Metal2 over the substrate tap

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

# a rectangle in one half: d1 and d2 are distances from the axis, h is +1 above it and -1 below
proc hrect {layer h x1 d1 x2 d2} {
    rect $layer $x1 [expr {$h * $d1}] $x2 [expr {$h * $d2}]
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# DEVICES
# Each device is the kit's generator in a cell of its own, gate contacts on the channel's side only.
# The generator's stripe pitch and gate-bar overhang for each kind, in um.
array set pitch {sg13_hv_nmos 0.83 sg13_hv_pmos 0.78 sg13_lv_nmos 0.51 sg13_lv_pmos 0.51}
array set overhang {sg13_hv_nmos 0.415 sg13_hv_pmos 0.39 sg13_lv_nmos 0.255 sg13_lv_pmos 0.255}
array set length {sg13_hv_nmos 0.45 sg13_hv_pmos 0.4 sg13_lv_nmos 0.13 sg13_lv_pmos 0.13}

proc is_nmos {kind} { return [string match *nmos $kind] }

# place device NAME (total width WTOTAL over NF fingers) centred on x in half h
proc device {name kind wtotal nf h x} {
    global n_inner p_inner pitch length dev
    set w [expr {double($wtotal) / $nf}]
    set top [expr {[is_nmos $kind] == ($h > 0)}]
    load clkdrv_$name
    box values 0 0 0 0
    set p [sg13g2::${kind}_defaults]
    dict set p w $w
    dict set p l $length($kind)
    dict set p nf $nf
    dict set p guard 0
    dict set p viagate 0
    dict set p doports 0
    dict set p conn_gates 1
    dict set p topc $top
    dict set p botc [expr {1 - $top}]
    sg13g2::${kind}_draw $p
    save clkdrv_$name

    # the generator shifts the active 0.095 um away from its single gate contact
    if {[is_nmos $kind]} {
        set y [expr {$h * ($n_inner + $w / 2 + 0.095)}]
    } else {
        set y [expr {$h * ($p_inner + $w / 2 - 0.095)}]
    }
    load clkdrv_top
    getcell clkdrv_$name child 0 0 parent [snap $x]um [snap $y]um
    set dev($name) [list $kind $w $nf $h $x]
}

# stripe k's x; even stripes are sources, odd ones drains
proc stripe_x {name k} {
    global dev pitch
    lassign $dev($name) kind w nf h x
    return [expr {$x + ($k - $nf / 2.0) * $pitch($kind)}]
}

# the half-width of a device's metal
proc metal_half {kind nf} {
    global pitch
    return [expr {$nf / 2.0 * $pitch($kind) + 0.15}]
}

# gate bar's distance range from the axis, on the channel side of the active
proc gate_bar {name} {
    global dev n_inner p_inner
    lassign $dev($name) kind w nf h x
    if {[is_nmos $kind]} {
        set edge [expr {$n_inner + $w}]
        return [list [expr {$edge + 0.14}] [expr {$edge + 0.30}]]
    }
    return [list [expr {$p_inner - 0.30}] [expr {$p_inner - 0.14}]]
}

# sources to the rail (the axis for NMOS, the outer rail for PMOS), drains into the channel
proc stripes {name} {
    global dev n_inner p_inner bar_low bar_high rail_inner
    lassign $dev($name) kind w nf h x
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [stripe_x $name $k]
        if {[is_nmos $kind]} {
            if {$k % 2} {
                hrect metal2 $h [expr {$xs - 0.1}] [expr {$n_inner + $w - 0.3}] [expr {$xs + 0.1}] $bar_high
            } else {
                hrect metal2 $h [expr {$xs - 0.1}] 0 [expr {$xs + 0.1}] [expr {$n_inner + 0.3}]
            }
        } else {
            if {$k % 2} {
                hrect metal2 $h [expr {$xs - 0.1}] $bar_low [expr {$xs + 0.1}] [expr {$p_inner + 0.3}]
            } else {
                hrect metal2 $h [expr {$xs - 0.1}] [expr {$p_inner + $w - 0.3}] [expr {$xs + 0.1}] $rail_inner
            }
        }
    }
}

# the gate bar carried out to xl on Metal1, at its own height
proc gate_out {name xl} {
    global dev overhang pitch
    lassign $dev($name) kind w nf h x
    lassign [gate_bar $name] d1 d2
    set end [expr {$x - (($nf - 1) / 2.0 * $pitch($kind) + $overhang($kind))}]
    hrect metal1 $h [expr {$xl - 0.15}] $d1 [expr {$end + 0.1}] $d2
}

# a stage's drains joined in the channel, from its first drain stripe to x_end
proc channel_bar {h x_start x_end} {
    global bar_low bar_high
    hrect metal2 $h $x_start $bar_low $x_end $bar_high
}

# a stage: NMOS and PMOS in one column, gates joined by a Metal1 link at xl on the left
proc inverter {nname pname h xl} {
    stripes $nname
    stripes $pname
    gate_out $nname $xl
    gate_out $pname $xl
    set d1 [lindex [gate_bar $nname] 0]
    set d2 [lindex [gate_bar $pname] 1]
    hrect metal1 $h [expr {$xl - 0.15}] $d1 [expr {$xl + 0.15}] $d2
}

# the input of a column: Via1 from the channel bar onto the link
proc link_via {h xl} {
    global bar_low bar_high
    set y [expr {$h * ($bar_low + $bar_high) / 2}]
    square via1 $xl $y 0.1
}

# Metal3 down onto Metal1 at (x, y): Via2 and Via1 with their pads
proc stack_m3_m1 {x y} {
    square metal1 $x $y 0.2
    square via1 $x $y 0.1
    square metal2 $x $y 0.2
    square via2 $x $y 0.1
    square metal3 $x $y 0.2
}

proc stack_m3_m2 {x y} {
    square via2 $x $y 0.1
    square metal3 $x $y 0.2
}

load clkdrv_top

# COLUMNS
# x of each column follows from the widths, with 0.7 um on either side of a gate link
set x_inv 2.0               ;# DVDD inverter, lower half only
set x_clk 1.0               ;# its gate link, and CLK's Metal3 line
set x_clkb 4.2              ;# CLKB onto MLN2's gate
set x_n2 5.2                ;# cross-coupling lines on Metal3
set x_n1 6.0
set x_ls 8.7

device MI1N sg13_lv_nmos 2 1 -1 $x_inv
device MI1P sg13_lv_pmos 2 1 -1 $x_inv

# level shifter: MLN1/MLP1 above, MLN2/MLP2 below
device MLN1 sg13_hv_nmos 24 4 1 $x_ls
device MLP1 sg13_hv_pmos 1.2 1 1 $x_ls
device MLN2 sg13_hv_nmos 24 4 -1 $x_ls
device MLP2 sg13_hv_pmos 1.2 1 -1 $x_ls

# buffer chains: A drives CK above, B drives CKB below
# stage, NMOS width and fingers, PMOS width and fingers
set chain {
    {1 2 1 2 1}
    {2 4 2 8 2}
    {3 15 3 30 6}
}
set x_right_prev [expr {$x_ls + [metal_half sg13_hv_nmos 4]}]
foreach stage $chain {
    lassign $stage k wn nfn wp nfp
    set half [expr {max([metal_half sg13_hv_nmos $nfn], [metal_half sg13_hv_pmos $nfp])}]
    set link($k) [expr {$x_right_prev + 0.7}]
    set x_col($k) [expr {$link($k) + 0.7 + $half}]
    set x_right_prev [expr {$x_col($k) + $half}]
    foreach side {A B} h {1 -1} {
        device M${side}${k}N sg13_hv_nmos $wn $nfn $h $x_col($k)
        device M${side}${k}P sg13_hv_pmos $wp $nfp $h $x_col($k)
    }
}
set x_out [expr {$x_right_prev + 0.7}]
set x_right [expr {$x_out + 1.6}]
set x_avdd [expr {$x_right - 0.6}]
load clkdrv_top

# DVDD INVERTER
# gates on CLK through the link at x_clk, drains onto CLKB's bar, source on DVSS near the axis
inverter MI1N MI1P -1 $x_clk
channel_bar -1 [expr {[stripe_x MI1N 1] - 0.1}] [expr {$x_clkb + 0.2}]
stack_m3_m1 $x_clk -5.0

# LEVEL SHIFTER
foreach h {1 -1} nname {MLN1 MLN2} pname {MLP1 MLP2} {
    stripes $nname
    stripes $pname
}
# MLN1's gate on CLK, MLN2's on CLKB
gate_out MLN1 $x_clk
lassign [gate_bar MLN1] d1 d2
stack_m3_m1 $x_clk [expr {($d1 + $d2) / 2}]
rect metal3 [expr {$x_clk - 0.15}] -5.0 [expr {$x_clk + 0.15}] [expr {($d1 + $d2) / 2}]
gate_out MLN2 $x_clkb
lassign [gate_bar MLN2] d1 d2
hrect metal1 -1 [expr {$x_clkb - 0.15}] $d1 [expr {$x_clkb + 0.15}] [expr {$bar_high + 0.05}]
link_via -1 $x_clkb

# n1 and n2 on their bars, each reaching the other side's PMOS gate on Metal3
channel_bar 1 [expr {$x_n1 - 0.2}] [expr {$link(1) + 0.2}]
channel_bar -1 [expr {$x_n2 - 0.2}] [expr {$link(1) + 0.2}]
set mid [expr {($bar_low + $bar_high) / 2}]
lassign [gate_bar MLP1] d1 d2
set gate_mid [expr {($d1 + $d2) / 2}]
gate_out MLP1 $x_n2
gate_out MLP2 $x_n1
stack_m3_m2 $x_n1 $mid
stack_m3_m1 $x_n1 [expr {-$gate_mid}]
rect metal3 [expr {$x_n1 - 0.15}] [expr {-$gate_mid}] [expr {$x_n1 + 0.15}] $mid
stack_m3_m2 $x_n2 [expr {-$mid}]
stack_m3_m1 $x_n2 $gate_mid
rect metal3 [expr {$x_n2 - 0.15}] [expr {-$mid}] [expr {$x_n2 + 0.15}] $gate_mid

# BUFFER CHAINS
foreach stage $chain {
    lassign $stage k wn nfn wp nfp
    foreach side {A B} h {1 -1} {
        inverter M${side}${k}N M${side}${k}P $h $link($k)
        link_via $h $link($k)
        if {$k < 3} {
            set x_end [expr {$link([expr {$k + 1}]) + 0.2}]
        } else {
            set x_end [expr {$x_out + 0.2}]
        }
        set first [expr {min([stripe_x M${side}${k}N 1], [stripe_x M${side}${k}P 1]) - 0.1}]
        channel_bar $h $first $x_end
    }
}

# CK and CKB to the right edge, side by side about the AVSS rail
foreach h {1 -1} {
    stack_m3_m2 $x_out [expr {$h * $mid}]
    hrect metal3 $h [expr {$x_out - 0.15}] 0.75 [expr {$x_out + 0.15}] $mid
    hrect metal3 $h [expr {$x_out - 0.15}] 0.75 $x_right 1.25
}

# RAILS AND TAPS
set x_avss [expr {$x_clkb + 0.2}]
set x_well [expr {$x_ls - 2.5}]

# AVSS on the axis over a substrate tap; DVSS on the axis at the left, with no tap under it
rect metal2 $x_avss -$avss_half $x_right $avss_half
box values [snap [expr {$x_avss + 0.4}]]um -0.15um [snap [expr {$x_right - 0.4}]]um 0.15um
sg13g2::hvsubconn_draw
rect via1 [expr {$x_avss + 0.5}] -0.1 [expr {$x_right - 0.5}] 0.1
rect metal2 0 -$avss_half [expr {$x_inv - 0.1}] 0.3

# AVDD NWells with their n-taps, one a half, and the rails joined on Metal4 at the right
foreach h {1 -1} {
    hrect nwell $h $x_well [expr {$p_inner - 0.7}] [expr {$x_avdd - 0.8}] $rail_outer
    hrect metal2 $h $x_well $rail_inner $x_right $rail_outer
    hrect hvnsc $h [expr {$x_well + 0.8}] $tap_low [expr {$x_avdd - 1.6}] $tap_high
    hrect hvnsd $h [expr {$x_well + 0.73}] [expr {$tap_low - 0.07}] [expr {$x_avdd - 1.53}] [expr {$tap_high + 0.07}]
    hrect metal1 $h [expr {$x_well + 0.75}] $tap_low [expr {$x_avdd - 1.55}] $tap_high
    hrect via1 $h [expr {$x_well + 0.85}] [expr {$tap_low + 0.05}] [expr {$x_avdd - 1.65}] [expr {$tap_high - 0.05}]
    set y [expr {$h * ($rail_inner + $rail_outer) / 2}]
    rect via2 [expr {$x_avdd - 0.2}] [expr {$y - 0.4}] [expr {$x_avdd + 0.2}] [expr {$y + 0.4}]
    rect metal3 [expr {$x_avdd - 0.3}] [expr {$y - 0.5}] [expr {$x_avdd + 0.3}] [expr {$y + 0.5}]
    rect via3 [expr {$x_avdd - 0.2}] [expr {$y - 0.4}] [expr {$x_avdd + 0.2}] [expr {$y + 0.4}]
}
rect metal4 [expr {$x_avdd - 0.3}] -$rail_outer [expr {$x_avdd + 0.3}] $rail_outer

# DVDD NWell for MI1P, its n-tap and rail at the lower left
hrect nwell -1 0 [expr {$p_inner - 0.7}] 3.3 $rail_outer
hrect metal2 -1 0 $rail_inner 3.3 $rail_outer
hrect nsc -1 0.8 $tap_low 2.5 $tap_high
hrect nsd -1 0.73 [expr {$tap_low - 0.07}] 2.57 [expr {$tap_high + 0.07}]
hrect metal1 -1 0.75 $tap_low 2.55 $tap_high
hrect via1 -1 0.85 [expr {$tap_low + 0.05}] 2.45 [expr {$tap_high - 0.05}]

# CLK's Metal3 stub to the left edge
rect metal3 0 3.75 [expr {$x_clk + 0.15}] 4.25

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}
port_label AVDD metal2 [expr {$x_right - 1.0}] [expr {$rail_outer - 0.4}] $x_right $rail_outer
port_label AVSS metal2 [expr {$x_right - 0.4}] -$avss_half $x_right $avss_half
port_label DVDD metal2 0 -$rail_outer 0.4 [expr {-$rail_outer + 0.4}]
port_label DVSS metal2 0 -$avss_half 0.4 0.3
port_label CLK metal3 0 3.75 0.4 4.25
port_label CK metal3 [expr {$x_right - 0.4}] 0.75 $x_right 1.25
port_label CKB metal3 [expr {$x_right - 0.4}] -1.25 $x_right -0.75
save clkdrv_top

# FLAT CELL
# flattened because the configuration reads one .mag
flatten clkdrv
load clkdrv
save clkdrv
quit -noprompt
