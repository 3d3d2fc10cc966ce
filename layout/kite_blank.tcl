# kite_blank layout

# Set the device sizes as in spice/kite_blank.sp
set series_w 4.4
set series_l 1
set dummy_w 4.4
set dummy_l 1
set hold_w 2
set hold_l 1
set reset_w 2.4
set reset_l 4
set hold_side 30
set hold_columns 7
set hold_rows 3
set kick_side 21
set pkick_side 14
set diode_w 12
set diode_l 4
set diode_fingers 2
set gate_sizes {xgu {1 1} xgd {4 0.5} xpu {0.5 1} xpd {2 0.5} xgs {0.5 1}}
set logic_sizes {
    xbip {0.6 0.13} xbin {0.3 0.13} xsbp {0.6 0.13} xsbn {0.3 0.13}
    xsa1 {1.2 0.13} xsa2 {1.2 0.13} xsa3 {0.3 0.13} xsa4 {0.3 0.13}
    xpa1 {1.8 0.13} xpa2 {1.8 0.13} xpa3 {1.8 0.13} xpa4 {0.3 0.13} xpa5 {0.3 0.13} xpa6 {0.3 0.13}
    xqa1 {1.2 0.13} xqa2 {1.2 0.13} xqa3 {0.3 0.13} xqa4 {0.3 0.13}
    xxa1 {1.2 0.13} xxa2 {1.2 0.13} xxa3 {0.3 0.13} xxa4 {0.3 0.13}
    xra1 {1.2 0.13} xra2 {1.2 0.13} xra3 {0.3 0.13} xra4 {0.3 0.13}
    xds1p {0.15 16} xds1n {0.15 16} xds1c {6 6} xds2p {0.6 1} xds2n {0.3 1}
    xds3p {0.15 16} xds3n {0.15 16} xds3c {10 10} xds4p {0.6 1} xds4n {0.3 1}
    xdx1p {0.6 1} xdx1n {0.3 1} xdx2p {0.6 1} xdx2n {0.3 1}
    xdr1p {0.6 1} xdr1n {0.3 1} xdr2p {0.6 1} xdr2n {0.3 1}
    xkp {0.6 1} xkn {0.3 1} xpkp {0.6 1} xpkn {0.3 1}
    xpip {0.6 0.13} xpin {0.3 0.13} xqi {0.15 20} xqs {0.15 20} xqu {1 0.5}
}

# Set the spacings
set mim_gap 0.6
set edge 2.0
set axis_gap 14.0
set switch_inner 4.0
set switch_gap 1.6
set column_gap 0.3
set track_pitch 0.7
set well_margin 1.2
set kick_inner 8.0
set block_y0 67.0

puts "kite_blank: start"
file delete -force kite_blank.mag
load kite_blank -force
snap internal

source [file join [file dirname [info script]] helpers.tcl]

# Mirror a coordinate about the cell's vertical axis
proc mirror {x} {
    global axis
    return [expr {2.0 * $axis - $x}]
}

# Paint a shape and its mirror image about the axis
proc both_rect {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [mirror $x0] $y0 [mirror $x1] $y1
}

proc both_hwire {layer x0 x1 y w} {
    hwire $layer $x0 $x1 $y $w
    hwire $layer [mirror $x0] [mirror $x1] $y $w
}

proc both_vwire {layer x y0 y1 w} {
    vwire $layer $x $y0 $y1 $w
    vwire $layer [mirror $x] $y0 $y1 $w
}

proc both_via {level x y {w 0.2} {h 0.2}} {
    via $level $x $y $w $h
    via $level [mirror $x] $y $w $h
}

proc both_stack {from to x y} {
    stack $from $to $x $y
    stack $from $to [mirror $x] $y
}

