# kite_stimnull layout

# Set the device sizes as in spice/kite_stimnull.sp
# Each side of the pair is six groups of 6 fingers, one group in each of six rows. Each rppd leg is
# drawn as straight segments in series, which LVS merges back into the schematic's resistor.
set pair_w 10
set pair_l 10
set pair_group_nf 6
set pair_rows 6
set sink_w 8
set sink_l 50
set unit_w 2
set unit_l 2
set res_w 0.5
set mirror_segments 20
set mirror_segment_l [expr {1967.0 / $mirror_segments}]
set replica_segments 28
set replica_segment_l [expr {1967.0 / $replica_segments}]
set zero_segments 8
set zero_segment_l [expr {464.0 / $zero_segments}]
set hold_side 29
set delay_side 8

# Set the spacings
set track_pitch 0.65
set track_width 0.3
set stub_width 0.3
set via_offset 0.55
set wire_clearance 0.51
set device_gap 1.7
set ring_margin 1.5
set res_pitch 0.8
set mim_gap 0.6
set edge 1.5

puts "kite_stimnull: start"
file delete -force kite_stimnull.mag
load kite_stimnull -force
snap internal

source [file join [file dirname [info script]] helpers.tcl]

# Draw an upright substrate tie from y0 to y1, as tie_bar draws a level one
proc tie_column {x y0 y1} {
    rect metal1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
    rect psc [expr {$x - 0.08}] [expr {$y0 + 0.3}] [expr {$x + 0.08}] [expr {$y1 - 0.3}]
    rect psd [expr {$x - 0.15}] [expr {$y0 - 0.07}] [expr {$x + 0.15}] [expr {$y1 + 0.07}]
}

# Draw a straight well tie across an n-well
proc well_bar {x0 x1 y} {
    rect metal1 $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect nsc [expr {$x0 + 0.3}] [expr {$y - 0.08}] [expr {$x1 - 0.3}] [expr {$y + 0.08}]
    rect nsd [expr {$x0 - 0.07}] [expr {$y - 0.15}] [expr {$x1 + 0.07}] [expr {$y + 0.15}]
}

# Lay out a channel from its lowest lane upward, each lane a list of nets that share one track height
# Nets in one lane must keep apart along it, which check_lanes confirms once every track is known.
set lane_list {}
proc lanes {name y lanes} {
    global track track_pitch lane_list
    foreach lane $lanes {
        foreach net $lane {
            set track($name,$net) $y
        }
        lappend lane_list [list $name $lane]
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch}]
}

proc check_lanes {} {
    global lane_list track_span
    foreach entry $lane_list {
        lassign $entry name lane
        set spans {}
        foreach net $lane {
            if {[info exists track_span($name,$net)]} {
                lappend spans [concat $track_span($name,$net) $net]
            }
        }
        set spans [lsort -real -index 0 $spans]
        foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
            if {[lindex $b 0] - [lindex $a 1] < 1.2} {
                error "[script_cell]: [lindex $a 2] and [lindex $b 2] meet in one lane of channel $name"
            }
        }
    }
}

# Run a Metal4 line from a Metal3 point at x y0 to y1 where another level takes it, checked as a jumper
proc riser {net x y0 y1} {
    global stub_width
    check_clear jumpers $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $net "riser"
    vwire metal4 $x $y0 $y1 $stub_width
}

# Return the three contacts of a two-finger section, from the labelled first and middle ones
proc section_contacts {name} {
    lassign [terminal $name D0] x0 y0
    lassign [terminal $name S1] x1 y1
    return [list [list $x0 $y0] [list $x1 $y1] [list [expr {2 * $x1 - $x0}] [expr {2 * $y1 - $y0}]]]
}

# Wire a device's terminals to the tracks of one channel above its row
# The gate's via sits 0.15 um above the gate contact, because centred on it, its Metal1 comes within
# 0.18 um of the source and drain contacts of a narrow device. Terminals are given as for wire_device.
proc hook_up {instance nf terminals channel} {
    set places [contacts $instance $nf]
    foreach {terminal target} $terminals {
        lassign [split $target :] net
        if {$terminal eq "G"} {
            lassign [terminal $instance G] x y
            if {$nf > 1} {
                set x [expr {([lindex $places 0 0] + [lindex $places 1 0]) / 2.0}]
            }
            set y [expr {$y + 0.15}]
            via 1 $x $y
            stub $channel $net $x $y
        } else {
            hook_terminal $instance $nf $places $terminal $channel $net
        }
    }
}

# Wire a device of the PMOS row down to the channel below it on Metal4, which no NMOS stub uses
# Each terminal's via stack rises to Metal4 beside the device, and its gate's via sits 0.15 um below
# the gate contact.
proc hook_down {instance nf terminals channel} {
    global stub_width
    set places [contacts $instance $nf]
    foreach {terminal target} $terminals {
        lassign [split $target :] net
        if {$terminal eq "G"} {
            lassign [terminal $instance G] x y
            if {$nf > 1} {
                set x [expr {([lindex $places 0 0] + [lindex $places 1 0]) / 2.0}]
            }
            set y [expr {$y - 0.15}]
            via 1 $x $y
        } else {
            set x [contact_via $nf $places $terminal]
            set y [lindex $places $terminal 1]
        }
        pad metal2 $x $y 0.2 0.2
        stack 2 4 $x $y
        set track_at [track_y $channel $net]
        check_clear jumpers $x $track_at $y $net "drop"
        vwire metal4 $x $track_at $y $stub_width
        via 3 $x $track_at
        track_reach $channel $net $x
    }
}

