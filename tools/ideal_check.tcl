#!/usr/bin/env tclsh
# The modulator's SNDR at each corner against the ideal loop's SQNR on the same record, and its
# integrators' swing against the ideal loop's
# usage: tclsh tools/ideal_check.tcl VALUES.csv IDEAL.txt
# VALUES.csv is signoff's spec/values.csv; IDEAL.txt is what design/dsm_sizing.tcl -bits prints.
# The transistor loop adds kT/C, distortion and settling to the ideal loop's quantisation noise,
# so an SNDR above the ideal SQNR is a measurement gone wrong.

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval ideal_check {
    variable corners {tt ss ff}

    proc fail {message} {
        return -code error "ideal_check: $message"
    }

    proc read_text {path} {
        text::read_all $path ideal_check
    }

    # name = value lines, each name once
    proc read_ideal {path} {
        set figures {}
        foreach line [split [read_text $path] \n] {
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
                fail "$path: cannot read '$line'"
            }
            if {[dict exists $figures $name]} {
                fail "$path gives $name twice"
            }
            dict set figures $name $value
        }
        foreach name {ideal_sqnr_db ideal_swing1_v ideal_swing2_v} {
            if {![dict exists $figures $name]} {
                fail "$path gives no $name"
            }
        }
        return $figures
    }

    # row -> corner -> value, for the rows asked; a corner that signoff wrote with more words
    # (an "at" point) is not one of the three
    proc read_values {path rows} {
        set lines [split [string trim [read_text $path]] \n]
        if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
            fail "$path does not start with signoff's header"
        }
        set values {}
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
                fail "$path line $number: cannot read '$line'"
            }
            if {$row ni $rows} {
                continue
            }
            if {![string is double -strict $value]} {
                fail "$path line $number: $row at $where is not a number: '$value'"
            }
            dict set values $row $where $value
        }
        return $values
    }

    proc check {values_path ideal_path} {
        variable corners
        set ideal [read_ideal $ideal_path]
        set values [read_values $values_path {sndr integrator_swing}]
        set sqnr [dict get $ideal ideal_sqnr_db]
        set swing [expr {max([dict get $ideal ideal_swing1_v], [dict get $ideal ideal_swing2_v])}]
        set lines {}
        set above 0
        foreach corner $corners {
            foreach row {sndr integrator_swing} {
                if {![dict exists $values $row $corner]} {
                    fail "$values_path holds no $row at $corner"
                }
            }
            set sndr [dict get $values sndr $corner]
            set verdict pass
            if {$sndr > $sqnr} {
                set verdict FAIL
                incr above
            }
            lappend lines [format "ideal_check %s: SNDR %.2f dB against the ideal loop's %.2f dB, %s; swing %.3f V against %.3f V, %.2f times" \
                $corner $sndr $sqnr $verdict [dict get $values integrator_swing $corner] $swing \
                [expr {[dict get $values integrator_swing $corner] / $swing}]]
        }
        if {$above} {
            lappend lines "ideal_check: FAIL, $above of [llength $corners] corners above the ideal loop's SQNR"
        } else {
            lappend lines "ideal_check: pass, no corner above the ideal loop's SQNR"
        }
        return [list [expr {$above == 0}] $lines]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/ideal_check.tcl VALUES.csv IDEAL.txt"
        exit 2
    }
    if {[catch {ideal_check::check {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result ok lines
    puts [join $lines \n]
    exit [expr {!$ok}]
}
