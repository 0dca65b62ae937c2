# ------------------------------------------------------------------------------
# pad_devices.tcl   bond pad and pad devices of esd_pad
# ------------------------------------------------------------------------------

# finger counts, 10 um each, even so that every device is whole units
set mp_fingers 58
set mn_fingers 52

foreach count [list $mp_fingers $mn_fingers] {
    if {$count % 2} {
        error "finger counts must be even, got $count"
    }
}

# ------------------------------------------------------------------------------
# Dimensions, um
# ------------------------------------------------------------------------------

set finger_width     10
set mp_length        0.4
set mn_length        0.45

# Source straps, Metal1, with their width at the bar (see Width rule), and
# unit pitch. MP_PAD's units share their outer source strips, and its straps
# widen over the gates. MN_PAD's straps are too wide for that, so its units
# are spread until the two contact columns of a merged source strip clear
# each other (Cnt.b). Strap Metal1 near the drain costs more pad capacitance
# than a wider pitch, which is why MN_PAD is not drawn at 2.0 um. Each strap
# is drawn in strap_steps steps along the finger.
set mp_strap         0.48
set mp_pitch         1.56
set mn_strap         1.21
set mn_pitch         2.3
set strap_steps      8

# bond pad, centred on the origin, with the TopVia2 band of each plate
# between the opening and the pad edge
set pad_half         40
set opening_half     33
set via6_inner       33.5
set via6_outer       39.9

# Pad.d1R asks 11.2 um from the opening to any Activ
set pad_to_activ     11.5

# The guard ring is moved out so that its Metal2 clears the gate Metal2 row
# (Mn.e) and its implant clears the gate ends on the side with no gate
# contact (pSD.i1, pSD.j1). On the other sides its centre line keeps the
# generator's own distance from the outer source diffusion.
set guard_gap        0.7
set ring_space       0.36

# drain stack half widths, Metal2 to Metal4 and Metal5
set stack_half       0.10
set top_half         0.31

# ring straps and buses, Metal2 to Metal4
set side_band        8.0
set bus_width        22.5
set top_bus_gap      8.5

# Collector rings, the second guard ring of each device: an n-well ring tied
# to VDD around MN_PAD and a p-tap ring tied to VSS around MP_PAD, each with
# two contact rows. The gap from the inner ring's Activ is the n-well rule
# on either side of the well edge (NW.f and NW.e1 for MP_PAD, NW.f1 and
# NW.e for MN_PAD, 0.86 um) with a little margin. Both rings are strapped
# into the rail buses of the far side by Metal2 to Metal4 trunks outside the
# gate straps. The trunks keep pad_halo from the bond pad, the reach of the
# kit's extraction for fringe coupling (sidehalo), because a VDD trunk 2 um
# from the pad added 3 fF of pad capacitance on each side. New metal keeps
# wide_space from other metal, the spacing of lines wider than 10 um
# (M1.f, Mn.f).
set collector_width  0.64
set collector_gap    0.9
set well_overlap     0.24
set collector_strap  3.0
set wide_space       0.6
set trunk_width      2.0
set trunk_gap        0.6
set pad_halo         8.0

# The cell is at least 84 um wide, and grows so that each gate strap keeps
# 1 um from the side bands. The gate straps sit 0.7 um inside the cell edge.
set cell_half_least  42
set strap_to_band    1.0
set strap_inset      0.7

# ------------------------------------------------------------------------------
# Width rule
# ------------------------------------------------------------------------------

