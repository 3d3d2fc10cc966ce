# Drawing helpers shared by the layout scripts

# Snap a coordinate in um to the 5 nm grid
proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint a rectangle given by two corners in um
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]]um [um [expr {min($y0, $y1)}]]um \
        [um [expr {max($x0, $x1)}]]um [um [expr {max($y0, $y1)}]]um
    paint $layer
}

# Paint a rectangle of the given half sizes about a centre
proc pad {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Paint a straight wire of width w
# Snap the centre line before adding the half width, so that every wire keeps its exact width.
proc hwire {layer x0 x1 y w} {
    set y [um $y]
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y0 y1 w} {
    set x [um $x]
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# Paint a cut of w by h centred on x y at one level (1 is Via1, 5 is TopVia1), with metal of both layers around it
# Snap the cut to the grid, because a cut area under 0.2 um gets no cut in the GDS.
proc via {level x y {w 0.2} {h 0.2}} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    set cuts {via1 via2 via3 via4 via5}
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    set cut [lindex $cuts [expr {$level - 1}]]
    set margin [expr {$level == 5 ? 0.42 : 0.05}]
    set x [um $x]
    set y [um $y]
    set x0 [expr {$x - $w / 2.0}]
    set y0 [expr {$y - $h / 2.0}]
    set x1 [expr {$x + $w / 2.0}]
    set y1 [expr {$y + $h / 2.0}]
    rect $lower [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect $upper [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    rect $cut $x0 $y0 $x1 $y1
}

# Stack vias from one level's lower metal up to another's upper metal
proc via_stack {from to x y} {
    for {set level $from} {$level <= $to} {incr level} {
        via $level $x $y
    }
}

# Draw one straight substrate tie on Metal1 from x0 to x1, as the kit's guard ring draws its edges
proc tie_bar {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect psc [expr {$x0 + 0.3}] [expr {$y - 0.08}] [expr {$x1 - 0.3}] [expr {$y + 0.08}]
    rect psd [expr {$x0 - 0.07}] [expr {$y - 0.15}] [expr {$x1 + 0.07}] [expr {$y + 0.15}]
}

# Stack vias from one metal up to another at x y, with pads of minimum area between
proc stack {from to x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            pad [lindex $metals [expr {$level - 1}]] $x $y 0.2 0.2
        }
        if {$level == 5} {
            via 5 $x $y 0.62 0.62
        } else {
            via $level $x $y
        }
    }
}

# Place columns by rows of MIM units from x0 y0, gap apart, and bridge their plates
# Top plates are joined on TopMetal1 and bottom plates on Metal5, 4 um wide across each gap.
# The origin is snapped to the grid first, so that each unit lies a whole pitch from the last and no gap
# rounds below the 0.6 um that Metal5 needs beside plates wider than 10 um.
proc mim_block {prefix side columns rows x0 y0 gap} {
    set x0 [um $x0]
    set y0 [um $y0]
    set units {}
    for {set index 1} {$index <= $columns * $rows} {incr index} {
        gen cap_cmim $prefix$index w $side l $side
        lappend units $prefix$index
    }
    set plate [width [lindex $units 0]]
    set pitch [expr {$plate + $gap}]
    foreach unit $units index [lsearch -all $units *] {
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        set x [expr {$x0 + $column * $pitch}]
        set y [expr {$y0 + $row * $pitch}]
        place $unit $x $y
        set mid_x [expr {$x + $plate / 2.0}]
        set mid_y [expr {$y + $plate / 2.0}]
        if {$column < $columns - 1} {
            hwire metal5 [expr {$x + $plate - 0.2}] [expr {$x + $pitch + 0.2}] $mid_y 4.0
            hwire metal6 [expr {$x + $plate - 1.0}] [expr {$x + $pitch + 1.0}] $mid_y 4.0
        }
        if {$row < $rows - 1} {
            vwire metal5 $mid_x [expr {$y + $plate - 0.2}] [expr {$y + $pitch + 0.2}] 4.0
            vwire metal6 $mid_x [expr {$y + $plate - 1.0}] [expr {$y + $pitch + 1.0}] 4.0
        }
    }
    return [list $x0 $y0 [expr {$x0 + $columns * $pitch - $gap}] [expr {$y0 + $rows * $pitch - $gap}]]
}

# Bounding box of a placed instance, in internal units
proc bbox {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

proc width {instance} {
    lassign [bbox $instance] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc height {instance} {
    lassign [bbox $instance] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# Move a placed instance so that its origin sits at x y in um
proc place {instance x y} {
    select cell $instance
    move to [um $x]um [um $y]um
    select clear
}

# Move a placed instance by dx dy in um
proc shift {instance dx dy} {
    lassign [bbox $instance] x0 y0
    place $instance [expr {$x0 + $dx}] [expr {$y0 + $dy}]
}

# Turn a placed instance a quarter clockwise
proc turn {instance} {
    select cell $instance
    clockwise 90
    select clear
}

# Mirror a placed instance about its own vertical axis
proc flip {instance} {
    select cell $instance
    sideways
    select clear
}

# Centre of a label that the generator put on an instance's terminal
proc terminal {instance label} {
    findlabel $instance/$label
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Generate a kit device, each instance at its own place far below the cell
# Magic refuses a copy of a cell on top of an identical one, so each is moved into place later.
set generated 0
proc gen {device instance args} {
    global generated
    set x [expr {[incr generated] * 40}]
    box values ${x}um -400um ${x}um -400um
    magic::gencell sg13g2::$device $instance {*}$args
    select clear
}

# Short every terminal of a dummy device together on Metal2
proc tie_dummy {instance} {
    lassign [bbox $instance] x0 y0 x1 y1
    rect metal2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# Draw a ring of well taps (n) or substrate taps (p) on the edges of a box in um
proc tap_ring {kind x0 y0 x1 y1} {
    box values [um $x0]um [um $y0]um [um $x1]um [um $y1]um
    if {$kind eq "n"} {
        sg13g2::nwell_draw
    } else {
        sg13g2::subconn_guard_draw
    }
}

# Put a pad and a via up to Metal2 on a tap ring
proc ring_via {x y} {
    pad metal1 $x $y 0.2 0.2
    pad metal2 $x $y 0.2 0.2
    via 1 $x $y
}

# Label a port on metal in the top cell
proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Print the size and Magic's DRC count, then write the cell and its GDS
proc finish {cell} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts "$cell: [um [expr {$x1 - $x0}]] x [um [expr {$y1 - $y0}]] um"
    drc check
    drc catchup
    puts "$cell: Magic DRC count [drc list count total]"
    save $cell
    gds write $cell.gds
}

# Name of the cell whose script is running, for its error messages
proc script_cell {} {
    return [file rootname [file tail [info script]]]
}

# Define the wiring primitives
# Every terminal reaches a Metal3 track of its net in the channel above or below its row
# on a vertical Metal2 stub. Tracks of two channels, the arrays' columns and the capacitor
# plates are joined by vertical Metal4 jumpers. Stubs and jumpers are checked against
# each other as they are drawn, so that a crowded placement stops the script.
set stubs {}
set jumpers {}

proc check_clear {list_name x y0 y1 net what} {
    upvar #0 $list_name drawn
    global wire_clearance
    set neighbours {}
    foreach item $drawn {
        lassign $item other_x other_y0 other_y1 other_net
        if {abs($other_x - $x) >= $wire_clearance || $y0 >= $other_y1 + 0.25 || $other_y0 >= $y1 + 0.25} {
            continue
        }
        set overlap [expr {min($y1, $other_y1) - max($y0, $other_y0)}]
        if {$other_net ne $net || (abs($other_x - $x) > 0.005 && $overlap > 0.01)} {
            error "[script_cell]: $what of $net at x [um $x] y [um $y0]..[um $y1] meets $other_net at x [um $other_x]"
        }
        lappend neighbours $other_x
    }
    lappend drawn [list $x $y0 $y1 $net]
    return $neighbours
}

# Record a track position and widen the track to cover x
proc track_reach {channel net x} {
    global track_span
    if {![info exists track_span($channel,$net)]} {
        set track_span($channel,$net) [list $x $x]
    }
    lassign $track_span($channel,$net) x0 x1
    set track_span($channel,$net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
}

proc track_y {channel net} {
    global track
    if {![info exists track($channel,$net)]} {
        error "[script_cell]: channel $channel has no track for $net"
    }
    return $track($channel,$net)
}

# Run a Metal2 stub from a via at x y to the net's track
proc stub {channel net x y} {
    global stub_width
    set track_at [track_y $channel $net]
    set neighbours [check_clear stubs $x [expr {min($y, $track_at)}] [expr {max($y, $track_at)}] $net "stub"]
    vwire metal2 $x $y $track_at $stub_width
    via 2 $x $track_at

    # Fill the gap to a stub of the same net that meets the track from the other side
    foreach other_x $neighbours {
        hwire metal2 $x $other_x $track_at $stub_width
    }
    track_reach $channel $net $x
}

# Join a Metal3 point at x y0 to another at x y1 through Metal4
proc jumper {net x y0 y1} {
    global stub_width
    set neighbours [check_clear jumpers $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $net "jumper"]
    vwire metal4 $x $y0 $y1 $stub_width
    foreach y [list $y0 $y1] {
        via 3 $x $y
        pad metal3 $x $y 0.2 0.2
    }
}

# Join the tracks of one net in two channels
proc channel_jumper {net x channel0 channel1} {
    jumper $net $x [track_y $channel0 $net] [track_y $channel1 $net]
    track_reach $channel0 $net $x
    track_reach $channel1 $net $x
}

# List the source and drain contacts of a device, left to right
# The generator labels every contact but the last of a multi-finger device, so the
# rest are stepped from the first two, at a pitch rounded to 10 nm because the label
# centres sit half a grid step off.
proc contacts {instance nf} {
    if {$nf == 1} {
        return [list [terminal $instance D] [terminal $instance S]]
    }
    lassign [terminal $instance D0] x0 y0
    lassign [terminal $instance S1] x1
    set pitch [expr {round(($x1 - $x0) * 100.0) / 100.0}]
    set x0 [um $x0]
    set result {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend result [list [expr {$x0 + $index * $pitch}] $y0]
    }
    return $result
}

# Put a via on a single-finger contact, moved outward so that its Metal2 clears the gate via
# The Metal1 bridge keeps the contact's height, because a taller one would come within
# 0.18 um of the gate contact on a narrow device.
proc outward_via {x y direction} {
    global via_offset
    set x [um $x]
    set y [um $y]
    set via_x [expr {$x + $direction * $via_offset}]
    rect metal1 $x [expr {$y - 0.08}] $via_x [expr {$y + 0.08}]
    via 1 $via_x $y
    return $via_x
}

# Wire a device's terminals to the channels above (up) and below (down) its row
# Terminals are given as pairs of a contact index (0 .. nf) or G, and a net with its side,
# for example {0 mid:up 1 res:down G pair:up}.
proc wire_device {instance nf terminals below above} {
    set places [contacts $instance $nf]
    foreach {terminal target} $terminals {
        lassign [split $target :] net side
        hook_terminal $instance $nf $places $terminal [expr {$side eq "up" ? $above : $below}] $net
    }
}

# Put a via on one source or drain contact of a device, moved outward on a single finger, and return its x
proc contact_via {nf places terminal} {
    lassign [lindex $places $terminal] x y
    if {$nf == 1} {
        return [outward_via $x $y [expr {$terminal == 0 ? -1 : 1}]]
    }
    via 1 $x $y
    return $x
}

# Put a via on one terminal of a device, its contacts given in places, and run its stub to the net's track
proc hook_terminal {instance nf places terminal channel net} {
    if {$terminal eq "G"} {
        lassign [terminal $instance G] x y
        if {$nf > 1} {
            set x [expr {([lindex $places 0 0] + [lindex $places 1 0]) / 2.0}]
        }
        via 1 $x $y
    } else {
        set x [contact_via $nf $places $terminal]
        set y [lindex $places $terminal 1]
    }
    stub $channel $net $x $y
}

# Place a row of generated devices from x, with their bottoms (or tops) level
proc place_row {names x y align gap} {
    foreach name $names {
        set height [height $name]
        set bottom [expr {$align eq "bottom" ? $y : $y - $height}]
        place $name $x $bottom
        set x [expr {$x + [width $name] + $gap}]
    }
    return [expr {$x - $gap}]
}

# Lay out the tracks of a channel from its lowest track upward
proc channel {name y nets} {
    global track track_pitch
    foreach net $nets {
        set track($name,$net) $y
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

# Find the centre of a placed instance
proc centre {instance} {
    lassign [bbox $instance] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Place a device so that its contacts' centre line sits at y_centre
proc place_centre {instance x y_centre nf} {
    place $instance $x 0
    set contact_y [lindex [contacts $instance $nf] 0 1]
    shift $instance 0 [expr {$y_centre - $contact_y}]
}

# Find the first place near x where a jumper from y0 to y1 clears every other jumper
proc free_place {net x y0 y1} {
    global jumpers wire_clearance
    for {set step 0} {$step < 400} {incr step} {
        set offset [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.6}]
        set candidate [expr {$x + $offset}]
        set free 1
        foreach item $jumpers {
            lassign $item other_x other_y0 other_y1
            if {abs($other_x - $candidate) < $wire_clearance + 0.1 && $y0 < $other_y1 + 0.25 && $other_y0 < $y1 + 0.25} {
                set free 0
                break
            }
        }
        if {$free} {
            return $candidate
        }
    }
    error "[script_cell]: no free place for the $net jumper"
}

# Draw every track over the span of its stubs and jumpers
proc draw_tracks {} {
    global track_span track_width
    foreach key [array names track_span] {
        lassign [split $key ,] channel net
        lassign $track_span($key) x0 x1
        set x1 [expr {max($x1, $x0 + 0.3)}]
        hwire metal3 [expr {$x0 - 0.15}] [expr {$x1 + 0.15}] [track_y $channel $net] $track_width
    }
}

# Order count a and count b units in one row about a common centroid
# Mirror pairs of places are given a b b a a b b a from the ends inwards, and an odd count splits the
# innermost pair.
proc centroid_order {count} {
    set places [lrepeat [expr {2 * $count}] a]
    for {set pair 0} {$pair < $count} {incr pair} {
        set kind [expr {($pair % 4 == 1 || $pair % 4 == 2) ? "b" : "a"}]
        set other [expr {2 * $count - 1 - $pair}]
        if {$count % 2 == 1 && $pair == $count - 1} {
            lset places $pair a
            lset places $other b
        } else {
            lset places $pair $kind
            lset places $other $kind
        }
    }
    return $places
}
