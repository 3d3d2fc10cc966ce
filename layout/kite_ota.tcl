# kite_ota layout

# Set the device sizes as in spice/kite_ota.sp
set pair_w 320
set pair_l 2
set pair_nf 32
set pair_unit_nf 4
set mirror_w 50
set mirror_l 20
set mirror_nf 5
set stage_w 30
set stage_l 20
set stage_nf 3
set unit_w 2
set unit_l 2
set tail_units 10
set load_units 3
set cc_units 9
set cc_side 24
set cc_columns 3

# Set the spacings
set pair_space 0.6
set nmos_space 0.8
set unit_space 0.6
set cc_space 0.6
set ring_margin 1.2
set channel 3.2
set bus 0.8
set bus_space 0.6
set strap 1.0

puts "kite_ota: start"
file delete -force kite_ota.mag
load kite_ota -force
snap internal

# Define the helpers
source [file join [file dirname [info script]] helpers.tcl]

# Spread count units of kind b evenly among total places, the rest of kind a
proc spread_order {total count} {
    set places [lrepeat $total a]
    for {set index 0} {$index < $count} {incr index} {
        lset places [expr {int(round(($index + 0.5) * $total / double($count) - 0.5))}] b
    }
    return $places
}

proc complement {places} {
    set result {}
    foreach kind $places {
        lappend result [expr {$kind eq "a" ? "b" : "a"}]
    }
    return $result
}

# Check the sizes
set pair_finger [expr {double($pair_w) / $pair_nf}]
set mirror_finger [expr {double($mirror_w) / $mirror_nf}]
set stage_finger [expr {double($stage_w) / $stage_nf}]
if {$pair_nf % (2 * $pair_unit_nf) != 0} {
    error "kite_ota: $pair_nf pair fingers do not split into two rows of $pair_unit_nf-finger units"
}
if {$mirror_finger != $stage_finger || $mirror_l != $stage_l} {
    error "kite_ota: the second stage is no longer drawn from mirror fingers"
}
set pair_units [expr {$pair_nf / $pair_unit_nf}]

# Generate the devices
# Keep the source and drain vias to 90 % of the contact (80 % on the 2 um units), because at
# 100 % the generator leaves their metal2 0.1 um from the gate via's. The unit gate via covers
# 30 % of the gate so that its metal2 clears the source stub.
# Pair rows face each other across the gate channel: the lower row has its gate
# contacts on top and the upper row below.
set pair_order(0) [centroid_order [expr {$pair_units / 2}]]
set pair_order(1) [complement $pair_order(0)]
foreach row {0 1} contacts {{topc 1 botc 0} {topc 0 botc 1}} {
    set pair_row($row) {}
    lappend pair_row($row) [list pd${row}l dummy]
    gen sg13_lv_pmos pd${row}l w $pair_finger l $pair_l nf 1 viasrc 90 viadrn 90 {*}$contacts
    set count(a) 0
    set count(b) 0
    foreach kind $pair_order($row) {
        set side [expr {$kind eq "a" ? 1 : 2}]
        set name xm${side}_r${row}_[incr count($kind)]
        gen sg13_lv_pmos $name w $pair_finger l $pair_l nf $pair_unit_nf conn_gates 1 viasrc 90 viadrn 90 {*}$contacts
        lappend pair_row($row) [list $name $kind]
    }
    gen sg13_lv_pmos pd${row}r w $pair_finger l $pair_l nf 1 viasrc 90 viadrn 90 {*}$contacts
    lappend pair_row($row) [list pd${row}r dummy]
}

