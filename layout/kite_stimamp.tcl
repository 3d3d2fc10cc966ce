# kite_stimamp layout

# Set the device sizes as in spice/kite_stimamp.sp
# The pair and the top mirror rows follow from these alone. Each row holds the 2 x nf fingers of its two
# devices in one diffusion, with a dummy finger at each end.
set pair_w 40
set pair_l 1.75
set pair_nf 8
set mirror_w 36
set mirror_l 0.875
set mirror_nf 8
set sink_w 2
set sink_l 4
set tail_units 12
set null_sink_units 2
set stack_units 6
set null_w 8
set null_l 2
set leg_w 0.5
set leg_l 464
set cbn_side 20
set sizes {
    xien1 {0.5 0.13 1}  xien2 {1 0.13 1}
    xu2 {2 2 1}  xs2 {0.5 0.5 1}  xtd {0.15 30 1}
    xfpr {16 0.5 4}  xpr {2 0.25 1}  xcpd {1 1.5 1}
    xca {8 0.5 2}  xcb {8 0.5 2}
    xfpa {4 0.5 1}  xfna {2 0.5 1}  xfpb {4 0.5 1}  xfnb {2 0.5 1}
    xna {8 4 1}  xnb {8 4 1}
    xmpd {2 0.25 1}  xmnd {1.75 0.13 1}  xmndc {2 0.5 1}
    xmp {16 0.25 4}  xmn {7.5 0.13 3}
    xgpu {1 0.13 1}  xpau {1 0.13 1}  xpbu {0.5 0.13 1}
    xgnd {1 0.13 1}  xnad {1 0.13 1}  xpdn {0.5 0.13 1}  xpdr {0.5 0.13 1}
}

# Set the spacings
set track_pitch 0.8
set track_width 0.3
set stub_width 0.3
set via_offset 0.55
set wire_clearance 0.51
set device_gap 1.5
set dummy_gap 1.2
set edge 1.5
set leg_pitch 1.6
set column_pitch 0.8
set search_step 0.2
set gate_lift 0.15

puts "kite_stimamp: start"
file delete -force kite_stimamp.mag
load kite_stimamp -force
snap internal

source [file join [file dirname [info script]] helpers.tcl]

# Give each contact of a row of 2 x count fingers its role: s for the common source, a or b for a drain
# A count divisible by four puts sources at both ends and the drains in a b b a order. Any other even
# count puts a drain at both ends and alternates the drains, which keeps both centroids on the row's
# centre at the cost of one more drain contact on a.
proc row_pattern {count} {
    if {$count % 2} {
        error "kite_stimamp: $count fingers a device cannot be interdigitated about a common centroid"
    }
    set roles {}
    if {$count % 4 == 0} {
        set drains [centroid_order [expr {$count / 2}]]
        for {set index 0} {$index <= 2 * $count} {incr index} {
            lappend roles [expr {$index % 2 ? [lindex $drains [expr {$index / 2}]] : "s"}]
        }
    } else {
        for {set index 0} {$index <= 2 * $count} {incr index} {
            lappend roles [expr {$index % 2 ? "s" : ($index / 2 % 2 ? "b" : "a")}]
        }
    }
    return $roles
}

# Find the drain role of finger k, which lies between contacts k and k + 1
proc finger_role {roles finger} {
    set role [lindex $roles $finger]
    return [expr {$role eq "s" ? [lindex $roles [expr {$finger + 1}]] : $role}]
}

# Check that a finger width lies on the 5 nm grid
proc finger_of {w nf name} {
    set finger [expr {double($w) / $nf}]
    if {abs($finger * 200.0 - round($finger * 200.0)) > 1e-6} {
        error "kite_stimamp: $name fingers of [expr {$w / double($nf)}] um are off the 5 nm grid"
    }
    return [um $finger]
}

# Generate a device from the size table with Metal1 only, its gate contacts on one side
# A single finger is generated without conn_gates, which would run its gate strip over the contacts.
proc make {kind name side} {
    global sizes fingers gate_label
    lassign [dict get $sizes $name] w l nf
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    gen sg13_lv_$kind $name w [finger_of $w $nf $name] l $l nf $nf conn_gates [expr {$nf > 1}] \
        viagate 0 viasrc 0 viadrn 0 {*}$contacts
    set fingers($name) $nf
    set gate_label($name) G
}

