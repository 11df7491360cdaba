# FRAME
# Device rows from the bottom: RZ, RLO and RV, the NMOS units, the NMOS cascodes, the PMOS units, the
# PMOS cascodes, the VLO follower with the DVDD inverter. Under each row a channel of Metal3 tracks
# takes the source and drain stubs (Metal2, straight down); above it a second channel takes the gate
# stubs (straight up). Metal4 trunks join the tracks of one net, and the ports leave on Metal3 at the
# left edge from a band above the rows. Trunks keep 1 um apart, since GB's coupling to its
# neighbours costs the VLO loop phase margin.
set x_devices 20.0
set x_mim 62.0               ;# the MIM's left edge, clear of GB and the other nets of the left groups
set track_gap 0.35
set wide_nets {AVDD AVSS VLO}
set top_height 195.2         ;# the MIM array's height; the cell is no lower

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {layer x y {hx 0.1} {hy 0.1}} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc track_width {net} {
    return [expr {[lsearch -exact $::wide_nets $net] >= 0 ? 0.8 : 0.3}]
}

# load a cell empty, since earlier runs leave their cells in the same folder
proc fresh {cell} {
    load $cell
    box values -2000um -2000um 2000um 2000um
    select area
    delete
    box values 0 0 0 0
}

# DEVICES
# Each device is its own generator instance with its gate contacts on top only. A device is given
# by its centre x and the bottom of its channel; w is per finger. Source is on the even contact
# columns, drain on the odd ones.
proc activ_width {l nf} {
    return [expr {$nf * $l + ($nf - 1) * 0.38 + 0.68}]
}

proc device {row name type w l nf x y0 g s d} {
    global stubs rows
    set cell bias_[string tolower $name]
    fresh $cell
    set p [sg13g2::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p doports 0
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    set thin [string match sg13_lv_* $type]
    if {$thin} { dict set p viagate 0 }
    sg13g2::${type}_draw $p
    save $cell
    # with the gate contact on one side the generator centres the whole drawing, so the channel
    # sits 0.095 um below the cell's origin
    load bias_h
    getcell $cell child 0 0 parent [snap $x]um [snap [expr {$y0 + $w / 2.0 + 0.095}]]um

    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}]
        lappend stubs($row,down) [list [expr {$k % 2 ? $d : $s}] $xc [expr {$y0 + 0.3}]]
    }
    # The thin-oxide generators put the gate's Via1 too close to the source and drain Metal2, so
    # the gate contact's Metal1 is stretched upwards and the Via1 sits at its end.
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x - ($nf - 1) * $pitch / 2.0 + $k * $pitch}]
        set y_pad [expr {$y0 + $w + 0.22}]
        if {$thin} {
            rect metal1 [expr {$xg - 0.13}] $y_pad [expr {$xg + 0.13}] [expr {$y_pad + 0.45}]
            via via1 $xg [expr {$y_pad + 0.3}]
            set y_pad [expr {$y_pad + 0.15}]
        }
        lappend stubs($row,up) [list $g $xg $y_pad]
    }
    dict set rows $row top [expr {max([dict get $rows $row top], $y0 + $w + ($thin ? 0.9 : 0.4))}]
}

