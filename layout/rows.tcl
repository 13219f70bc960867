# Rows of fingers with their gate bars, buses and dummies, shared by the matched pair and
# the current mirror

namespace eval pontoon {

    # Layers of each device kind, and the ring that holds it
    proc kind_layers {kind} {
        switch -- $kind {
            n {return {diffusion ndiff contact ndc model nfet_model}}
            p {return {diffusion pdiff contact pdc model pfet_model}}
        }
        error "no device kind $kind"
    }

    # Finger order of one row, cut from a repeating pattern
    proc pattern_row {pattern count} {
        set row {}
        for {set i 0} {$i < $count} {incr i} {
            lappend row [lindex $pattern [expr {$i % [llength $pattern]}]]
        }
        return $row
    }

    # Net of every strip beside the fingers, S or the drain of a device (D:A). A strip
    # between two devices must be their common source, and sources and drains alternate,
    # so every boundary between devices must fall on strips of one parity.
    proc row_strips {labels} {
        set count [llength $labels]
        set parity ""
        for {set j 1} {$j < $count} {incr j} {
            if {[lindex $labels [expr {$j - 1}]] eq [lindex $labels $j]} {
                continue
            }
            if {$parity eq ""} {
                set parity [expr {$j % 2}]
            } elseif {$parity != $j % 2} {
                error "finger order $labels puts a drain between two devices"
            }
        }
        if {$parity eq ""} {
            set parity 0
        }
        set strips {}
        for {set j 0} {$j <= $count} {incr j} {
            if {$j % 2 == $parity} {
                lappend strips S
            } else {
                lappend strips D:[lindex $labels [expr {min($j, $count - 1)}]]
            }
        }
        return $strips
    }

    # Horizontal plan of a row of count fingers with a dummy on its own diffusion at each
    # end, from x = 0: finger left edges, strip centres, the dummies' gate and strip
    # centres, and the diffusion boxes
    proc row_plan {count length} {
        set gap [stack_gap]
        set pitch [expr {$length + $gap}]
        set dummy [expr {2 * $gap + $length}]
        set start [expr {$dummy + [rule difftap.3]}]
        set end [expr {$start + $count * $pitch + $gap}]
        set right [expr {$end + [rule difftap.3]}]
        set gates {}
        for {set i 0} {$i < $count} {incr i} {
            lappend gates [expr {$start + $gap + $i * $pitch}]
        }
        set strips {}
        for {set j 0} {$j <= $count} {incr j} {
            lappend strips [expr {$start + $gap / 2.0 + $j * $pitch}]
        }
        return [dict create gates $gates strips $strips \
            dummy_gates [list $gap [expr {$right + $gap}]] \
            dummy_strips [list [expr {$gap / 2.0}] [expr {1.5 * $gap + $length}] \
                [expr {$right + $gap / 2.0}] [expr {$right + 1.5 * $gap + $length}]] \
            diffusions [list [list 0 $dummy] [list $start $end] [list $right [expr {$right + $dummy}]]] \
            width [expr {$right + $dummy}]]
    }

    # Sorted y span from offsets o1 and o2 measured outward from edge in direction side
    proc outward {edge side o1 o2} {
        set a [expr {$edge + $side * $o1}]
        set b [expr {$edge + $side * $o2}]
        return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }

    # Offsets from a row's edges: the gate contacts of the dummies on the up side, and the
    # nearest edge of a bar on either side
    proc dummy_contact_offset {kind} {
        set li_end [expr {[rule licon.5c] - [rule li.5]}]
        set offset [expr {max([rule licon.14], [rule li.3] - $li_end)}]
        if {$kind eq "p"} {
            set offset [expr {max($offset, [rule licon.9] + [rule psdm.5a])}]
        }
        return $offset
    }

    proc bar_offset {side kind} {
        set finger_end [expr {[rule poly.8] + [rule poly.2]}]
        if {$side eq "down"} {
            return $finger_end
        }
        set pad [expr {[dummy_contact_offset $kind] + [rule licon.1] + [rule licon.8]}]
        return [expr {max($finger_end, $pad + [rule poly.2])}]
    }

    proc bar_height {} {
        return [expr {[rule licon.1] + 2 * [rule licon.8]}]
    }

