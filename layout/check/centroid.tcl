# Checks the common centroid of every group of a MiM array from its saved layout:
#   tclsh layout/check/centroid.tcl CELL.mag ...
# Rows are counted from the bottom and columns from the left, both from 1.

namespace eval centroid {
    # sky130A lambda in um; magscale divides it further
    variable lambda 0.01

    # Magic splits a unit's mimcap round the contact that it holds and saves the contact
    # under its own name, so both types make up the unit
    variable plate_layers {mimcap mim capm mimcapcontact mimcapc mimcc capmc}
    variable label_layers {metal4 m4 met4}

    proc plural {count word {many ""}} {
        if {$many eq ""} {
            set many ${word}s
        }
        return "$count [expr {$count == 1 ? $word : $many}]"
    }

    proc signed {value} {
        set text [format %+.3f $value]
        if {$text eq "-0.000"} {
            return +0.000
        }
        return $text
    }

    # Paint on the plate layers and every label, as saved by Magic
    proc read_layout {path} {
        variable plate_layers
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        if {[string trimright [lindex $lines 0] \r] ne "magic"} {
            error "$path is not a Magic layout (its first line is not \"magic\")"
        }

        set tech ""
        set scale 1.0
        set section ""
        set plates {}
        set labels {}
        set ended 0
        set number 0
        foreach line $lines {
            incr number
            set line [string trimright $line \r]
            if {[string trim $line] eq ""} {
                continue
            }
            if {[regexp {^<< (\S+) >>$} $line -> section]} {
                if {$section eq "end"} {
                    set ended 1
                    break
                }
                continue
            }
            if {[regexp {^tech (\S+)$} $line -> tech]} {
                continue
            }
            if {[regexp {^magscale } $line]} {
                if {![regexp {^magscale ([1-9]\d*) ([1-9]\d*)$} $line -> numerator denominator]} {
                    error "$path line $number: magscale does not parse: $line"
                }
                set scale [expr {double($numerator) / $denominator}]
                continue
            }
            if {[regexp {^use (\S+)} $line -> child]} {
                error "$path line $number uses the subcell $child, and subcells are not read"
            }
            if {[regexp {^rect\M} $line]} {
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                    error "$path line $number: rect without four integers: $line"
                }
                if {$section in $plate_layers} {
                    if {$x2 <= $x1 || $y2 <= $y1} {
                        error "$path line $number: $section rect with no area: $line"
                    }
                    lappend plates [list $x1 $y1 $x2 $y2]
                }
                continue
            }
            if {$section in $plate_layers} {
                error "$path line $number: $section holds something other than rects: $line"
            }
            if {$section eq "labels"} {
                if {[regexp {^port } $line] && [llength $labels]} {
                    continue
                }
                if {![regexp {^([rf])label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) (\d+) (.+)$} $line \
                        -> form layer x1 y1 x2 y2 position rest]} {
                    error "$path line $number: label line does not parse: $line"
                }
                set words [regexp -all -inline {\S+} $rest]
                set skip [expr {$form eq "r" ? 0 : 5}]
                if {[llength $words] <= $skip} {
                    error "$path line $number: label line does not parse: $line"
                }
                lappend labels [dict create text [join [lrange $words $skip end]] layer $layer \
                    box [list $x1 $y1 $x2 $y2]]
            }
        }
        if {!$ended} {
            error "$path has no \"<< end >>\" line, so it is cut short"
        }
        if {$tech ne "sky130A"} {
            error "$path is drawn in [expr {$tech eq "" ? "no tech" : "tech $tech"}], not sky130A"
        }
        return [dict create plates $plates labels $labels scale $scale]
    }

    # Plate rects that share area or an edge, joined into one box each
    proc join_plates {rects} {
        set rects [lsort -integer -index 0 $rects]
        set count [llength $rects]
        set owner {}
        for {set i 0} {$i < $count} {incr i} {
            lappend owner $i
        }
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $rects $i] x1 y1 x2 y2
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $rects $j] u1 v1 u2 v2
                if {$u1 > $x2} {
                    break
                }
                set width [expr {min($x2, $u2) - max($x1, $u1)}]
                set height [expr {min($y2, $v2) - max($y1, $v1)}]
                if {($width >= 0 && $height > 0) || ($width > 0 && $height >= 0)} {
                    set a [find_owner owner $i]
                    set b [find_owner owner $j]
                    lset owner [expr {max($a, $b)}] [expr {min($a, $b)}]
                }
            }
        }

        set pieces [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict lappend pieces [find_owner owner $i] [lindex $rects $i]
        }
        set units {}
        foreach piece [dict values $pieces] {
            lassign [lindex $piece 0] x1 y1 x2 y2
            set area 0
            foreach rect $piece {
                lassign $rect u1 v1 u2 v2
                set x1 [expr {min($x1, $u1)}]
                set y1 [expr {min($y1, $v1)}]
                set x2 [expr {max($x2, $u2)}]
                set y2 [expr {max($y2, $v2)}]
                incr area [expr {($u2 - $u1) * ($v2 - $v1)}]
            }
            lappend units [list $y1 $x1 [dict create box [list $x1 $y1 $x2 $y2] \
                whole [expr {$area == ($x2 - $x1) * ($y2 - $y1)}]]]
        }

        # bottom row first, left to right
        set units [lsort -integer -index 1 $units]
        return [lmap unit [lsort -integer -index 0 $units] {lindex $unit 2}]
    }

    proc find_owner {name i} {
        upvar 1 $name owner
        while {[lindex $owner $i] != $i} {
            set i [lindex $owner $i]
        }
        return $i
    }

    # Pitch, first and last centre and count of the columns or rows, from doubled centres.
    # A pitch below the unit's side would let units overlap, so it means no regular spacing.
    proc grid_axis {centres side} {
        set values [lsort -integer -unique $centres]
        if {[llength $values] == 1} {
            return [list 0 [lindex $values 0] [lindex $values 0] 1]
        }
        set pitch {}
        foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
            if {$pitch eq "" || $b - $a < $pitch} {
                set pitch [expr {$b - $a}]
            }
        }
        if {$pitch < 2 * $side} {
            return {}
        }
        set low [lindex $values 0]
        set high [lindex $values end]
        foreach value $values {
            if {($value - $low) % $pitch} {
                return {}
            }
        }
        return [list $pitch $low $high [expr {($high - $low) / $pitch + 1}]]
    }

    # Offset of a group's centroid on one axis as the fraction {numerator denominator} of a pitch
    proc offset {centres low high pitch} {
        set sum 0
        foreach centre $centres {
            incr sum [expr {2 * $centre - $low - $high}]
        }
        return [list $sum [expr {2 * [llength $centres] * max($pitch, 1)}]]
    }

    # Checks one .mag file, prints its lines and returns 1 when it passes
    proc check_file {path} {
        variable label_layers
        variable lambda
        set name [file rootname [file tail $path]]
        if {![file isfile $path]} {
            puts "centroid: $name FAIL $path is missing"
            return 0
        }
        if {![file readable $path]} {
            puts "centroid: $name FAIL $path cannot be read"
            return 0
        }
        if {[catch {read_layout $path} layout]} {
            puts "centroid: $name FAIL $layout"
            return 0
        }
        set microns [expr {$lambda * [dict get $layout scale]}]
        set units [join_plates [dict get $layout plates]]
        if {$units eq ""} {
            puts "centroid: $name FAIL no mimcap units"
            return 0
        }

        # units and their labels
        set faults {}
        set sizes [dict create]
        set placed {}
        foreach unit $units {
            lassign [dict get $unit box] x1 y1 x2 y2
            set where [format "unit at %.3f %.3f um" \
                [expr {($x1 + $x2) * $microns / 2.0}] [expr {($y1 + $y2) * $microns / 2.0}]]
            if {![dict get $unit whole]} {
                lappend faults "$where is not one rectangle"
                continue
            }
            dict lappend sizes [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] $where
            set found {}
            foreach label [dict get $layout labels] {
                lassign [dict get $label box] u1 v1 u2 v2
                if {[dict get $label layer] in $label_layers \
                        && $u1 >= $x1 && $v1 >= $y1 && $u2 <= $x2 && $v2 <= $y2} {
                    lappend found [dict get $label text]
                }
            }
            if {[llength $found] == 0} {
                lappend faults "$where has no metal4 label inside it"
                continue
            }
            if {[llength $found] > 1} {
                lappend faults "$where has [llength $found] labels inside it ([join $found {, }])"
                continue
            }
            set text [lindex $found 0]
            if {$text eq "DUMMY"} {
                set group ""
            } elseif {![regexp {^TOP_(.+)$} $text -> group]} {
                lappend faults "$where is labelled $text, neither TOP_<group> nor DUMMY"
                continue
            }
            lappend placed [list [expr {$x1 + $x2}] [expr {$y1 + $y2}] $group]
        }
        if {[dict size $sizes] > 1} {
            set order {}
            dict for {size wheres} $sizes {
                lappend order [list [llength $wheres] $size [lindex $wheres 0]]
            }
            set counts {}
            foreach item [lsort -integer -decreasing -index 0 $order] {
                lassign $item count size where
                lassign $size width height
                lappend counts [format "%d of %.3f x %.3f um, such as the %s" $count \
                    [expr {$width * $microns}] [expr {$height * $microns}] $where]
            }
            lappend faults "units are not all the same size: [join $counts {, }]"
        }
        if {[llength $faults]} {
            puts "centroid: $name FAIL [join $faults {; }]"
            return 0
        }

        # grid
        set xs [lmap unit $placed {lindex $unit 0}]
        set ys [lmap unit $placed {lindex $unit 1}]
        lassign [lindex [dict keys $sizes] 0] width height
        set x_axis [grid_axis $xs $width]
        set y_axis [grid_axis $ys $height]
        foreach axis [list $x_axis $y_axis] direction {x y} centres [list $xs $ys] {
            if {$axis eq ""} {
                set values [lmap value [lsort -integer -unique $centres] {format %.3f [expr {$value * $microns / 2.0}]}]
                lappend faults "unit centres are not on a regular grid in $direction (at [join $values { }] um)"
            }
        }
        if {[llength $faults]} {
            puts "centroid: $name FAIL [join $faults {; }]"
            return 0
        }
        lassign $x_axis x_pitch x_low x_high columns
        lassign $y_axis y_pitch y_low y_high rows
        set pitches [lmap pitch [list $x_pitch $y_pitch] {
            if {$pitch == 0} {
                string cat none
            } else {
                format %.3f [expr {$pitch * $microns / 2.0}]
            }
        }]
        set dummies 0
        set at [dict create]
        set members [dict create]
        foreach unit $placed {
            lassign $unit x y group
            set column [expr {($x - $x_low) / max($x_pitch, 1) + 1}]
            set row [expr {($y - $y_low) / max($y_pitch, 1) + 1}]
            dict set at $row,$column $group
            if {$group eq ""} {
                incr dummies
            } else {
                dict lappend members $group [list $x $y]
            }
        }
        puts "centroid: $name grid $columns columns x $rows rows, pitch [join $pitches { x }] um,\
            [plural [llength $placed] unit] ([plural $dummies dummy dummies])"

        # ring and holes
        for {set row 1} {$row <= $rows} {incr row} {
            for {set column 1} {$column <= $columns} {incr column} {
                set ring [expr {$row == 1 || $row == $rows || $column == 1 || $column == $columns}]
                set place "row $row column $column"
                if {![dict exists $at $row,$column]} {
                    lappend faults "[expr {$ring ? "ring " : ""}]$place holds no unit"
                } elseif {$ring && [dict get $at $row,$column] ne ""} {
                    lappend faults "ring $place holds group [dict get $at $row,$column], not a dummy"
                }
            }
        }

        # centroids; the limit is compared exactly, (dx^2 + dy^2) against 1/4
        if {[dict size $members] == 0} {
            lappend faults "no group, every unit is a dummy"
        }
        set worst ""
        foreach group [lsort -dictionary [dict keys $members]] {
            set centres [dict get $members $group]
            lassign [offset [lmap centre $centres {lindex $centre 0}] $x_low $x_high $x_pitch] a b
            lassign [offset [lmap centre $centres {lindex $centre 1}] $y_low $y_high $y_pitch] c d
            set top [expr {$a * $a * $d * $d + $c * $c * $b * $b}]
            set bottom [expr {$b * $b * $d * $d}]
            set dx [expr {double($a) / $b}]
            set dy [expr {double($c) / $d}]
            set distance [expr {sqrt($dx * $dx + $dy * $dy)}]
            set text [format %.3f $distance]
            set over [expr {4 * $top > $bottom}]
            if {$over && $text eq "0.500"} {
                set text [format %.6f $distance]
            }
            puts "centroid: $name group $group ([plural [llength $centres] unit]):\
                dx [signed $dx] dy [signed $dy], off by $text"
            if {$over} {
                lappend faults "group $group off centre by $text pitch (dx [signed $dx] dy [signed $dy]),\
                    more than half a pitch"
            }
            if {$worst eq "" || $top * [lindex $worst 2] > [lindex $worst 1] * $bottom} {
                set worst [list $group $top $bottom $text]
            }
        }
        if {$worst ne ""} {
            puts "centroid: $name worst group [lindex $worst 0], off by [lindex $worst 3] (limit 0.500)"
        }

        if {[llength $faults]} {
            puts "centroid: $name FAIL [join $faults {; }]"
            return 0
        }
        puts "centroid: $name pass"
        return 1
    }

    proc main {arguments} {
        if {$arguments eq ""} {
            puts "centroid: FAIL no .mag file given (centroid.tcl CELL.mag ...)"
            return 2
        }
        set passed 0
        set failed 0
        foreach path $arguments {
            if {[catch {check_file $path} result]} {
                puts "centroid: [file rootname [file tail $path]] FAIL check stopped: $result"
                set result 0
            }
            if {$result} {
                incr passed
            } else {
                incr failed
            }
        }
        puts "centroid: [plural [llength $arguments] cell], $passed pass, $failed FAIL"
        return [expr {$failed > 0}]
    }
}

exit [centroid::main $argv]
