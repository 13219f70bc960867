# SP4T receive switch: the sizes of its arms (doc/sp4t_sizing.md), the arm cells that its
# schematic and layout are made of, and the layout of the whole switch

namespace eval pontoon {

    # the series arm is the named set switch_stack arm, the shunt arm its 80 um twin
    proc sp4t_arm_parameters {} {
        set series [set_parameters switch_stack arm]
        set shunt [dict replace $series -fingers 5]
        return [list series $series shunt $shunt]
    }

    # Both arm cells into OUT, named from their parameters; returns series and shunt names
    proc sp4t_arm_cells {{out build}} {
        set names {}
        foreach {role parameters} [sp4t_arm_parameters] {
            lappend names $role [switch_stack -out $out {*}$parameters]
        }
        return $names
    }

    # Floorplan choices of the switch, in um. The arms' deep n-wells keep dnwell.3 (6.3 um)
    # across the throw and centre gaps.
    variable sp4t_plan
    array set sp4t_plan {
        throw_gap      3.7
        centre_gap     3.7
        control_gap    8.0
        edge_gap       8.0
        side_gap       5.0
        control_width  0.5
        control_pitch  1.2
        landing        1.2
        feed_gap       1.0
        via_inset      0.1
        via4_inset     0.4
        pin_half       1.0
        pin_reach      0.5
        stub_inset     1.0
        bus_inset      2.0
        bus_below      0.5
        bus_above      0.85
        spine_width    1.0
        via2_half      0.5
        via2_pad       0.6
    }

    # Bounding box and port boxes of a built cell, in its own um
    proc cell_ports {cell ports} {
        load $cell -silent
        units microns
        select top cell
        set info [dict create bbox [lmap value [box values] {format %.3f $value}]]
        foreach port $ports {
            if {[catch {findlabel $port} message]} {
                error "sp4t: $cell has no label $port"
            }
            dict set info $port [lmap value [box values] {format %.3f $value}]
        }
        return $info
    }

    # A point of a cell placed with orientation ORIENT (0, 90, 270, h, v or 180, as getcell
    # takes them; 90 turns clockwise) and its bounding box's lower left at X Y
    proc placed_point {bbox orient x y px py} {
        lassign $bbox x1 y1 x2 y2
        switch $orient {
            90  {return [list [expr {$x + $py - $y1}] [expr {$y + $x2 - $px}]]}
            270 {return [list [expr {$x + $y2 - $py}] [expr {$y + $px - $x1}]]}
            0   {return [list [expr {$x + $px - $x1}] [expr {$y + $py - $y1}]]}
            h   {return [list [expr {$x + $x2 - $px}] [expr {$y + $py - $y1}]]}
            v   {return [list [expr {$x + $px - $x1}] [expr {$y + $y2 - $py}]]}
            180 {return [list [expr {$x + $x2 - $px}] [expr {$y + $y2 - $py}]]}
        }
        error "sp4t: unknown orientation $orient"
    }

    proc placed_box {bbox orient x y box} {
        lassign $box a b c d
        lassign [placed_point $bbox $orient $x $y $a $b] p1 q1
        lassign [placed_point $bbox $orient $x $y $c $d] p2 q2
        return [list [expr {min($p1, $p2)}] [expr {min($q1, $q2)}] [expr {max($p1, $p2)}] [expr {max($q1, $q2)}]]
    }

    proc place_cell {cell orient x y} {
        box values ${x}um ${y}um ${x}um ${y}um
        return [getcell $cell $orient]
    }