    # One row of fingers. The diffusion spans y_low to y_low + width and up (+1 or -1) is the
    # side of the dummies' gate contacts. Each finger's poly runs to the far edge of the
    # span given for its label in reach (the bar it joins); the met1 strips cover the
    # diffusion only. Dummies are whole on S: their strips' li joins their gate contact.
    proc draw_row {kind x0 y_low width length labels up reach} {
        set layers [kind_layers $kind]
        set plan [row_plan [llength $labels] $length]
        set y_high [expr {$y_low + $width}]
        set up_edge [expr {$up > 0 ? $y_high : $y_low}]
        set down_edge [expr {$up > 0 ? $y_low : $y_high}]
        set cut [rule licon.1]
        set end [rule licon.5c]
        set li_end [expr {$end - [rule li.5]}]
        set half [expr {[strip_width] / 2.0}]

        foreach box [dict get $plan diffusions] {
            rect [dict get $layers diffusion] [expr {$x0 + [lindex $box 0]}] $y_low \
                [expr {$x0 + [lindex $box 1]}] $y_high
        }
        foreach cx [concat [dict get $plan strips] [dict get $plan dummy_strips]] {
            set cx [expr {$x0 + $cx}]
            set c1 [expr {$cx - $cut / 2.0}]
            set c2 [expr {$cx + $cut / 2.0}]
            rect [dict get $layers contact] $c1 [expr {$y_low + $end}] $c2 [expr {$y_high - $end}]
            rect li $c1 [expr {$y_low + $li_end}] $c2 [expr {$y_high - $li_end}]
            rect mcon $c1 [expr {$y_low + $end}] $c2 [expr {$y_high - $end}]
            rect metal1 [expr {$cx - $half}] $y_low [expr {$cx + $half}] $y_high
        }

        foreach gx [dict get $plan gates] label $labels {
            set gx [expr {$x0 + $gx}]
            lassign [dict get $reach $label] low high
            set low [expr {min($low, $y_low - [rule poly.8])}]
            set high [expr {max($high, $y_high + [rule poly.8])}]
            rect poly $gx $low [expr {$gx + $length}] $high
        }

        # dummy gates, each contacted on the up side and tied to its own two strips
        set strips [dict get $plan dummy_strips]
        set contact [dummy_contact_offset $kind]
        foreach gx [dict get $plan dummy_gates] first {0 2} {
            set gx [expr {$x0 + $gx}]
            lassign [outward $up_edge $up $contact [expr {$contact + $cut}]] pc_low pc_high
            set pc_x0 [snap [expr {$gx + $length / 2.0 - $cut / 2.0}]]
            set pc_x1 [expr {$pc_x0 + $cut}]
            lassign [outward $up_edge $up [expr {$contact + $cut + [rule licon.8]}] [expr {-[rule poly.8]}]] low high
            lassign [outward $down_edge [expr {-$up}] 0 [rule poly.8]] far_low far_high
            rect poly $gx [expr {min($low, $far_low)}] [expr {$gx + $length}] [expr {max($high, $far_high)}]
            rect poly [expr {$pc_x0 - [rule licon.8a]}] [expr {$pc_low - [rule licon.8]}] \
                [expr {$pc_x1 + [rule licon.8a]}] [expr {$pc_high + [rule licon.8]}]
            rect pc $pc_x0 $pc_low $pc_x1 $pc_high
            set left [expr {$x0 + [lindex $strips $first] - $cut / 2.0}]
            set right [expr {$x0 + [lindex $strips [expr {$first + 1}]] + $cut / 2.0}]
            lassign [outward $up_edge $up [expr {-$cut}] [expr {$contact + $cut}]] low high
            rect li $left $low $right $high
        }
        return $plan
    }

    # A poly bar across the given x range, with its contact pad where it ends on a met1
    # pad or spine at x_pad (empty for none)
    proc draw_bar {x1 x2 y1 y2 x_pad} {
        if {$x_pad ne ""} {
            set x1 [expr {min($x1, $x_pad - [rule licon.1] / 2.0 - [rule licon.8a])}]
            set x2 [expr {max($x2, $x_pad + [rule licon.1] / 2.0 + [rule licon.8a])}]
            bar_contact $x_pad [expr {($y1 + $y2) / 2.0}]
        }
        rect poly $x1 $y1 $x2 $y2
    }