# Place the hold capacitors, the bp block left of the axis and the bn block its mirror image
set hold_pitch [expr {$hold_side + 1.2 + $mim_gap}]
set block_w [expr {$hold_columns * $hold_pitch - $mim_gap}]
set block_h [expr {$hold_rows * $hold_pitch - $mim_gap}]
set axis [expr {$edge + $block_w + $axis_gap / 2.0}]
set cell_w [expr {2.0 * $axis}]
set block_x1 [expr {$edge + $block_w}]
mim_block xcbp $hold_side $hold_columns $hold_rows $edge $block_y0 $mim_gap
mim_block xcbn $hold_side $hold_columns $hold_rows [mirror $block_x1] $block_y0 $mim_gap
set block_y1 [expr {$block_y0 + $block_h}]
puts "kite_blank: hold blocks [um $block_w] x [um $block_h] um, axis at [um $axis]"

# Set the rows above the blocks: the plate islands, four phase lines, the switches and the plate bus
# The lines run from the widest (sw) up to the narrowest (vq), so that no gate drop crosses another line,
# and sw keeps twice the pitch from the next.
set island_y [expr {$block_y1 + 2.2}]
set line_y(sw) [expr {$island_y + 2.2}]
set line_y(rd) [expr {$line_y(sw) + 1.6}]
set line_y(r) [expr {$line_y(rd) + 0.8}]
set line_y(vq) [expr {$line_y(r) + 0.8}]
set switch_y0 [expr {$line_y(vq) + 0.9}]

# Generate the switches, the n side mirrored
# From the axis outward: reset, hold, dummy and series switch, so that bp and ep each sit between two neighbours.
set switches {q reset r hold d dummy s series}
foreach {letter kind} $switches {
    set w [set ${kind}_w]
    set l [set ${kind}_l]
    foreach side {p n} {
        gen sg13_hv_nmos x$letter$side w $w l $l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    }
    flip x${letter}n
}
set x [expr {$axis - $switch_inner}]
foreach {letter kind} $switches {
    set x0 [expr {$x - [width x${letter}p]}]
    place x${letter}p $x0 $switch_y0
    place x${letter}n [expr {[mirror $x0] - [width x${letter}n]}] $switch_y0
    set x [expr {$x0 - $switch_gap}]
}

# Find the terminals of the p side
foreach {letter kind} $switches {
    foreach terminal {D G S} {
        set at($letter,$terminal) [terminal x${letter}p $terminal]
    }
    lassign [bbox x${letter}p] - - - top($letter)
}
set strip_top [expr {[lindex $at(s,D) 1] + [set series_w] / 2.0 - 0.1}]
set via_y [expr {$strip_top + 0.55}]
set bus_y [expr {$via_y}]

# Take each switch's gate down to its phase line
foreach {letter line} {q vq r r d rd s sw} {
    lassign $at($letter,G) x y
    both_vwire metal1 $x $line_y($line) $y 0.2
    both_via 1 $x $line_y($line)
}
set line_x1(sw) [lindex $at(s,G) 0]
set line_x1(rd) [lindex $at(d,G) 0]
set line_x1(r) [lindex $at(r,G) 0]
set line_x1(vq) [lindex $at(q,G) 0]
foreach line {sw rd r vq} {
    hwire metal2 [expr {$line_x1($line) - 0.15}] [expr {[mirror $line_x1($line)] + 0.15}] $line_y($line) 0.3
}

# Raise the plate terminals to the bus and join them on Metal2
# The reset switch has its plate end toward the axis, beyond its hold node.
proc raise {x y0 y1} {
    vwire metal1 $x $y0 [expr {$y1 + 0.15}] 0.2
}
set plate_terminals [list $at(q,S) $at(r,D) $at(d,D) $at(d,S) $at(s,S)]
foreach point $plate_terminals {
    lassign $point x y
    raise $x $y $bus_y
    both_via 1 $x $bus_y
    raise [mirror $x] $y $bus_y
}
set bus_x0 [lindex $at(s,S) 0]
set bus_x1 [lindex $at(q,S) 0]
both_hwire metal2 [expr {$bus_x0 - 0.15}] [expr {$bus_x1 + 0.15}] $bus_y 0.3

