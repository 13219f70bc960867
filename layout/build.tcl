# Batch build of every named parameter set, and the list of cells that hold a ring:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl

source [file join [file dirname [info script]] pontoon.tcl]

set status 0
set ringed {}
foreach {primitive set parameters} $pontoon::sets {
    if {[catch {pontoon::build_set $primitive $set} message]} {
        puts stderr "build: $primitive $set: $message"
        set status 1
        continue
    }
    puts "build: $message"
    if {$primitive in $pontoon::ringed} {
        lappend ringed build/mag/$message.mag
    }
}
set handle [open build/ring_cells w]
puts $handle [join $ringed \n]
close $handle
exit $status
