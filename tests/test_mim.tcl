# The MiM array's placement and netlist, against patterns written out here

namespace eval pontoon {}
foreach part {rules draw devices primitive rows mim_array} {
    source [file join $project layout $part.tcl]
}

proc expect_placement {groups pattern} {
    set placement [pontoon::mim_placement $groups]
    set rows [lmap row $placement {string map {DUMMY .} [join $row " "]}]
    set expected [lmap row [split [string trim $pattern] \n] {string trim $row}]
    expect {$rows eq $expected} "placement of $groups is\n[join $rows \n]\nnot\n[join $expected \n]"
}

test mim_placement_min {
    expect_placement {A 1} {
        . . .
        . A .
        . . .
    }
}

test mim_placement_mid {
    expect_placement {A 1 B 2} {
        . . . . .
        . B A B .
        . . . . .
    }
}

test mim_placement_big {
    expect_placement {A 1 B 2 C 4} {
        . . . . .
        . C B . .
        . C A C .
        . . B C .
        . . . . .
    }
}

# Two odd groups share the pair next to the middle, which is left as a dummy
test mim_placement_two_odd {
    expect_placement {A 3 B 5} {
        . . . . .
        . B A B .
        . A . A .
        . B B B .
        . . . . .
    }
}

test mim_placement_even {
    expect_placement {A 2 B 4 C 8} {
        . . . . . .
        . C C C . .
        . B A B C .
        . C B A B .
        . . C C C .
        . . . . . .
    }
}

proc check_mim_netlist {cell ports side devices} {
    global project
    set path [file join $project build netlist $cell.spice]
    if {![file readable $path]} {
        error "netlist $path is missing"
    }
    set found {}
    set found_ports ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> found_ports]} {
            continue
        }
        if {[regexp {^(X\S+) (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+) m=(\d+)$} $line -> name top bottom w l m]} {
            expect {$w == $side && $l == $side} "$cell $name is $w x $l, not $side x $side"
            lappend found $name $top $bottom $m
        } elseif {$line ne "" && ![string match {[*.]*} $line]} {
            error "$cell line not understood: $line"
        }
    }
    expect {$found_ports eq $ports} "$cell has ports $found_ports, not $ports"
    expect {$found eq $devices} "$cell holds $found, not $devices"
}

test netlist_mim_min {
    check_mim_netlist mim_array_min {TOP_A BOT_A DUMMY} 1.0 {XA TOP_A BOT_A 1 XDUMMY DUMMY DUMMY 8}
}
test netlist_mim_mid {
    check_mim_netlist mim_array_mid {TOP_A BOT_A TOP_B BOT_B DUMMY} 4.0 \
        {XA TOP_A BOT_A 1 XB TOP_B BOT_B 2 XDUMMY DUMMY DUMMY 12}
}
test netlist_mim_big {
    check_mim_netlist mim_array_big {TOP_A BOT_A TOP_B BOT_B TOP_C BOT_C DUMMY} 5.0 \
        {XA TOP_A BOT_A 1 XB TOP_B BOT_B 2 XC TOP_C BOT_C 4 XDUMMY DUMMY DUMMY 18}
}