    # Vias from metal LOW up to metal HIGH over one box, with a pad of every metal between;
    # Magic's via areas carry their own borders, and the pads reach past them by MARGIN
    proc via_stack {x1 y1 x2 y2 low high margin} {
        set metals {metal1 metal2 metal3 metal4 metal5}
        set vias {via1 via2 via3 via4}
        for {set level $low} {$level <= $high} {incr level} {
            rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}]
            if {$level < $high} {
                rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
            }
        }
    }

    # A feed resistor to lie on its side: a cell with one upright res_xhigh_po and a via1 onto
    # met2 at each end, A at the foot and Z at the head. Returns the cell name.
    proc sp4t_feed_cell {ohms out} {
        variable device
        set name sp4t_feed_[expr {round($ohms)}]
        new_cell $name
        set body [expr {[xres_length $ohms] - $device(xres_magic_extra)}]
        xres 0 0 $body
        set head [expr {[rule licon.1c] + 2 * [rule li.5]}]
        set top [expr {2 * $head + $body}]
        foreach label {A Z} y [list 0 [expr {$top - $head}]] {
            box_um {*}[head_via 0 $y]
            label $label center metal2
        }
        save_cell $name $out
        return $name
    }
}

namespace eval pontoon {

    # The switch's cells into OUT: the arms, the feed resistor and sp4t.mag. Its GDS is written
    # by layout/blocks/write_gds.tcl in a Magic of its own, because Magic left the URPM
    # implant out of the arms within sp4t once each arm had had its own GDS written in the same
    # session. Its netlist is the schematic's (make schematic). The arms' names are left in
    # sp4t_cells.
    proc sp4t_build {{out build}} {
        set name [sp4t_draw $out]
        save_cell $name $out
        return $name
    }

