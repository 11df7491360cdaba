# STALE CELLS
foreach old [glob -nocomplain digisub_pair_*.mag digisub_pair_cells/*.mag] { file delete $old }

# GRID
# The standard-cell row stands on DVSS at y = 0 with DVDD at its top (3.78 um), the kit's row
# height. The analog part starts at x_analog, clear of the row's DIGITALID.
set row {sg13g2_fill_1 sg13g2_inv_1 sg13g2_buf_1 sg13g2_decap_4 sg13g2_fill_2}
array set cell_width {sg13g2_fill_1 0.48 sg13g2_inv_1 1.44 sg13g2_buf_1 1.92 sg13g2_decap_4 1.92 sg13g2_fill_2 0.96}
set row_height 3.78
set x_analog 9.0
set y_device 1.9            ;# centre line of MN and MP
set x_mp [expr {$x_analog + 6.5}]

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

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 with its Metal2 pad, on a standard cell's Metal1 pin
proc pin_via {x y} {
    square via1 $x $y 0.1
    square metal2 $x $y 0.2
}

# STANDARD CELLS
# The kit's GDS is read once as read-only cells, so each cell keeps its own layers and Magic copies
# them back out unchanged instead of regenerating the implants.
gds readonly true
gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]

load digisub_pair
set x 0.0
foreach name $row {
    set origin($name) $x
    box values [snap $x]um 0 [snap $x]um 0
    getcell $name child 0 0 parent [snap $x]um 0
    set x [expr {$x + $cell_width($name)}]
}
set row_end $x

# ANALOG DEVICES
# Each device is the kit's generator in a cell of its own (it always draws at the origin), placed and
# then flattened into the top cell in place, so only the standard cells stay subcells.
proc device {name kind w l x y} {
    load digisub_pair_$name
    box values 0 0 0 0
    set p [sg13g2::${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p doports 0
    dict set p topc 1
    dict set p botc 0
    sg13g2::${kind}_draw $p
    save digisub_pair_$name
    load digisub_pair
    getcell digisub_pair_$name child 0 0 parent [snap $x]um [snap $y]um
    flatten -doinplace
}
set x_mn [expr {$x_analog + 1.0}]
device MN sg13_hv_nmos 2 0.45 $x_mn $y_device
device MP sg13_hv_pmos 0.5 4 $x_mp $y_device

# LOGIC WIRING
# IN onto inv_1's A, inv_1's Y onto buf_1's A, buf_1's X onto GATE, all on Metal2 over the row
set x_inv $origin(sg13g2_inv_1)
set x_buf $origin(sg13g2_buf_1)
pin_via [expr {$x_inv + 0.47}] 1.685
rect metal2 0 1.485 [expr {$x_inv + 0.67}] 1.885
pin_via [expr {$x_inv + 0.97}] 2.3
pin_via [expr {$x_buf + 0.44}] 2.095
rect metal2 [expr {$x_inv + 0.77}] 2.1 [expr {$x_buf + 0.64}] 2.3
pin_via [expr {$x_buf + 1.45}] 2.6

# GATE rises to y_gate and runs over to MN's gate pad, clear of MN's drain stripe below it
set y_gate [expr {$y_device + 1.1}]
rect metal2 [expr {$x_buf + 1.25}] 2.6 [expr {$x_buf + 1.65}] [expr {$y_gate + 0.25}]
rect metal2 [expr {$x_buf + 1.25}] $y_gate [expr {$x_mn + 0.115}] [expr {$y_gate + 0.25}]
rect metal2 [expr {$x_mn - 0.115}] [expr {$y_device + 0.98}] [expr {$x_mn + 0.115}] [expr {$y_gate + 0.25}]

# AVSS
# MN's own substrate tap right of it, joined to its source on Metal1 and carried on Metal2
set x_tap [expr {$x_analog + 2.25}]
box values [snap [expr {$x_tap - 0.15}]]um [snap [expr {$y_device - 1.1}]]um [snap [expr {$x_tap + 0.15}]]um [snap [expr {$y_device + 0.9}]]um
sg13g2::hvsubconn_draw
rect metal1 [expr {$x_mn + 0.265}] [expr {$y_device - 0.2}] $x_tap [expr {$y_device + 0.1}]
rect via1 [expr {$x_tap - 0.1}] [expr {$y_device - 1.0}] [expr {$x_tap + 0.1}] [expr {$y_device + 0.8}]
rect metal2 [expr {$x_tap - 0.15}] [expr {$y_device - 1.1}] [expr {$x_tap + 0.15}] [expr {$y_device + 0.9}]

# MP's gate to AVSS on Metal3, over OUT's jog into MP's drain
set y_pgate [expr {$y_device + 0.375}]
foreach x [list $x_tap $x_mp] {
    square via2 $x $y_pgate 0.1
}
rect metal3 [expr {$x_tap - 0.15}] [expr {$y_pgate - 0.15}] [expr {$x_mp + 0.15}] [expr {$y_pgate + 0.15}]

# OUT
# MN's drain down to a Metal2 bar under the tap, and up into MP's drain
set y_out 0.2
rect metal2 [expr {$x_mn - 0.515}] $y_out [expr {$x_mn - 0.315}] [expr {$y_device - 0.9}]
rect metal2 [expr {$x_mn - 0.515}] $y_out [expr {$x_mp - 2.09}] [expr {$y_out + 0.25}]
rect metal2 [expr {$x_mp - 2.29}] $y_out [expr {$x_mp - 2.09}] [expr {$y_device - 0.2}]

# AVDD
# MP's n-tap under it in its own NWell, joined to its source on Metal1
set y_ntap 0.65
rect nwell [expr {$x_mp - 2.96}] -0.3 [expr {$x_mp + 3.1}] [expr {$y_device + 0.775}]
rect hvnsc [expr {$x_mp - 1.5}] [expr {$y_ntap - 0.15}] [expr {$x_mp + 2.3}] [expr {$y_ntap + 0.15}]
rect hvnsd [expr {$x_mp - 1.57}] [expr {$y_ntap - 0.22}] [expr {$x_mp + 2.37}] [expr {$y_ntap + 0.22}]
rect metal1 [expr {$x_mp - 1.55}] [expr {$y_ntap - 0.2}] [expr {$x_mp + 2.35}] [expr {$y_ntap + 0.2}]
rect metal1 [expr {$x_mp + 2.04}] [expr {$y_ntap - 0.2}] [expr {$x_mp + 2.34}] [expr {$y_device - 0.2}]
# MP's source stripe alone is under Metal2's minimum area
rect metal2 [expr {$x_mp + 2.09}] [expr {$y_device - 0.7}] [expr {$x_mp + 2.29}] [expr {$y_device + 0.125}]

# DIGITALID
# digisub takes the row's p-taps and NMOS bodies out of the common substrate, so they extract on
# DVSS, not AVSS. It must reach past every cell's VSS tap, whose diffusion runs 0.18 um below the
# row, and must cover no analog NMOS or AVSS tap; the NWell may stay outside. Magic writes it as
# GDS 16/0 (DigiBnd to the kit's KLayout decks), while the kit's KLayout LVS splits the substrate at
# DigiSub (60/0), which Magic does not write.
rect digisub -0.3 -0.3 [expr {$row_end + 0.3}] [expr {$row_height + 0.45}]

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}
port_label DVSS metal1 0 -0.2 0.4 0.2
port_label DVDD metal1 0 3.58 0.4 3.98
port_label IN metal2 0 1.485 0.4 1.885
port_label AVSS metal2 [expr {$x_tap - 0.15}] [expr {$y_device + 0.5}] [expr {$x_tap + 0.15}] [expr {$y_device + 0.9}]
port_label AVDD metal1 [expr {$x_mp + 1.95}] [expr {$y_ntap - 0.2}] [expr {$x_mp + 2.35}] [expr {$y_ntap + 0.2}]
port_label OUT metal2 [expr {$x_mn - 0.515}] $y_out [expr {$x_mn - 0.115}] [expr {$y_out + 0.25}]

# SAVE
# Read-only cells cannot be renamed, so the standard cells keep the kit's names and are saved in a
# folder of this block's own, which other scripts writing into build/layout do not touch.
file mkdir digisub_pair_cells
cd digisub_pair_cells
foreach name [lsort -unique $row] {
    load $name
    save $name
}
cd ..
load digisub_pair
save digisub_pair
quit -noprompt