# The HBM path asks 1 um of Metal1 to Metal5 for each 30 mA. A source strap
# gathers its current evenly along the finger, so the figures below are at
# the bar, and every step is as wide as the current at its own bus-side end
# asks. Each current is the larger of two figures at the worst corner: a DC
# run of one kit finger carrying 1.33 A over the finger count, and the strip
# current recorded for the earlier single-device drawing (13.2 mA for MP_PAD
# at 62 fingers, 32.7 mA for MN_PAD at 58), scaled to the present count by the
# same run. Fewer fingers raise every strap current, so the widths must follow
# the counts.
#
#                merged strap, two fingers        end strap, one finger
#     MP_PAD     14.3 mA  0.48 um  29.8 mA/um     7.2 mA  0.28 um   25.6 mA/um
#     MN_PAD     36.1 mA  1.21 um  29.8 mA/um    18.0 mA  0.605 um  29.8 mA/um
#
# Every other strap and bus meets the rule too, or carries its current
# through its thickness only (strip Metal1 and Metal2 to Metal4 of the
# drains, ring Metal1, the Metal2 under the buses). The ring band on the pad
# side is sized for half of the ring current, 0.5 A for MP_PAD.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layers x1 y1 x2 y2} {
    set left   [snap [expr {min($x1, $x2)}]]
    set right  [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top    [snap [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    foreach layer $layers {
        paint $layer
    }
}

# y of a device coordinate u, which grows away from the pad
proc to_y {device u} {
    return [expr {[dict get $device centre] + [dict get $device sign] * $u}]
}

proc urect {device layers x1 u1 x2 u2} {
    rect $layers $x1 [to_y $device $u1] $x2 [to_y $device $u2]
}

# via array kept 0.06 um inside its metal, so every cut has an endcap
proc vias {layers x1 y1 x2 y2} {
    set inset 0.06
    rect $layers [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

proc uvias {device layers x1 u1 x2 u2} {
    vias $layers $x1 [to_y $device $u1] $x2 [to_y $device $u2]
}

proc bbox_of {cell layer x1 y1 x2 y2} {
    load $cell
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# ------------------------------------------------------------------------------
# Units and measurement
# ------------------------------------------------------------------------------

# One unit is source, drain and source. The generator calls the outer strips
# of an even finger count drains, so its source strip is the drain of the
# schematic, and only that strip gets Via1. The gate contacts sit on the side
# facing the pad, so the source straps reach the bar on the bus side with no
# gate row to cross. A ring distance of zero draws no guard ring.
proc make_unit {type length gate_side pad_vias ring_distance} {
    if {$gate_side eq "bottom"} {
        set top_contact 0
        set bottom_contact 1
    } else {
        set top_contact 1
        set bottom_contact 0
    }
    if {$ring_distance > 0} {
        set ring [list guard 1 set_x_to_guard $ring_distance set_y_to_guard $::guard_gap]
    } else {
        set ring [list guard 0]
    }
    return [magic::gencell_makecell sg13g2::$type w $::finger_width \
        l $length nf 2 full_metal 1 conn_gates 1 \
        topc $top_contact botc $bottom_contact viagate 100 \
        viadrn 0 viasrc $pad_vias doports 0 {*}$ring]
}

# u of a generator y, in the frame that grows away from the pad
proc to_u {sign y1 y2} {
    if {$sign > 0} {
        return [list $y1 $y2]
    }
    return [list [expr {-$y2}] [expr {-$y1}]]
}

# Geometry of a unit in its own frame, with y turned into u (sign +1 above
# the pad, -1 below it). Offsets in x are taken from the drain centre.
proc measure_unit {cell gate_layer diff_layer length sign} {
    load $cell
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    select clear

    lassign [bbox_of $cell $gate_layer $cx1 $cy1 $cx2 $cy2] gx1 gy1 gx2 gy2
    lassign [bbox_of $cell $diff_layer $cx1 $cy1 $cx2 $cy2] dx1
    set drain_x [expr {($gx1 + $gx2) / 2.0}]
    set gate_x [expr {$gx1 + $length / 2.0}]

    set strip_via [bbox_of $cell via1 [expr {$drain_x - 0.02}] $cy1 \
        [expr {$drain_x + 0.02}] $cy2]
    set gate_via [bbox_of $cell via1 [expr {$gate_x - 0.02}] $cy1 \
        [expr {$gate_x + 0.02}] $cy2]
    set strip_metal [bbox_of $cell allm1 [expr {$drain_x - 0.02}] [expr {$gy1 - 0.3}] \
        [expr {$drain_x + 0.02}] [expr {$gy2 + 0.3}]]

    # the source contact Metal1 between the outer diffusion edge and the gate
    set source_metal [bbox_of $cell allm1 $dx1 $gy1 $gx1 $gy2]

    if {$sign > 0} {
        set metal_u [lindex $strip_metal 3]
    } else {
        set metal_u [expr {-[lindex $strip_metal 1]}]
    }
    return [dict create sign $sign \
        diff_half [expr {$drain_x - $dx1}] \
        strap_edge [expr {$drain_x - [lindex $source_metal 2]}] \
        channel_u [to_u $sign $gy1 $gy2] \
        via_u [to_u $sign [lindex $strip_via 1] [lindex $strip_via 3]] \
        gate_u [to_u $sign [lindex $gate_via 1] [lindex $gate_via 3]] \
        metal_u $metal_u]
}

# guard ring of the middle unit
proc measure_ring {device cell ring_layer} {
    load $cell
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    select clear
    lassign [bbox_of $cell $ring_layer $cx1 $cy1 $cx2 $cy2] rx1 ry1 rx2 ry2
    dict set device ring_x [list $rx1 $rx2]
    dict set device ring_u [to_u [dict get $device sign] $ry1 $ry2]
    return $device
}

# Units sit at one pitch, and the outer source strips of neighbours, with
# the diffusion painted between them, form one merged source strip. At a
# pitch of twice the gate length plus 0.76 um the two strips coincide,
# otherwise their contact columns need 0.18 um between them (Cnt.b). The
# middle unit carries the guard ring. With an even number of units it sits
# half a pitch east of the centre, and its ring is sized for the west end.
proc make_device {type gate_layer diff_layer ring_layer length fingers strap \
        pitch gate_side pad_vias sign} {
    set unit [make_unit $type $length $gate_side $pad_vias 0]
    set device [measure_unit $unit $gate_layer $diff_layer $length $sign]

    set units [expr {$fingers / 2}]
    set drains {}
    for {set index 0} {$index < $units} {incr index} {
        lappend drains [expr {($index - ($units - 1) / 2.0) * $pitch}]
    }

    set diff_half [dict get $device diff_half]
    set reach [expr {max($pitch / 2.0, $diff_half)}]
    set ring_distance [expr {($units / 2) * $pitch + $reach + $::ring_space - $diff_half}]
    set middle [make_unit $type $length $gate_side $pad_vias $ring_distance]
    set device [measure_ring $device $middle $ring_layer]
    set offset [lindex $drains [expr {$units / 2}]]
    dict set device ring_x [lmap x [dict get $device ring_x] {expr {$x + $offset}}]

    dict set device unit $unit
    dict set device middle $middle
    dict set device strap $strap
    dict set device pitch $pitch
    dict set device reach $reach
    dict set device drains $drains
    dict set device diff_layer $diff_layer
    return $device
}

proc place_units {device} {
    set middle [expr {[llength [dict get $device drains]] / 2}]
    set index 0
    foreach x [dict get $device drains] {
        if {$index == $middle} {
            set cell [dict get $device middle]
        } else {
            set cell [dict get $device unit]
        }
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap $x] [dict get $device centre]
        incr index
    }
}

# ------------------------------------------------------------------------------
# Straps of one device
# ------------------------------------------------------------------------------

# Steps of a source strap, each as u1 u2 width. A step is as wide as the
# current at its bus-side end asks, and never narrower than the contact
# Metal1 that it joins. The last step runs on to the bar.
proc strap_profile {device width least bus_u} {
    lassign [dict get $device channel_u] channel_low channel_high
    set step_length [expr {($channel_high - $channel_low) / $::strap_steps}]
    set steps {}
    for {set step 1} {$step <= $::strap_steps} {incr step} {
        set u1 [expr {$channel_low + ($step - 1) * $step_length}]
        set u2 [expr {$channel_low + $step * $step_length}]
        if {$step == 1} {
            set u1 [expr {$channel_low + 0.07}]
        }
        if {$step == $::strap_steps} {
            set u2 [expr {$bus_u + 0.1}]
        }
        lappend steps $u1 $u2 [expr {max($width * $step / $::strap_steps, $least)}]
    }
    return $steps
}

proc draw_straps {device gate_side} {
    set pitch [dict get $device pitch]
    set strap [dict get $device strap]
    set reach [dict get $device reach]
    set drains [dict get $device drains]
    set diff_half [dict get $device diff_half]
    set strap_edge [dict get $device strap_edge]
    lassign [dict get $device channel_u] channel_low channel_high
    lassign [dict get $device via_u] via_low via_high
    lassign [dict get $device gate_u] gate_low gate_high
    lassign [dict get $device ring_x] ring_x1 ring_x2
    lassign [dict get $device ring_u] ring_u1 ring_u2
    set metal_end [dict get $device metal_u]
    set first [lindex $drains 0]
    set last [lindex $drains end]
    set start [expr {$first - $reach}]
    set end [expr {$last + $reach}]

    # ring centre lines
    set west  [expr {$ring_x1 + 0.15}]
    set east  [expr {$ring_x2 - 0.15}]
    set inner [expr {$ring_u1 + 0.15}]
    set outer [expr {$ring_u2 - 0.15}]

    set bus_u     [expr {max($metal_end, $via_high + 0.05) + 0.25}]
    set side_u    [expr {$gate_high + 0.3}]
    set pad_edge  [expr {$::pad_half - abs([dict get $device centre])}]
    set band_u    [expr {$pad_edge + 0.5}]
    set west_edge [expr {$west - $::side_band}]
    set east_edge [expr {$east + $::side_band}]

    # Drain stacks. Each drain strip takes its current straight up from
    # Via1 to TopVia1 along the whole finger, so its 0.2 um Metal2 to Metal4
    # carry it only through their thickness. Narrow lines keep PAD light.
    foreach x $drains {
        urect $device {metal2 metal3 metal4} [expr {$x - $::stack_half}] \
            [expr {$via_low + 0.05}] [expr {$x + $::stack_half}] [expr {$via_high + 0.05}]
        urect $device {metal5} [expr {$x - $::top_half}] [expr {$via_low + 0.05}] \
            [expr {$x + $::top_half}] [expr {$via_high + 0.05}]
        urect $device {via2 via3 via4} [expr {$x - 0.1}] [expr {$via_low + 0.1}] \
            [expr {$x + 0.1}] $via_high
        urect $device {via5} [expr {$x - $::top_half}] [expr {$via_low + 0.2}] \
            [expr {$x + $::top_half}] [expr {$via_high - 0.2}]
    }

    # TopMetal1 plate over the drain stacks. It runs under the pad's
    # TopMetal2 to the opening, where a TopVia2 band joins the two.
    set via6_u1 [expr {$pad_edge - ($::pad_half - $::via6_inner)}]
    set via6_u2 [expr {$pad_edge - ($::pad_half - $::via6_outer)}]
    urect $device {metal6} [expr {$first - 0.65}] [expr {$via6_u1 - 0.5}] \
        [expr {$last + 0.65}] [expr {$via_high + 0.15}]
    urect $device {via6} [expr {$first - 0.15}] $via6_u1 [expr {$last + 0.15}] $via6_u2

    # Source diffusion between neighbouring units and past the end units
    if {$reach - $diff_half > 0.001} {
        urect $device [list [dict get $device diff_layer]] $start $channel_low \
            [expr {$first - $diff_half}] $channel_high
        urect $device [list [dict get $device diff_layer]] [expr {$last + $diff_half}] \
            $channel_low $end $channel_high
    }
    for {set index 1} {$index < [llength $drains]} {incr index} {
        set left [expr {[lindex $drains [expr {$index - 1}]] + $diff_half}]
        set right [expr {[lindex $drains $index] - $diff_half}]
        if {$right - $left > 0.001} {
            urect $device [list [dict get $device diff_layer]] $left $channel_low \
                $right $channel_high
        }
    }

    # With an even number of units the ring keeps one pitch spare on the east
    # side. The end source diffusion is carried across it, because the thick
    # oxide of a ring standing alone is narrower than TGO.f allows.
    if {[llength $drains] % 2 == 0} {
        urect $device [list [dict get $device diff_layer]] [expr {$last + $diff_half}] \
            $channel_low [expr {$end + $pitch}] $channel_high
    }

    # Source straps. A draft with Metal2 to Metal4 stacks on the source
    # strips extracted at about 850 fF on PAD, so each source strip carries
    # its current along its Metal1 strap to a bar past the finger ends, with
    # Via1 to the bus. An end strap carries half the current of the others,
    # and its steps grow inward from its outer edge.
    set contact_span [expr {$pitch - 2 * $strap_edge}]
    for {set index 1} {$index < [llength $drains]} {incr index} {
        set middle [expr {([lindex $drains [expr {$index - 1}]] + [lindex $drains $index]) / 2.0}]
        foreach {u1 u2 width} [strap_profile $device $strap $contact_span $bus_u] {
            urect $device {metal1} [expr {$middle - $width / 2.0}] $u1 \
                [expr {$middle + $width / 2.0}] $u2
        }
    }
    foreach {u1 u2 width} [strap_profile $device [expr {$strap / 2.0}] \
            [expr {$reach - $strap_edge}] $bus_u] {
        urect $device {metal1} $start $u1 [expr {$start + $width}] $u2
        urect $device {metal1} [expr {$end - $width}] $u1 $end $u2
    }
    urect $device {metal1} [expr {$west - 0.13}] $bus_u [expr {$east + 0.13}] [expr {$outer + 1.6}]
    uvias $device {via1} [expr {$west - 0.13}] $bus_u [expr {$east + 0.13}] [expr {$outer + 1.6}]

    # ring Metal1 widened for Via1 on the pad side and both sides
    urect $device {metal1} [expr {$west - 0.13}] [expr {$inner - 0.13}] \
        [expr {$east + 0.13}] [expr {$inner + 0.13}]
    urect $device {metal1} [expr {$west - 0.13}] [expr {$inner - 0.13}] \
        [expr {$west + 0.13}] $bus_u
    urect $device {metal1} [expr {$east - 0.13}] [expr {$inner - 0.13}] \
        [expr {$east + 0.13}] $bus_u
    urect $device {via1} $west [expr {$inner - 0.1}] $east [expr {$inner + 0.1}]
    urect $device {via1} [expr {$west - 0.1}] [expr {$side_u + 0.1}] [expr {$west + 0.1}] [expr {$bus_u - 0.3}]
    urect $device {via1} [expr {$east - 0.1}] [expr {$side_u + 0.1}] [expr {$east + 0.1}] [expr {$bus_u - 0.3}]

    # ring band on the pad side
    urect $device {metal2 metal3 metal4} $west_edge $band_u $east_edge [expr {$inner + 0.13}]
    uvias $device {via2 via3} $west_edge $band_u $east_edge [expr {$inner + 0.13}]

    # ring bands on both sides, Metal2 kept clear of the gate row
    foreach {x1 x2} [list $west_edge [expr {$west + 0.13}] [expr {$east - 0.13}] $east_edge] {
        urect $device {metal3 metal4} $x1 $band_u $x2 $bus_u
        urect $device {metal2} $x1 $side_u $x2 $bus_u
        uvias $device {via3} $x1 [expr {$inner + 0.43}] $x2 [expr {$bus_u - 0.3}]
        uvias $device {via2} $x1 $side_u $x2 [expr {$bus_u - 0.3}]
    }

    # Metal2 under the bus, over the source bar and the ring on the bus side
    urect $device {metal2} $west_edge $bus_u $east_edge [expr {$outer + 2.0}]
    uvias $device {via2} $west_edge $bus_u $east_edge [expr {$outer + 2.0}]

    # gate row joined across the units and carried out past the ring
    if {$gate_side eq "west"} {
        urect $device {metal2} [expr {-$::gate_strap_x - 0.15}] $gate_low $end $gate_high
    } else {
        urect $device {metal2} $start $gate_low [expr {$::gate_strap_x + 0.15}] $gate_high
    }

    dict set device bus_u $bus_u
    dict set device gate_y [to_y $device [expr {($gate_low + $gate_high) / 2.0}]]
    return $device
}

# rail bus, Metal3 and Metal4 across the cell
proc draw_bus {device} {
    set bus_u [dict get $device bus_u]
    set bus_end [expr {$bus_u + $::bus_width}]
    urect $device {metal3 metal4} -$::cell_half $bus_u $::cell_half $bus_end
    uvias $device {via3} -$::cell_half $bus_u $::cell_half $bus_end

    # The top metals keep the extraction's 8 um halo from the drain plate,
    # so they lower the rail resistance without loading PAD.
    set top_u [expr {$bus_u + $::top_bus_gap}]
    urect $device {metal5 metal6 metal7} -$::cell_half $top_u $::cell_half $bus_end
    uvias $device {via4} -$::cell_half $top_u $::cell_half $bus_end
    set inset 0.6
    urect $device {via5 via6} [expr {-$::cell_half + $inset}] [expr {$top_u + $inset}] \
        [expr {$::cell_half - $inset}] [expr {$bus_end - $inset}]
}

# gate strap in Metal2 from the gate row to a rail bus
proc tie_gate {x gate_y bus_y} {
    rect {metal2} [expr {$x - 0.15}] $gate_y [expr {$x + 0.15}] $bus_y
    rect {via2} [expr {$x - 0.15}] [expr {$bus_y - 0.4}] \
        [expr {$x + 0.15}] [expr {$bus_y + 0.4}]
}

# ------------------------------------------------------------------------------
# Collector ring of one device
# ------------------------------------------------------------------------------

# The pad side and both sides keep collector_gap from the inner ring. On the
# bus side the ring clears the source bar and the Metal2 under the bus, so
# that its own Metal2 strap can run under the bus, and the strap clears the
# end of the gate strap there. Metal1 skirts run from the ring to the
# pad-side band and out to the trunk, under the inner ring's bands.
proc draw_collector {device diffusion contact well reach} {
    lassign [dict get $device ring_x] ring_x1 ring_x2
    lassign [dict get $device ring_u] ring_u1 ring_u2
    set width    $::collector_width
    set gap      $::collector_gap
    set strap    $::collector_strap
    set band_u   [expr {$::pad_half - abs([dict get $device centre]) + 0.5}]

    set x1       [expr {$ring_x1 - $gap - $width}]
    set x2       [expr {$ring_x2 + $gap + $width}]
    set u1       [expr {$ring_u1 - $gap - $width}]
    set strap_u  [expr {$ring_u2 - 0.15 + 2.0 + $::wide_space}]
    set u2       [expr {$strap_u + $width}]

    if {$strap_u < [dict get $device bus_u] + 1.4 + $::wide_space} {
        error "collector strap at u $strap_u runs into the gate strap"
    }

    # diffusion and well
    set segments [list $x1 $u1 $x2 [expr {$u1 + $width}] \
        $x1 $strap_u $x2 $u2 \
        $x1 $u1 [expr {$x1 + $width}] $u2 \
        [expr {$x2 - $width}] $u1 $x2 $u2]
    foreach {sx1 su1 sx2 su2} $segments {
        urect $device [list $diffusion] $sx1 $su1 $sx2 $su2
        if {$well ne ""} {
            urect $device [list $well] [expr {$sx1 - $::well_overlap}] \
                [expr {$su1 - $::well_overlap}] [expr {$sx2 + $::well_overlap}] \
                [expr {$su2 + $::well_overlap}]
        }
    }

    # two contact rows, the side rows stopped short of the corners
    set edge 0.07
    foreach u_low [list $u1 $strap_u] {
        urect $device [list $contact] [expr {$x1 + $edge}] [expr {$u_low + $edge}] \
            [expr {$x2 - $edge}] [expr {$u_low + $width - $edge}]
    }
    foreach x_low [list $x1 [expr {$x2 - $width}]] {
        urect $device [list $contact] [expr {$x_low + $edge}] [expr {$u1 + $width + 0.25}] \
            [expr {$x_low + $width - $edge}] [expr {$strap_u - 0.25}]
    }

    # Metal1 skirts
    set top [expr {$strap_u + $strap}]
    urect $device {metal1} $x1 $band_u $x2 [expr {$u1 + $width}]
    urect $device {metal1} $x1 $strap_u $x2 $top
    urect $device {metal1} -$reach $u1 [expr {$x1 + $width}] $top
    urect $device {metal1} [expr {$x2 - $width}] $u1 $reach $top

    # Metal2 strap under the bus, out to the trunks
    urect $device {metal2} -$reach $strap_u $reach $top
    uvias $device {via1} $x1 $strap_u $x2 $top

    dict set device collector_u [list $u1 $top]
    dict set device strap_u $strap_u
    return $device
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# At L 0.45 um the generator runs the strip Via1 to 0.15 um from the gate
# Metal2 row (M2.b), so the NMOS columns stop 0.1 um short on the gate side.
# At L 0.4 um it shortens them itself.
set mp [make_device sg13_hv_pmos hvpmos hvpdiff hvnsd $mp_length $mp_fingers \
    $mp_strap $mp_pitch bottom 100 1]
set mn [make_device sg13_hv_nmos hvnmos hvndiff hvpsd $mn_length $mn_fingers \
    $mn_strap $mn_pitch top -99 -1]

# each collector ring's pad-side edge sits pad_to_activ outside the opening
set activ_edge [expr {$opening_half + $pad_to_activ + $collector_width + $collector_gap}]
dict set mp centre [snap [expr {$activ_edge - [lindex [dict get $mp ring_u] 0]}]]
dict set mn centre [snap [expr {-$activ_edge + [lindex [dict get $mn ring_u] 0]}]]

# cell width from the wider device
set band_edge 0
foreach device [list $mp $mn] {
    foreach x [dict get $device ring_x] {
        set band_edge [expr {max($band_edge, abs($x) - 0.15 + $side_band)}]
    }
}
set gate_strap_x [snap [expr {max($cell_half_least - $strap_inset, \
    $band_edge + $strap_to_band + 0.15)}]]
set trunk_a [snap [expr {max($gate_strap_x + 0.15 + $trunk_gap, $pad_half + $pad_halo)}]]
set trunk_b [snap [expr {$trunk_a + $trunk_width + $trunk_gap}]]
set cell_half [snap [expr {$trunk_b + $trunk_width + $strap_inset}]]

# The start-up cell becomes the top cell, so that writeall has no unnamed
# cell to refuse.
load (UNNAMED)
cellname rename (UNNAMED) pad_devices
place_units $mp
place_units $mn

set mp [draw_straps $mp west]
set mn [draw_straps $mn east]

# ------------------------------------------------------------------------------
# Rail buses and gate straps
# ------------------------------------------------------------------------------

draw_bus $mp
draw_bus $mn

set vdd_tap [to_y $mp [expr {[dict get $mp bus_u] + 1.0}]]
set vss_tap [to_y $mn [expr {[dict get $mn bus_u] + 1.0}]]

# MP_PAD gate to VDD, MN_PAD gate to VSS
tie_gate -$gate_strap_x [dict get $mp gate_y] $vdd_tap
tie_gate $gate_strap_x [dict get $mn gate_y] $vss_tap

# ------------------------------------------------------------------------------
# Collector rings and trunks
# ------------------------------------------------------------------------------

set mp [draw_collector $mp psd psc "" [expr {$trunk_b + $trunk_width}]]
set mn [draw_collector $mn nsd nsc nwell [expr {$trunk_a + $trunk_width}]]

set vdd_edge [to_y $mp [dict get $mp bus_u]]
set vss_edge [to_y $mn [dict get $mn bus_u]]
lassign [lmap u [dict get $mp collector_u] {to_y $mp $u}] mp_ring_y mp_top_y
lassign [lmap u [dict get $mn collector_u] {to_y $mn $u}] mn_ring_y mn_top_y
set mp_strap_y [to_y $mp [dict get $mp strap_u]]

# Trunk A carries VDD down to the MN_PAD collector, and its Metal2 stops
# short of the MP_PAD collector strap, which passes under it to trunk B.
# Trunk B carries VSS up to the MP_PAD collector.
foreach side {-1 1} {
    set a1 [expr {$side * $trunk_a}]
    set a2 [expr {$side * ($trunk_a + $trunk_width)}]
    set b1 [expr {$side * $trunk_b}]
    set b2 [expr {$side * ($trunk_b + $trunk_width)}]

    rect {metal3 metal4} $a1 [expr {$vss_edge + $wide_space}] $a2 [expr {$vdd_edge + 1.0}]
    rect {metal2} $a1 $mn_top_y $a2 [expr {$mp_strap_y - $wide_space}]
    vias {via2 via3} $a1 [expr {$vss_edge + $wide_space}] $a2 [expr {$vdd_edge - 0.3}]
    vias {via1} $a1 $mn_top_y $a2 $mn_ring_y

    rect {metal3 metal4} $b1 [expr {$vss_edge - 1.0}] $b2 [expr {$vdd_edge - $wide_space}]
    rect {metal2} $b1 [expr {$vss_edge - 1.0}] $b2 $mp_top_y
    vias {via2 via3} $b1 [expr {$vss_edge + 0.3}] $b2 [expr {$vdd_edge - $wide_space}]
    vias {via1} $b1 $mp_ring_y $b2 $mp_top_y
}

# ------------------------------------------------------------------------------
# Bond pad
# ------------------------------------------------------------------------------

# TopMetal2 alone, as the kit's bond pad without its metal stack. A
# TopMetal1 plate under the whole pad adds about 18 fF at PAD, and taking it
# from under the opening alone gives back less than 1 fF, because its inner
# edge then fringes to the substrate. The plates of the devices reach in
# from either side, and their TopVia2 bands stay outside the opening.
rect {metal7} -$pad_half -$pad_half $pad_half $pad_half
rect {glass} -$opening_half -$opening_half $opening_half $opening_half

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

box values 0 0 0 0
label PAD c metal7
box values 0 [snap $vdd_tap] 0 [snap $vdd_tap]
label VDD c metal3
box values 0 [snap $vss_tap] 0 [snap $vss_tap]
label VSS c metal3

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

writeall force
gds write pad_devices.gds
quit -noprompt
