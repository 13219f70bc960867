# The MiM array centroid check, on arrays drawn from the patterns in tests/cases/centroid

# Runs layout/check/centroid.tcl; returns its exit code and its own lines
proc centroid_run {args} {
    global project
    set script [file join $project layout check centroid.tcl]
    lassign [run_command tclsh $script {*}$args] code output
    return [list $code [lsearch -all -inline -glob [split $output \n] "centroid: *"]]
}

proc centroid_folder {} {
    global centroid_folder
    if {![info exists centroid_folder]} {
        set centroid_folder [scratch centroid]
    }
    return $centroid_folder
}

# Writes the .mag file of a pattern, one letter a unit with its top row first: D is a dummy,
# another letter a group, ? a unit without a label and . no unit. Units are 5 x 5 um at a
# 6.48 um x pitch and a 12 um y pitch, in internal units of 0.005 um. With -contact the
# units are saved as Magic saves a mimcap that holds a mimcc, four mimcap rects round the
# contact.
proc centroid_draw {pattern args} {
    global project
    set options [dict merge {-name "" -contact 0} $args]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name $pattern
    }
    set rows {}
    foreach line [split [read_file [file join $project tests cases centroid $pattern.txt]] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    set side 1000
    set x_pitch 1296
    set y_pitch 2400
    set inset 100

    set plates {}
    set contacts {}
    set labels {}
    set groups {}
    set row [llength $rows]
    foreach line $rows {
        incr row -1
        set column 0
        foreach letter [split $line ""] {
            set x1 [expr {$column * $x_pitch}]
            set y1 [expr {$row * $y_pitch}]
            set x2 [expr {$x1 + $side}]
            set y2 [expr {$y1 + $side}]
            incr column
            if {$letter eq "."} {
                continue
            }
            if {[dict get $options -contact]} {
                lappend plates "$x1 [expr {$y2 - $inset}] $x2 $y2" \
                    "$x1 [expr {$y1 + $inset}] [expr {$x1 + $inset}] [expr {$y2 - $inset}]" \
                    "[expr {$x2 - $inset}] [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]" \
                    "$x1 $y1 $x2 [expr {$y1 + $inset}]"
                lappend contacts "[expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]"
            } else {
                lappend plates "$x1 $y1 $x2 $y2"
            }
            set x [expr {$x1 + $side / 2}]
            set y [expr {$y1 + $side / 2}]
            if {$letter eq "D"} {
                lappend labels "rlabel metal4 $x $y $x $y 0 DUMMY"
            } elseif {$letter ne "?"} {
                lappend labels "rlabel metal4 $x $y $x $y 0 TOP_$letter"
                if {$letter ni $groups} {
                    lappend groups $letter
                }
            }
        }
    }

    # met1 port labels left of the array, with the unit labels' names
    set ports {}
    foreach group [lsort $groups] {
        lappend ports TOP_$group BOT_$group
    }
    lappend ports DUMMY
    set number 0
    foreach port $ports {
        set y [expr {$number * 400}]
        incr number
        lappend labels "rlabel metal1 -3000 $y -2800 [expr {$y + 200}] 0 $port" \
            "port $number nsew signal bidirectional"
    }

    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n"
    append text "<< metal3 >>\nrect -200 -200 [expr {$column * $x_pitch}] [expr {[llength $rows] * $y_pitch}]\n"
    foreach {layer rects} [list mimcap $plates mimcapcontact $contacts] {
        if {[llength $rects]} {
            append text "<< $layer >>\n"
            foreach rect $rects {
                append text "rect $rect\n"
            }
        }
    }
    append text "<< labels >>\n[join $labels \n]\n<< end >>\n"
    set path [file join [centroid_folder] $name.mag]
    write_file $path $text
    return $path
}

proc centroid_has {lines pattern} {
    return [expr {[lsearch -glob $lines $pattern] >= 0}]
}

proc centroid_line {lines cell kind} {
    return [lsearch -inline -glob $lines "centroid: $cell $kind*"]
}

test centroid_ratio_124_passes {
    lassign [centroid_run [centroid_draw ratio_124]] code lines
    expect {$code == 0} "a centred 1:2:4 array failed: $lines"
    set expected [list \
        "centroid: ratio_124 grid 5 columns x 5 rows, pitch 6.480 x 12.000 um, 25 units (18 dummies)" \
        "centroid: ratio_124 group A (1 unit): dx +0.000 dy +0.000, off by 0.000" \
        "centroid: ratio_124 group B (2 units): dx +0.000 dy +0.000, off by 0.000" \
        "centroid: ratio_124 group C (4 units): dx +0.000 dy +0.000, off by 0.000" \
        "centroid: ratio_124 worst group A, off by 0.000 (limit 0.500)" \
        "centroid: ratio_124 pass" \
        "centroid: 1 cell, 1 pass, 0 FAIL"]
    expect {$lines eq $expected} "report: $lines"
}

