# switch_stack cells of doc/stack_wiring.md, built into build/wiring; each argument is a
# shape STACKxFINGERSxWIDTH, for example 3x30x16

source [file join [file dirname [info script]] .. .. layout pontoon.tcl]

set shapes [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
set status 0
foreach shape $shapes {
    lassign [split $shape x] stack fingers width
    if {[catch {
        pontoon::switch_stack -out build/wiring -stack $stack -fingers $fingers -width $width.0 \
            -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000
    } message]} {
        puts stderr "wiring: $shape: $message"
        set status 1
    } else {
        puts "wiring: $message"
    }
}
exit $status
