# The ring closure check, on rings drawn in tests/cases/rings and on the built stacks

# Runs layout/check/ring_check.tcl in Magic; returns its exit code and its own lines
proc run_ring_check {args} {
    global project env
    if {[auto_execok magic] eq ""} {
        error "magic is not installed"
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $project layout check ring_check.tcl]
    lassign [run_command magic -dnull -noconsole -rcfile $rc $script {*}$args < /dev/null] code output
    return [list $code [lsearch -all -inline -glob [split $output \n] "ring_check: *"]]
}

# Draws every case cell once, into build/tests/ring_check
proc ring_cases {} {
    global project ring_case_folder
    if {[info exists ring_case_folder]} {
        return $ring_case_folder
    }
    set folder [scratch ring_check]
    run_magic $folder "set out [list $folder]\nsource [list [file join $project tests cases rings draw.tcl]]"
    foreach name {ring_closed ring_psd ring_li ring_metal1 ring_short ring_no_label ring_plain_label
                  ring_pair_left_first ring_pair_right_first ring_none ring_parent
                  ring_rows ring_rows_outer ring_rows_middle ring_rows_inner} {
        if {![file exists [file join $folder $name.mag]]} {
            error "case $name was not drawn"
        }
    }
    set ring_case_folder $folder
    return $folder
}

proc ring_case {name} {
    return [file join [ring_cases] $name.mag]
}

proc has_line {lines pattern} {
    return [expr {[lsearch -glob $lines $pattern] >= 0}]
}

# The first line of one ring of a cell, which holds every layer's state
proc ring_line {lines cell number} {
    set line [lsearch -inline -glob $lines "ring_check: $cell ring $number (*): *; *"]
    if {$line eq ""} {
        error "no line for ring $number of $cell in: $lines"
    }
    return $line
}

# The state of one layer, closed or open, from a ring's first line
proc layer_state {line layer} {
    regexp {^ring_check: \S+ ring \d+ \([^)]*\): ([^;]*);} $line -> states
    foreach item [split $states ,] {
        lassign [string trim $item] name state
        if {$name eq $layer} {
            return $state
        }
    }
    error "no state for $layer in: $line"
}

# The area a ring encloses and its hole, against the values drawn
proc expect_area {lines cell number area hole} {
    set line [ring_line $lines $cell $number]
    if {![regexp {; encloses ([0-9.]+) um2 \(hole ([-0-9. ]+) um\)$} $line -> found found_hole]} {
        error "ring $number of $cell gives no area: $line"
    }
    expect {abs($found - $area) < 1e-6} "ring $number of $cell encloses $found um2, not $area um2"
    set drawn [lmap value $hole {format %.3f $value}]
    expect {$found_hole eq $drawn} "ring $number of $cell has the hole $found_hole, not $drawn"
}

proc closed_ring_result {} {
    global closed_ring_result
    if {![info exists closed_ring_result]} {
        set closed_ring_result [run_ring_check [ring_case ring_closed]]
    }
    return $closed_ring_result
}

set every_layer_closed "psubdiff closed, psubdiffcont closed, li closed, mcon closed, met1 closed"

test ring_check_closed_ring_passes {
    lassign [closed_ring_result] code lines
    expect {$code == 0} "a closed ring failed: $lines"
    set line [ring_line $lines ring_closed 1]
    expect {[string match "*ring 1 (VSS): $every_layer_closed; connected to port VSS;*" $line]} \
        "closed ring reported as: $line"
    expect {[has_line $lines "ring_check: ring_closed pass (1 ring)"]} "no pass line: $lines"
    expect {[lindex $lines end] eq "ring_check: 1 cell, 1 pass, 0 FAIL"} "summary: [lindex $lines end]"
}

# The hole of the case ring is the box 0 0 10 5 grown by its 0.5 um gap
test ring_check_enclosed_area {
    lassign [closed_ring_result] code lines
    expect_area $lines ring_closed 1 66.0 {-0.5 -0.5 10.5 5.5}
}