# Find where a terminal's via goes: a contact index, G for the common gate or gK for finger K's own gate
# The common gate of a multi-finger device is reached beyond its last contact, because between fine-pitch
# contacts the gate via's Metal2 would come within 0.21 um of theirs. Every gate via is lifted away from
# the diffusion, because on the gate contact itself its Metal1 comes within 0.18 um of the contacts'.
proc point_of {instance terminal} {
    global fingers gate_label via_offset gate_lift
    set nf $fingers($instance)
    set places [contacts $instance $nf]
    set contact_y [lindex $places 0 1]
    if {[string index $terminal 0] eq "G"} {
        lassign [terminal $instance $gate_label($instance)] x y
        if {$nf > 1} {
            set x [expr {[lindex $places end 0] + 0.6}]
        }
    } elseif {[string index $terminal 0] eq "g"} {
        set finger [string range $terminal 1 end]
        lassign [terminal $instance $gate_label($instance)] - y
        set x [expr {([lindex $places $finger 0] + [lindex $places [expr {$finger + 1}] 0]) / 2.0}]
    } else {
        lassign [lindex $places $terminal] x y
        if {$nf == 1} {
            set x [expr {$x + ($terminal == 0 ? -1 : 1) * $via_offset}]
        }
        return [list $x $y]
    }
    set lift [expr {$y > $contact_y ? $gate_lift : -$gate_lift}]
    return [list $x [expr {$y + $lift}] $y]
}

# Tell whether a stub from x y to its track clears the stubs drawn so far, by the test that stub applies
# A stub of the same net that lands on the track from the other side must also land exactly there or
# 0.45 um away, or their Via2 cuts come closer than 0.21 um.
proc stub_clear {x y channel net} {
    global stubs wire_clearance
    set track_at [track_y $channel $net]
    set y0 [expr {min($y, $track_at)}]
    set y1 [expr {max($y, $track_at)}]
    foreach item $stubs {
        lassign $item other_x other_y0 other_y1 other_net
        if {abs($other_x - $x) >= $wire_clearance || $y0 >= $other_y1 + 0.25 || $other_y0 >= $y1 + 0.25} {
            continue
        }
        set overlap [expr {min($y1, $other_y1) - max($y0, $other_y0)}]
        if {$other_net ne $net || (abs($other_x - $x) > 0.005 && $overlap > 0.01)} {
            return 0
        }
        if {abs($other_x - $x) > 0.005 && abs($other_x - $x) < 0.45} {
            return 0
        }
    }
    return 1
}

# Tell whether every stub of a placed device clears the stubs drawn so far
# Terminals are pairs of a terminal and a net with its side: up, down, or rail for a supply on Metal1.
proc device_clear {instance terminals below above} {
    foreach {terminal target} $terminals {
        lassign [split $target :] net side
        if {$side eq "rail"} {
            continue
        }
        set channel [expr {$side eq "up" ? $above : $below}]
        lassign [point_of $instance $terminal] x y
        if {![stub_clear $x $y $channel $net]} {
            return 0
        }
    }
    return 1
}

# Wire a placed device's terminals to their channels and its supply contacts to the rail at rail_y
proc wire {instance terminals below above rail_y} {
    global fingers via_offset
    set nf $fingers($instance)
    set places [contacts $instance $nf]
    foreach {terminal target} $terminals {
        lassign [split $target :] net side
        set first [string index $terminal 0]
        if {$side eq "rail"} {
            lassign [lindex $places $terminal] x y
            set x [um $x]
            set y [um $y]
            set gate_y [lindex [point_of $instance G] 2]
            set gate_side [expr {$gate_y > $y ? 1 : -1}]
            set rail_side [expr {$rail_y > $y ? 1 : -1}]
            if {$nf == 1 && $gate_side == $rail_side} {
                # Leave the contact sideways first, clear of the gate contact on the rail's side.
                set direction [expr {$terminal == 0 ? -1 : 1}]
                set contact_x $x
                set x [expr {$x + $direction * $via_offset}]
                rect metal1 $contact_x [expr {$y - 0.08}] [expr {$x + $direction * 0.13}] [expr {$y + 0.08}]
                set y [expr {$y - $rail_side * 0.08}]
            }
            vwire metal1 $x $y $rail_y 0.26
            continue
        }
        set channel [expr {$side eq "up" ? $above : $below}]
        if {$first eq "G" || $first eq "g"} {
            lassign [point_of $instance $terminal] x y strip_y
            if {$first eq "G" && $nf > 1} {
                # Run the gate strip over the whole row and out to the via beyond the last contact.
                set first_gate [expr {([lindex $places 0 0] + [lindex $places 1 0]) / 2.0}]
                hwire metal1 $first_gate [expr {$x + 0.15}] $strip_y 0.16
            }
            via 1 $x $y
        } else {
            set x [contact_via $nf $places $terminal]
            set y [lindex $places $terminal 1]
        }
        stub $channel $net $x $y
    }
}

