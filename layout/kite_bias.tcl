# kite_bias layout

# Set the spacings
set ring_margin 1.5
set device_gap 1.7
set track_pitch 0.8
set track_width 0.3
set stub_width 0.3
set via_offset 0.55
set wire_clearance 0.51

puts "kite_bias: start"
file delete -force kite_bias.mag
load kite_bias -force

source [file join [file dirname [info script]] helpers.tcl]

# Generate the lower rows
# Devices keep only the generator's Metal1 and get their vias here, because on a narrow device
# the generator's vias come within 0.18 um of the gate contact. Dummies keep the generator's
# vias, which tie_dummy shorts on Metal2.
set plain {viagate 0 viasrc 0 viadrn 0}
set gate_top [concat {topc 1 botc 0} $plain]

gen sg13_lv_nmos xdiv w 2 l 80 nf 1 {*}$gate_top
gen sg13_lv_nmos xdivs w 2 l 80 nf 1 {*}$gate_top

gen sg13_lv_nmos xreps w 0.3 l 60 nf 1 {*}$gate_top
gen sg13_lv_nmos xlss w 0.3 l 40 nf 1 {*}$gate_top
gen sg13_lv_nmos xtn w 1 l 40 nf 1 {*}$gate_top

# Generate the core row
# xm1 sits among the four xm2 copies, with a dummy at each end.
gen sg13_lv_nmos xrepf w 0.15 l 4 nf 1 {*}$gate_top
gen sg13_lv_nmos xlsh w 0.5 l 4 nf 1 {*}$gate_top
gen sg13_lv_nmos xbsw w 0.5 l 2 nf 1 {*}$gate_top
set core_row {xrepf xlsh xbsw}
set mirror_row {}
gen sg13_lv_nmos mirror_left w 10 l 4 nf 2 topc 1 botc 0 conn_gates 1
lappend mirror_row mirror_left
foreach name {xm2a xm2b xm1 xm2c xm2d} {
    gen sg13_lv_nmos $name w 10 l 4 nf 2 topc 1 botc 0 conn_gates 1 {*}$plain
    lappend mirror_row $name
}
gen sg13_lv_nmos mirror_right w 10 l 4 nf 2 topc 1 botc 0 conn_gates 1
lappend mirror_row mirror_right
gen sg13_lv_nmos cascode_left w 2 l 1 nf 1
gen sg13_lv_nmos xcd w 2 l 1 nf 1 {*}$gate_top
gen sg13_lv_nmos xcs w 2 l 1 nf 1 {*}$gate_top
gen sg13_lv_nmos cascode_right w 2 l 1 nf 1
gen rhigh xr w 1 l 55 bar 0 guard 0
turn xr
gen sg13_lv_nmos xn3 w 1 l 4 nf 1 {*}$gate_top
gen sg13_lv_nmos xsen w 1 l 4 nf 1 {*}$gate_top
gen sg13_lv_nmos xinj w 0.15 l 1 nf 1 {*}$gate_top
gen sg13_lv_nmos xinjs w 0.15 l 1 nf 1 {*}$gate_top
gen sg13_lv_nmos xi1n w 0.5 l 0.5 nf 1 {*}$gate_top
gen sg13_lv_nmos xi2n w 1 l 0.5 nf 1 {*}$gate_top

# Generate the PMOS row, gate contacts below
set gate_bottom [concat {topc 0 botc 1} $plain]
gen sg13_lv_pmos xrepd w 0.25 l 4 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xbst w 5 l 5 nf 10 conn_gates 1 {*}$gate_bottom
gen sg13_lv_pmos xsup w 0.15 l 50 nf 1 {*}$gate_bottom
gen sg13_lv_pmos source_left w 2 l 2 nf 1
gen sg13_lv_pmos xp1 w 2 l 2 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xp2 w 2 l 2 nf 1 {*}$gate_bottom
gen sg13_lv_pmos source_right w 2 l 2 nf 1
gen sg13_lv_pmos xp3 w 1.8 l 2 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xtp w 0.5 l 1 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xfb w 0.15 l 1 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xi1p w 0.5 l 0.5 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xi2p w 2 l 0.5 nf 1 {*}$gate_bottom