# Raise the pin terminal of each series switch
lassign $at(s,D) pin_x pin_y
raise $pin_x $pin_y $via_y
raise [mirror $pin_x] $pin_y $via_y
both_via 1 $pin_x $via_y

# Join each hold node between its hold and reset switch and take it down to its plate island
lassign $at(r,S) hold_x hold_y
lassign $at(q,D) reset_x reset_y
set hold_drop_x [expr {($hold_x + $reset_x) / 2.0}]
both_hwire metal1 [expr {$hold_x - 0.1}] [expr {$reset_x + 0.1}] $strip_top 0.3
foreach {x y} [list $hold_x $hold_y $reset_x $reset_y] {
    both_vwire metal1 $x $y $strip_top 0.2
}
both_vwire metal1 $hold_drop_x [expr {$island_y + 0.65}] $strip_top 0.3

# Feed each hold block's top plates from an island above its inner unit
# The island carries a Via4 from the switches and a TopVia1 to a TopMetal1 strap into the plate.
foreach x [list $hold_drop_x [mirror $hold_drop_x]] {
    rect metal5 [expr {$x - 0.6}] [expr {$island_y - 0.6}] [expr {$x + 0.6}] [expr {$island_y + 1.2}]
    stack 1 5 $x [expr {$island_y + 0.8}]
    via 5 $x $island_y 0.62 0.62
    vwire metal6 $x [expr {$block_y1 - 3.0}] [expr {$island_y + 1.0}] 2.0
}
puts "kite_blank: switches placed"

# Generate the phase generator, the element bias and the kick drivers
# Each column holds a PMOS above an NMOS (- where it has none): names, gate, drain and source nets of each.
# The left half ends at the axis with the kick drivers, below the kick circuit; the right half starts there.
set left_columns {
    xds1p xds1n s s1 vdd s1 vss
    -     xds1c s1 - - vss vss
    xds2p xds2n s1 sd vdd sd vss
    xds3p xds3n sd s2 vdd s2 vss
    -     xds3c s2 - - vss vss
    xds4p xds4n s2 sdd vdd sdd vss
    xbip xbin blank bb vdd bb vss
    xsa1 xsa4 xd sa vdd s vss
    xsa2 xsa3 blank s sa s vss
    xsbp xsbn s sb vdd sb vss
    xpa1 xpa4 sd pa vdd p vss
    xpa2 xpa5 x pb pa p vss
    xpa3 xpa6 bb p pb p vss
    xpkp xpkn p pkick vdd pkick vss
    xkp xkn x kick vdd kick vss
}
set right_columns {
    xqa1 xqa4 rd qa vdd q vss
    xqa2 xqa3 blank q qa q vss
    xxa1 xxa4 q xa vdd x vss
    xxa2 xxa3 sdd x xa x vss
    xdx1p xdx1n x xdb vdd xdb vss
    xdx2p xdx2n xdb xd vdd xd vss
    xra1 xra4 xdb ra vdd r vss
    xra2 xra3 bb r ra r vss
    xdr1p xdr1n r r1 vdd r1 vss
    xdr2p xdr2n r1 rd vdd rd vss
    xpip xpin por porb vdd porb vss
    xqu xqs porb vq vdd vqs vss
    xqi - vbp vq vdd - -
}
# Drain nets of an NMOS sit below those of the PMOS in the same column, where the two differ.
# vbp keeps to the end, beside the quiet vq, and por to the start, so that no edge of por couples into the bias.
set tracks {por porb blank bb xd s sb s1 sd s2 sdd p pkick x kick q rd xdb r r1 sa pa pb qa xa ra vqs vq vbp}

