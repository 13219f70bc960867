# pontoon::mim_array: equal square cap_mim_m3_1 units in named groups, placed on one centroid,
# inside a ring of dummy units

namespace eval pontoon {

    proc mim_array {args} {
        return [make mim_array $args]
    }

    proc mim_array_defaults {} {
        return {-side "" -groups ""}
    }

    proc mim_array_check {p} {
        set me mim_array
        need_size $me $p -side [rule capm.1] capm.1
        variable device
        if {[dict get $p -side] > $device(mim_side_max) + 1e-9} {
            refuse $me "-side [dict get $p -side] um is over the $device(mim_side_max) um that the kit's cap_mim_m3_1 generator draws (wmax, lmax)"
        }
        set groups [dict get $p -groups]
        if {[llength $groups] == 0 || [llength $groups] % 2} {
            refuse $me "-groups must be names and unit counts in pairs, got '$groups'"
        }
        set names {}
        foreach {name count} $groups {
            if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $name] || $name eq "DUMMY"} {
                refuse $me "-groups: '$name' is not a group name (a letter, then letters or digits, not DUMMY)"
            }
            if {$name in $names} {
                refuse $me "-groups: group $name is named twice"
            }
            lappend names $name
            if {![string is integer -strict $count] || $count < 1} {
                refuse $me "-groups: group $name must have a whole number of units of at least 1, got '$count'"
            }
        }
        set words [lmap {name count} $groups {format %s%d $name $count}]
        return [with_name $p [format "mim_array_%s_%s" [number_word [dict get $p -side]] [join $words _]]]
    }

    # Rows of unit names from the top, the ring of dummies included. Groups take point-
    # symmetric pairs of places from the middle out, in turns that follow their sizes, so
    # every group has its centroid at the middle. An odd group takes the middle place; where
    # two groups are odd, they share a pair and each is off the middle by half its distance.
    proc mim_placement {groups} {
        set total 0
        set odd {}
        foreach {name count} $groups {
            incr total $count
            if {$count % 2} {
                lappend odd $name
            }
        }
        set columns [expr {int(ceil(sqrt($total)))}]
        set rows [expr {int(ceil(double($total) / $columns))}]
        if {[llength $odd] % 2} {
            if {$columns % 2 == 0} {
                incr columns
                set rows [expr {int(ceil(double($total) / $columns))}]
            }
            if {$rows % 2 == 0} {
                incr rows
            }
        }

        # places by distance from the middle, each with its mirror
        set places {}
        for {set i 0} {$i < $rows} {incr i} {
            for {set j 0} {$j < $columns} {incr j} {
                set di [expr {$i - ($rows - 1) / 2.0}]
                set dj [expr {$j - ($columns - 1) / 2.0}]
                lappend places [list [expr {$di * $di + $dj * $dj}] $i $j]
            }
        }
        set pairs {}
        set middle ""
        foreach place [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $places]]] {
            lassign $place distance i j
            set mirror [list [expr {$rows - 1 - $i}] [expr {$columns - 1 - $j}]]
            if {$mirror eq [list $i $j]} {
                set middle [list $i $j]
            } elseif {[lsearch -exact $pairs [list $mirror [list $i $j]]] < 0} {
                lappend pairs [list [list $i $j] $mirror]
            }
        }

        array set grid {}
        set left [dict create {*}$groups]
        if {[llength $odd] % 2} {
            set grid([join $middle ,]) [lindex $odd 0]
            dict incr left [lindex $odd 0] -1
            set odd [lrange $odd 1 end]
        }
        foreach {first second} $odd {
            lassign [lindex $pairs 0] here there
            set pairs [lrange $pairs 1 end]
            set grid([join $here ,]) $first
            set grid([join $there ,]) $second
            dict incr left $first -1
            dict incr left $second -1
        }

        # the pairs go to the group furthest behind its share, so that groups interleave
        set share [dict map {name count} $left {expr {$count / 2}}]
        set given [dict map {name count} $share {expr {0}}]
        foreach pair $pairs {
            set best ""
            dict for {name pairs_of} $share {
                if {[dict get $given $name] >= $pairs_of} {
                    continue
                }
                set behind [expr {double([dict get $given $name]) / $pairs_of}]
                if {$best eq "" || $behind < $best_behind} {
                    set best $name
                    set best_behind $behind
                }
            }
            if {$best eq ""} {
                break
            }
            dict incr given $best
            foreach place $pair {
                set grid([join $place ,]) $best
            }
        }

        set placement [list [lrepeat [expr {$columns + 2}] DUMMY]]
        for {set i 0} {$i < $rows} {incr i} {
            set row DUMMY
            for {set j 0} {$j < $columns} {incr j} {
                lappend row [expr {[info exists grid($i,$j)] ? $grid($i,$j) : "DUMMY"}]
            }
            lappend placement [lappend row DUMMY]
        }
        lappend placement [lrepeat [expr {$columns + 2}] DUMMY]
        return $placement
    }

    proc mim_array_netlist {name p} {
        variable device
        set side [dict get $p -side]
        set ports {}
        set lines [list "* $name: generated by pontoon::mim_array from its parameters" \
            "* each unit's top plate comes first; the dummies have both plates on DUMMY"]
        foreach {group count} [dict get $p -groups] {
            lappend ports TOP_$group BOT_$group
        }
        lappend ports DUMMY
        lappend lines ".subckt $name $ports"
        set dummies [llength [lsearch -all [concat {*}[mim_placement [dict get $p -groups]]] DUMMY]]
        foreach {group count} [dict get $p -groups] {
            lappend lines [format "X%s TOP_%s BOT_%s %s W=%s L=%s m=%d" $group $group $group \
                $device(mim_model) $side $side $count]
        }
        lappend lines [format "XDUMMY DUMMY DUMMY %s W=%s L=%s m=%d" $device(mim_model) $side $side $dummies]
        lappend lines ".ends $name"
        return [join $lines \n]\n
    }

    # Nets of the lines in a channel between rows, from the top: the bottom plates of the
    # row above, DUMMY, the top plates of the row below. The outer channels hold DUMMY alone.
    proc mim_channel_nets {groups outer} {
        if {$outer} {
            return DUMMY
        }
        set names [dict keys $groups]
        return [concat [lmap name $names {format BOT_%s $name}] DUMMY [lmap name $names {format TOP_%s $name}]]
    }

    proc mim_channel_height {count} {
        variable choice
        set clear [expr {[rule capm.2b] + $choice(mim_landing)}]
        return [expr {2 * $clear + $count * $choice(mim_line) + ($count - 1) * [mim_line_space]}]
    }

    # Landings on neighbouring lines, of different nets, can lie one above the other
    proc mim_line_space {} {
        variable choice
        return [expr {[rule met3.2] + 2 * $choice(mim_landing)}]
    }

    # Each unit drops a met3 tab from its bottom plate to its line in the channel below, and
    # raises a met4 tab from its top plate to its line in the channel above, down through
    # via3 and via2 to that met2 line. Every channel holds the lines of every net, so each
    # net's wiring is the same length, and no line or tab crosses a plate other than its
    # own unit's. Tabs do cross the lines that lie between their plate and their own line:
    # a bottom tab crosses the bottom lines listed before its group's, and a top tab the top
    # lines listed after it, about 0.5 x 0.4 um of met3 or met4 over met2 at each, which the
    # order of groups sets and which cannot be made equal for every group at once.
    proc mim_array_draw {p} {
        variable choice
        set side [dict get $p -side]
        set groups [dict get $p -groups]
        set placement [mim_placement $groups]
        set rows [llength $placement]
        set columns [llength [lindex $placement 0]]
        set enclosure [rule capm.3]
        set plate [expr {$side + 2 * $enclosure}]
        set pitch [expr {$plate + [rule capm.2b]}]
        set line $choice(mim_line)
        set line_pitch [expr {$line + [mim_line_space]}]
        set landing $choice(mim_landing)
        set clear [expr {[rule capm.2b] + $landing}]
        set tab $choice(mim_tab)
        set cut_inset [expr {($tab - $line) / 2.0}]

        # channel tops and line spans, from y = 0 down; rows fill the space between channels
        set y 0.0
        set channels {}
        set plate_tops {}
        for {set k 0} {$k <= $rows} {incr k} {
            set nets [mim_channel_nets $groups [expr {$k == 0 || $k == $rows}]]
            set spans {}
            foreach net $nets index [lsearch -all $nets *] {
                set top [expr {$y - $clear - $index * $line_pitch}]
                dict set spans $net [list [expr {$top - $line}] $top]
            }
            lappend channels $spans
            set y [expr {$y - [mim_channel_height [llength $nets]]}]
            if {$k < $rows} {
                lappend plate_tops $y
                set y [expr {$y - $plate}]
            }
        }

        set right [expr {($columns - 1) * $pitch + $plate}]
        foreach row $placement i [lsearch -all $placement *] {
            set plate_top [lindex $plate_tops $i]
            set plate_bottom [expr {$plate_top - $plate}]
            foreach unit $row j [lsearch -all $row *] {
                set x [expr {$j * $pitch}]
                set top_net [expr {$unit eq "DUMMY" ? "DUMMY" : "TOP_$unit"}]
                set bottom_net [expr {$unit eq "DUMMY" ? "DUMMY" : "BOT_$unit"}]
                rect metal3 $x $plate_bottom [expr {$x + $plate}] $plate_top
                set cx0 [expr {$x + $enclosure}]
                set cy0 [expr {$plate_bottom + $enclosure}]
                rect mimcap $cx0 $cy0 [expr {$cx0 + $side}] [expr {$cy0 + $side}]
                # the contact area carries its own via3.4 border
                set inset [expr {[rule capm.4] - [rule via3.4]}]
                rect mimcc [expr {$cx0 + $inset}] [expr {$cy0 + $inset}] \
                    [expr {$cx0 + $side - $inset}] [expr {$cy0 + $side - $inset}]
                set pad [expr {[rule capm.4] - [rule met4.3]}]
                rect metal4 [expr {$cx0 + $pad}] [expr {$cy0 + $pad}] \
                    [expr {$cx0 + $side - $pad}] [expr {$cy0 + $side - $pad}]
                unit_label $top_net [expr {$cx0 + $side / 2.0}] [expr {$cy0 + $side / 2.0}]

                # Both tabs run down the unit's middle. A bottom tab and the top landing of
                # the unit below then share a column, where they are either one net (both
                # dummies) or a line apart, and never a sliver apart side by side.
                set tx1 [snap [expr {$x + ($plate - $tab) / 2.0}]]
                set tx2 [expr {$tx1 + $tab}]

                # bottom plate down to its line in the channel below
                lassign [dict get [lindex $channels [expr {$i + 1}]] $bottom_net] l1 l2
                rect metal3 $tx1 [expr {$l1 - $landing}] $tx2 $plate_bottom
                rect via2 [expr {$tx1 + $cut_inset}] $l1 [expr {$tx2 - $cut_inset}] $l2

                # top plate up to its line in the channel above, down to met2
                lassign [dict get [lindex $channels $i] $top_net] l1 l2
                rect metal4 $tx1 [expr {$cy0 + $side - $pad - $tab}] $tx2 [expr {$l2 + $landing}]
                rect metal3 $tx1 [expr {$l1 - $landing}] $tx2 [expr {$l2 + $landing}]
                rect via3 [expr {$tx1 + $cut_inset}] $l1 [expr {$tx2 - $cut_inset}] $l2
                rect via2 [expr {$tx1 + $cut_inset}] $l1 [expr {$tx2 - $cut_inset}] $l2
            }
        }

        # met1 spines on the left join each net's lines, and carry the ports
        set ports {}
        foreach {group count} $groups {
            lappend ports TOP_$group BOT_$group
        }
        lappend ports DUMMY
        # tops, DUMMY, then bottoms, so that no group's top spine lies beside its bottom one
        set spine $choice(mim_line)
        set order [concat [lsearch -all -inline $ports TOP_*] DUMMY [lsearch -all -inline $ports BOT_*]]
        foreach net $order k [lsearch -all $order *] {
            set sx2 [expr {-$choice(mim_spine_gap) - $k * ($spine + [mim_line_space])}]
            set sx1 [expr {$sx2 - $spine}]
            set ys {}
            foreach spans $channels {
                if {![dict exists $spans $net]} {
                    continue
                }
                lassign [dict get $spans $net] l1 l2
                rect metal2 $sx1 $l1 $right $l2
                cross_via $sx1 $sx2 $l1 $l2
                lappend ys $l1 $l2
            }
            set ys [lsort -real $ys]
            rect metal1 $sx1 [lindex $ys 0] $sx2 [lindex $ys end]
            pin $net metal1 $sx1 [lindex $ys 0] $sx2 [lindex $ys end] [expr {[lsearch $ports $net] + 1}]
        }
    }

    # A unit's top-plate net written on its met4, for the centroid check; not a port
    proc unit_label {net x y} {
        variable measured
        if {[info exists measured]} {
            return
        }
        box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net center metal4
    }
}
