#!/usr/bin/env tclsh
# Reduced netlist of the laid-out switch, from Magic's rc networks of one resistor corner at
# three temperatures, and the same networks converted whole as the agreement check's reference
# usage: tclsh reduce.tcl FLAT.mag JUNCTION.txt OUT.spice REFERENCE_FOLDER TEMP=NETLIST ...
#
# We merge the fingers of each device on its drain, source and gate nets, keep every other
# device pin, every port and every node of a well junction, and eliminate the rest of each
# net's resistors exactly (Kron reduction). What is left of a net is a few resistors among its
# ports, merged terminals, finger bodies and junction nodes; a resistor device's pin hangs on
# one resistor. Each capacitor on an eliminated node moves to the node's neighbours in
# proportion to their conductance, which is where the node's voltage comes from. Magic's well
# capacitors become the kit junction's small-signal capacitance.

source [file join [file dirname [info script]] honest.tcl]

namespace eval reduce {
    variable least_weight 1e-6

    proc fail {message} {
        return -code error "reduce: $message"
    }

    proc net_of {node} {
        return [regsub {__.*$} $node {}]
    }

    # Adds to a floating-point entry of a dict variable, which dict incr cannot
    proc add_to {name key value} {
        upvar 1 $name target
        if {[info exists target] && [dict exists $target $key]} {
            dict set target $key [expr {[dict get $target $key] + $value}]
        } else {
            dict set target $key $value
        }
    }

    # Unit capacitance of the kit's junctions, one line a model: MODEL F_PER_UM2 F_PER_UM
    proc read_junction {path} {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        set units {}
        foreach line [split [string trim $text] \n] {
            if {![regexp {^(\S+)\s+(\S+)\s+(\S+)$} [string trim $line] -> model area perimeter]
                    || ![string is double -strict $area] || ![string is double -strict $perimeter]
                    || $area <= 0 || $perimeter < 0} {
                fail "$path: garbled line: $line"
            }
            dict set units $model [list $area $perimeter]
        }
        foreach model {pw2dn ps2dn} {
            if {![dict exists $units $model]} {
                fail "$path has no line for $model"
            }
        }
        return $units
    }

