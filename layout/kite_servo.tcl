# kite_servo layout

# Match the device sizes in spice/kite_servo.sp
set pair_w 0.15
set pair_l 8
set follower_w 0.15
set follower_l 4
set sink_w 0.3
set sink_l 60
set elements 4

# Set the spacings
set element_space 1.0
set chain_space 3.0
set group_space 14.0
set g_clearance 1.3
set device_space 0.6
set wire 0.3
set bus 0.5
set bus_space 0.6
set edge 1.5
set wire_clearance 0.51
set track_pitch 0.8
set track_width 0.3
set stub_width 0.3
set via_offset 0.55
set ring_margin 1.5
set device_gap 1.7

puts "kite_servo: start"
file delete -force kite_servo.mag
load kite_servo -force

source [file join [file dirname [info script]] helpers.tcl]

# The generator labels only the first drain of a two-finger device, so mirror it about the shared source.
proc second_drain {instance} {
    lassign [terminal $instance D0] drain_x drain_y
    lassign [terminal $instance S1] source_x source_y
    return [list [expr {2 * $source_x - $drain_x}] [expr {2 * $source_y - $drain_y}]]
}

# Draw one pseudo-resistor element as layout/kite_pseudores.tcl does, the sink's box starting at x0 y0
# The pair stands left of the top of the sink, a on top and b at the bottom, and the follower under the
# pair. Every device is turned a quarter clockwise.
proc draw_element {name x0 y0} {
    global pair_w pair_l follower_w follower_l sink_w sink_l device_space g_clearance wire
    set pair ${name}_pair
    set follower ${name}_follower
    set sink ${name}_sink

    # Shorten the gate contacts, as in kite_pseudores
    gen sg13_lv_pmos $pair w $pair_w l $pair_l nf 2 guard 1 polycov 80 viagate 70 viasrc 0
    gen sg13_lv_nmos $follower w $follower_w l $follower_l nf 1 topc 1 botc 0 viagate 0 polycov 80
    gen sg13_lv_nmos $sink w $sink_w l $sink_l nf 1 guard 1 viasrc 0
    foreach instance [list $pair $follower $sink] {
        turn $instance
    }

    # Place the sink, the pair level with its top and the follower under the pair
    place $sink $x0 $y0
    lassign [bbox $sink] sink_x0 sink_y0 sink_x1 sink_y1
    lassign [terminal $sink D] drain_x drain_y
    lassign [bbox $pair] pair_x0 pair_y0 pair_x1 pair_y1
    set g_x [expr {($sink_x0 + $sink_x1) / 2.0 - $g_clearance}]
    place $pair [expr {$g_x - 0.5 - ($pair_x1 - $pair_x0)}] [expr {$sink_y1 - ($pair_y1 - $pair_y0)}]
    lassign [bbox $pair] pair_x0 pair_y0 pair_x1 pair_y1
    set pair_x [expr {($pair_x0 + $pair_x1) / 2.0}]
    lassign [bbox $follower] follower_x0 follower_y0 follower_x1 follower_y1
    place $follower [expr {$pair_x - ($follower_x1 - $follower_x0) / 2.0}] \
        [expr {$pair_y0 - $device_space - ($follower_y1 - $follower_y0)}]

    # Grow the narrow devices' contacts to the minimum Metal1 and Metal2 area
    rect metal1 [expr {$drain_x - 0.2}] [expr {$drain_y + 0.01}] [expr {$drain_x + 0.2}] [expr {$drain_y + 0.21}]
    foreach contact [list [terminal $pair D0] [second_drain $pair]] {
        pad metal1 {*}$contact 0.39 0.15
        pad metal2 {*}$contact 0.39 0.2
    }
    foreach label {D S} {
        lassign [terminal $follower $label] contact_x contact_y
        rect metal1 [expr {$contact_x - 0.3}] [expr {$contact_y - 0.15}] [expr {$contact_x + 0.1}] [expr {$contact_y + 0.15}]
    }
    pad metal2 {*}[terminal $follower D] 0.25 0.2

    # Tie the pair's source to its guard ring
    lassign [terminal $pair S1] source_x source_y
    lassign [terminal $pair B] ring_x ring_y
    hwire metal1 [expr {$ring_x - 0.05}] $source_x $source_y $wire

    # Run m from the follower gate to the bottom of the ring
    lassign [terminal $follower G] gate_x gate_y
    set m_x [expr {$gate_x + 0.55}]
    set ring_bottom [expr {$pair_y0 + ($ring_x - $pair_x0)}]
    hwire metal1 $gate_x $m_x $gate_y $wire
    vwire metal1 $m_x $gate_y [expr {$ring_bottom + 0.05}] $wire

    # Join the pair's gate strips and bring g out
    lassign [terminal $pair G0] upper_x upper_y
    lassign [terminal $pair G1] lower_x lower_y
    vwire metal2 $upper_x $lower_y $upper_y 0.29
    hwire metal2 $upper_x $g_x $source_y $wire

    # Run g down to the follower source and over the top to the sink drain
    lassign [terminal $follower S] follower_source_x follower_source_y
    set top_y [expr {$sink_y1 + 0.3}]
    vwire metal2 $g_x [expr {$follower_source_y - 0.15}] [expr {$top_y + 0.15}] $wire
    hwire metal2 $follower_source_x $g_x $follower_source_y $wire
    hwire metal2 $g_x $drain_x $top_y $wire
    vwire metal2 $drain_x $drain_y [expr {$top_y + 0.15}] $wire

    # Lift the follower drain to the vfd rail and both ends of the pair to Metal3
    via 2 {*}[terminal $follower D]
    via 2 {*}[terminal $pair D0]
    via 2 {*}[second_drain $pair]
}

