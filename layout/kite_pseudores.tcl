# kite_pseudores layout

# Match the device sizes in spice/kite_pseudores.sp
set pair_w 0.15
set pair_l 8
set follower_w 0.15
set follower_l 4
set sink_w 0.3
set sink_l 60
set diode_w 1
set diode_l 4
set elements 4

# Set the spacings
set device_space 0.6
set element_space 1.0
set g_clearance 1.3
set wire 0.3
set bus 0.5
set bus_space 0.6

puts "kite_pseudores: start"

# Start from an empty cell, because load would read the last run's kite_pseudores.mag.
file delete -force kite_pseudores.mag
load kite_pseudores -force

# Helpers
source [file join [file dirname [info script]] helpers.tcl]

# The generator labels only the first drain of a two-finger device, so mirror it about the shared source.
proc second_drain {instance} {
    lassign [terminal $instance D0] drain_x drain_y
    lassign [terminal $instance S1] source_x source_y
    return [list [expr {2 * $source_x - $drain_x}] [expr {2 * $source_y - $drain_y}]]
}

# Draw one element with the sink's bounding box starting at x0 y0
# Every device is turned a quarter clockwise. The pair stands left of the top of the sink, with a on
# top and b at the bottom, and the follower stands under the pair. The pair and the sink keep their
# gate contacts on both sides, because the generator's one-sided gates break pSD.i and pSD.j.
proc draw_element {index x0 y0} {
    global pair_w pair_l follower_w follower_l sink_w sink_l device_space g_clearance wire
    set pair e${index}_pair
    set follower e${index}_follower
    set sink e${index}_sink

    # Shorten the gate contacts: the pair's source passes between them to the well tie, and the
    # narrow follower's would come within 0.18 um of its diffusion contacts.
    gen sg13_lv_pmos $pair w $pair_w l $pair_l nf 2 guard 1 polycov 80 viagate 70 viasrc 0
    gen sg13_lv_nmos $follower w $follower_w l $follower_l nf 1 topc 1 botc 0 viagate 0 polycov 80
    gen sg13_lv_nmos $sink w $sink_w l $sink_l nf 1 guard 1 viasrc 0
    foreach instance [list $pair $follower $sink] {
        turn $instance
    }

    # Place the sink
    place $sink $x0 $y0
    lassign [bbox $sink] sink_x0 sink_y0 sink_x1 sink_y1
    lassign [terminal $sink D] drain_x drain_y

    # Place the pair level with the sink's top, with g between them
    # Keep g clear of the sink's gate strip, which is vpr along the whole sink, to hold their coupling near 2 fF.
    lassign [bbox $pair] pair_x0 pair_y0 pair_x1 pair_y1
    set g_x [expr {($sink_x0 + $sink_x1) / 2.0 - $g_clearance}]
    place $pair [expr {$g_x - 0.5 - ($pair_x1 - $pair_x0)}] [expr {$sink_y1 - ($pair_y1 - $pair_y0)}]
    lassign [bbox $pair] pair_x0 pair_y0 pair_x1 pair_y1
    set pair_x [expr {($pair_x0 + $pair_x1) / 2.0}]

    # Place the follower under the pair
    lassign [bbox $follower] follower_x0 follower_y0 follower_x1 follower_y1
    place $follower [expr {$pair_x - ($follower_x1 - $follower_x0) / 2.0}] \
        [expr {$pair_y0 - $device_space - ($follower_y1 - $follower_y0)}]

    # Grow the narrow devices' diffusion contacts, which are under the minimum Metal1 area.
    rect metal1 [expr {$drain_x - 0.2}] [expr {$drain_y + 0.01}] [expr {$drain_x + 0.2}] [expr {$drain_y + 0.21}]
    foreach contact [list [terminal $pair D0] [second_drain $pair]] {
        pad metal1 {*}$contact 0.39 0.15
    }
    foreach label {D S} {
        lassign [terminal $follower $label] contact_x contact_y
        rect metal1 [expr {$contact_x - 0.3}] [expr {$contact_y - 0.15}] [expr {$contact_x + 0.1}] [expr {$contact_y + 0.15}]
    }

    # Grow the Metal2 of the drains that only carry a via to Metal3, for the same reason.
    foreach contact [list [terminal $pair D0] [second_drain $pair]] {
        pad metal2 {*}$contact 0.39 0.2
    }
    pad metal2 {*}[terminal $follower D] 0.25 0.2

    # Tie the pair's source to the side of its guard ring
    lassign [terminal $pair S1] source_x source_y
    lassign [terminal $pair B] ring_x ring_y
    hwire metal1 [expr {$ring_x - 0.05}] $source_x $source_y $wire

    # Run m from the follower gate to the bottom of the ring
    lassign [terminal $follower G] gate_x gate_y
    set m_x [expr {$gate_x + 0.55}]
    set ring_bottom [expr {$pair_y0 + ($ring_x - $pair_x0)}]
    hwire metal1 $gate_x $m_x $gate_y $wire
    vwire metal1 $m_x $gate_y [expr {$ring_bottom + 0.05}] $wire

    # Join the pair's gate strips on the sink side and bring g out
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
}