# Place a device with its bottom at y from x rightward, at the first place where its stubs clear
proc place_clear {instance terminals below above x y limit} {
    global search_step
    while {1} {
        place $instance $x $y
        if {[device_clear $instance $terminals $below $above]} {
            break
        }
        set x [expr {$x + $search_step}]
        if {$x > $limit} {
            error "kite_stimamp: no place for $instance before x [um $limit]"
        }
    }
    lassign [bbox $instance] - - x1
    return $x1
}

# Give the terminals of a multi-finger device whose contacts alternate between two nets
proc alternate {nf even odd} {
    set terminals {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend terminals $index [expr {$index % 2 ? $odd : $even}]
    }
    return $terminals
}

# Generate a dummy finger that keeps the generator's vias, so that tie_dummy shorts it on Metal2
proc make_dummy {kind name w l side} {
    global fingers gate_label
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    gen sg13_lv_$kind $name w $w l $l nf 1 {*}$contacts
    set fingers($name) 1
    set gate_label($name) G
}

# Tie a placed dummy to its supply rail, from its gate where the gate faces the rail
proc tie_to_rail {name rail_y} {
    tie_dummy $name
    lassign [terminal $name S] x y
    lassign [terminal $name G] gate_x gate_y
    if {($gate_y - $y) * ($rail_y - $y) > 0} {
        set x $gate_x
        set y $gate_y
    }
    vwire metal1 $x $y $rail_y 0.26
}

# Check the sizes
set pair_finger [finger_of $pair_w $pair_nf pair]
set mirror_finger [finger_of $mirror_w $mirror_nf mirror]
foreach {count name} [list $tail_units xt $null_sink_units xtn] {
    if {$count % 2} {
        error "kite_stimamp: $name is split evenly either side of xr, and $count units do not split"
    }
}
set pair_roles [row_pattern $pair_nf]
set mirror_roles [row_pattern $mirror_nf]
puts "kite_stimamp: pair contacts [join $pair_roles {}], mirror contacts [join $mirror_roles {}]"

# Generate the sink row, symmetric about xr
# Every sink is a 2u/4u unit finger. xt and xtn are split in halves either side of xr.
set half_tail [expr {$tail_units / 2}]
set half_null [expr {$null_sink_units / 2}]
set sink_row {
    sink_left - -
    xb1t stack {vss:rail bt1:up vt}
    xb1s stack {bt1:up bs1:up vt}
    xb1 stack {bs1:up ba:up vt}
    xtn_a null {vss:rail tn:up vt}
    xsp 1 {vss:rail vbp:up vr}
    xt_a tail {vss:rail tail:up vt}
    xr 1 {vss:rail vr:up vr}
    xt_b tail {vss:rail tail:up vt}
    xsc 1 {vss:rail vcp:up vr}
    xtn_b null {vss:rail tn:up vt}
    xb2 stack {bs2:up bb:up vt}
    xb2s stack {bt2:up bs2:up vt}
    xb2t stack {vss:rail bt2:up vt}
    sink_right - -
}
set sink_units [dict create stack $stack_units null $half_null tail $half_tail 1 1]
foreach {name kind nets} $sink_row {
    if {$kind eq "-"} {
        make_dummy nmos $name $sink_w $sink_l top
        continue
    }
    set nf [dict get $sink_units $kind]
    gen sg13_lv_nmos $name w $sink_w l $sink_l nf $nf conn_gates [expr {$nf > 1}] topc 1 botc 0 \
        viagate 0 viasrc 0 viadrn 0
    set fingers($name) $nf
    set gate_label($name) G
}

