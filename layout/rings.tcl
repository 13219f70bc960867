# Rings around a box, and the two ring primitives that draw one around a minimum nfet_01v8

namespace eval pontoon {

    # Width of a tap loop with the given rows of contacts
    proc tap_width {rows} {
        return [expr {$rows * [rule licon.1] + ($rows - 1) * [rule licon.2] + 2 * [rule licon.7]}]
    }

    # Width of the n-well band of a deep n-well ring: the deep n-well overlap and enclosure,
    # or the tap with its n-well overlap on both sides where that is wider
    proc nwell_band {rows} {
        return [expr {max([rule nwell.7] + [rule nwell.5a], [tap_width $rows] + 2 * [rule difftap.10])}]
    }

    # Distance from the n-well band's edges to its n-tap
    proc nwell_tap_inset {rows} {
        return [snap [expr {([nwell_band $rows] - [tap_width $rows]) / 2.0}]]
    }

    # Deep n-well under the inner box, with its n-well ring and a closed n-tap loop on met1.
    # The inner box is the n-well hole, so every island inside is enclosed by nwell.7.
    proc dnw_ring_around {x1 y1 x2 y2 rows net index} {
        set inside [rule nwell.7]
        set ring [nwell_band $rows]
        rect dnwell [expr {$x1 - $inside}] [expr {$y1 - $inside}] [expr {$x2 + $inside}] [expr {$y2 + $inside}]
        set ox1 [expr {$x1 - $ring}]
        set oy1 [expr {$y1 - $ring}]
        set ox2 [expr {$x2 + $ring}]
        set oy2 [expr {$y2 + $ring}]
        band nwell $ox1 $oy1 $ox2 $oy2 $ring

        set inset [nwell_tap_inset $rows]
        tap_loop nsd nsc [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] \
            [expr {$ox2 - $inset}] [expr {$oy2 - $inset}] $rows $net $index
        return [list $ox1 $oy1 $ox2 $oy2]
    }

    # A closed p-tap guard ring on met1 around the inner box, at the given gap
    proc ptap_ring_around {x1 y1 x2 y2 gap rows net index} {
        set tap [tap_width $rows]
        set ox1 [expr {$x1 - $gap - $tap}]
        set oy1 [expr {$y1 - $gap - $tap}]
        set ox2 [expr {$x2 + $gap + $tap}]
        set oy2 [expr {$y2 + $gap + $tap}]
        tap_loop psd psc $ox1 $oy1 $ox2 $oy2 $rows $net $index
        return [list $ox1 $oy1 $ox2 $oy2]
    }

    # An n-well over the inner box and a closed n-tap ring on met1 around it, at the given gap
    proc nwell_ring_around {x1 y1 x2 y2 gap rows net index} {
        set tap [tap_width $rows]
        set ox1 [expr {$x1 - $gap - $tap}]
        set oy1 [expr {$y1 - $gap - $tap}]
        set ox2 [expr {$x2 + $gap + $tap}]
        set oy2 [expr {$y2 + $gap + $tap}]
        set well [rule difftap.10]
        rect nwell [expr {$ox1 - $well}] [expr {$oy1 - $well}] [expr {$ox2 + $well}] [expr {$oy2 + $well}]
        tap_loop nsd nsc $ox1 $oy1 $ox2 $oy2 $rows $net $index
        return [list [expr {$ox1 - $well}] [expr {$oy1 - $well}] [expr {$ox2 + $well}] [expr {$oy2 + $well}]]
    }

