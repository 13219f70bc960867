# Batch build of every named parameter set, the SP4T and its arms, the modulator's OTA and arrays,
# and the list of cells that hold a ring:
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
# the SP4T and its arm cells, which its schematic names
source [file join [file dirname [info script]] blocks sp4t.tcl]
if {[catch {pontoon::sp4t_build} message]} {
    puts stderr "build: sp4t: $message"
    set status 1
} else {
    foreach {role cell} $pontoon::sp4t_cells {
        puts "build: $cell"
        lappend ringed build/mag/$cell.mag
    }
    puts "build: $message"
    lappend ringed build/mag/$message.mag
}

# the modulator's OTA and arrays
source [file join [file dirname [info script]] blocks dsm.tcl]
if {[catch {pontoon::dsm_build} message]} {
    puts stderr "build: dsm: $message"
    set status 1
} else {
    foreach cell $pontoon::dsm_cells {
        puts "build: $cell"
    }
    foreach cell $message {
        lappend ringed build/mag/$cell.mag
    }
}

set handle [open build/ring_cells w]
puts $handle [join $ringed \n]
close $handle
exit $status
