# Bad switch_stack parameters stop with a message naming the parameter and write nothing

# case, the bad parameter, the word its message must hold
set stack_cases {
    stack_zero      {-stack 0}         -stack
    stack_garbled   {-stack two}       -stack
    finger_narrow   {-width 0.415}     -width
    length_short    {-length 0.145}    -length
    gate_zero       {-gate_ohms 0}     -gate_ohms
    body_negative   {-body_ohms -1}    -body_ohms
    ds_zero         {-ds_ohms 0}       -ds_ohms
    unknown         {-colour red}      -colour
    kit             {-kit nokit}       nokit
    fingers_latchup {-fingers 68}      LU.2.1
}

proc run_stack_cases {} {
    global stack_cases stack_results
    if {[info exists stack_results]} {
        return $stack_results
    }
    set folder [scratch inputs]
    set script "set good {-stack 1 -fingers 1 -width 0.42 -length 0.15 -gate_ohms 5000 -body_ohms 5000}\n"
    foreach {name change word} $stack_cases {
        append script [format {
set p [dict merge [dict create {*}$good] [dict create {*}%s]]
set out %s
set status [catch {pontoon::switch_stack -out $out {*}$p} message]
puts "CASE %s $status [list $message]"
} [list $change] [list [file join $folder $name]] $name]
    }
    append script [format {
set status [catch {pontoon::switch_stack -out %s {*}$good} message]
puts "CASE edge $status [list $message]"
set status [catch {pontoon::switch_stack -out %s {*}$good -fingers 67} message]
puts "CASE edge_fingers $status [list $message]"
} [list [file join $folder edge]] [list [file join $folder edge_fingers]]]
    set stack_results {}
    foreach line [split [run_magic $folder $script] \n] {
        if {[regexp {^CASE (\S+) (\d) (.*)$} $line -> name status message]} {
            dict set stack_results $name [list $status [lindex $message 0]]
        }
    }
    return $stack_results
}

foreach {name change word} $stack_cases {
    test input_$name [format {
        set results [run_stack_cases]
        expect {[dict exists $results %1$s]} "case %1$s did not run"
        lassign [dict get $results %1$s] status message
        expect {$status == 1} "%2$s was accepted"
        expect {[string first %3$s $message] >= 0} "message does not name %3$s: $message"
        set folder [file join $project build tests inputs %1$s]
        expect {![file exists $folder] || [glob -nocomplain -directory $folder *] eq ""} "files were written for %1$s"
    } $name [list $change] [list $word]]
}

# The smallest legal stack, and the most fingers that LU.2.1 allows, are built
foreach name {edge edge_fingers} {
    test input_${name}_builds [format {
        set results [run_stack_cases]
        expect {[dict exists $results %1$s]} "case %1$s did not run"
        lassign [dict get $results %1$s] status message
        expect {$status == 0} "%1$s failed: $message"
        set folder [file join $project build tests inputs %1$s]
        foreach file [list mag/$message.mag gds/$message.gds netlist/$message.spice] {
            expect {[file exists [file join $folder $file]]} "$file was not written"
        }
    } $name]
}