set columns [concat $left_columns $right_columns]
foreach {pmos nmos gate pd ps nd ns} $columns {
    if {$pmos ne "-"} {
        lassign [dict get $logic_sizes $pmos] w l
        gen sg13_lv_pmos $pmos w $w l $l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    }
    if {$nmos ne "-"} {
        lassign [dict get $logic_sizes $nmos] w l
        gen sg13_lv_nmos $nmos w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    }
}
gen sg13_hv_nmos xqd w [expr {$diode_w / $diode_fingers}] l $diode_l nf $diode_fingers \
    topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0

# Find how far each column reaches either side of its gate, with the Metal2 columns beside its contacts
proc reach_of {name} {
    lassign [bbox $name] x0 - x1
    lassign [terminal $name G] g_x
    lassign [terminal $name D] d_x
    lassign [terminal $name S] s_x
    return [list [expr {max($g_x - $x0, $g_x - $d_x + 0.65)}] [expr {max($x1 - $g_x, $s_x + 0.65 - $g_x)}]]
}
proc column_reach {pmos nmos} {
    set left 0
    set right 0
    foreach name [list $pmos $nmos] {
        if {$name eq "-"} {
            continue
        }
        lassign [reach_of $name] l r
        set left [expr {max($left, $l)}]
        set right [expr {max($right, $r)}]
    }
    return [list $left $right]
}

# Set the levels: the NMOS with their tops aligned, the tracks above them and the PMOS in the well above those
set nmos_y0 1.6
set nmos_h 0
foreach name [concat [lmap {p n g pd ps nd ns} $columns {set n}] xqd] {
    if {$name ne "-"} {
        set nmos_h [expr {max($nmos_h, [height $name])}]
    }
}
set nmos_top [expr {$nmos_y0 + $nmos_h}]
set track_y0 [expr {$nmos_top + 1.0}]
foreach net $tracks index [lsearch -all $tracks *] {
    set track_y($net) [expr {$track_y0 + $index * $track_pitch}]
}
set well_y0 [expr {$track_y([lindex $tracks end]) + 1.2}]
set pmos_y0 [expr {$well_y0 + $well_margin}]

# Place the columns outward from the axis, each device's gate on its column's centre line
proc put_column {pmos nmos x} {
    global nmos_top pmos_y0
    foreach name [list $pmos $nmos] {
        if {$name eq "-"} {
            continue
        }
        set y [expr {$name eq $nmos ? $nmos_top - [height $name] : $pmos_y0}]
        place $name 0 $y
        lassign [terminal $name G] g_x
        shift $name [expr {$x - $g_x}] 0
    }
}
proc put_columns {columns x} {
    global column_gap
    foreach {pmos nmos gate pd ps nd ns} $columns {
        lassign [column_reach $pmos $nmos] left right
        put_column $pmos $nmos [expr {$x + $left}]
        set x [expr {$x + $left + $right + $column_gap}]
    }
    return $x
}
set left_width 0
foreach {pmos nmos gate pd ps nd ns} $left_columns {
    lassign [column_reach $pmos $nmos] left right
    set left_width [expr {$left_width + $left + $right + $column_gap}]
}
put_columns $left_columns [expr {$axis - $left_width}]
set x [put_columns $right_columns [expr {$axis + $column_gap}]]

# Place the element diode beyond the right half, apart from the thin-oxide devices
set diode_x0 [expr {$x + 2.5}]
place xqd $diode_x0 [expr {$nmos_top - [height xqd]}]

# Draw the vdd well around the PMOS level
set row_x0 $axis
set row_x1 $axis
set pmos_top 0
foreach {pmos nmos gate pd ps nd ns} $columns {
    foreach name [list $pmos $nmos] {
        if {$name eq "-"} {
            continue
        }
        lassign [bbox $name] x0 - x1 y1
        set row_x0 [expr {min($row_x0, $x0)}]
        set row_x1 [expr {max($row_x1, $x1)}]
        if {$name eq $pmos} {
            set pmos_top [expr {max($pmos_top, $y1)}]
        }
    }
}
set well_x0 [expr {$row_x0 - $well_margin}]
set well_x1 [expr {$row_x1 + $well_margin}]
set well_y1 [expr {$pmos_top + 1.0}]
tap_ring n $well_x0 $well_y0 $well_x1 $well_y1
rect nwell $well_x0 $well_y0 $well_x1 $well_y1

