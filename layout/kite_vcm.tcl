# kite_vcm layout

# Set the device sizes as in spice/kite_vcm.sp
# Each divider segment is drawn as two straight halves in series, so that the bank fits under the filter.
# LVS merges every pair back into the schematic's segment.
set res_w 0.5
set upper_half 140
set lower_half 150
set drain_l 85
set filter_side 28.4
set filter_units 5
set filter_mos_w 10
set filter_mos_l 45
set filter_mos_rows 5
set filter_mos_columns 3
set decouple_side 20
set decouple_units 4

# Set the spacings
set res_pitch 1.6
set mim_gap 0.6
set edge 1.5

puts "kite_vcm: start"
file delete -force kite_vcm.mag
load kite_vcm -force
snap internal

source [file join [file dirname [info script]] helpers.tcl]

# Place the decoupling units
lassign [mim_block xcd $decouple_side $decouple_units 1 $edge $edge $mim_gap] decouple_x0 decouple_y0 decouple_x1 decouple_y1

# The cell keeps the height of the MIM filter block that it once had, 5 x 5 units of 28.4 um, which places
# the bank at the top; the filter is now thick-oxide MOS units in the band between the devices and the bank.
set filter_y0 [expr {$decouple_y1 + $mim_gap}]
set filter_y1 [expr {$filter_y0 + $filter_units * ($filter_side + 1.2 + $mim_gap) - $mim_gap}]

# Generate the divider halves and the drain resistor
# The bank runs from the top down: xr6 to xr1 as halves b and a, then xrd.
set bank {}
foreach segment {6 5 4 3 2 1} {
    set length [expr {$segment >= 4 ? $lower_half : $upper_half}]
    foreach half {b a} {
        gen rhigh xr$segment$half w $res_w l $length bar 0 guard 0 vias 0
        lappend bank xr$segment$half
    }
}
gen rhigh xrd w $res_w l $drain_l bar 0 guard 0 vias 0
lappend bank xrd

# Place the bank level at the right, under the filter's top edge
foreach name $bank {
    turn $name
}
set res_right [expr {$edge + 0.3 + [width xr6b]}]
set cell_w [expr {$res_right + 3.2}]
set cell_h [expr {$filter_y1 + $edge}]
set bank_top [expr {$cell_h - 2.0}]
foreach name $bank index [lsearch -all $bank *] {
    place $name [expr {$res_right - [width $name]}] [expr {$bank_top - $index * $res_pitch - $res_w}]
}
set bank_bottom [expr {$bank_top - ([llength $bank] - 1) * $res_pitch - $res_w}]

# Find both heads of every strip, left and right
proc heads {instance} {
    set ends [lsort -real -index 0 [list [terminal $instance R1] [terminal $instance R2]]]
    return $ends
}
foreach name $bank {
    lassign [heads $name] left($name) right($name)
}

# Join the halves of each segment at the left and the segments at the right
proc link {a b} {
    lassign $a x0 y0
    lassign $b x1 y1
    vwire metal1 $x0 [expr {min($y0, $y1) - 0.15}] [expr {max($y0, $y1) + 0.15}] 0.36
}
foreach segment {1 2 3 4 5 6} {
    link $left(xr${segment}a) $left(xr${segment}b)
}
foreach {lower upper} {xr1b xr2a xr2b xr3a xr4b xr5a xr5b xr6a xr1a xrd} {
    link $right($lower) $right($upper)
}

# Name the divider's inner nodes as in the schematic, so that the extracted cell keeps the nodesets' spelling
foreach {name net} {xr1b top1 xr2b top2 xr4b bottom1 xr5b bottom2} {
    lassign $right($name) x y
    box values [um [expr {$x - 0.05}]]um [um [expr {$y - 0.05}]]um [um [expr {$x + 0.05}]]um [um [expr {$y + 0.05}]]um
    label $net c metal1
}

# Take tap, low and vdd out at the right end on Metal2
set tap_x [expr {$res_right + 0.8}]
set low_x [expr {$res_right + 1.6}]
set vdd_x [expr {$res_right + 2.4}]
foreach {name column} [list xr3b $tap_x xr4a $low_x xr1a $vdd_x] {
    lassign $right($name) x y
    hwire metal1 [expr {$x - 0.15}] [expr {$column + 0.15}] $y 0.3
    via 1 $column $y
    set exit_y($name) $y
}