# Generate the NMOS row (dummy, mirror in common centroid, second stage, dummy) and
# turn it upright so that the drains face the pair
set nmos_row {}
gen sg13_lv_nmos ndl w $mirror_finger l $mirror_l nf 1 topc 1 botc 0 viasrc 90 viadrn 90
lappend nmos_row [list ndl dummy]
set count(a) 0
set count(b) 0
foreach kind [centroid_order $mirror_nf] {
    set name [expr {$kind eq "a" ? "xm3" : "xm4"}]_[incr count($kind)]
    gen sg13_lv_nmos $name w $mirror_finger l $mirror_l nf 1 topc 1 botc 0 viasrc 90 viadrn 90
    lappend nmos_row [list $name $kind]
}
for {set index 1} {$index <= $stage_nf} {incr index} {
    gen sg13_lv_nmos xm5_$index w $stage_finger l $stage_l nf 1 topc 1 botc 0 viasrc 90 viadrn 90
    lappend nmos_row [list xm5_$index stage]
}
gen sg13_lv_nmos ndr w $mirror_finger l $mirror_l nf 1 topc 1 botc 0 viasrc 90 viadrn 90
lappend nmos_row [list ndr dummy]
foreach entry $nmos_row {
    select cell [lindex $entry 0]
    clockwise 90
    select clear
}

# Generate the PMOS units in one row, loads spread among the tail units
set unit_row {}
gen sg13_lv_pmos ud_l w $unit_w l $unit_l nf 1 topc 1 botc 0 viagate 30 viasrc 80 viadrn 80
lappend unit_row [list ud_l dummy]
set count(a) 0
set count(b) 0
foreach kind [spread_order [expr {$tail_units + $load_units}] $load_units] {
    set name [expr {$kind eq "a" ? "xtail" : "xload"}][incr count($kind)]
    gen sg13_lv_pmos $name w $unit_w l $unit_l nf 1 topc 1 botc 0 viagate 30 viasrc 80 viadrn 80
    lappend unit_row [list $name $kind]
}
gen sg13_lv_pmos ud_r w $unit_w l $unit_l nf 1 topc 1 botc 0 viagate 30 viasrc 80 viadrn 80
lappend unit_row [list ud_r dummy]

# Generate the Miller capacitor units
for {set index 1} {$index <= $cc_units} {incr index} {
    gen cap_cmim xcc$index w $cc_side l $cc_side
}
puts "kite_ota: devices generated"

# Place the NMOS row inside its substrate ring
set nmos_y $ring_margin
set x $ring_margin
foreach entry $nmos_row {
    set name [lindex $entry 0]
    place $name $x $nmos_y
    set x [expr {$x + [width $name] + $nmos_space}]
}
set nmos_top [expr {$nmos_y + [height ndl]}]
set nmos_ring_x1 [expr {$x - $nmos_space + $ring_margin}]
set nmos_ring_y1 [expr {$nmos_top + $ring_margin}]
tap_ring p 0 0 $nmos_ring_x1 $nmos_ring_y1

# Run the NMOS drain buses above the ring, nd and out below n1
set low_y [expr {$nmos_ring_y1 + 1.2}]
set high_y [expr {$low_y + $bus + $bus_space}]

# Find the mirror region and its centre, on which the pair is centred
set first_mirror [lindex [lindex $nmos_row 1] 0]
set last_mirror [lindex [lindex $nmos_row [expr {2 * $mirror_nf}]] 0]
set first_stage [lindex [lindex $nmos_row [expr {2 * $mirror_nf + 1}]] 0]
set last_stage [lindex [lindex $nmos_row end-1] 0]
lassign [bbox $first_mirror] mirror_x0
lassign [bbox $last_mirror] - - mirror_x1
lassign [bbox $first_stage] stage_x0
lassign [bbox $last_stage] - - stage_x1
set centre [expr {($mirror_x0 + $mirror_x1) / 2.0}]

