#!/usr/bin/env tclsh
# Reduced netlist of the laid-out switch, from Magic's rc networks of one resistor corner at
# three temperatures, and the same networks converted whole as the agreement check's reference
# usage: tclsh reduce.tcl FLAT.mag JUNCTION.txt OUT.spice REFERENCE_FOLDER TEMP=NETLIST ...
#
# We merge the fingers of each device on its drain, source and gate nets, and take up to six
# neighbouring fingers along their body chain as one instance each way round, with its body on
# the run's middle finger. We keep those bodies, every port and every node of a well junction,
# and eliminate the rest of each net's resistors exactly (Kron reduction). What is left of a
# net is a few resistors among its ports, merged terminals, run bodies and junction nodes; a
# resistor device's pin hangs on one resistor. Each capacitor on an eliminated node moves to
# the node's neighbours in proportion to their conductance, which is where the node's voltage
# comes from, leaving out neighbours of under 5% of it. Magic's well capacitors become the kit
# junction's small-signal capacitance.

source [file join [file dirname [info script]] honest.tcl]

namespace eval reduce {
    variable least_weight 0.05
    variable run_fingers 6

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
    proc terminals {network runs} {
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
                if {![dict exists $runs finger $name]} {
                    fail "the finger $name is in no run"
                }
                dict set kind [dict get $runs body [dict get $runs finger $name]] strong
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
        # The junctions' nodes stay. Magic numbers a deep n-well's nodes afresh in each
        # extraction, so each such node is named by the junctions it holds: the bodies and
        # VSS across them (NET__jK, K in the order of those names).
        set bodies {}
        foreach device [dict get $network devices] {
            lassign $device name pins model
            if {[is_transistor $model]} {
                dict set bodies [net_of [lindex $pins 3]] 1
            }
        }
        set across {}
        foreach capacitor [dict get $network capacitors] {
            lassign $capacitor name a b
            if {![string match Cjunction* $name]} {
                continue
            }
            foreach {node other} [list $a $b $b $a] {
                if {[dict exists $bodies [net_of $node]] || $node in [concat [dict get $network ports] 0]} {
                    dict set kind $node strong
                } else {
                    dict lappend across $node $other
                }
            }
        }
        set keys {}
        dict for {node others} $across {
            dict set keys $node [list [net_of $node] [lsort $others]]
        }
        set counts {}
        dict for {node key} $keys {
            dict incr counts $key
            if {[dict get $counts $key] > 1} {
                fail "two nodes of [net_of $node] hold the same junctions, [join [lindex $key 1] {, }]"
            }
        }
        set index {}
        foreach node [lsort -command {apply {{x y} {
                upvar 1 keys keys
                return [string compare [dict get $keys $x] [dict get $keys $y]]
            }}} [dict keys $keys]] {
            set net [net_of $node]
            dict incr index $net
            set named ${net}__j[dict get $index $net]
            dict set rename $node $named
            dict set kind $named strong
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

    # Runs of at most run_fingers neighbouring fingers of each transistor, along the chain
    # that the fingers' body nodes form in the p-well (each finger's node is joined to its
    # neighbours by the least resistors of the chain). Each run becomes one instance for
    # each way round that Magic wrote its fingers, with its body on the run's middle node.
    # Where the bodies form no chain, each finger stays an instance of its own. Returns a
    # dict: finger (name -> run), body (run -> node), count (runs), alone (transistors whose
    # fingers stay apart).
    proc finger_runs {network} {
        variable run_fingers
        set fingers {}
        foreach device [dict get $network devices] {
            lassign $device name pins model
            if {[is_transistor $model]} {
                dict lappend fingers [net_of [lindex $pins 1]] [list $name [lindex $pins 3]]
            }
        }
        array set links {}
        foreach resistor [dict get $network resistors] {
            lassign $resistor a b value
            lappend links($a) [list $b $value]
            lappend links($b) [list $a $value]
        }
        set runs [dict create finger {} body {} count 0 alone {}]
        dict for {gate members} $fingers {
            set bodies [lsort -unique [lmap member $members {lindex $member 1}]]
            set order [body_chain $bodies links]
            if {$order eq ""} {
                set order $bodies
                set size 1
                dict lappend runs alone $gate
            } else {
                set size $run_fingers
            }
            set count [expr {([llength $order] + $size - 1) / $size}]
            set place {}
            set index 0
            foreach node $order {
                set run $gate:[expr {$index * $count / [llength $order]}]
                dict set place $node $run
                dict lappend members_of $run $node
                incr index
            }
            foreach member $members {
                lassign $member name body
                dict set runs finger $name [dict get $place $body]
            }
            for {set run 0} {$run < $count} {incr run} {
                set nodes [dict get $members_of $gate:$run]
                dict set runs body $gate:$run [lindex $nodes [expr {[llength $nodes] / 2}]]
            }
            dict incr runs count $count
            unset members_of
        }
        return $runs
    }

    # The body nodes in chain order, or nothing where they form no single chain
    proc body_chain {bodies links_name} {
        upvar 1 $links_name links
        if {[llength $bodies] < 2} {
            return $bodies
        }
        set least ""
        foreach node $bodies {
            if {![info exists links($node)]} {
                return ""
            }
            foreach link $links($node) {
                lassign $link other value
                if {$other in $bodies && ($least eq "" || $value < $least)} {
                    set least $value
                }
            }
        }
        if {$least eq ""} {
            return ""
        }
        set next {}
        foreach node $bodies {
            dict set next $node {}
            foreach link $links($node) {
                lassign $link other value
                if {$other in $bodies && $value < 2 * $least && $other ni [dict get $next $node]} {
                    dict lappend next $node $other
                }
            }
        }
        set ends [lsearch -all -inline -exact [dict values [dict map {node around} $next {llength $around}]] 1]
        if {[llength $ends] != 2} {
            return ""
        }
        set start ""
        dict for {node around} $next {
            if {[llength $around] > 2} {
                return ""
            }
            if {[llength $around] == 1 && $start eq ""} {
                set start $node
            }
        }
        set order [list $start]
        set previous ""
        while {[llength $order] < [llength $bodies]} {
            set step [lsearch -all -inline -not -exact [dict get $next [lindex $order end]] $previous]
            if {[llength $step] != 1 || [lindex $step 0] in $order} {
                return ""
            }
            set previous [lindex $order end]
            lappend order [lindex $step 0]
        }
        return $order
    }

    # One instance for each run and each way round, with m fingers and their mean junctions
    proc run_instances {network rename runs} {
        set groups {}
        foreach device [dict get $network devices] {
            lassign $device name pins model parameters
            if {![is_transistor $model]} {
                continue
            }
            set drain [rename_node $rename [lindex $pins 0]]
            dict lappend groups [list [dict get $runs finger $name] $drain] $device
        }
        set lines {}
        dict for {key members} $groups {
            lassign $key run
            lassign [lindex $members 0] name pins model parameters
            set pins [lmap pin [lrange $pins 0 2] {rename_node $rename $pin}]
            lappend pins [dict get $runs body $run]
            set sums {}
            set fixed {}
            foreach member $members {
                lassign $member - - - values
                foreach pair $values {
                    lassign [split $pair =] key value
                    if {$key in {ad as pd ps}} {
                        dict set sums $key [expr {[value_or_zero $sums $key] + $value}]
                    } elseif {$key ne "m"} {
                        if {[dict exists $fixed $key] && [dict get $fixed $key] ne $value} {
                            fail "the fingers of run $run differ in $key"
                        }
                        dict set fixed $key $value
                    }
                }
            }
            set count [llength $members]
            set values [dict values [dict map {key value} $fixed {set value "$key=$value"}]]
            dict for {key value} $sums {
                lappend values "$key=[format_value [expr {$value / $count}]]"
            }
            lappend values m=$count
            lappend lines [join [concat $name $pins $model $values]]
        }
        return $lines
    }

    proc value_or_zero {values key} {
        if {[dict exists $values $key]} {
            return [dict get $values $key]
        }
        return 0.0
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
                # neighbours under the least weight take no share, and the rest share it all
                set shares {}
                set kept 0.0
                dict for {near g} $neighbours {
                    if {$g / $total >= $least_weight} {
                        dict set shares $near $g
                        set kept [expr {$kept + $g}]
                    }
                }
                dict for {other value} $caps($node) {
                    dict unset caps($other) $node
                    dict for {near g} $shares {
                        if {$near ne $other} {
                            add_to caps($near) $other [expr {$value * $g / $kept}]
                            add_to caps($other) $near [expr {$value * $g / $kept}]
                        }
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
        set runs [finger_runs [read_network [dict get $paths 27] $mag $units]]
        dict for {temperature path} $paths {
            set network [read_network $path $mag $units]
            lassign [terminals $network $runs] rename kind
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

        set device_lines [run_instances $base $base_rename $runs]
        foreach device [dict get $base devices] {
            lassign $device name pins model parameters
            if {![is_transistor $model]} {
                set pins [lmap pin $pins {rename_node $base_rename $pin}]
                lappend device_lines [join [concat $name $pins $model $parameters]]
            }
        }

        lassign [bare_names $device_lines $lines] device_lines lines

        set cell [dict get $base cell]
        set temperatures [lsort -real [dict keys $paths]]
        set handle [open $out w]
        puts $handle [reduced_header $cell $temperatures]
        puts $handle "* resistors at 27 C with tc1 and tc2 referred to 27 C; capacitors as Magic extracted them, the wells' as the kit's junctions"
        puts $handle ".subckt $cell [join [dict get $base ports]]"
        puts $handle [join $device_lines \n]
        puts $handle [join $lines \n]
        puts $handle ".ends $cell"
        close $handle
        set alone [dict get $runs alone]
        return [list "[llength $device_lines] devices, $resistors resistors, $count capacitors of [format %.4g [expr {$farads * 1e15}]] fF" \
            "[dict get $runs count] runs of fingers[expr {$alone eq "" ? "" : ", each finger apart in [join $alone {, }], whose bodies form no chain"}]" \
            [format "wells: the kit's junctions hold %.4g fF where Magic's capacitors held %.4g fF" \
                [expr {[dict get $base junctions] * 1e15}] [expr {[dict get $base magic_wells] * 1e15}]] \
            "from [join [lmap t $temperatures {dict get $paths $t}] {, }]"]
    }

    # The nodes of each element line, with their places in its words
    proc node_places {words} {
        set head [string toupper [string index [lindex $words 0] 0]]
        if {$head in {R C}} {
            return {1 2}
        }
        set places {}
        set last 0
        for {set i 1} {$i < [llength $words]} {incr i} {
            if {[string first = [lindex $words $i]] < 0} {
                set last $i
            }
        }
        for {set i 1} {$i < $last} {incr i} {
            lappend places $i
        }
        return $places
    }

    # One node of each net bears the net's own name, as in signoff's extractions, so that a
    # bench can probe xdut.NET on the schematic and on this netlist alike: the first of the
    # net's nodes in name order, a resistor's pin last, where no node has the name already
    proc bare_names {device_lines lines} {
        set nodes {}
        foreach line [concat $device_lines $lines] {
            set words [regexp -all -inline {\S+} $line]
            foreach place [node_places $words] {
                dict set nodes [lindex $words $place] 1
            }
        }
        set first {}
        set pins [lsearch -all -inline -regexp [lsort [dict keys $nodes]] {__X\d+_\d+$}]
        set others [lsearch -all -inline -not -regexp [lsort [dict keys $nodes]] {__X\d+_\d+$}]
        foreach node [concat $others $pins] {
            set net [net_of $node]
            if {![dict exists $first $net]} {
                dict set first $net $node
            }
        }
        set rename {}
        dict for {net node} $first {
            if {![dict exists $nodes $net]} {
                dict set rename $node $net
            }
        }
        set result {}
        foreach group [list $device_lines $lines] {
            set renamed {}
            foreach line $group {
                set words [regexp -all -inline {\S+} $line]
                foreach place [node_places $words] {
                    lset words $place [rename_node $rename [lindex $words $place]]
                }
                lappend renamed [join $words]
            }
            lappend result $renamed
        }
        return $result
    }

    # The first lines of the two netlists that the reduction writes, which tools/agreement.tcl
    # also asks of its inputs
    proc reduced_header {cell temperatures} {
        return "* $cell, reduced from Magic's rc networks at [join $temperatures {, }] C: generated by tools/reduce.tcl"
    }

    proc reference_header {cell temperature source} {
        return "* $cell, Magic's rc network at $temperature C with the kit's junction capacitance: written by tools/reduce.tcl from $source"
    }

    # The netlist as Magic extracted it, with the wells' capacitors at the kit's junction values
    proc write_reference {network path out temperature} {
        file mkdir [file dirname $out]
        set cell [dict get $network cell]
        set handle [open $out w]
        puts $handle [reference_header $cell $temperature [file tail $path]]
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
