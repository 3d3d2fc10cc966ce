# kite_inputdc layout

# Set the device sizes as in spice/kite_inputdc.sp
set shunt_w 0.5
set shunt_l 40
set shunt_units 4
set trim_w 0.15
set trim_l 60
set reset_w 0.15
set reset_l 40
set sink_w 0.15
set sink_l 100

# Set the spacings
set cell_w 106.0
set ring_margin 1.2
set well_gap 2.6
set track_y0 2.0
set track_pitch 0.8
set track_width 0.3
set wire 0.3
set via_offset 0.55

puts "kite_inputdc: start"
file delete -force kite_inputdc.mag
load kite_inputdc -force
snap internal

source [file join [file dirname [info script]] helpers.tcl]

# Metal1-only devices, with the vias drawn by this script
set bare {viasrc 0 viadrn 0 viagate 0}

# Draw a vertical substrate tie on Metal1 from y0 to y1, the column form of tie_bar
proc tie_column {x y0 y1} {
    rect metal1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
    rect psc [expr {$x - 0.08}] [expr {$y0 + 0.3}] [expr {$x + 0.08}] [expr {$y1 - 0.3}]
    rect psd [expr {$x - 0.15}] [expr {$y0 - 0.07}] [expr {$x + 0.15}] [expr {$y1 + 0.07}]
}

# Draw an n-well tie of one contact, its centre at x y, with Metal1 over it
# The tie's diffusion is 0.3 by 0.42 um, because 0.3 um square is under the minimum Activ area (Act.d).
proc well_tie {x y {half_w 0.15} {half_h 0.21}} {
    pad nsd $x $y $half_w $half_h
    pad nsc $x $y 0.08 0.08
    pad metal1 $x $y 0.16 0.16
}

# Draw a well with a tap ring on the edges of a box
proc tap_well {x0 y0 x1 y1} {
    tap_ring n $x0 $y0 $x1 $y1
    rect nwell $x0 $y0 $x1 $y1
}

# Put a via on a narrow contact, moved outward along the bridge's direction (dx dy), and return its centre
# The Metal1 bridge keeps the contact's width, because a wider one comes within 0.18 um of the gate contact.
proc outward_via {x y dx dy} {
    global via_offset
    set x [um $x]
    set y [um $y]
    set via_x [expr {$x + $dx * $via_offset}]
    set via_y [expr {$y + $dy * $via_offset}]
    rect metal1 [expr {min($x, $via_x) - 0.08}] [expr {min($y, $via_y) - 0.08}] \
        [expr {max($x, $via_x) + 0.08}] [expr {max($y, $via_y) + 0.08}]
    via 1 $via_x $via_y
    return [list $via_x $via_y]
}

# Channel tracks on Metal3, one a net, from the bottom
set track_nets {por vcm vbn vbal vbot vmid vtop vtrim vshn vbp vdd}
foreach net $track_nets index [lsearch -all $track_nets *] {
    set track($net) [expr {$track_y0 + $index * $track_pitch}]
    set track_span($net) {}
}

# Run a Metal2 stub from x y down to a net's track and note its reach
proc stub {net x y} {
    global track track_span wire
    vwire metal2 $x $track($net) $y $wire
    via 2 $x $track($net)
    lappend track_span($net) $x
}

# Place the cell's axis and the sink rows
set axis [expr {$cell_w / 2.0}]
set tie_y0 [expr {$track_y0 + [llength $track_nets] * $track_pitch + 1.1}]

# Generate the sinks, the second device of each stack turned end for end
foreach name {xsinkq2 xsinkq1 xsinkf1 xsinkf2} {
    gen sg13_lv_nmos $name w $sink_w l $sink_l nf 1 topc 1 botc 0 {*}$bare
}
flip xsinkq2
flip xsinkf2