    # The switch: four series arms round RFC in the middle, each shunt arm beside its throw,
    # all inside one p-tap guard ring. Each series arm turns its drain end (D) to the middle
    # and its gate bus (G) to the control channel between the rows; each shunt arm turns its
    # drain end to its series arm's source end (S), where the throw is, and its gate bus to the
    # outer channel. Returns the cell name.
    proc sp4t_draw {{out build}} {
        variable sp4t_plan
        array set plan [array get sp4t_plan]
        variable sp4t_cells
        set cells [sp4t_arm_cells $out]
        set sp4t_cells $cells
        set series [dict get $cells series]
        set shunt [dict get $cells shunt]
        set feed [sp4t_feed_cell 25000 $out]

        set here [pwd]
        cd [file join $out mag]
        set ports {D S G B NW VSS}
        set info [dict create $series [cell_ports $series $ports] $shunt [cell_ports $shunt $ports] \
            $feed [cell_ports $feed {A Z}]]
        cd $here

        new_cell sp4t
        lassign [dict get $info $series bbox] sx1 sy1 sx2 sy2
        lassign [dict get $info $shunt bbox] hx1 hy1 hx2 hy2
        set series_width [expr {$sx2 - $sx1}]
        set shunt_width [expr {$hx2 - $hx1}]
        set height [expr {$sy2 - $sy1}]
        set top_row [expr {$height + $plan(control_gap)}]

        # arms: name, cell, orientation, lower left x, row (0 bottom, 1 top)
        set left_series [expr {$shunt_width + $plan(throw_gap)}]
        set right_series [expr {$left_series + $series_width + $plan(centre_gap)}]
        set right_shunt [expr {$right_series + $series_width + $plan(throw_gap)}]
        set width [expr {$right_shunt + $shunt_width}]
        set total [expr {$top_row + $height}]
        set place {}
        foreach {arm cell orient x row} [list \
                series1 $series 180 $left_series 1  series2 $series h $left_series 0 \
                series3 $series v $right_series 1   series4 $series 0 $right_series 0 \
                shunt1 $shunt h 0.0 1               shunt2 $shunt 180 0.0 0 \
                shunt3 $shunt 0 $right_shunt 1      shunt4 $shunt v $right_shunt 0] {
            set y [expr {$row * $top_row}]
            place_cell $cell $orient $x $y
            set bbox [dict get $info $cell bbox]
            foreach port $ports {
                dict set place $arm $port [placed_box $bbox $orient $x $y [dict get $info $cell $port]]
            }
            dict set place $arm row $row
        }

        # the guard ring round the whole switch, VSS
        set ring [ptap_ring_around [expr {-$plan(side_gap)}] [expr {-$plan(edge_gap)}] \
            [expr {$width + $plan(side_gap)}] [expr {$total + $plan(edge_gap)}] 0.0 1 VSS 15]
        lassign $ring ox1 oy1 ox2 oy2
        set tap [tap_width 1]

        # RFC: a met4 and met5 bar over the drain buses of each row, joined by met5 down the
        # middle
        set rfc_x1 [lindex [dict get $place series1 D] 2]
        set rfc_x2 [lindex [dict get $place series3 D] 0]
        foreach pair {{series1 series3} {series2 series4}} {
            lassign $pair left right
            lassign [dict get $place $left D] x1 y1
            lassign [dict get $place $right D] - - x2 y2
            rf_bar $x1 $y1 $x2 $y2 [list [dict get $place $left D] [dict get $place $right D]] \
                $plan(via_inset) $plan(via4_inset)
        }
        set low [lindex [dict get $place series2 D] 1]
        set high [lindex [dict get $place series1 D] 3]
        set margin $plan(landing)
        rect metal5 [expr {$rfc_x1 - $margin}] $low [expr {$rfc_x2 + $margin}] $high
        set middle [expr {($low + $high) / 2.0}]
        pin RFC metal5 $rfc_x1 [expr {$middle - $plan(pin_half)}] $rfc_x2 [expr {$middle + $plan(pin_half)}] 1

        # throws: a bar from each series arm's source bus to its shunt arm's drain bus
        foreach k {1 2 3 4} {
            set source [dict get $place series$k S]
            set drain [dict get $place shunt$k D]
            set x1 [expr {min([lindex $source 0], [lindex $drain 0])}]
            set x2 [expr {max([lindex $source 2], [lindex $drain 2])}]
            lassign $source - y1 - y2
            rf_bar $x1 $y1 $x2 $y2 [list $source $drain] $plan(via_inset) $plan(via4_inset)
            # where the shunt arm's drain bus lies beside the source bus in y, as it does
            # with an even stack, met4 reaches it
            set low [expr {min([lindex $source 1], [lindex $drain 1])}]
            set high [expr {max([lindex $source 3], [lindex $drain 3])}]
            if {$low < $y1 || $high > $y2} {
                rect metal4 $x1 $low $x2 $high
            }
            set gap_x1 [expr {min([lindex $source 2], [lindex $drain 2])}]
            set gap_x2 [expr {max([lindex $source 0], [lindex $drain 0])}]
            pin RF$k metal5 $gap_x1 $y1 $gap_x2 $y2 [expr {$k + 1}]
        }

        # each shunt arm's source bus to VSS: met4 out to a via stack on the outer ring
        foreach k {1 2 3 4} {
            lassign [dict get $place shunt$k S] x1 y1 x2 y2
            set inset $plan(via_inset)
            via_area via3 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            if {$k <= 2} {
                set ring_x [expr {$ox1 + $tap / 2.0}]
                rect metal4 [expr {$ring_x - $margin}] $y1 $x2 $y2
            } else {
                set ring_x [expr {$ox2 - $tap / 2.0}]
                rect metal4 $x1 $y1 [expr {$ring_x + $margin}] $y2
            }
            set half [expr {$margin / 2.0}]
            set mid [expr {($y1 + $y2) / 2.0}]
            via_stack [expr {$ring_x - $half}] [expr {$mid - $half}] [expr {$ring_x + $half}] [expr {$mid + $half}] \
                1 4 $plan(via_inset)
        }

        # each arm's body bus to its own guard ring (VSS), a via1 on the ring
        foreach arm [dict keys $place] {
            lassign [dict get $place $arm B] x1 y1 x2 y2
            lassign [dict get $place $arm VSS] - ry1 - ry2
            set ring_y [expr {abs($ry1 - $y1) < abs($ry2 - $y2) ? $ry1 + $tap / 2.0 : $ry2 - $tap / 2.0}]
            bus_jog [dict get $place $arm B] $ring_y
        }

        # Controls: each gate bus down a met2 jog to a met1 track of its own, which runs to the
        # nearer side and leaves the ring on met2. Series arms turn their gate buses to the
        # middle channel, shunt arms to the outer channels.
        set step $plan(control_pitch)
        foreach {arm pin index track} [list \
                series1 C1 6 [expr {$top_row - 2 * $step}]   series2 C2 7 [expr {$height + 2 * $step}] \
                series3 C3 8 [expr {$top_row - 2 * $step}]   series4 C4 9 [expr {$height + 2 * $step}] \
                shunt1 C1B 10 [expr {$total + $step}]         shunt2 C2B 11 [expr {-$step}] \
                shunt3 C3B 12 [expr {$total + $step}]         shunt4 C4B 13 [expr {-$step}]] {
            set left [expr {[string index $arm end] <= 2}]
            control_route [dict get $place $arm G] $track $left $ox1 $ox2 $tap $pin $index \
                $plan(control_width) $plan(pin_reach)
        }

        # Deep n-well feeds: from each arm's n-well ring a met2 stub out to the gap beside it,
        # met2 along the gap to the outer channel, and a 25 kohm res_xhigh_po lying in that
        # channel, whose far end rises to the NW bus on met3
        set feed_info [dict get $info $feed]
        set feed_top [expr {$total + 3 * $step}]
        set feed_bottom [expr {-3 * $step}]
        foreach {arm side} {series1 right series3 left series2 right series4 left
                            shunt1 right shunt3 left shunt2 right shunt4 left} {
            set row [dict get $place $arm row]
            lassign [dict get $place $arm NW] nx1 ny1 nx2 ny2
            lassign [dict get $place $arm VSS] vx1 vy1 vx2 vy2
            set line_x [expr {$side eq "right" ? $vx2 + $plan(feed_gap) : $vx1 - $plan(feed_gap)}]
            set stub_y [expr {$row ? $ny2 - $plan(stub_inset) : $ny1 + $plan(stub_inset)}]
            set feed_y [expr {$row ? $feed_top : $feed_bottom}]
            feed_route $feed $feed_info [expr {($nx1 + $nx2) / 2.0}] $stub_y $line_x $feed_y $side \
                $plan(via2_half) $plan(via2_pad)
        }
        set bus_left [expr {$ox1 + $tap + $plan(bus_inset)}]
        set bus_right [expr {$ox2 - $tap - $plan(bus_inset)}]
        foreach y [list $feed_top $feed_bottom] {
            rect metal3 $bus_left [expr {$y - $plan(bus_below)}] $bus_right [expr {$y + $plan(bus_above)}]
        }
        set spine_right [expr {$bus_left + $plan(spine_width)}]
        rect metal3 $bus_left [expr {$feed_bottom - $plan(bus_below)}] $spine_right [expr {$feed_top + $plan(bus_above)}]
        set middle [expr {$total / 2.0}]
        pin NW metal3 $bus_left $middle $spine_right [expr {$middle + $plan(spine_width)}] 14
        return sp4t
    }