# Left and right edges of one element
proc element_span {name} {
    set left 1e9
    set right -1e9
    foreach part {pair follower sink} {
        lassign [bbox ${name}_$part] x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set right [expr {max($right, $x1)}]
    }
    return [list $left $right]
}

# Draw a chain of elements, the first sink's box starting at x0, a at the left and b at the right,
# joined on Metal3 in the gap right of each sink
# Returns the chain's left and right edges, the a and b contacts and the element names.
set element_pitch 0
proc draw_chain {prefix x0 y0} {
    global elements element_space element_pitch wire
    set names {}
    for {set index 1} {$index <= $elements} {incr index} {
        set name $prefix$index
        draw_element $name [expr {$x0 + ($index - 1) * $element_pitch}] $y0
        lappend names $name
        if {$element_pitch == 0} {
            lassign [element_span $name] left right
            set element_pitch [expr {$right - $left + $element_space}]
        }
    }
    foreach name [lrange $names 0 end-1] next [lrange $names 1 end] {
        lassign [second_drain ${name}_pair] b_x b_y
        lassign [terminal ${next}_pair D0] next_x next_y
        lassign [bbox ${name}_sink] - - x1
        set chain_x [expr {$x1 + $element_space / 2.0}]
        hwire metal3 $b_x [expr {$chain_x + 0.15}] $b_y $wire
        vwire metal3 $chain_x $b_y $next_y $wire
        hwire metal3 [expr {$chain_x - 0.15}] $next_x $next_y $wire
    }
    lassign [element_span [lindex $names 0]] chain_left
    lassign [element_span [lindex $names end]] - chain_right
    return [list $chain_left $chain_right [terminal [lindex $names 0]_pair D0] \
        [second_drain [lindex $names end]_pair] $names]
}

# Generate a long NMOS column like the element sink, turned, its box starting at x0 y0
proc draw_column {name x0 y0} {
    global sink_w sink_l
    gen sg13_lv_nmos $name w $sink_w l $sink_l nf 1 guard 1 viasrc 0
    turn $name
    place $name $x0 $y0
    lassign [terminal $name D] drain_x drain_y
    rect metal1 [expr {$drain_x - 0.2}] [expr {$drain_y + 0.01}] [expr {$drain_x + 0.2}] [expr {$drain_y + 0.21}]
}

