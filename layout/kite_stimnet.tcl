# kite_stimnet layout

# Set the unit as in spice/kite_stimnet.sp
set unit_w 2
set unit_l 7.48

# Set the spacings
set unit_gap 1.0
set track_pitch 0.6
set track_width 0.3
set track_margin 0.7
set track_space 0.4
set stub_width 0.3
set stub_clearance 0.3
set top_stub_dx 0.5
set bottom_stub_dx 1.5
set jumper_width 0.3
set jumper_clearance 0.6
set jumper_step 0.75
set ring_gap 2.0

# Floorplan of the units, top row first, with a dummy (x) at each end of every row
# 2 is R2, 4 is R4's series string, a to d are R4's four groups of five, 1 is R1, 3 is R3, s is Rs and
# v is the V+ buffer's load. R2 and R4 fill the outer rows as a checkerboard, R1 and R3 the two blocks
# of the middle rows, and Rs sits at the centre. The plan is its own image under a half turn, but for
# one R4 unit and one Rs unit, which take each other's places at the centre, and for the groups, which
# change places a with d and b with c. Each set of equal units then has its centroid at the centre.
set floorplan {
    {x 4 2 4 2 4 2 c c c c c 2 4 2 4 2 4 2 x}
    {x 2 4 2 4 2 4 2 4 2 4 2 4 2 4 2 4 2 4 x}
    {x a a a 1 3 1 3 v s s s 1 3 1 3 d d x x}
    {x x a a 3 1 3 1 4 s s v 3 1 3 1 d d d x}
    {x 4 2 4 2 4 2 4 2 4 2 4 2 4 2 4 2 4 2 x}
    {x 2 4 2 4 2 4 2 b b b b b 2 4 2 4 2 4 x}
}

puts "kite_stimnet: start"
file delete -force kite_stimnet.mag
load kite_stimnet -force

source [file join [file dirname [info script]] helpers.tcl]

# List the units of each resistor as {name net net string index}, a string's units in their order
proc add_series {code prefix from to count node} {
    global units_of
    set previous $from
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${node}_$index"}]
        lappend units_of($code) [list $prefix$index $previous $next $prefix $index]
        set previous $next
    }
}

proc add_parallel {code prefix count from to} {
    global units_of
    for {set index 1} {$index <= $count} {incr index} {
        lappend units_of($code) [list $prefix$index $from $to {} 0]
    }
}

add_parallel s xrs 5 drive stim
add_series 2 xr2 drive neg 32 r2
add_series 1 xr1 vminus neg 8 r1
add_series 3 xr3 vplus pos 8 r3
add_series 4 xr4a stim r4m0 31 r4a
add_parallel a xr4g0 5 r4m0 r4m1
add_parallel c xr4g1 5 r4m1 r4m2
add_parallel d xr4g2 5 r4m2 r4m3
add_parallel b xr4g3 5 r4m3 pos
add_parallel v xrsh 2 vplus vminus

# Deal the units to their slots, row by row and turning at each row's end
# A slot whose resistor has no unit left holds a dummy.
set rows [llength $floorplan]
set columns [llength [lindex $floorplan 0]]
set dummies 0
set dealt {}
for {set row 0} {$row < $rows} {incr row} {
    set line [lindex $floorplan [expr {$rows - 1 - $row}]]
    set order [lsearch -all $line *]
    if {$row % 2} {
        set order [lreverse $order]
    }
    foreach column $order {
        set code [lindex $line $column]
        if {$code ne "x" && [info exists units_of($code)] && [llength $units_of($code)] > 0} {
            set unit [lindex $units_of($code) 0]
            set units_of($code) [lrange $units_of($code) 1 end]
            set kind($column,$row) [expr {[lindex $unit 3] eq "" ? "parallel" : "series"}]
        } else {
            set unit [list dummy[incr dummies] vss vss {} 0]
            set kind($column,$row) dummy
        }
        set slot($column,$row) $unit
        lappend dealt $column $row
    }
}
foreach code [array names units_of] {
    if {[llength $units_of($code)] > 0} {
        error "kite_stimnet: [llength $units_of($code)] units of $code have no slot"
    }
}
puts "kite_stimnet: [expr {$rows * $columns - $dummies}] units and $dummies dummies in $rows rows of $columns"