# rppd drawn upright by its generator and placed turned, so its length runs along x; returns the
# box of its EXTBlock mask hint
proc resistor {row name w l xc yc n1 n2 body} {
    global stubs
    set cell bias_[string tolower $name]
    fresh $cell
    set p [sg13g2::rppd_defaults]
    dict set p w $w
    dict set p l $l
    dict set p bar 0
    dict set p guard 1
    dict set p n_guard [expr {$body ne "AVSS"}]
    dict set p doports 0
    sg13g2::rppd_draw $p
    save $cell
    load bias_h
    getcell $cell 90 child 0 0 parent [snap $xc]um [snap $yc]um

    set end [expr {$l / 2.0 + 0.24}]
    lappend stubs($row,down) [list $n1 [expr {$xc - $end}] $yc]
    lappend stubs($row,down) [list $n2 [expr {$xc + $end}] $yc]

    # the guard ring's Metal1 is 0.16 um wide, so its via gets a pad
    set ring [expr {$body eq "AVSS" ? $w / 2.0 + 0.56 : $w / 2.0 + 0.865}]
    foreach xr [list [expr {$xc - $l / 4.0}] [expr {$xc + $l / 4.0}]] {
        rect metal1 [expr {$xr - 0.2}] [expr {$yc - $ring - 0.2}] [expr {$xr + 0.2}] [expr {$yc - $ring + 0.2}]
        via via1 $xr [expr {$yc - $ring}]
        lappend stubs($row,down) [list $body $xr [expr {$yc - $ring + 0.15}]]
    }
    return [list [expr {$xc - $l / 2.0 - 0.61}] [expr {$yc - $w / 2.0 - 0.18}] [expr {$xc + $l / 2.0 + 0.61}] [expr {$yc + $w / 2.0 + 0.18}]]
}

# WELLS AND TAPS
# A tap strip runs under each group of devices that share a body, 1.2 um below their gates; an
# NWell covers a PMOS group with its strip. The strip reaches its body's track through the stubs at
# both ends.
proc tap {row x1 x2 y0 kind body} {
    global stubs
    set yt [expr {$y0 - 1.2}]
    set xa [expr {$x1 - 0.8}]
    set xb [expr {$x2 + 0.8}]
    switch $kind {
        hvn {
            box values [snap $xa]um [snap [expr {$yt - 0.2}]]um [snap $xb]um [snap [expr {$yt + 0.2}]]um
            sg13g2::hvsubconn_draw
        }
        lvn {
            box values [snap $xa]um [snap [expr {$yt - 0.2}]]um [snap $xb]um [snap [expr {$yt + 0.2}]]um
            sg13g2::subconn_draw
        }
        hvp - lvp {
            set c [expr {$kind eq "hvp" ? "hvnsc" : "nsc"}]
            set dif [expr {$kind eq "hvp" ? "hvnsd" : "nsd"}]
            rect $c $xa [expr {$yt - 0.15}] $xb [expr {$yt + 0.15}]
            rect $dif [expr {$xa - 0.07}] [expr {$yt - 0.22}] [expr {$xb + 0.07}] [expr {$yt + 0.22}]
            rect metal1 [expr {$xa - 0.05}] [expr {$yt - 0.2}] [expr {$xb + 0.05}] [expr {$yt + 0.2}]
        }
    }
    foreach x [list [expr {$xa + 0.2}] [expr {$xb - 0.2}]] {
        via via1 $x $yt
        lappend stubs($row,down) [list $body $x [expr {$yt + 0.15}]]
    }
}

proc well {x1 x2 y0 top} {
    rect nwell [expr {$x1 - 1.8}] [expr {$y0 - 2.4}] [expr {$x2 + 1.8}] [expr {$top + 0.7}]
}