# Hook a device's terminals to channel tracks
# Terminals are pairs of a contact index (0 .. nf) or G and a channel:net target, for example
# {0 low_c:d1 1 low_c:t G mid_c:refin}. The stub runs up or down to the track from the contact.
proc hook {instance nf terminals} {
    set places [contacts $instance $nf]
    foreach {terminal target} $terminals {
        lassign [split $target :] channel net
        hook_terminal $instance $nf $places $terminal $channel $net
    }
}

# Take a Metal3 point at x y up or down to a track on Metal4, and widen the track to it
proc lift {channel net x y} {
    jumper $net $x $y [track_y $channel $net]
    track_reach $channel $net $x
}

# Draw an n-well with a tap ring around the devices of one body net, and tie the ring to its track
proc well {names channel net} {
    global ring_margin
    set x0 1e9
    set y0 1e9
    set x1 -1e9
    set y1 -1e9
    foreach name $names {
        lassign [bbox $name] a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    set x0 [expr {$x0 - $ring_margin}]
    set y0 [expr {$y0 - $ring_margin}]
    set x1 [expr {$x1 + $ring_margin}]
    set y1 [expr {$y1 + $ring_margin}]
    tap_ring n $x0 $y0 $x1 $y1
    rect nwell $x0 $y0 $x1 $y1
    set tie_x [expr {$x0 + 0.6}]
    set tie_y [expr {[track_y $channel $net] < $y0 ? $y0 : $y1}]
    ring_via $tie_x $tie_y
    stub $channel $net $tie_x $tie_y
    return [list $x0 $y0 $x1 $y1]
}

# Place the element row: the chain on xn, the centring loop's chains and loads, then the trim loop's
# chains and loads, and the tail bias sink
# Every chain runs from a at the left to b at the right, so that all twenty elements share one orientation.
set row_y [expr {$edge + 2 * $bus + 2 * $bus_space + 0.5}]
set sinks {}
set columns {}
proc draw_loads {group x} {
    global row_y element_space columns
    draw_column ${group}_ld1 $x $row_y
    draw_column ${group}_ld2 [expr {$x + [width ${group}_ld1] + $element_space}] $row_y
    lappend columns ${group}_ld1 ${group}_ld2
    lassign [bbox ${group}_ld2] - - right
    return $right
}
set left 0
foreach group {{xd centre_r centre_q} centre {trim_r trim_q} trim} {
    if {$group eq "centre" || $group eq "trim"} {
        set left [expr {[draw_loads $group [expr {$left + $chain_space}]] + $group_space}]
        continue
    }
    foreach chain $group {
        # Draw the first chain once to find how far its elements reach left of their sinks.
        if {![info exists chain_offset]} {
            set drawn($chain) [draw_chain ${chain}_ $left $row_y]
            set chain_offset [expr {[lindex $drawn($chain) 0] - $left}]
        } else {
            set drawn($chain) [draw_chain ${chain}_ [expr {$left - $chain_offset}] $row_y]
        }
        foreach name [lindex $drawn($chain) 4] {
            lappend sinks ${name}_sink
        }
        set left [expr {[lindex $drawn($chain) 1] + $chain_space}]
    }
    set left [expr {$left - $chain_space}]
}
draw_column xbn [expr {$left - $group_space + $element_space}] $row_y
lappend sinks xbn
puts "kite_servo: element pitch [um $element_pitch] um"

# Run the vss and vpr buses under the row and the vfd rail along it
lassign [bbox xbn] - sink_bottom row_right sink_top
set row_left [expr {[lindex $drawn(xd) 0] - 3.0}]
set row_right [expr {$row_right + 1.0}]
set vss_y [expr {$sink_bottom + 0.2}]
set vpr_y [expr {$vss_y - $bus - $bus_space}]
hwire metal1 $row_left $row_right $vss_y $bus
hwire metal2 $row_left $row_right $vpr_y $bus
lassign [terminal xd_1_follower D] - rail_y
hwire metal3 $row_left [lindex $drawn(trim_q) 1] $rail_y $bus
foreach name [concat $sinks $columns] {
    lassign [terminal $name S] source_x source_y
    vwire metal1 $source_x $vss_y $source_y 0.2
}
foreach name $sinks {
    lassign [terminal $name G] gate_x gate_y
    vwire metal2 $gate_x $vpr_y $gate_y 0.29
}

# Tie each load's gate strips to the first load's drain with one Metal2 block below the drain contact
# A gate wire beside the drain wire would sit under 0.21 um from it.
set top_y [expr {$sink_top + 0.3}]
foreach group {centre trim} {
    lassign [terminal ${group}_ld1 D] drain_x drain_y
    lassign [terminal ${group}_ld1 G] gate_x gate_y
    lassign [terminal ${group}_ld2 G] other_x
    vwire metal2 $gate_x $gate_y [expr {$drain_y - 1.0}] 0.29
    rect metal2 [expr {$drain_x - 0.5}] [expr {$drain_y - 1.3}] [expr {$gate_x + 0.145}] [expr {$drain_y + 0.15}]
    hwire metal2 $gate_x $other_x $gate_y $wire
}
set row_top [expr {$top_y + 0.5}]

# Lay out the low channel above the row, one set of tracks for each integrator
set low_y [expr {$row_top + 1.0}]
channel low $low_y {vdd vfd pb}
set y [expr {$low_y + 3 * $track_pitch}]
channel low_c $y {t d1 d1x d2}
set low_last [channel low_t $y {t d1 d1x d2}]

# Generate the amplifier devices
# Devices keep only the generator's Metal1 and get their vias here, as in kite_bias.
set plain {viagate 0 viasrc 0 viadrn 0}
set gate_top [concat {topc 1 botc 0} $plain]
set gate_bottom [concat {topc 0 botc 1} $plain]
gen sg13_lv_pmos xfd w 1 l 4 nf 5 conn_gates 1 {*}$gate_bottom
gen sg13_lv_pmos xbp w 0.5 l 4 nf 1 {*}$gate_bottom
foreach group {centre trim} {
    gen sg13_lv_pmos ${group}_tail w 0.5 l 4 nf 4 conn_gates 1 {*}$gate_bottom
    gen sg13_lv_pmos ${group}_in2 w 0.3 l 4 nf 1 {*}$gate_top
    gen sg13_lv_pmos ${group}_in1 w 0.3 l 4 nf 1 {*}$gate_top
    gen sg13_lv_pmos ${group}_lift w 0.5 l 4 nf 1 {*}$gate_bottom
    gen sg13_lv_nmos ${group}_pres w 0.15 l 0.5 nf 1 {*}$gate_top
    gen sg13_lv_nmos ${group}_prer w 0.15 l 0.5 nf 1 {*}$gate_top
    gen sg13_lv_nmos ${group}_ser w 0.5 l 1 nf 1 {*}$gate_top
    gen sg13_lv_nmos ${group}_hold w 0.5 l 1 nf 1 {*}$gate_top
}
gen sg13_lv_nmos xinvn w 0.5 l 1 nf 1 {*}$gate_top
gen sg13_lv_pmos xinvp w 0.5 l 1 nf 1 {*}$gate_top
puts "kite_servo: devices generated"

# Place the PMOS row, three wells for each integrator: vdd, the pair's source and the lift's source
# The centring loop's vdd well also holds the follower drain diode and the tail bias diode.
set pmos_y [expr {$low_last + 1.2 + $ring_margin}]
set well_space [expr {1.8 + 2 * $ring_margin}]
set x [expr {$row_left + $ring_margin}]
set x [place_row {xfd xbp centre_tail} $x $pmos_y bottom $device_gap]
set x [place_row {centre_in2 centre_in1} [expr {$x + $well_space}] $pmos_y bottom $device_gap]
set centre_lift_x [expr {$x + $well_space}]
place_row {centre_lift} $centre_lift_x $pmos_y bottom 0
set x [expr {[lindex $drawn(trim_r) 0] + $ring_margin}]
set x [place_row {trim_tail} $x $pmos_y bottom $device_gap]
set x [place_row {trim_in2 trim_in1} [expr {$x + $well_space}] $pmos_y bottom $device_gap]
place_row {trim_lift} [expr {$x + $well_space}] $pmos_y bottom 0
set pmos_top $pmos_y
foreach name {xfd xbp centre_tail centre_in1 trim_tail trim_in1} {
    lassign [bbox $name] - - - y1
    set pmos_top [expr {max($pmos_top, $y1)}]
}

# Lay out the middle channel above the PMOS row
set mid_y [expr {$pmos_top + $ring_margin + 1.2}]
channel mid $mid_y {vcm}
set y [expr {$mid_y + $track_pitch}]
channel mid_c $y {sum refin d2 out preset}
set mid_last [channel mid_t $y {sum refin d2 out preset}]

# Place the NMOS row, each integrator's switches over its own tracks and the por inverter between them
set nmos_y [expr {$mid_last + 1.2}]
# Keep them clear of the pair's gate stubs, which rise to the same channel.
foreach group {centre trim} {
    lassign [bbox ${group}_in1] - - x1
    place_row [list ${group}_pres ${group}_prer ${group}_ser ${group}_hold] [expr {$x1 + 2.0}] $nmos_y bottom 2.5
}
set inverter_x [expr {[lindex $drawn(trim_r) 0] - 8.0}]
place_row {xinvn} [expr {$inverter_x - 3.0}] $nmos_y bottom 0
place_row {xinvp} [expr {$inverter_x + $ring_margin}] $nmos_y bottom 0
set nmos_top $nmos_y
foreach name {centre_pres centre_ser xinvn xinvp} {
    lassign [bbox $name] - - - y1
    set nmos_top [expr {max($nmos_top, $y1)}]
}

# Lay out the top channel, the only one that carries por and porb
set top_first [expr {$nmos_top + $ring_margin + 1.0}]
set top_last [channel top $top_first {vss por porb vdd}]
puts "kite_servo: rows placed"

# Take the chains' ends out of the row on Metal3 and up to their tracks, or down to the bottom edge
set drop_y [expr {$vpr_y - 1.5}]
proc chain_end {chain end target} {
    global drawn wire drop_y
    lassign $drawn($chain) left right a b
    if {$end eq "a"} {
        lassign $a x y
        set jump_x [expr {$left - 0.8}]
        hwire metal3 [expr {$jump_x - 0.15}] $x $y $wire
    } else {
        lassign $b x y
        set jump_x [expr {$right + 0.8}]
        hwire metal3 $x [expr {$jump_x + 0.15}] $y $wire
    }
    if {$target eq "drop"} {
        jumper $chain $jump_x $drop_y $y
        return [list $jump_x $drop_y]
    }
    lift {*}[split $target :] $jump_x $y
}
foreach {chain end target} {
    xd a drop  xd b mid:vcm
    centre_r a drop  centre_r b mid_c:sum  centre_q a mid:vcm  centre_q b mid_c:refin
    trim_r a drop  trim_r b mid_t:sum  trim_q a mid:vcm  trim_q b mid_t:refin
} {
    set exit($chain,$end) [chain_end $chain $end $target]
}

# Lift the loads' drains, the tail bias sink's drain and the vfd rail to the low channel
foreach {name channel net} {centre_ld1 low_c d1x centre_ld2 low_c d2 trim_ld1 low_t d1x trim_ld2 low_t d2 xbn low pb} {
    # Start the lift above the drain contact, clear of the gate strips' vias at the column's end.
    lassign [terminal $name D] drain_x drain_y
    set drain_y [expr {$drain_y + 0.25}]
    rect metal2 [expr {$drain_x - 0.15}] [expr {$drain_y - 0.3}] [expr {$drain_x + 0.15}] [expr {$drain_y + 0.2}]
    via 2 $drain_x $drain_y
    lift $channel $net $drain_x $drain_y
}
set rail_x [expr {$row_left + 0.5}]
lift low vfd $rail_x $rail_y

# Wire the PMOS row and tie each well's ring
hook xfd 5 {0 low:vfd 1 low:vdd 2 low:vfd 3 low:vdd 4 low:vfd 5 low:vdd G low:vfd}
hook xbp 1 {0 low:pb 1 low:vdd G low:pb}
foreach group {centre trim} {
    set low low_[string index $group 0]
    set mid mid_[string index $group 0]
    hook ${group}_tail 4 [list 0 $low:t 1 low:vdd 2 $low:t 3 low:vdd 4 $low:t G low:pb]
    hook ${group}_in2 1 [list 0 $low:d2 1 $low:t G $mid:sum]
    hook ${group}_in1 1 [list 0 $low:d1 1 $low:t G $mid:refin]
    hook ${group}_lift 1 [list 0 $low:d1x 1 $low:d1 G $low:d1x]
    well [list ${group}_in2 ${group}_in1] $low t
    well [list ${group}_lift] $low d1
}
well {xfd xbp centre_tail} low vdd
well {trim_tail} low vdd

# Wire the NMOS row, gates up to por and porb and the rest down
foreach group {centre trim} {
    set mid mid_[string index $group 0]
    hook ${group}_pres 1 [list 0 $mid:sum 1 mid:vcm G top:por]
    hook ${group}_prer 1 [list 0 $mid:refin 1 mid:vcm G top:por]
    hook ${group}_ser 1 [list 0 $mid:d2 1 $mid:out G top:porb]
    hook ${group}_hold 1 [list 0 $mid:out 1 $mid:preset G top:por]
}
hook xinvn 1 {0 top:porb 1 top:vss G top:por}
hook xinvp 1 {0 top:porb 1 top:vdd G top:por}
well {xinvp} top vdd

# Join the nets that two channels carry
foreach {net channel0 channel1 x} [list \
    d2 low_c mid_c [expr {[lindex $drawn(centre_q) 1] + 4.0}] \
    d2 low_t mid_t [expr {[lindex $drawn(trim_q) 1] + 4.0}] \
    vdd low top [expr {$inverter_x + 4.0}]] {
    set x [free_place $net $x [track_y $channel0 $net] [track_y $channel1 $net]]
    channel_jumper $net $x $channel0 $channel1
}
puts "kite_servo: rows wired"

# Place a group of MIM units on a grid from its inner edge outward, and bridge neighbours that share a plate
# Each kind is given as {side top bottom}, and the rows list kinds from the inner column out, bottom row
# first, with - for an empty place. Returns the units by row and column.
set mim_pitch 33.2
proc mim_group {prefix inner_x y0 direction kinds rows} {
    global mim_pitch
    array set kind $kinds
    set slot [expr {$mim_pitch - 2.0}]
    set count 0
    foreach row $rows line [lsearch -all $rows *] {
        foreach code $row column [lsearch -all $row *] {
            if {$code eq "-"} {
                continue
            }
            lassign $kind($code) side top bottom
            set name $prefix[incr count]
            gen cap_cmim $name w $side l $side
            set offset [expr {($slot - [width $name]) / 2.0}]
            if {$direction > 0} {
                set x [expr {$inner_x + $column * $mim_pitch + $offset}]
            } else {
                set x [expr {$inner_x - $column * $mim_pitch - $slot + $offset}]
            }
            place $name $x [expr {$y0 + $line * $mim_pitch + $offset}]
            set unit($line,$column) [list $name $top $bottom]
        }
    }
    foreach key [array names unit] {
        lassign [split $key ,] line column
        lassign $unit($key) name top bottom
        foreach {next_line next_column} [list $line [expr {$column + 1}] [expr {$line + 1}] $column] {
            if {![info exists unit($next_line,$next_column)]} {
                continue
            }
            lassign $unit($next_line,$next_column) next next_top next_bottom
            lassign [bbox $name] ax0 ay0 ax1 ay1
            lassign [bbox $next] bx0 by0 bx1 by1
            if {$next_line == $line} {
                set y [expr {($ay0 + $ay1) / 2.0}]
                set near [expr {$direction > 0 ? $ax1 : $bx1}]
                set far [expr {$direction > 0 ? $bx0 : $ax0}]
                if {$bottom eq $next_bottom} {
                    hwire metal5 [expr {$near - 0.2}] [expr {$far + 0.2}] $y 4.0
                }
                if {$top eq $next_top} {
                    hwire metal6 [expr {$near - 1.0}] [expr {$far + 1.0}] $y 4.0
                }
            } else {
                set x [expr {($ax0 + $ax1) / 2.0}]
                if {$bottom eq $next_bottom} {
                    vwire metal5 $x [expr {$ay1 - 0.2}] [expr {$by0 + 0.2}] 4.0
                }
                if {$top eq $next_top} {
                    vwire metal6 $x [expr {$ay1 - 1.0}] [expr {$by0 + 1.0}] 4.0
                }
            }
        }
    }
    return [array get unit]
}

# Feed a unit's bottom plate from Metal3 at x y through a Metal5 tab, or its top plate through a TopMetal1 strap
proc plate_feed {instance plate x y} {
    lassign [bbox $instance] x0 y0 x1 y1
    set edge_x [expr {abs($x - $x0) < abs($x - $x1) ? $x0 : $x1}]
    if {$plate eq "bottom"} {
        stack 3 5 $x $y
        hwire metal5 $x $edge_x $y 1.0
        rect metal5 [expr {min($x, $edge_x) - 0.3}] [expr {$y - 0.5}] [expr {max($x, $edge_x) + 0.3}] [expr {$y + 0.5}]
    } else {
        stack 3 6 $x $y
        set inside [expr {$edge_x == $x0 ? $x0 + 3.0 : $x1 - 3.0}]
        set back [expr {$edge_x == $x0 ? $x - 1.0 : $x + 1.0}]
        hwire metal6 $back $inside $y 2.0
    }
}

# Place the trim loop's capacitors right of the row and the centring loop's left of it
# The inner column holds the units that take the feeds: the integrating capacitor low and the
# reference capacitor at the height of the middle channel. The trim loop's zero capacitor sits beside
# the integrating capacitor's bottom plates.
set feed_space 9.0
set mim_y0 $drop_y
set trim_x [expr {$row_right + $feed_space}]
set centre_x [expr {$row_left - $feed_space}]
array set trim_units [mim_group xct $trim_x $mim_y0 1 {
    I {28.6 vshn sumn} F {28.25 vshn vcm} R {30 refin vcm} Z {12.5 out sumn}
} {{I I I Z F F} {I I F F F -} {R R R F F F}}]
array set centre_units [mim_group xcc $centre_x $mim_y0 -1 {
    P {27.47 vsg sump} Q {28.27 vsg vcm} R {30 refin vcm}
} {{P P P P} {P P P Q} {R R R Q}}]
puts "kite_servo: capacitors placed"

# Feed the inner units from the middle channel: the reference capacitor at the track's height,
# the integrating capacitor through a Metal4 jumper down the gap
foreach {group units direction} [list t trim_units 1 c centre_units -1] {
    upvar 0 $units unit
    set inner [expr {$group eq "t" ? $trim_x : $centre_x}]
    set reference [lindex $unit(2,0) 0]
    set integrating [lindex $unit(1,0) 0]
    lassign [bbox $integrating] - y0 - y1
    set middle [expr {($y0 + $y1) / 2.0}]
    foreach {net plate step} {vcm bottom 1.5 refin top 3.5} {
        set channel [expr {$net eq "vcm" ? "mid" : "mid_$group"}]
        set x [expr {$inner - $direction * $step}]
        plate_feed $reference $plate $x [track_y $channel $net]
        track_reach $channel $net $x
    }
    foreach {net plate step level} {sum bottom 5.5 -6.0 out top 7.5 6.0} {
        set x [expr {$inner - $direction * $step}]
        set y [expr {$middle + $level}]
        jumper $net $x $y [track_y mid_$group $net]
        track_reach mid_$group $net $x
        plate_feed $integrating $plate $x $y
    }
}

# Take out from the trim chain's end along the bottom edge to the zero capacitor's top plate, between it
# and the filter unit beyond it
lassign [lindex $trim_units(0,3) 0] zero
lassign [bbox $zero] - zero_y0 zero_x1 zero_y1
lassign [bbox [lindex $trim_units(0,4) 0]] filter_x0
set zero_feed_x [expr {($zero_x1 + $filter_x0) / 2.0}]
set zero_feed_y [expr {($zero_y0 + $zero_y1) / 2.0}]
lassign $exit(trim_r,a) out_x out_y
hwire metal3 [expr {$out_x - 0.15}] [expr {$zero_feed_x + 0.15}] $out_y $wire
vwire metal3 $zero_feed_x $out_y $zero_feed_y $wire
plate_feed $zero top $zero_feed_x $zero_feed_y
puts "kite_servo: capacitors fed"

draw_tracks

# Draw the substrate ring around the cell and tie it to the vss bus at both ends of the row
select top cell
lassign [box values] cell_x0 cell_y0 cell_x1 cell_y1
set ring_x0 [expr {$cell_x0 - $edge}]
set ring_y0 [expr {$cell_y0 - $edge}]
set ring_x1 [expr {$cell_x1 + $edge}]
set ring_y1 [expr {$cell_y1 + $edge}]
tap_ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1
foreach x [list [expr {$row_left + 0.3}] [expr {$row_right - 0.3}]] {
    vwire metal1 $x $ring_y0 $vss_y 0.3
}

# Tie the top channel's vss track to the top of the ring
lassign [bbox xinvn] inverter_x0
set tie_x [expr {$inverter_x0 - 2.0}]
set vss_track [track_y top vss]
hwire metal3 [expr {$tie_x - 0.15}] [lindex $track_span(top,vss) 0] $vss_track $track_width
via 2 $tie_x $vss_track
vwire metal2 $tie_x $vss_track $ring_y1 $stub_width
ring_via $tie_x $ring_y1

# Label the ports in the schematic's order
set index 0
foreach {name chain} {out trim_r xp centre_r xn xd} {
    lassign $exit($chain,a) x y
    pin $name metal4 $x [expr {$y + 0.5}] [incr index]
}
foreach {name channel net} {vcm mid vcm vsh mid_c preset vsg mid_c out vshn mid_t out vbal mid_t preset} {
    lassign $track_span($channel,$net) x0 x1
    pin $name metal3 [expr {($x0 + $x1) / 2.0}] [track_y $channel $net] [incr index]
}
pin vpr metal2 [expr {$row_left + 1.0}] $vpr_y [incr index]
foreach net {por vdd} {
    lassign $track_span(top,$net) x0
    pin $net metal3 $x0 [track_y top $net] [incr index]
}
pin vss metal1 [expr {$row_left + 1.0}] $vss_y [incr index]

finish kite_servo
quit -noprompt