    # Tap diffusion loop with one contact loop a row, li and met1 over them, and the net's
    # label on met1
    proc tap_loop {diffusion contact x1 y1 x2 y2 rows net index} {
        set width [tap_width $rows]
        band $diffusion $x1 $y1 $x2 $y2 $width
        set cut [rule licon.7]
        set cx1 [expr {$x1 + $cut}]
        set cy1 [expr {$y1 + $cut}]
        set cx2 [expr {$x2 - $cut}]
        set cy2 [expr {$y2 - $cut}]
        set contact_width [expr {$width - 2 * $cut}]

        # Magic cuts a contact area wider than one cut on an array centred on the whole
        # ring, so a band of several rows can lose its inner row; a loop a row is cut whole
        set pitch [expr {[rule licon.1] + [rule licon.2]}]
        for {set row 0} {$row < $rows} {incr row} {
            set in [expr {$row * $pitch}]
            band $contact [expr {$cx1 + $in}] [expr {$cy1 + $in}] [expr {$cx2 - $in}] [expr {$cy2 - $in}] \
                [rule licon.1]
        }
        band mcon $cx1 $cy1 $cx2 $cy2 $contact_width

        # li and met1 grown all round, so that the corner cuts are enclosed too
        set local [rule li.5]
        band li [expr {$cx1 - $local}] [expr {$cy1 - $local}] \
            [expr {$cx2 + $local}] [expr {$cy2 + $local}] [expr {$contact_width + 2 * $local}]
        set metal [rule met1.5]
        band metal1 [expr {$cx1 - $metal}] [expr {$cy1 - $metal}] \
            [expr {$cx2 + $metal}] [expr {$cy2 + $metal}] [expr {$contact_width + 2 * $metal}]
        pin $net metal1 [expr {$cx1 - $metal}] [expr {$cy1 - $metal}] \
            [expr {$cx1 + $contact_width + $metal}] [expr {$cy2 + $metal}] $index
    }

    # One-finger nfet_01v8 of the smallest width and length, with met1 pads on D, G and S,
    # and a p-tap beside it on met1 (B) when it has its own body tap. Shapes are returned as
    # {layer x1 y1 x2 y2 ?port?} with the diffusion's lower left corner at 0 0.
    proc small_nfet_shapes {body_tap} {
        set width [rule difftap.2]
        set length [rule poly.1a]
        set cut [rule licon.1]
        set gap [stack_gap]
        set end [rule licon.5c]
        set li_end [expr {$end - [rule li.5]}]
        set strip [strip_width]
        set shapes {}

        lappend shapes [list ndiff 0 0 [expr {2 * $gap + $length}] $width]
        foreach cx [list [expr {$gap / 2.0}] [expr {1.5 * $gap + $length}]] net {D S} {
            set c1 [expr {$cx - $cut / 2.0}]
            set c2 [expr {$cx + $cut / 2.0}]
            lappend shapes [list ndc $c1 $end $c2 [expr {$width - $end}]]
            lappend shapes [list li $c1 $li_end $c2 [expr {$width - $li_end}]]
            lappend shapes [list mcon $c1 $end $c2 [expr {$width - $end}]]
            lappend shapes [list metal1 [expr {$cx - $strip / 2.0}] 0 [expr {$cx + $strip / 2.0}] $width $net]
        }

        # gate contact above the diffusion; its li and met1 pads are grown to li.6 and met1.6
        set pc_y0 [expr {max($width + [rule licon.14], $width - $li_end + [rule li.3])}]
        set pc_y1 [expr {$pc_y0 + $cut}]
        set middle [expr {$gap + $length / 2.0}]
        set pc_x0 [snap [expr {$middle - $cut / 2.0}]]
        set pc_x1 [expr {$pc_x0 + $cut}]
        set bar_top [expr {$pc_y1 + [rule licon.8]}]
        lappend shapes [list poly $gap [expr {-[rule poly.8]}] [expr {$gap + $length}] $bar_top]
        lappend shapes [list poly [expr {$pc_x0 - [rule licon.8a]}] [expr {$pc_y0 - [rule licon.8]}] \
            [expr {$pc_x1 + [rule licon.8a]}] $bar_top]
        lappend shapes [list pc $pc_x0 $pc_y0 $pc_x1 $pc_y1]
        set li_x0 [expr {$pc_x0 - [rule li.5]}]
        set li_x1 [expr {$pc_x1 + [rule li.5]}]
        set li_top [snap_up [expr {max($pc_y1, $pc_y0 + [rule li.6] / ($li_x1 - $li_x0))}]]
        lappend shapes [list li $li_x0 $pc_y0 $li_x1 $li_top]
        lappend shapes [list mcon $pc_x0 $pc_y0 $pc_x1 $pc_y1]
        set m1_x0 [expr {$pc_x0 - [rule met1.5]}]
        set m1_x1 [expr {$pc_x1 + [rule met1.5]}]
        set m1_y0 [expr {$pc_y0 - [rule met1.4]}]
        set m1_top [snap_up [expr {max($pc_y1 + [rule met1.5], $m1_y0 + [rule met1.6] / ($m1_x1 - $m1_x0))}]]
        lappend shapes [list metal1 $m1_x0 $m1_y0 $m1_x1 $m1_top G]

        if {$body_tap} {
            set tap [tap_width 1]
            set tx1 [expr {-[rule difftap.3]}]
            set tx0 [expr {$tx1 - $tap}]
            set c1 [expr {$tx0 + [rule licon.7]}]
            set c2 [expr {$c1 + $cut}]
            set cx [expr {($c1 + $c2) / 2.0}]
            lappend shapes [list psd $tx0 0 $tx1 $width]
            lappend shapes [list psc $c1 $end $c2 [expr {$width - $end}]]
            lappend shapes [list li $c1 $li_end $c2 [expr {$width - $li_end}]]
            lappend shapes [list mcon $c1 $end $c2 [expr {$width - $end}]]
            lappend shapes [list metal1 [expr {$cx - $strip / 2.0}] 0 [expr {$cx + $strip / 2.0}] $width B]
        }
        return $shapes
    }