# Place the sinks in rows, each above a substrate tie that runs to the ring's left side
set sink_x0 [expr {$axis - [width xsinkq1] / 2.0}]
set sink_x1 [expr {$sink_x0 + [width xsinkq1]}]
set tie_y $tie_y0
foreach name {xsinkq2 xsinkq1 xsinkf1 xsinkf2} {
    tie_bar [expr {$sink_x0 - 1.0}] [expr {$sink_x1 + 1.0}] $tie_y
    hwire metal1 0 [expr {$sink_x0 - 0.9}] $tie_y 0.16
    place $name $sink_x0 [expr {$tie_y + 0.6}]
    set row_tie($name) $tie_y
    set tie_y [expr {$tie_y + 0.6 + [height $name] + 0.9}]
}
tie_bar [expr {$sink_x0 - 1.0}] [expr {$sink_x1 + 1.0}] $tie_y
hwire metal1 0 [expr {$sink_x0 - 0.9}] $tie_y 0.16
set top_tie $tie_y
puts "kite_inputdc: sinks placed"

# Tie the grounded sources to the tie below
foreach name {xsinkq2 xsinkf2} {
    lassign [terminal $name S] s_x s_y
    vwire metal1 $s_x $row_tie($name) [expr {$s_y + 0.08}] 0.16
}

# Join the middle node of each stack at the right end
foreach {upper lower net} {xsinkq1 xsinkq2 sq xsinkf2 xsinkf1 sf} {
    lassign [outward_via {*}[terminal $upper [expr {$upper eq "xsinkq1" ? "S" : "D"}]] 1 0] x y0
    lassign [outward_via {*}[terminal $lower [expr {$lower eq "xsinkq2" ? "D" : "S"}]] 1 0] - y1
    vwire metal2 $x [expr {min($y0, $y1) - 0.15}] [expr {max($y0, $y1) + 0.15}] $wire
    box values [um [expr {$x - 0.05}]]um [um [expr {($y0 + $y1) / 2.0 - 0.05}]]um \
        [um [expr {$x + 0.05}]]um [um [expr {($y0 + $y1) / 2.0 + 0.05}]]um
    label $net c metal2
}

# Take vbot and vbal from the stacks' left ends to their tracks
lassign [outward_via {*}[terminal xsinkq1 D] -1 0] x y
stub vbot $x $y
lassign [terminal xsinkf1 D] d_x d_y
set d_x [um $d_x]
rect metal1 [expr {$d_x - 1.15 - 0.08}] [expr {$d_y - 0.08}] [expr {$d_x + 0.08}] [expr {$d_y + 0.08}]
via 1 [expr {$d_x - 1.15}] $d_y
stub vbal [expr {$d_x - 1.15}] $d_y

# Join the sink gates on a Metal2 column at the axis and take vbn down
foreach name {xsinkq2 xsinkq1 xsinkf1 xsinkf2} {
    lassign [terminal $name G] - g_y
    via 1 $axis $g_y
}
lassign [terminal xsinkf2 G] - vbn_top
stub vbn $axis [expr {$vbn_top + 0.15}]

# Set the rows above the sinks: the trim wells, the array and the top ring
set well_y0 [expr {$top_tie + 2.5}]
gen sg13_lv_pmos xtrn w $trim_w l $trim_l nf 1 topc 1 botc 0 {*}$bare
gen sg13_lv_pmos xtrp w $trim_w l $trim_l nf 1 topc 1 botc 0 {*}$bare
turn xtrn
turn xtrp
set trim_y0 [expr {$well_y0 + $ring_margin}]
set trim_y1 [expr {$trim_y0 + [height xtrn]}]
set well_y1 [expr {$trim_y1 + $ring_margin}]
set jog_y [expr {$well_y1 + 1.5}]
set array_y0 [expr {$jog_y + 2.1}]

# Place the trim sources side by side in one orientation, their drains either side of the axis
lassign [terminal xtrn D] d_x
lassign [bbox xtrn] x0
set drain_offset [expr {$d_x - $x0}]
set trim_half 3.18
place xtrn [expr {$axis - $trim_half - $drain_offset}] $trim_y0
place xtrp [expr {$axis + $trim_half - $drain_offset}] $trim_y0
lassign [bbox xtrn] xtrn_x0 - xtrn_x1
lassign [bbox xtrp] xtrp_x0 - xtrp_x1

