# kite_lna layout: the eight drawn leaf cells placed as one channel and joined by straight routes
#
# Floorplan (architecture, The assembled channel), west to east along the array's mirror axis:
#   kite_servo | kite_inputdc with PRp above and PRn below | the input corridor | kite_ota | kite_caparray | kite_blank
# kite_bias and kite_vcm sit in the south-west corner, away from the input routes.
# xp leaves the array's north edge and xn its south edge; the two trunks run as mirror images about the axis
# to the corridor, where the pseudo-resistor stacks, kite_inputdc and the OTA's inputs take them, and from there
# as a pair over kite_inputdc to kite_servo. out runs south of the xn trunk, 30 um away, and vcm reaches the
# array from the north, so that neither runs beside an input route. No logic-level line (por, blank) comes
# near xp or xn.

puts "kite_lna: start"
file delete -force kite_lna.mag

# Read the drawn cells as they are, keeping their layers
gds readonly true
foreach leaf {kite_caparray kite_ota kite_pseudores kite_inputdc kite_servo kite_bias kite_vcm kite_blank} {
    if {![file exists $leaf.gds]} {
        error "kite_lna: no $leaf.gds; build the leaf layouts first"
    }
    gds read $leaf.gds
}
load kite_lna -force
units microns
source [file join [file dirname [info script]] helpers.tcl]

# Place one leaf cell as instance name, turned by orient, with its bounding box's lower left corner at x y
# Orientations: r0 as drawn, mx mirrored east to west, my mirrored north to south, r180 turned half round,
# tr transposed (x and y exchanged), ts turned so that the drawn south edge faces east and the drawn
# west edge faces north.
proc put {cell name orient x y} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    switch $orient {
        r0 {}
        mx {sideways}
        my {upsidedown}
        r180 {sideways; upsidedown}
        tr {clockwise 90; upsidedown}
        ts {clockwise 90; sideways}
        default {error "kite_lna: unknown orientation $orient"}
    }
    move to [um $x]um [um $y]um
    select clear
}

# Coordinates of a leaf cell's port label after placement (helpers.tcl's terminal gives its centre)
proc atx {name label} {return [lindex [terminal $name $label] 0]}
proc aty {name label} {return [lindex [terminal $name $label] 1]}


# ---------------------------------------------------------------- wiring primitives
# Metal levels 1 to 7 are Metal1 to Metal5, TopMetal1 and TopMetal2.
set metal_of {{} metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cut_of {{} via1 via2 via3 via4 via5 via6}
proc metal {level} {return [lindex $::metal_of $level]}

# A straight wire of width w from x0 y0 to x1 y1, horizontal or vertical, carried w/2 past each end so that
# two wires that meet at a corner overlap
proc wire {level w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    if {abs($y1 - $y0) < 1e-6} {
        rect [metal $level] [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    } elseif {abs($x1 - $x0) < 1e-6} {
        rect [metal $level] [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]
    } else {
        error "kite_lna: wire from $x0 $y0 to $x1 $y1 is not straight"
    }
}

# Straight wires through a list of points
proc route {level w points} {
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} {break}
        wire $level $w $x0 $y0 $x1 $y1
    }
}

# Half size of the pad on each level around a stack of cuts, and of each cut's drawn area:
# TopVia1 needs 0.42 um of TopMetal1 around its cut, and TopVia2 0.5 um of both top metals.
proc pad_half {level from to} {
    if {$level >= 6} {return 1.2}
    if {$level == 5 && $to >= 6} {return 0.45}
    return 0.2
}
proc cut_half {level} {
    if {$level == 6} {return 0.95}
    if {$level == 5} {return 0.31}
    return 0.1
}