# Generate the pair and the top mirror rows
# The pair's fingers keep their own gate contacts, below the row, so that the two inputs reach them
# from the channel beneath. The mirror's fingers share one gate strip below the row.
gen sg13_lv_nmos pair w $pair_finger l $pair_l nf [expr {2 * $pair_nf}] conn_gates 0 topc 0 botc 1 \
    viagate 0 viasrc 0 viadrn 0
set fingers(pair) [expr {2 * $pair_nf}]
set gate_label(pair) G0
make_dummy nmos pair_left $pair_finger $pair_l bottom
make_dummy nmos pair_right $pair_finger $pair_l bottom
gen sg13_lv_pmos mirror w $mirror_finger l $mirror_l nf [expr {2 * $mirror_nf}] conn_gates 1 topc 0 botc 1 \
    viagate 0 viasrc 0 viadrn 0
set fingers(mirror) [expr {2 * $mirror_nf}]
set gate_label(mirror) G
make_dummy pmos mirror_left $mirror_finger $mirror_l bottom
make_dummy pmos mirror_right $mirror_finger $mirror_l bottom

# Generate the null port's devices, both in one orientation
foreach name {xn1 xn2} {
    gen sg13_lv_nmos $name w $null_w l $null_l nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
    set fingers($name) 1
    set gate_label($name) G
}

# Generate the other NMOS of the middle row, and the PMOS row
foreach name {xtd xfna xna xmnd xfnb xnb xmn xgnd xnad xpdn xpdr xien1} {
    make nmos $name top
}
make nmos xmndc bottom
foreach name {xca xfpa xmpd xcb xfpb xmp xfpr xpr xcpd xs2 xu2} {
    make pmos $name bottom
}
foreach name {xpau xgpu xpbu xien2} {
    make pmos $name top
}

# Generate the null port's legs, each two straight halves in series, and the vbn capacitor
# The halves run in the order 1a 2a 2b 1b from the bottom, so that both legs share one centroid.
set leg_half [um [expr {$leg_l / 2.0}]]
set legs {xrn1a xrn2a xrn2b xrn1b}
foreach name $legs {
    gen rppd $name w $leg_w l $leg_half bar 0 guard 0 vias 0
    turn $name
}
gen cap_cmim xcbn w $cbn_side l $cbn_side
puts "kite_stimamp: devices generated"

# Set the levels from the bottom: legs, substrate tie, sink row, channel A, tie, middle row, channel B,
# PMOS well, channel C
set leg_y0 1.8
set tie0_y [expr {$leg_y0 + 3 * $leg_pitch + $leg_w + 1.3}]
set sink_y [expr {$tie0_y + 0.7}]
set sink_top [expr {$sink_y + [height xr]}]
set channel_a {bs1 bt1 bs2 bt2 vbp vcp tn vt vr ba bb tail n1 n2 nuln nulp inn inp}
set a_last [channel A [expr {$sink_top + 1.0}] $channel_a]
set tie1_y [expr {$a_last + 1.0}]
set middle_y [expr {$tie1_y + 0.9}]
set middle_h [height pair]
foreach name {xn1 xn2 xtd xfna xna xmnd xmndc xfnb xnb xmn xgnd xnad xpdn xpdr xien1} {
    set middle_h [expr {max($middle_h, [height $name])}]
}
set middle_top [expr {$middle_y + $middle_h}]
set channel_b {en dn enb out gn na vbn gp f1 f2 pa vcp vbp vpq vr s2 vb vdd}
set b_last [channel B [expr {$middle_top + 1.0}] $channel_b]
set well_y0 [expr {$b_last + 1.4}]
set pmos_y [expr {$well_y0 + $edge}]
set pmos_h [height mirror]
foreach name {xca xfpa xmpd xcb xfpb xmp xfpr xpr xcpd xs2 xu2 xpau xgpu xpbu xien2} {
    set pmos_h [expr {max($pmos_h, [height $name])}]
}
set well_y1 [expr {$pmos_y + $pmos_h + 1.0}]
channel C [expr {$well_y1 + 1.2}] {en}
puts "kite_stimamp: channels A from [um [track_y A bs1]], B from [um [track_y B en]], C at [um [track_y C en]]"