# Tie the top strip to the ring
lassign $right(xr6b) x y
vwire metal1 $x [expr {$y - 0.15}] $cell_h 0.36

# Generate the filter devices on tap
# Gate strips and sources stay on Metal1, because the generator's gate Metal2 comes within 0.15 um of
# the drain vias on a 0.5 um finger.
set filter_row_units 5
set filter_unit_nf [expr {100 / $filter_row_units}]
for {set row 1} {$row <= $filter_row_units} {incr row} {
    gen sg13_lv_pmos xfr$row w 0.5 l 5 nf $filter_unit_nf conn_gates 1 topc 1 botc 0 viasrc 0 viagate 0
}
gen sg13_lv_pmos xfe w 0.5 l 60 nf 1 topc 1 botc 0 viasrc 0 viagate 0
gen sg13_lv_pmos xfsp w 0.15 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viagate 0 viadrn 0
flip xfe

# Place the tap well rows, xfe and xfsp in the bottom row with the drains that form gate side by side
set tap_x0 3.0
set tap_y0 25.0
set tap_pitch 2.0
set row_x0 [expr {$tap_x0 + 1.8}]
set row_y0 [expr {$tap_y0 + 1.0}]
for {set row 1} {$row <= $filter_row_units} {incr row} {
    place xfr$row $row_x0 [expr {$row_y0 + $row * $tap_pitch}]
}
lassign [bbox xfr1] - - row_x1
place xfsp [expr {$row_x1 - [width xfsp]}] $row_y0
place xfe [expr {$row_x1 - [width xfsp] - 0.8 - [width xfe]}] $row_y0
set tap_x1 [expr {$row_x1 + 2.0}]
set tap_y1 [expr {$row_y0 + $filter_row_units * $tap_pitch + 2.0}]
tap_ring n $tap_x0 $tap_y0 $tap_x1 $tap_y1
rect nwell $tap_x0 $tap_y0 $tap_x1 $tap_y1

# Measure the contact pitch of a 5 um finger
lassign [terminal xfr1 D0] first_x
lassign [terminal xfr1 S1] second_x
set finger_pitch [expr {$second_x - $first_x}]

# Wire the xfr rows: drains on a Metal2 bus, sources down to a Metal1 bus on the well's left side
set spine_x [expr {$tap_x0 + 0.9}]
for {set row 1} {$row <= $filter_row_units} {incr row} {
    lassign [terminal xfr$row D0] d_x d_y
    lassign [terminal xfr$row G] - g_y
    lassign [bbox xfr$row] x0 y0 x1 y1
    set bus_y [expr {$y0 - 0.2}]
    hwire metal2 $spine_x [expr {$d_x + $filter_unit_nf * $finger_pitch + 0.1}] $d_y 0.3
    hwire metal1 $tap_x0 [expr {$d_x + ($filter_unit_nf - 1) * $finger_pitch + 0.15}] $bus_y 0.3
    for {set finger 1} {$finger < $filter_unit_nf} {incr finger 2} {
        set s_x [expr {$d_x + $finger * $finger_pitch}]
        vwire metal1 $s_x [expr {$bus_y - 0.15}] $d_y 0.2
    }
    hwire metal1 [expr {$spine_x - 0.2}] [expr {$x0 + 0.5}] $g_y 0.2
    via 1 $spine_x $g_y
}
lassign [terminal xfr1 D0] - spine_y0
lassign [terminal xfr$filter_row_units G] - spine_y1
vwire metal2 $spine_x [expr {$spine_y0 - 0.15}] [expr {$spine_y1 + 0.15}] 0.3

# Wire the bottom row: sources down to the ring, xfe's gate up to fbias
foreach name {xfe xfsp} {
    lassign [terminal $name S] s_x s_y
    vwire metal1 $s_x $tap_y0 [expr {$s_y + 0.1}] 0.2
}
lassign [terminal xfe G] g_x g_y
lassign [terminal xfr1 D0] - fbias_y
via 1 $g_x $g_y
vwire metal2 $g_x $g_y $fbias_y 0.3