# Generate the divider array and the replica array
# Fingers of one size share a well: xtgt and xchg lead the 0.5 um array, xpd's 100 fingers
# fill five rows of 20 above them, and xrep's 220 halves fill eleven rows of 20.
set array_gate [concat {topc 1 botc 0 conn_gates 1} $plain]
gen sg13_lv_pmos xtgt w 0.5 l 5 nf 1 {*}$array_gate
gen sg13_lv_pmos xchg w 0.5 l 5 nf 10 {*}$array_gate
set divider_rows 5
for {set row 1} {$row <= $divider_rows} {incr row} {
    gen sg13_lv_pmos xpd_$row w 0.5 l 5 nf 20 {*}$array_gate
}
set replica_rows 11
for {set row 1} {$row <= $replica_rows} {incr row} {
    gen sg13_lv_pmos xrep_$row w 0.15 l 8 nf 20 {*}$gate_top
}
puts "kite_bias: devices generated"

# Place the lower rows and the core row
set left 3.0
set lower_y $ring_margin
place_row {xdiv xdivs} [expr {$left + 1.0}] $lower_y bottom 1.0
set long_y [expr {$lower_y + [height xdiv] + 1.4}]
place_row {xreps xlss xtn} $left $long_y bottom 2.0
set long_top [expr {$long_y + [height xtn]}]

set low_nets {trip vbn pdiv vss res vpr repg}
set low_first [expr {$long_top + 1.0}]
set low_last [channel low $low_first $low_nets]

set core_top [expr {$low_last + 1.2 + [height xm1]}]
set x [place_row $core_row $left $core_top top $device_gap]
set x [place_row $mirror_row [expr {$x + $device_gap}] $core_top top 0.8]
set x [place_row {cascode_left xcd xcs cascode_right} [expr {$x + $device_gap}] $core_top top $device_gap]
set x [place_row {xr} [expr {$x + 2.0}] [expr {$core_top - 2.0}] top 0]
set core_right [place_row {xn3 xsen xinj xinjs xi1n xi2n} [expr {$x + 2.0}] $core_top top $device_gap]

set high_nets {por porb trip vss inj pair mid rep repg repd vpr kick cas vbp vbn boost pdiv ramp vdd}
set high_first [expr {$core_top + 1.2}]
set high_last [channel high $high_first $high_nets]
puts "kite_bias: lower rows placed"

# Place the PMOS row inside the vdd well
set well_y0 [expr {$high_last + 1.4}]
set pmos_y [expr {$well_y0 + $ring_margin}]
set pmos_right [place_row {xrepd xbst xsup source_left xp1 xp2 source_right xp3 xtp xfb xi1p xi2p} [expr {$left + 1.0}] $pmos_y bottom $device_gap]
set pmos_top $pmos_y
foreach name {xrepd xbst xsup source_left xp1 xp2 source_right xp3 xtp xfb xi1p xi2p} {
    lassign [bbox $name] - - - y1
    set pmos_top [expr {max($pmos_top, $y1)}]
}

# Wire the lower rows
wire_device xdiv 1 {0 pdiv:up G vbn:up} low low
wire_device xdivs 1 {G vbn:up} low low
wire_device xreps 1 {0 repg:up 1 vss:up G vpr:up} low low
wire_device xlss 1 {0 vpr:up 1 vss:up G vbn:up} low low
wire_device xtn 1 {0 trip:up 1 vss:up G vbn:up} low low

# Join tap between the divider halves and take the lower half's source to the ring
lassign [lindex [contacts xdiv 1] 1] tap_x0 tap_y
lassign [lindex [contacts xdivs 1] 0] tap_x1
rect metal1 $tap_x0 [expr {$tap_y - 0.15}] $tap_x1 [expr {$tap_y + 0.15}]
lassign [lindex [contacts xdivs 1] 1] source_x source_y
vwire metal1 $source_x 0 $source_y 0.26

