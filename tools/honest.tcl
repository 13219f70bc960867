#!/usr/bin/env tclsh
# Honest view of an extracted switch_stack, or of a block of them: the kit's junctions in
# place of Magic's linear well capacitors, and bias resistors that follow their temperature
# coefficient
# usage: tclsh honest.tcl EXTRACTED.spice CELL.mag HONEST.spice   (CELL.mag flat)
#
# Magic puts each island's capacitance to its deep n-well on a few nodes of the island's
# p-well resistor network, and each deep n-well's capacitance to the substrate on a few of
# the well net's nodes. Each of those capacitors becomes a kit diode on the same two nodes, carrying the
# capacitor's share of the island's or well's area and perimeter as the layout draws them,
# so the p-well's resistance stays in series with the junction.

source [file join [file dirname [info script]] wells.tcl]

namespace eval honest {
    variable resistor sky130_fd_pr__res_xhigh_po_0p35
    variable honest_resistor honest_xhigh_po_0p35
    variable island_diode honest_pw2dn
    variable well_diode honest_ps2dn

    # Magic's well capacitance a um2 (sky130A.tech: pwell over dnwell, and dnwell), used only
    # to check that the capacitors taken are the wells'. Magic's islands come out 4 to 21%
    # above it, more on small islands (an edge term of about 0.03 to 0.04 fF/um that we have
    # not traced), so the bound is 40%, which still refuses a factor of 2 or another cell.
    variable magic_well_ff 0.12
    variable magic_tolerance 0.4

    proc fail {message} {
        return -code error "honest: $message"
    }

    proc net_of {node} {
        return [regsub {__.*$} $node {}]
    }

    proc coordinate {value} {
        return [string map {n -} $value]
    }

    # Magic's well capacitors of an extracted netlist: each island's to its deep n-well and
    # each deep n-well's to VSS, with the layout's area and perimeter of each island and well.
    # Returns a dict: lines, cell, taken (line number -> group anode cathode value), total
    # (group -> capacitance), islands, wells and report.
    proc well_capacitors {netlist mag} {
        variable magic_well_ff
        variable magic_tolerance

        if {![file readable $netlist]} {
            fail "cannot read $netlist"
        }
        set survey [wells::survey $mag]
        set islands {}
        foreach island [dict get $survey islands] {
            lassign $island x y area perimeter wx wy
            dict set islands $x,$y [list $area $perimeter $wx,$wy]
        }
        set wells {}
        foreach well [dict get $survey wells] {
            lassign $well x y area perimeter
            dict set wells $x,$y [list $area $perimeter]
        }

        set handle [open $netlist]
        set lines [split [read $handle] \n]
        close $handle

        # the devices' bodies are the island nets; each island net is placed by the
        # coordinates in its node names
        set bodies {}
        set place {}
        set cell ""
        foreach line $lines {
            if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
                continue
            }
            if {[regexp {^X\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+sky130_fd_pr__nfet_01v8\s} $line -> body]} {
                dict set bodies [net_of $body] 1
            }
            foreach node [regexp -all -inline {\S+__w_n?\d+_n?\d+} $line] {
                set split [string first __w_ $node]
                set net [string range $node 0 [expr {$split - 1}]]
                regexp {^__w_(n?\d+)_(n?\d+)} [string range $node $split end] -> x y
                dict set place $net [coordinate $x],[coordinate $y] 1
            }
        }
        if {$cell eq ""} {
            fail "$netlist holds no subcircuit"
        }
        if {[dict size $bodies] == 0} {
            fail "$netlist holds no nfet_01v8"
        }
        set island_of {}
        dict for {net -} $bodies {
            if {![dict exists $place $net] || [dict size [dict get $place $net]] != 1} {
                fail "island net $net has no single well coordinate in its node names"
            }
            set key [lindex [dict keys [dict get $place $net]] 0]
            if {![dict exists $islands $key]} {
                fail "island net $net starts at $key, where $mag has no island"
            }
            dict set island_of $net $key
        }
        if {[dict size $island_of] != [dict size $islands]} {
            fail "$mag has [dict size $islands] islands, the netlist [dict size $island_of] device bodies"
        }