# Join the two drains on gate and drop gate below the well on Metal2
lassign [terminal xfe D] gate_x gate_y
lassign [terminal xfsp D] d_x d_y
hwire metal1 $gate_x [expr {$d_x + 0.1}] $d_y 0.2
set gate_stack_y [expr {$tap_y0 - 8.0}]
vwire metal2 $gate_x [expr {$gate_stack_y - 0.15}] [expr {$gate_y + 0.2}] 0.3

# Take porb from the switch gate out of the well to the right on Metal2
# The via sits above the gate contact, clear of the narrow switch's source and drain metal.
lassign [terminal xfsp G] porb_x porb_y
set porb_y [expr {$porb_y + 0.15}]
via 1 $porb_x $porb_y
hwire metal2 $porb_x [expr {$tap_x1 + 4.0}] $porb_y 0.3

# Generate the follower, its sink and the NMOS switch
gen sg13_lv_nmos xsf w 5 l 1 nf 1 topc 1 botc 0
gen sg13_lv_nmos xsk w 1 l 4 nf 1 topc 0 botc 1
gen sg13_lv_nmos xfsn w 0.15 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
flip xfsn

# Place them below the well, the follower left of the gate drop and the switch right of it
set gate_line_y [expr {$tap_y0 - 3.6}]
set tie_y [expr {$gate_stack_y - 7.0}]
place xsf [expr {$gate_x - 4.0}] 0
lassign [terminal xsf G] xsf_g_x xsf_g_y
shift xsf 0 [expr {$gate_line_y - $xsf_g_y}]
place xfsn [expr {$gate_x + 6.0}] 0
lassign [terminal xfsn S] - fsn_s_y
shift xfsn 0 [expr {$gate_line_y - $fsn_s_y}]
lassign [bbox xsf] xsf_x0 xsf_y0 xsf_x1 xsf_y1
place xsk [expr {$xsf_x0 - 1.0 - [width xsk]}] [expr {$tie_y + 1.2}]

# Join gate: the follower gate, the switch and the drop
lassign [terminal xsf G] xsf_g_x xsf_g_y
lassign [terminal xfsn S] fsn_s_x fsn_s_y
hwire metal1 $xsf_g_x [expr {$fsn_s_x + 0.1}] $gate_line_y 0.2
via 1 $gate_x $gate_line_y

# The filter: thick-oxide NMOS units, gate on gate and the rest on vss, in rows over substrate ties.
# Gate and channel stay on Metal1, so that Metal2 carries each row's gate line.
set band_y0 78.0
set unit_row_pitch 13.0
set unit_col_pitch 47.5
set unit_x0 6.0
set units {}
for {set row 0} {$row < $filter_mos_rows} {incr row} {
    for {set column 0} {$column < $filter_mos_columns} {incr column} {
        set name xfc[expr {$row * $filter_mos_columns + $column + 1}]
        gen sg13_hv_nmos $name w $filter_mos_w l $filter_mos_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
        place $name [expr {$unit_x0 + $column * $unit_col_pitch}] [expr {$band_y0 + $row * $unit_row_pitch}]
        lappend units $name
    }
}
# Tie each row's source and drain down to a substrate bar under the row, which reaches the ring on both sides
set gate_rows {}
for {set row 0} {$row < $filter_mos_rows} {incr row} {
    set bar_y [expr {$band_y0 + $row * $unit_row_pitch - 1.1}]
    tie_bar 2.0 [expr {$cell_w - 2.0}] $bar_y
    hwire metal1 -0.1 [expr {$cell_w + 0.1}] $bar_y 0.16
    set row_units [lrange $units [expr {$row * $filter_mos_columns}] [expr {($row + 1) * $filter_mos_columns - 1}]]
    foreach name $row_units {
        foreach terminal {S D} {
            lassign [terminal $name $terminal] tx ty
            vwire metal1 $tx [expr {$bar_y - 0.08}] $ty 0.3
        }
        lassign [terminal $name G] gx gy
        via 1 $gx $gy
    }
    lassign [terminal [lindex $row_units 0] G] first_x gy
    lassign [terminal [lindex $row_units end] G] last_x
    hwire metal2 [expr {min($first_x, $gate_x) - 0.2}] [expr {max($last_x, $gate_x) + 0.2}] $gy 0.3
    lappend gate_rows $gy
}
puts "kite_vcm: filter of [llength $units] MOS units of $filter_mos_w x $filter_mos_l um"