# One grid step erased in one layer opens that layer; the layers that Magic leaves whole
# across the step stay closed
test ring_check_grid_step_gap {
    set cases {
        ring_psd    psubdiff {li met1}
        ring_li     li       {psubdiff met1}
        ring_metal1 met1     {psubdiff li}
    }
    lassign [run_ring_check {*}[lmap {cell open closed} $cases {ring_case $cell}]] code lines
    expect {$code == 1} "exit code $code with open rings: $lines"
    foreach {cell open closed} $cases {
        expect {[has_line $lines "ring_check: $cell ring 1 (VSS): $open open (*"]} "$cell: $open not open in: $lines"
        set line [ring_line $lines $cell 1]
        expect {[layer_state $line $open] eq "open"} "$cell: $open not open in: $line"
        foreach layer $closed {
            expect {[layer_state $line $layer] eq "closed"} "$cell: $layer not closed in: $line"
        }
        expect {[has_line $lines "ring_check: $cell FAIL (1 ring: 1 open, 0 not connected to a port)"]} \
            "$cell did not fail: $lines"
    }
    expect {[lindex $lines end] eq "ring_check: 3 cells, 0 pass, 3 FAIL"} "summary: [lindex $lines end]"
}

test ring_check_short_contacts {
    lassign [run_ring_check [ring_case ring_short]] code lines
    expect {$code == 1} "contacts stopping short passed: $lines"
    expect {[has_line $lines "ring_check: ring_short ring 1 (VSS): psubdiffcont open (*"]} "contact not open: $lines"
    set line [ring_line $lines ring_short 1]
    expect {[layer_state $line psubdiffcont] eq "open"} "contact not open in: $line"
    foreach layer {psubdiff li mcon met1} {
        expect {[layer_state $line $layer] eq "closed"} "$layer not closed in: $line"
    }
}

# The same two rings drawn in either order give the same lines
test ring_check_ring_order {
    lassign [run_ring_check [ring_case ring_pair_left_first] [ring_case ring_pair_right_first]] code lines
    expect {$code == 1} "an open ring passed: $lines"
    set reports {}
    foreach cell {ring_pair_left_first ring_pair_right_first} {
        set own [lsearch -all -inline -glob $lines "ring_check: $cell *"]
        lappend reports [string map [list $cell CELL] $own]
        expect {[string match "*ring 1 (VSS): $every_layer_closed;*" [ring_line $lines $cell 1]]} \
            "$cell: the closed VSS ring is not first and closed: $own"
        expect {[has_line $own "ring_check: $cell ring 2 (NW): met1 open (*"]} "$cell: NW ring not open: $own"
        expect {[has_line $own "ring_check: $cell FAIL (2 rings: 1 open, 0 not connected to a port)"]} \
            "$cell verdict: $own"
    }
    expect {[lindex $reports 0] eq [lindex $reports 1]} "the order changes the report: $reports"
}

# A tap of three contact rows, each a loop: closed when every loop is, open when any one is cut
test ring_check_contact_rows {
    set cases {ring_rows ring_rows_outer ring_rows_middle ring_rows_inner}
    lassign [run_ring_check {*}[lmap cell $cases {ring_case $cell}]] code lines
    expect {$code == 1} "a cut contact loop passed: $lines"
    expect {[string match "*ring 1 (VSS): $every_layer_closed; connected to port VSS;*" \
        [ring_line $lines ring_rows 1]]} "three closed loops: [ring_line $lines ring_rows 1]"
    expect {[has_line $lines "ring_check: ring_rows pass (1 ring)"]} "three closed loops failed: $lines"
    foreach cell [lrange $cases 1 end] {
        set line [ring_line $lines $cell 1]
        expect {[layer_state $line psubdiffcont] eq "open"} "$cell: contact not open in: $line"
        foreach layer {psubdiff li met1} {
            expect {[layer_state $line $layer] eq "closed"} "$cell: $layer not closed in: $line"
        }
        expect {[has_line $lines "ring_check: $cell ring 1 (VSS): psubdiffcont open (3 loops, 1 of them not closed round the devices)"]} \
            "$cell detail: $lines"
    }
    expect {[lindex $lines end] eq "ring_check: 4 cells, 1 pass, 3 FAIL"} "summary: [lindex $lines end]"
}