# Place the pair rows, centred on the mirror
set row_width -$pair_space
foreach entry $pair_row(0) {
    set row_width [expr {$row_width + [width [lindex $entry 0]] + $pair_space}]
}
set pair_ring_x0 [expr {$centre - $row_width / 2.0 - $ring_margin}]
set pair_ring_x1 [expr {$centre + $row_width / 2.0 + $ring_margin}]
set pair_ring_y0 [expr {$high_y + $bus / 2.0 + 1.6}]
set row_y(0) [expr {$pair_ring_y0 + $ring_margin}]
set row_y(1) [expr {$row_y(0) + [height pd0l] + $channel}]
foreach row {0 1} {
    set x [expr {$pair_ring_x0 + $ring_margin}]
    foreach entry $pair_row($row) {
        set name [lindex $entry 0]
        place $name $x $row_y($row)
        set x [expr {$x + [width $name] + $pair_space}]
    }
}
set pair_ring_y1 [expr {$row_y(1) + [height pd1l] + $ring_margin}]
tap_ring n $pair_ring_x0 $pair_ring_y0 $pair_ring_x1 $pair_ring_y1
rect nwell $pair_ring_x0 $pair_ring_y0 $pair_ring_x1 $pair_ring_y1

# Run cs and out between the pair and the unit row, cs below
set cs_y [expr {$pair_ring_y1 + 1.0}]
set out_y [expr {$cs_y + $bus + $bus_space}]

# Place the unit row, centred on the pair
set unit_width -$unit_space
foreach entry $unit_row {
    set unit_width [expr {$unit_width + [width [lindex $entry 0]] + $unit_space}]
}
set unit_ring_x0 [expr {$centre - $unit_width / 2.0 - $ring_margin}]
set unit_ring_x1 [expr {$centre + $unit_width / 2.0 + $ring_margin}]
set unit_ring_y0 [expr {$out_y + $bus / 2.0 + 1.4}]
set unit_y [expr {$unit_ring_y0 + $ring_margin}]
set x [expr {$unit_ring_x0 + $ring_margin}]
foreach entry $unit_row {
    set name [lindex $entry 0]
    place $name $x $unit_y
    set x [expr {$x + [width $name] + $unit_space}]
}
set unit_ring_y1 [expr {$unit_y + [height ud_l] + $ring_margin}]
tap_ring n $unit_ring_x0 $unit_ring_y0 $unit_ring_x1 $unit_ring_y1
rect nwell $unit_ring_x0 $unit_ring_y0 $unit_ring_x1 $unit_ring_y1
set vbp_y [expr {$unit_ring_y1 + 1.0}]
set vdd_y [expr {$vbp_y + $bus + $bus_space}]

# Place the Miller capacitor block beside the second stage, above the NMOS buses
set cc_pitch [expr {[width xcc1] + $cc_space}]
set cc_x0 [expr {$pair_ring_x1 + 3.0}]
set cc_y0 [expr {$high_y + $bus / 2.0 + 3.6}]
for {set index 0} {$index < $cc_units} {incr index} {
    set column [expr {$index % $cc_columns}]
    set line [expr {$index / $cc_columns}]
    place xcc[expr {$index + 1}] [expr {$cc_x0 + $column * $cc_pitch}] [expr {$cc_y0 + $line * $cc_pitch}]
}
puts "kite_ota: devices placed"

# Wire the NMOS row
# Sources go down to the ring on metal1, drains up to their buses on metal2.
foreach entry $nmos_row {
    lassign $entry name kind
    lassign [terminal $name S] s_x s_y
    vwire metal1 $s_x 0 $s_y 1.0
    if {$kind eq "dummy"} {
        tie_dummy $name
        continue
    }
    lassign [terminal $name D] d_x d_y
    set bus_y [expr {$kind eq "b" ? $high_y : $low_y}]
    vwire metal2 $d_x $d_y [expr {$bus_y + 0.3}] 0.3
    via 2 $d_x $bus_y 0.2 [expr {$bus - 0.2}]
}
hwire metal3 [expr {$mirror_x0 - 0.5}] $mirror_x1 $low_y $bus
hwire metal3 [expr {$mirror_x0 - 0.5}] [expr {$stage_x1 + 0.5}] $high_y $bus
hwire metal3 [expr {$stage_x0 - 0.2}] [expr {$stage_x1 + 0.5}] $low_y $bus