# Place the elements in a row with one orientation
set bottom [expr {2 * $bus + 2 * $bus_space}]
draw_element 1 0 $bottom
set left 1e9
set right -1e9
foreach part {pair follower sink} {
    lassign [bbox e1_$part] x0 y0 x1 y1
    set left [expr {min($left, $x0)}]
    set right [expr {max($right, $x1)}]
}
set pitch [expr {$right - $left + $element_space}]
for {set index 2} {$index <= $elements} {incr index} {
    draw_element $index [expr {($index - 1) * $pitch}] $bottom
}
puts "kite_pseudores: $elements elements at a pitch of [um $pitch] um"

# Place the diode that feeds the follower drains past the b end
gen sg13_lv_pmos rail_diode w $diode_w l $diode_l nf 1 guard 1
lassign [terminal e1_follower D] drain_x rail_y
place rail_diode [expr {$right + ($elements - 1) * $pitch + $element_space}] 0
lassign [terminal rail_diode D] diode_x diode_y
shift rail_diode 0 [expr {$rail_y - $diode_y}]
lassign [terminal rail_diode D] diode_x diode_y
lassign [terminal rail_diode G] diode_gate_x diode_gate_y
lassign [terminal rail_diode S] diode_source_x diode_source_y
lassign [terminal rail_diode B] ring_x ring_y
lassign [bbox rail_diode] x0 y0 x1 y1
set ring_x [expr {$x1 - ($ring_y - $y0)}]

# Tie the diode's gate to its drain and its source to its guard ring
rect metal2 [expr {$diode_x - 0.15}] [expr {$diode_y - 0.15}] [expr {$diode_x + 0.6}] [expr {$diode_gate_y + 0.145}]
hwire metal1 $diode_source_x [expr {$ring_x + 0.08}] $diode_source_y $wire

# Run the buses and the vfd rail
set row_left [expr {$left - 0.6}]
set row_right [expr {$x1 + 0.6}]
lassign [bbox e1_sink] x0 sink_bottom x1 y1
set vss_y [expr {$sink_bottom + 0.2}]
set vpr_y [expr {$vss_y - $bus - $bus_space}]
hwire metal1 $row_left $row_right $vss_y $bus
hwire metal2 $row_left $row_right $vpr_y $bus
hwire metal3 $row_left $diode_x $rail_y $bus
via 2 $diode_x $diode_y

for {set index 1} {$index <= $elements} {incr index} {
    # Tie the sink's source and guard ring to vss
    lassign [terminal e${index}_sink S] source_x source_y
    vwire metal1 $source_x $vss_y $source_y 0.2

    # Drop the sink's far gate strip to vpr
    lassign [terminal e${index}_sink G] gate_x gate_y
    vwire metal2 $gate_x $vpr_y $gate_y 0.29

    # Lift the follower drain to the rail
    via 2 {*}[terminal e${index}_follower D]

    # Chain b at the bottom of this pair to a at the top of the next on Metal3
    lassign [second_drain e${index}_pair] b_x b_y
    lassign [terminal e${index}_pair D0] a_x a_y
    via 2 $b_x $b_y
    via 2 $a_x $a_y
    if {$index < $elements} {
        lassign [terminal e[expr {$index + 1}]_pair D0] next_x next_y
        lassign [bbox e${index}_sink] x0 y0 x1 y1
        set chain_x [expr {$x1 + $element_space / 2.0}]
        hwire metal3 $b_x [expr {$chain_x + 0.15}] $b_y $wire
        vwire metal3 $chain_x $b_y $next_y $wire
        hwire metal3 [expr {$chain_x - 0.15}] $next_x $next_y $wire
    }
}

# Label the ports on metal in the top cell
lassign [terminal e1_pair D0] a_x a_y
lassign [second_drain e${elements}_pair] b_x b_y
hwire metal3 $row_left $a_x $a_y $wire
hwire metal3 $b_x $row_right $b_y $wire
pin a metal3 [expr {$row_left + 0.2}] $a_y 1
pin b metal3 [expr {$row_right - 0.2}] $b_y 2
pin vpr metal2 [expr {$row_left + 0.2}] $vpr_y 3
pin vdd metal1 [expr {$ring_x - 0.05}] $diode_source_y 4
pin vss metal1 [expr {$row_left + 0.2}] $vss_y 5

# Check and write
finish kite_pseudores
quit -noprompt