    # One netlist of Magic's: ports, wiring resistors and capacitors, devices, and the well
    # capacitors that become junctions
    proc read_network {path mag units} {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        set handle [open $path]
        set first [gets $handle]
        close $handle
        if {![regexp {^\* (\S+), extracted by Magic$} $first -> cell]} {
            fail "$path is not Magic's extraction: its first line is '$first'"
        }
        set found [honest::well_capacitors $path $mag]
        set taken [dict get $found taken]

        set ports {}
        set resistors {}
        set capacitors {}
        set devices {}
        set magic_wells 0.0
        set junctions 0.0
        set number 0
        foreach line [dict get $found lines] {
            incr number
            set words [regexp -all -inline {\S+} $line]
            if {$words eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set head [lindex $words 0]
            switch -glob -- [string toupper [string index $head 0]] {
                . {
                    if {[string tolower $head] eq ".subckt"} {
                        set ports [lrange $words 2 end]
                    }
                }
                R {
                    lassign $words name a b value
                    if {[llength $words] != 4 || ![string is double -strict $value] || $value <= 0} {
                        fail "$path line $number: cannot read the resistor '$line'"
                    }
                    if {$a ne $b} {
                        lappend resistors [list $a $b $value]
                    }
                }
                C {
                    lassign $words name a b value
                    if {[llength $words] != 4 || ![string is double -strict $value] || $value < 0} {
                        fail "$path line $number: cannot read the capacitor '$line'"
                    }
                    if {[dict exists $taken $number]} {
                        set magic_wells [expr {$magic_wells + $value}]
                        set group [lindex [dict get $taken $number] 0]
                        lassign [dict get $units [expr {[string match well:* $group] ? "ps2dn" : "pw2dn"}]] \
                            per_area per_perimeter
                        lassign [honest::share $found $number] area perimeter
                        set value [expr {$area * $per_area + $perimeter * $per_perimeter}]
                        set name Cjunction$number
                        set junctions [expr {$junctions + $value}]
                    }
                    if {$a ne $b} {
                        lappend capacitors [list $name $a $b $value]
                    }
                }
                X {
                    set pins {}
                    set parameters {}
                    foreach word [lrange $words 1 end] {
                        if {[string first = $word] > 0} {
                            lappend parameters $word
                        } else {
                            lappend pins $word
                        }
                    }
                    set model [lindex $pins end]
                    lappend devices [list $head [lrange $pins 0 end-1] $model $parameters]
                }
                default {
                    fail "$path line $number: cannot read '$line'"
                }
            }
        }
        if {$ports eq ""} {
            fail "$path holds no .subckt line"
        }
        return [dict create cell $cell ports $ports resistors $resistors capacitors $capacitors \
            devices $devices magic_wells $magic_wells junctions $junctions]
    }

    proc is_transistor {model} {
        return [regexp {__[np]fet_} $model]
    }

    # Where each pin goes in the reduced netlist: a transistor's drain, gate and source pins
    # join one node for each device (named NET__GATENET), and its body pin, the ports and the
    # junctions' nodes stay as the strong terminals. The pins of other devices are weak; Magic
    # numbers their nodes afresh in each extraction, so each is named by its first device and
    # pin (NET__DEVICE_PIN). Returns the renaming and the terminals, each strong or weak.
    proc terminals {network} {
        set rename {}
        set kind {}
        set pins_of {}
        foreach device [dict get $network devices] {
            lassign $device name pins model
            if {[is_transistor $model]} {
                if {[llength $pins] != 4} {
                    fail "$name: a transistor with [llength $pins] pins"
                }
                set gate [net_of [lindex $pins 1]]
                foreach pin [lrange $pins 0 2] {
                    set merged [net_of $pin]__$gate
                    dict set rename $pin $merged
                    dict set kind $merged strong
                }
                dict set kind [lindex $pins 3] strong
            } else {
                set index 0
                foreach pin $pins {
                    dict lappend pins_of $pin [list $name $index]
                    incr index
                }
            }
        }
        foreach port [concat [dict get $network ports] 0] {
            dict set kind $port strong
        }
        foreach capacitor [dict get $network capacitors] {
            lassign $capacitor name a b
            if {[string match Cjunction* $name]} {
                dict set kind $a strong
                dict set kind $b strong
            }
        }
        dict for {pin uses} $pins_of {
            if {[dict exists $rename $pin] || [dict exists $kind $pin]} {
                continue
            }
            lassign [lindex [lsort -dictionary -index 0 [lsort -integer -index 1 $uses]] 0] name index
            set weak [net_of $pin]__${name}_$index
            dict set rename $pin $weak
            dict set kind $weak weak
        }
        return [list $rename $kind]
    }

    proc rename_node {rename node} {
        if {[dict exists $rename $node]} {
            return [dict get $rename $node]
        }
        return $node
    }

    # Kron reduction of the resistor network. Returns the strong edges (dict "a b" -> conductance),
    # the weak attachments (dict pin -> {target conductance}) and, where move_caps is set, the
    # capacitors with their eliminated ends moved (dict "a b" -> farads).
    proc eliminate {network rename kind move_caps} {
        variable least_weight
        array set adjacent {}
        foreach resistor [dict get $network resistors] {
            lassign $resistor a b value
            set a [rename_node $rename $a]
            set b [rename_node $rename $b]
            if {$a eq $b} {
                continue
            }
            if {[net_of $a] ne [net_of $b]} {
                fail "a resistor joins two nets, $a and $b"
            }
            set g [expr {1.0 / $value}]
            add_to adjacent($a) $b $g
            add_to adjacent($b) $a $g
        }
        array set caps {}
        if {$move_caps} {
            foreach capacitor [dict get $network capacitors] {
                lassign $capacitor name a b value
                set a [rename_node $rename $a]
                set b [rename_node $rename $b]
                if {$a ne $b && $value > 0} {
                    add_to caps($a) $b $value
                    add_to caps($b) $a $value
                }
            }
        }

        # every node that is not a terminal goes, fewest neighbours first
        set internal {}
        foreach node [lsort [array names adjacent]] {
            if {![dict exists $kind $node]} {
                lappend internal $node
            }
        }
        foreach node [lsort [array names caps]] {
            if {![dict exists $kind $node] && ![info exists adjacent($node)]} {
                fail "node $node holds capacitance but no wire and is no terminal"
            }
        }
        set queue [degree_queue adjacent $internal]
        while {[set node [queue_pop queue adjacent]] ne ""} {
            set neighbours $adjacent($node)
            unset adjacent($node)
            set total 0.0
            dict for {other g} $neighbours {
                set total [expr {$total + $g}]
                dict unset adjacent($other) $node
            }
            set others [dict keys $neighbours]
            for {set i 0} {$i < [llength $others]} {incr i} {
                set a [lindex $others $i]
                set ga [dict get $neighbours $a]
                for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                    set b [lindex $others $j]
                    set g [expr {$ga * [dict get $neighbours $b] / $total}]
                    add_to adjacent($a) $b $g
                    add_to adjacent($b) $a $g
                }
            }
            if {[info exists caps($node)]} {
                dict for {other value} $caps($node) {
                    dict unset caps($other) $node
                    dict for {near g} $neighbours {
                        set weight [expr {$g / $total}]
                        if {$weight < $least_weight || $near eq $other} {
                            continue
                        }
                        add_to caps($near) $other [expr {$value * $weight}]
                        add_to caps($other) $near [expr {$value * $weight}]
                    }
                }
                unset caps($node)
            }
            foreach other $others {
                queue_update queue adjacent $other
            }
        }

        # each weak pin hangs on its strongest neighbour, after the ones before it are gone;
        # a net without a strong terminal keeps its first pin
        set strong_nets {}
        dict for {node which} $kind {
            if {$which eq "strong"} {
                dict set strong_nets [net_of $node] 1
            }
        }
        set attached {}
        foreach node [lsort [dict keys $kind]] {
            if {[dict get $kind $node] ne "weak" || ![info exists adjacent($node)]} {
                continue
            }
            if {![dict exists $strong_nets [net_of $node]]} {
                dict set strong_nets [net_of $node] 1
                continue
            }
            set neighbours $adjacent($node)
            unset adjacent($node)
            set total 0.0
            set best ""
            dict for {other g} $neighbours {
                set total [expr {$total + $g}]
                if {$best eq "" || $g > [dict get $neighbours $best]} {
                    set best $other
                }
                dict unset adjacent($other) $node
            }
            if {$best eq ""} {
                continue
            }
            dict set attached $node [list $best $total]
            set others [dict keys $neighbours]
            for {set i 0} {$i < [llength $others]} {incr i} {
                set a [lindex $others $i]
                for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                    set b [lindex $others $j]
                    set g [expr {[dict get $neighbours $a] * [dict get $neighbours $b] / $total}]
                    add_to adjacent($a) $b $g
                    add_to adjacent($b) $a $g
                }
            }
        }

