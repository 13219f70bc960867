#!/usr/bin/env tclsh
# P-well islands and deep n-wells of a flat Magic cell, with their area and perimeter
# usage: tclsh wells.tcl CELL.mag
# prints "island X Y AREA PERIMETER" for each p-well island (deep n-well not covered by
# n-well) and "well X Y AREA PERIMETER" for each deep n-well with the n-well that touches
# it; X Y is the lower left of the region's lowest row in Magic units, sizes in um and um2

namespace eval wells {

    proc fail {message} {
        return -code error "wells: $message"
    }

    # rects of each layer, in Magic units, and the size of one unit in um
    proc read_mag {path} {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        if {[lindex $lines 0] ne "magic"} {
            fail "$path is not a Magic cell"
        }
        set unit ""
        set layer ""
        set shapes [dict create dnwell {} nwell {}]
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {[regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> numerator denominator]} {
                set unit [expr {0.01 * $numerator / $denominator}]
            } elseif {[regexp {^<<\s*(\S+)\s*>>$} $line -> layer]} {
                continue
            } elseif {[string match "use *" $line]} {
                fail "$path line $number: the cell has subcells, flatten it first"
            } elseif {[string match "rect *" $line] && $layer in {dnwell nwell}} {
                if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> x1 y1 x2 y2]
                        || $x2 <= $x1 || $y2 <= $y1} {
                    fail "$path line $number is garbled: $line"
                }
                dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
            }
        }
        if {$unit eq ""} {
            fail "$path has no magscale line"
        }
        if {[llength [dict get $shapes dnwell]] == 0} {
            fail "$path has no deep n-well"
        }
        return [list $unit $shapes]
    }

    # The plane cut into a grid on every rect edge; each grid cell is marked with the
    # layers that cover it
    proc grid {shapes} {
        set xs {}
        set ys {}
        dict for {layer rects} $shapes {
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                lappend xs $x1 $x2
                lappend ys $y1 $y2
            }
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        set cover [dict create]
        dict for {layer rects} $shapes {
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                set i1 [lsearch -exact -integer $xs $x1]
                set i2 [lsearch -exact -integer $xs $x2]
                set j1 [lsearch -exact -integer $ys $y1]
                set j2 [lsearch -exact -integer $ys $y2]
                for {set i $i1} {$i < $i2} {incr i} {
                    for {set j $j1} {$j < $j2} {incr j} {
                        dict set cover $i,$j $layer 1
                    }
                }
            }
        }
        return [list $xs $ys $cover]
    }

    proc covered {cover key layer} {
        return [expr {[dict exists $cover $key] && [dict exists [dict get $cover $key] $layer]}]
    }

    # Connected regions of the grid cells for which INSIDE is true (4-connected),
    # each as its lower left corner, area and perimeter
    proc regions {xs ys cover inside unit} {
        set nx [expr {[llength $xs] - 1}]
        set ny [expr {[llength $ys] - 1}]
        set member [dict create]
        for {set i 0} {$i < $nx} {incr i} {
            for {set j 0} {$j < $ny} {incr j} {
                if {[apply $inside $cover $i,$j]} {
                    dict set member $i,$j 1
                }
            }
        }
        set found {}
        set seen [dict create]
        # row by row, so that each region starts at its lowest row's leftmost cell
        for {set j 0} {$j < $ny} {incr j} {
            for {set i 0} {$i < $nx} {incr i} {
                if {![dict exists $member $i,$j] || [dict exists $seen $i,$j]} {
                    continue
                }
                set area 0.0
                set perimeter 0.0
                set queue [list [list $i $j]]
                dict set seen $i,$j 1
                while {[llength $queue]} {
                    set queue [lassign $queue cell]
                    lassign $cell a b
                    set width [expr {[lindex $xs [expr {$a + 1}]] - [lindex $xs $a]}]
                    set height [expr {[lindex $ys [expr {$b + 1}]] - [lindex $ys $b]}]
                    set area [expr {$area + $width * $height}]
                    foreach {da db side} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
                        set next [expr {$a + $da}],[expr {$b + $db}]
                        if {![dict exists $member $next]} {
                            set perimeter [expr {$perimeter + $side}]
                        } elseif {![dict exists $seen $next]} {
                            dict set seen $next 1
                            lappend queue [list [expr {$a + $da}] [expr {$b + $db}]]
                        }
                    }
                }
                lappend found [list [lindex $xs $i] [lindex $ys $j] \
                    [expr {$area * $unit * $unit}] [expr {$perimeter * $unit}]]
            }
        }
        return $found
    }

    # island and well lines of one cell
    proc measure {path} {
        set survey [survey $path]
        set lines {}
        foreach island [dict get $survey islands] {
            lappend lines [format "island %d %d %.4f %.4f" {*}[lrange $island 0 3]]
        }
        foreach well [dict get $survey wells] {
            lappend lines [format "well %d %d %.4f %.4f" {*}$well]
        }
        return $lines
    }

    # Islands as {x y area perimeter well_x well_y}, naming the deep n-well that holds each,
    # and wells as {x y area perimeter}
    proc survey {path} {
        lassign [read_mag $path] unit shapes
        lassign [grid $shapes] xs ys cover
        set islands [regions $xs $ys $cover {{cover key} {
            expr {[wells::covered $cover $key dnwell] && ![wells::covered $cover $key nwell]}
        }} $unit]
        set wells [regions $xs $ys $cover {{cover key} {
            expr {[wells::covered $cover $key dnwell] || [wells::covered $cover $key nwell]}
        }} $unit]

        # keep the n-well regions that hold a deep n-well
        set kept {}
        foreach well $wells {
            set holds 0
            foreach rect [dict get $shapes dnwell] {
                lassign $rect x1 y1
                if {[inside_region $xs $ys $cover $well $x1 $y1 $unit]} {
                    set holds 1
                }
            }
            if {$holds} {
                lappend kept $well
            }
        }
        set held {}
        foreach island $islands {
            set owner {}
            foreach well $kept {
                if {[inside_region $xs $ys $cover $well {*}[lrange $island 0 1] $unit]} {
                    set owner [lrange $well 0 1]
                }
            }
            if {$owner eq ""} {
                fail "$path: the island at [lrange $island 0 1] lies in no deep n-well"
            }
            lappend held [concat $island $owner]
        }
        return [dict create islands $held wells $kept]
    }

    # whether the well region that starts at the region's corner reaches the point, found
    # again by a fill from its first cell
    proc inside_region {xs ys cover region x y unit} {
        set nx [expr {[llength $xs] - 1}]
        set ny [expr {[llength $ys] - 1}]
        set i0 [lsearch -exact -integer $xs [lindex $region 0]]
        set j0 [lsearch -exact -integer $ys [lindex $region 1]]
        set target [lsearch -exact -integer $xs $x],[lsearch -exact -integer $ys $y]
        set seen [dict create $i0,$j0 1]
        set queue [list [list $i0 $j0]]
        while {[llength $queue]} {
            set queue [lassign $queue cell]
            lassign $cell a b
            if {"$a,$b" eq $target} {
                return 1
            }
            foreach {da db} {-1 0 1 0 0 -1 0 1} {
                set i [expr {$a + $da}]
                set j [expr {$b + $db}]
                if {$i < 0 || $j < 0 || $i >= $nx || $j >= $ny || [dict exists $seen $i,$j]} {
                    continue
                }
                if {[covered $cover $i,$j dnwell] || [covered $cover $i,$j nwell]} {
                    dict set seen $i,$j 1
                    lappend queue [list $i $j]
                }
            }
        }
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh wells.tcl CELL.mag"
        exit 2
    }
    if {[catch {wells::measure [lindex $argv 0]} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
