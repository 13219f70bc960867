# The six switch_stack cells of doc/stack_wiring.md, built into build/wiring

source [file join [file dirname [info script]] .. .. layout pontoon.tcl]

set status 0
foreach stack {1 3} {
    foreach {fingers width} {10 32.0 20 16.0 40 8.0} {
        if {[catch {
            pontoon::switch_stack -out build/wiring -stack $stack -fingers $fingers -width $width \
                -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000
        } message]} {
            puts stderr "wiring: ${stack}x${fingers}x$width: $message"
            set status 1
        } else {
            puts "wiring: $message"
        }
    }
}
exit $status
