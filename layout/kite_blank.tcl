# kite_blank layout

# Set the device sizes as in spice/kite_blank.sp
set series_w 4.4
set series_l 1
set dummy_w 4.4
set dummy_l 1
set hold_w 2
set hold_l 1
set reset_w 2
set reset_l 1
set hold_side 30
set hold_columns 7
set hold_rows 3

# Set the spacings
set mim_gap 0.6
set edge 2.0
set axis_gap 10.0
set switch_pitch 4.0
set column_pitch 3.0
set track_pitch 0.7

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
set block_y0 28.0
set block_x1 [expr {$edge + $block_w}]
mim_block xcbp $hold_side $hold_columns $hold_rows $edge $block_y0 $mim_gap
mim_block xcbn $hold_side $hold_columns $hold_rows [mirror $block_x1] $block_y0 $mim_gap
set block_y1 [expr {$block_y0 + $block_h}]
puts "kite_blank: hold blocks [um $block_w] x [um $block_h] um, axis at [um $axis]"

# Set the rows above the blocks: the plate islands, three phase lines, the switches and the plate bus
set island_y [expr {$block_y1 + 2.2}]
set line_y(s) [expr {$island_y + 2.2}]
set line_y(r) [expr {$line_y(s) + 0.8}]
set line_y(rd) [expr {$line_y(r) + 0.8}]
set switch_y0 [expr {$line_y(rd) + 0.9}]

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
set index 0
foreach {letter kind} $switches {
    incr index
    set centre [expr {$axis - 5.0 - $index * $switch_pitch}]
    place x${letter}p [expr {$centre - [width x${letter}p] / 2.0}] $switch_y0
    lassign [bbox x${letter}p] x0
    place x${letter}n [expr {[mirror $x0] - [width x${letter}n]}] $switch_y0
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
foreach {letter line} {q s r r d rd s s} {
    lassign $at($letter,G) x y
    both_vwire metal1 $x $line_y($line) $y 0.2
    both_via 1 $x $line_y($line)
}
set line_x1(s) [lindex $at(s,G) 0]
set line_x1(r) [lindex $at(r,G) 0]
set line_x1(rd) [lindex $at(d,G) 0]
foreach line {s r rd} {
    hwire metal2 [expr {$line_x1($line) - 0.15}] [expr {[mirror $line_x1($line)] + 0.15}] $line_y($line) 0.3
}

# Raise the plate terminals to the bus and join them on Metal2
proc raise {x y0 y1} {
    vwire metal1 $x $y0 [expr {$y1 + 0.15}] 0.2
}
set plate_terminals [list $at(r,D) $at(d,D) $at(d,S) $at(s,S)]
foreach point $plate_terminals {
    lassign $point x y
    raise $x $y $bus_y
    both_via 1 $x $bus_y
    raise [mirror $x] $y $bus_y
}
set bus_x0 [lindex $at(s,S) 0]
set bus_x1 [lindex $at(r,D) 0]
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
foreach x [list $hold_x $reset_x] {
    both_vwire metal1 $x $hold_y $strip_top 0.2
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

# Place the phase generator below the blocks, centred on the axis
# Each column holds a PMOS above an NMOS: name, gate, drain and source nets of each.
set columns {
    xbip xbin blank bb vdd bb vss
    xsa1 xsa4 rdd sx vdd s vss
    xsa2 xsa3 blank s sx s vss
    xds1p xds1n s s1 vdd s1 vss
    xds2p xds2n s1 sd vdd sd vss
    xra1 xra4 sd rx vdd r vss
    xra2 xra3 bb r rx r vss
    xdr1p xdr1n r r1 vdd r1 vss
    xdr2p xdr2n r1 rd vdd rd vss
    xdr3p xdr3n rd rd1 vdd rd1 vss
    xdr4p xdr4n rd1 rdd vdd rdd vss
}
set sizes {
    xbip {0.6 0.13} xbin {0.3 0.13} xsa1 {1.2 0.13} xsa2 {1.2 0.13} xsa3 {0.3 0.13} xsa4 {0.3 0.13}
    xra1 {1.2 0.13} xra2 {1.2 0.13} xra3 {0.3 0.13} xra4 {0.3 0.13}
    xds1p {0.6 1} xds1n {0.3 1} xds2p {0.6 1} xds2n {0.3 1} xdr1p {0.6 1} xdr1n {0.3 1}
    xdr2p {0.6 1} xdr2n {0.3 1} xdr3p {0.6 1} xdr3n {0.3 1} xdr4p {0.6 1} xdr4n {0.3 1}
}
set tracks {blank bb rdd s s1 sd r r1 rd rd1 sx rx}

set count [expr {[llength $columns] / 7}]
set column_x0 [expr {$axis - ($count - 1) / 2.0 * $column_pitch}]
set nmos_y0 1.6
set track_y0 4.4
foreach net $tracks index [lsearch -all $tracks *] {
    set track_y($net) [expr {$track_y0 + $index * $track_pitch}]
}
set well_y0 [expr {$track_y(rx) + 1.2}]
set pmos_y0 [expr {$well_y0 + 1.2}]

set column 0
foreach {pmos nmos gate pd ps nd ns} $columns {
    lassign [dict get $sizes $pmos] w l
    gen sg13_lv_pmos $pmos w $w l $l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    lassign [dict get $sizes $nmos] w l
    gen sg13_lv_nmos $nmos w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set x [expr {$column_x0 + $column * $column_pitch}]
    foreach {name y} [list $pmos $pmos_y0 $nmos $nmos_y0] {
        place $name 0 $y
        lassign [terminal $name G] g_x
        shift $name [expr {$x - $g_x}] 0
    }
    incr column
}
lassign [bbox xbip] well_x0
lassign [bbox xdr4p] - - well_x1
set well_x0 [expr {$well_x0 - 1.2}]
set well_x1 [expr {$well_x1 + 1.2}]
set well_y1 0
foreach {pmos nmos gate pd ps nd ns} $columns {
    lassign [bbox $pmos] - - - y1
    set well_y1 [expr {max($well_y1, $y1 + 1.0)}]
}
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
    lassign [terminal $pmos G] pg_x pg_y
    lassign [terminal $nmos G] ng_x ng_y
    set pg_y [expr {$pg_y - 0.15}]
    set ng_y [expr {$ng_y + 0.15}]
    via 1 $pg_x $pg_y
    via 1 $ng_x $ng_y
    vwire metal2 $pg_x [expr {$ng_y - 0.15}] [expr {$pg_y + 0.15}] 0.3
    via 2 $pg_x $track_y($gate)
    reach $gate $pg_x

    lassign [terminal $pmos D] pd_x pd_y
    lassign [terminal $nmos D] nd_x nd_y
    set column_x [expr {$pd_x - 0.5}]
    hwire metal1 [expr {$column_x - 0.15}] $pd_x $pd_y 0.2
    hwire metal1 [expr {$column_x - 0.15}] $nd_x $nd_y 0.2
    via 1 $column_x $pd_y
    via 1 $column_x $nd_y
    if {$pd eq $nd} {
        vwire metal2 $column_x [expr {$nd_y - 0.15}] [expr {$pd_y + 0.15}] 0.3
        via 2 $column_x $track_y($pd)
        reach $pd $column_x
    } else {
        land $pd $column_x $pd_y
        land $nd $column_x $nd_y
    }

    lassign [terminal $pmos S] ps_x ps_y
    if {$ps eq "vdd"} {
        vwire metal1 $ps_x $ps_y $well_y1 0.2
    } else {
        set column_x [expr {$ps_x + 0.5}]
        hwire metal1 $ps_x [expr {$column_x + 0.15}] $ps_y 0.2
        via 1 $column_x $ps_y
        land $ps $column_x $ps_y
    }
    lassign [terminal $nmos S] ns_x ns_y
    vwire metal1 $ns_x 0 $ns_y 0.2
}

# Bring s, r and rd to the axis and up on Metal4, r and rd as pairs about the axis
# Each line rises on the axis or as a mirrored pair, so that it passes both blocks alike.
set trunks [list s [list $axis] r [list [expr {$axis - 1.2}] [expr {$axis + 1.2}]] \
    rd [list [expr {$axis - 2.4}] [expr {$axis + 2.4}]]]
foreach {net xs} $trunks {
    foreach x $xs {
        reach $net $x
        stack 3 4 $x $track_y($net)
        stack 2 4 $x $line_y($net)
        vwire metal4 $x [expr {$track_y($net) - 0.15}] [expr {$line_y($net) + 0.15}] 0.3
    }
}

# Draw the tracks
reach blank [expr {$well_x0 - 1.0}]
foreach net $tracks {
    lassign $span($net) x0 x1
    hwire metal3 [expr {$x0 - 0.15}] [expr {$x1 + 0.15}] $track_y($net) 0.3
}
puts "kite_blank: phase generator placed"

# Draw the substrate ring around the cell
set cell_h [expr {$via_y + 2.4}]
tap_ring p 0 0 $cell_w $cell_h

# Tie each reset switch's source to the ring above
lassign $at(q,S) x y
both_vwire metal1 $x $y $cell_h 0.2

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
foreach net {bb sx s1 sd rx r1 rd1 rdd} {
    lassign $span($net) x0
    box values [um [expr {$x0 - 0.05}]]um [um [expr {$track_y($net) - 0.05}]]um \
        [um [expr {$x0 + 0.05}]]um [um [expr {$track_y($net) + 0.05}]]um
    label $net c metal3
}
foreach {net x} [list s $axis r [expr {$axis - 1.2}] rd [expr {$axis - 2.4}]] {
    box values [um [expr {$x - 0.05}]]um [um [expr {$line_y($net) - 0.05}]]um \
        [um [expr {$x + 0.05}]]um [um [expr {$line_y($net) + 0.05}]]um
    label $net c metal2
}
foreach {net x} [list bp $hold_drop_x bn [mirror $hold_drop_x]] {
    set y [expr {$island_y + 2.0}]
    box values [um [expr {$x - 0.05}]]um [um [expr {$y - 0.05}]]um [um [expr {$x + 0.05}]]um [um [expr {$y + 0.05}]]um
    label $net c metal1
}

# Label the ports
pin inp metal2 $pin_x [expr {$cell_h - 0.6}] 1
pin inn metal2 [mirror $pin_x] [expr {$cell_h - 0.6}] 2
pin ep metal2 $ep_x [expr {$cell_h - 0.6}] 3
pin en metal2 [mirror $ep_x] [expr {$cell_h - 0.6}] 4
lassign $span(blank) blank_x
pin blank metal3 $blank_x $track_y(blank) 5
set vdd_x [expr {$well_x0 + 0.1}]
set vdd_y [expr {($well_y0 + $well_y1) / 2.0}]
ring_via $vdd_x $vdd_y
pin vdd metal2 $vdd_x $vdd_y 6
pad metal1 [expr {$cell_w / 2.0}] 0.1 0.2 0.2
pin vss metal1 [expr {$cell_w / 2.0}] 0.1 7

finish kite_blank
quit -noprompt