    # Box that the inner box must hold: every shape, with each diffusion grown by its
    # margin from the ring (a layer without a margin is taken as drawn)
    proc footprint {shapes margins} {
        set box {}
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            set grow 0.0
            if {[dict exists $margins $layer]} {
                set grow [dict get $margins $layer]
            }
            set grown [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
            if {$box eq ""} {
                set box $grown
            } else {
                set box [list [expr {min([lindex $box 0], [lindex $grown 0])}] \
                    [expr {min([lindex $box 1], [lindex $grown 1])}] \
                    [expr {max([lindex $box 2], [lindex $grown 2])}] \
                    [expr {max([lindex $box 3], [lindex $grown 3])}]]
            }
        }
        return [lmap value $box {snap $value}]
    }

    # Paints shapes moved so that the footprint's lower left corner lands on x y
    proc place_shapes {shapes box x y} {
        set dx [expr {$x - [lindex $box 0]}]
        set dy [expr {$y - [lindex $box 1]}]
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
        return [list $dx $dy]
    }

    # Labels on the shapes that carry a port, numbered by the port's place in the list
    proc place_pins {shapes ports dx dy} {
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2 net
            if {$net ne ""} {
                pin $net $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] \
                    [expr {[lsearch -exact $ports $net] + 1}]
            }
        }
    }

    # Smallest inner box of a ring primitive, checked and returned as a width and a height
    proc need_inner_box {primitive p shapes margins least least_rule} {
        set box [footprint $shapes $margins]
        foreach key {-width -height} side [list [expr {[lindex $box 2] - [lindex $box 0]}] \
                                               [expr {[lindex $box 3] - [lindex $box 1]}]] {
            if {$least > $side} {
                need_size $primitive $p $key $least $least_rule
            } else {
                need_size $primitive $p $key [snap $side] "the device inside"
            }
        }
        return $box
    }

    proc small_nfet_netlist {name ports body} {
        variable device
        set width [rule difftap.2]
        set gap [stack_gap]
        set area [expr {$gap * $width}]
        set perimeter [expr {2 * ($gap + $width)}]
        return [join [list "* $name: generated by pontoon from its parameters" \
            ".subckt $name $ports" \
            [format "XM1 D G S %s %s W=%s L=%s AD=%.4g AS=%.4g PD=%.4g PS=%.4g m=1" $body \
                $device(nfet_model) $width [rule poly.1a] $area $area $perimeter $perimeter] \
            ".ends $name"] \n]\n
    }

    # ptap_ring: the p-tap guard ring around a minimum nfet whose body is the ring's net

    proc ptap_ring {args} {
        return [make ptap_ring $args]
    }

    proc ptap_ring_defaults {} {
        return {-width "" -height "" -rows 1 -gap 0.5}
    }

    # Margins over the least gap, difftap.11
    proc ptap_ring_margins {} {
        set least [rule difftap.11]
        return [dict create ndiff [expr {[rule difftap.3] - $least}] \
            pc [expr {[rule licon.9] + [rule psdm.5a] - $least}]]
    }

    proc ptap_ring_check {p} {
        set me ptap_ring
        need_count $me $p -rows 1
        need_size $me $p -gap [rule difftap.11] difftap.11
        set shapes [small_nfet_shapes 0]
        set box [need_inner_box $me $p $shapes [ptap_ring_margins] 0 ""]

        # the device's far corner within LU.2 of the ring's lower or left side
        lassign [lindex $shapes 0] layer x1 y1 x2 y2
        set reach [expr {min($x2 - [lindex $box 0], $y2 - [lindex $box 1]) + [dict get $p -gap] + [rule licon.7]}]
        if {$reach > [rule LU.2] + 1e-9} {
            refuse $me "-gap [dict get $p -gap] puts the device's n-diffusion [format %.3f $reach] um from the ring's contacts, over the [rule LU.2] um of LU.2"
        }
        return [with_name $p [format "ptap_ring_%sx%s_r%d_g%s" [number_word [dict get $p -width]] \
            [number_word [dict get $p -height]] [dict get $p -rows] [number_word [dict get $p -gap]]]]
    }

    proc ptap_ring_ports {} {
        return {D G S VSS}
    }

    proc ptap_ring_netlist {name p} {
        return [small_nfet_netlist $name [ptap_ring_ports] VSS]
    }

    # The device sits at the inner box's lower left corner, within LU.2 of the ring however
    # large the box is
    proc ptap_ring_draw {p} {
        set shapes [small_nfet_shapes 0]
        set box [footprint $shapes [ptap_ring_margins]]
        lassign [place_shapes $shapes $box 0 0] dx dy
        set ports [ptap_ring_ports]
        place_pins $shapes $ports $dx $dy
        ptap_ring_around 0 0 [dict get $p -width] [dict get $p -height] [dict get $p -gap] \
            [dict get $p -rows] VSS [expr {[lsearch $ports VSS] + 1}]
    }

    # dnw_ring: the deep n-well ring around a minimum nfet in its own p-well island

    proc dnw_ring {args} {
        return [make dnw_ring $args]
    }

    proc dnw_ring_defaults {} {
        return {-width "" -height "" -rows 1}
    }

    proc dnw_ring_margins {} {
        return [dict create ndiff [rule difftap.9] psd [rule difftap.11]]
    }

    proc dnw_ring_check {p} {
        set me dnw_ring
        need_count $me $p -rows 1
        need_inner_box $me $p [small_nfet_shapes 1] [dnw_ring_margins] [rule nwell.2a] nwell.2a
        return [with_name $p [format "dnw_ring_%sx%s_r%d" [number_word [dict get $p -width]] \
            [number_word [dict get $p -height]] [dict get $p -rows]]]
    }

    proc dnw_ring_ports {} {
        return {D G S B NW}
    }

    proc dnw_ring_netlist {name p} {
        return [small_nfet_netlist $name [dnw_ring_ports] B]
    }

    proc dnw_ring_draw {p} {
        set shapes [small_nfet_shapes 1]
        set box [footprint $shapes [dnw_ring_margins]]
        lassign [place_shapes $shapes $box 0 0] dx dy
        set ports [dnw_ring_ports]
        place_pins $shapes $ports $dx $dy
        dnw_ring_around 0 0 [dict get $p -width] [dict get $p -height] [dict get $p -rows] NW \
            [expr {[lsearch $ports NW] + 1}]
    }
}