    # Poly contact on a bar at x, y, with li and mcon up to a met1 pad sized for met1.6
    proc bar_contact {x y} {
        set half [expr {[rule licon.1] / 2.0}]
        set x0 [snap [expr {$x - $half}]]
        set y0 [snap [expr {$y - $half}]]
        set x1 [expr {$x0 + [rule licon.1]}]
        set y1 [expr {$y0 + [rule licon.1]}]
        rect pc $x0 $y0 $x1 $y1
        rect li [expr {$x0 - [rule li.5]}] [expr {$y0 - [rule licon.8]}] [expr {$x1 + [rule li.5]}] [expr {$y1 + [rule licon.8]}]
        rect mcon $x0 $y0 $x1 $y1
        set pad [expr {[rule met1.5]}]
        rect metal1 [expr {$x0 - $pad}] [expr {$y0 - $pad}] [expr {$x1 + $pad}] [expr {$y1 + $pad}]
    }

    # Half the width of a met1 pad on a bar contact, and of a spine through it
    proc pad_half {} {
        return [expr {[rule licon.1] / 2.0 + [rule met1.5]}]
    }

    # via1 where a vertical met1 strip crosses a horizontal met2 bus of its net; each metal
    # runs on past the cut far enough for via.5a and met2.5
    proc cross_via {x1 x2 y1 y2} {
        rect via1 $x1 $y1 $x2 $y2
        set more [expr {[rule via.5a] - [rule via.4a]}]
        rect metal1 $x1 [expr {$y1 - $more}] $x2 [expr {$y2 + $more}]
        set more [expr {[rule met2.5] - [rule met2.4]}]
        rect metal2 [expr {$x1 - $more}] $y1 [expr {$x2 + $more}] $y2
    }

    # Rows stacked with their bars and buses. Tracks are listed from the top, each
    # {row NAME LABELS UP} or {bar NET} or {bus NET}; returns each track's y span. Bars sit
    # at bar_offset from the row they serve; buses are met2.2 apart from their neighbours.
    proc stack_tracks {tracks width kind} {
        set y 0.0
        set spans {}
        set previous ""
        foreach track $tracks {
            lassign $track type
            switch -- $type {
                row {set height $width}
                bar {set height [bar_height]}
                bus {set height [bus_height]}
            }
            set space [rule met2.2]
            if {$previous ne ""} {
                lassign $previous last_type
                if {$last_type eq "row" && $type eq "bar"} {
                    set space [bar_offset [expr {[lindex $previous 3] < 0 ? "up" : "down"}] $kind]
                } elseif {$last_type eq "bar" && $type eq "row"} {
                    set space [bar_offset [expr {[lindex $track 3] > 0 ? "up" : "down"}] $kind]
                } elseif {"row" in [list $type $last_type]} {
                    # a strip ending at the row's edge faces the via of the other row's strip
                    set space [expr {[rule met1.2] + [rule via.5a] - [rule via.4a]}]
                }
                set y [expr {$y - $space}]
            }
            lappend spans [list [snap [expr {$y - $height}]] [snap $y]]
            set y [expr {$y - $height}]
            set previous $track
        }
        return $spans
    }

    proc bus_height {} {
        variable choice
        return $choice(row_bus)
    }

    # Index of the nearest track of a net above (-1) or below (+1) track k, before any row
    proc nearest_track {tracks k type net step} {
        for {set i [expr {$k + $step}]} {$i >= 0 && $i < [llength $tracks]} {incr i $step} {
            set track [lindex $tracks $i]
            if {[lindex $track 0] eq "row"} {
                return ""
            }
            if {[lindex $track 0] eq $type && [lindex $track 1] eq $net} {
                return $i
            }
        }
        return ""
    }