# Magic saves a unit that holds its contact as four mimcap rects and a mimcapcontact
test centroid_units_round_contacts {
    set plain [lindex [centroid_run [centroid_draw ratio_124]] 1]
    lassign [centroid_run [centroid_draw ratio_124 -contact 1]] code lines
    expect {$code == 0} "units round their contacts failed: $lines"
    expect {$lines eq $plain} "report differs from plain units: $lines"
}

test centroid_off_centre {
    lassign [centroid_run [centroid_draw off_centre] [centroid_draw ratio_124]] code lines
    expect {$code == 1} "exit code $code with a group off centre: $lines"
    expect {[centroid_line $lines off_centre "group A "] eq \
        "centroid: off_centre group A (1 unit): dx -1.000 dy +0.000, off by 1.000"} "group A: $lines"
    expect {[centroid_line $lines off_centre FAIL] eq "centroid: off_centre FAIL group A off centre by 1.000\
        pitch (dx -1.000 dy +0.000), more than half a pitch"} "verdict: $lines"
    expect {[centroid_has $lines "centroid: ratio_124 pass"]} "the mended pattern failed: $lines"
    expect {[lindex $lines end] eq "centroid: 2 cells, 1 pass, 1 FAIL"} "summary: [lindex $lines end]"
}

# The same faults with the group names swapped, so that the worse group comes first, then last
test centroid_worst_group {
    lassign [centroid_run [centroid_draw worse_b] [centroid_draw worse_a]] code lines
    expect {$code == 1} "exit code $code with groups off centre: $lines"
    foreach {cell worse better} {worse_b B A worse_a A B} {
        expect {[centroid_line $lines $cell worst] eq "centroid: $cell worst group $worse, off by 1.118 (limit 0.500)"} \
            "$cell worst: $lines"
        expect {[centroid_line $lines $cell "group $better "] eq \
            "centroid: $cell group $better (1 unit): dx -1.000 dy +0.000, off by 1.000"} "$cell $better: $lines"
        set verdict [centroid_line $lines $cell FAIL]
        foreach group [list $worse $better] {
            expect {[string match "*group $group off centre*" $verdict]} "$cell verdict misses $group: $verdict"
        }
        expect {![string match "*group C off*" $verdict]} "$cell: C is within the limit: $verdict"
    }
}

test centroid_ring_group {
    lassign [centroid_run [centroid_draw ring_group]] code lines
    expect {$code == 1} "groups in the ring passed: $lines"
    expect {[centroid_line $lines ring_group FAIL] eq "centroid: ring_group FAIL ring row 3 column 1 holds\
        group C, not a dummy; ring row 3 column 5 holds group C, not a dummy"} "verdict: $lines"
}

test centroid_ring_hole {
    lassign [centroid_run [centroid_draw ring_hole]] code lines
    expect {$code == 1} "a hole in the ring passed: $lines"
    expect {[centroid_line $lines ring_hole FAIL] eq "centroid: ring_hole FAIL ring row 5 column 3 holds no unit"} \
        "verdict: $lines"
}

test centroid_inner_hole {
    lassign [centroid_run [centroid_draw inner_hole]] code lines
    expect {$code == 1} "a hole inside passed: $lines"
    expect {[centroid_line $lines inner_hole FAIL] eq "centroid: inner_hole FAIL row 3 column 2 holds no unit"} \
        "verdict: $lines"
}

# Each of A and B sits exactly half a pitch from the centre; over_half has A 0.5 off in x
# and 1/8 in y
test centroid_half_pitch_limit {
    lassign [centroid_run [centroid_draw half_pitch]] code lines
    expect {$code == 0} "exactly half a pitch failed: $lines"
    expect {[centroid_line $lines half_pitch "group A "] eq \
        "centroid: half_pitch group A (1 unit): dx -0.500 dy +0.000, off by 0.500"} "group A: $lines"
    expect {[centroid_line $lines half_pitch "group B "] eq \
        "centroid: half_pitch group B (1 unit): dx +0.500 dy +0.000, off by 0.500"} "group B: $lines"

    lassign [centroid_run [centroid_draw over_half]] code lines
    expect {$code == 1} "more than half a pitch passed: $lines"
    expect {[centroid_line $lines over_half "group A "] eq \
        "centroid: over_half group A (8 units): dx -0.500 dy +0.125, off by 0.515"} "group A: $lines"
    expect {[centroid_line $lines over_half FAIL] eq "centroid: over_half FAIL group A off centre by 0.515\
        pitch (dx -0.500 dy +0.125), more than half a pitch"} "verdict: $lines"
}

