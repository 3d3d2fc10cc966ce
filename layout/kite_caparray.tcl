# kite_caparray layout

# unit and grid, the unit as UNIT_UM in spice/gen_caparray.py
# The 4 um between units leaves 2.8 um between bottom plates for the Via4 tabs and the TopVia2 landings.
set unit_um 20.0
set pitch_um [expr {$unit_um + 4.0}]

# The gap on the mirror axis is 4 um wider, to hold the two crossings of the halves.
set axis_extra_um 4.0

# Floorplan of the active units, top row first. Each code names the top plate and then the bottom plate:
# p is xp or inp, n is xn or inn, v is vcm, o is out and s is vss. The dummy ring is added around it.
# The lower half is the mirror image of the upper one with p and n exchanged. Each half holds four blocks of
# 5 x 5 units, n p | p n above the axis and p n | n p below it, so that C1p and C1n share their centroid and
# their second moments. The centre column holds C2p just above the axis and C2n just below it, with dummies
# out to the ring. The blocks of each net meet diagonally at the two block corners on the axis, where the
# two nets of each plate cross.
set floorplan {
    {nn nn nn nn nn pp pp pp pp pp ss pp pp pp pp pp nn nn nn nn nn}
    {nn nn nn nn nn pp pp pp pp pp ss pp pp pp pp pp nn nn nn nn nn}
    {nn nn nn nn nn pp pp pp pp pp ss pp pp pp pp pp nn nn nn nn nn}
    {nn nn nn nn nn pp pp pp pp pp ss pp pp pp pp pp nn nn nn nn nn}
    {nn nn nn nn nn pp pp pp pp pp pv pp pp pp pp pp nn nn nn nn nn}
    {pp pp pp pp pp nn nn nn nn nn no nn nn nn nn nn pp pp pp pp pp}
    {pp pp pp pp pp nn nn nn nn nn ss nn nn nn nn nn pp pp pp pp pp}
    {pp pp pp pp pp nn nn nn nn nn ss nn nn nn nn nn pp pp pp pp pp}
    {pp pp pp pp pp nn nn nn nn nn ss nn nn nn nn nn pp pp pp pp pp}
    {pp pp pp pp pp nn nn nn nn nn ss nn nn nn nn nn pp pp pp pp pp}
}

# wire widths
set tm1_strap 4.0
set m5_strap 6.0
set tm1_cross 2.0
set m5_cross 1.2
set m4_cross 1.0
set tm2_stub 3.0
set route 1.0
set port_stub 6.0

puts "kite_caparray: start"
file delete -force kite_caparray.mag
load kite_caparray -force
units microns

# Helpers
source [file join [file dirname [info script]] helpers.tcl]

set rows [llength $floorplan]
set columns [llength [lindex $floorplan 0]]
set centre [expr {$columns / 2}]
set axis_row [expr {$rows / 2}]

proc xc {column} {
    return [expr {$column * $::pitch_um}]
}

proc yc {row} {
    set y [expr {$row * $::pitch_um}]
    if {$row >= $::axis_row} {
        set y [expr {$y + $::axis_extra_um}]
    }
    return $y
}

set axis_y [expr {([yc [expr {$axis_row - 1}]] + [yc $axis_row]) / 2.0}]

# Paint a square cut of half width c centred on x y, with square pads of half widths l and u on the metals below and above
proc square_via {cut lower l upper u c x y} {
    rect $lower [expr {$x - $l}] [expr {$y - $l}] [expr {$x + $l}] [expr {$y + $l}]
    rect $upper [expr {$x - $u}] [expr {$y - $u}] [expr {$x + $u}] [expr {$y + $u}]
    rect $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# Keep the via4 and via3 cuts 0.2 um square, so that each gets exactly one cut in the GDS.
proc via3 {x y} {square_via via3 m3 0.3 m4 0.3 0.1 $x $y}
proc via4 {x y} {square_via via4 m4 0.3 m5 0.3 0.1 $x $y}
proc via5 {x y} {square_via via5 m5 0.45 m6 0.75 0.31 $x $y}

# The via6 area holds one 0.9 um TopVia2 cut with 0.5 um of both top metals around it.
proc via6 {x y} {square_via via6 m6 1.2 m7 1.2 0.95 $x $y}

proc port_label {name layer x y index} {
    rect $layer [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    box values [um [expr {$x - 0.5}]]um [um [expr {$y - 0.5}]]um [um [expr {$x + 0.5}]]um [um [expr {$y + 0.5}]]um
    label $name c $layer
    port make $index
}

# Build the grid with the dummy ring
array set top_letter {p xp n xn s vss}
array set bottom_letter {p inp n inn v vcm o out s vss}
array set prefix {pp c1p nn c1n pv c2p no c2n ss cdum}

for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
            set code ss
        } else {
            set code [lindex $floorplan [expr {$rows - 1 - $row}] $column]
        }
        set code_at($column,$row) $code
        set top($column,$row) $top_letter([string index $code 0])
        set bottom($column,$row) $bottom_letter([string index $code 1])
    }
}