# Place and wire the sink row
set x 6.0
set sink_x0 $x
foreach {name kind nets} $sink_row {
    place $name $x $sink_y
    if {$kind eq "-"} {
        tie_to_rail $name $tie0_y
    } else {
        lassign $nets even odd gate
        wire $name [concat [alternate $fingers($name) $even $odd] [list G $gate:up]] - A $tie0_y
    }
    lassign [bbox $name] - - x1
    set x [expr {$x1 + $device_gap}]
}
set sink_x1 [expr {$x - $device_gap}]
lassign [centre xr] axis
puts "kite_stimamp: sink row [um [expr {$sink_x1 - $sink_x0}]] um wide, axis at [um $axis]"

# Place the pair on the axis with its dummies and wire it
set pair_terminals {}
foreach role $pair_roles index [lsearch -all $pair_roles *] {
    lappend pair_terminals $index [dict get {s tail:down a f1:up b f2:up} $role]
}
for {set finger 0} {$finger < 2 * $pair_nf} {incr finger} {
    lappend pair_terminals g$finger [dict get {a inn:down b inp:down} [finger_role $pair_roles $finger]]
}
set pair_x0 [expr {$axis - [width pair] / 2.0}]
place pair $pair_x0 $middle_y
lassign [bbox pair] pair_x0 - pair_x1
place pair_left [expr {$pair_x0 - $dummy_gap - [width pair_left]}] $middle_y
place pair_right [expr {$pair_x1 + $dummy_gap}] $middle_y
wire pair $pair_terminals A B $tie1_y
tie_to_rail pair_left $tie1_y
tie_to_rail pair_right $tie1_y
lassign [bbox pair_left] pair_left_x0
lassign [bbox pair_right] - - pair_right_x1
puts "kite_stimamp: pair placed from x [um $pair_left_x0] to [um $pair_right_x1]"

# Place the top mirror over the pair at the first place where its stubs clear the pair's
set mirror_terminals {}
foreach role $mirror_roles index [lsearch -all $mirror_roles *] {
    lappend mirror_terminals $index [dict get {s vdd:rail a f1:down b f2:down} $role]
}
lappend mirror_terminals G pa:down
set mirror_x [expr {$axis - [width mirror] / 2.0}]
set mirror_x1 [place_clear mirror $mirror_terminals B C $mirror_x $pmos_y [expr {$mirror_x + 20.0}]]
lassign [bbox mirror] mirror_x0
wire mirror $mirror_terminals B C $well_y1
place mirror_left [expr {$mirror_x0 - $dummy_gap - [width mirror_left]}] $pmos_y
place mirror_right [expr {$mirror_x1 + $dummy_gap}] $pmos_y
tie_to_rail mirror_left $well_y1
tie_to_rail mirror_right $well_y1
lassign [bbox mirror_left] well_devices_x0
lassign [bbox mirror_right] - - x
puts "kite_stimamp: top mirror placed from x [um $mirror_x0] to [um $mirror_x1]"

# Place and wire the rest of the PMOS row, the pa group first
# Gates on en come up to channel C, so that no en line runs in channel B beside pa.
set pmos_row {
    xca {0 f1:down 1 pa:down 2 f1:down G vcp:down}
    xfpa {0 pa:down 1 na:down G vbp:down}
    xmpd {0 vbn:down 1 vdd:rail G pa:down}
    xpau {0 pa:down 1 vdd:rail G en:up}
    xcb {0 f2:down 1 gp:down 2 f2:down G vcp:down}
    xfpb {0 gp:down 1 gn:down G vbp:down}
    xmp {0 vdd:rail 1 out:down 2 vdd:rail 3 out:down 4 vdd:rail G gp:down}
    xgpu {0 gp:down 1 vdd:rail G en:up}
    xpbu {0 vbp:down 1 vdd:rail G en:up}
    xfpr {0 vbp:down 1 vpq:down 2 vbp:down 3 vpq:down 4 vbp:down G vbp:down}
    xpr {0 vpq:down 1 vdd:rail G vpq:down}
    xcpd {0 vcp:down 1 vdd:rail G vcp:down}
    xien2 {0 enb:down 1 vdd:rail G en:up}
    xs2 {0 vr:down 1 s2:down G enb:down}
    xu2 {0 s2:down 1 vdd:rail G vb:down}
}
set x [expr {$x + $device_gap}]
foreach {name terminals} $pmos_row {
    set x1 [place_clear $name $terminals B C $x $pmos_y [expr {$x + 30.0}]]
    wire $name $terminals B C $well_y1
    set x [expr {$x1 + $device_gap}]
}
set well_devices_x1 [expr {$x - $device_gap}]
puts "kite_stimamp: PMOS row placed"

