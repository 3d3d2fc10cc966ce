# kite_caparray layout

# unit and grid, the unit as UNIT_UM in spice/gen_caparray.py
# The 4 um between units leaves 2.8 um between bottom plates for the Via4 tabs and the TopVia2 landings.
set unit_um 20.0
set pitch_um [expr {$unit_um + 4.0}]

# Floorplan of the active units, top row first. Each code names the top plate and then the bottom plate:
# p is xp or inp, n is xn or inn, v is vcm, o is out and s is vss. The dummy ring is added around it.
# The columns run p n n p | p n n p | p n n p, so that C1p and C1n share their centroid with C2p and C2n
# side by side at the centre. The two dummies inside the ring (column 4 at the bottom, column 7 at the top)
# take the two spare p places where they keep that centroid.
set floorplan {
    {pp nn nn pp pp nn nn ss pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp pv no pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp pp nn nn pp pp nn nn pp}
    {pp nn nn pp ss nn nn pp pp nn nn pp}
}

# wire widths
set tm1_strap 4.0
set m5_strap 6.0
set bus 6.0
set tm2_stub 3.0
set route 1.0
set shield 3.0
set port_stub 6.0

puts "kite_caparray: start"
file delete -force kite_caparray.mag
load kite_caparray -force
units microns

# Helpers
source [file join [file dirname [info script]] helpers.tcl]

proc xc {column} {
    return [expr {$column * $::pitch_um}]
}

proc yc {row} {
    return [expr {$row * $::pitch_um}]
}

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
set rows [llength $floorplan]
set columns [llength [lindex $floorplan 0]]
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
        box values 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $unit_um l $unit_um doports 0
        select cell $name
        move to [um [expr {[xc $column] - $plate_half}]]um [um [expr {[yc $row] - $plate_half}]]um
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

# Bridge a column chain of Metal5 under a unit of another bottom net on Metal4
for {set column 0} {$column < $columns} {incr column} {
    for {set row 1} {$row < $rows - 1} {incr row} {
        set below [expr {$row - 1}]
        set above [expr {$row + 1}]
        set net $bottom($column,$below)
        if {$net eq "vss" || $net ne $bottom($column,$above) || $net eq $bottom($column,$row)} {
            continue
        }
        set side [expr {$column < $columns / 2 ? 1 : -1}]
        set x [expr {[xc $column] + $side * $side_offset}]
        set y0 [expr {[yc $below] + $via_in_gap}]
        set y1 [expr {[yc $above] - $via_in_gap}]
        rect m5 [expr {$x - 0.6}] [expr {[yc $below] + $plate_half - 0.5}] [expr {$x + 0.6}] [expr {$y0 + 0.3}]
        rect m5 [expr {$x - 0.6}] [expr {$y1 - 0.3}] [expr {$x + 0.6}] [expr {[yc $above] - $plate_half + 0.5}]
        via4 $x $y0
        via4 $x $y1
        rect m4 [expr {$x - 0.5}] [expr {$y0 - 0.3}] [expr {$x + 0.5}] [expr {$y1 + 0.3}]
        puts "kite_caparray: $net bridged under column $column row $row"
    }
}

# Buses: inp and xp over the top row of the ring, inn and xn over the bottom row
set left [expr {[xc -1] - $plate_half - $port_stub}]
set right [expr {[xc $columns] + $plate_half}]
foreach {edge ring step bottom_net top_net} [list [expr {$rows - 1}] $rows 1 inp xp 0 -1 -1 inn xn] {
    set ring_y [yc $ring]
    rect m4 $left [expr {$ring_y - $bus / 2.0}] $right [expr {$ring_y + $bus / 2.0}]
    rect m7 $left [expr {$ring_y - $bus / 2.0}] $right [expr {$ring_y + $bus / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        set y [yc $edge]
        if {$bottom($column,$edge) eq $bottom_net} {
            set x [expr {[xc $column] - $side_offset}]
            set via_y [expr {$y + $step * $via_in_gap}]
            rect m5 [expr {$x - 0.6}] [expr {$y + $step * ($plate_half - 0.5)}] [expr {$x + 0.6}] [expr {$via_y + $step * 0.3}]
            via4 $x $via_y
            rect m4 [expr {$x - 0.75}] $via_y [expr {$x + 0.75}] $ring_y
        }
        if {$top($column,$edge) eq $top_net} {
            set x [expr {[xc $column] + $side_offset}]
            set via_y [expr {$y + $step * ($mim_half + 1.2)}]
            rect m6 [expr {$x - 1.5}] [expr {$y + $step * ($top_half - 0.5)}] [expr {$x + 1.5}] [expr {$via_y + $step * 1.2}]
            via6 $x $via_y
            rect m7 [expr {$x - $tm2_stub / 2.0}] $via_y [expr {$x + $tm2_stub / 2.0}] $ring_y
        }
    }
}

# Bring vcm and out from the centre to the sides on Metal3, under a Metal4 shield on vss.
# The via stack sits low in the gap, away from the TopMetal1 bridge of the C2p top plate.
set route_drop [expr {0.35 * $unit_um}]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set net $bottom($column,$row)
        if {$net ne "vcm" && $net ne "out"} {
            continue
        }
        set side [expr {$column < $columns / 2 ? -1 : 1}]
        set x [expr {[xc $column] + $side * $gap_middle}]
        set y [expr {[yc $row] - $route_drop}]
        rect m5 [expr {[xc $column] + $side * ($plate_half - 0.5)}] [expr {$y - 1.0}] [expr {$x + $side * 0.4}] [expr {$y + 1.0}]
        via4 $x $y
        via3 $x $y
        set ring_column [expr {$side < 0 ? -1 : $columns}]
        set ring_gap [expr {[xc $ring_column] - $side * $gap_middle}]
        set end [expr {$side < 0 ? $left : $right + $port_stub}]
        rect m3 [expr {$x - $side * 0.3}] [expr {$y - $route / 2.0}] $end [expr {$y + $route / 2.0}]
        rect m4 [expr {$x + $side * 1.0}] [expr {$y - $shield / 2.0}] [expr {$ring_gap + $side * 0.3}] [expr {$y + $shield / 2.0}]
        rect m5 [expr {[xc $ring_column] - $side * ($plate_half - 0.5)}] [expr {$y - 1.0}] [expr {$ring_gap - $side * 0.4}] [expr {$y + 1.0}]
        via4 $ring_gap $y
        set route_end($net) [list $end $y]
        puts "kite_caparray: $net leaves column $column row $row"
    }
}

# Bring vss out on Metal5 at the left side
set vss_y [expr {[yc [expr {$rows / 2}]] + $route_drop}]
rect m5 $left [expr {$vss_y - 1.0}] [expr {[xc -1] - $plate_half + 0.5}] [expr {$vss_y + 1.0}]

# Label the ports in the order of the schematic
set label_x [expr {$left + 1.0}]
port_label inp m4 $label_x [yc $rows] 1
port_label inn m4 $label_x [yc -1] 2
port_label xp m7 $label_x [yc $rows] 3
port_label xn m7 $label_x [yc -1] 4
port_label out m3 [expr {[lindex $route_end(out) 0] - 1.0}] [lindex $route_end(out) 1] 5
port_label vcm m3 [expr {[lindex $route_end(vcm) 0] + 1.0}] [lindex $route_end(vcm) 1] 6
port_label vss m5 $label_x $vss_y 7

select top cell
set size [box size]
puts "kite_caparray: [lindex $size 0] um x [lindex $size 1] um"

save kite_caparray
gds write kite_caparray.gds
quit -noprompt