# Run gate buses across the middle of the row, nd on the mirror and n1 on the second stage
lassign [terminal $first_mirror G] - gate_y
lassign [terminal $last_mirror G] mirror_gate_x
lassign [terminal $last_stage G] stage_gate_x
hwire metal3 $mirror_x0 [expr {$mirror_gate_x + 0.5}] $gate_y 1.0
hwire metal3 $stage_x0 [expr {$stage_gate_x + 0.5}] $gate_y 1.0
foreach entry $nmos_row {
    lassign $entry name kind
    if {$kind eq "dummy"} {
        continue
    }
    lassign [terminal $name G] g_x g_y
    via 2 $g_x $g_y 0.2 0.8
}

# Wire the pair
# Rows carry three buses over their diffusion: cs next to the channel, then the two
# drains, in opposite order in the two rows.
set pair_bus_w 2.4
foreach row {0 1} {
    lassign [terminal [lindex [lindex $pair_row($row) 1] 0] S1] - mid_y
    set half [expr {$pair_finger / 2.0}]
    set slot [expr {($pair_finger - 0.8) / 3.0}]
    if {$row == 0} {
        set near [expr {$mid_y + $half - 0.4 - $slot / 2.0}]
        set step [expr {-$slot}]
        set order {cs nd n1}
    } else {
        set near [expr {$mid_y - $half + 0.4 + $slot / 2.0}]
        set step $slot
        set order {cs n1 nd}
    }
    foreach net $order index {0 1 2} {
        set pair_bus($row,$net) [expr {$near + $index * $step}]
        hwire metal3 $pair_ring_x0 $pair_ring_x1 $pair_bus($row,$net) $pair_bus_w
    }
}

# Run the inputs in the channel, inn below inp
set channel_y0 [expr {$row_y(0) + [height pd0l]}]
set inn_y [expr {$channel_y0 + 1.0}]
set inp_y [expr {$channel_y0 + $channel - 1.0}]
set input_x0 [expr {$pair_ring_x0 - 2.0}]
hwire metal3 $input_x0 [expr {$pair_ring_x1 - $ring_margin}] $inn_y 0.5
hwire metal3 $input_x0 [expr {$pair_ring_x1 - $ring_margin}] $inp_y 0.5

foreach row {0 1} {
    foreach entry $pair_row($row) {
        lassign $entry name kind
        lassign [bbox $name] x0 y0 x1 y1
        if {$kind eq "dummy"} {
            tie_dummy $name
            via 2 [expr {($x0 + $x1) / 2.0}] $pair_bus($row,cs) 0.2 [expr {$pair_bus_w - 0.3}]
            continue
        }
        set drain [expr {$kind eq "a" ? "n1" : "nd"}]

        # Connect sources and drains, alternating from a drain at the left
        lassign [terminal $name D0] first_x
        lassign [terminal $name S1] second_x
        set pitch [expr {$second_x - $first_x}]
        for {set index 0} {$index <= $pair_unit_nf} {incr index} {
            set contact_x [expr {$first_x + $index * $pitch}]
            set net [expr {$index % 2 == 0 ? $drain : "cs"}]
            set bus_y $pair_bus($row,$net)
            rect metal2 [expr {$contact_x - 0.15}] [expr {$bus_y - $pair_bus_w / 2.0}] \
                [expr {$contact_x + 0.15}] [expr {$bus_y + $pair_bus_w / 2.0}]
            via 2 $contact_x $bus_y 0.2 [expr {$pair_bus_w - 0.3}]
        }

        # Take the gate strip to its input, offset so that the two rows' stubs never meet
        lassign [terminal $name G] - g_y
        set input_y [expr {$kind eq "a" ? $inp_y : $inn_y}]
        set stub_x [expr {($x0 + $x1) / 2.0 + ($row == 0 ? 1.2 : -1.2)}]
        vwire metal2 $stub_x $g_y [expr {$input_y + ($row == 0 ? 0.25 : -0.25)}] 0.3
        via 2 $stub_x $input_y 0.2 0.3
    }
}

