# Ring cells for tests/test_ring_check.tcl, drawn into the folder $out

namespace eval ring_case {
    variable out $::out

    # A tap loop as tap_loop draws it with one row of contacts, around the inner box at the
    # given gap. A short loop has its left contact side stopping 1 um below the top side.
    proc loop {kind x1 y1 x2 y2 gap {short 0}} {
        set diffusion [dict get {p psd n nsd} $kind]
        set contact [dict get {p psc n nsc} $kind]
        set cut [pontoon::rule licon.1]
        set enclosure [pontoon::rule licon.7]
        set width [expr {$cut + 2 * $enclosure}]
        set ox1 [expr {$x1 - $gap - $width}]
        set oy1 [expr {$y1 - $gap - $width}]
        set ox2 [expr {$x2 + $gap + $width}]
        set oy2 [expr {$y2 + $gap + $width}]
        pontoon::band $diffusion $ox1 $oy1 $ox2 $oy2 $width

        set cx1 [expr {$ox1 + $enclosure}]
        set cy1 [expr {$oy1 + $enclosure}]
        set cx2 [expr {$ox2 - $enclosure}]
        set cy2 [expr {$oy2 - $enclosure}]
        set left_top [expr {$short ? $cy2 - $cut - 1.0 : $cy2}]
        pontoon::rect $contact $cx1 $cy1 $cx2 [expr {$cy1 + $cut}]
        pontoon::rect $contact $cx1 [expr {$cy2 - $cut}] $cx2 $cy2
        pontoon::rect $contact $cx1 $cy1 [expr {$cx1 + $cut}] $left_top
        pontoon::rect $contact [expr {$cx2 - $cut}] $cy1 $cx2 $cy2
        pontoon::band mcon $cx1 $cy1 $cx2 $cy2 $cut

        set local [pontoon::rule li.5]
        pontoon::band li [expr {$cx1 - $local}] [expr {$cy1 - $local}] \
            [expr {$cx2 + $local}] [expr {$cy2 + $local}] [expr {$cut + 2 * $local}]
        set metal [pontoon::rule met1.5]
        pontoon::band metal1 [expr {$cx1 - $metal}] [expr {$cy1 - $metal}] \
            [expr {$cx2 + $metal}] [expr {$cy2 + $metal}] [expr {$cut + 2 * $metal}]
        return [list $ox1 $oy1 $ox2 $oy2 $width]
    }

    # Port label on the left met1 side of a loop
    proc port_label {loop net index} {
        lassign $loop x1 y1 x2 y2 width
        pontoon::pin $net metal1 $x1 $y1 [expr {$x1 + $width}] $y2 $index
    }

    # One grid step of a layer erased across the bottom side of a loop, in its middle
    proc grid_gap {loop layer} {
        lassign $loop x1 y1 x2 y2 width
        set x [pontoon::snap [expr {($x1 + $x2) / 2.0}]]
        pontoon::box_um $x [expr {$y1 - 0.1}] [expr {$x + [pontoon::rule grid]}] [expr {$y1 + $width + 0.1}]
        erase $layer
    }

    proc save_cell {name} {
        variable out
        set here [pwd]
        cd $out
        save $name
        cd $here
    }

    # A p-tap ring around the box 0 0 10 5 with a gap of 0.5 um, so its diffusion hole
    # is -0.5 -0.5 10.5 5.5 (66 um2)
    proc closed_ring {name {fault ""}} {
        pontoon::new_cell $name
        pontoon::rect ndiff 1 1 9 4
        set loop [loop p 0 0 10 5 0.5 [expr {$fault eq "short"}]]
        switch -- $fault {
            no_label {}
            plain_label {
                lassign $loop x1 y1 x2 y2 width
                pontoon::box_um $x1 $y1 [expr {$x1 + $width}] $y2
                label VSS center metal1
            }
            default {
                port_label $loop VSS 1
            }
        }
        if {$fault in {psd li metal1}} {
            grid_gap $loop $fault
        }
        save_cell $name
    }