# Place the units
# A strip of the dummy ring: its size across the ring, as RING_UM in spice/gen_caparray.py, and its shift
# toward the array, which keeps its inner edge at a full unit's and its centre on the straps between units.
set ring_um 12.0
proc ring_strip {column row} {
    set size_x $::unit_um
    set size_y $::unit_um
    set shift_x 0.0
    set shift_y 0.0
    set inward [expr {($::unit_um - $::ring_um) / 2.0}]
    if {$column < 0 || $column >= $::columns} {
        set size_x $::ring_um
        set shift_x [expr {$column < 0 ? $inward : -$inward}]
    }
    if {$row < 0 || $row >= $::rows} {
        set size_y $::ring_um
        set shift_y [expr {$row < 0 ? $inward : -$inward}]
    }
    return [list $size_x $size_y $shift_x $shift_y]
}
set plate_half [expr {$unit_um / 2.0 + 0.6}]
set mim_half [expr {$unit_um / 2.0}]
set top_half [expr {$unit_um / 2.0 - 0.2}]
array set count {}
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set code $code_at($column,$row)
        if {[info exists prefix($code)]} {
            set kind $prefix($code)
        } else {
            set kind u$code
        }
        if {![info exists count($kind)]} {
            set count($kind) 0
        }
        set name ${kind}_$count($kind)
        incr count($kind)
        # A ring unit is a strip, its inner edge where a full unit's would be, so that every active unit
        # still faces MIM across the same gap while the ring holds less MIM.
        lassign [ring_strip $column $row] size_x size_y shift_x shift_y
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $size_x l $size_y doports 0
        select cell $name
        move to [um [expr {[xc $column] + $shift_x - $size_x / 2.0 - 0.6}]]um \
            [um [expr {[yc $row] + $shift_y - $size_y / 2.0 - 0.6}]]um
        select clear
    }
}
foreach kind [lsort [array names count]] {
    puts "kite_caparray: $count($kind) units $kind"
}

# Join neighbours of one net, top plates on TopMetal1 and bottom plates on Metal5
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set x [xc $column]
        set y [yc $row]
        set east [expr {$column + 1}]
        set north [expr {$row + 1}]
        if {$east <= $columns} {
            if {$top($column,$row) eq $top($east,$row)} {
                rect m6 [expr {$x + $top_half - 0.5}] [expr {$y - $tm1_strap / 2.0}] \
                    [expr {[xc $east] - $top_half + 0.5}] [expr {$y + $tm1_strap / 2.0}]
            }
            if {$bottom($column,$row) eq $bottom($east,$row)} {
                rect m5 [expr {$x + $plate_half - 0.5}] [expr {$y - $m5_strap / 2.0}] \
                    [expr {[xc $east] - $plate_half + 0.5}] [expr {$y + $m5_strap / 2.0}]
            }
        }
        if {$north <= $rows} {
            if {$top($column,$row) eq $top($column,$north)} {
                rect m6 [expr {$x - $tm1_strap / 2.0}] [expr {$y + $top_half - 0.5}] \
                    [expr {$x + $tm1_strap / 2.0}] [expr {[yc $north] - $top_half + 0.5}]
            }
            if {$bottom($column,$row) eq $bottom($column,$north)} {
                rect m5 [expr {$x - $m5_strap / 2.0}] [expr {$y + $plate_half - 0.5}] \
                    [expr {$x + $m5_strap / 2.0}] [expr {[yc $north] - $plate_half + 0.5}]
            }
        }
    }
}