# Generate the replica, the follower and the shift
gen sg13_lv_pmos xrepp w 10 l 2 nf 4 conn_gates 1 topc 0 botc 1 {*}$bare
gen sg13_lv_pmos xfol w 1 l 4 nf 1 topc 1 botc 0 {*}$bare
gen sg13_lv_pmos xshift w 4.5 l 2 nf 1 topc 1 botc 0 {*}$bare
flip xfol

# Draw the vtop well: xrepp and xfol at its left, xtrn at its right edge
# xrepp sits 8 um below the well's top and 6 um left of xtrn, out of Magic's coupling halo around xn's drop to the xtrn drain.
set top_x1 [expr {$xtrn_x1 + $ring_margin}]
set top_x0 [expr {$xtrn_x0 - 6.0 - [width xrepp] - $ring_margin}]
place xrepp [expr {$top_x0 + $ring_margin}] [expr {$well_y1 - $ring_margin - 8.0 - [height xrepp]}]
lassign [bbox xrepp] repp_x0 repp_y0 repp_x1 repp_y1
place xfol [expr {$repp_x0 + 1.5}] [expr {$repp_y0 - 2.0 - [height xfol]}]
tap_well $top_x0 $well_y0 $top_x1 $well_y1

# Draw the vtrim well: xtrp at its left edge, xshift right of the vbot stub
set trim_gate_x [expr {$xtrp_x1 + $via_offset}]
set trim_well_x0 [expr {$xtrp_x0 - $ring_margin}]
place xshift [expr {$trim_gate_x + 0.8}] [expr {$well_y0 + $ring_margin + 2.0}]
lassign [bbox xshift] - - shift_x1
# Give it the vtop well's width, so that the wells under the xp and xn routes are mirror images.
set trim_well_x1 [expr {max($shift_x1 + $ring_margin, 2 * $axis - $top_x0)}]
tap_well $trim_well_x0 $well_y0 $trim_well_x1 $well_y1
if {$trim_well_x0 - $top_x1 < $well_gap} {
    error "kite_inputdc: the trim wells are [um [expr {$trim_well_x0 - $top_x1}]] um apart"
}
puts "kite_inputdc: trim wells placed"

# Wire the trim sources: sources down to their rings, xtrn's gate across to the vtrim ring
foreach name {xtrn xtrp} {
    lassign [terminal $name S] s_x s_y
    vwire metal1 $s_x $well_y0 $s_y 0.16
}
lassign [terminal xtrn G] g_x g_y
lassign [outward_via $g_x $g_y 1 0] v_x v_y
hwire metal2 [expr {$v_x - 0.15}] $trim_well_x0 $v_y $wire
ring_via $trim_well_x0 $v_y
lassign [terminal xtrp G] g_x g_y
lassign [outward_via $g_x $g_y 1 0] v_x v_y
stub vbot $v_x $v_y

# Wire xrepp: sources up to the ring, drains and gate on a Metal2 bus, vmid down
lassign [terminal xrepp D0] d0_x d0_y
lassign [terminal xrepp S1] s1_x
set repp_pitch [expr {round(($s1_x - $d0_x) * 100.0) / 100.0}]
set d0_x [um $d0_x]
foreach finger {1 3} {
    vwire metal1 [expr {$d0_x + $finger * $repp_pitch}] $d0_y $well_y1 0.26
}
foreach finger {0 2 4} {
    via 1 [expr {$d0_x + $finger * $repp_pitch}] $d0_y
}
hwire metal2 [expr {$d0_x - 0.15}] [expr {$d0_x + 4 * $repp_pitch + 0.15}] $d0_y $wire
lassign [terminal xrepp G] - g_y
set repp_gate_x [expr {$d0_x + $repp_pitch / 2.0}]
via 1 $repp_gate_x $g_y
vwire metal2 $repp_gate_x [expr {$g_y - 0.15}] $d0_y $wire
stub vmid $d0_x $d0_y

