# GDS of cells already saved in build/mag, each read afresh:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/blocks/write_gds.tcl CELL...

set cells [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
set status 0
cd build/mag
foreach cell $cells {
    if {![file readable $cell.mag] || [catch {load $cell -silent; gds write ../gds/$cell.gds} message]} {
        puts stderr "write_gds: $cell: [expr {[info exists message] ? $message : {no .mag}}]"
        set status 1
        continue
    }
    puts "write_gds: build/gds/$cell.gds"
}
exit $status
