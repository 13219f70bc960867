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
test netlist_stack_edge6 {check_netlist switch_stack_edge6 $stack_ports 2 2.0 0.15 21 4}
test netlist_stack_arm   {check_netlist switch_stack_arm   $stack_ports 3 16.0 0.15 36 9}

# edge6 has runs of 8, 8 and 5 fingers between its body taps, so 9 + 9 + 6 = 24 strips of
# 0.28 x 2 um over 21 fingers: 24 / 42 of a strip a finger on each side
test netlist_stack_edge6_junctions {
    set netlist [read_netlist [file join $project build netlist switch_stack_edge6.spice]]
    foreach device [dict get $netlist devices] {
        lassign $device model w l m ad as pd ps
        set area [expr {24.0 / 42 * 0.28 * 2.0}]
        set perimeter [expr {24.0 / 42 * 2 * (0.28 + 2.0)}]
        expect {abs($ad - $area) < 1e-3 && abs($as - $area) < 1e-3} "area AD $ad AS $as, not $area"
        expect {abs($pd - $perimeter) < 1e-2 && abs($ps - $perimeter) < 1e-2} "perimeter PD $pd PS $ps, not $perimeter"
    }
}
foreach set {min mid big} {
    test netlist_ptap_$set [list check_netlist ptap_ring_$set {D G S VSS} 1 0.42 0.15 1 0]
    test netlist_dnw_$set [list check_netlist dnw_ring_$set {D G S B NW} 1 0.42 0.15 1 0]
}

# Rows of the pair and the mirror: every device's instance, nodes and finger count, dummies
# included, all of one model, width and length
proc check_rowed_netlist {cell ports model width length devices} {
    global project
    set netlist [read_netlist [file join $project build netlist $cell.spice]]
    expect {[dict get $netlist ports] eq $ports} "$cell has ports [dict get $netlist ports], not $ports"
    set found {}
    foreach device [dict get $netlist devices] {
        lassign $device found_model w l m ad as pd ps instance nodes
        expect {$found_model eq $model} "$cell $instance is $found_model, not $model"
        expect {$w == $width && $l == $length} "$cell $instance is $w x $l, not $width x $length"
        lappend found $instance $nodes $m
    }
    expect {$found eq $devices} "$cell holds $found, not $devices"
    expect {[dict get $netlist resistors] eq ""} "$cell holds resistors"
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pair_ports {D1 D2 G1 G2 S B}
test netlist_pair_min {
    check_rowed_netlist matched_pair_min $pair_ports $nfet 0.42 0.15 \
        {XA {D1 G1 S B} 1 XB {D2 G2 S B} 1 XDUMMY {S S S B} 2}
}
test netlist_pair_mid {
    check_rowed_netlist matched_pair_mid $pair_ports $pfet 2.0 0.3 \
        {XA {D1 G1 S B} 4 XB {D2 G2 S B} 4 XDUMMY {S S S B} 2}
}
test netlist_pair_big {
    check_rowed_netlist matched_pair_big $pair_ports $nfet 5.0 0.5 \
        {XA {D1 G1 S B} 8 XB {D2 G2 S B} 8 XDUMMY {S S S B} 4}
}
set mirror_ports {IN OUT S B}
test netlist_mirror_min {
    check_rowed_netlist current_mirror_min $mirror_ports $nfet 0.42 0.15 \
        {XIN {IN IN S B} 2 XOUT {OUT IN S B} 2 XDUMMY {S S S B} 2}
}
test netlist_mirror_mid {
    check_rowed_netlist current_mirror_mid $mirror_ports $pfet 2.0 0.5 \
        {XIN {IN IN S B} 2 XOUT {OUT IN S B} 6 XDUMMY {S S S B} 2}
}
test netlist_mirror_big {
    check_rowed_netlist current_mirror_big $mirror_ports $nfet 2.0 1.0 \
        {XIN {IN IN S B} 2 XOUT {OUT IN S B} 8 XDUMMY {S S S B} 2}
}

# Junctions of the big pair, worked out from its rows ABBAABBA over BAABBAAB. Each row has
# drain strips at the ends and between A-A and B-B fingers, sources between A and B: A has
# two end strips and six shared drain strips over its eight fingers, (2 + 6 x 0.5) / 8 =
# 0.625 strips a finger, and eight half source strips, 0.5. A strip is 0.28 x 5 um.
test netlist_pair_big_junctions {
    set netlist [read_netlist [file join $project build netlist matched_pair_big.spice]]
    foreach device [lrange [dict get $netlist devices] 0 1] {
        lassign $device model w l m ad as pd ps instance
        expect {abs($ad - 0.625 * 1.4) < 1e-3 && abs($as - 0.5 * 1.4) < 1e-3} "$instance AD $ad AS $as"
        expect {abs($pd - 0.625 * 10.56) < 1e-2 && abs($ps - 0.5 * 10.56) < 1e-2} "$instance PD $pd PS $ps"
    }
}

# The arm's gate and body resistors lie over the substrate, and its drain-source resistors on
# the n-well beside their islands
test netlist_stack_arm_substrates {
    set found 0
    foreach line [split [read_file [file join $project build netlist switch_stack_arm.spice]] \n] {
        if {[regexp {^XR([GBD])(\d+) \S+ \S+ (\S+) } $line -> kind index substrate]} {
            set expected [expr {$kind eq "D" ? "NW" : "VSS"}]
            expect {$substrate eq $expected} "XR$kind$index has its substrate on $substrate, not $expected"
            incr found
        }
    }
    expect {$found == 9} "the arm has $found resistors, not 9"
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