# Find the lowest and highest y of a list of instances
proc row_extent {names} {
    set y0 1e9
    set y1 -1e9
    foreach name $names {
        lassign [bbox $name] - b - d
        set y0 [expr {min($y0, $b)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $y0 $y1]
}

# Generate the sink row, each section of two 50 um fingers turned upright
# From the left: a dummy, the two stacks' sections alternating about the diode's two halves, and a dummy.
# Ties stand at both ends and after every second section, and every second section is mirrored, so that
# each section's gate strip faces its neighbour's and its other side faces a tie.
set sink_order {xsdl xsa1 xsb1 xsa2 xsb2 xnd1 xnd2 xsb3 xsa3 xsb4 xsa4 xsdr}
array set sink_nets {
    xsa1 {fa sa1} xsa2 {sa2 sa1} xsa3 {sa2 sa3} xsa4 {vss sa3}
    xsb1 {fb sb1} xsb2 {sb2 sb1} xsb3 {sb2 sb3} xsb4 {vss sb3}
    xnd1 {vss vn} xnd2 {vss vn}
}
set plain {viagate 0 viasrc 0 viadrn 0}
foreach name $sink_order {
    if {[info exists sink_nets($name)]} {
        gen sg13_lv_nmos $name w $sink_w l $sink_l nf 2 conn_gates 1 topc 1 botc 0 {*}$plain
    } else {
        gen sg13_lv_nmos $name w $sink_w l $sink_l nf 2 conn_gates 1 topc 1 botc 0
    }
    turn $name
}
gen sg13_lv_nmos xqs w 0.7 l 50 nf 1 topc 1 botc 0 {*}$plain
turn xqs
puts "kite_stimnull: sink row generated"

# Place the sink row on the bottom of the cell
set sink_y0 $edge
set x [expr {$edge + 0.5}]
set ties {}
foreach name $sink_order index [lsearch -all $sink_order *] {
    if {$index % 2 == 0} {
        lappend ties [expr {$x + 0.15}]
        set x [expr {$x + 1.0}]
    } else {
        flip $name
    }
    place $name $x $sink_y0
    set x [expr {$x + [width $name] + ($index % 2 == 0 ? 0.8 : 0.7)}]
}
lappend ties [expr {$x + 0.15}]
set x [expr {$x + 1.0}]
place xqs $x $sink_y0
lassign [bbox xqs] - - sink_right
lassign [bbox xsa1] - - - sink_top
foreach tie_x $ties {
    tie_column $tie_x 0 [expr {$sink_top + 0.2}]
}

# Lay out the sink channel above the row
set c3_y0 [expr {$sink_top + 1.5}]
set c3_last [lanes c3 $c3_y0 {{sa1 sa3} {sb1 sb3} sa2 sb2 fa fb vn vcp}]

# Wire the sections: the outer contacts and the middle one to their tracks, vss sections to their ties
foreach name $sink_order index [lsearch -all $sink_order *] {
    set side [expr {$index % 2 == 0 ? -1 : 1}]
    set tie_x [lindex $ties [expr {($index + 1) / 2}]]
    lassign [section_contacts $name] top middle bottom
    if {![info exists sink_nets($name)]} {
        tie_dummy $name
        lassign $middle cx cy
        hwire metal2 $tie_x $cx $cy 0.4
        ring_via $tie_x $cy
        continue
    }
    lassign $sink_nets($name) outer inner
    lassign $top cx top_y
    lassign $middle - middle_y
    lassign $bottom - bottom_y
    if {$outer eq "vss"} {
        foreach y [list $top_y $bottom_y] {
            hwire metal1 $tie_x $cx $y 0.3
        }
    } else {
        set outer_x [expr {$cx + $side * 2.0}]
        via 1 $outer_x $top_y
        via 1 $outer_x $bottom_y
        stub c3 $outer $outer_x $bottom_y
    }
    set inner_x [expr {$cx - $side * 1.5}]
    via 1 $inner_x $middle_y
    stub c3 $inner $inner_x $middle_y
    lassign [terminal $name G] gx gy
    via 1 $gx $gy
    stub c3 vn $gx $gy
}

# Wire xqs: drain to vcp, gate to vn, source to the tie on its left
lassign [terminal xqs D] dx dy
lassign [terminal xqs G] gx gy
lassign [terminal xqs S] sx sy
via 1 $dx $dy
stub c3 vcp $dx $dy
via 1 $gx $gy
stub c3 vn $gx $gy
hwire metal1 [lindex $ties end] $sx $sy 0.3
puts "kite_stimnull: sink row wired"

# Generate the resistor strips beside the sinks
# From the left: the mirror's legs ra and rb interleaved in common centroid and, 3.2 um apart, the zero
# resistor, whose first strip stands at the right edge under the hold route. The replica rq stands
# beside the pair, where the cell has room for it, in the same orientation and width.
set res_x0 [expr {$sink_right + 2.5}]
set res_top [expr {$sink_top - 0.4}]
set legs(a) {}
set legs(b) {}
set legs(z) {}
set count(a) 0
set count(b) 0
for {set index 0} {$index < 40} {incr index} {
    set kind [expr {($index < 20) == ($index % 2 == 0) ? "a" : "b"}]
    set name xr$kind[incr count($kind)]
    gen rppd $name w $res_w l $mirror_segment_l bar 0 guard 0 vias 0
    place $name [expr {$res_x0 + $index * $res_pitch}] [expr {$res_top - [height $name]}]
    lappend legs($kind) $name
}
set zero_x1 [expr {$res_x0 + 39 * $res_pitch + 3.2 + 7 * $res_pitch}]
for {set index 0} {$index < $zero_segments} {incr index} {
    set name xrz[expr {$index + 1}]
    gen rppd $name w $res_w l $zero_segment_l bar 0 guard 0 vias 0
    place $name [expr {$zero_x1 - $index * $res_pitch}] [expr {$res_top - [height $name]}]
    lappend legs(z) $name
}
puts "kite_stimnull: resistors generated"

# Join a leg's strips in series, the ends of strips 0 and 1 away from its terminals, then 1 and 2, and so on
# rq and the zero resistor join neighbours on Metal1. ra and rb jump each other's strips, ra on
# Metal2 0.8 um beyond the heads and rb on Metal3 at the heads.
proc res_link {kind from to side} {
    lassign $from x0 y
    lassign $to x1
    switch $kind {
        a {
            set link_y [expr {$y + $side * 0.8}]
            foreach x [list $x0 $x1] {
                vwire metal1 $x $y $link_y 0.26
                via 1 $x $link_y
            }
            hwire metal2 $x0 $x1 $link_y 0.3
        }
        b {
            foreach x [list $x0 $x1] {
                stack 1 3 $x $y
            }
            hwire metal3 $x0 $x1 $y 0.3
        }
        default {
            hwire metal1 [expr {min($x0, $x1) - 0.13}] [expr {max($x0, $x1) + 0.13}] $y 0.26
        }
    }
}
proc join_leg {kind names first} {
    set labels [expr {$first eq "R2" ? {R2 R1} : {R1 R2}}]
    for {set index 0} {$index < [llength $names] - 1} {incr index} {
        set label [lindex $labels [expr {$index % 2}]]
        set side [expr {$label eq "R2" ? -1 : 1}]
        res_link $kind [terminal [lindex $names $index] $label] [terminal [lindex $names [expr {$index + 1}]] $label] $side
    }
}
foreach kind {a b z} {
    join_leg $kind $legs($kind) R2
}
lassign [terminal xrz1 R1] hold_x head_y
lassign [terminal xrz8 R1] holdc_x

# Place the hold capacitor over the resistor block, six units with their bottom plates on ret
set mim_pitch [expr {30.2 + $mim_gap}]
set mim_top [expr {$head_y - 4.1}]
set mim_x0 [expr {$hold_x + 1.0 - 2 * $mim_pitch + $mim_gap}]
set mim_y0 [expr {$mim_top - 3 * $mim_pitch + $mim_gap}]
lassign [mim_block xch $hold_side 2 3 $mim_x0 $mim_y0 $mim_gap] - - mim_x1 mim_y1
puts "kite_stimnull: hold capacitor placed"

# Feed the top plates from an island above the block, straight from the zero resistor's last strip
set island_y [expr {$mim_y1 + 1.6}]
rect metal5 [expr {$holdc_x - 0.6}] [expr {$island_y - 0.6}] [expr {$holdc_x + 0.6}] [expr {$island_y + 1.2}]
via 5 $holdc_x $island_y 0.62 0.62
vwire metal6 $holdc_x [expr {$mim_y1 - 2.0}] [expr {$island_y + 1.0}] 2.0
stack 1 4 $holdc_x $head_y
riser holdc $holdc_x [expr {$island_y + 0.8}] [expr {$head_y + 0.15}]
via 4 $holdc_x [expr {$island_y + 0.8}]

# Take ret up from a tab on the nearest bottom plate to the shield over the hold route
set tab_x [expr {$hold_x - 2.0}]
rect metal5 [expr {$tab_x - 0.5}] [expr {$mim_y1 - 0.2}] [expr {$tab_x + 0.5}] [expr {$mim_y1 + 2.4}]
via 4 $tab_x [expr {$mim_y1 + 1.8}]
puts "kite_stimnull: hold capacitor fed"

# Set the heights of the middle rows and channels
set tie_y [expr {$c3_last + 1.2}]
set nmos_y0 [expr {$tie_y + 2.6}]
set hold_bar_y [expr {$nmos_y0 - 1.9}]

# Generate the NMOS row: the logic, the disable devices, the cascode bias and the cascodes
# Devices keep only the generator's Metal1 and get their vias here, as in kite_bias.
set gate_top [concat {topc 1 botc 0} $plain]
set logic_n {xien1 xiaz1 xid1 xid3 xpk1 xpk2 xpk5}
foreach name $logic_n {
    gen sg13_lv_nmos $name w 0.3 l 0.13 nf 1 {*}$gate_top
}
foreach name {xdn xdc} {
    gen sg13_lv_nmos $name w 0.5 l 0.13 nf 1 {*}$gate_top
}
foreach name {xdfa xdfb xdtn} {
    gen sg13_lv_nmos $name w 0.3 l 0.13 nf 1 {*}$gate_top
}
gen sg13_lv_nmos xcd1 w 8 l 8 nf 1 {*}$gate_top
gen sg13_lv_nmos xcd2 w 1 l 10 nf 1 {*}$gate_top
gen sg13_lv_nmos xca w 8 l 8 nf 1 {*}$gate_top
gen sg13_lv_nmos xcb w 8 l 8 nf 1 {*}$gate_top
set nmos_row [concat $logic_n {xdn xdc xdfa xdfb xdtn xcd1 xcd2 xca xcb}]
place_row $nmos_row [expr {$edge + 2.0}] $nmos_y0 bottom $device_gap

# Generate the top mirror and the hold PMOS in a well of their own, and the hold and park NMOS beyond it
# The hold devices straddle the zero resistor's first strip, so that the hold route drops straight onto it.
gen sg13_lv_pmos xq w 0.5 l 20 nf 1 {*}$gate_top
foreach name {xma xmb} {
    gen sg13_lv_pmos $name w 2 l 6 nf 1 {*}$gate_top
}
foreach name {xmca xmcb} {
    gen sg13_lv_pmos $name w 2 l 2 nf 1 {*}$gate_top
}
gen sg13_lv_pmos xpp w 1 l 0.5 nf 1 {*}$gate_top
gen sg13_lv_pmos xhp w 1 l 0.13 nf 1 {*}$gate_top
gen sg13_lv_pmos xhdp w 0.5 l 0.13 nf 1 {*}$gate_top
gen sg13_lv_nmos xhdn w 0.25 l 0.13 nf 1 {*}$gate_top
gen sg13_lv_nmos xhn w 0.5 l 0.13 nf 1 {*}$gate_top
gen sg13_lv_nmos xpn w 0.5 l 0.5 nf 1 {*}$gate_top
set island_row {xq xma xmb xmca xmcb xpp xhp xhdp}
set cluster_row {xhdn xhn xpn}
place_row $cluster_row [expr {$hold_x + 1.0}] $nmos_y0 bottom $device_gap
set width -$device_gap
foreach name $island_row {
    set width [expr {$width + [width $name] + $device_gap}]
}
set island_x1 [expr {$hold_x - 0.6}]
place_row $island_row [expr {$island_x1 - $ring_margin - $width}] $nmos_y0 bottom $device_gap
lassign [row_extent $island_row] - island_top
set island_box [list [expr {$island_x1 - 2 * $ring_margin - $width}] [expr {$nmos_y0 - 1.2}] \
    $island_x1 [expr {$island_top + 1.0}]]
tap_ring n {*}$island_box
rect nwell {*}$island_box
lassign [row_extent [concat $nmos_row $cluster_row]] - nmos_top
set nmos_top [expr {max($nmos_top, [lindex $island_box 3])}]

# Lay out the channel above the NMOS row, which the PMOS row above it shares
# Nets that keep to one part of the cell share lanes. The PMOS row's Metal4 drops and the NMOS row's
# Metal2 stubs never meet, so the lanes' order is free, and vdd lies highest, nearest the well's ring.
set c2_y0 [expr {$nmos_top + 1.5}]
set c2_last [lanes c2 $c2_y0 {
    {drive vt ret} {enb vb} {en vf} azb az {azx fb da} {azd vcp} park {pk1 ua} parkb
    {vn mq} {fa ma} {vcn vss db} {tail mb} {cd out} vc vdd
}]
puts "kite_stimnull: NMOS row placed"

# Wire the NMOS row, sources on vss straight down to the tie below the row
foreach {name terminals} {
    xien1 {0 enb:up G en:up}
    xiaz1 {0 azb:up G az:up}
    xid1 {0 azx:up G az:up}
    xid3 {0 azd:up G azx:up}
    xpk1 {0 park:up G az:up}
    xpk2 {0 park:up G azd:up}
    xpk5 {0 parkb:up G park:up}
    xdn {0 vn:up G enb:up}
    xdc {0 vcn:up G enb:up}
    xdfa {0 fa:up G enb:up}
    xdfb {0 fb:up G enb:up}
    xdtn {0 tail:up 1 drive:up G enb:up}
    xcd1 {0 vcn:up 1 cd:up G vcn:up}
    xcd2 {0 cd:up G cd:up}
    xca {0 ua:up 1 fa:up G vcn:up}
    xcb {0 out:up 1 fb:up G vcn:up}
    xq {0 vcp:up 1 mq:up G vcp:up}
    xma {0 da:up 1 ma:up G ua:up}
    xmb {0 db:up 1 mb:up G ua:up}
    xmca {0 ua:up 1 da:up G vcp:up}
    xmcb {0 out:up 1 db:up G vcp:up}
    xpp {0 out:up 1 ret:up G parkb:up}
    xhp {0 out:up G azb:up}
    xhdp {G az:up}
    xhdn {G azb:up}
    xhn {0 out:up G az:up}
    xpn {0 out:up 1 ret:up G park:up}
} {
    hook_up $name 1 $terminals c2
}
foreach name [concat $logic_n {xdn xdc xdfa xdfb xcd2}] {
    lassign [terminal $name S] sx sy
    vwire metal1 $sx $tie_y $sy 0.2
}

# Tie the island's ring to vdd
set ring_tie_x [expr {[lindex $island_box 0] + 0.6}]
ring_via $ring_tie_x [lindex $island_box 3]
stub c2 vdd $ring_tie_x [lindex $island_box 3]

# Join the hold terminals under the switches on Metal2
# Each hold contact is taken below its device on Metal1 and down through a via, clear of the ring and
# the tie, which the bar crosses on Metal2.
set hold_points {}
foreach {name labels} {xhp {S} xhdp {D S} xhdn {D S} xhn {S}} {
    set xs {}
    foreach label $labels {
        lassign [terminal $name $label] cx cy
        set drop_y [expr {$nmos_y0 - 0.45}]
        vwire metal1 $cx $drop_y $cy 0.2
        lappend xs $cx
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    rect metal1 [expr {$x0 - 0.15}] [expr {$drop_y - 0.15}] [expr {$x1 + 0.15}] [expr {$drop_y + 0.15}]
    set via_x [expr {($x0 + $x1) / 2.0}]
    via 1 $via_x $drop_y
    vwire metal2 $via_x $hold_bar_y $drop_y 0.3
    lappend hold_points $via_x
}
set hold_x0 [tcl::mathfunc::min {*}$hold_points]
set hold_x1 [tcl::mathfunc::max {*}$hold_points]
hwire metal2 [expr {$hold_x0 - 0.15}] [expr {$hold_x1 + 0.15}] $hold_bar_y 0.3
via 1 $hold_x $head_y
vwire metal2 $hold_x $head_y $hold_bar_y 0.3

# Shield the hold route with ret: Metal2 beside it and a Metal3 plate over it
set shield_y0 [expr {$head_y - 0.6}]
set shield_y1 [expr {$hold_bar_y - 0.6}]
foreach x [list [expr {$hold_x - 0.9}] [expr {$hold_x + 0.9}]] {
    vwire metal2 $x $shield_y0 $shield_y1 0.3
    via 2 $x $shield_y1
}
rect metal3 [expr {$hold_x0 - 1.0}] [expr {$head_y + 0.7}] [expr {$hold_x1 + 1.0}] [expr {$hold_bar_y + 0.8}]
rect metal3 [expr {$tab_x - 0.4}] [expr {$head_y + 0.7}] [expr {$hold_x + 1.3}] [expr {$shield_y1 + 0.2}]
riser ret $tab_x [expr {$mim_y1 + 1.8}] [expr {$head_y + 1.2}]
via 3 $tab_x [expr {$head_y + 1.2}]
set ret_x [expr {$hold_x1 + 0.6}]
jumper ret $ret_x [expr {$hold_bar_y + 0.4}] [track_y c2 ret]
track_reach c2 ret $ret_x
puts "kite_stimnull: hold route drawn"

# Take the resistors' ends to the channel above the NMOS row
foreach {name net} [list xra1 vdd xrb1 vdd xrb20 mb xra20 ma] {
    lassign [terminal $name R1] x y
    stack 1 3 $x $y
    jumper $net $x $y [track_y c2 $net]
    track_reach c2 $net $x
}

# Generate the PMOS row in the pair's well, gates facing the channel: logic, disable devices and the vb units
# The vb units are one 24-finger device whose drains are shared out: xc at the left end, xt's four
# fingers on two drains placed evenly about the centre, and xf's nineteen on the rest.
set gate_bottom [concat {topc 0 botc 1} $plain]
set logic_p {xien2 xiaz2 xid2 xid4 xpk3 xpk4 xpk6}
foreach {name w} {xien2 0.6 xiaz2 0.6 xid2 0.6 xid4 0.6 xpk3 1.2 xpk4 1.2 xpk6 0.6} {
    gen sg13_lv_pmos $name w $w l 0.13 nf 1 {*}$gate_bottom
}
gen sg13_lv_pmos xdq w 0.5 l 0.13 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xdua w 0.3 l 0.13 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xdtp w 0.6 l 0.13 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xte w 2 l 0.5 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xfe w 1 l 0.5 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xce w 1 l 0.5 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xvbl w $unit_w l $unit_l nf 1 topc 0 botc 1
gen sg13_lv_pmos xvb w $unit_w l $unit_l nf 24 conn_gates 1 {*}$gate_bottom
gen sg13_lv_pmos xvbr w $unit_w l $unit_l nf 1 topc 0 botc 1
gen sg13_lv_pmos xka w 1 l 1 nf 1 {*}$gate_bottom
gen sg13_lv_pmos xkb w 1 l 1 nf 1 {*}$gate_bottom
set pmos_row [concat $logic_p {xdq xdua xdtp xte xfe xce xvbl xvb xvbr xka xkb}]
set well_y0 [expr {$c2_last + 1.5}]
set well_x0 [expr {$edge + 2.5}]
place_row $pmos_row [expr {$well_x0 + $ring_margin}] [expr {$well_y0 + $ring_margin}] bottom $device_gap
lassign [row_extent $pmos_row] - pmos_top
set well_bar_y(0) [expr {$pmos_top + 1.0}]

# Wire the PMOS row down to the channel, sources on vdd straight up to the well tie above the row
foreach {name terminals} {
    xien2 {0 enb:down G en:down}
    xiaz2 {0 azb:down G az:down}
    xid2 {0 azx:down G az:down}
    xid4 {0 azd:down G azx:down}
    xpk3 {0 pk1:down G az:down}
    xpk4 {0 park:down 1 pk1:down G azd:down}
    xpk6 {0 parkb:down G park:down}
    xdq {0 vcp:down G en:down}
    xdua {0 ua:down G en:down}
    xdtp {0 tail:down 1 drive:down G en:down}
    xte {0 tail:down 1 vt:down G enb:down}
    xfe {0 vn:down 1 vf:down G enb:down}
    xce {0 vcn:down 1 vc:down G enb:down}
    xka {0 fa:down 1 vss:down G vn:down}
    xkb {0 fb:down 1 vss:down G vn:down}
} {
    hook_down $name 1 $terminals c2
}
set terminals {G vb:down}
set drains {vc vf vf vf vt vf vf vf vt vf vf vf vf}
for {set index 0} {$index <= 24} {incr index 2} {
    lappend terminals $index [lindex $drains [expr {$index / 2}]]:down
}
hook_down xvb 24 $terminals c2
set places [contacts xvb 24]
for {set index 1} {$index < 24} {incr index 2} {
    lassign [lindex $places $index] sx sy
    vwire metal1 $sx $sy $well_bar_y(0) 0.2
}
lassign [terminal xvb G] - gate_y
hwire metal1 [expr {([lindex $places 0 0] + [lindex $places 1 0]) / 2.0}] \
    [expr {([lindex $places end-1 0] + [lindex $places end 0]) / 2.0}] $gate_y 0.16
foreach name {xien2 xiaz2 xid2 xid4 xpk3 xpk6 xdq xdua} {
    lassign [terminal $name S] sx sy
    vwire metal1 $sx $sy $well_bar_y(0) 0.2
}
foreach name {xvbl xvbr} {
    tie_dummy $name
    lassign [bbox $name] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    vwire metal2 $x [expr {$y1 - 0.2}] $well_bar_y(0) 0.4
    ring_via $x $well_bar_y(0)
}
puts "kite_stimnull: PMOS row wired"

# Generate the pair rows
# Rows 0 and 1, 2 and 3, 4 and 5 face each other across a gate channel. Each row holds a group of each
# side between two dummies, xp1 left in even rows and right in odd ones, so that the six groups of each
# side are cross-coupled in common centroid.
set row_y(0) [expr {$well_bar_y(0) + 1.0}]
for {set row 0} {$row < $pair_rows} {incr row} {
    set contacts [expr {$row % 2 == 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set sides [expr {$row % 2 == 0 ? {1 2} : {2 1}}]
    set pair_row($row) [list xpd${row}l]
    gen sg13_lv_pmos xpd${row}l w $pair_w l $pair_l nf 1 viasrc 90 viadrn 90 {*}$contacts
    foreach side $sides {
        gen sg13_lv_pmos xp${side}_$row w $pair_w l $pair_l nf $pair_group_nf conn_gates 1 viasrc 90 viadrn 90 {*}$contacts
        lappend pair_row($row) xp${side}_$row
    }
    gen sg13_lv_pmos xpd${row}r w $pair_w l $pair_l nf 1 viasrc 90 viadrn 90 {*}$contacts
    lappend pair_row($row) xpd${row}r
    place_row $pair_row($row) [expr {$well_x0 + $ring_margin}] $row_y($row) bottom 0.6
    set row_top($row) [expr {$row_y($row) + [height xpd${row}l]}]
    if {$row % 2 == 0} {
        set row_y([expr {$row + 1}]) [expr {$row_top($row) + 3.2}]
    } else {
        set well_bar_y([expr {$row + 1}]) [expr {$row_top($row) + 1.0}]
        set row_y([expr {$row + 1}]) [expr {$row_top($row) + 2.0}]
    }
}
lassign [bbox xpd0r] - - pair_x1
set well_x1 [expr {max($pair_x1, [lindex [bbox xkb] 2]) + $ring_margin}]
set well_y1 [expr {$row_top([expr {$pair_rows - 1}]) + $ring_margin}]
tap_ring n $well_x0 $well_y0 $well_x1 $well_y1
rect nwell $well_x0 $well_y0 $well_x1 $well_y1
foreach row {0 2 4} {
    well_bar $well_x0 $well_x1 $well_bar_y($row)
}
puts "kite_stimnull: pair placed"

# Place the bias replica's strips right of the well, its terminals at the bottom over the channel
# Its 28 segments are shorter than the mirror's, so that the replica stays within the pair's height.
set replica_x0 [expr {$well_x1 + 2.5}]
set replica_y0 [expr {$well_y0 + 2.0}]
set legs(q) {}
for {set index 0} {$index < $replica_segments} {incr index} {
    set name xrq[expr {$index + 1}]
    gen rppd $name w $res_w l $replica_segment_l bar 0 guard 0 vias 0
    place $name [expr {$replica_x0 + $index * $res_pitch}] $replica_y0
    lappend legs(q) $name
}
join_leg q $legs(q) R1
foreach {name net} [list xrq1 vdd xrq$replica_segments mq] {
    lassign [terminal $name R2] x y
    stack 1 3 $x $y
    jumper $net $x $y [track_y c2 $net]
    track_reach c2 $net $x
}

# Run the buses over each row, tail next to the gate channel, then fa and fb
set pair_bus_w 2.4
set slot [expr {($pair_w - 0.8) / 3.0}]
for {set row 0} {$row < $pair_rows} {incr row} {
    lassign [terminal xp1_$row D0] - mid_y
    set half [expr {$pair_w / 2.0}]
    if {$row % 2 == 0} {
        set near [expr {$mid_y + $half - 0.4 - $slot / 2.0}]
        set step [expr {-$slot}]
    } else {
        set near [expr {$mid_y - $half + 0.4 + $slot / 2.0}]
        set step $slot
    }
    foreach net {tail fa fb} index {0 1 2} {
        set bus($row,$net) [expr {$near + $index * $step}]
        hwire metal3 $well_x0 $well_x1 $bus($row,$net) $pair_bus_w
    }
}

# Run drive and stim in each gate channel, drive below stim, out to the left edge
set line_x0 1.0
foreach row {0 2 4} {
    set drive_y($row) [expr {$row_top($row) + 1.0}]
    set stim_y($row) [expr {$row_top($row) + 2.2}]
    hwire metal3 $line_x0 [expr {$well_x1 - $ring_margin}] $drive_y($row) 0.5
    hwire metal3 $line_x0 [expr {$well_x1 - $ring_margin}] $stim_y($row) 0.5
}

# Wire the groups and dummies of each row
for {set row 0} {$row < $pair_rows} {incr row} {
    foreach name $pair_row($row) {
        lassign [bbox $name] x0 y0 x1 y1
        if {[string match xpd* $name]} {
            tie_dummy $name
            set x [expr {($x0 + $x1) / 2.0}]
            set bar_row [expr {$row % 2 == 0 ? $row : $row + 1}]
            set bar_y [expr {$bar_row < $pair_rows ? $well_bar_y($bar_row) : $well_y1}]
            vwire metal2 $x [expr {min($bar_y, $y0 + 0.2)}] [expr {max($bar_y, $y1 - 0.2)}] 0.4
            ring_via $x $bar_y
            continue
        }
        set side [string index $name 2]
        set drain [expr {$side == 1 ? "fa" : "fb"}]

        # Connect drains and sources to their buses, drains at the even contacts
        foreach place [contacts $name $pair_group_nf] index [lsearch -all [lrepeat [expr {$pair_group_nf + 1}] x] x] {
            lassign $place contact_x
            set net [expr {$index % 2 == 0 ? $drain : "tail"}]
            set bus_y $bus($row,$net)
            rect metal2 [expr {$contact_x - 0.15}] [expr {$bus_y - $pair_bus_w / 2.0}] \
                [expr {$contact_x + 0.15}] [expr {$bus_y + $pair_bus_w / 2.0}]
            via 2 $contact_x $bus_y 0.2 [expr {$pair_bus_w - 0.3}]
        }

        # Take the gate strip to its line, offset so that the two rows' stubs never meet
        lassign [terminal $name G] - g_y
        set channel_row [expr {$row % 2 == 0 ? $row : $row - 1}]
        set line_y [expr {$side == 1 ? $drive_y($channel_row) : $stim_y($channel_row)}]
        set direction [expr {$row % 2 == 0 ? 1 : -1}]
        set stub_x [expr {($x0 + $x1) / 2.0 + $direction * 1.2}]
        vwire metal2 $stub_x $g_y [expr {$line_y + $direction * 0.25}] 0.3
        via 2 $stub_x $line_y 0.2 0.3
    }
}

# Join the channels' drive and stim lines at the left edge and take drive down to the channel
set drive_x [expr {$line_x0 + 1.0}]
set stim_x [expr {$line_x0 + 2.0}]
jumper drive $drive_x [track_y c2 drive] $drive_y(4)
track_reach c2 drive $drive_x
via 3 $drive_x $drive_y(0)
via 3 $drive_x $drive_y(2)
jumper stim $stim_x $stim_y(0) $stim_y(4)
via 3 $stim_x $stim_y(2)

# Strap tail, fa and fb across the rows near the pair's centre and down to the channel
lassign [bbox xp1_0] - - centre_x
set centre_x [expr {$centre_x + 0.3}]
foreach net {tail fa fb} offset {-2.0 0.0 2.0} {
    set top_y $bus([expr {$pair_rows - 1}],$net)
    set x [free_place $net [expr {$centre_x + $offset}] [track_y c2 $net] $top_y]
    jumper $net $x [track_y c2 $net] $top_y
    track_reach c2 $net $x
    for {set row 0} {$row < $pair_rows - 1} {incr row} {
        via 3 $x $bus($row,$net)
    }
}
puts "kite_stimnull: pair wired"

# Tie the well's ring to vdd
set ring_tie_x [expr {$well_x0 + 0.6}]
ring_via $ring_tie_x $well_y0
stub c2 vdd $ring_tie_x $well_y0

# Take vss, which the clamps' sources use, from the channel down to the tie under the NMOS row
set vss_x [free_place vss [lindex [bbox xka] 0] $tie_y [track_y c2 vss]]
jumper vss $vss_x $tie_y [track_y c2 vss]
track_reach c2 vss $vss_x
stack 1 3 $vss_x $tie_y
pad metal1 $vss_x $tie_y 0.2 0.2

# Place the delay capacitor over the sink row's left end, under the first free place for its riser
gen cap_cmim xidc w $delay_side l $delay_side
set delay_y0 [expr {$sink_y0 + 60.0}]
set delay_island_y [expr {$delay_y0 + [height xidc] + 2.2}]
set delay_island_x [free_place azx 22.0 [expr {$delay_island_y + 0.8}] [track_y c2 azx]]
place xidc [expr {$delay_island_x - [width xidc] / 2.0}] $delay_y0
lassign [bbox xidc] cap_x0 cap_y0 cap_x1 cap_y1

# Tie its bottom plate to the left tie through a tab, and feed its top plate from an island above it
set tab_y [expr {($cap_y0 + $cap_y1) / 2.0}]
set first_tie [lindex $ties 0]
rect metal5 [expr {$first_tie - 0.5}] [expr {$tab_y - 0.6}] [expr {$cap_x0 + 0.2}] [expr {$tab_y + 0.6}]
stack 1 5 $first_tie $tab_y
rect metal5 [expr {$delay_island_x - 0.6}] [expr {$delay_island_y - 0.6}] \
    [expr {$delay_island_x + 0.6}] [expr {$delay_island_y + 1.2}]
via 5 $delay_island_x $delay_island_y 0.62 0.62
vwire metal6 $delay_island_x [expr {$cap_y1 - 2.0}] [expr {$delay_island_y + 1.0}] 2.0
via 4 $delay_island_x [expr {$delay_island_y + 0.8}]
riser azx $delay_island_x [expr {$delay_island_y + 0.8}] [track_y c2 azx]
via 3 $delay_island_x [track_y c2 azx]
track_reach c2 azx $delay_island_x

# Join the nets that two channels carry
foreach {net channel0 channel1} {fa c2 c3  fb c2 c3  vn c2 c3  vcp c2 c3} {
    lassign $track_span($channel0,$net) a0 a1
    lassign $track_span($channel1,$net) b0 b1
    set x0 [expr {max($a0, $b0)}]
    set x1 [expr {min($a1, $b1)}]
    set x [um [expr {($x0 + $x1) / 2.0}]]
    if {$channel1 eq "c3"} {
        set x [expr {min($x, $sink_right - 2.0)}]
    }
    set x [free_place $net $x [track_y $channel1 $net] [track_y $channel0 $net]]
    channel_jumper $net $x $channel0 $channel1
}

draw_tracks
check_lanes
puts "kite_stimnull: channels drawn"

# Draw the substrate ring around the cell
select top cell
lassign [box values] - - cell_x1 cell_y1
set ring_x1 [expr {$cell_x1 + $edge}]
set ring_y1 [expr {$cell_y1 + $edge}]
tap_ring p 0 0 $ring_x1 $ring_y1

# Run the substrate tie under the NMOS row across the cell, into the ring at both sides
tie_bar 0 $ring_x1 $tie_y

# Label the ports in the schematic's order
pin drive metal3 [expr {$line_x0 + 0.2}] $drive_y(0) 1
pin stim metal3 [expr {$line_x0 + 0.2}] $stim_y(0) 2
pin hold metal2 [expr {($hold_x0 + $hold_x1) / 2.0}] $hold_bar_y 3
pin ret metal3 [expr {$hold_x + 0.9}] [expr {$head_y + 1.2}] 4
# Extend each labelled track past its last via, so that the label sits on bare Metal3
foreach net {az en vb vdd} index {5 6 7 8} {
    lassign $track_span(c2,$net) x0
    set y [track_y c2 $net]
    hwire metal3 [expr {$x0 - 1.2}] $x0 $y $track_width
    pin $net metal3 [expr {$x0 - 0.9}] $y $index
}
ring_via 1.0 $tie_y
pin vss metal2 1.0 $tie_y 9

# Print the area, then check and write
set cell_w [expr {$ring_x1}]
set cell_h [expr {$ring_y1}]
puts "kite_stimnull: area [um $cell_w] x [um $cell_h] um, [format %.0f [expr {$cell_w * $cell_h}]] um2"
finish kite_stimnull
quit -noprompt