    # Draws the tracks of a rowed primitive from y = 0 down: rows, bars and buses, the met1
    # strips from each row to the nearest bus of their net, the gate contacts, the spines
    # that join tracks of one net on the left, and the port labels. spec holds
    #   kind      n or p
    #   width, length
    #   tracks    from the top, as for stack_tracks
    #   gates     finger label -> net of the bar its gate joins
    #   contacts  bar net -> left or right (a pad at that end), or the strip net whose
    #             strips contact the bar where they cross it
    #   spines    nets joined by a met1 spine on the left, innermost first
    #   ports     net -> {port index}
    proc rowed_draw {spec} {
        dict with spec {}
        set spans [stack_tracks $tracks $width $kind]
        set half [expr {[strip_width] / 2.0}]
        set pad [pad_half]
        set column [expr {2 * $pad + [rule met1.2]}]
        set first_row [lsearch -index 0 -inline $tracks row]
        set plan [row_plan [llength [lindex $first_row 2]] $length]
        set outer [dict get $plan dummy_strips]
        set left_pad [expr {[lindex $outer 0] - $half - [rule met1.2] - $pad}]
        set right_pad [expr {[lindex $outer 3] + $half + [rule met1.2] + $pad}]

        # rows, with each strip run to the nearest bus of its net
        array set bar_x {}
        array set bus_x {}
        array set crossings {}
        foreach track $tracks span $spans k [lsearch -all $tracks *] {
            lassign $track type name labels up
            if {$type ne "row"} {
                continue
            }
            lassign $span y_low y_high
            set reach {}
            foreach label [lsort -unique $labels] {
                set bar [nearest_of $tracks $k bar [dict get $gates $label]]
                dict set reach $label [lindex $spans $bar]
                foreach gx [dict get $plan gates] finger $labels {
                    if {$finger eq $label} {
                        lappend bar_x($bar) $gx [expr {$gx + $length}]
                    }
                }
            }
            draw_row $kind 0 $y_low $width $length $labels $up $reach

            set nets [concat [row_strips $labels] {S S S S}]
            set xs [concat [dict get $plan strips] [dict get $plan dummy_strips]]
            foreach net $nets x $xs {
                set bus [nearest_of $tracks $k bus $net]
                lassign [lindex $spans $bus] bus_low bus_high
                set x1 [expr {$x - $half}]
                set x2 [expr {$x + $half}]
                if {$bus < $k} {
                    rect metal1 $x1 $y_high $x2 $bus_high
                    set passed [lrange $spans [expr {$bus + 1}] [expr {$k - 1}]]
                    set indices [lrange [lsearch -all $tracks *] [expr {$bus + 1}] [expr {$k - 1}]]
                } else {
                    rect metal1 $x1 $bus_low $x2 $y_low
                    set passed [lrange $spans [expr {$k + 1}] [expr {$bus - 1}]]
                    set indices [lrange [lsearch -all $tracks *] [expr {$k + 1}] [expr {$bus - 1}]]
                }
                cross_via $x1 $x2 $bus_low $bus_high
                lappend bus_x($bus) $x1 $x2
                foreach index $indices {
                    lassign [lindex $tracks $index] passed_type passed_net
                    if {$passed_type eq "bar" && [dict get $contacts $passed_net] eq $net} {
                        lappend crossings($index) $x
                    }
                }
            }
        }

        # bars and their contacts
        foreach track $tracks span $spans k [lsearch -all $tracks *] {
            lassign $track type net
            if {$type ne "bar"} {
                continue
            }
            lassign $span y1 y2
            set xs [lsort -real $bar_x($k)]
            set contact [dict get $contacts $net]
            set x_pad [expr {$contact eq "left" ? $left_pad : ($contact eq "right" ? $right_pad : "")}]
            if {$contact eq "left" && $net in $spines} {
                set x_pad [expr {$left_pad - [lsearch $spines $net] * $column}]
            }
            draw_bar [lindex $xs 0] [lindex $xs end] $y1 $y2 $x_pad
            if {[info exists crossings($k)]} {
                foreach x $crossings($k) {
                    bar_contact $x [expr {($y1 + $y2) / 2.0}]
                }
            }
        }

        # spines on the left, and the buses run out to them
        foreach net $spines i [lsearch -all $spines *] {
            set x [expr {$left_pad - $i * $column}]
            set ys {}
            foreach track $tracks span $spans k [lsearch -all $tracks *] {
                lassign $track type track_net
                if {$track_net ne $net || $type eq "row"} {
                    continue
                }
                lappend ys {*}$span
                if {$type eq "bus"} {
                    cross_via [expr {$x - $pad}] [expr {$x + $pad}] {*}$span
                    lappend bus_x($k) [expr {$x - $pad}]
                }
            }
            set ys [lsort -real $ys]
            rect metal1 [expr {$x - $pad}] [lindex $ys 0] [expr {$x + $pad}] [lindex $ys end]
        }
        foreach k [array names bus_x] {
            set xs [lsort -real $bus_x($k)]
            lassign [lindex $spans $k] y1 y2
            rect metal2 [lindex $xs 0] $y1 [lindex $xs end] $y2
        }

        # each port on the first track of its net
        dict for {net port} $ports {
            lassign $port name index
            set k [lsearch -index 1 $tracks $net]
            lassign [lindex $tracks $k] type
            lassign [lindex $spans $k] y1 y2
            if {$type eq "bus"} {
                set xs [lsort -real $bus_x($k)]
                pin $name metal2 [lindex $xs 0] $y1 [lindex $xs end] $y2 $index
            } else {
                set contact [dict get $contacts $net]
                set x [expr {$contact eq "right" ? $right_pad : $left_pad}]
                set y [snap [expr {($y1 + $y2) / 2.0 - [rule licon.1] / 2.0}]]
                pin $name metal1 [expr {$x - $pad}] [expr {$y - [rule met1.5]}] [expr {$x + $pad}] \
                    [expr {$y + [rule licon.1] + [rule met1.5]}] $index
            }
        }
    }

