#!/usr/bin/env tclsh
# Magic's extraction of a cell with the fingers of each device joined into one instance
# usage: tclsh tools/join_fingers.tcl EXTRACTED.spice JOINED.spice
#
# Fingers join where they share their nets, model, width and length; a transistor's drain and
# source may be swapped. The joined instance carries m=N, and mult=N, which is what the kit's
# mismatch divides by, so one draw for N fingers has the spread of N draws in parallel. Its
# areas and perimeters are the fingers' mean. Devices whose pins are all one net conduct
# nothing and are left out, as LVS leaves shorted dummies out. Every capacitor and resistor is kept
# as it is.

source [file join [file dirname [file normalize [info script]]] text.tcl]

namespace eval join_fingers {
    variable transistors {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}
    variable capacitors {sky130_fd_pr__cap_mim_m3_1}
    variable shared {ad as pd ps}

    proc fail {message} {
        return -code error "join_fingers: $message"
    }

    proc read_text {path} {
        text::read_all $path join_fingers
    }

    # a SPICE number, with or without its scale suffix
    proc is_value {word} {
        regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(meg|[fpnumkgt])?$} $word
    }

    # name, pins, model and parameters of one device line
    proc parse_device {line number} {
        variable transistors
        variable capacitors
        set words [regexp -all -inline {\S+} $line]
        set parameters {}
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                if {![string is double -strict $value]} {
                    fail "line $number: $key is not a number in '$line'"
                }
                dict set parameters $key $value
            } elseif {[dict size $parameters]} {
                fail "line $number: a pin after the parameters in '$line'"
            } else {
                lappend plain $word
            }
        }
        set model [lindex $plain end]
        set pins [lrange $plain 0 end-1]
        if {$model in $transistors} {
            set count 4
            set needed {w l ad as pd ps}
        } elseif {$model in $capacitors} {
            set count 2
            set needed {w l}
        } else {
            fail "line $number: no device of ours is '$model'"
        }
        if {[llength $pins] != $count} {
            fail "line $number: $model needs $count pins, not [llength $pins]"
        }
        foreach key $needed {
            if {![dict exists $parameters $key]} {
                fail "line $number: $model has no $key"
            }
        }
        return [list [lindex $words 0] $pins $model $parameters]
    }

    proc join_text {text} {
        variable transistors
        variable shared
        set lines [split $text \n]
        if {![regexp {^\* (\S+), extracted by Magic$} [lindex $lines 0] -> cell]} {
            fail "the first line is not Magic's extraction: '[lindex $lines 0]'"
        }
        set groups {}
        set order {}
        set capacitors {}
        set ports ""
        set ended 0
        set fingers 0
        set dropped 0
        set number 0
        foreach line $lines {
            incr number
            set words [regexp -all -inline {\S+} $line]
            if {$words eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set head [string toupper [string index [lindex $words 0] 0]]
            if {[string tolower [lindex $words 0]] eq ".subckt"} {
                if {[lindex $words 1] ne $cell || $ports ne ""} {
                    fail "line $number: a second or foreign subcircuit '$line'"
                }
                set ports [lrange $words 2 end]
            } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
                set ended 1
            } elseif {$head eq "X"} {
                lassign [parse_device $line $number] name pins model parameters
                incr fingers
                if {[llength [lsort -unique $pins]] == 1} {
                    incr dropped
                    continue
                }
                if {$model in $transistors} {
                    lassign $pins drain gate source body
                    if {[string compare $drain $source] > 0} {
                        set pins [list $source $gate $drain $body]
                        set parameters [dict replace $parameters \
                            ad [dict get $parameters as] as [dict get $parameters ad] \
                            pd [dict get $parameters ps] ps [dict get $parameters pd]]
                    }
                }
                set key [list $model $pins [dict get $parameters w] [dict get $parameters l]]
                if {![dict exists $groups $key]} {
                    lappend order $key
                    dict set groups $key [dict create count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
                }
                dict with groups $key {
                    incr count
                    if {$model in $transistors} {
                        foreach part $shared {
                            set $part [expr [list [set $part] + [dict get $parameters $part]]]
                        }
                    }
                }
            } elseif {$head in {C R}} {
                if {[llength $words] != 4 || ![is_value [lindex $words 3]]} {
                    fail "line $number: cannot read the passive element '$line'"
                }
                lappend capacitors [join $words]
            } else {
                fail "line $number: cannot read '$line'"
            }
        }
        if {$ports eq "" || !$ended} {
            fail "no whole subcircuit of $cell"
        }
        if {![llength $order]} {
            fail "$cell holds no device"
        }

        set out [list "* $cell, extracted by Magic, fingers joined: written by tools/join_fingers.tcl" \
            ".subckt $cell [join $ports]"]
        set index 0
        foreach key $order {
            lassign $key model pins width length
            set group [dict get $groups $key]
            set count [dict get $group count]
            set words [concat X$index $pins $model]
            if {$model in $transistors} {
                foreach part $shared {
                    lappend words "$part=[format %.6g [expr {[dict get $group $part] / $count}]]"
                }
            }
            lappend words "w=$width" "l=$length" "mult=$count" "m=$count"
            lappend out [join $words]
            incr index
        }
        foreach capacitor $capacitors {
            lappend out $capacitor
        }
        lappend out ".ends $cell"
        set summary "$cell: $fingers devices in $index instances, $dropped with every pin on one net left out, [llength $capacitors] capacitors and resistors"
        return [list [join $out \n]\n $summary]
    }

    proc main {arguments} {
        if {[llength $arguments] != 2} {
            fail "usage: tclsh tools/join_fingers.tcl EXTRACTED.spice JOINED.spice"
        }
        lassign $arguments source target
        lassign [join_text [read_text $source]] text summary
        file mkdir [file dirname $target]
        set handle [open $target w]
        puts -nonewline $handle $text
        close $handle
        return $summary
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {join_fingers::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
