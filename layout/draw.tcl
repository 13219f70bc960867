# Drawing helpers: every coordinate in microns, snapped to the manufacturing grid

namespace eval pontoon {

    proc snap {value} {
        set grid [rule grid]
        return [format %.3f [expr {round($value / $grid) * $grid}]]
    }

    # Up to the next grid line, for sizes set by an area
    proc snap_up {value} {
        set grid [rule grid]
        return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
    }

    proc box_um {x1 y1 x2 y2} {
        box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    }

    proc rect {layer x1 y1 x2 y2} {
        variable measured
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "empty $layer rectangle $x1 $y1 $x2 $y2"
        }
        if {[info exists measured]} {
            if {$measured eq ""} {
                set measured [list $x1 $y1 $x2 $y2]
            } else {
                lassign $measured a b c d
                set measured [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                    [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            }
            return
        }
        box_um $x1 $y1 $x2 $y2
        paint $layer
    }

    # Runs a drawing script without painting and returns the box of what it would draw, so
    # that a check can size a ring before anything is drawn
    proc measure {script} {
        variable measured
        set measured {}
        set status [catch {uplevel 1 $script} message options]
        set box $measured
        unset measured
        if {$status} {
            return -options $options $message
        }
        return [lmap value $box {snap $value}]
    }

    # A closed band of one layer between an outer box and the same box shrunk by width
    proc band {layer x1 y1 x2 y2 width} {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
        rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
        rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    }

    # A met1 strip over a contact column, wide enough for the via1 that may strap it
    proc strip_width {} {
        return [expr {max([rule licon.1] + 2 * [rule met1.4], [rule via.1a] + 2 * [rule via.4a])}]
    }

    # met1 to met2 through a via1 array; Magic's via1 area carries its own border of via.4a
    proc via1_box {x1 y1 x2 y2} {
        rect via1 $x1 $y1 $x2 $y2
        set extra [expr {[rule via.5a] - [rule via.4a]}]
        set extra2 [expr {[rule met2.5] - [rule met2.4]}]
        rect metal1 [expr {$x1 - $extra}] $y1 [expr {$x2 + $extra}] $y2
        rect metal2 $x1 [expr {$y1 - $extra2}] $x2 [expr {$y2 + $extra2}]
    }

    # A label on metal, made a port of the cell in the given order
    proc pin {name layer x1 y1 x2 y2 index} {
        variable measured
        if {[info exists measured]} {
            return
        }
        box_um $x1 $y1 $x2 $y2
        label $name center $layer
        port make $index
        port class inout
    }
}

namespace eval pontoon {
    # Drawing choices that are not rules. The stack's buses stay under 3 um with their met2
    # border, where met2.3a and met2.3b would ask 0.28 um of the strips beside them.
    variable choice
    array set choice {
        bus_width      2.9
        strap_pitch    2.0
        guard_gap      0.5
        row_bus        0.4
        mim_line       0.4
        mim_tab        0.5
        mim_landing    0.05
        mim_spine_gap  0.5
        device_y       0.0
    }

    proc new_cell {name} {
        if {[cellname list exists $name] ne "0"} {
            cellname delete $name
        }
        cellname create $name
        load $name -silent
        units microns
    }

    # Saves the current cell as OUT/mag/NAME.mag; the timestamp is fixed so that two builds of
    # the same parameters give the same .mag
    proc save_cell {name out} {
        file mkdir [file join $out mag]
        select top cell
        cellname timestamp $name 1
        set here [pwd]
        cd [file join $out mag]
        save $name
        cd $here
    }

    # Writes the layout, its GDS and the netlist, all under out
    proc write_cell {name out netlist} {
        foreach folder {mag gds netlist} {
            file mkdir [file join $out $folder]
        }
        save_cell $name $out
        gds write [file join $out gds $name.gds]
        set handle [open [file join $out netlist $name.spice] w]
        puts -nonewline $handle $netlist
        close $handle
    }
}