# Place and wire the middle row: the null port left of the pair, the class-AB NMOS and the switches right of it
set null_row {
    xn1 {0 f1:up 1 n1:down G nuln:down}
    xn2 {0 f2:up 1 n2:down G nulp:down}
    xtd {0 vt:down 1 vr:down G vdd:up}
}
set x $sink_x0
foreach {name terminals} $null_row {
    set x1 [place_clear $name $terminals A B $x $middle_y [expr {$pair_left_x0 - $device_gap - [width $name]}]]
    wire $name $terminals A B $tie1_y
    set x [expr {$x1 + $device_gap}]
}
set middle_row {
    xfna {0 pa:up 1 na:up G vbn:up}
    xna {0 na:up 1 ba:down G na:up}
    xmnd {0 dn:up 1 vss:rail G na:up}
    xmndc {0 dn:up 1 vbn:up G inp:down}
    xfnb {0 gp:up 1 gn:up G vbn:up}
    xnb {0 gn:up 1 bb:down G na:up}
    xmn {0 out:up 1 vss:rail 2 out:up 3 vss:rail G gn:up}
    xgnd {0 gn:up 1 vss:rail G enb:up}
    xnad {0 na:up 1 vss:rail G enb:up}
    xpdn {0 vbn:up 1 vss:rail G enb:up}
    xpdr {0 vr:down 1 vss:rail G enb:up}
    xien1 {0 enb:up 1 vss:rail G en:up}
}
set x [expr {$pair_right_x1 + $device_gap}]
foreach {name terminals} $middle_row {
    set x1 [place_clear $name $terminals A B $x $middle_y [expr {$x + 30.0}]]
    wire $name $terminals A B $tie1_y
    set x [expr {$x1 + $device_gap}]
}
set middle_x1 [expr {$x - $device_gap}]
puts "kite_stimamp: middle row placed"

# Draw the PMOS well and tie it to the vdd track
set well_x0 [expr {$well_devices_x0 - $edge}]
set well_x1 [expr {$well_devices_x1 + $edge}]
tap_ring n $well_x0 $well_y0 $well_x1 $well_y1
rect nwell $well_x0 $well_y0 $well_x1 $well_y1
set tie_x [expr {$well_x0 + 0.6}]
ring_via $tie_x $well_y0
stub B vdd $tie_x $well_y0

# Lay the legs and join each leg's halves at the right end
set leg_x0 4.5
foreach name $legs index {0 1 2 3} {
    place $name $leg_x0 [expr {$leg_y0 + $index * $leg_pitch}]
    set ends [lsort -real -index 0 [list [terminal $name R1] [terminal $name R2]]]
    lassign $ends head_left($name) head_right($name)
}
# 2a and 2b are neighbours on Metal1, and 1b reaches 1a over them on Metal2.
lassign $head_right(xrn2a) x y0
lassign $head_right(xrn2b) - y1
vwire metal1 $x [expr {$y0 - 0.15}] [expr {$y1 + 0.15}] 0.36
lassign $head_right(xrn1a) x y0
lassign $head_right(xrn1b) - y1
via 1 $x $y0
via 1 $x $y1
vwire metal2 $x $y0 $y1 0.3
lassign [bbox xrn1a] - - leg_x1

# Join the tn ends at the left and take n1, n2 and tn up the left edge to channel A
lassign $head_left(xrn2b) x y0
lassign $head_left(xrn1b) - y1
vwire metal1 $x [expr {$y0 - 0.15}] [expr {$y1 + 0.15}] 0.36
foreach {name net column} [list xrn1a n1 1.6 xrn2a n2 [expr {1.6 + $column_pitch}] xrn2b tn [expr {1.6 + 2 * $column_pitch}]] {
    lassign $head_left($name) x y
    hwire metal1 [expr {$column - 0.15}] $x $y 0.3
    via 1 $column $y
    stub A $net $column $y
}
puts "kite_stimamp: legs placed, [um [expr {$leg_x1 - $leg_x0}]] um long"

# Join the bias nets that both channels carry, beside the pair's right dummy
set jumper_x [expr {$pair_right_x1 + 0.8}]
foreach net {vbp vcp} {
    set x [free_place $net $jumper_x [track_y A $net] [track_y B $net]]
    channel_jumper $net $x A B
}
set x [free_place vr $middle_x1 [track_y A vr] [track_y B vr]]
channel_jumper vr $x A B
set x [free_place en $middle_x1 [track_y B en] [track_y C en]]
channel_jumper en $x B C