# Track the horizontal extent of each net's Metal3 track
proc reach {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) x0 x1
    set span($net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
}

# Drop a Metal2 column from y0 to a net's track and land it there
proc land {net x y0} {
    global track_y
    vwire metal2 $x [expr {min($y0, $track_y($net)) - 0.15}] [expr {max($y0, $track_y($net)) + 0.15}] 0.3
    via 2 $x $track_y($net)
    reach $net $x
}

# Wire each column: gates joined across the well edge, drains and inner sources to their tracks, rails to the rings
foreach {pmos nmos gate pd ps nd ns} $columns {
    set gate_ends {}
    if {$pmos ne "-"} {
        lassign [terminal $pmos G] g_x g_y
        via 1 $g_x [expr {$g_y - 0.15}]
        lappend gate_ends $g_y
    }
    if {$nmos ne "-"} {
        lassign [terminal $nmos G] g_x g_y
        via 1 $g_x [expr {$g_y + 0.15}]
        lappend gate_ends $g_y
    }
    if {[llength $gate_ends] == 2} {
        lassign $gate_ends upper lower
        vwire metal2 $g_x $lower $upper 0.3
        via 2 $g_x $track_y($gate)
        reach $gate $g_x
    } else {
        land $gate $g_x [lindex $gate_ends 0]
    }

    set drains {}
    foreach name [list $pmos $nmos] {
        if {$name ne "-"} {
            lappend drains [lindex [terminal $name D] 0]
        }
    }
    set column_x [expr {[tcl::mathfunc::min {*}$drains] - 0.5}]
    if {$pmos ne "-"} {
        lassign [terminal $pmos D] pd_x pd_y
        hwire metal1 [expr {$column_x - 0.15}] $pd_x $pd_y 0.2
        via 1 $column_x $pd_y
    }
    if {$nmos ne "-"} {
        lassign [terminal $nmos D] nd_x nd_y
        if {$nd eq "vss"} {
            vwire metal1 $nd_x 0 $nd_y 0.2
        } else {
            hwire metal1 [expr {$column_x - 0.15}] $nd_x $nd_y 0.2
            via 1 $column_x $nd_y
        }
    }
    if {$pd eq $nd} {
        vwire metal2 $column_x [expr {$nd_y - 0.15}] [expr {$pd_y + 0.15}] 0.3
        via 2 $column_x $track_y($pd)
        reach $pd $column_x
    } else {
        if {$pmos ne "-"} {
            land $pd $column_x $pd_y
        }
        if {$nmos ne "-" && $nd ne "vss"} {
            land $nd $column_x $nd_y
        }
    }

    if {$pmos ne "-"} {
        lassign [terminal $pmos S] ps_x ps_y
        if {$ps eq "vdd"} {
            vwire metal1 $ps_x $ps_y $well_y1 0.2
        } else {
            set column_x [expr {$ps_x + 0.5}]
            hwire metal1 $ps_x [expr {$column_x + 0.15}] $ps_y 0.2
            via 1 $column_x $ps_y
            land $ps $column_x $ps_y
        }
    }
    if {$nmos ne "-"} {
        lassign [terminal $nmos S] ns_x ns_y
        vwire metal1 $ns_x 0 $ns_y 0.2
    }
}

# Wire the element diode: gate and drains to vq, sources to vqs
lassign [terminal xqd G] g_x g_y
via 1 $g_x [expr {$g_y + 0.15}]
land vq $g_x $g_y
foreach place [contacts xqd $diode_fingers] index [lsearch -all [contacts xqd $diode_fingers] *] {
    lassign $place x y
    via 1 $x $y
    land [expr {$index % 2 ? "vqs" : "vq"}] $x $y
}
puts "kite_blank: phase generator placed"