# Wire the core row
wire_device xrepf 1 {0 repd:up 1 repg:up G rep:up} low high
wire_device xlsh 1 {0 vdd:up 1 vpr:up G rep:up} low high
wire_device xbsw 1 {0 rep:up 1 boost:up G por:up} low high
wire_device xm2a 2 {0 mid:up 1 res:down 2 mid:up G pair:up} low high
wire_device xm2b 2 {0 mid:up 1 res:down 2 mid:up G pair:up} low high
wire_device xm1 2 {0 pair:up 1 vss:down 2 pair:up G pair:up} low high
wire_device xm2c 2 {0 mid:up 1 res:down 2 mid:up G pair:up} low high
wire_device xm2d 2 {0 mid:up 1 res:down 2 mid:up G pair:up} low high
foreach name {mirror_left mirror_right cascode_left cascode_right} {
    tie_dummy $name
    lassign [bbox $name] x0 y0 x1 y1
    stub low vss [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 0.2}]
}
wire_device xcd 1 {0 cas:up 1 pair:up G cas:up} low high
wire_device xcs 1 {0 vbp:up 1 mid:up G cas:up} low high
foreach label {R1 R2} net {res vss} {
    lassign [terminal xr $label] x y
    stub low $net $x $y
}
wire_device xn3 1 {0 vbn:up 1 vss:up G vbn:up} low high
wire_device xsen 1 {0 kick:up 1 vss:up G vbn:up} low high
wire_device xinj 1 {0 vbp:up 1 inj:up G kick:up} low high
wire_device xinjs 1 {0 inj:up 1 vss:up G kick:up} low high
wire_device xi1n 1 {0 porb:up 1 vss:up G trip:up} low high
wire_device xi2n 1 {0 por:up 1 vss:up G porb:up} low high

# Wire the PMOS row
wire_device xrepd 1 {0 repd:down 1 vdd:down G repd:down} high high
set terminals {}
for {set index 0} {$index <= 10} {incr index} {
    lappend terminals $index [expr {$index % 2 == 0 ? "boost:down" : "vdd:down"}]
}
wire_device xbst 10 [concat $terminals {G pdiv:down}] high high
wire_device xsup 1 {0 kick:down 1 vbp:down G vbn:down} high high
wire_device xp1 1 {0 vbp:down 1 vdd:down G vbp:down} high high
wire_device xp2 1 {0 cas:down 1 vdd:down G vbp:down} high high
wire_device xp3 1 {0 vbn:down 1 vdd:down G vbp:down} high high
wire_device xtp 1 {0 trip:down 1 vdd:down G ramp:down} high high
wire_device xfb 1 {0 ramp:down 1 vdd:down G trip:down} high high
wire_device xi1p 1 {0 porb:down 1 vdd:down G trip:down} high high
wire_device xi2p 1 {0 por:down 1 vdd:down G porb:down} high high
foreach name {source_left source_right} {
    tie_dummy $name
    lassign [bbox $name] x0 y0 x1 y1
    stub high vdd [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 0.2}]
}
puts "kite_bias: rows wired"

# Place the divider array above the PMOS row, each row's buses below its contacts
set array_x [expr {$left + 2.5}]
set column_x [expr {$array_x - 1.0}]
set lead_y [expr {$pmos_top + 2.2}]
place_centre xtgt $array_x $lead_y 1
lassign [bbox xtgt] - - x1
place_centre xchg [expr {$x1 + 1.0}] $lead_y 10
set row_y(0) $lead_y
for {set row 1} {$row <= $divider_rows} {incr row} {
    set row_y($row) [expr {$lead_y + 1.6 * $row}]
    place_centre xpd_$row $array_x $row_y($row) 20
}
set array_right 0
foreach name [concat xchg [lmap row [lsort -integer [array names row_y]] {expr {$row ? "xpd_$row" : "xtgt"}}]] {
    lassign [bbox $name] - - x1
    set array_right [expr {max($array_right, $x1)}]
}

# Draw the vdd well around the PMOS row and the divider array
set well_x0 $left
set well_x1 [expr {max($pmos_right, $array_right) + $ring_margin}]
set well_y1 [expr {$row_y($divider_rows) + 0.55 + $ring_margin}]
tap_ring n $well_x0 $well_y0 $well_x1 $well_y1
rect nwell $well_x0 $well_y0 $well_x1 $well_y1

