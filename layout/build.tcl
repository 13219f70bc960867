# Batch build of every primitive's parameter sets:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl

source [file join [file dirname [info script]] pontoon.tcl]

set status 0
foreach set {min mid big} {
    if {[catch {pontoon::build_set switch_stack $set} message]} {
        puts stderr "build: switch_stack $set: $message"
        set status 1
    } else {
        puts "build: $message"
    }
}
exit $status