# Generate the kick circuit: the gate devices in a well of their own on vdd, between pg's and sw's capacitors
# From left to right xpu and xpd share pg, xpd and xgd share vss, and xgd and xgu share sw; the keeper xgs
# stands alone nearest sw's capacitor.
foreach name {xpu xpd xgd xgu xgs} {
    lassign [dict get $gate_sizes $name] w l
    set gate_side [expr {$name eq "xgd" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    gen sg13_hv_pmos $name w $w l $l nf 1 {*}$gate_side viasrc 0 viadrn 0 viagate 0
}
flip xpu
flip xpd
gen cap_cmim xck w $kick_side l $kick_side
gen cap_cmim xcp w $pkick_side l $pkick_side

# Place the kick circuit left of the axis above the well, sw's capacitor nearest the axis
set kick_y0 [expr {$well_y1 + 3.0}]
set gate_y0 [expr {$kick_y0 + $well_margin}]
set xck_x0 [expr {$axis - $kick_inner - [width xck]}]
place xck $xck_x0 $kick_y0
set hv_x1 [expr {$xck_x0 - 2.5}]
set x [expr {$hv_x1 - $well_margin}]
foreach name {xgs xgu xgd xpd xpu} {
    set x [expr {$x - [width $name]}]
    place $name $x $gate_y0
    set x [expr {$x - 0.4}]
}
set hv_x0 [expr {$x + 0.4 - $well_margin}]
set pg_island_x [expr {$hv_x0 - 1.8}]
set xcp_x0 [expr {$pg_island_x - 0.9 - [width xcp]}]
place xcp $xcp_x0 $kick_y0
set hv_top 0
foreach name {xpu xpd xgd xgu xgs} {
    lassign [bbox $name] - - - y1
    set hv_top [expr {max($hv_top, $y1)}]
}
set hv_y1 [expr {$hv_top + 1.0}]
set kick_top [expr {$kick_y0 + [height xck]}]
if {$kick_top > $block_y0 - 2.0} {
    error "kite_blank: the kick circuit reaches [um $kick_top], too near the hold blocks at [um $block_y0]"
}

# Draw the kick circuit's well and tie it to the vdd well below
# The ring is the thin-oxide kind, because the thick-oxide marker that Magic draws along an hv ring is 0.84 um
# wide, under the 0.86 um of TGO.f.
tap_ring n $hv_x0 $kick_y0 $hv_x1 $hv_y1
rect nwell $hv_x0 $kick_y0 $hv_x1 $hv_y1
vwire metal1 [expr {$hv_x0 + 0.6}] $well_y1 $kick_y0 0.3

# Join the shared contacts of neighbours on Metal1, at the height of the shorter one
foreach {left left_terminal right right_terminal net} {xpu D xpd S pg  xpd D xgd D vss  xgd S xgu D sw} {
    lassign [terminal $left $left_terminal] x0 y0
    lassign [terminal $right $right_terminal] x1 y1
    set bar_x($net) [expr {($x0 + $x1) / 2.0}]
    set bar_y($net) [expr {min($y0, $y1)}]
    hwire metal1 $x0 $x1 $bar_y($net) 0.2
}

# Take the vdd contacts up to the well's ring
lassign [terminal xpu S] x y
vwire metal1 $x $y $hv_y1 0.2
lassign [terminal xgu S] x y
vwire metal1 $x $y $hv_y1 0.2

# Join pg to xgd's gate and to its capacitor's top plate over the devices on Metal2
lassign [terminal xgd G] pg_gate_x pg_gate_y
set pg_y [expr {$pg_gate_y + 0.15}]
via 1 $pg_gate_x $pg_y
via 1 $bar_x(pg) $bar_y(pg)
vwire metal2 $bar_x(pg) [expr {$bar_y(pg) - 0.15}] [expr {$pg_y + 0.15}] 0.3
hwire metal2 [expr {$pg_island_x - 0.15}] [expr {$pg_gate_x + 0.15}] $pg_y 0.3
rect metal5 [expr {$pg_island_x - 0.6}] [expr {$pg_y - 0.6}] [expr {$pg_island_x + 0.6}] [expr {$pg_y + 1.2}]
vwire metal2 $pg_island_x [expr {$pg_y - 0.15}] [expr {$pg_y + 0.95}] 0.3
stack 2 5 $pg_island_x [expr {$pg_y + 0.8}]
via 5 $pg_island_x $pg_y 0.62 0.62
lassign [bbox xcp] - - xcp_x1
hwire metal6 [expr {$xcp_x1 - 3.0}] [expr {$pg_island_x + 1.0}] $pg_y 2.0

# Run sw from the shared contact of xgd and xgu to its hub on the axis, under sw's capacitor
# sw crosses under the left phase lines on Metal2, two levels below them, and rises on the axis from there.
set sw_y $bar_y(sw)
via 1 $bar_x(sw) $sw_y
hwire metal2 [expr {$bar_x(sw) - 0.15}] [expr {$axis + 0.15}] $sw_y 0.3
stack 2 4 $axis $sw_y
set hub_y [expr {$sw_y + 1.0}]
rect metal5 [expr {$axis - 0.6}] [expr {$hub_y - 0.4}] [expr {$axis + 0.6}] [expr {$hub_y + 1.4}]
via 4 $axis $hub_y
via 5 $axis [expr {$hub_y + 0.8}] 0.62 0.62
lassign [bbox xck] - - xck_x1
hwire metal6 [expr {$xck_x1 - 3.0}] [expr {$axis + 1.0}] [expr {$hub_y + 0.8}] 2.0
vwire metal4 $axis [expr {$sw_y - 0.15}] [expr {$line_y(sw) + 0.15}] 0.3
stack 2 4 $axis $line_y(sw)

# Climb from a net's track to y on Metal4
proc climb {net x y} {
    global track_y
    reach $net $x
    stack 3 4 $x $track_y($net)
    vwire metal4 $x [expr {$track_y($net) - 0.15}] [expr {$y + 0.15}] 0.3
}

# Bring rd, r and vq up to their lines as pairs about the axis
# Each line rises as a mirrored pair, so that it passes both blocks alike. The pairs keep 2 um from sw on the
# axis, and vq, which is held only by its gigaohm diode, keeps 2 um from r.
foreach {net offset} {rd 2.5 r 3.5 vq 6.0} {
    foreach x [list [expr {$axis - $offset}] [expr {$axis + $offset}]] {
        climb $net $x $line_y($net)
        stack 2 4 $x $line_y($net)
    }
}

# Bring the kick circuit's gates up from their tracks
foreach {name net} {xpu sb xpd s xgu sb xgs s} {
    lassign [terminal $name G] x y
    set y [expr {$y - 0.15}]
    stack 1 4 $x $y
    climb $net $x $y
}

# Bring kick and pkick up to tabs below their capacitors' bottom plates
# A Via4 may not touch a bottom plate under its MIM, so each plate is reached outside it.
foreach {name net} {xck kick xcp pkick} {
    lassign [bbox $name] x0 y0
    set x [expr {$x0 + 1.5}]
    set y [expr {$y0 - 0.5}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y0 + 0.3}]
    via 4 $x $y
    climb $net $x $y
}

# Join the keeper's source to sw on Metal2 above it, and bring vss up to its drain from the substrate ring
lassign [terminal xgs S] x y
vwire metal1 $x $y [expr {$sw_y + 0.15}] 0.2
via 1 $x $sw_y
# The drain's via stack sits above the device, clear of sw's Metal2 at the contacts' height.
lassign [terminal xgs D] keeper_x keeper_y
set keeper_top [expr {$keeper_y + 1.45}]
vwire metal1 $keeper_x $keeper_y [expr {$keeper_top + 0.15}] 0.2
stack 1 4 $keeper_x $keeper_top
vwire metal4 $keeper_x 0.3 [expr {$keeper_top + 0.15}] 0.3
stack 1 4 $keeper_x 0.45
vwire metal1 $keeper_x 0 0.6 0.3

# Bring vss up from the substrate ring to the shared contact of xpd and xgd
set vss_x $bar_x(vss)
stack 1 4 $vss_x $bar_y(vss)
vwire metal1 $vss_x 0 0.6 0.3
stack 1 4 $vss_x 0.45
vwire metal4 $vss_x 0.3 [expr {$bar_y(vss) + 0.15}] 0.3

# Draw the tracks, blank out to its pin at the left, por and vbp to theirs at the right edge
reach blank [expr {$well_x0 - 1.0}]
reach por [expr {$cell_w - 0.6}]
reach vbp [expr {$cell_w - 0.6}]
foreach net $tracks {
    lassign $span($net) x0 x1
    hwire metal3 [expr {$x0 - 0.15}] [expr {$x1 + 0.15}] $track_y($net) 0.3
}
puts "kite_blank: kick circuit placed"

# Draw the substrate ring around the cell
set cell_h [expr {$via_y + 2.4}]
tap_ring p 0 0 $cell_w $cell_h

# Tie the bottom plates to the ring at the outer edges
set plate_tie_y [expr {$block_y0 + $block_h / 2.0}]
foreach x [list 0.1 [expr {$cell_w - 0.1}]] {
    ring_via $x $plate_tie_y
    stack 2 5 $x $plate_tie_y
}
both_rect metal5 -0.1 [expr {$plate_tie_y - 1.0}] [expr {$edge + 1.0}] [expr {$plate_tie_y + 1.0}]

# Take the pins and plates up over the ring on Metal2
set ep_x [lindex $at(d,G) 0]
both_vwire metal2 $pin_x [expr {$via_y - 0.15}] $cell_h 0.3
both_vwire metal2 $ep_x [expr {$bus_y - 0.15}] $cell_h 0.3

# Name the inner nets as in the schematic, so that the extracted cell keeps the nodesets' spelling
proc name_net {net layer x y} {
    box values [um [expr {$x - 0.05}]]um [um [expr {$y - 0.05}]]um [um [expr {$x + 0.05}]]um [um [expr {$y + 0.05}]]um
    label $net c $layer
}
foreach net $tracks {
    if {$net in {blank por vbp}} {
        continue
    }
    lassign $span($net) x0
    name_net $net metal3 [expr {$x0 - 0.1}] $track_y($net)
}
name_net sw metal2 [expr {$axis - 0.7}] $line_y(sw)
name_net pg metal2 [expr {$pg_gate_x - 1.0}] $pg_y
foreach {net x} [list bp $hold_drop_x bn [mirror $hold_drop_x]] {
    name_net $net metal1 $x [expr {$island_y + 2.0}]
}

# Label the ports
pin inp metal2 $pin_x [expr {$cell_h - 0.6}] 1
pin inn metal2 [mirror $pin_x] [expr {$cell_h - 0.6}] 2
pin ep metal2 $ep_x [expr {$cell_h - 0.6}] 3
pin en metal2 [mirror $ep_x] [expr {$cell_h - 0.6}] 4
lassign $span(blank) blank_x
pin blank metal3 $blank_x $track_y(blank) 5
pin por metal3 [lindex $span(por) 1] $track_y(por) 6
pin vbp metal3 [lindex $span(vbp) 1] $track_y(vbp) 7
set vdd_x [expr {$well_x0 + 0.1}]
set vdd_y [expr {($well_y0 + $well_y1) / 2.0}]
ring_via $vdd_x $vdd_y
pin vdd metal2 $vdd_x $vdd_y 8
pad metal1 [expr {$cell_w / 2.0}] 0.1 0.2 0.2
pin vss metal1 [expr {$cell_w / 2.0}] 0.1 9

finish kite_blank
quit -noprompt