# Wire a follower: source along Metal1 to ring_x, gate to its net, drain down to the sink ties
proc wire_follower {name ring_x gate_net} {
    global top_tie wire
    lassign [terminal $name S] s_x s_y
    hwire metal1 [expr {min($ring_x, $s_x)}] [expr {max($ring_x, $s_x)}] $s_y 0.26
    lassign [terminal $name G] g_x g_y
    via 1 $g_x $g_y
    stub $gate_net $g_x $g_y
    lassign [terminal $name D] d_x d_y
    via 1 $d_x $d_y
    vwire metal2 $d_x $top_tie $d_y $wire
    via 1 $d_x $top_tie
}

# Wire xfol to the ring's left edge and vcm, xshift to the ring's right edge and vshn
wire_follower xfol $top_x0 vcm
wire_follower xshift $trim_well_x1 vshn

# Take both trim wells down to their tracks
ring_via [expr {$top_x0 + 0.6}] $well_y0
stub vtop [expr {$top_x0 + 0.6}] $well_y0
ring_via [expr {$trim_well_x1 - 0.6}] $well_y0
stub vtrim [expr {$trim_well_x1 - 0.6}] $well_y0

# Generate the vmid well's devices and the vdd well's devices
gen sg13_lv_pmos xrepq w 10 l 2 nf 2 conn_gates 1 topc 1 botc 0 {*}$bare
gen sg13_lv_pmos xrepf w 0.15 l 2 nf 1 topc 1 botc 0 {*}$bare
gen sg13_lv_pmos xsrc w 0.5 l 8 nf 1 topc 1 botc 0 {*}$bare
gen sg13_lv_pmos xshifts w 0.5 l 8 nf 1 topc 1 botc 0 {*}$bare
flip xshifts

# Draw the vmid well far left of the axis, beyond the reset switch, xrepf at its bottom right
set mid_x1 [expr {$axis - 35.5}]
set mid_x0 [expr {$mid_x1 - 2 * $ring_margin - [width xrepq] - 1.0 - [width xrepf]}]
set mid_y0 $well_y0
place xrepq [expr {$mid_x0 + $ring_margin}] [expr {$mid_y0 + $ring_margin}]
lassign [bbox xrepq] repq_x0 repq_y0 repq_x1 repq_y1
place xrepf [expr {$repq_x1 + 1.0}] [expr {$mid_y0 + $ring_margin}]
set mid_y1 [expr {$repq_y1 + $ring_margin}]
tap_well $mid_x0 $mid_y0 $mid_x1 $mid_y1

# Wire xrepq: source down to the ring, drains and gate on a Metal2 bus, vbot down
lassign [terminal xrepq D0] d0_x d0_y
lassign [terminal xrepq S1] s1_x s1_y
set repq_pitch [expr {round(($s1_x - $d0_x) * 100.0) / 100.0}]
set d0_x [um $d0_x]
vwire metal1 [expr {$d0_x + $repq_pitch}] $mid_y0 $d0_y 0.26
foreach finger {0 2} {
    via 1 [expr {$d0_x + $finger * $repq_pitch}] $d0_y
}
hwire metal2 [expr {$d0_x - 0.15}] [expr {$d0_x + 2 * $repq_pitch + 0.15}] $d0_y $wire
lassign [terminal xrepq G] - g_y
set repq_gate_x [expr {$d0_x + $repq_pitch / 2.0}]
via 1 $repq_gate_x $g_y
vwire metal2 $repq_gate_x $d0_y [expr {$g_y + 0.15}] $wire
stub vbot $d0_x $d0_y

# Wire xrepf: drain and gate to vbal, source to the ring's right edge
lassign [terminal xrepf D] d_x d_y
lassign [outward_via $d_x $d_y -1 0] v_x v_y
lassign [terminal xrepf G] g_x g_y
set g_y [expr {$g_y + 0.15}]
via 1 $g_x $g_y
hwire metal2 [expr {$v_x - 0.15}] [expr {$g_x + 0.15}] $g_y $wire
vwire metal2 $v_x $v_y $g_y $wire
stub vbal $v_x $v_y
lassign [terminal xrepf S] s_x s_y
hwire metal1 $s_x $mid_x1 $s_y 0.16
ring_via [expr {$mid_x0 + 0.6}] $mid_y0
stub vmid [expr {$mid_x0 + 0.6}] $mid_y0