# Wire the first row, drains down to their vias and sources to the vdd bus on Metal1
set vdd_bus_y [expr {$lead_y - 1.23}]
set ramp_bus_y [expr {$lead_y - 1.65}]
set drain_via_y [expr {$lead_y - 0.75}]
hwire metal1 $well_x0 [lindex [contacts xchg 10] end 0] $vdd_bus_y 0.3
lassign [lindex [contacts xtgt 1] 0] target_x
lassign [lindex [contacts xtgt 1] 1] target_source_x
vwire metal1 $target_x $lead_y $drain_via_y 0.26
via 1 $target_x $drain_via_y
vwire metal1 $target_source_x $lead_y $vdd_bus_y 0.26
foreach place [contacts xchg 10] index [lsearch -all [lrepeat 11 x] x] {
    lassign $place x
    if {$index % 2 == 0} {
        vwire metal1 $x $lead_y $drain_via_y 0.26
        via 1 $x $drain_via_y
        vwire metal2 $x $drain_via_y $ramp_bus_y 0.3
    } else {
        vwire metal1 $x $lead_y $vdd_bus_y 0.26
    }
}
set ramp_x0 [lindex [contacts xchg 10] 0 0]
set ramp_x1 [lindex [contacts xchg 10] end 0]
hwire metal2 [expr {$ramp_x0 - 0.15}] [expr {$ramp_x1 + 0.15}] $ramp_bus_y 0.3

# Join the first row's gate strips and run them to the pdiv column
lassign [terminal xtgt G] - gate_y
hwire metal1 $column_x [expr {[lindex [contacts xchg 10] 0 0] + 0.5}] $gate_y 0.16
via 1 $column_x $gate_y
set column_y0 $gate_y

# Wire the divider rows, each drain up to the gate strip and each source down to the vdd bus
for {set row 1} {$row <= $divider_rows} {incr row} {
    set places [contacts xpd_$row 20]
    lassign [terminal xpd_$row G] - strip_y
    set bus_y [expr {$row_y($row) - 0.55}]
    hwire metal1 $well_x0 [lindex $places end 0] $bus_y 0.3
    foreach place $places index [lsearch -all [lrepeat 21 x] x] {
        lassign $place x
        if {$index % 2 == 0} {
            vwire metal1 $x $row_y($row) $strip_y 0.26
        } else {
            vwire metal1 $x $row_y($row) $bus_y 0.26
        }
    }
    hwire metal1 $column_x [expr {[lindex $places end 0] + 0.13}] $strip_y 0.16
    via 1 $column_x $strip_y
    set column_y1 $strip_y
}
vwire metal2 $column_x [expr {$column_y0 - 0.15}] [expr {$column_y1 + 0.15}] 0.3
puts "kite_bias: divider array wired"

# Take the divider array's nets to the channel
via_stack 2 3 $column_x $column_y0
jumper pdiv $column_x $column_y0 [track_y high pdiv]
track_reach high pdiv $column_x
via_stack 2 3 $target_x $drain_via_y
pad metal2 $target_x $drain_via_y 0.2 0.2
jumper rep $target_x $drain_via_y [track_y high rep]
track_reach high rep $target_x
set ramp_x [expr {$ramp_x1 + 0.6}]
hwire metal2 $ramp_x1 [expr {$ramp_x + 0.15}] $ramp_bus_y 0.3
via_stack 2 3 $ramp_x $ramp_bus_y
jumper ramp $ramp_x $ramp_bus_y [track_y high ramp]
track_reach high ramp $ramp_x

# Place the replica array in its own well on rep
set replica_y0 [expr {$well_y1 + 3.5}]
for {set row 1} {$row <= $replica_rows} {incr row} {
    set replica_y($row) [expr {$replica_y0 + 2.4 + 2.6 * ($row - 1)}]
    place_centre xrep_$row $array_x $replica_y($row) 20
}
lassign [bbox xrep_1] - - replica_right
set replica_x1 [expr {$replica_right + $ring_margin}]
set replica_y1 [expr {$replica_y($replica_rows) + 0.5 + $ring_margin}]
tap_ring n $well_x0 $replica_y0 $replica_x1 $replica_y1
rect nwell $well_x0 $replica_y0 $replica_x1 $replica_y1