# A stack of vias from metal level from up to metal level to at x y
proc lift {from to x y} {
    if {$from > $to} {lassign [list $from $to] to from}
    set x [um $x]
    set y [um $y]
    for {set level $from} {$level <= $to} {incr level} {
        pad [metal $level] $x $y [pad_half $level $from $to] [pad_half $level $from $to]
        if {$level < $to} {
            set c [cut_half $level]
            rect [lindex $::cut_of $level] [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        }
    }
}

# Label a net on metal at x y
proc net_label {name level x y} {
    box values [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label $name c [metal $level]
}

# Widths
set sig 2.0
set low 0.3
set supply 4.0

# ---------------------------------------------------------------- placement
set axis 110.0
put kite_caparray xcap r0 -40.6 -40.6
lassign [terminal xcap xp] xp_x xp_top
shift xcap [expr {222.0 - $xp_x}] [expr {259.6 - $xp_top}]
lassign [bbox xcap] cap_w cap_s cap_e cap_n
puts "kite_lna: array [um $cap_w] [um $cap_s] [um $cap_e] [um $cap_n]"

# OTA as drawn, its inputs facing the corridor, their midpoint on the axis
set ota_gap 30.0
put kite_ota xota r0 [expr {$cap_w - $ota_gap - 197.84}] 60
shift xota 0 [expr {$axis - ([aty xota inp] + [aty xota inn]) / 2.0}]
lassign [bbox xota] ota_w ota_s ota_e ota_n

# The corridor: trunk centre line
set corridor [expr {$ota_w - 7.0}]

# kite_inputdc transposed, xp and xn on its east edge at the same distance above and below the axis
set column_e [expr {$corridor - 10.0}]
put kite_inputdc xdc tr [expr {$column_e - 117.46}] 60
shift xdc 0 [expr {$axis - ([aty xdc xp] + [aty xdc xn]) / 2.0}]
lassign [bbox xdc] dc_w dc_s dc_e dc_n
shift xdc [expr {$column_e - $dc_e}] 0
lassign [bbox xdc] dc_w dc_s dc_e dc_n

# The pseudo-resistor stacks as mirror images about the axis, each with its a end toward the corridor
set pr_gap 16.0
put kite_pseudores xprp mx [expr {$column_e - 32.6}] [expr {$dc_n + $pr_gap}]
lassign [bbox xprp] prp_w prp_s prp_e prp_n
shift xprp [expr {$column_e - $prp_e}] 0
lassign [bbox xprp] prp_w prp_s prp_e prp_n
put kite_pseudores xprn r180 $prp_w [expr {2.0 * $axis - $prp_n}]
lassign [bbox xprn] prn_w prn_s prn_e prn_n
shift xprn [expr {$prp_w - $prn_w}] [expr {2.0 * $axis - $prp_n - $prn_s}]
lassign [bbox xprn] prn_w prn_s prn_e prn_n

# kite_servo west of kite_inputdc, its input ports on its east edge straddling the axis
set servo_gap 60.0
put kite_servo xservo ts [expr {$dc_w - $servo_gap - 101.18}] -250
shift xservo 0 [expr {$axis - ([aty xservo xp] + [aty xservo xn]) / 2.0}]
lassign [bbox xservo] sv_w sv_s sv_e sv_n
shift xservo [expr {$dc_w - $servo_gap - $sv_e}] 0
lassign [bbox xservo] sv_w sv_s sv_e sv_n

# kite_blank east of the array, its plate edge toward the array and its axis on the channel's axis
set blank_gap 50.0
put kite_blank xblank ts [expr {$cap_e + $blank_gap}] -120
shift xblank 0 [expr {$axis - ([aty xblank ep] + [aty xblank en]) / 2.0}]
lassign [bbox xblank] bl_w bl_s bl_e bl_n
shift xblank [expr {$cap_e + $blank_gap - $bl_w}] 0
lassign [bbox xblank] bl_w bl_s bl_e bl_n

# kite_vcm and kite_bias in the south-west corner, below the out route
set south_row -140.0
put kite_vcm xvcm my [expr {$dc_w - 5.0}] [expr {$south_row - 175.56}]
lassign [bbox xvcm] vcm_w vcm_s vcm_e vcm_n
put kite_bias xbias my [expr {$vcm_e + 30.0}] [expr {$south_row - 156.94}]
lassign [bbox xbias] bias_w bias_s bias_e bias_n

# Write where each leaf instance lies, for layout/channel_netlist.py (a generated file under build/layout)
set places [open kite_lna_cells.txt w]
foreach name {xcap xota xdc xprp xprn xservo xblank xvcm xbias} {
    lassign [bbox $name] x0 y0 x1 y1
    puts "kite_lna: $name [um $x0] [um $y0] [um $x1] [um $y1]"
    puts $places "$name [um $x0] [um $y0] [um $x1] [um $y1]"
}
close $places

# ---------------------------------------------------------------- input routes
# xp and xn are mirror images about the axis up to the OTA's inputs. Each leaves the array on TopMetal2,
# turns toward the corridor at the same distance from the array's edge, and drops to the OTA on Metal4.
set trunk_off 19.4
set xp_turn [expr {$cap_n + $trunk_off}]
set xn_turn [expr {2.0 * $axis - $xp_turn}]
lassign [terminal xcap xp] cx cy
route 7 $sig [list $cx $cy $cx $xp_turn $corridor $xp_turn $corridor [expr {$axis + 3.0}]]
lassign [terminal xcap xn] cx cy
route 7 $sig [list $cx $cy $cx $xn_turn $corridor $xn_turn $corridor [expr {$axis - 3.0}]]
foreach {net side} {inp 1 inn -1} {
    lassign [terminal xota $net] ox oy
    lift 4 7 $corridor [expr {$axis + 3.0 * $side}]
    route 4 $low [list $corridor [expr {$axis + 3.0 * $side}] $corridor $oy $ox $oy]
    lift 3 4 $ox $oy
}
net_label xp 7 $corridor [expr {$axis + 20.0}]
net_label xn 7 $corridor [expr {$axis - 20.0}]

# The pseudo-resistor stacks and kite_inputdc take the trunks in the corridor, mirror images about the axis.
foreach {pr net} {xprp xp xprn xn} {
    lassign [terminal $pr a] px py
    route 3 $low [list $px $py $corridor $py]
    lift 3 7 $corridor $py
}
foreach net {xp xn} {
    lassign [terminal xdc $net] px py
    route 2 $low [list $px $py $corridor $py]
    lift 2 7 $corridor $py
}

# The pair to kite_servo runs over kite_inputdc at the levels of its taps and crosses once in the gap,
# because kite_servo takes xn above xp; xn crosses under xp on TopMetal1.
set servo_stack [expr {$sv_e + 4.1}]
set xp_jog [expr {$dc_w - 32.0}]
set xn_jog [expr {$dc_w - 22.0}]
lassign [terminal xdc xp] - dcp_y
lassign [terminal xdc xn] - dcn_y
lassign [terminal xservo xp] sxp_x sxp_y
lassign [terminal xservo xn] sxn_x sxn_y
route 7 $sig [list $corridor $dcp_y $xp_jog $dcp_y $xp_jog $sxp_y $servo_stack $sxp_y]
route 7 $sig [list $corridor $dcn_y $xn_jog $dcn_y $xn_jog $sxn_y]
lift 6 7 $xn_jog $sxn_y
route 6 $sig [list $xn_jog $sxn_y $servo_stack $sxn_y]
lift 4 7 $servo_stack $sxp_y
lift 4 6 $servo_stack $sxn_y
route 4 $low [list $servo_stack $sxp_y $sxp_x $sxp_y]
route 4 $low [list $servo_stack $sxn_y $sxn_x $sxn_y]

# ---------------------------------------------------------------- vsg, between the pair
# From kite_inputdc's east edge on the axis, west over kite_inputdc on TopMetal1 midway between the pair,
# then across kite_servo to its port.
lassign [terminal xdc vsg] gx gy
lassign [terminal xservo vsg] svx svy
set vsg_lift [expr {$gx + 3.8}]
set vsg_jog [expr {$sv_e + 15.0}]
route 2 $low [list $gx $gy $vsg_lift $gy]
lift 2 6 $vsg_lift $gy
route 6 $sig [list $vsg_lift $gy $vsg_jog $gy $vsg_jog $svy $svx $svy]
lift 3 6 $svx $svy
net_label vsg 6 $vsg_jog [expr {$gy - 10.0}]

# ---------------------------------------------------------------- out
# Every route of out stays south of the xn trunk, 30 um from it, and crosses it once, at the OTA.
set out_bus [expr {$xn_turn - 30.0}]
set out_w [expr {$prn_w - 12.0}]
lassign [terminal xota out] ox oy
lift 3 6 $ox $oy
route 6 $sig [list $ox $oy $ox $out_bus]
lassign [terminal xcap out] ax ay
set below_array [expr {$cap_s - 4.5}]
route 3 $low [list $ax $ay $ax $below_array]
lift 3 6 $ax $below_array
route 6 $sig [list $ax $below_array $ax $out_bus]
lassign [terminal xprn b] bx by
route 3 $low [list $bx $by $out_w $by]
lift 3 6 $out_w $by
lassign [terminal xservo out] sox soy
set servo_out_lift [expr {$sv_e + 4.1}]
route 4 $low [list $sox $soy $servo_out_lift $soy]
lift 4 6 $servo_out_lift $soy
set out_pin_x [expr {$ax + 10.0}]
route 6 $sig [list $servo_out_lift $soy $out_w $soy $out_w $out_bus $out_pin_x $out_bus]
net_label out 6 [expr {$ox + 30.0}] $out_bus

# ---------------------------------------------------------------- plates and pins, east of the array
# ep and en run on TopMetal1 from kite_blank's plate edge to the array's electrode-side plates, mirror images.
set plate_x [expr {$bl_w - 14.6}]
set pin_x [expr {$bl_w - 8.6}]
set plate_turn [expr {$cap_n + 7.4}]
foreach {net port side} {ep inp 1 en inn -1} {
    lassign [terminal xblank $net] bx by
    lassign [terminal xcap $port] ax ay
    set turn [expr {$side > 0 ? $plate_turn : 2.0 * $axis - $plate_turn}]
    set landing [expr {$ay + 4.4 * $side}]
    route 2 $low [list $bx $by $plate_x $by]
    lift 2 6 $plate_x $by
    route 6 $sig [list $plate_x $by $plate_x $turn $ax $turn $ax $landing]
    lift 4 6 $ax $landing
    route 4 $low [list $ax $landing $ax $ay]
    net_label $net 6 [expr {$plate_x - 20.0}] $turn
}

# ---------------------------------------------------------------- the OTA's bias and supply
# Each of the OTA's vbp and vdd crosses the xp trunk once on TopMetal1, where its vss and out cross
# the xn trunk, so that the two trunks see the same crossings.
set north_vbp [expr {$xp_turn + 30.0}]
set north_vdd [expr {$north_vbp + 5.0}]
set north_vcm [expr {$north_vbp + 10.0}]
set north_vpr [expr {$north_vbp + 15.0}]
set north_vss [expr {$north_vbp + 20.0}]
lassign [terminal xota vbp] vx vy
lassign [terminal xota vdd] dx dy
lassign [terminal xota out] ox oy
set ota_vbp_x [expr {$vx - 4.0}]
lift 3 4 $vx $vy
route 4 $low [list $vx $vy $ota_vbp_x $vy]
lift 4 6 $ota_vbp_x $vy
route 6 $sig [list $ota_vbp_x $vy $ota_vbp_x $north_vbp]
set ota_vdd_y [expr {$dy + 6.0}]
set ota_vdd_turn [expr {$ota_n + 25.0}]
lift 3 4 $dx $dy
route 4 $low [list $dx $dy $dx $ota_vdd_y]
lift 4 7 $dx $ota_vdd_y
route 7 $sig [list $dx $ota_vdd_y $dx $ota_vdd_turn $ox $ota_vdd_turn]
lift 6 7 $ox $ota_vdd_turn
route 6 $sig [list $ox $ota_vdd_turn $ox $north_vdd]

# vss of the OTA and of the array's dummies, south of the OTA, crossing the xn trunk where vbp crosses xp
lassign [terminal xota vss] sx sy
lassign [terminal xcap vss] cvx cvy
set ota_vss_y [expr {$ota_s - 6.0}]
route 1 0.5 [list $sx $sy $sx $ota_vss_y $ota_vbp_x $ota_vss_y]
lift 1 7 $ota_vbp_x $ota_vss_y
set cap_vss_x [expr {$cap_w - 15.0}]
route 5 1.0 [list $cvx $cvy $cap_vss_x $cvy]
lift 5 7 $cap_vss_x $cvy
route 7 $sig [list $cap_vss_x $cvy $cap_vss_x $ota_vss_y $ota_vbp_x $ota_vss_y]
set ota_vss_low [expr {$xn_turn - 15.0}]
route 6 $sig [list $ota_vbp_x $ota_vss_y $ota_vbp_x $ota_vss_low]
lift 6 7 $ota_vbp_x $ota_vss_low

# ---------------------------------------------------------------- PRp and PRn: supply, bias and far ends
# Mirror images about the axis; PRp's lines go north, PRn's south.
set pr_vdd_x [expr {$prp_w - 4.0}]
set pr_far_x [expr {$prp_w - 12.0}]
foreach {pr dir} {xprp 1 xprn -1} {
    lassign [terminal $pr vdd] px py
    route 1 0.3 [list $px $py $pr_vdd_x $py]
    lift 1 7 $pr_vdd_x $py
    lassign [terminal $pr vpr] px py
    set pr_vpr_x [expr {$px - 6.4}]
    route 2 $low [list $px $py $pr_vpr_x $py]
    lift 2 7 $pr_vpr_x $py
    lassign [terminal $pr vss] px py
    lift 1 7 $px $py
}
lassign [terminal xprp b] bx by
route 3 $low [list $bx $by $pr_far_x $by]
lift 3 7 $pr_far_x $by

# ---------------------------------------------------------------- kite_servo's bias, supply and trim
# vpr and vss leave its east edge north of the pair; every other port is reached across the cell on
# TopMetal1 (vcm on Metal5), from the columns in the gap that kite_inputdc's corner ports feed.
lassign [terminal xservo vpr] px py
set sv_vpr_y [expr {$py + 6.3}]
set sv_vpr_x [expr {$sv_e + 11.1}]
route 2 $low [list $px $py $px $sv_vpr_y $sv_vpr_x $sv_vpr_y]
lift 2 7 $sv_vpr_x $sv_vpr_y
lassign [terminal xservo vss] px py
set sv_vss_y [expr {$py + 11.3}]
set sv_vss_x [expr {$sv_e + 17.1}]
route 1 0.3 [list $px $py $px $sv_vss_y $sv_vss_x $sv_vss_y]
lift 1 7 $sv_vss_x $sv_vss_y

# kite_inputdc's corner ports fan out on Metal3 and Metal4 to columns 6 um apart, west to east
set column_x0 [expr {$sv_e + 11.1}]
set columns {vsh por vcm vbn vbal vshn vbp vdd}
foreach net $columns index [lsearch -all $columns *] {
    set column($net) [expr {$column_x0 + 6.0 * $index}]
}
set fan_y(por) [aty xservo por]
set fan_y(vcm) [expr {$fan_y(por) - 4.6}]
set fan_y(vbn) [expr {$fan_y(vcm) - 2.5}]
set fan_y(vbal) [expr {$fan_y(vbn) - 2.5}]
set fan_y(vshn) [expr {$fan_y(vbal) - 2.5}]
set fan_y(vbp) [expr {$fan_y(vshn) - 2.5}]
set fan_y(vdd) [expr {$fan_y(vbp) - 2.5}]
foreach net {por vcm vbn vbal vshn vbp vdd} {
    lassign [terminal xdc $net] px py
    route 3 $low [list $px $py $px $fan_y($net)]
    lift 3 4 $px $fan_y($net)
    route 4 $low [list $px $fan_y($net) $column($net) $fan_y($net)]
    lift 4 7 $column($net) $fan_y($net)
}

# across kite_servo to its ports
foreach {net level} {por 6 vsh 6 vdd 6 vbal 6 vshn 6 vcm 5} {
    lassign [terminal xservo $net] px py
    if {$net ne "por"} {lift $level 7 $column($net) $py}
    route $level [expr {$level == 6 ? $sig : $low}] [list $column($net) $py $px $py]
    lift 3 $level $px $py
}

# vsh from kite_vcm's west edge
lassign [terminal xvcm vsh] px py
route 3 $low [list $px $py $column(vsh) $py]
lift 3 7 $column(vsh) $py
route 7 $sig [list $column(vsh) $py $column(vsh) [aty xservo vsh]]
route 7 $sig [list $column(vbal) $fan_y(vbal) $column(vbal) [aty xservo vbal]]
route 7 $sig [list $column(vshn) $fan_y(vshn) $column(vshn) [aty xservo vshn]]
foreach net {por vcm vbn vbp vdd vbal vshn vsh} {
    net_label $net 7 $column($net) [expr {$fan_y(vdd) - 10.0}]
}

# ---------------------------------------------------------------- south tracks, kite_bias and kite_vcm
# TopMetal1 tracks between the out route and the two bias cells, west to east; TopMetal2 columns
# reach them from above and below.
set track_y0 [expr {$out_bus - 12.0}]
set tracks {por vbn vcm vpr vbp vdd vss}
foreach net $tracks index [lsearch -all $tracks *] {
    set track($net) [expr {$track_y0 - 5.0 * $index}]
}
# the bias cells' ports rise to stacks just above the cells
set cell_lift [expr {$vcm_n + 2.8}]
proc rise {name net port_level level {dx 0.0}} {
    global cell_lift low
    lassign [terminal $name $net] px py
    if {$port_level < $level} {lift $port_level $level $px $py}
    route $level $low [list $px $py $px $cell_lift]
    if {$dx != 0.0} {
        route $level $low [list $px $cell_lift [expr {$px + $dx}] $cell_lift]
    }
    lift $level 7 [expr {$px + $dx}] $cell_lift
    return [expr {$px + $dx}]
}
set reach(vcm) [list [rise xvcm vcm 2 2]]
lappend reach(vbn) [rise xvcm vbn 2 2]
lappend reach(por) [rise xvcm por 2 2]
lappend reach(vss) [rise xvcm vss 1 1]
lappend reach(vbp) [rise xbias vbp 3 4]
lappend reach(vbn) [rise xbias vbn 3 4 -8.0]
lappend reach(vpr) [rise xbias vpr 3 4]
lappend reach(por) [rise xbias por 3 4 5.0]
lappend reach(vss) [rise xbias vss 4 4]
lassign [terminal xbias vdd] px py
lift 3 5 $px $py
route 5 $low [list $px $py $px $cell_lift [expr {$px - 3.0}] $cell_lift]
lift 5 7 [expr {$px - 3.0}] $cell_lift
lappend reach(vdd) [expr {$px - 3.0}]
# A port on a cell's edge runs out to x on its own metal, rises there and drops to its net's track.
proc edge_to_track {name port level w x net} {
    global sig track reach
    lassign [terminal $name $port] px py
    route $level $w [list $px $py $x $py]
    lift $level 7 $x $py
    route 7 $sig [list $x $py $x $track($net)]
    lift 6 7 $x $track($net)
    lappend reach($net) $x
}
# kite_vcm's vdd is on its east edge
set vcm_vdd_x [expr {$vcm_e + 4.0}]
edge_to_track xvcm vdd 2 $low $vcm_vdd_x vdd
foreach net {vcm vbn por vss vbp vpr vdd} {
    foreach x $reach($net) {
        if {$x == $vcm_vdd_x} {continue}
        route 7 $sig [list $x $cell_lift $x $track($net)]
        lift 6 7 $x $track($net)
    }
}

# the columns from kite_inputdc down to the tracks
foreach net {por vcm vbn vbp vdd} {
    route 7 $sig [list $column($net) $fan_y($net) $column($net) $track($net)]
    lift 6 7 $column($net) $track($net)
    lappend reach($net) $column($net)
}

# PRn, kite_servo's out side and the OTA's vss come down to the tracks
set pr_vpr_x [expr {[atx xprn vpr] - 6.4}]
foreach {net x y} [list vdd $pr_vdd_x [aty xprn vdd] vpr $pr_vpr_x [aty xprn vpr] vss [atx xprn vss] [aty xprn vss] \
                       vss $ota_vbp_x $ota_vss_low] {
    route 7 $sig [list $x $y $x $track($net)]
    lift 6 7 $x $track($net)
    lappend reach($net) $x
}

# kite_inputdc's substrate ring, at its south edge east of the corner ports
set dc_tie_x [expr {[atx xdc vdd] + 12.0}]
set dc_tie_y [expr {$fan_y(vdd) - 4.0}]
route 1 0.5 [list $dc_tie_x [expr {$dc_s + 0.3}] $dc_tie_x $dc_tie_y]
lift 1 7 $dc_tie_x $dc_tie_y
route 7 $sig [list $dc_tie_x $dc_tie_y $dc_tie_x $track(vss)]
lift 6 7 $dc_tie_x $track(vss)
lappend reach(vss) $dc_tie_x

# ---------------------------------------------------------------- west channel and north lines
# vbp, vdd, vcm, vpr and vss go round kite_servo's west side to the lines north of the xp trunk,
# which feed the OTA, PRp, kite_servo's vpr and vss, and the array's vcm plate.
set west_x0 [expr {$sv_w - 16.0}]
set west_nets {vbp vdd vcm vpr vss}
set under_y0 [expr {$sv_s - 25.0}]
foreach net $west_nets index [lsearch -all $west_nets *] {
    set wx [expr {$west_x0 - 5.0 * $index}]
    set uy [expr {$under_y0 - 5.0 * $index}]
    set north_y [set north_$net]
    # the column that meets the track from below
    switch $net {
        vbp {set cx $column(vbp)}
        vdd {set cx $column(vdd)}
        vcm {set cx $column(vcm)}
        vpr {set cx $column(vbal)}
        vss {set cx $column(vshn)}
    }
    route 7 $sig [list $cx $track($net) $cx $uy]
    lift 6 7 $cx $track($net)
    lift 6 7 $cx $uy
    route 6 $sig [list $cx $uy $wx $uy]
    lift 6 7 $wx $uy
    route 7 $sig [list $wx $uy $wx $north_y]
    lift 6 7 $wx $north_y
    set span($net) [list $wx $wx]
    lappend reach($net) $cx
}

# drops from the north lines
proc drop {net x y {from_level 7}} {
    global span
    set north_y [set ::north_$net]
    if {$from_level == 7} {
        route 7 $::sig [list $x $y $x $north_y]
        lift 6 7 $x $north_y
    }
    lassign $span($net) x0 x1
    set span($net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
}
# the OTA's vbp and vdd are TopMetal1 already
drop vbp $ota_vbp_x 0 6
drop vdd $ox 0 6
# PRp
drop vdd $pr_vdd_x [aty xprp vdd]
drop vpr [expr {[atx xprp vpr] - 6.4}] [aty xprp vpr]
drop vss [atx xprp vss] [aty xprp vss]
drop vcm $pr_far_x [aty xprp b]
# kite_servo's vpr and vss
drop vpr $sv_vpr_x $sv_vpr_y
drop vss $sv_vss_x $sv_vss_y
# the array's vcm plate, from the north
lassign [terminal xcap vcm] ax ay
set landing [expr {$ay + 4.4}]
route 3 $low [list $ax $ay $ax $landing]
lift 3 7 $ax $landing
drop vcm $ax $landing
foreach net $west_nets {
    lassign $span($net) x0 x1
    wire 6 $sig $x0 [set north_$net] $x1 [set north_$net]
    net_label $net 6 [expr {$x0 + 40.0}] [set north_$net]
}

# ---------------------------------------------------------------- kite_blank's supply and logic input
set blank_vss_x [expr {$bl_e + 8.0}]
edge_to_track xblank vss 1 0.5 $blank_vss_x vss
set blank_vdd_x [expr {$bl_e + 16.0}]
edge_to_track xblank vdd 2 $low $blank_vdd_x vdd

# por and vbp leave kite_blank's south edge on Metal3, run west below the south tracks and rise to their
# tracks east of kite_bias. The pin routes of inp and inn reach the channel's north and south edges from
# kite_blank, so every route to the cell's far side crosses one of them. These cross inn and out once, at
# right angles and four levels below their TopMetal2, and run beside no input route.
# The two runs and their rises keep 24 um apart, because the edge of por couples into vbp, the gate of every
# PMOS source in the channel (8.6 fF at 8 um moved vbp 12 mV at the release of por, design notes, F114).
set por_run [expr {$track(vss) - 40.0}]
set vbp_run [expr {$por_run + 24.0}]
set por_rise [expr {$bias_e + 8.0}]
set vbp_rise [expr {$bias_e + 32.0}]
foreach {net run rise} [list por $por_run $por_rise vbp $vbp_run $vbp_rise] {
    lassign [terminal xblank $net] px py
    route 3 $low [list $px $py $px $run $rise $run $rise $track($net)]
    lift 3 6 $rise $track($net)
    lappend reach($net) $rise
}

# the tracks
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    wire 6 $sig [lindex $xs 0] $track($net) [lindex $xs end] $track($net)
    net_label $net 6 [expr {[lindex $xs 0] + 3.0}] $track($net)
}

# ---------------------------------------------------------------- pins
# inp and inn leave kite_blank's plate edge for the north and south edges, out and vss the south edge,
# vdd and blank the east edge.
select top cell
lassign [box values] top_w top_s top_e top_n
set edge_n [expr {$top_n + 4.0}]
set edge_s [expr {$top_s - 4.0}]
set edge_e [expr {$top_e + 4.0}]
foreach {net side} {inp 1 inn -1} {
    lassign [terminal xblank $net] bx by
    route 2 $low [list $bx $by $pin_x $by]
    lift 2 7 $pin_x $by
    set edge [expr {$side > 0 ? $edge_n : $edge_s}]
    route 7 $sig [list $pin_x $by $pin_x $edge]
}
route 7 $sig [list $out_pin_x $out_bus $out_pin_x $edge_s]
lift 6 7 $out_pin_x $out_bus
lassign [terminal xblank blank] bx by
route 3 $low [list $bx $by $edge_e $by]
set vdd_pin_x [expr {$blank_vdd_x}]
# The supply wires end where the signal pins do, half a signal width past the edge line.
set supply_end [expr {$edge_s + ($supply - $sig) / 2.0}]
route 7 $supply [list $blank_vdd_x $track(vdd) $blank_vdd_x $supply_end]
route 7 $supply [list $blank_vss_x $track(vss) $blank_vss_x $supply_end]
# Each pin covers the last square of its wire at the channel's edge, where the wire ends w/2 past its end point.
proc pin_square {name level x y w index} {
    set h [expr {$w / 2.0}]
    box values [um [expr {$x - $h}]]um [um [expr {$y - $h}]]um [um [expr {$x + $h}]]um [um [expr {$y + $h}]]um
    label $name c [metal $level]
    select area label
    port make $index
    select clear
}
pin_square inp 7 $pin_x $edge_n $sig 1
pin_square inn 7 $pin_x $edge_s $sig 2
pin_square out 7 $out_pin_x $edge_s $sig 3
pin_square blank 3 $edge_e $by $low 4
pin_square vdd 7 $blank_vdd_x $supply_end $supply 5
pin_square vss 7 $blank_vss_x $supply_end $supply 6

select top cell
lassign [box values] x0 y0 x1 y1
puts "kite_lna: [um [expr {$x1 - $x0}]] x [um [expr {$y1 - $y0}]] um"
save kite_lna
gds write kite_lna.gds

# the abstract for an integrator: the pins on their metal, every other shape as obstruction
lef write kite_lna -pinonly
quit -noprompt