    # A gate bus to its control pin: a met2 jog from the bus to TRACK, a met1 track to the
    # side, and met2 across the guard ring to the pin, which reaches REACH past the ring; the
    # track stops REACH inside the ring
    proc control_route {gate track left ox1 ox2 tap pin index width reach} {
        set via [via1_side]
        lassign [bus_jog $gate $track] jx1 ty1 jx2 ty2
        set half [expr {$width / 2.0}]
        if {$left} {
            set end [expr {$ox1 + $tap + $reach}]
            rect metal1 $end [expr {$track - $half}] $jx2 [expr {$track + $half}]
            via1_box $end $ty1 [expr {$end + $via}] $ty2
            rect metal2 [expr {$ox1 - $reach}] $ty1 [expr {$end + $via}] $ty2
            pin $pin metal2 [expr {$ox1 - $reach}] $ty1 $ox1 $ty2 $index
        } else {
            set end [expr {$ox2 - $tap - $reach}]
            rect metal1 $jx1 [expr {$track - $half}] $end [expr {$track + $half}]
            via1_box [expr {$end - $via}] $ty1 $end $ty2
            rect metal2 [expr {$end - $via}] $ty1 [expr {$ox2 + $reach}] $ty2
            pin $pin metal2 $ox2 $ty1 [expr {$ox2 + $reach}] $ty2 $index
        }
    }

