# Helpers shared by the tests

set project [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A fresh folder for one test's files, emptied first
proc scratch {name} {
    global project
    set folder [file join $project build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs a command; returns its exit code and what it printed. A command that cannot start at
# all is an error, never an exit code.
proc run_command {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "[file tail [lindex $args 0]] did not run: $output"
        }
        set code [lindex $error 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Writes LINES as FOLDER/deck.sp beside a .spiceinit of INIT and runs ngspice on it in batch;
# returns ngspice's exit code and its log
proc run_deck {folder lines {init "set num_threads=1\n"}} {
    file mkdir $folder
    write_file [file join $folder deck.sp] [join $lines \n]\n
    write_file [file join $folder .spiceinit] $init
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b deck.sp > log 2>@1}]
    cd $here
    return [list $code [read_file [file join $folder log]]]
}

# The value printed as "NAME = VALUE", or "" where the log has none
proc printed {log name} {
    if {[regexp -line "^$name = (\\S+)\\s*$" $log -> value]} {
        return $value
    }
    return ""
}

# Runs a Magic Tcl script with the library loaded, in batch; returns what it printed
proc run_magic {folder script} {
    global project env
    if {[auto_execok magic] eq ""} {
        error "magic is not installed"
    }
    set path [file join $folder run.tcl]
    write_file $path "source [list [file join $project layout pontoon.tcl]]\n$script\nexit 0\n"
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $path < /dev/null 2>@1} output]} {
        error "magic failed: [lindex [split $output \n] end]"
    }
    return $output
}

# The devices and resistors of one emitted subcircuit; every line must parse
proc read_netlist {path} {
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set ports {}
    set devices {}
    set resistors {}
    set subckt 0
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.subckt (\S+) (.*)$} $line -> name ports]} {
            incr subckt
        } elseif {[regexp {^\.ends} $line]} {
        } elseif {[regexp {^(X\S+) (\S+ \S+ \S+ \S+) (sky130_fd_pr__[np]fet_01v8) W=(\S+) L=(\S+) AD=(\S+) AS=(\S+) PD=(\S+) PS=(\S+) m=(\d+)$} $line -> instance nodes model width length ad as pd ps count]} {
            lappend devices [list $model $width $length $count $ad $as $pd $ps $instance $nodes]
        } elseif {[regexp {^X\S+ \S+ \S+ \S+ (sky130_fd_pr__res_xhigh_po_0p35) L=(\S+)$} $line -> model length]} {
            lappend resistors [list $model $length]
        } else {
            error "netlist $path line $number is not understood: $line"
        }
    }
    if {$subckt != 1} {
        error "netlist $path holds $subckt subcircuits, not one"
    }
    return [dict create ports $ports devices $devices resistors $resistors]
}

# Runs an ngspice deck in its own folder on one thread and returns the printed "name = value" pairs
proc run_ngspice {folder deck} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    write_file [file join $folder deck.sp] $deck
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set here [pwd]
    cd $folder
    set env(OMP_NUM_THREADS) 1
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: [lindex [split $output \n] end]"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}