# Wire the replica rows
# The gate strip runs 0.185 um above the contacts, clear of their Metal1. Drains drop through
# a via to the vss bus on Metal2, sources join the rep bus on Metal1, which meets the ring.
set vss_column_x [expr {$replica_x1 + 1.0}]
set gate_column_x [expr {$column_x - 1.0}]
for {set row 1} {$row <= $replica_rows} {incr row} {
    set y $replica_y($row)
    set places [contacts xrep_$row 20]
    hwire metal1 $gate_column_x [expr {[lindex $places end 0] - 0.3}] [expr {$y + 0.3825}] 0.235
    hwire metal1 $well_x0 $replica_x1 [expr {$y - 1.18}] 0.3
    hwire metal2 [expr {[lindex $places 0 0] - 0.15}] [expr {$vss_column_x + 0.15}] [expr {$y - 1.6}] 0.3
    foreach place $places index [lsearch -all [lrepeat 21 x] x] {
        lassign $place x
        if {$index % 2 == 0} {
            vwire metal1 $x $y [expr {$y - 0.7}] 0.26
            via 1 $x [expr {$y - 0.7}]
            vwire metal2 $x [expr {$y - 0.7}] [expr {$y - 1.6}] 0.3
        } else {
            vwire metal1 $x $y [expr {$y - 1.18}] 0.26
        }
    }
    via 1 $gate_column_x [expr {$y + 0.3825}]
}
set first_gate_y [expr {$replica_y(1) + 0.3825}]
set last_gate_y [expr {$replica_y($replica_rows) + 0.3825}]
vwire metal2 $gate_column_x [expr {$first_gate_y - 0.15}] [expr {$last_gate_y + 0.15}] 0.3
vwire metal2 $vss_column_x [expr {$replica_y(1) - 1.75}] [expr {$replica_y($replica_rows) - 1.45}] 0.3
puts "kite_bias: replica array wired"

# Take the replica array's nets to the channel
via_stack 2 3 $gate_column_x $first_gate_y
jumper repg $gate_column_x $first_gate_y [track_y high repg]
track_reach high repg $gate_column_x

# Tie the vdd well's ring to the vdd track
set tie_x [expr {$well_x1 - 0.6}]
ring_via $tie_x $well_y0
stub high vdd $tie_x $well_y0

# Generate and place the capacitor units, two rows of five above the replica well
# The 28 um pitch keeps 1.64 um of TopMetal1 between the top plates of different nets.
set cap_pitch 28.0
set cap_y0 [expr {$replica_y1 + 5.0}]
foreach {name side column line} {
    xrepc1 25 0 0  xrepc2 25 1 0  xrepc3 25 0 1  xrepc4 25 1 1
    xcap1 26 2 0  xcap2 26 3 0  xcap3 26 2 1  xcap4 26 3 1
    xdec 26 4 0
} {
    gen cap_cmim $name w $side l $side
    place $name [expr {$left + $column * $cap_pitch}] [expr {$cap_y0 + $line * $cap_pitch}]
    set cap_at($column,$line) $name
}
puts "kite_bias: capacitors placed"

# Join the bottom plates of every unit on Metal5 and the top plates of each capacitor on TopMetal1
foreach key [array names cap_at] {
    lassign [split $key ,] column line
    set name $cap_at($key)
    lassign [centre $name] x y
    foreach {next_column next_line} [list [expr {$column + 1}] $line $column [expr {$line + 1}]] {
        if {![info exists cap_at($next_column,$next_line)]} {
            continue
        }
        set next $cap_at($next_column,$next_line)
        lassign [centre $next] next_x next_y
        if {$next_line == $line} {
            hwire metal5 $x $next_x $y 4.0
        } else {
            vwire metal5 $x $y $next_y 4.0
        }
        if {[string range $name 0 3] eq [string range $next 0 3]} {
            if {$next_line == $line} {
                hwire metal6 $x $next_x $y 4.0
            } else {
                vwire metal6 $x $y $next_y 4.0
            }
        }
    }
}