# Take gate up on TopMetal1 past the devices and down to each row's gate line
stack 2 6 $gate_x $gate_stack_y
vwire metal6 $gate_x [expr {$gate_stack_y - 0.73}] [expr {[lindex $gate_rows end] + 0.73}] 2.0
foreach gy $gate_rows {
    stack 2 6 $gate_x $gy
}

# Tie the substrate under the cluster to the cell ring
tie_bar [expr {$gate_x - 14.0}] [expr {$cell_w - 1.0}] $tie_y
hwire metal1 [expr {$cell_w - 1.2}] $cell_w $tie_y 0.3

# Generate the por inverter, its PMOS in a well of its own on vdd
gen sg13_lv_nmos xfin w 0.15 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
gen sg13_lv_pmos xfip w 0.3 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0

# Place the inverter right of the switch, gates in one column
set inverter_x [expr {$gate_x + 23.0}]
place xfin [expr {$inverter_x - [width xfin] / 2.0}] [expr {$tie_y + 2.5}]
lassign [terminal xfin G] fin_g_x fin_g_y
shift xfin [expr {$inverter_x - $fin_g_x}] 0
lassign [bbox xfin] - - - fin_y1
place xfip [expr {$inverter_x - [width xfip] / 2.0}] [expr {$fin_y1 + 3.0}]
lassign [terminal xfip G] fip_g_x fip_g_y
shift xfip [expr {$inverter_x - $fip_g_x}] 0
lassign [bbox xfip] fip_x0 fip_y0 fip_x1 fip_y1
set vdd_well [list [expr {$fip_x0 - 1.2}] [expr {$fip_y0 - 1.0}] [expr {$fip_x1 + 1.2}] [expr {$fip_y1 + 1.0}]]
tap_ring n {*}$vdd_well
rect nwell {*}$vdd_well
puts "kite_vcm: por inverter placed"

# Join the inverter gates and drains on Metal2 across the well ring
# The PMOS gate via sits below its contact, clear of the drain and source pads.
lassign [terminal xfin G] fin_g_x fin_g_y
lassign [terminal xfip G] fip_g_x fip_g_y
set fip_g_y [expr {$fip_g_y - 0.1}]
foreach {x y} [list $fin_g_x $fin_g_y $fip_g_x $fip_g_y] {
    via 1 $x $y
}
vwire metal2 $inverter_x [expr {$fin_g_y - 0.15}] [expr {$fip_g_y + 0.15}] 0.3
# Shift the drain vias away from the gate contacts for the same reason.
lassign [terminal xfin D] fin_d_x fin_d_y
lassign [terminal xfip D] fip_d_x fip_d_y
set fin_d_y [expr {$fin_d_y - 0.1}]
set fip_d_y [expr {$fip_d_y + 0.1}]
via 1 $fin_d_x $fin_d_y
via 1 $fip_d_x $fip_d_y
vwire metal2 $fin_d_x [expr {$fin_d_y - 0.15}] [expr {$fip_d_y + 0.15}] 0.3
hwire metal2 $fin_d_x [expr {$fip_d_x + 0.15}] $fip_d_y 0.3

# Tie the inverter sources to the substrate bar and the well ring
lassign [terminal xfin S] s_x s_y
vwire metal1 $s_x $tie_y [expr {$s_y + 0.05}] 0.2
lassign [terminal xfip S] s_x s_y
hwire metal1 [expr {$s_x - 0.1}] [lindex $vdd_well 2] [expr {$s_y + 0.05}] 0.2

