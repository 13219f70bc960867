# Series and shunt arms of the SP4T, named series and shunt, into build/sp4t_cost/cells

source [file join [file dirname [info script]] .. .. layout pontoon.tcl]

set resistors {-length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000}
set arms [list \
    series [list -stack 3 -fingers 30 -width 16.0 {*}$resistors] \
    shunt [list -stack 3 -fingers 8 -width 15.0 {*}$resistors]]

set status 0
foreach {name parameters} $arms {
    if {[catch {pontoon::switch_stack -out build/sp4t_cost/cells -name $name {*}$parameters} message]} {
        puts stderr "sp4t_cost: $name: $message"
        set status 1
    } else {
        puts "cell $message"
    }
}
exit $status
