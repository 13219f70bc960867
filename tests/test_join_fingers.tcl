# tools/join_fingers.tcl: a made-up extraction against its joined netlist, worked out from the
# fingers' values, and the inputs it must refuse

source [file join $project tools join_fingers.tcl]

proc join_case {name} {
    global project
    return [file join $project tests cases join_fingers $name]
}

# Two fingers, one turned round, join with the turned one's areas swapped; another width, the
# reversed MiM unit and the dummy on one net stay apart or are left out
test join_fingers_hand {
    lassign [join_fingers::join_text [read_file [join_case extracted.spice]]] text summary
    expect {$text eq [read_file [join_case joined.spice]]} "joined:\n$text"
    expect {$summary eq "cell: 7 devices in 4 instances, 1 with every pin on one net left out, 3 capacitors and resistors"} \
        "summary: $summary"
}

# Every capacitor survives, so the joined netlist holds exactly Magic's wiring capacitance
test join_fingers_capacitance {
    foreach name {extracted.spice joined.spice} {
        set sum 0.0
        foreach line [split [read_file [join_case $name]] \n] {
            if {[string match C* $line]} {
                set sum [expr {$sum + [lindex $line 3]}]
            }
        }
        lappend sums $sum
    }
    expect {[lindex $sums 0] == [lindex $sums 1]} "capacitance $sums"
}

test join_fingers_refused {
    set text [read_file [join_case extracted.spice]]
    foreach {name changed pattern} [list \
        not_magic [string map {"extracted by Magic" "extracted by the project"} $text] "*not Magic's extraction*" \
        garbled_width [string map {"w=4 l=1" "w=4O l=1"} $text] "*w is not a number*" \
        three_pins [string map {"X2 A G B VSS" "X2 A G B"} $text] "*needs 4 pins, not 3" \
        foreign_model [string map {"X6 B A sky130_fd_pr__cap_mim_m3_1" "X6 B A nokit_cap"} $text] "*no device of ours is 'nokit_cap'" \
        no_area [string map {" ad=0.56 pd=4.28" " pd=4.28"} $text] "*has no ad" \
        garbled_capacitor [string map {"C1 G VSS 2e-16" "C1 G VSS 2e-1x"} $text] "*cannot read the passive element*" \
        no_ends [string map {".ends cell" ""} $text] "*no whole subcircuit*" \
        stray_line [string map {"C0 A B" "V0 A B"} $text] "*cannot read 'V0 A B 1.5e-15'" \
    ] {
        set status [catch {join_fingers::join_text $changed} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
    set status [catch {join_fingers::main [list [join_case absent.spice] [file join [scratch join_refused] out.spice]]} message]
    expect {$status == 1 && [string match "*cannot read*absent.spice" $message]} "absent gave: $message"
}