test ring_check_missing_file {
    set missing [file join [ring_cases] ring_absent.mag]
    lassign [run_ring_check $missing] code lines
    expect {$code == 1} "a missing file passed: $lines"
    expect {[has_line $lines "ring_check: ring_absent FAIL $missing is missing"]} "message: $lines"
}

test ring_check_garbled_file {
    set garbled [file join $project tests cases rings garbled.mag]
    lassign [run_ring_check $garbled] code lines
    expect {$code == 1} "a garbled file passed: $lines"
    expect {[has_line $lines "ring_check: garbled FAIL Magic cannot read $garbled"]} "message: $lines"
}

test ring_check_no_ring {
    lassign [run_ring_check [ring_case ring_none]] code lines
    expect {$code == 1} "a cell without a ring passed: $lines"
    expect {[has_line $lines "ring_check: ring_none FAIL no ring found"]} "message: $lines"
}

# Neither a ring without a label nor one whose label is not a port is connected
test ring_check_no_port {
    lassign [run_ring_check [ring_case ring_no_label] [ring_case ring_plain_label]] code lines
    expect {$code == 1} "a ring without a port passed: $lines"
    foreach cell {ring_no_label ring_plain_label} {
        expect {[string match "*ring 1 (no port): $every_layer_closed; not connected to a port;*" \
            [ring_line $lines $cell 1]]} "$cell: [ring_line $lines $cell 1]"
        expect {[has_line $lines "ring_check: $cell FAIL (1 ring: 0 open, 1 not connected to a port)"]} \
            "$cell verdict: $lines"
    }
}

test ring_check_no_arguments {
    lassign [run_ring_check] code lines
    expect {$code != 0} "no arguments passed"
    expect {[has_line $lines "ring_check: FAIL no .mag file given*"]} "message: $lines"
}

# Rings inside subcells are found through the flattened cell, with the subcell's port
test ring_check_subcells {
    lassign [run_ring_check [ring_case ring_parent]] code lines
    expect {$code == 0} "two closed rings in subcells failed: $lines"
    expect {[has_line $lines "ring_check: ring_parent pass (2 rings)"]} "verdict: $lines"
    expect {[string match "*; connected to port *.VSS;*" [ring_line $lines ring_parent 1]]} \
        "subcell port not found: $lines"
    expect_area $lines ring_parent 2 66.0 {20.41 0.41 31.41 6.41}
}

# The built stacks have a closed VSS p-tap ring round a closed NW n-tap ring
test ring_check_built_stacks {
    set cells {switch_stack_min switch_stack_mid switch_stack_big}
    set paths [lmap cell $cells {file join $project build mag $cell.mag}]
    foreach path $paths {
        expect {[file exists $path]} "$path is missing; run make layout first"
    }
    lassign [run_ring_check {*}$paths] code lines
    expect {$code == 0} "the built stacks failed: $lines"
    foreach cell $cells {
        expect {[has_line $lines "ring_check: $cell pass (2 rings)"]} "$cell verdict: $lines"
        expect {[string match "*ring 1 (VSS): $every_layer_closed; connected to port VSS;*" \
            [ring_line $lines $cell 1]]} "$cell ring 1: [ring_line $lines $cell 1]"
        set inner [string map {psubdiff nsubdiff} $every_layer_closed]
        expect {[string match "*ring 2 (NW): $inner; connected to port NW;*" \
            [ring_line $lines $cell 2]]} "$cell ring 2: [ring_line $lines $cell 2]"
    }
}

# The mid ring cells' holes from their parameters: ptap_ring_mid is the 10 x 8 um inner box
# grown by its 0.5 um gap; the n-tap of dnw_ring_mid is centred in the 1.43 um n-well band,
# so its 0.41 um loop starts 0.51 um out from the 10 x 8 um hole
test ring_check_mid_areas {
    set paths [lmap cell {ptap_ring_mid dnw_ring_mid} {file join $project build mag $cell.mag}]
    lassign [run_ring_check {*}$paths] code lines
    expect {$code == 0} "the mid rings failed: $lines"
    expect_area $lines ptap_ring_mid 1 [expr {11.0 * 9.0}] {-0.5 -0.5 10.5 8.5}
    expect_area $lines dnw_ring_mid 1 [expr {11.02 * 9.02}] {-0.51 -0.51 10.51 8.51}
}
