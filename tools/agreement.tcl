#!/usr/bin/env tclsh
# Agreement of the switch's reduced netlist with Magic's network converted with the same physics
#   tclsh tools/agreement.tcl coupling REDUCED.spice MAGIC.spice
#   tclsh tools/agreement.tcl sp MODELS.spice REDUCED.spice REFERENCE.spice TEMP VDD FOLDER
# coupling: each device's capacitance between its drain and source nets, in the reduced netlist
# against Magic's, from 95% to 105%. sp: benches/sp4t_sp.sp on both netlists at one point, worst
# insertion loss, isolation and |S11| each within 0.05 dB. Each input must bear the first line
# that its maker writes, and the two inputs must differ.

source [file join [file dirname [file normalize [info script]]] reduce.tcl]

namespace eval agreement {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable least_share 0.95
    variable most_share 1.05
    variable largest_gap_db 0.05
    variable figures {il_db iso_db s11_db}

    proc fail {message} {
        return -code error "agreement: $message"
    }

    proc read_text {path} {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        return $text
    }

    proc net_of {node} {
        return [regsub {__.*$} $node {}]
    }

    proc value_or_zero {values key} {
        if {[dict exists $values $key]} {
            return [dict get $values $key]
        }
        return 0.0
    }

    # Devices by gate net with their drain and source nets, and the capacitance between
    # every pair of nets, of one netlist
    proc read_netlist {path} {
        set devices {}
        set between {}
        set number 0
        foreach line [split [read_text $path] \n] {
            incr number
            set words [regexp -all -inline {\S+} $line]
            if {$words eq ""} {
                continue
            }
            set head [string toupper [string index [lindex $words 0] 0]]
            if {$head eq "X" && [regexp {__nfet_01v8$} [lindex [lsearch -all -inline -not $words *=*] end]]} {
                lassign $words name drain gate source
                dict set devices [net_of $gate] [lsort [list [net_of $drain] [net_of $source]]] 1
            } elseif {$head eq "C"} {
                lassign $words name a b value
                if {[llength $words] != 4 || ![string is double -strict $value] || $value < 0} {
                    fail "$path line $number: cannot read the capacitor '$line'"
                }
                set pair [lsort [list [net_of $a] [net_of $b]]]
                dict set between $pair [expr {[value_or_zero $between $pair] + $value}]
            }
        }
        if {[dict size $devices] == 0} {
            fail "$path holds no nfet_01v8"
        }
        return [list $devices $between]
    }

    # Two inputs with the same text are one netlist handed twice
    proc differ {one other} {
        if {[read_text $one] eq [read_text $other]} {
            fail "$one and $other hold the same text, so one of them is not what it is named"
        }
    }

    proc first_line {path} {
        return [lindex [split [read_text $path] \n] 0]
    }

    # The first line that tools/reduce.tcl writes on the reduced netlist of sp4t, at any
    # temperatures
    proc is_reduced_header {line} {
        lassign [split [reduce::reduced_header sp4t @] @] before after
        if {![string match "$before*" $line] || [string range $line end-[expr {[string length $after] - 1}] end] ne $after} {
            return 0
        }
        set middle [string range $line [string length $before] end-[string length $after]]
        if {[string trim $middle] eq ""} {
            return 0
        }
        foreach temperature [split $middle ,] {
            if {![string is double -strict [string trim $temperature]]} {
                return 0
            }
        }
        return 1
    }

    # Each device of Magic's netlist: drain to source capacitance in both, and the share kept
    proc coupling {reduced magic} {
        variable least_share
        variable most_share
        differ $reduced $magic
        set first [first_line $magic]
        if {![regexp {, extracted by Magic$} $first]} {
            fail "$magic is not Magic's extraction: its first line is '$first'"
        }
        lassign [read_netlist $magic] devices magic_between
        lassign [read_netlist $reduced] reduced_devices reduced_between
        set lines {}
        set short 0
        foreach gate [lsort -dictionary [dict keys $devices]] {
            set pairs [dict keys [dict get $devices $gate]]
            if {[llength $pairs] != 1} {
                fail "$magic: the device of gate $gate joins [llength $pairs] pairs of nets"
            }
            set pair [lindex $pairs 0]
            if {![dict exists $reduced_devices $gate] || [dict keys [dict get $reduced_devices $gate]] ne [list $pair]} {
                fail "$reduced has no device of gate $gate between [join $pair { and }]"
            }
            set full [value_or_zero $magic_between $pair]
            if {$full <= 0} {
                fail "$magic holds no capacitance between [join $pair { and }]"
            }
            set kept [value_or_zero $reduced_between $pair]
            set share [expr {$kept / $full}]
            set verdict pass
            if {$share < $least_share || $share > $most_share} {
                set verdict FAIL
                incr short
            }
            lappend lines [format "coupling %s %s: Magic %.3f fF, reduced %.3f fF, %.1f%% %s" $gate \
                [join $pair -] [expr {$full * 1e15}] [expr {$kept * 1e15}] [expr {100 * $share}] $verdict]
        }
        set total [dict size $devices]
        set bounds "[expr {round(100 * $least_share)}]% to [expr {round(100 * $most_share)}]%"
        if {$short} {
            lappend lines "coupling: FAIL, $short of $total devices keep a share of Magic's outside $bounds"
        } else {
            lappend lines "coupling: pass, every one of $total devices keeps $bounds of Magic's"
        }
        return [list [expr {$short == 0}] $lines]
    }