# ROWS
# A row is a list of groups; a group shares a body, and its devices sit side by side with their
# diffusions 'gap' apart. Dummies (net AVSS or AVDD on every terminal) close the matched groups.
# Each entry: name type w l nf g s d (w per finger).
set row_defs {
    nunits {
        {hv n AVSS 1.2 {
            MLS1 sg13_hv_nmos 4 0.45 1 PD AVSS PDHB
            MLS2 sg13_hv_nmos 4 0.45 1 PDBL AVSS PDH
            MSI  sg13_hv_nmos 10 0.45 1 PDH AVSS IREF
            MSG  sg13_hv_nmos 2 0.45 1 PDH AVSS NG
            MSB  sg13_hv_nmos 4 0.45 1 PDH AVSS VBN
            MSC  sg13_hv_nmos 2 0.45 1 PDH AVSS VCAS
            MSL  sg13_hv_nmos 4 0.45 1 PDH AVSS VLO
            MS6  sg13_hv_nmos 2 2 1 NG AVSS GB
            MS3  sg13_hv_nmos 2.5 1 1 SN AVSS GP2
            MS2  sg13_hv_nmos 10 1 2 SN AVSS SN
        }}
        {matched n AVSS 1.2 {
            DN1L  sg13_hv_nmos 8 2 1 AVSS AVSS AVSS
            MN3   sg13_hv_nmos 8 2 1 NG AVSS N3
            MN2_0 sg13_hv_nmos 8 2 1 NG AVSS N2
            MN1_0 sg13_hv_nmos 8 2 1 NG AVSS NG
            MN2_1 sg13_hv_nmos 8 2 1 NG AVSS N2
            MN1_1 sg13_hv_nmos 8 2 1 NG AVSS NG
            MN2_2 sg13_hv_nmos 8 2 1 NG AVSS N2
            MN1_2 sg13_hv_nmos 8 2 1 NG AVSS NG
            MN2_3 sg13_hv_nmos 8 2 1 NG AVSS N2
            MN1_3 sg13_hv_nmos 8 2 1 NG AVSS NG
            MN2_4 sg13_hv_nmos 8 2 1 NG AVSS N2
            MN4   sg13_hv_nmos 8 2 1 NG AVSS C
            DN1R  sg13_hv_nmos 8 2 1 AVSS AVSS AVSS
        }}
    }
    ncascodes {
        {matched n AVSS 1.2 {
            DN2L   sg13_hv_nmos 8 1 1 AVSS AVSS AVSS
            MN3C   sg13_hv_nmos 8 1 1 IREF N3 PGC
            MN2C_0 sg13_hv_nmos 8 1 1 IREF N2 PG
            MN1C_0 sg13_hv_nmos 8 1 1 IREF NG IREF
            MN2C_1 sg13_hv_nmos 8 1 1 IREF N2 PG
            MN1C_1 sg13_hv_nmos 8 1 1 IREF NG IREF
            MN2C_2 sg13_hv_nmos 8 1 1 IREF N2 PG
            MN1C_2 sg13_hv_nmos 8 1 1 IREF NG IREF
            MN2C_3 sg13_hv_nmos 8 1 1 IREF N2 PG
            MN1C_3 sg13_hv_nmos 8 1 1 IREF NG IREF
            MN2C_4 sg13_hv_nmos 8 1 1 IREF N2 PG
            DN2M   sg13_hv_nmos 8 1 1 AVSS AVSS AVSS
            DN2R   sg13_hv_nmos 8 1 1 AVSS AVSS AVSS
        }}
        {hv n AVSS 1.2 {
            DRCL sg13_hv_nmos 10 1 1 AVSS AVSS AVSS
            MRC  sg13_hv_nmos 10 1 1 VCAS REF VBN
            MVC  sg13_hv_nmos 2 1 1 VCAS VR VCAS
            DRCR sg13_hv_nmos 2 1 1 AVSS AVSS AVSS
        }}
    }
    punits {
        {hv p AVDD 1.2 {
            MLS3 sg13_hv_pmos 0.5 2 1 PDH AVDD PDHB
            MLS4 sg13_hv_pmos 0.5 2 1 PDHB AVDD PDH
            MSP  sg13_hv_pmos 2 0.4 1 PDHB AVDD PG
            MSPC sg13_hv_pmos 2 0.4 1 PDHB AVDD PGC
            MSCC sg13_hv_pmos 2 0.4 1 PDHB AVDD C
            MSGB sg13_hv_pmos 2 0.4 1 PDHB AVDD GB
            MS5  sg13_hv_pmos 4 1 1 GP2 AVDD GB
            MS4  sg13_hv_pmos 4 1 1 GP2 AVDD GP2
            MB   sg13_hv_pmos 8 0.5 1 GB PU VLO
            MPU  sg13_hv_pmos 12 1 2 VLO PU VLO
            MPUS sg13_hv_pmos 10 0.4 4 PDH AVDD PU
            MP5  sg13_hv_pmos 3 1 1 PGC AVDD PGC
        }}
        {matched p AVDD 1.2 {
            DP1L  sg13_hv_pmos 16 1 1 AVDD AVDD AVDD
            MP1_0 sg13_hv_pmos 16 1 1 PG AVDD P1
            MP2_0 sg13_hv_pmos 16 1 1 PG AVDD P2
            MP2_1 sg13_hv_pmos 16 1 1 PG AVDD P2
            MP1_1 sg13_hv_pmos 16 1 1 PG AVDD P1
            MP2_2 sg13_hv_pmos 16 1 1 PG AVDD P2
            MP3   sg13_hv_pmos 16 1 1 PG AVDD P3
            MP1_2 sg13_hv_pmos 16 1 1 PG AVDD P1
            MP1_3 sg13_hv_pmos 16 1 1 PG AVDD P1
            MP2_3 sg13_hv_pmos 16 1 1 PG AVDD P2
            MP1_4 sg13_hv_pmos 16 1 1 PG AVDD P1
            MP2_4 sg13_hv_pmos 16 1 1 PG AVDD P2
            DP1R  sg13_hv_pmos 16 1 1 AVDD AVDD AVDD
        }}
    }
    pcascodes {
        {matched p AVDD 1.2 {
            DP2L   sg13_hv_pmos 16 0.5 1 AVDD AVDD AVDD
            MP1C_0 sg13_hv_pmos 16 0.5 1 PGC P1 PG
            MP2C_0 sg13_hv_pmos 16 0.5 1 PGC P2 VBN
            MP2C_1 sg13_hv_pmos 16 0.5 1 PGC P2 VBN
            MP1C_1 sg13_hv_pmos 16 0.5 1 PGC P1 PG
            MP2C_2 sg13_hv_pmos 16 0.5 1 PGC P2 VBN
            MP3C   sg13_hv_pmos 16 0.5 1 PGC P3 VCAS
            MP1C_2 sg13_hv_pmos 16 0.5 1 PGC P1 PG
            MP1C_3 sg13_hv_pmos 16 0.5 1 PGC P1 PG
            MP2C_3 sg13_hv_pmos 16 0.5 1 PGC P2 VBN
            MP1C_4 sg13_hv_pmos 16 0.5 1 PGC P1 PG
            MP2C_4 sg13_hv_pmos 16 0.5 1 PGC P2 VBN
            DP2R   sg13_hv_pmos 16 0.5 1 AVDD AVDD AVDD
        }}
    }
    follower {
        {hv p VLO 1.2 {
            MF sg13_hv_pmos 10 0.5 4 C VLO SN
        }}
        {hv p B 1.2 {
            MPD sg13_hv_pmos 10 0.5 1 C B C
        }}
        {lv p DVDD 1.2 {
            MI1 sg13_lv_pmos 1 0.13 1 PD DVDD PDBL
        }}
        {lv n AVSS 1.2 {
            MI2 sg13_lv_nmos 0.5 0.13 1 PD DVSS PDBL
        }}
    }
}