# Draw the vdd well far right of the axis, beyond the reset switch, xshifts above xsrc with their gates in one column
set vdd_x0 [expr {$axis + 35.5}]
place xsrc [expr {$vdd_x0 + $ring_margin}] [expr {$well_y0 + $ring_margin}]
lassign [bbox xsrc] src_x0 src_y0 src_x1 src_y1
place xshifts $src_x0 [expr {$src_y1 + 1.5}]
lassign [bbox xshifts] - - - shifts_y1
set vdd_x1 [expr {$src_x1 + $ring_margin}]
set vdd_y1 [expr {$shifts_y1 + $ring_margin}]
tap_well $vdd_x0 $well_y0 $vdd_x1 $vdd_y1

# Wire the vdd well: sources to the ring, gates down to vbp, drains down to vtop and vtrim
lassign [terminal xsrc S] s_x s_y
hwire metal1 $s_x $vdd_x1 $s_y 0.26
lassign [terminal xshifts S] s_x s_y
hwire metal1 $vdd_x0 $s_x $s_y 0.26
lassign [terminal xsrc G] src_g_x src_g_y
lassign [terminal xshifts G] - shifts_g_y
via 1 $src_g_x $src_g_y
via 1 $src_g_x $shifts_g_y
vwire metal2 $src_g_x $src_g_y $shifts_g_y $wire
stub vbp $src_g_x $src_g_y
lassign [terminal xsrc D] d_x d_y
via 1 $d_x $d_y
stub vtop $d_x $d_y
lassign [terminal xshifts D] d_x d_y
via 1 $d_x $d_y
stub vtrim $d_x $d_y
ring_via [expr {$vdd_x0 + 0.6}] $well_y0
stub vdd [expr {$vdd_x0 + 0.6}] $well_y0
puts "kite_inputdc: bias wells placed"

# Generate the shunt fingers, xp's as drawn and xn's turned a half turn
for {set unit 1} {$unit <= $shunt_units} {incr unit} {
    gen sg13_lv_pmos xshp$unit w $shunt_w l $shunt_l nf 1 topc 1 botc 0 {*}$bare
    gen sg13_lv_pmos xshn$unit w $shunt_w l $shunt_l nf 1 topc 1 botc 0 {*}$bare
    select cell xshn$unit
    clockwise 180
    select clear
}

# Interleave the fingers from the bottom, xp xn xp xn ..., each in a well of its own
# Every well has a tie beside its source and a second one on its free side a quarter of the way
# from the drain, because a tie at one end of a 40 um finger leaves its far half beyond 20 um (LU.a).
set finger_w [width xshp1]
set array_x0 [expr {$axis - $finger_w / 2.0}]
set array_x1 [expr {$axis + $finger_w / 2.0}]
set pair_pitch 6.45
set pair_offset 2.94
set side_tie 10.0
for {set unit 1} {$unit <= $shunt_units} {incr unit} {
    set y_p [expr {$array_y0 + ($unit - 1) * $pair_pitch}]
    set y_n [expr {$y_p + $pair_offset}]
    place xshp$unit $array_x0 $y_p
    place xshn$unit $array_x0 [expr {$y_n - 0.06}]
    set row_p($unit) [expr {$y_p + 0.56}]
    set row_n($unit) [expr {$y_n + 0.56}]

    # xp: tie right of the source, side tie below
    rect nwell [expr {$array_x1 - 0.3}] $y_p [expr {$array_x1 + 0.48}] [expr {$y_p + 1.12}]
    well_tie [expr {$array_x1 + 0.09}] $row_p($unit)
    hwire metal1 [expr {$array_x1 - 0.59}] [expr {$array_x1 + 0.25}] $row_p($unit) $wire
    rect nwell [expr {$array_x0 + $side_tie - 0.45}] [expr {$y_p - 0.59}] \
        [expr {$array_x0 + $side_tie + 0.45}] [expr {$y_p + 0.1}]
    well_tie [expr {$array_x0 + $side_tie}] [expr {$y_p - 0.2}] 0.21 0.15

    # xn: the same a half turn about the array's centre
    rect nwell [expr {$array_x0 - 0.48}] $y_n [expr {$array_x0 + 0.3}] [expr {$y_n + 1.12}]
    well_tie [expr {$array_x0 - 0.09}] $row_n($unit)
    hwire metal1 [expr {$array_x0 - 0.25}] [expr {$array_x0 + 0.59}] $row_n($unit) $wire
    rect nwell [expr {$array_x1 - $side_tie - 0.45}] [expr {$y_n + 1.02}] \
        [expr {$array_x1 - $side_tie + 0.45}] [expr {$y_n + 1.71}]
    well_tie [expr {$array_x1 - $side_tie}] [expr {$y_n + 1.32}] 0.21 0.15
}
set array_y1 [expr {$array_y0 + ($shunt_units - 1) * $pair_pitch + $pair_offset + 1.71}]
set cell_h [expr {$array_y1 + 2.5}]
puts "kite_inputdc: shunt array [um $finger_w] x [um [expr {$array_y1 - $array_y0 + 0.59}]] um"