        set edges {}
        foreach node [array names adjacent] {
            dict for {other g} $adjacent($node) {
                if {[string compare $node $other] < 0} {
                    dict set edges [list $node $other] $g
                }
            }
        }
        set moved {}
        foreach node [array names caps] {
            dict for {other value} $caps($node) {
                if {[string compare $node $other] < 0} {
                    dict set moved [list $node $other] $value
                }
            }
        }
        return [list $edges $attached $moved]
    }

    # A bucket queue of nodes by their number of neighbours
    proc degree_queue {adjacent_name nodes} {
        upvar 1 $adjacent_name adjacent
        set queue [dict create buckets {} where {}]
        foreach node $nodes {
            set degree [dict size $adjacent($node)]
            dict set queue buckets $degree $node 1
            dict set queue where $node $degree
        }
        return $queue
    }

    proc queue_pop {queue_name adjacent_name} {
        upvar 1 $queue_name queue
        foreach degree [lsort -integer [dict keys [dict get $queue buckets]]] {
            set nodes [dict get $queue buckets $degree]
            if {[dict size $nodes] == 0} {
                dict unset queue buckets $degree
                continue
            }
            set node [lindex [dict keys $nodes] 0]
            dict unset queue buckets $degree $node
            dict unset queue where $node
            return $node
        }
        return ""
    }

    proc queue_update {queue_name adjacent_name node} {
        upvar 1 $queue_name queue
        upvar 1 $adjacent_name adjacent
        if {![dict exists $queue where $node]} {
            return
        }
        set old [dict get $queue where $node]
        set degree [dict size $adjacent($node)]
        if {$degree != $old} {
            dict unset queue buckets $old $node
            dict set queue buckets $degree $node 1
            dict set queue where $node $degree
        }
    }

    # R(T) = R27 (1 + tc1 (T - 27) + tc2 (T - 27)^2) through three temperatures
    proc fit_tc {values} {
        if {[dict size $values] != 3 || ![dict exists $values 27]} {
            fail "the tc fit needs 27 C and two other temperatures, not [dict keys $values]"
        }
        set r27 [dict get $values 27]
        set others [lsearch -all -inline -not [dict keys $values] 27]
        lassign $others t1 t2
        set x1 [expr {$t1 - 27.0}]
        set x2 [expr {$t2 - 27.0}]
        set y1 [expr {[dict get $values $t1] / $r27 - 1}]
        set y2 [expr {[dict get $values $t2] / $r27 - 1}]
        set determinant [expr {$x1 * $x2 * $x2 - $x2 * $x1 * $x1}]
        set tc1 [expr {($y1 * $x2 * $x2 - $y2 * $x1 * $x1) / $determinant}]
        set tc2 [expr {($x1 * $y2 - $x2 * $y1) / $determinant}]
        return [list $r27 $tc1 $tc2]
    }

    proc parse_temperatures {pairs} {
        set networks {}
        foreach pair $pairs {
            if {![regexp {^(-?\d+(?:\.\d+)?)=(.+)$} $pair -> temperature path]} {
                fail "give each netlist as TEMP=PATH, not $pair"
            }
            dict set networks $temperature $path
        }
        if {[dict size $networks] != 3 || ![dict exists $networks 27]} {
            fail "give netlists at 27 C and two other temperatures"
        }
        return $networks
    }

    proc format_value {value} {
        if {$value == 0} {
            return 0
        }
        return [format %.6g $value]
    }

    # The reduced netlist from netlists of one corner at three temperatures; the 27 C one
    # also places the capacitors. Returns the lines of the report.
    proc reduce {mag junction out reference_folder pairs} {
        set units [read_junction $junction]
        set paths [parse_temperatures $pairs]
        set results {}
        set reference_kind ""
        dict for {temperature path} $paths {
            set network [read_network $path $mag $units]
            lassign [terminals $network] rename kind
            set listed [lsort [lmap device [dict get $network devices] {
                lassign $device name pins model parameters
                list $name $model $parameters
            }]]
            if {$reference_kind eq ""} {
                set reference_kind $kind
                set reference_devices $listed
            } elseif {$listed ne $reference_devices} {
                fail "$path has other devices than the first netlist"
            } elseif {[lsort [dict keys $kind]] ne [lsort [dict keys $reference_kind]]} {
                fail "$path has other terminals than the first netlist"
            }
            set result [eliminate $network $rename $kind [expr {$temperature == 27}]]
            dict set results $temperature $result
            if {$temperature == 27} {
                set base $network
                set base_rename $rename
            }
            write_reference $network $path [file join $reference_folder [dict get $network cell]_${temperature}.spice] $temperature
        }

        # resistors at each temperature, on the 27 C edges and attachments
        lassign [dict get $results 27] edges attached moved
        set lines {}
        set count 0
        dict for {pair g} $edges {
            set values {}
            dict for {temperature result} $results {
                set other [lindex $result 0]
                if {![dict exists $other $pair]} {
                    fail "the edge $pair of 27 C is missing at $temperature C"
                }
                dict set values $temperature [expr {1.0 / [dict get $other $pair]}]
            }
            lassign [fit_tc $values] r27 tc1 tc2
            lappend lines [format "R%d %s %s %s tc1=%s tc2=%s" [incr count] {*}$pair [format_value $r27] \
                [format_value $tc1] [format_value $tc2]]
        }
        dict for {pin attachment} $attached {
            lassign $attachment target
            set values {}
            dict for {temperature result} $results {
                set other [lindex $result 1]
                if {![dict exists $other $pin]} {
                    fail "the pin $pin of 27 C hangs on nothing at $temperature C"
                }
                dict set values $temperature [expr {1.0 / [lindex [dict get $other $pin] 1]}]
            }
            lassign [fit_tc $values] r27 tc1 tc2
            lappend lines [format "R%d %s %s %s tc1=%s tc2=%s" [incr count] $pin $target [format_value $r27] \
                [format_value $tc1] [format_value $tc2]]
        }
        set resistors $count

        set count 0
        set farads 0.0
        dict for {pair value} $moved {
            lappend lines [format "C%d %s %s %s" [incr count] {*}$pair [format_value $value]]
            set farads [expr {$farads + $value}]
        }

        set device_lines {}
        foreach device [dict get $base devices] {
            lassign $device name pins model parameters
            set pins [lmap pin $pins {rename_node $base_rename $pin}]
            lappend device_lines [join [concat $name $pins $model $parameters]]
        }

        set cell [dict get $base cell]
        set temperatures [lsort -real [dict keys $paths]]
        set handle [open $out w]
        puts $handle "* $cell, reduced from Magic's rc networks at [join $temperatures {, }] C: generated by design/sp4t_arms/reduce.tcl"
        puts $handle "* resistors at 27 C with tc1 and tc2 referred to 27 C; capacitors as Magic extracted them, the wells' as the kit's junctions"
        puts $handle ".subckt $cell [join [dict get $base ports]]"
        puts $handle [join $device_lines \n]
        puts $handle [join $lines \n]
        puts $handle ".ends $cell"
        close $handle
        return [list "[llength $device_lines] devices, $resistors resistors, $count capacitors of [format %.4g [expr {$farads * 1e15}]] fF" \
            [format "wells: the kit's junctions hold %.4g fF where Magic's capacitors held %.4g fF" \
                [expr {[dict get $base junctions] * 1e15}] [expr {[dict get $base magic_wells] * 1e15}]] \
            "from [join [lmap t $temperatures {dict get $paths $t}] {, }]"]
    }

    # The netlist as Magic extracted it, with the wells' capacitors at the kit's junction values
    proc write_reference {network path out temperature} {
        file mkdir [file dirname $out]
        set cell [dict get $network cell]
        set handle [open $out w]
        puts $handle "* $cell, Magic's rc network at $temperature C with the kit's junction capacitance: written by design/sp4t_arms/reduce.tcl from [file tail $path]"
        puts $handle ".subckt $cell [join [dict get $network ports]]"
        foreach device [dict get $network devices] {
            lassign $device name pins model parameters
            puts $handle [join [concat $name $pins $model $parameters]]
        }
        set count 0
        foreach resistor [dict get $network resistors] {
            puts $handle [format "R%d %s %s %s" [incr count] {*}$resistor]
        }
        set count 0
        foreach capacitor [dict get $network capacitors] {
            lassign $capacitor name a b value
            puts $handle [format "C%d %s %s %s" [incr count] $a $b [format_value $value]]
        }
        puts $handle ".ends $cell"
        close $handle
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 7} {
        puts stderr "usage: tclsh reduce.tcl FLAT.mag JUNCTION.txt OUT.spice REFERENCE_FOLDER TEMP=NETLIST TEMP=NETLIST TEMP=NETLIST"
        exit 2
    }
    set started [clock milliseconds]
    if {[catch {reduce::reduce {*}[lrange $argv 0 3] [lrange $argv 4 end]} report]} {
        puts stderr $report
        exit 1
    }
    puts [join $report \n]
    puts [format "reduce: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}