# nets of each channel, in the order they first appear
proc add_net {listvar net} {
    upvar $listvar nets
    if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
}

proc row_nets {groups} {
    set down {}
    set up {}
    foreach group $groups {
        lassign $group style kind body gap devices
        foreach {name type w l nf g s d} $devices {
            add_net down $s
            add_net down $d
            add_net up $g
        }
        add_net down $body
    }
    return [list $down $up]
}

# a channel's tracks from y upwards; returns the channel's top
proc channel {row dir nets y} {
    global tracks
    foreach net $nets {
        set half [expr {[track_width $net] / 2.0}]
        set y [expr {$y + $half}]
        dict set tracks $row,$dir $net $y
        set y [expr {$y + $half + $::track_gap}]
    }
    return $y
}

# PLACEMENT
fresh bias_h
set rows {}
set tracks {}
set hints {}
array set stubs {}
set x_matched 78.0           ;# both matched rows of a kind start here, on one pitch
set pitch(n) 3.88
set pitch(p) 2.88
set group_gap 6.0            ;# between bodies of different nets, and thin oxide from thick
set y 2.0

# RZ alone, GB at the left end beside the devices that drive GB, GX at the right end beside CC
set row rz
dict set rows $row top 0
set y [channel $row down {GB GX AVDD} $y]
set l_rz 389.0
set y_rz [expr {$y + 2.2}]
lappend hints [resistor $row RZ 0.5 $l_rz [expr {$x_devices + 1.5 + $l_rz / 2}] $y_rz GB GX AVDD]
set x_gx [expr {$x_devices + 1.5 + $l_rz + 0.24}]
set y [expr {$y_rz + 2.6}]