# Turn each unit so that its first net takes the bottom head (0) or the top head (1)
# Parallel units face their first net to the middle channel. Each series string starts both ways and
# keeps the way that puts more of its joints into one channel, which needs no jumper.
set middle [expr {$rows / 2}]
proc head_channel {row side} {
    return [expr {$row + $side}]
}
foreach {column row} $dealt {
    if {$kind($column,$row) eq "parallel"} {
        set flip($column,$row) [expr {$row < $middle ? 1 : 0}]
    } elseif {$kind($column,$row) eq "dummy"} {
        set flip($column,$row) 0
    }
}
set chains {}
foreach {column row} $dealt {
    if {$kind($column,$row) eq "series"} {
        lassign $slot($column,$row) - - - chain index
        set place_of($chain,$index) [list $column $row]
        if {$chain ni $chains} {
            lappend chains $chain
        }
    }
}
foreach chain $chains {
    set best {}
    foreach start {0 1} {
        set side $start
        set broken 0
        set ways {}
        for {set index 1} {[info exists place_of($chain,$index)]} {incr index} {
            lassign $place_of($chain,$index) column row
            if {$index > 1} {
                set out_channel [head_channel $previous_row [expr {1 - $previous_side}]]
                set side [expr {abs([head_channel $row 0] - $out_channel) <= abs([head_channel $row 1] - $out_channel) ? 0 : 1}]
                if {[head_channel $row $side] != $out_channel} {
                    incr broken
                }
            }
            lappend ways $side
            set previous_row $row
            set previous_side $side
        }
        if {$best eq "" || $broken < [lindex $best 0]} {
            set best [list $broken $ways]
        }
    }
    foreach side [lindex $best 1] index [lsearch -all [lindex $best 1] *] {
        set flip([join $place_of($chain,[expr {$index + 1}]) ,]) $side
    }
    puts "kite_stimnet: string $chain of [llength [lindex $best 1]] units, [lindex $best 0] joints across channels"
}

# Collect the heads of every net in every channel, the dummies' heads as one net a side
set pitch [expr {$unit_w + $unit_gap}]
proc column_x {column} {
    return [expr {$column * $::pitch}]
}
set array_x1 [expr {[column_x [expr {$columns - 1}]] + $unit_w}]
foreach {column row} $dealt {
    lassign $slot($column,$row) name first second
    if {$flip($column,$row)} {
        set nets [list $second $first]
    } else {
        set nets [list $first $second]
    }
    set x0 [column_x $column]
    foreach side {0 1} net $nets dx [list $bottom_stub_dx $top_stub_dx] {
        set channel [head_channel $row $side]
        set x [expr {$x0 + $dx}]
        if {$net eq "vss"} {
            set net [expr {$column < $columns / 2 ? "vss:left" : "vss:right"}]
        }
        lappend heads($channel,$net) $x
        lappend head_list [list $name $column $row $side $channel $net $x]
    }
}

# Find each net's channels
foreach key [array names heads] {
    lassign [split $key ,] channel net
    lappend channels_of($net) $channel
}

# Place one Metal4 jumper for each net that reaches more than one channel, near the middle of its heads
set jumpers {}
proc jumper_free {x low high} {
    global jumpers jumper_clearance
    foreach item $jumpers {
        lassign $item other_net other_x other_low other_high
        if {abs($other_x - $x) < $jumper_clearance && $low <= $other_high && $other_low <= $high} {
            return 0
        }
    }
    return 1
}
foreach net [lsort [array names channels_of]] {
    if {[string match vss:* $net] || [llength $channels_of($net)] < 2} {
        continue
    }
    set xs {}
    foreach channel $channels_of($net) {
        set xs [concat $xs $heads($channel,$net)]
    }
    set xs [lsort -real $xs]
    set target [lindex $xs [expr {[llength $xs] / 2}]]
    set low [tcl::mathfunc::min {*}$channels_of($net)]
    set high [tcl::mathfunc::max {*}$channels_of($net)]
    set found ""
    for {set step 0} {$step < 200} {incr step} {
        set offset [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * $jumper_step}]
        set x [expr {$target + $jumper_step / 2.0 + $offset}]
        if {$x < [column_x 1] || $x > [column_x [expr {$columns - 1}]]} {
            continue
        }
        if {[jumper_free $x $low $high]} {
            set found $x
            break
        }
    }
    if {$found eq ""} {
        error "kite_stimnet: no place for the jumper of $net"
    }
    lappend jumpers [list $net $found $low $high]
    foreach channel $channels_of($net) {
        lappend heads($channel,$net) $found
    }
    set jumper_x($net) $found
}