# Tie the dummy plates together at the four corners of the ring
set gap_middle [expr {$pitch_um / 2.0}]
foreach {column row} [list -1 -1 $columns -1 -1 $rows $columns $rows] {
    set step [expr {$row < 0 ? 1 : -1}]
    via5 [xc $column] [expr {[yc $row] + $step * $gap_middle}]
}

# Offsets of vias in a gap, at least 0.81 um from every MIM edge
set via_in_gap [expr {$plate_half + 0.5}]
set side_offset [expr {0.3 * $unit_um}]

# Cross the two diagonals of a block corner on the axis. The falling diagonal (upper left to lower right)
# stays on TopMetal1 and Metal5, the rising one jumps on TopMetal2 and Metal4. Every shape is drawn with
# its point reflection about the corner, and the two corners of the array are each other's reflection
# about its centre with p and n exchanged, so each net takes the flat layers at one corner and the jumping
# layers at the other.
proc point_pair {layer x y u0 v0 u1 v1} {
    rect $layer [expr {$x + $u0}] [expr {$y + $v0}] [expr {$x + $u1}] [expr {$y + $v1}]
    rect $layer [expr {$x - $u0}] [expr {$y - $v0}] [expr {$x - $u1}] [expr {$y - $v1}]
}

proc crossing {x y} {
    set half_gap [expr {($::pitch_um + $::axis_extra_um) / 2.0}]
    set top_edge [expr {$half_gap - $::top_half}]
    set mim_edge [expr {$half_gap - $::mim_half}]
    set bottom_edge [expr {$half_gap - $::plate_half}]

    # top plates, falling diagonal
    set a 4.0
    set w [expr {$::tm1_cross / 2.0}]
    point_pair m6 $x $y [expr {-$a - $w}] [expr {-$w}] [expr {-$a + $w}] [expr {$top_edge + 0.5}]
    rect m6 [expr {$x - $a - $w}] [expr {$y - $w}] [expr {$x + $a + $w}] [expr {$y + $w}]

    # top plates, rising diagonal
    set b 8.0
    set landing [expr {$mim_edge - 1.2}]
    set t [expr {$::tm2_stub / 2.0}]
    via6 [expr {$x + $b}] [expr {$y + $landing}]
    via6 [expr {$x - $b}] [expr {$y - $landing}]
    point_pair m6 $x $y [expr {$b - 1.2}] $landing [expr {$b + 1.2}] [expr {$top_edge + 0.5}]
    point_pair m7 $x $y [expr {$b - $t}] [expr {-$t}] [expr {$b + $t}] $landing
    rect m7 [expr {$x - $b - $t}] [expr {$y - $t}] [expr {$x + $b + $t}] [expr {$y + $t}]

    # bottom plates, falling diagonal
    set a 4.0
    set w [expr {$::m5_cross / 2.0}]
    point_pair m5 $x $y [expr {-$a - $w}] [expr {-$w}] [expr {-$a + $w}] [expr {$bottom_edge + 0.5}]
    rect m5 [expr {$x - $a - $w}] [expr {$y - $w}] [expr {$x + $a + $w}] [expr {$y + $w}]

    # bottom plates, rising diagonal
    set b 6.0
    set landing [expr {$bottom_edge - 0.5}]
    set w [expr {$::m4_cross / 2.0}]
    via4 [expr {$x + $b}] [expr {$y + $landing}]
    via4 [expr {$x - $b}] [expr {$y - $landing}]
    point_pair m5 $x $y [expr {$b - 0.6}] [expr {$landing - 0.3}] [expr {$b + 0.6}] [expr {$bottom_edge + 0.5}]
    point_pair m4 $x $y [expr {$b - $w}] [expr {-$w}] [expr {$b + $w}] [expr {$landing + 0.3}]
    rect m4 [expr {$x - $b - $w}] [expr {$y - $w}] [expr {$x + $b + $w}] [expr {$y + $w}]
}

set upper $axis_row
set lower [expr {$axis_row - 1}]
for {set column 0} {$column < $columns - 1} {incr column} {
    set east [expr {$column + 1}]
    set falling $top($column,$upper)
    set rising $top($east,$upper)
    if {$falling eq $rising || $falling ne $top($east,$lower) || $rising ne $top($column,$lower)} {
        continue
    }
    crossing [expr {([xc $column] + [xc $east]) / 2.0}] $axis_y
    puts "kite_caparray: $falling and $rising cross between columns $column and $east"
}