# Place the vbn capacitor right of the PMOS well and feed its top plate from an island below it
set cap_x0 [expr {max($well_x1, $middle_x1) + 2.5}]
set cap_y0 [expr {[track_y B vbn] + 4.0}]
place xcbn $cap_x0 $cap_y0
lassign [bbox xcbn] cap_x0 cap_y0 cap_x1 cap_y1
set feed_x [expr {$cap_x0 + 3.0}]
set island_y [expr {$cap_y0 - 2.2}]
rect metal5 [expr {$feed_x - 0.6}] [expr {$island_y - 1.2}] [expr {$feed_x + 0.6}] [expr {$island_y + 0.6}]
via 4 $feed_x [expr {$island_y - 0.8}]
via 5 $feed_x $island_y 0.62 0.62
vwire metal6 $feed_x [expr {$island_y - 1.0}] [expr {$cap_y0 + 2.0}] 2.0
jumper vbn $feed_x [track_y B vbn] [expr {$island_y - 0.8}]
track_reach B vbn $feed_x
puts "kite_stimamp: wired"

# Draw the outer substrate ring and the ties under the sink row and the middle row
select top cell
lassign [box values] - - cell_x1 cell_y1
set cell_w [expr {max($cell_x1, $sink_x1, $leg_x1) + $edge}]
set cell_h [expr {max($cell_y1, [track_y C en]) + $edge}]
tap_ring p 0 0 $cell_w $cell_h
foreach y [list $tie0_y $tie1_y] {
    tie_bar 1.0 [expr {$cell_w - 1.0}] $y
    hwire metal1 -0.1 [expr {$cell_w + 0.1}] $y 0.16
}

# Tie the capacitor's bottom plate to the ring at the right edge
set plate_y [expr {($cap_y0 + $cap_y1) / 2.0}]
ring_via [expr {$cell_w - 0.1}] $plate_y
stack 2 5 [expr {$cell_w - 0.1}] $plate_y
rect metal5 [expr {$cap_x1 - 1.0}] [expr {$plate_y - 1.0}] [expr {$cell_w + 0.1}] [expr {$plate_y + 1.0}]

draw_tracks

# Check that no en or enb line runs in a channel beside pa, the pair or the mirror, and print the loops' nodes
lassign $track_span(B,pa) pa_x0 pa_x1
set guarded [list [list pa B $pa_x0 $pa_x1] [list pair {A B} $pair_left_x0 $pair_right_x1] \
    [list mirror {B C} $well_devices_x0 [lindex [bbox mirror_right] 2]]]
foreach key [array names track_span] {
    lassign [split $key ,] channel net
    if {$net ni {en enb}} {
        continue
    }
    lassign $track_span($key) x0 x1
    foreach item $guarded {
        lassign $item name channels guard_x0 guard_x1
        if {$channel in $channels && $x0 < $guard_x1 + 0.5 && $guard_x0 < $x1 + 0.5} {
            error "kite_stimamp: $net in channel $channel runs from x [um $x0] to [um $x1], over $name"
        }
    }
}
foreach net {pa gp gn vbn} {
    lassign $track_span(B,$net) x0 x1
    puts "kite_stimamp: $net track from x [um $x0] to [um $x1], [um [expr {$x1 - $x0}]] um"
}

# Label the ports on their tracks
foreach {net channel index} {inp A 1 inn A 2 out B 3 en C 4 nulp A 5 nuln A 6 gp B 7 gn B 8 vb B 9 vdd B 10} {
    lassign $track_span($channel,$net) x0
    pin $net metal3 $x0 [track_y $channel $net] $index
}
pad metal1 [expr {$cell_w / 2.0}] 0.1 0.2 0.2
pin vss metal1 [expr {$cell_w / 2.0}] 0.1 11

# Print the area, then check and write
select top cell
lassign [box values] x0 y0 x1 y1
set area_w [expr {$x1 - $x0}]
set area_h [expr {$y1 - $y0}]
puts "kite_stimamp: area [um $area_w] x [um $area_h] um, [format %.0f [expr {$area_w * $area_h}]] um2"
finish kite_stimamp
quit -noprompt