# Take porb up on Metal3 and over to the switch gate
set porb_x0 [expr {$tap_x1 + 4.0}]
set porb_column [expr {$fin_d_x - 1.0}]
set porb_turn_y [expr {($fin_d_y + $fip_d_y) / 2.0}]
hwire metal2 [expr {$porb_column - 0.15}] $fin_d_x $porb_turn_y 0.3
stack 2 3 $porb_column $porb_turn_y
stack 2 3 $porb_x0 $porb_y
vwire metal3 $porb_column $porb_turn_y [expr {$porb_y + 0.15}] 0.3
hwire metal3 $porb_x0 [expr {$porb_column + 0.15}] $porb_y 0.3

# Tie the switch's drain to the well ring, which is tap
# Leave the drain to the right, because the switch's gate contact metal is wider than its gate.
lassign [terminal xfsn D] d_x d_y
set d_y [expr {$d_y - 0.05}]
hwire metal1 $d_x [expr {$d_x + 0.6}] $d_y 0.2
vwire metal1 [expr {$d_x + 0.5}] [expr {$d_y - 0.1}] $tap_y0 0.2
hwire metal1 $tap_x1 [expr {$d_x + 0.6}] $tap_y0 0.2

# Run por from the bottom edge to the inverter gates and the switch gate, right of the gate cluster
lassign [terminal xfsn G] fsn_g_x fsn_g_y
set fsn_g_y [expr {$fsn_g_y + 0.15}]
via 1 $fsn_g_x $fsn_g_y
set por_y [expr {$tap_y0 - 1.8}]
set por_column [expr {$porb_column - 2.0}]
set por_low_y [expr {$fin_g_y - 1.6}]
vwire metal2 $fsn_g_x [expr {$fsn_g_y - 0.15}] [expr {$por_y + 0.15}] 0.3
hwire metal2 [expr {$fsn_g_x - 0.15}] [expr {$por_column + 0.15}] $por_y 0.3
vwire metal2 $por_column 0.5 [expr {$por_y + 0.15}] 0.3
hwire metal2 [expr {$por_column - 0.15}] [expr {$inverter_x + 0.15}] $por_low_y 0.3
vwire metal2 $inverter_x [expr {$por_low_y - 0.15}] $fin_g_y 0.3

# Bring tap and vdd down the right edge to the tap well and the inverter well
set tap_line_y [expr {$tap_y0 + 5.0}]
vwire metal2 $tap_x [expr {$tap_line_y - 0.15}] $exit_y(xr3b) 0.3
hwire metal2 $tap_x1 $tap_x $tap_line_y 0.3
ring_via $tap_x1 $tap_line_y
lassign $vdd_well - - vdd_well_x1 vdd_well_y1
vwire metal2 $vdd_x [expr {$vdd_well_y1 - 0.15}] $exit_y(xr1a) 0.3
hwire metal2 $vdd_well_x1 $vdd_x $vdd_well_y1 0.3
ring_via $vdd_well_x1 $vdd_well_y1

# Join vcm below the follower and take it up to the decoupling units
lassign [terminal xsf S] s_x s_y
lassign [bbox xsf] xsf_x0 xsf_y0 xsf_x1 xsf_y1
set vcm_y [expr {$xsf_y0 - 1.0}]
set vcm_x [expr {$decouple_x1 + 3.5}]
vwire metal2 $s_x [expr {$vcm_y - 0.15}] [expr {$xsf_y0 + 0.75}] 0.3
hwire metal2 [expr {$vcm_x - 0.2}] [expr {$s_x + 0.15}] $vcm_y 0.3
lassign [terminal xsk D] d_x d_y
vwire metal2 $d_x [expr {$d_y - 0.15}] $vcm_y 0.3
stack 2 6 $vcm_x $vcm_y
hwire metal6 [expr {$decouple_x1 - 2.0}] [expr {$vcm_x + 0.73}] $vcm_y 2.0

# Leave the sink's source to the right, clear of its gate contact
lassign [terminal xsk S] s_x s_y
rect metal1 $s_x $tie_y [expr {$s_x + 0.45}] [expr {$s_y + 0.15}]

# Bring drain from the drain resistor's far end down on Metal3 to the follower
lassign $left(xrd) drain_x drain_top
lassign [terminal xsf D] d_x d_y
set drain_y [expr {$xsf_y1 - 1.5}]
stack 1 3 $drain_x $drain_top
vwire metal3 $drain_x $drain_y [expr {$drain_top + 0.15}] 0.3
hwire metal3 [expr {$drain_x - 0.15}] $d_x $drain_y 0.3
via 2 $d_x $drain_y

