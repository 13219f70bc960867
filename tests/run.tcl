#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and ends with "N passed, N failed".
# A failing test listed as misses:tests:NAME in the pending list is printed as a listed miss
# and does not fail the run; a listed miss that passes does.
#   tclsh tests/run.tcl ?-dir FOLDER? ?-pending FILE? ?-only PATTERN?

set here [file dirname [file normalize [info script]]]
set options [dict create -dir $here -pending [file join [file dirname $here] signoff pending] -only *]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts "run.tcl: unknown option $key"
        puts "0 passed, 1 failed"
        exit 1
    }
    dict set options $key $value
}

# pending rows: a key with no blanks, then a reason
proc read_misses {path} {
    if {![file readable $path]} {
        error "pending list $path cannot be read"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set misses {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_.:*/-]+)\s+(\S.*)$} $line -> key reason]} {
            error "pending list $path line $number is garbled: $line"
        }
        if {[regexp {^misses:tests:(.+)$} $key -> name]} {
            dict set misses $name $reason
        }
    }
    return $misses
}

set tests {}
proc test {name body} {
    global tests
    if {[dict exists $tests $name]} {
        error "test $name is defined twice"
    }
    dict set tests $name $body
}

# Test files are read and test bodies run at global scope; the runner keeps its own
# variables in its procs, so that a test cannot change its counts
proc load_tests {options} {
    global here
    if {[catch {read_misses [dict get $options -pending]} misses]} {
        puts "FAIL pending: $misses"
        puts "0 passed, 1 failed"
        exit 1
    }
    set files [lsort [glob -nocomplain -directory [dict get $options -dir] test_*.tcl]]
    if {$files eq ""} {
        puts "FAIL run: no test_*.tcl in [dict get $options -dir]"
        puts "0 passed, 1 failed"
        exit 1
    }
    uplevel #0 [list source [file join $here lib.tcl]]
    set failed 0
    foreach path $files {
        if {[catch {uplevel #0 [list source $path]} message]} {
            puts "FAIL [file tail $path]: cannot be read: $message"
            incr failed
        }
    }
    return [list $misses $failed]
}

# The runner's own variables are kept in this proc, because test bodies run at global scope
proc run_tests {tests misses only} {
    set failed 0
    set passed 0
    set listed 0
    foreach {name body} $tests {
        if {![string match $only $name]} {
            continue
        }
        set status [catch {uplevel #0 $body} message]
        set message [lindex [split $message \n] 0]
        if {[dict exists $misses $name]} {
            if {$status} {
                puts "miss $name (listed): $message"
                incr listed
            } else {
                puts "FAIL $name: listed as misses:tests:$name but passes; remove its row"
                incr failed
            }
            dict unset misses $name
        } elseif {$status} {
            puts "FAIL $name: $message"
            incr failed
        } else {
            puts "pass $name"
            incr passed
        }
    }
    if {$only eq "*"} {
        foreach name [dict keys $misses] {
            puts "FAIL $name: listed as misses:tests:$name, but no such test exists"
            incr failed
        }
    }
    return [list $passed $failed $listed]
}

proc main {options} {
    global tests
    lassign [load_tests $options] misses failed
    lassign [run_tests $tests $misses [dict get $options -only]] passed run_failed listed
    incr failed $run_failed
    if {$listed} {
        puts "$listed listed misses"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

main $options