    # The nearest track of a type and net above or below track k, with no row between
    proc nearest_of {tracks k type net} {
        set above [nearest_track $tracks $k $type $net -1]
        set below [nearest_track $tracks $k $type $net 1]
        if {$above eq "" && $below eq ""} {
            error "no $type of $net next to row [lindex $tracks $k 1]"
        }
        if {$above eq ""} {
            return $below
        }
        if {$below eq "" || $k - $above <= $below - $k} {
            return $above
        }
        return $below
    }

    # The ring that holds a device kind around the inner box, at the guard gap: a p-tap ring
    # for nfets, an n-well with an n-tap ring for pfets
    proc ring_around {kind box net index} {
        variable choice
        if {$kind eq "n"} {
            return [ptap_ring_around {*}$box $choice(guard_gap) 1 $net $index]
        }
        return [nwell_ring_around {*}$box $choice(guard_gap) 1 $net $index]
    }

    # Every diffusion inside within LU.2 (n-diffusion to p-tap) or LU.3 (p-diffusion to
    # n-tap) of the ring's contacts, judged from the middle of the inner box
    proc need_ring_reach {primitive p box} {
        variable choice
        lassign $box x1 y1 x2 y2
        set reach [expr {min($x2 - $x1, $y2 - $y1) / 2.0 + $choice(guard_gap) + [rule licon.7]}]
        set rule_name [expr {[dict get $p -type] eq "n" ? "LU.2" : "LU.3"}]
        if {$reach > [rule $rule_name] + 1e-9} {
            refuse $primitive "-width [dict get $p -width] puts the middle of the rows [format %.3f $reach] um from the ring's contacts, over the [rule $rule_name] um of $rule_name"
        }
    }

    # Drain and source area and perimeter of one finger of each device, as the rows share
    # their strips: an inner strip is split between its two fingers, an end strip is whole
    proc row_junctions {rows width} {
        set gap [stack_gap]
        array set sum {}
        foreach labels $rows {
            set strips [row_strips $labels]
            set count [llength $labels]
            for {set i 0} {$i < $count} {incr i} {
                set label [lindex $labels $i]
                lappend sum($label,fingers) 1
                foreach j [list $i [expr {$i + 1}]] {
                    set side [expr {[lindex $strips $j] eq "S" ? "source" : "drain"}]
                    lappend sum($label,$side) [expr {$j == 0 || $j == $count ? 1.0 : 0.5}]
                }
            }
        }
        set result {}
        foreach key [lsort [array names sum *,fingers]] {
            set label [lindex [split $key ,] 0]
            set fingers [llength $sum($key)]
            set values {}
            foreach side {drain source} {
                set strips [expr {[tcl::mathop::+ 0.0 {*}$sum($label,$side)] / $fingers}]
                lappend values [expr {$strips * $gap * $width}] [expr {$strips * 2 * ($gap + $width)}]
            }
            lassign $values ad pd as ps
            dict set result $label [format "AD=%.4g AS=%.4g PD=%.4g PS=%.4g" $ad $as $pd $ps]
        }
        return $result
    }

    # A dummy on its own diffusion has both strips whole
    proc dummy_junctions {width} {
        set gap [stack_gap]
        set area [expr {$gap * $width}]
        set perimeter [expr {2 * ($gap + $width)}]
        return [format "AD=%.4g AS=%.4g PD=%.4g PS=%.4g" $area $area $perimeter $perimeter]
    }
}