    # A closed VSS p-tap ring at the left and an NW n-tap ring with a met1 gap at the right,
    # drawn in the given order
    proc pair {name order} {
        pontoon::new_cell $name
        foreach side $order {
            if {$side eq "left"} {
                pontoon::rect ndiff 1 1 4 4
                port_label [loop p 0 0 5 5 0.5] VSS 1
            } else {
                pontoon::rect pdiff 21 1 24 4
                set loop [loop n 20 0 25 5 0.5]
                port_label $loop NW 2
                grid_gap $loop metal1
            }
        }
        save_cell $name
    }

    # A p-tap ring of three contact rows round the box 0 0 10 5 at a gap of 0.5 um, each
    # row a loop of its own; one grid step of the named loop's bottom side can be erased
    # to bare diffusion
    proc rows_ring {name {broken ""}} {
        pontoon::new_cell $name
        pontoon::rect ndiff 1 1 9 4
        set cut [pontoon::rule licon.1]
        set pitch [expr {$cut + [pontoon::rule licon.2]}]
        set enclosure [pontoon::rule licon.7]
        set width [expr {3 * $pitch - [pontoon::rule licon.2] + 2 * $enclosure}]
        set ox1 [expr {-0.5 - $width}]
        set oy1 [expr {-0.5 - $width}]
        set ox2 [expr {10.5 + $width}]
        set oy2 [expr {5.5 + $width}]
        pontoon::band psd $ox1 $oy1 $ox2 $oy2 $width
        foreach row {0 1 2} loop {outer middle inner} {
            set in [expr {$enclosure + $row * $pitch}]
            pontoon::band psc [expr {$ox1 + $in}] [expr {$oy1 + $in}] [expr {$ox2 - $in}] [expr {$oy2 - $in}] $cut
            if {$loop eq $broken} {
                pontoon::box_um 5 [expr {$oy1 + $in - 0.01}] [expr {5 + [pontoon::rule grid]}] [expr {$oy1 + $in + $cut + 0.01}]
                erase psc
                paint psd
            }
        }
        pontoon::band mcon [expr {$ox1 + $enclosure}] [expr {$oy1 + $enclosure}] \
            [expr {$ox2 - $enclosure}] [expr {$oy2 - $enclosure}] [expr {$width - 2 * $enclosure}]
        pontoon::band li $ox1 $oy1 $ox2 $oy2 $width
        pontoon::band metal1 $ox1 $oy1 $ox2 $oy2 $width
        pontoon::pin VSS metal1 $ox1 $oy1 [expr {$ox1 + $width}] $oy2 1
        save_cell $name
    }

    # A device beside its own body tap, with no ring
    proc no_ring {name} {
        pontoon::new_cell $name
        pontoon::rect ndiff 0 0 2 1
        pontoon::rect psd -0.68 0 -0.27 1
        pontoon::rect psc -0.56 0.1 -0.39 0.9
        pontoon::rect li -0.56 0.1 -0.39 0.9
        pontoon::pin VSS li -0.56 0.1 -0.39 0.9 1
        save_cell $name
    }

    # Two uses of the closed ring in a parent cell without geometry of its own
    proc parent {name child} {
        pontoon::new_cell $name
        pontoon::box_um 0 0 0 0
        getcell $child
        pontoon::box_um 20 0 20 0
        getcell $child
        save_cell $name
    }
}

ring_case::closed_ring ring_closed
foreach fault {psd li metal1 short no_label plain_label} {
    ring_case::closed_ring ring_$fault $fault
}
ring_case::pair ring_pair_left_first {left right}
ring_case::pair ring_pair_right_first {right left}
ring_case::no_ring ring_none
ring_case::rows_ring ring_rows
foreach loop {outer middle inner} {
    ring_case::rows_ring ring_rows_$loop $loop
}
ring_case::parent ring_parent ring_closed