# Run the input buses and the substrate ties either side of the array, xn left and xp right
set xn_x [expr {$array_x0 - 1.0}]
set xp_x [expr {$array_x1 + 1.0}]
set tie_left [expr {$array_x0 - 2.0}]
set tie_right [expr {$array_x1 + 2.0}]

# Generate the reset switches as a mirror pair outside the ties, drains at the top
# Keep them beyond Magic's 8 um coupling halo from the buses, because the 40 um por gate beside a bus
# couples 0.2 fF into each input at 2.4 um.
set reset_space 9.0
gen sg13_lv_nmos xrstn w $reset_w l $reset_l nf 1 topc 1 botc 0 {*}$bare
gen sg13_lv_nmos xrstp w $reset_w l $reset_l nf 1 topc 1 botc 0 {*}$bare
turn xrstn
turn xrstp
flip xrstn
set reset_y1 [expr {$row_n($shunt_units) + 0.56}]
set reset_y0 [expr {$reset_y1 - [height xrstp]}]
place xrstp [expr {$tie_right + $reset_space}] $reset_y0
place xrstn [expr {$tie_left - $reset_space - [width xrstn]}] $reset_y0
tie_column $tie_left $reset_y0 $cell_h
tie_column $tie_right $reset_y0 $cell_h

# Join the shunt drains to the ties and the sources to the buses
for {set unit 1} {$unit <= $shunt_units} {incr unit} {
    hwire metal1 $tie_left [expr {$array_x0 + 0.59}] $row_p($unit) $wire
    hwire metal1 [expr {$array_x1 - 0.59}] $tie_right $row_n($unit) $wire
    hwire metal1 [expr {$array_x1 + 0.2}] [expr {$xp_x + 0.15}] $row_p($unit) $wire
    via 1 $xp_x $row_p($unit)
    hwire metal1 [expr {$xn_x - 0.15}] [expr {$array_x0 - 0.2}] $row_n($unit) $wire
    via 1 $xn_x $row_n($unit)
}

# Join each pair's gates at the axis and run vsg up the axis to the top edge
for {set unit 1} {$unit <= $shunt_units} {incr unit} {
    lassign [terminal xshp$unit G] - p_g_y
    lassign [terminal xshn$unit G] - n_g_y
    vwire metal1 $axis [expr {$p_g_y - 0.08}] [expr {$n_g_y + 0.08}] $wire
    via 1 $axis [expr {($p_g_y + $n_g_y) / 2.0}]
}
lassign [terminal xshp1 G] - vsg_y0
lassign [terminal xshn1 G] - vsg_y1
vwire metal2 $axis [expr {($vsg_y0 + $vsg_y1) / 2.0 - 0.15}] [expr {$cell_h - 0.8}] $wire