    # An arm's n-well ring to its feed resistor: via1 on the ring at RING_X STUB_Y, a met2 stub
    # to LINE_X, met2 along to FEED_Y, and the resistor lying from there away from the line,
    # its near end (A) on the line and its far end (Z) up to the NW bus on met3 through a via2
    # of 2 HALF by its least width, on pads of 2 PAD
    proc feed_route {feed info ring_x stub_y line_x feed_y side half pad} {
        set via [via1_side]
        lassign [via1_at $ring_x $stub_y] vx1 vy1 vx2 vy2
        set lx1 [snap [expr {$line_x - $via / 2.0}]]
        set lx2 [expr {$lx1 + $via}]
        rect metal2 [expr {min($vx1, $lx1)}] $vy1 [expr {max($vx2, $lx2)}] $vy2

        # the resistor's bounding box turned on its side is its length long and its width high
        set bbox [dict get $info bbox]
        lassign $bbox x1 y1 x2 y2
        set thick [expr {$x2 - $x1}]
        set length [expr {$y2 - $y1}]
        set ry [snap [expr {$feed_y - $thick / 2.0}]]
        if {$side eq "right"} {
            set orient 270
            set rx [snap [expr {$line_x - $length + $via / 2.0}]]
        } else {
            set orient 90
            set rx [snap [expr {$line_x - $via / 2.0}]]
        }
        place_cell $feed $orient $rx $ry
        set near [placed_box $bbox $orient $rx $ry [dict get $info A]]
        set far [placed_box $bbox $orient $rx $ry [dict get $info Z]]
        rect metal2 $lx1 [expr {min($vy1, [lindex $near 1])}] $lx2 [expr {max($vy2, [lindex $near 3])}]
        rect metal2 {*}$near
        lassign $far fx1 fy1 fx2 fy2
        set cx [expr {($fx1 + $fx2) / 2.0}]
        set cy [expr {($fy1 + $fy2) / 2.0}]
        set least [expr {([rule via2.1a] + 2 * [rule via2.4]) / 2.0}]
        via_area via2 [expr {$cx - $half}] [expr {$cy - $least}] [expr {$cx + $half}] [expr {$cy + $least}]
        set edge [expr {$least + [rule via2.4a] - [rule via2.4]}]
        foreach layer {metal2 metal3} {
            rect $layer [expr {$cx - $pad}] [snap [expr {$cy - $edge}]] [expr {$cx + $pad}] [snap [expr {$cy + $edge}]]
        }
    }

    # A met4 and met5 bar over an RF node, with via3 down onto each bus's met3 and via4 up
    # over the bar's length, each inset from its edges
    proc rf_bar {x1 y1 x2 y2 buses inset inset4} {
        rect metal4 $x1 $y1 $x2 $y2
        rect metal5 $x1 $y1 $x2 $y2
        foreach bus $buses {
            lassign $bus a b c d
            via_area via3 [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        }
        via_area via4 [expr {$x1 + $inset4}] [expr {$y1 + $inset4}] [expr {$x2 - $inset4}] [expr {$y2 - $inset4}]
    }

    proc via_area {layer x1 y1 x2 y2} {
        rect $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    }

    # A via1 of one cut centred on X Y; returns its box
    proc via1_at {x y} {
        set via [via1_side]
        set vx1 [snap [expr {$x - $via / 2.0}]]
        set vy1 [snap [expr {$y - $via / 2.0}]]
        set box [list $vx1 $vy1 [expr {$vx1 + $via}] [expr {$vy1 + $via}]]
        via1_box {*}$box
        return $box
    }

    # A met2 jog from a bus's via box straight across to Y, where a via1 drops to met1;
    # returns the via1 box
    proc bus_jog {bus y} {
        lassign $bus x1 y1 x2 y2
        lassign [via1_at [expr {($x1 + $x2) / 2.0}] $y] vx1 vy1 vx2 vy2
        rect metal2 $vx1 [expr {min($y1, $vy1)}] $vx2 [expr {max($y2, $vy2)}]
        return [list $vx1 $vy1 $vx2 $vy2]
    }
}
