#!/usr/bin/env tclsh
# A testbench deck from xschem's netlist of a testbench schematic: the top level's lines under
# a title line, without the subcircuits that xschem expands from our cells' schematics, which
# signoff supplies from their extractions
# usage: tclsh tools/bench_deck.tcl NETLIST.spice SCHEMATIC TITLE DECK.sp

namespace eval bench_deck {
    proc fail {message} {
        return -code error "bench_deck: $message"
    }

    proc deck {text schematic title} {
        set lines [split $text \n]
        set first [lsearch -regexp $lines {^\*\*\.subckt }]
        set last [lsearch -regexp $lines {^\*\*\.ends$}]
        if {$first < 0 || $last < $first} {
            fail "no top level between **.subckt and **.ends in xschem's netlist"
        }
        set body {}
        foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
            if {[regexp {^\*\*\*\* (begin|end) user architecture code$} $line] || [regexp {^\*\.(i|o|io)pin } $line]} {
                continue
            }
            lappend body $line
        }
        while {[llength $body] && [string trim [lindex $body end]] eq ""} {
            set body [lrange $body 0 end-1]
        }
        if {![llength [lsearch -all -regexp $body {^\.control$}]]} {
            fail "the top level holds no .control block"
        }
        return [join [concat [list "* $title" "* written by make schematic from $schematic through tools/bench_deck.tcl; edit the schematic"] \
            $body .end] \n]\n
    }

    proc main {arguments} {
        if {[llength $arguments] != 4} {
            fail "usage: tclsh tools/bench_deck.tcl NETLIST.spice SCHEMATIC TITLE DECK.sp"
        }
        lassign $arguments netlist schematic title target
        if {![file readable $netlist]} {
            fail "cannot read $netlist"
        }
        set handle [open $netlist]
        set text [read $handle]
        close $handle
        set result [deck $text $schematic $title]
        set handle [open $target w]
        puts -nonewline $handle $result
        close $handle
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench_deck::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