set row rlo
dict set rows $row top 0
set y [channel $row down {AVDD B VR AVSS} $y]
set y_r [expr {$y + 2.2}]
set l_rlo 184.6
set x_rlo [expr {$x_devices + 1.5 + $l_rlo / 2}]
lappend hints [resistor $row RLO 1 $l_rlo $x_rlo $y_r AVDD B AVDD]
set l_rv 100.0
set x_rv [expr {$x_rlo + $l_rlo / 2 + $group_gap + 2.0 + $l_rv / 2}]
lappend hints [resistor $row RV 1 $l_rv $x_rv $y_r VR AVSS AVSS]
set y [expr {$y_r + 2.8}]

foreach {row groups} $row_defs {
    lassign [row_nets $groups] down up
    set y [channel $row down $down $y]
    set y0 [expr {$y + 2.0}]
    dict set rows $row top $y0
    set x $x_devices
    set first 1
    foreach group $groups {
        lassign $group style kind body gap list
        if {$style eq "matched"} {
            set x [expr {max($x, $x_matched)}]
        } elseif {!$first} {
            set x [expr {$x + $group_gap}]
        }
        set first 0
        set x1 $x
        set top $y0
        foreach {name type w l nf g s d} $list {
            set width [activ_width $l $nf]
            if {$style eq "matched"} {
                set xc [expr {$x + $pitch($kind) / 2.0}]
                set x [expr {$x + $pitch($kind)}]
            } else {
                set xc [expr {$x + $width / 2.0}]
                set x [expr {$x + $width + $gap}]
            }
            device $row $name $type $w $l $nf $xc $y0 $g $s $d
            set top [expr {max($top, $y0 + $w + 0.4)}]
        }
        set x2 [expr {$x - ($style eq "matched" ? ($pitch($kind) - [activ_width $l $nf]) / 2.0 : $gap)}]
        set thin [string equal $style lv]
        tap $row $x1 $x2 $y0 [expr {$thin ? "lv" : "hv"}]$kind $body
        if {$kind eq "p"} { well $x1 $x2 $y0 $top }
    }
    set y [channel $row up $up [expr {[dict get $rows $row top] + 0.5}]]
    set y [expr {$y + 1.0}]
}
set y_rows $y

# STUBS
# Every source, drain, resistor end and tap goes straight down to its net's track, every gate
# straight up; a via2 lands it there.
foreach key [array names stubs] {
    lassign [split $key ,] row dir
    foreach stub $stubs($key) {
        lassign $stub net x y_from
        set yt [dict get $tracks $row,$dir $net]
        set y_end [expr {$dir eq "down" ? $yt - 0.15 : $yt + 0.15}]
        rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y_end
        via via2 $x $yt
        dict lappend span $row,$dir,$net $x
    }
}

# PORTS AND TRUNKS
# Port nets get trunks in the left margin; a net on more than one track gets a trunk beside its
# leftmost stub, moved right until it clears the others.
set ports {DVSS 1 DVDD 1 PD 1 IREF 1 REF 1 VBN 1 VCAS 1 VLO 3 AVSS 4 AVDD 4}
set port_trunks {AVDD {1.0 3.0} AVSS {3.6 5.6} VLO {6.2 7.7} DVDD {8.3 8.7} DVSS {9.3 9.7}
                 PD {10.3 10.7} IREF {11.3 11.7} REF {12.3 12.7} VBN {13.3 13.7} VCAS {14.3 14.7}}