# Join the ring and both rows' cs buses at both ends, and take cs up to the tail
foreach ring_x [list $pair_ring_x0 $pair_ring_x1] strap_x [list [expr {$pair_ring_x0 + 0.6}] [expr {$pair_ring_x1 - 0.6}]] {
    foreach row {0 1} {
        ring_via $ring_x $pair_bus($row,cs)
        via 2 $ring_x $pair_bus($row,cs)
        via 3 $strap_x $pair_bus($row,cs) 0.6 [expr {$pair_bus_w - 0.4}]
    }
    vwire metal4 $strap_x [expr {$pair_bus(0,cs) - 1.0}] [expr {$cs_y + $bus / 2.0}] $strap
    via 3 $strap_x $cs_y 0.6 [expr {$bus - 0.2}]
}
hwire metal3 $pair_ring_x0 $pair_ring_x1 $cs_y $bus

# Strap n1 and nd from the pair down to the mirror, either side of the centre
set n1_x [expr {$centre - 1.5}]
set nd_x [expr {$centre + 1.5}]
set strap_top [expr {max($pair_bus(1,n1), $pair_bus(1,nd)) + $pair_bus_w / 2.0}]
vwire metal4 $n1_x $high_y $strap_top $strap
vwire metal4 $nd_x $gate_y $strap_top $strap
foreach row {0 1} {
    via 3 $n1_x $pair_bus($row,n1) 0.6 [expr {$pair_bus_w - 0.4}]
    via 3 $nd_x $pair_bus($row,nd) 0.6 [expr {$pair_bus_w - 0.4}]
}
via 3 $n1_x $high_y 0.6 [expr {$bus - 0.2}]
via 3 $nd_x $low_y 0.6 [expr {$bus - 0.2}]
via 3 $nd_x $gate_y 0.6 0.8

# Wire the unit row
# Drains go down to cs or out, sources and gates up to vdd and vbp.
foreach entry $unit_row {
    lassign $entry name kind
    lassign [terminal $name S] s_x s_y
    vwire metal2 $s_x $s_y [expr {$vdd_y + 0.3}] 0.3
    via 2 $s_x $vdd_y 0.2 [expr {$bus - 0.2}]
    if {$kind eq "dummy"} {
        tie_dummy $name
        continue
    }
    lassign [terminal $name D] d_x d_y
    set bus_y [expr {$kind eq "a" ? $cs_y : $out_y}]
    vwire metal2 $d_x $d_y [expr {$bus_y - 0.3}] 0.3
    via 2 $d_x $bus_y 0.2 [expr {$bus - 0.2}]
    lassign [terminal $name G] g_x g_y
    vwire metal2 $g_x $g_y [expr {$vbp_y + 0.3}] 0.3
    via 2 $g_x $vbp_y 0.2 [expr {$bus - 0.2}]
}
set supply_x0 [expr {$pair_ring_x0 - 2.0}]
hwire metal3 $supply_x0 $unit_ring_x1 $vbp_y $bus
hwire metal3 $supply_x0 $unit_ring_x1 $vdd_y $bus

# Tie the unit ring to vdd beyond the row's left end
set tie_x [expr {$unit_ring_x0 + 0.6}]
ring_via $tie_x $unit_ring_y1
vwire metal2 $tie_x $unit_ring_y1 [expr {$vdd_y + 0.3}] 0.3
via 2 $tie_x $vdd_y 0.2 [expr {$bus - 0.2}]

# Take out from the loads to the left edge of the nearest capacitor row
set cc_lines [expr {($cc_units + $cc_columns - 1) / $cc_columns}]
set cc_row [expr {int(round(($out_y - $cc_y0 - $cc_pitch / 2.0) / $cc_pitch))}]
set cc_row [expr {max(0, min($cc_lines - 1, $cc_row))}]
lassign [bbox xcc[expr {$cc_row * $cc_columns + 1}]] left_x0 left_y0 left_x1 left_y1
set tab_x [expr {$left_x0 - 1.5}]
set tab_y [expr {($left_y0 + $left_y1) / 2.0}]
hwire metal3 [expr {$unit_ring_x0 + $ring_margin}] $tab_x $out_y $bus
via 3 $tab_x $out_y 0.6 0.6
vwire metal4 $tab_x $out_y $tab_y $strap
rect metal5 [expr {$tab_x - 0.5}] [expr {$tab_y - 1.0}] [expr {$left_x0 + 0.1}] [expr {$tab_y + 1.0}]
via 4 $tab_x $tab_y 0.6 0.6