# Feed each top plate from an island below its first unit
# The island carries a Via4 from the jumper and a TopVia1 to a TopMetal1 strap into the plate.
proc plate_feed {instance net} {
    lassign [bbox $instance] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set island_y [expr {$y0 - 2.2}]
    rect metal5 [expr {$x - 0.6}] [expr {$island_y - 1.2}] [expr {$x + 0.6}] [expr {$island_y + 0.6}]
    via 4 $x [expr {$island_y - 0.8}]
    via 5 $x $island_y 0.62 0.62
    vwire metal6 $x [expr {$island_y - 1.0}] [expr {$y0 + 2.0}] 2.0
    jumper $net $x [track_y high $net] [expr {$island_y - 0.8}]
    track_reach high $net $x
}
plate_feed xrepc1 rep
plate_feed xcap1 ramp
plate_feed xdec vdd

# Tie the bottom plates to the vss track through the bridge between two units, clear of the MIM
lassign [bbox xrepc1] - y0 x1 y1
lassign [bbox xrepc2] x0
set plate_x [expr {($x1 + $x0) / 2.0}]
set plate_y [expr {($y0 + $y1) / 2.0}]
via 4 $plate_x $plate_y
jumper vss $plate_x [track_y high vss] $plate_y
track_reach high vss $plate_x

# Take the replica well's ring and drains to the channel
set tie_x [expr {$array_x + 1.5}]
ring_via $tie_x $replica_y0
via_stack 2 3 $tie_x $replica_y0
jumper rep $tie_x $replica_y0 [track_y high rep]
track_reach high rep $tie_x
set drain_y [expr {$replica_y(1) - 1.6}]
via_stack 2 3 $vss_column_x $drain_y
jumper vss $vss_column_x $drain_y [track_y high vss]
track_reach high vss $vss_column_x
puts "kite_bias: capacitors wired"

# Draw a substrate ring around the core row
# NMOS in the middle of the cell would sit farther than 20 um from the outer ring.
set core_ring_x0 [expr {$left - 1.0}]
set core_ring_y0 [expr {$low_last + 0.3}]
set core_ring_x1 [expr {$core_right + 1.0}]
set core_ring_y1 [expr {$core_top + 0.6}]
tap_ring p $core_ring_x0 $core_ring_y0 $core_ring_x1 $core_ring_y1
set tie_x [expr {$core_ring_x1 - 0.6}]
ring_via $tie_x $core_ring_y0
stub low vss $tie_x $core_ring_y0

# Join the nets that both channels carry
foreach net $low_nets {
    if {![info exists track_span(high,$net)] || ![info exists track_span(low,$net)]} {
        continue
    }
    lassign $track_span(low,$net) low_x0 low_x1
    lassign $track_span(high,$net) high_x0 high_x1
    set x0 [expr {max($low_x0, $high_x0)}]
    set x1 [expr {min($low_x1, $high_x1)}]
    set x [um [expr {$x0 < $x1 ? ($x0 + $x1) / 2.0 : ($low_x0 + $high_x1) / 2.0}]]
    set x [free_place $net $x [track_y low $net] [track_y high $net]]
    channel_jumper $net $x low high
}

# Draw the outer substrate ring and tie the lower vss track to it
select top cell
lassign [box values] - - cell_x1 cell_y1
set outer_x1 [expr {$cell_x1 + $ring_margin}]
set outer_y1 [expr {$cell_y1 + $ring_margin}]
tap_ring p 0 0 $outer_x1 $outer_y1
set vss_y [track_y low vss]
ring_via 0 $vss_y
via 2 0 $vss_y
track_reach low vss 0

draw_tracks

# Label the ports on the channel's tracks
foreach net {vbp vbn vpr por vdd vss} index {1 2 3 4 5 6} {
    lassign $track_span(high,$net) x0
    pin $net metal3 $x0 [track_y high $net] $index
}

finish kite_bias
quit -noprompt
