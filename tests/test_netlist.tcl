# Emitted netlists of the named sets against counts written out here

proc check_netlist {cell ports devices width length fingers resistors} {
    global project
    set netlist [read_netlist [file join $project build netlist $cell.spice]]
    expect {[dict get $netlist ports] eq $ports} "$cell has ports [dict get $netlist ports], not $ports"
    set found [dict get $netlist devices]
    expect {[llength $found] == $devices} "$cell has [llength $found] devices, not $devices"
    foreach device $found {
        lassign $device model w l m
        expect {$w == $width} "$cell finger width $w, not $width"
        expect {$l == $length} "$cell length $l, not $length"
        expect {$m == $fingers} "$cell has $m fingers a device, not $fingers"
    }
    set count [llength [dict get $netlist resistors]]
    expect {$count == $resistors} "$cell has $count resistors, not $resistors"
}

set stack_ports {D S G B NW VSS}
test netlist_stack_min   {check_netlist switch_stack_min   $stack_ports 1 0.42 0.15 1 2}
test netlist_stack_mid   {check_netlist switch_stack_mid   $stack_ports 2 2.0 0.15 4 6}
test netlist_stack_big   {check_netlist switch_stack_big   $stack_ports 3 32.0 0.15 10 9}
test netlist_stack_edge1 {check_netlist switch_stack_edge1 $stack_ports 4 4.035 0.215 5 8}
test netlist_stack_edge2 {check_netlist switch_stack_edge2 $stack_ports 1 0.42 0.16 65 2}
test netlist_stack_edge3 {check_netlist switch_stack_edge3 $stack_ports 1 0.42 0.15 1 2}
test netlist_stack_edge4 {check_netlist switch_stack_edge4 $stack_ports 2 1.62 0.5 25 6}
test netlist_stack_edge5 {check_netlist switch_stack_edge5 $stack_ports 2 0.42 0.15 1 6}
foreach set {min mid big} {
    test netlist_ptap_$set [list check_netlist ptap_ring_$set {D G S VSS} 1 0.42 0.15 1 0]
    test netlist_dnw_$set [list check_netlist dnw_ring_$set {D G S B NW} 1 0.42 0.15 1 0]
}

# the smallest resistors of edge3 are drawn with a body of exactly 0.35 um (0.51 in the netlist)
test netlist_stack_edge3_resistors {
    set netlist [read_netlist [file join $project build netlist switch_stack_edge3.spice]]
    foreach resistor [dict get $netlist resistors] {
        lassign $resistor model length
        expect {$length == 0.51} "edge3 resistor length $length, not 0.51"
    }
}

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