# Bridge the bottom plates of the two blocks beside the centre column in its outer rows, under a dummy on Metal4
set west [expr {$centre - 1}]
set east [expr {$centre + 1}]
foreach {row step} [list [expr {$rows - 1}] 1 0 -1] {
    set net $bottom($west,$row)
    set y [expr {[yc $row] + $step * $side_offset}]
    set x0 [expr {[xc $west] + $via_in_gap}]
    set x1 [expr {[xc $east] - $via_in_gap}]
    rect m5 [expr {[xc $west] + $plate_half - 0.5}] [expr {$y - 0.6}] [expr {$x0 + 0.3}] [expr {$y + 0.6}]
    rect m5 [expr {$x1 - 0.3}] [expr {$y - 0.6}] [expr {[xc $east] - $plate_half + 0.5}] [expr {$y + 0.6}]
    via4 $x0 $y
    via4 $x1 $y
    rect m4 [expr {$x0 - 0.3}] [expr {$y - 0.5}] [expr {$x1 + 0.3}] [expr {$y + 0.5}]
    set bridge($net) $y
    puts "kite_caparray: $net bridged under column $centre row $row"
}

# Bring vcm and out from C2p and C2n along the centre column on Metal3, under the dummies' Metal5 plates,
# with the bottom and top plates of each half beside them: vcm, inp and xp at the top, out, inn and xn at the bottom
set top_end [expr {[yc $rows] + $plate_half + $port_stub}]
set bottom_end [expr {[yc -1] - $plate_half - $port_stub}]
set x [xc $centre]
foreach {row outer step end} [list $axis_row [expr {$rows - 1}] 1 $top_end [expr {$axis_row - 1}] 0 -1 $bottom_end] {
    set y [yc $row]
    set via_y [expr {$y + $step * $via_in_gap}]
    set net $bottom($centre,$row)
    rect m5 [expr {$x - 0.6}] [expr {$y + $step * ($plate_half - 0.5)}] [expr {$x + 0.6}] [expr {$via_y + $step * 0.3}]
    via4 $x $via_y
    via3 $x $via_y
    rect m3 [expr {$x - $route / 2.0}] [expr {$via_y - $step * 0.3}] [expr {$x + $route / 2.0}] $end
    set port_end($net) [list $x $end]

    # bottom plates from the bridge
    set net $bottom($west,$outer)
    set stub_x [expr {$x + $side_offset}]
    rect m4 [expr {$stub_x - $route / 2.0}] $bridge($net) [expr {$stub_x + $route / 2.0}] $end
    set port_end($net) [list $stub_x $end]

    # top plates from the outer unit west of the bridge
    set net $top($west,$outer)
    set stub_x [expr {[xc $west] + $side_offset}]
    set y [yc $outer]
    set via_y [expr {$y + $step * ($mim_half + 1.2)}]
    rect m6 [expr {$stub_x - 1.5}] [expr {$y + $step * ($top_half - 0.5)}] [expr {$stub_x + 1.5}] [expr {$via_y + $step * 1.2}]
    via6 $stub_x $via_y
    rect m7 [expr {$stub_x - $tm2_stub / 2.0}] $via_y [expr {$stub_x + $tm2_stub / 2.0}] $end
    set port_end($net) [list $stub_x $end]
}

# Bring vss out on Metal5 at the left side, on the axis
set left [expr {[xc -1] - $plate_half - $port_stub}]
rect m5 $left [expr {$axis_y - 1.0}] [xc -1] [expr {$axis_y + 1.0}]

# Label the ports in the order of the schematic
proc end_label {name layer index} {
    lassign $::port_end($name) x y
    set inward [expr {$y > $::axis_y ? -1.0 : 1.0}]
    port_label $name $layer $x [expr {$y + $inward}] $index
}
end_label inp m4 1
end_label inn m4 2
end_label xp m7 3
end_label xn m7 4
end_label out m3 5
end_label vcm m3 6
port_label vss m5 [expr {$left + 1.0}] $axis_y 7

select top cell
set size [box size]
puts "kite_caparray: [lindex $size 0] um x [lindex $size 1] um"

save kite_caparray
gds write kite_caparray.gds
quit -noprompt