set y_port [expr {$y_rows + 0.5}]
foreach {net height} $ports {
    dict set port_y $net [list $y_port [expr {$y_port + $height}]]
    set y_port [expr {$y_port + $height + 1.0}]
}
set height [snap [expr {max($top_height, $y_port)}]]

set net_tracks {}
foreach key [dict keys $tracks] {
    dict for {net yt} [dict get $tracks $key] {
        dict lappend net_tracks $net [list $key $yt]
    }
}

set taken {}
foreach {net x12} $port_trunks {
    dict set trunk $net $x12
    lappend taken $x12
}
foreach net [lsort [dict keys $net_tracks]] {
    if {[dict exists $trunk $net] || [llength [dict get $net_tracks $net]] < 2} continue
    set xs {}
    foreach t [dict get $net_tracks $net] {
        set key [lindex $t 0],$net
        lappend xs {*}[dict get $span $key]
    }
    set x [expr {max(16.0, [tcl::mathfunc::min {*}$xs] - 1.0)}]
    while 1 {
        set clear 1
        foreach t $taken {
            lassign $t a b
            if {$x + 0.2 + 1.0 > $a && $x - 0.2 - 1.0 < $b} { set clear 0; break }
        }
        if {$clear} break
        set x [expr {$x + 0.2}]
    }
    dict set trunk $net [list [expr {$x - 0.2}] [expr {$x + 0.2}]]
    lappend taken [list [expr {$x - 0.2}] [expr {$x + 0.2}]]
}

# tracks, with their vias onto the trunk
dict for {net list} $net_tracks {
    set half [expr {[track_width $net] / 2.0}]
    set ys {}
    foreach t $list {
        lassign $t key yt
        set xs [dict get $span $key,$net]
        if {[dict exists $trunk $net]} {
            lassign [dict get $trunk $net] a b
            lappend xs $a $b
            rect via3 [expr {$a + 0.1}] [expr {$yt - max($half - 0.1, 0.1)}] [expr {$b - 0.1}] [expr {$yt + max($half - 0.1, 0.1)}]
            lappend ys $yt
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yt - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yt + $half}]
    }
    if {[dict exists $trunk $net]} {
        lassign [dict get $trunk $net] a b
        if {[dict exists $port_y $net]} {
            lassign [dict get $port_y $net] p1 p2
            lappend ys $p1 $p2
            rect metal3 0 $p1 $b $p2
            rect via3 [expr {$a + 0.1}] [expr {$p1 + 0.1}] [expr {$b - 0.1}] [expr {$p2 - 0.1}]
        }
        rect metal4 $a [expr {[tcl::mathfunc::min {*}$ys] - $half}] $b [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    }
}