# Place the tap diode under the right end of the bank, between the tap and low lines
gen sg13_lv_nmos xnd w 2 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0
place xnd [expr {$res_right - 6.0}] [expr {$bank_bottom - 2.0 - [height xnd]}]
lassign [terminal xnd D] d_x d_y
lassign [terminal xnd G] g_x g_y
lassign [terminal xnd S] s_x s_y
rect metal1 [expr {$d_x - 0.15}] $d_y [expr {$g_x - 0.2}] [expr {$g_y + 0.1}]
hwire metal2 [expr {$g_x - 0.2}] [expr {$tap_x + 0.15}] $g_y 0.3
via 1 $tap_x $g_y
hwire metal1 [expr {$s_x - 0.15}] [expr {$low_x + 0.15}] $s_y 0.3
via 1 $low_x $s_y
vwire metal2 $low_x [expr {$s_y - 0.15}] $exit_y(xr4a) 0.3

# Generate the long NMOS rows, gate contacts on top
gen sg13_lv_nmos xfs w 0.3 l 60 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
gen sg13_lv_nmos xhd w 0.3 l 60 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
gen sg13_lv_nmos xho w 0.3 l 60 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
gen sg13_lv_nmos xdvs w 2 l 80 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
gen sg13_lv_nmos xdv w 2 l 80 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
flip xdv

# Place the rows above the tap well, each above a substrate tie that runs to the ring's left side
set long_rows {xfs xhd xho xdvs xdv}
set long_x0 6.0
set tie_row_y [expr {$tap_y1 + 2.0}]
foreach name $long_rows {
    tie_bar [expr {$long_x0 - 1.0}] [expr {$long_x0 + 1.0 + [width xdv]}] $tie_row_y
    hwire metal1 0 [expr {$long_x0 - 0.9}] $tie_row_y 0.16
    place $name $long_x0 [expr {$tie_row_y + 0.6}]
    set row_tie($name) $tie_row_y
    set tie_row_y [expr {$tie_row_y + 0.6 + [height $name] + 0.9}]
}
tie_bar [expr {$long_x0 - 1.0}] [expr {$long_x0 + 1.0 + [width xdv]}] $tie_row_y
hwire metal1 0 [expr {$long_x0 - 0.9}] $tie_row_y 0.16
set long_y1 $tie_row_y

# Drop the grounded sources to the tie below
foreach name {xfs xhd xho xdvs} {
    lassign [terminal $name S] s_x s_y
    vwire metal1 $s_x $row_tie($name) [expr {$s_y + 0.05}] 0.2
}

# Take fbias from the spine to the sink mirror's drain
lassign [terminal xfs D] d_x d_y
set d_y [expr {$d_y - 0.05}]
hwire metal1 [expr {$spine_x - 0.15}] [expr {$d_x + 0.08}] $d_y 0.2
via 1 $spine_x $d_y
vwire metal2 $spine_x $spine_y1 [expr {$d_y + 0.15}] 0.3

# Join the sink gates on a Metal2 column and tie the diode's drain to its gate
set sink_x [expr {$long_x0 + 2.5}]
foreach name {xfs xhd xho} {
    lassign [terminal $name G] - g_y
    via 1 $sink_x $g_y
}
lassign [terminal xhd D] d_x d_y
lassign [terminal xhd G] - g_y
rect metal1 [expr {$d_x - 0.1}] [expr {$d_y - 0.1}] [expr {$sink_x - 0.4}] [expr {$g_y + 0.1}]

# Join dtap between the two halves of the stack
lassign [terminal xdvs D] d_x d_y
lassign [terminal xdv S] s_x s_y
via 1 $d_x $d_y
via 1 $s_x $s_y
vwire metal2 $d_x [expr {$d_y - 0.15}] [expr {$s_y + 0.15}] 0.3