        # capacitance between each island net and every other net
        set capacitors {}
        set number 0
        foreach line $lines {
            incr number
            if {![regexp {^C\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
                continue
            }
            if {![string is double -strict $value]} {
                fail "$netlist line $number: unreadable capacitance $value"
            }
            lappend capacitors [list $number $a $b $value]
        }
        set partner {}
        foreach item $capacitors {
            lassign $item number a b value
            foreach {one other} [list [net_of $a] [net_of $b] [net_of $b] [net_of $a]] {
                if {[dict exists $island_of $one] && ![dict exists $island_of $other]} {
                    if {![dict exists $partner $one,$other]} {
                        dict set partner $one,$other 0.0
                    }
                    dict set partner $one,$other [expr {[dict get $partner $one,$other] + $value}]
                }
            }
        }

        # An island's deep n-well net is the net it holds the most capacitance to. Every
        # island of one deep n-well must name the same net, and every net one deep n-well.
        set well_net_of {}
        set well_of_net {}
        dict for {net key} $island_of {
            set best ""
            set most 0.0
            dict for {pair value} $partner {
                lassign [split $pair ,] one other
                if {$one eq $net && $value > $most} {
                    set best $other
                    set most $value
                }
            }
            if {$best eq ""} {
                fail "island net $net has no capacitor to a deep n-well"
            }
            set well [lindex [dict get $islands $key] 2]
            if {[dict exists $well_of_net $best] && [dict get $well_of_net $best] ne $well} {
                fail "net $best holds islands of two deep n-wells"
            }
            dict set well_of_net $best $well
            dict set well_net_of $net $best
        }
        foreach well [dict keys $wells] {
            if {$well ni [dict values $well_of_net]} {
                fail "the deep n-well at $well has no island in $netlist"
            }
        }

        # the well capacitors: island to its deep n-well net, and each deep n-well net to VSS
        set taken {}
        set total {}
        foreach item $capacitors {
            lassign $item number a b value
            set net_a [net_of $a]
            set net_b [net_of $b]
            if {[dict exists $well_of_net $net_b]} {
                lassign [list $a $b $net_a $net_b] b a net_b net_a
            }
            if {![dict exists $well_of_net $net_a]} {
                continue
            }
            if {[dict exists $island_of $net_b] && [dict get $well_net_of $net_b] eq $net_a} {
                set group [dict get $island_of $net_b]
            } elseif {$net_b eq "VSS"} {
                set group well:[dict get $well_of_net $net_a]
            } else {
                continue
            }
            dict set taken $number [list $group $b $a $value]
            if {![dict exists $total $group]} {
                dict set total $group 0.0
            }
            dict set total $group [expr {[dict get $total $group] + $value}]
        }

        # each group against Magic's own rate, then shares of the layout's area and perimeter
        set report {}
        dict for {group capacitance} $total {
            if {[string match well:* $group]} {
                set key [string range $group 5 end]
                lassign [dict get $wells $key] area perimeter
                set label "deep n-well at $key"
            } else {
                lassign [dict get $islands $group] area perimeter
                set label "island at $group"
            }
            set expected [expr {$area * $magic_well_ff * 1e-15}]
            if {abs($capacitance / $expected - 1) > $magic_tolerance} {
                fail [format "%s: Magic's capacitors hold %.2f fF, %.0f%% from %.2f um2 at %.2f fF/um2" \
                    $label [expr {$capacitance * 1e15}] [expr {100 * ($capacitance / $expected - 1)}] \
                    $area $magic_well_ff]
            }
            lappend report [format "%s: %.3f um2, %.3f um, Magic %.3f fF" \
                $label $area $perimeter [expr {$capacitance * 1e15}]]
        }
        foreach key [dict keys $islands] {
            if {![dict exists $total $key]} {
                fail "island at $key has no capacitor to its deep n-well in $netlist"
            }
        }
        foreach key [dict keys $wells] {
            if {![dict exists $total well:$key]} {
                fail "$netlist has no capacitor from the deep n-well at $key to VSS"
            }
        }
        return [dict create lines $lines cell $cell taken $taken total $total islands $islands \
            wells $wells report $report]
    }

    # Area and perimeter of one taken capacitor's share of its island or well
    proc share {found number} {
        lassign [dict get $found taken $number] group anode cathode value
        if {[string match well:* $group]} {
            lassign [dict get $found wells [string range $group 5 end]] area perimeter
        } else {
            lassign [dict get $found islands $group] area perimeter
        }
        set part [expr {$value / [dict get $found total $group]}]
        return [list [expr {$area * $part}] [expr {$perimeter * $part}]]
    }

    proc convert {netlist mag out} {
        variable resistor
        variable honest_resistor
        variable island_diode
        variable well_diode

        set found [well_capacitors $netlist $mag]
        dict with found {}
        set written [list "* $cell, honest view: generated by tools/honest.tcl from [file tail $netlist] and [file tail $mag]"]
        set diodes 0
        set resistors 0
        set number 0
        foreach line $lines {
            incr number
            if {[dict exists $taken $number]} {
                lassign [dict get $taken $number] group anode cathode value
                set model [expr {[string match well:* $group] ? $well_diode : $island_diode}]
                lassign [share $found $number] area perimeter
                lappend written "* $line"
                lappend written [format "Xjunction%d %s %s %s area=%.4f perim=%.4f" [incr diodes] \
                    $anode $cathode $model $area $perimeter]
                continue
            }
            if {[regexp {^X\S+\s+\S+\s+\S+\s+\S+\s+(\S+)(\s.*)?$} $line -> model] && $model eq $resistor} {
                set line [regsub " $resistor\\M" $line " $honest_resistor"]
                incr resistors
            }
            lappend written $line
        }
        if {$resistors == 0} {
            fail "$netlist holds no $resistor"
        }

        set handle [open $out w]
        puts $handle [join $written \n]
        close $handle
        lappend report "$diodes junctions, $resistors resistors"
        return $report
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh honest.tcl EXTRACTED.spice CELL.mag HONEST.spice"
        exit 2
    }
    if {[catch {honest::convert {*}$argv} report]} {
        puts stderr $report
        exit 1
    }
    puts [join $report \n]
}
