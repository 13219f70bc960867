# One cell with chosen parameters, into build/cell:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cell.tcl PRIMITIVE -key value ...

source [file join [file dirname [info script]] pontoon.tcl]

set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
set primitive [lindex $arguments 0]
if {$primitive eq "" || [info commands pontoon::${primitive}_check] eq ""} {
    puts stderr "cell: give a primitive and its parameters, for example: ptap_ring -width 20 -height 10"
    exit 1
}
if {[catch {pontoon::$primitive -out build/cell {*}[lrange $arguments 1 end]} message]} {
    puts stderr "cell: $message"
    exit 1
}
puts "cell: build/cell/mag/$message.mag and build/cell/netlist/$message.spice"
exit 0
