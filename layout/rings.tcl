# Rings that the primitives draw around their contents

namespace eval pontoon {

    # Deep n-well under the inner box, with its n-well ring and a closed n-tap loop on met1.
    # The inner box is the n-well hole, so every island inside is enclosed by nwell.7.
    proc dnw_ring {x1 y1 x2 y2 {net NW} {index ""}} {
        set inside [rule nwell.7]
        set outside [rule nwell.5a]
        set ring [expr {$inside + $outside}]
        if {$ring < [rule nwell.1]} {
            error "n-well ring of $ring um is narrower than nwell.1"
        }
        rect dnwell [expr {$x1 - $inside}] [expr {$y1 - $inside}] [expr {$x2 + $inside}] [expr {$y2 + $inside}]
        set ox1 [expr {$x1 - $ring}]
        set oy1 [expr {$y1 - $ring}]
        set ox2 [expr {$x2 + $ring}]
        set oy2 [expr {$y2 + $ring}]
        band nwell $ox1 $oy1 $ox2 $oy2 $ring

        set tap [expr {[rule licon.1] + 2 * [rule licon.7]}]
        set inset [expr {($ring - $tap) / 2.0}]
        if {$inset < [rule difftap.10]} {
            error "n-tap in the ring is closer than difftap.10 to the n-well edge"
        }
        tap_loop nsd nsc [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] \
            [expr {$ox2 - $inset}] [expr {$oy2 - $inset}] $tap $net $index
        return [list $ox1 $oy1 $ox2 $oy2]
    }

    # A closed p-tap guard ring on met1 around the inner box, at the given gap
    proc ptap_ring {x1 y1 x2 y2 gap {net VSS} {index ""}} {
        if {$gap < [rule difftap.11]} {
            error "p-tap ring gap of $gap um is under difftap.11"
        }
        set tap [expr {[rule licon.1] + 2 * [rule licon.7]}]
        set ox1 [expr {$x1 - $gap - $tap}]
        set oy1 [expr {$y1 - $gap - $tap}]
        set ox2 [expr {$x2 + $gap + $tap}]
        set oy2 [expr {$y2 + $gap + $tap}]
        tap_loop psd psc $ox1 $oy1 $ox2 $oy2 $tap $net $index
        return [list $ox1 $oy1 $ox2 $oy2]
    }

    # Tap diffusion loop with a contact loop, li and met1 over it, and the net's label on met1
    proc tap_loop {diffusion contact x1 y1 x2 y2 width net index} {
        band $diffusion $x1 $y1 $x2 $y2 $width
        set cut [rule licon.7]
        set cx1 [expr {$x1 + $cut}]
        set cy1 [expr {$y1 + $cut}]
        set cx2 [expr {$x2 - $cut}]
        set cy2 [expr {$y2 - $cut}]
        set contact_width [rule licon.1]
        band $contact $cx1 $cy1 $cx2 $cy2 $contact_width
        band mcon $cx1 $cy1 $cx2 $cy2 $contact_width

        # li and met1 grown all round, so that the corner cuts are enclosed too
        set local [rule li.5]
        band li [expr {$cx1 - $local}] [expr {$cy1 - $local}] \
            [expr {$cx2 + $local}] [expr {$cy2 + $local}] [expr {$contact_width + 2 * $local}]
        set metal [rule met1.5]
        band metal1 [expr {$cx1 - $metal}] [expr {$cy1 - $metal}] \
            [expr {$cx2 + $metal}] [expr {$cy2 + $metal}] [expr {$contact_width + 2 * $metal}]
        if {$index ne ""} {
            pin $net metal1 [expr {$cx1 - $metal}] [expr {$cy1 - $metal}] \
                [expr {$cx1 + $contact_width + $metal}] [expr {$cy2 + $metal}] $index
        }
    }
}
