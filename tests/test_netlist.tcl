# Emitted netlists of the three switch_stack sets against counts written out here

proc check_stack_netlist {set devices width length fingers resistors} {
    global project
    set netlist [read_netlist [file join $project build netlist switch_stack_$set.spice]]
    set found [dict get $netlist devices]
    expect {[llength $found] == $devices} "switch_stack_$set has [llength $found] devices, not $devices"
    foreach device $found {
        lassign $device model w l m
        expect {$w == $width} "switch_stack_$set finger width $w, not $width"
        expect {$l == $length} "switch_stack_$set length $l, not $length"
        expect {$m == $fingers} "switch_stack_$set has $m fingers a device, not $fingers"
    }
    set count [llength [dict get $netlist resistors]]
    expect {$count == $resistors} "switch_stack_$set has $count resistors, not $resistors"
}

test netlist_min {check_stack_netlist min 1 0.42 0.15 1 2}
test netlist_mid {check_stack_netlist mid 2 2.0 0.15 4 6}
test netlist_big {check_stack_netlist big 3 32.0 0.15 10 9}

# Magic gives an inner gap of the big stack 0.14 x 32 um (4.48 um2, perimeter 32.28 um) on each side
# and an outer one 8.96 um2 (64.56 um); over ten fingers that is 4.928 um2 and 35.51 um a finger
test netlist_big_junctions {
    set netlist [read_netlist [file join $project build netlist switch_stack_big.spice]]
    foreach device [dict get $netlist devices] {
        lassign $device model w l m ad as pd ps
        expect {abs($ad - 4.928) < 1e-3 && abs($as - 4.928) < 1e-3} "area AD $ad AS $as, not 4.928"
        expect {abs($pd - 35.51) < 0.01 && abs($ps - 35.51) < 0.01} "perimeter PD $pd PS $ps, not 35.51"
    }
}

test netlist_garbled_fails {
    set status [catch {read_netlist [file join $project tests cases garbled_stack.spice]} message]
    expect {$status == 1} "a garbled netlist was read without an error"
    expect {[string match "*line 4 is not understood*" $message]} "wrong message: $message"
}

test netlist_missing_fails {
    set status [catch {read_netlist [file join $project tests cases no_such_netlist.spice]} message]
    expect {$status == 1 && [string match "*missing*" $message]} "a missing netlist gave: $message"
}