# Join the vbn gates at the stack's right end
lassign [terminal xdvs G] - vbn_row_y
lassign [terminal xdv G] - g_y
set vbn_x [expr {$long_x0 + [width xdv] - 2.0}]
via 1 $vbn_x $vbn_row_y
via 1 $vbn_x $g_y
vwire metal2 $vbn_x [expr {$vbn_row_y - 0.15}] [expr {$g_y + 0.15}] 0.3
puts "kite_vcm: long NMOS rows placed"

# Generate the mirror on vdd, the output finger at its left end
gen sg13_lv_pmos xpo w 0.5 l 5 nf 1 topc 1 botc 0 viasrc 0 viagate 0
gen sg13_lv_pmos xpm w 0.5 l 5 nf 25 conn_gates 1 topc 1 botc 0 viasrc 0 viagate 0

# Place the vdd well above the NMOS rows, xpo's drain on the sink column
set vdd_x0 [expr {$long_x0 - 1.5}]
set vdd_y0 [expr {$long_y1 + 2.2}]
place xpo 0 [expr {$vdd_y0 + 1.2}]
lassign [terminal xpo D] d_x
shift xpo [expr {$sink_x - $d_x}] 0
lassign [bbox xpo] - - xpo_x1
place xpm [expr {$xpo_x1 + 0.8}] [expr {$vdd_y0 + 1.2}]
lassign [bbox xpm] - xpm_y0 xpm_x1 xpm_y1
set vdd_x1 [expr {$xpm_x1 + 1.5}]
set vdd_y1 [expr {$xpm_y1 + 1.0}]
tap_ring n $vdd_x0 $vdd_y0 $vdd_x1 $vdd_y1
rect nwell $vdd_x0 $vdd_y0 $vdd_x1 $vdd_y1

# Wire the mirror: drains on a Metal2 bus, sources down to a Metal1 bus on the ring, gates joined to the drains
lassign [terminal xpm D0] d_x d_y
lassign [terminal xpm G] - g_y
set bus_y [expr {$xpm_y0 - 0.2}]
hwire metal2 [expr {$d_x - 0.15}] [expr {$d_x + 25 * $finger_pitch + 0.15}] $d_y 0.3
hwire metal1 $vdd_x0 [expr {$d_x + 25 * $finger_pitch + 0.15}] $bus_y 0.3
for {set finger 1} {$finger <= 25} {incr finger 2} {
    vwire metal1 [expr {$d_x + $finger * $finger_pitch}] [expr {$bus_y - 0.15}] $d_y 0.2
}
set mirror_gate_x [expr {$d_x + $finger_pitch / 2.0}]
via 1 $mirror_gate_x $g_y
vwire metal2 $mirror_gate_x $d_y [expr {$g_y + 0.15}] 0.3
lassign [terminal xpo G] xpo_g_x
hwire metal1 $xpo_g_x [expr {$d_x + 1.0}] $g_y 0.2
lassign [terminal xpo S] s_x s_y
vwire metal1 $s_x [expr {$bus_y - 0.15}] $s_y 0.2

# Run the sink column up from the NMOS gates to xpo's drain
lassign [terminal xfs G] - sink_y0
lassign [terminal xpo D] - sink_y1
vwire metal2 $sink_x [expr {$sink_y0 - 0.15}] [expr {$sink_y1 + 0.15}] 0.3

# Take mirror from the stack's drain up to the mirror's drain bus
lassign [terminal xdv D] mirror_x mirror_y
via 1 $mirror_x $mirror_y
vwire metal2 $mirror_x [expr {$mirror_y - 0.15}] [expr {$d_y + 0.15}] 0.3

# Tie the well ring to the vdd line on Metal1, under the tap line
set vdd_tie_y [expr {($vdd_y0 + $vdd_y1) / 2.0}]
hwire metal1 $vdd_x1 [expr {$vdd_x + 0.15}] $vdd_tie_y 0.3
via 1 $vdd_x $vdd_tie_y
puts "kite_vcm: mirror placed"

# Generate the replica in a well of its own on vcm
gen sg13_lv_pmos xrep w 5 l 5 nf 20 conn_gates 1 topc 1 botc 0 viasrc 0 viagate 0