# Run xp and xn from the top edge down past the array, over to the trim drains
# The two routes are mirror images about the axis.
lassign [terminal xtrn D] trn_x trn_y
lassign [outward_via $trn_x $trn_y 0 1] trn_x trn_via_y
lassign [terminal xtrp D] trp_x trp_y
lassign [outward_via $trp_x $trp_y 0 1] trp_x trp_via_y
foreach bus_x [list $xn_x $xp_x] drain_x [list $trn_x $trp_x] drain_y [list $trn_via_y $trp_via_y] {
    vwire metal2 $bus_x [expr {$jog_y - 0.15}] [expr {$cell_h - 0.8}] $wire
    hwire metal2 [expr {min($bus_x, $drain_x) - 0.15}] [expr {max($bus_x, $drain_x) + 0.15}] $jog_y $wire
    vwire metal2 $drain_x $drain_y $jog_y $wire
}

# Join the reset drains to the buses above the top finger
foreach name {xrstn xrstp} bus_x [list $xn_x $xp_x] {
    lassign [terminal $name D] d_x d_y
    lassign [outward_via $d_x $d_y 0 1] d_x v_y
    hwire metal2 [expr {min($bus_x, $d_x) - 0.15}] [expr {max($bus_x, $d_x) + 0.15}] $v_y $wire
}

# Take the reset sources down to vcm and the gates, from the outer side, down to por
foreach name {xrstn xrstp} side {-1 1} {
    lassign [terminal $name S] s_x s_y
    lassign [outward_via $s_x $s_y 0 -1] v_x v_y
    stub vcm $v_x $v_y
    lassign [terminal $name G] g_x g_y
    set g_x [um $g_x]
    set por_x [expr {$g_x + $side * 1.1}]
    rect metal1 [expr {min($g_x, $por_x) - 0.08}] [expr {$g_y - 0.08}] [expr {max($g_x, $por_x) + 0.08}] [expr {$g_y + 0.08}]
    via 1 $por_x $g_y
    stub por $por_x $g_y
}
puts "kite_inputdc: inputs and resets wired"

# Draw the tracks and name the inner nets as in the schematic, so that the nodesets keep their spelling
set port_x 1.0
foreach net $track_nets {
    set xs $track_span($net)
    if {$net in {por vcm vbn vbal vbp vdd vshn}} {
        lappend xs $port_x
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    hwire metal3 [expr {$x0 - 0.15}] [expr {$x1 + 0.15}] $track($net) $track_width
}
foreach {net layer x y} [list vtop metal1 $top_x1 [expr {($well_y0 + $well_y1) / 2.0}] \
                             vtrim metal1 $trim_well_x1 [expr {($well_y0 + $well_y1) / 2.0}] \
                             vmid metal1 $mid_x1 [expr {($mid_y0 + $mid_y1) / 2.0}] \
                             vbot metal3 [expr {$sink_x0 + 20.0}] $track(vbot)] {
    box values [um [expr {$x - 0.05}]]um [um [expr {$y - 0.05}]]um [um [expr {$x + 0.05}]]um [um [expr {$y + 0.05}]]um
    label $net c $layer
}

# Draw the substrate ring around the cell
tap_ring p 0 0 $cell_w $cell_h

# Label the ports in the schematic's order
pin xp metal2 $xp_x [expr {$cell_h - 1.1}] 1
pin xn metal2 $xn_x [expr {$cell_h - 1.1}] 2
pin vcm metal3 [expr {$port_x + 0.2}] $track(vcm) 3
pin vsg metal2 $axis [expr {$cell_h - 1.1}] 4
pin vshn metal3 [expr {$port_x + 0.2}] $track(vshn) 5
pin vbal metal3 [expr {$port_x + 0.2}] $track(vbal) 6
pin vbp metal3 [expr {$port_x + 0.2}] $track(vbp) 7
pin vbn metal3 [expr {$port_x + 0.2}] $track(vbn) 8
pin por metal3 [expr {$port_x + 0.2}] $track(por) 9
pin vdd metal3 [expr {$port_x + 0.2}] $track(vdd) 10
pad metal1 $axis 0.1 0.2 0.2
pin vss metal1 $axis 0.1 11

finish kite_inputdc
quit -noprompt