# Wire the capacitor block
# Bottom plates (out) and top plates (n1) are bridged to their neighbours.
for {set index 0} {$index < $cc_units} {incr index} {
    set column [expr {$index % $cc_columns}]
    set line [expr {$index / $cc_columns}]
    lassign [bbox xcc[expr {$index + 1}]] x0 y0 x1 y1
    set mid_x [expr {($x0 + $x1) / 2.0}]
    set mid_y [expr {($y0 + $y1) / 2.0}]
    if {$column < $cc_columns - 1 && $index + 1 < $cc_units} {
        hwire metal5 [expr {$x1 - 0.2}] [expr {$x1 + $cc_space + 0.2}] $mid_y 4.0
        hwire metal6 [expr {$x1 - 1.0}] [expr {$x1 + $cc_space + 1.0}] $mid_y 4.0
    }
    if {$index + $cc_columns < $cc_units} {
        vwire metal5 $mid_x [expr {$y1 - 0.2}] [expr {$y1 + $cc_space + 0.2}] 4.0
        vwire metal6 $mid_x [expr {$y1 - 1.0}] [expr {$y1 + $cc_space + 1.0}] 4.0
    }
}

# Take n1 from the second stage's gate bus up through an island below the block to the top plates
lassign [bbox xcc1] x0 y0 x1 y1
set island_x [expr {$stage_x0 + 2.0}]
set island_y [expr {$y0 - 2.4}]
set plate_x [expr {max($x0 + 2.0, min($x1 - 2.0, $island_x))}]
vwire metal4 $island_x $gate_y [expr {$island_y - 0.6}] $strap
via 3 $island_x $gate_y 0.6 0.8
via 3 $island_x $high_y 0.6 [expr {$bus - 0.2}]
via 4 $island_x [expr {$island_y - 0.8}] 0.6 0.3
rect metal5 [expr {$island_x - 0.6}] [expr {$island_y - 1.2}] [expr {$island_x + 0.6}] [expr {$island_y + 0.6}]
via 5 $island_x $island_y 0.62 0.62
hwire metal6 [expr {min($island_x, $plate_x) - 1.0}] [expr {max($island_x, $plate_x) + 1.0}] $island_y 2.0
vwire metal6 $plate_x [expr {$island_y - 1.0}] [expr {$y0 + 2.0}] 2.0

# Take out from the second stage's drains up to the first unit's bottom plate, clear of the island
set out_x [expr {max($x0 + 2.0, $island_x + 3.5, min($x1 - 2.0, ($x0 + $x1) / 2.0))}]
set drop_x [expr {max($stage_x0 + 5.0, min($stage_x1 - 1.5, $out_x))}]
set tab_y [expr {$y0 - 1.2}]
rect metal5 [expr {$out_x - 1.5}] [expr {$tab_y - 0.6}] [expr {$out_x + 1.5}] [expr {$y0 + 0.1}]
vwire metal4 $drop_x $low_y $tab_y $strap
hwire metal4 $drop_x $out_x $tab_y $strap
via 3 $drop_x $low_y 0.6 [expr {$bus - 0.2}]
via 4 $out_x $tab_y 0.6 0.6
puts "kite_ota: wired"

# Label the ports on metal in the top cell
pin inp metal3 [expr {$input_x0 + 0.2}] $inp_y 1
pin inn metal3 [expr {$input_x0 + 0.2}] $inn_y 2
pin out metal3 [expr {$stage_x1 + 0.3}] $low_y 3
pin vbp metal3 [expr {$supply_x0 + 0.2}] $vbp_y 4
pin vdd metal3 [expr {$supply_x0 + 0.2}] $vdd_y 5
rect metal1 1.0 -0.2 1.4 0.2
pin vss metal1 1.2 0 6

# Check and write
finish kite_ota
quit -noprompt