# Place the vcm well above the vdd well
set vcm_x0 $vdd_x0
set vcm_y0 [expr {$vdd_y1 + 3.0}]
lassign [terminal xho D] vsh_x vsh_y
place xrep [expr {$vsh_x + 1.5}] [expr {$vcm_y0 + 1.2}]
lassign [bbox xrep] - rep_y0 rep_x1 rep_y1
set vcm_x1 [expr {$rep_x1 + 1.5}]
set vcm_y1 [expr {$rep_y1 + 1.0}]
tap_ring n $vcm_x0 $vcm_y0 $vcm_x1 $vcm_y1
rect nwell $vcm_x0 $vcm_y0 $vcm_x1 $vcm_y1

# Wire the replica: drains and gates on vsh, sources down to the ring
lassign [terminal xrep D0] d_x d_y
lassign [terminal xrep S1] s1_x
lassign [terminal xrep G] - g_y
set rep_pitch [expr {$s1_x - $d_x}]
set bus_y [expr {$rep_y0 - 0.2}]
hwire metal2 [expr {$vsh_x - 0.15}] [expr {$d_x + 20 * $rep_pitch + 0.15}] $d_y 0.3
hwire metal1 $vcm_x0 [expr {$d_x + 19 * $rep_pitch + 0.15}] $bus_y 0.3
for {set finger 1} {$finger < 20} {incr finger 2} {
    vwire metal1 [expr {$d_x + $finger * $rep_pitch}] [expr {$bus_y - 0.15}] $d_y 0.3
}
set rep_gate_x [expr {$d_x + $rep_pitch / 2.0}]
via 1 $rep_gate_x $g_y
vwire metal2 $rep_gate_x $d_y [expr {$g_y + 0.15}] 0.3

# Run vsh up on Metal3 from the shunt-gate sink to the replica
set vsh_y [expr {$vsh_y - 0.1}]
stack 1 3 $vsh_x $vsh_y
stack 2 3 $vsh_x $d_y
vwire metal3 $vsh_x $vsh_y $d_y 0.3

# Run vcm up on Metal4 from the follower to the replica's ring
stack 1 4 $vcm_x $vcm_y0
vwire metal4 $vcm_x $vcm_y $vcm_y0 0.3
puts "kite_vcm: replica placed"

# Run vbn from the sink's gate to the stack's gates on Metal4
lassign [terminal xsk G] vbn_sink_x vbn_sink_y
set vbn_column [expr {$vcm_x + 7.0}]
# Come up to the sink's gate from below, clear of its drain.
set vbn_low_y [expr {$vbn_sink_y - 0.6}]
hwire metal2 [expr {$vbn_column - 0.15}] [expr {$vbn_sink_x + 0.15}] $vbn_low_y 0.3
vwire metal2 $vbn_sink_x $vbn_low_y $vbn_sink_y 0.3
hwire metal2 [expr {$vbn_x - 0.15}] [expr {$vbn_column + 0.15}] $vbn_row_y 0.3
stack 2 4 $vbn_column $vbn_low_y
stack 2 4 $vbn_column $vbn_row_y
vwire metal4 $vbn_column $vbn_low_y $vbn_row_y 0.3

# Draw the substrate ring around the cell
tap_ring p 0 0 $cell_w $cell_h

# Tie the capacitors' bottom plates to the ring on the left side
set plate_tie_y [expr {($decouple_y0 + $decouple_y1) / 2.0}]
ring_via 0.1 $plate_tie_y
stack 2 5 0.1 $plate_tie_y
rect metal5 -0.1 [expr {$plate_tie_y - 1.0}] [expr {$decouple_x0 + 1.0}] [expr {$plate_tie_y + 1.0}]

# Label the ports
pin vcm metal2 [expr {$vcm_x + 1.0}] $vcm_y 1
pin vsh metal3 $vsh_x [expr {$vsh_y + 2.0}] 2
pin vbn metal2 [expr {$vbn_column + 1.0}] $vbn_low_y 3
pin por metal2 $por_column 1.0 4
pin vdd metal2 $vdd_x [expr {$cell_h / 2.0}] 5
pad metal1 [expr {$cell_w / 2.0}] 0.1 0.2 0.2
pin vss metal1 [expr {$cell_w / 2.0}] 0.1 6

finish kite_vcm
quit -noprompt