test centroid_missing_file {
    set missing [file join [centroid_folder] absent.mag]
    lassign [centroid_run $missing] code lines
    expect {$code == 1} "a missing file passed: $lines"
    expect {[lindex $lines 0] eq "centroid: absent FAIL $missing is missing"} "message: $lines"
    expect {[lindex $lines end] eq "centroid: 1 cell, 0 pass, 1 FAIL"} "summary: $lines"
}

test centroid_garbled_file {
    set garbled [file join $project tests cases centroid garbled.mag]
    lassign [centroid_run $garbled] code lines
    expect {$code == 1} "a garbled file passed: $lines"
    expect {[lindex $lines 0] eq "centroid: garbled FAIL $garbled line 7: rect without four integers: rect 1296 0 2296"} \
        "message: $lines"
}

test centroid_no_units {
    lassign [centroid_run [centroid_draw no_units]] code lines
    expect {$code == 1} "a cell without units passed: $lines"
    expect {[lindex $lines 0] eq "centroid: no_units FAIL no mimcap units"} "message: $lines"
}

test centroid_no_label {
    lassign [centroid_run [centroid_draw no_label]] code lines
    expect {$code == 1} "a unit without a label passed: $lines"
    expect {[lindex $lines 0] eq "centroid: no_label FAIL unit at 8.980 26.500 um has no metal4 label inside it"} \
        "message: $lines"
}

test centroid_only_dummies {
    lassign [centroid_run [centroid_draw only_dummies]] code lines
    expect {$code == 1} "dummies alone passed: $lines"
    expect {[centroid_line $lines only_dummies FAIL] eq "centroid: only_dummies FAIL no group, every unit is a dummy"} \
        "message: $lines"
}

test centroid_no_arguments {
    lassign [centroid_run] code lines
    expect {$code != 0} "no arguments passed"
    expect {$lines eq [list "centroid: FAIL no .mag file given (centroid.tcl CELL.mag ...)"]} "message: $lines"
}

# Edits of the ratio_124 file, the text each one replaces, its new text and the message
set centroid_edits {
    not_magic   "magic\n"                          "mag\n"
        "is not a Magic layout (its first line is not \"magic\")"
    no_end      "<< end >>\n"                      ""
        "has no \"<< end >>\" line, so it is cut short"
    bad_label   "<< labels >>\n"                   "<< labels >>\nrlabel metal4 1 2 3 TOP_A\n"
        "line * label line does not parse: rlabel metal4 1 2 3 TOP_A"
    subcell     "<< labels >>\n"                   "use unit unit_0\n<< labels >>\n"
        "line * uses the subcell unit, and subcells are not read"
    two_labels  "<< labels >>\n"                   "<< labels >>\nrlabel metal4 400 400 400 400 0 TOP_B\n"
        "unit at 2.500 2.500 um has 2 labels inside it (TOP_B, DUMMY)"
    odd_label   "rlabel metal4 500 500 500 500 0 DUMMY" "rlabel metal4 500 500 500 500 0 BOT_A"
        "unit at 2.500 2.500 um is labelled BOT_A, neither TOP_<group> nor DUMMY"
    odd_size    "rect 0 0 1000 1000\n"             "rect 0 0 1000 990\n"
        "units are not all the same size: 24 of 5.000 x 5.000 um, such as the unit at 8.980 2.500 um,\
        1 of 5.000 x 4.950 um, such as the unit at 2.500 2.475 um"
    off_grid    "rect 0 0 1000 1000\n"             "rect 2 0 1002 1000\n"
        "unit centres are not on a regular grid in x (at 2.500 2.510 8.980 15.460 21.940 28.420 um)"
}

test centroid_bad_layouts {
    global centroid_edits
    set source [read_file [centroid_draw ratio_124]]
    set paths {}
    foreach {edit old new wanted} $centroid_edits {
        expect {[string first $old $source] >= 0} "$edit: the ratio_124 file holds no [list $old]"
        set path [file join [centroid_folder] $edit.mag]
        write_file $path [string map [list $old $new] $source]
        lappend paths $path
    }
    lassign [centroid_run {*}$paths] code lines
    expect {$code == 1} "exit code $code with bad layouts: $lines"
    foreach {edit old new wanted} $centroid_edits {
        set verdict [centroid_line $lines $edit FAIL]
        expect {[string match "centroid: $edit FAIL *$wanted" $verdict]} "$edit: $verdict"
    }
    set count [expr {[llength $centroid_edits] / 4}]
    expect {[lindex $lines end] eq "centroid: $count cells, 0 pass, $count FAIL"} "summary: [lindex $lines end]"
}