    # The figures that benches/sp4t_sp.sp prints, each exactly once
    proc read_figures {path} {
        variable figures
        set found {}
        foreach line [split [read_text $path] \n] {
            if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value] && $name in $figures} {
                if {![string is double -strict $value]} {
                    fail "$path: $name is not a number: $value"
                }
                if {[dict exists $found $name]} {
                    fail "$path prints $name twice"
                }
                dict set found $name $value
            }
        }
        foreach name $figures {
            if {![dict exists $found $name]} {
                fail "$path prints no $name"
            }
        }
        return $found
    }

    # Gaps between the reduced netlist's figures and the reference's, and the largest
    proc compare {reduced reference} {
        variable figures
        variable largest_gap_db
        set lines {}
        set worst ""
        set worst_gap -1.0
        foreach name $figures {
            set gap [expr {[dict get $reduced $name] - [dict get $reference $name]}]
            if {abs($gap) > $worst_gap} {
                set worst_gap [expr {abs($gap)}]
                set worst $name
            }
            lappend lines [format "sp %s: reduced %.4f, reference %.4f, gap %+.4f dB" $name \
                [dict get $reduced $name] [dict get $reference $name] $gap]
        }
        set ok [expr {$worst_gap <= $largest_gap_db}]
        lappend lines [format "sp: %s, largest gap %.4f dB in %s (limit %.2f dB)" [expr {$ok ? "pass" : "FAIL"}] \
            $worst_gap $worst $largest_gap_db]
        return [list $ok $lines]
    }

    # The simulator options that signoff/sp4t.toml gives every bench
    proc signoff_options {} {
        variable project
        set path [file join $project signoff sp4t.toml]
        set section ""
        foreach line [split [read_text $path] \n] {
            if {[regexp {^\s*\[(\w+)\]} $line -> section]} {
                continue
            }
            if {$section eq "spice" && [regexp {^\s*options\s*=\s*"([^"]*)"} $line -> options]} {
                return $options
            }
        }
        fail "$path gives no options in its \[spice\] section"
    }

    proc deck {models netlist temperature vdd} {
        variable project
        set bench [split [read_text [file join $project benches sp4t_sp.sp]] \n]
        set body [lsearch -all -inline -not -exact [lrange $bench 1 end] .end]
        return [join [list "* sp4t sp bench for the agreement check" ".include $models" ".temp $temperature" \
            ".param vdd=$vdd" ".option [signoff_options]" ".include $netlist" {*}$body ".end"] \n]\n
    }

    # What sp asks of its two netlists before it simulates them
    proc sp_inputs {reduced reference temperature} {
        differ $reduced $reference
        set first [first_line $reference]
        if {$first ne [reduce::reference_header sp4t $temperature sp4t.spice]} {
            fail "$reference is no conversion of Magic's network at $temperature C: its first line is '$first'"
        }
        set first [first_line $reduced]
        if {![is_reduced_header $first]} {
            fail "$reduced is no reduced netlist: its first line is '$first'"
        }
    }

    proc sp {models reduced reference temperature vdd folder} {
        sp_inputs $reduced $reference $temperature
        read_text $models
        if {[auto_execok ngspice] eq ""} {
            fail "ngspice is not installed"
        }
        set results {}
        foreach view {reduced reference} netlist [list $reduced $reference] {
            set place [file join $folder $view]
            file delete -force $place
            file mkdir $place
            set handle [open [file join $place deck.sp] w]
            puts -nonewline $handle [deck [file normalize $models] [file normalize $netlist] $temperature $vdd]
            close $handle
            set here [pwd]
            cd $place
            set status [catch {exec ngspice -b deck.sp > log 2>@1}]
            cd $here
            if {$status} {
                fail "ngspice failed on the $view netlist, see [file join $place log]"
            }
            dict set results $view [read_figures [file join $place log]]
        }
        return [compare [dict get $results reduced] [dict get $results reference]]
    }

    proc main {arguments} {
        set mode [lindex $arguments 0]
        switch -- $mode {
            coupling {
                if {[llength $arguments] != 3} {
                    fail "usage: agreement.tcl coupling REDUCED.spice MAGIC.spice"
                }
                return [coupling {*}[lrange $arguments 1 end]]
            }
            sp {
                if {[llength $arguments] != 7} {
                    fail "usage: agreement.tcl sp MODELS.spice REDUCED.spice REFERENCE.spice TEMP VDD FOLDER"
                }
                return [sp {*}[lrange $arguments 1 end]]
            }
            default {
                fail "give coupling or sp, not '$mode'"
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::main $argv} result]} {
        puts "$result"
        puts "agreement: FAIL"
        exit 1
    }
    lassign $result ok lines
    puts [join $lines \n]
    exit [expr {!$ok}]
}