# Pack the tracks of each channel, joining nets whose spans do not meet
# The dummies' pieces run out to the substrate ring at their own side.
set ring_x0 [expr {-$ring_gap}]
set ring_x1 [expr {$array_x1 + $ring_gap}]
set most_tracks 0
for {set channel 0} {$channel <= $rows} {incr channel} {
    set spans {}
    foreach key [array names heads $channel,*] {
        set net [lindex [split $key ,] 1]
        set xs $heads($key)
        if {$net eq "vss:left"} {
            lappend xs $ring_x0
        } elseif {$net eq "vss:right"} {
            lappend xs $ring_x1
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        lappend spans [list $net $x0 $x1]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x0 x1
        set track -1
        foreach end $ends index [lsearch -all $ends *] {
            if {$end + $track_space <= $x0} {
                set track $index
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $x1
        } else {
            lset ends $track $x1
        }
        set track_of($channel,$net) $track
        set span_of($channel,$net) [list $x0 $x1]
    }
    set most_tracks [expr {max($most_tracks, [llength $ends])}]
    puts "kite_stimnet: channel $channel holds [llength $spans] nets on [llength $ends] tracks"
}
# Give every channel the height of the fullest one, so that every head's Metal2 strap has the same length
set channel_h [expr {2 * $track_margin + ($most_tracks - 1) * $track_pitch}]

# Generate the units
set units {}
foreach {column row} $dealt {
    set name [lindex $slot($column,$row) 0]
    gen rppd $name w $unit_w l $unit_l bar 0 guard 0
    lappend units $name
}
puts "kite_stimnet: [llength $units] units generated"

# Place the units, every row a channel above the one below
set unit_h [height [lindex $units 0]]
set row_pitch [expr {$unit_h + $channel_h}]
proc row_y {row} {
    return [expr {$::channel_h + $row * $::row_pitch}]
}
proc track_at {channel net} {
    return [expr {[row_y $channel] - $::channel_h + $::track_margin + $::track_of($channel,$net) * $::track_pitch}]
}
foreach {column row} $dealt {
    place [lindex $slot($column,$row) 0] [column_x $column] [row_y $row]
}

# Find the heads' height above a unit's origin, the same for every unit
set first [lindex $units 0]
lassign [bbox $first] - origin_y
set head_dy(0) [expr {[um [lindex [terminal $first R2] 1]] - $origin_y}]
set head_dy(1) [expr {[um [lindex [terminal $first R1] 1]] - $origin_y}]
puts "kite_stimnet: units placed, row pitch [um $row_pitch] um"

# Run a Metal2 strap from every head across its channel, with a via onto its net's track
# Each strap stops its clearance short of the heads across the channel, whichever track it meets.
foreach head $head_list {
    lassign $head name column row side channel net x
    set head_y [expr {[row_y $row] + $head_dy($side)}]
    if {$side} {
        set far_y [expr {[row_y $row] + $unit_h + $channel_h - $stub_clearance}]
    } else {
        set far_y [expr {[row_y $row] - $channel_h + $stub_clearance}]
    }
    vwire metal2 $x $head_y $far_y $stub_width
    via 2 $x [track_at $channel $net]
}

# Draw the tracks
foreach key [array names span_of] {
    lassign [split $key ,] channel net
    lassign $span_of($key) x0 x1
    hwire metal3 $x0 $x1 [track_at $channel $net] $track_width
}

# Draw the jumpers with a via onto each track of their net
foreach item $jumpers {
    lassign $item net x low high
    vwire metal4 $x [expr {[track_at $low $net] - 0.15}] [expr {[track_at $high $net] + 0.15}] $jumper_width
    foreach channel $channels_of($net) {
        via 3 $x [track_at $channel $net]
    }
}
puts "kite_stimnet: [llength $jumpers] jumpers drawn"

# Draw the substrate ring and drop the dummies' tracks onto it
set ring_y0 [expr {-$ring_gap}]
set ring_y1 [expr {[row_y $rows] + $ring_gap}]
tap_ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1
foreach key [array names span_of] {
    lassign [split $key ,] channel net
    if {![string match vss:* $net]} {
        continue
    }
    set x [expr {$net eq "vss:left" ? $ring_x0 : $ring_x1}]
    set y [track_at $channel $net]
    ring_via $x $y
    via 2 $x $y
}

# Label the ports on their jumpers and the ground on the ring
foreach net {drive stim vminus vplus pos neg} index {1 2 3 4 5 6} {
    set low [tcl::mathfunc::min {*}$channels_of($net)]
    if {[info exists jumper_x($net)]} {
        pin $net metal4 $jumper_x($net) [track_at $low $net] $index
    } else {
        lassign $span_of($low,$net) x0
        pin $net metal3 [expr {$x0 + 0.15}] [track_at $low $net] $index
    }
}
set vss_x [expr {($ring_x0 + $ring_x1) / 2.0}]
pad metal1 $vss_x $ring_y0 0.2 0.2
pin vss metal1 $vss_x $ring_y0 7

# Print the area
select top cell
lassign [box values] x0 y0 x1 y1
set cell_w [expr {$x1 - $x0}]
set cell_h [expr {$y1 - $y0}]
puts "kite_stimnet: area [um $cell_w] x [um $cell_h] um, [format %.0f [expr {$cell_w * $cell_h}]] um2"

finish kite_stimnet
quit -noprompt