# VLO CAPACITOR
# CLO0..CLO13 stand in two rows of seven over the devices: at 72,000 um2 the MIM is four times the
# devices' area, and over them it costs no area of its own. It starts right of the unmatched groups
# at the left, so GB and the power-down nets there stay out from under VLO's plate. Metal5 under
# it is VLO's bottom plate alone (one plate under all fourteen), so the devices are wired on Metal1
# to Metal4; TopMetal1 over it is AVDD and joins the top plates. CC stands beside the array at RZ's
# GX end.
proc mim {name w l x y} {
    set cell bias_[string tolower $name]
    fresh $cell
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $w
    dict set p l $l
    dict set p doports 0
    sg13g2::cap_cmim_draw $p
    save $cell
    load bias_h
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

set mim_w 54.3
set mim_l 95.0
set half_x [expr {$mim_w / 2 + 0.6}]   ;# the generator's Metal5 plate, 0.6 um beyond the MIM
set half_y [expr {$mim_l / 2 + 0.6}]
set pitch_x [expr {2 * $half_x + 0.8}]
set pitch_y [expr {2 * $half_y + 0.8}]
for {set k 0} {$k < 14} {incr k} {
    set x [expr {$x_mim + $half_x + ($k % 7) * $pitch_x}]
    set y [expr {1.0 + $half_y + ($k / 7) * $pitch_y}]
    mim CLO$k $mim_w $mim_l $x $y
}
set x_mim_right [expr {$x_mim + 6 * $pitch_x + 2 * $half_x}]
rect metal5 $x_mim 1.0 $x_mim_right [expr {1.0 + $pitch_y + 2 * $half_y}]

set x_cc [expr {$x_mim_right + 2.0 + 9.7}]
set y_cc 12.0
mim CC 18.2 18.2 $x_cc $y_cc

# GX: the track runs on to CC, and a stack rises into its bottom plate
set y_gx [dict get $tracks rz,down GX]
rect metal3 [expr {$x_gx - 0.2}] [expr {$y_gx - 0.15}] [expr {$x_cc + 0.3}] [expr {$y_gx + 0.15}]
rect metal4 [expr {$x_cc - 0.3}] [expr {$y_gx - 0.15}] [expr {$x_cc + 0.3}] [expr {$y_cc + 0.3}]
via via3 $x_cc $y_gx
via via4 $x_cc $y_cc 0.2 0.2

# AVDD: TopMetal1 over the MIM, and a strip under 30 um wide (no slits) to the AVDD trunk at its port
set x_right [expr {$x_cc + 9.7 + 1.0}]
rect metal6 [expr {$x_mim - 1.0}] 0.5 [expr {$x_right - 0.5}] [expr {$height - 0.5}]
lassign [dict get $port_y AVDD] p1 p2
lassign [dict get $trunk AVDD] a b
rect metal6 [expr {$a - 0.5}] [expr {$p1 - 1.0}] $x_mim [expr {$p2 + 1.0}]
rect metal5 $a $p1 $b $p2
rect via4 [expr {$a + 0.1}] [expr {$p1 + 0.1}] [expr {$b - 0.1}] [expr {$p2 - 0.1}]
rect via5 [expr {$a + 0.2}] [expr {$p1 + 0.2}] [expr {$b - 0.2}] [expr {$p2 - 0.2}]

# VLO: a Metal5 bridge from the bottom plate to the VLO trunk at its port
lassign [dict get $port_y VLO] p1 p2
lassign [dict get $trunk VLO] a b
rect metal5 $a $p1 [expr {$x_mim + 1.0}] $p2
rect via4 [expr {$a + 0.1}] [expr {$p1 + 0.1}] [expr {$b - 0.1}] [expr {$p2 - 0.1}]

# PORTS AND INNER NETS
proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}
foreach {net h} $ports {
    lassign [dict get $port_y $net] p1 p2
    port_label $net metal3 0 $p1 0.4 $p2
}

foreach net {GB PU NG PG PGC SN C B GX PDH PDHB GP2 VR} {
    set t [lindex [dict get $net_tracks $net] 0]
    lassign $t key yt
    set x [lindex [dict get $span $key,$net] 0]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$yt - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$yt + 0.1}]]um
    label $net FreeSans 0.1um 0 0 0 c metal3
}
save bias_h

# FLAT CELL
flatten bias
load bias
save bias

# Magic writes no EXTBlock (111/0) over an rppd and saves an EXTBlock mask hint set by 'property'
# empty, so the hint over the three resistors is written into the saved cell here (internal units,
# 0.005 um).
set boxes {}
foreach hint $hints {
    foreach v $hint { lappend boxes [expr {round($v / 0.005)}] }
}
set file [open bias.mag r]
set text [read $file]
close $file
set line "string MASKHINTS_EXTBLOCK [join $boxes]"
if {[string first "<< properties >>" $text] < 0} {
    set text [string map [list "<< end >>" "<< properties >>\n$line\n<< end >>"] $text]
} else {
    set text [string map [list "<< properties >>" "<< properties >>\n$line"] $text]
}
set file [open bias.mag w]
puts -nonewline $file $text
close $file
puts "bias: [snap $x_right] x $height um"
quit -noprompt
