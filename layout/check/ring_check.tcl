# Checks that every tap ring of the given cells is one closed loop carrying a port:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/check/ring_check.tcl CELL.mag ...

namespace eval ring_check {
    variable project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable flat_cell ring_check_flat
    variable blank_cell ring_check_blank
    variable layers {diffusion contact li mcon met1}

    proc read_text {path} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        return $text
    }

    # Type names, contact residues and aliases of the technology file
    proc read_tech {path} {
        variable type_name
        variable residues
        variable alias
        set section ""
        foreach line [split [read_text $path] \n] {
            set line [string trim [regsub {#.*} $line ""]]
            if {$line eq ""} {
                continue
            }
            if {$section eq ""} {
                set section $line
                continue
            }
            if {$line eq "end"} {
                set section ""
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            switch -- $section {
                types {
                    set names [split [lindex $words 1] ,]
                    foreach name $names {
                        set type_name($name) [lindex $names 0]
                    }
                }
                contact {
                    if {[lindex $words 0] eq "stackable" || [llength $words] < 3} {
                        continue
                    }
                    set residues($type_name([lindex $words 0])) \
                        [lmap name [lrange $words 1 end] {set type_name($name)}]
                }
                aliases {
                    set alias([lindex $words 0]) [split [lindex $words 1] ,]
                }
            }
        }
    }

    # Tech names to types: an alias is expanded, and *TYPE also takes every contact
    # that has TYPE as a residue
    proc expand {names} {
        variable type_name
        variable residues
        variable alias
        set result {}
        foreach name $names {
            if {[info exists alias($name)]} {
                lappend result {*}[expand $alias($name)]
            } elseif {[string index $name 0] eq "*"} {
                set base [lindex [expand [list [string range $name 1 end]]] 0]
                lappend result $base
                foreach contact [array names residues] {
                    if {$base in $residues($contact)} {
                        lappend result $contact
                    }
                }
            } elseif {[info exists type_name($name)]} {
                lappend result $type_name($name)
            } else {
                error "the technology has no type or alias $name"
            }
        }
        return [lsort -unique $result]
    }

    # Layer families, taken from the technology's aliases and contact section, so that a
    # contact counts in every layer it has as a residue (li holds psubdiffcont and viali,
    # met1 holds viali and via1). Obstruction types are left out.
    proc make_families {} {
        variable residues
        variable family
        set obstructions [expand obstypes]
        foreach layer {li met1} names {allli allm1} {
            set family($layer) [lmap type [expand $names] {
                if {$type in $obstructions} continue
                set type
            }]
        }
        set family(mcon) [lmap type $family(li) {
            if {$type in $family(met1)} {set type} else continue
        }]
        set family(device) [expand {allnactivenontap allpactivenontap}]
        foreach kind {p n} taps {{*psd *mvpsd} {*nsd *mvnsd}} {
            set family($kind,diffusion) [expand $taps]
            set family($kind,contact) [lmap type $family($kind,diffusion) {
                if {[info exists residues($type)]} {set type} else continue
            }]
        }
    }

    proc layer_name {kind layer} {
        return [dict get {
            p,diffusion psubdiff p,contact psubdiffcont
            n,diffusion nsubdiff n,contact nsubdiffcont
        } $kind,$layer]
    }

    # Rectangles by type, labels and unit in lambda of a cell that Magic saved
    proc read_mag {path} {
        variable type_name
        set shapes [dict create]
        set labels {}
        set scale 1.0
        set section ""
        foreach line [split [read_text $path] \n] {
            if {[regexp {^<< (\S+) >>$} $line -> section]} {
                continue
            }
            if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
                set scale [expr {double($numerator) / $denominator}]
            } elseif {$section eq "labels"} {
                if {[regexp {^([rf])label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$} $line \
                        -> form layer x1 y1 x2 y2 rest]} {
                    set words [regexp -all -inline {\S+} $rest]
                    set skip [expr {$form eq "r" ? 1 : 6}]
                    lappend labels [dict create text [join [lrange $words $skip end]] layer $layer \
                        box [list $x1 $y1 $x2 $y2] port 0]
                } elseif {[regexp {^port } $line] && [llength $labels]} {
                    lset labels end [dict replace [lindex $labels end] port 1]
                }
            } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                if {[info exists type_name($section)]} {
                    dict lappend shapes $type_name($section) [list $x1 $y1 $x2 $y2]
                }
            }
        }
        return [dict create shapes $shapes labels $labels scale $scale]
    }

    proc family_rects {shapes types} {
        set rects {}
        foreach type $types {
            if {[dict exists $shapes $type]} {
                lappend rects {*}[dict get $shapes $type]
            }
        }
        return $rects
    }

    # Rectangles of a family with their index, built once for each cell
    proc indexed {cell types} {
        variable indexed
        if {![info exists indexed($types)]} {
            set rects [family_rects [dict get $cell shapes] $types]
            set indexed($types) [list $rects [index_build $rects]]
        }
        return $indexed($types)
    }

    # Rectangle tests: sharing area, sharing area or an edge, sharing any point
    proc overlap {a b} {
        lassign $a x1 y1 x2 y2
        lassign $b u1 v1 u2 v2
        return [expr {min($x2, $u2) > max($x1, $u1) && min($y2, $v2) > max($y1, $v1)}]
    }

    proc joined {a b} {
        lassign $a x1 y1 x2 y2
        lassign $b u1 v1 u2 v2
        set width [expr {min($x2, $u2) - max($x1, $u1)}]
        set height [expr {min($y2, $v2) - max($y1, $v1)}]
        return [expr {($width >= 0 && $height > 0) || ($width > 0 && $height >= 0)}]
    }

    proc meet {a b} {
        lassign $a x1 y1 x2 y2
        lassign $b u1 v1 u2 v2
        return [expr {min($x2, $u2) >= max($x1, $u1) && min($y2, $v2) >= max($y1, $v1)}]
    }

    proc clip {a b} {
        lassign $a x1 y1 x2 y2
        lassign $b u1 v1 u2 v2
        return [list [expr {max($x1, $u1)}] [expr {max($y1, $v1)}] [expr {min($x2, $u2)}] [expr {min($y2, $v2)}]]
    }

    proc bounds {rects} {
        lassign [lindex $rects 0] x1 y1 x2 y2
        foreach rect $rects {
            lassign $rect u1 v1 u2 v2
            set x1 [expr {min($x1, $u1)}]
            set y1 [expr {min($y1, $v1)}]
            set x2 [expr {max($x2, $u2)}]
            set y2 [expr {max($y2, $v2)}]
        }
        return [list $x1 $y1 $x2 $y2]
    }

    # Bucket index over rectangles; a query returns every rectangle whose buckets
    # the box reaches, touching ones included
    variable bucket 400

    proc index_build {rects} {
        variable bucket
        set buckets [dict create]
        set id 0
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            for {set j [expr {$y1 / $bucket}]} {$j <= $y2 / $bucket} {incr j} {
                for {set i [expr {$x1 / $bucket}]} {$i <= $x2 / $bucket} {incr i} {
                    dict lappend buckets $i,$j $id
                }
            }
            incr id
        }
        return $buckets
    }

    proc index_query {buckets box} {
        variable bucket
        lassign $box x1 y1 x2 y2
        set found [dict create]
        for {set j [expr {$y1 / $bucket}]} {$j <= $y2 / $bucket} {incr j} {
            for {set i [expr {$x1 / $bucket}]} {$i <= $x2 / $bucket} {incr i} {
                if {[dict exists $buckets $i,$j]} {
                    foreach id [dict get $buckets $i,$j] {
                        dict set found $id 1
                    }
                }
            }
        }
        return [dict keys $found]
    }

    # Rectangles reached from the start ones through shared area or edges
    proc reach {rects buckets starts} {
        set reached [dict create]
        foreach id $starts {
            dict set reached $id 1
        }
        set queue $starts
        for {set head 0} {$head < [llength $queue]} {incr head} {
            set rect [lindex $rects [lindex $queue $head]]
            foreach id [index_query $buckets $rect] {
                if {![dict exists $reached $id] && [joined $rect [lindex $rects $id]]} {
                    dict set reached $id 1
                    lappend queue $id
                }
            }
        }
        return $queue
    }

    proc pieces {rects buckets} {
        set owner [lrepeat [llength $rects] -1]
        set result {}
        for {set start 0} {$start < [llength $rects]} {incr start} {
            if {[lindex $owner $start] >= 0} {
                continue
            }
            set piece [reach $rects $buckets [list $start]]
            foreach id $piece {
                lset owner $id [llength $result]
            }
            lappend result $piece
        }
        return [list $result $owner]
    }

    # Pieces, holes and enclosed area of a layer on a grid cut at its own edges, framed by
    # box. Solid cells join through edges, empty ones through corners too, so that a loop
    # whose parts meet only at a corner is open and has no hole.
    proc loop_shape {rects box devices} {
        lassign $box bx1 by1 bx2 by2
        set xs [list [expr {$bx1 - 1}] [expr {$bx2 + 1}]]
        set ys [list [expr {$by1 - 1}] [expr {$by2 + 1}]]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        set nx [expr {[llength $xs] - 1}]
        set ny [expr {[llength $ys] - 1}]
        set i 0
        foreach x $xs {
            set column($x) $i
            incr i
        }
        set j 0
        foreach y $ys {
            set row($y) $j
            incr j
        }

        set solid [lrepeat [expr {$nx * $ny}] 0]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                    lset solid [expr {$j * $nx + $i}] 1
                }
            }
        }

        # flood every cell
        set mark [lrepeat [expr {$nx * $ny}] -1]
        set solid_count 0
        set regions {}
        for {set start 0} {$start < $nx * $ny} {incr start} {
            if {[lindex $mark $start] >= 0} {
                continue
            }
            set filled [lindex $solid $start]
            set region [llength $regions]
            lset mark $start $region
            set queue [list $start]
            for {set head 0} {$head < [llength $queue]} {incr head} {
                set cell [lindex $queue $head]
                set i [expr {$cell % $nx}]
                set j [expr {$cell / $nx}]
                foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                    if {$filled && $di != 0 && $dj != 0} {
                        continue
                    }
                    set u [expr {$i + $di}]
                    set v [expr {$j + $dj}]
                    if {$u < 0 || $v < 0 || $u >= $nx || $v >= $ny} {
                        continue
                    }
                    set next [expr {$v * $nx + $u}]
                    if {[lindex $mark $next] < 0 && [lindex $solid $next] == $filled} {
                        lset mark $next $region
                        lappend queue $next
                    }
                }
            }
            lappend regions $filled
            incr solid_count $filled
        }

        # every empty region but the one round the frame is a hole
        set outside [lindex $mark 0]
        set holes {}
        set region 0
        foreach filled $regions {
            if {!$filled && $region != $outside} {
                lappend holes $region
            }
            incr region
        }

        set held {}
        foreach device $devices {
            lassign $device x1 y1 x2 y2
            set i [lsearch -bisect -real $xs [expr {($x1 + $x2) / 2.0}]]
            set j [lsearch -bisect -real $ys [expr {($y1 + $y2) / 2.0}]]
            lappend held [lindex $mark [expr {$j * $nx + $i}]]
        }
        set held [lsort -unique $held]

        set area 0
        set hole_box {}
        if {[llength $holes] == 1} {
            set hole [lindex $holes 0]
            set hx1 [lindex $xs end]
            set hy1 [lindex $ys end]
            set hx2 [lindex $xs 0]
            set hy2 [lindex $ys 0]
            for {set cell 0} {$cell < $nx * $ny} {incr cell} {
                if {[lindex $mark $cell] != $hole} {
                    continue
                }
                set i [expr {$cell % $nx}]
                set j [expr {$cell / $nx}]
                set x1 [lindex $xs $i]
                set x2 [lindex $xs [expr {$i + 1}]]
                set y1 [lindex $ys $j]
                set y2 [lindex $ys [expr {$j + 1}]]
                incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
                set hx1 [expr {min($hx1, $x1)}]
                set hy1 [expr {min($hy1, $y1)}]
                set hx2 [expr {max($hx2, $x2)}]
                set hy2 [expr {max($hy2, $y2)}]
            }
            set hole_box [list $hx1 $hy1 $hx2 $hy2]
        }
        set closed [expr {$solid_count == 1 && [llength $holes] == 1 && $held eq $holes}]
        return [dict create closed $closed pieces $solid_count holes [llength $holes] \
            area $area hole_box $hole_box]
    }

    # Contacts drawn as one loop a row: every piece must be a closed loop round the devices
    proc contact_loops {rects box devices} {
        if {$rects eq ""} {
            return [loop_shape $rects $box $devices]
        }
        lassign [pieces $rects [index_build $rects]] found
        if {[llength $found] == 1} {
            return [loop_shape $rects $box $devices]
        }
        set open 0
        foreach piece $found {
            set shape [loop_shape [lmap id $piece {lindex $rects $id}] $box $devices]
            incr open [expr {![dict get $shape closed]}]
        }
        return [dict create closed [expr {$open == 0}] pieces [llength $found] loops 1 open $open]
    }

    # The ring's diffusion with its breaks narrower than difftap.3 bridged: the other layers
    # are judged over this, so that a break in the diffusion alone is not also counted as a
    # break in every layer above it
    proc bridged {rects reach} {
        set buckets [index_build $rects]
        set result $rects
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set near [list [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]]
            foreach id [index_query $buckets $near] {
                lassign [lindex $rects $id] u1 v1 u2 v2
                if {$u1 > $x2 && $u1 - $x2 < $reach && min($y2, $v2) > max($y1, $v1)} {
                    lappend result [list $x2 [expr {max($y1, $v1)}] $u1 [expr {min($y2, $v2)}]]
                }
                if {$v1 > $y2 && $v1 - $y2 < $reach && min($x2, $u2) > max($x1, $u1)} {
                    lappend result [list [expr {max($x1, $u1)}] $y2 [expr {min($x2, $u2)}] $v1]
                }
            }
        }
        return $result
    }

    proc clipped {rects buckets area} {
        set result {}
        foreach part $area {
            foreach id [index_query $buckets $part] {
                set rect [lindex $rects $id]
                if {[overlap $rect $part]} {
                    lappend result [clip $rect $part]
                }
            }
        }
        return $result
    }

    # Rings of one tap kind: tap diffusion pieces whose box holds device diffusion that
    # they do not touch
    proc find_rings {cell kind} {
        variable family
        lassign [indexed $cell $family($kind,diffusion)] taps tap_buckets
        lassign [indexed $cell $family(device)] devices device_buckets
        lassign [pieces $taps $tap_buckets] tap_pieces owner
        set rings {}
        foreach piece $tap_pieces {
            set rects [lmap id $piece {lindex $taps $id}]
            set box [bounds $rects]
            lassign $box bx1 by1 bx2 by2
            set held {}
            foreach id [index_query $device_buckets $box] {
                set device [lindex $devices $id]
                lassign $device x1 y1 x2 y2
                if {$x1 < $bx1 || $y1 < $by1 || $x2 > $bx2 || $y2 > $by2} {
                    continue
                }
                set touching 0
                foreach other [index_query $tap_buckets $device] {
                    if {[lindex $owner $other] == [lindex $owner [lindex $piece 0]] \
                            && [meet $device [lindex $taps $other]]} {
                        set touching 1
                        break
                    }
                }
                if {!$touching} {
                    lappend held $device
                }
            }
            if {[llength $held]} {
                lappend rings [dict create kind $kind rects $rects box $box devices $held]
            }
        }
        return $rings
    }

    # Port labels on the met1 or li that the ring's met1 or li is part of
    proc ring_ports {cell area} {
        variable family
        set names {}
        foreach layer {met1 li} {
            lassign [indexed $cell $family($layer)] rects buckets
            set starts {}
            foreach part $area {
                foreach id [index_query $buckets $part] {
                    if {[overlap [lindex $rects $id] $part]} {
                        lappend starts $id
                    }
                }
            }
            set reached [dict create]
            foreach id [reach $rects $buckets [lsort -unique $starts]] {
                dict set reached $id 1
            }
            foreach label [dict get $cell labels] {
                if {![dict get $label port] || [dict get $label layer] ni $family($layer)} {
                    continue
                }
                set box [dict get $label box]
                foreach id [index_query $buckets $box] {
                    if {[dict exists $reached $id] && [meet $box [lindex $rects $id]]} {
                        lappend names [dict get $label text]
                        break
                    }
                }
            }
        }
        return [lsort -unique $names]
    }

    proc plural {count word} {
        return "$count $word[expr {$count == 1 ? "" : "s"}]"
    }

    proc microns {units scale} {
        return [format %.3f [expr {$units * $scale}]]
    }

    # Checks one ring, prints its lines and returns {open unconnected}
    proc report_ring {name cell number ring} {
        variable family
        variable layers
        set unit [dict get $cell unit]
        set kind [dict get $ring kind]
        set rects [dict get $ring rects]
        set box [dict get $ring box]
        set devices [dict get $ring devices]
        set reach [expr {round([pontoon::rule difftap.3] / $unit)}]
        set area [bridged $rects $reach]

        set ports [ring_ports $cell $area]
        set net [expr {[llength $ports] ? [join $ports /] : "no port"}]
        set head "ring_check: $name ring $number ($net)"

        set states {}
        set faults {}
        foreach layer $layers {
            if {$layer eq "diffusion"} {
                set shape [loop_shape $rects $box $devices]
                set diffusion $shape
            } else {
                set types [expr {$layer eq "contact" ? $family($kind,contact) : $family($layer)}]
                lassign [indexed $cell $types] layer_rects buckets
                set inside [clipped $layer_rects $buckets $area]
                if {$layer eq "contact"} {
                    set shape [contact_loops $inside $box $devices]
                } else {
                    set shape [loop_shape $inside $box $devices]
                }
            }
            set label [expr {$layer in {diffusion contact} ? [layer_name $kind $layer] : $layer}]
            if {[dict get $shape closed]} {
                lappend states "$label closed"
            } else {
                lappend states "$label open"
                if {[dict exists $shape loops]} {
                    set detail "[plural [dict get $shape pieces] loop], [dict get $shape open] of them not closed round the devices"
                } elseif {[dict get $shape pieces] == 1 && [dict get $shape holes] == 1} {
                    set detail "its hole misses the enclosed devices"
                } else {
                    set detail "[plural [dict get $shape pieces] piece], [plural [dict get $shape holes] hole]"
                }
                lappend faults "$head: $label open ($detail)"
            }
        }

        set line "$head: [join $states {, }]"
        if {[llength $ports]} {
            append line "; connected to port [join $ports {, }]"
        } else {
            append line "; not connected to a port"
        }
        if {[dict get $diffusion closed]} {
            set hole [lmap value [dict get $diffusion hole_box] {microns $value $unit}]
            append line [format "; encloses %.6f um2 (hole %s um)" \
                [expr {[dict get $diffusion area] * $unit * $unit}] $hole]
        } else {
            append line "; encloses nothing, the [layer_name $kind diffusion] loop is open"
        }
        puts $line
        foreach fault $faults {
            puts $fault
        }
        return [list [llength $faults] [expr {[llength $ports] == 0}]]
    }

    # Port names of every subcell by the instance path that flatten gives its labels
    proc subcell_ports {top} {
        set children [dict create]
        set ports [dict create]
        set queue [list $top]
        for {set head 0} {$head < [llength $queue]} {incr head} {
            set def [lindex $queue $head]
            load $def
            select top cell
            if {$head > 0} {
                dict set ports $def [port_names]
            }
            set uses {}
            foreach instance [instance list children] {
                set child [instance list celldef $instance]
                lappend uses $instance $child
                if {$child ni $queue} {
                    lappend queue $child
                }
            }
            dict set children $def $uses
        }
        load $top

        set result [dict create]
        set paths [list "" $top]
        while {[llength $paths]} {
            set paths [lassign $paths path def]
            foreach {instance child} [dict get $children $def] {
                set full [expr {$path eq "" ? $instance : "$path/$instance"}]
                dict set result $full [dict get $ports $child]
                lappend paths $full $child
            }
        }
        return $result
    }

    proc port_names {} {
        select top cell
        set names {}
        if {[catch {port first} index]} {
            return {}
        }
        while {$index ne "" && $index >= 0} {
            lappend names [port $index name]
            set index [port $index next]
        }
        return $names
    }

    # A subcell's label comes out of flatten as PATH.NAME; it counts as a port where
    # NAME is a port of the subcell
    proc mark_subcell_ports {labels ports} {
        set result {}
        foreach label $labels {
            set text [dict get $label text]
            if {![dict get $label port]} {
                dict for {path names} $ports {
                    if {[string first $path. $text] == 0 \
                            && [string range $text [string length $path.] end] in $names} {
                        dict set label port 1
                        break
                    }
                }
            }
            lappend result $label
        }
        return $result
    }

    proc clear_cells {} {
        variable blank_cell
        if {[cellname list exists $blank_cell] eq "0"} {
            cellname create $blank_cell
        }
        load $blank_cell -silent
        set last {}
        while 1 {
            set cells [lmap cell [cellname list topcells] {
                if {$cell in [list "(UNNAMED)" $blank_cell]} continue
                set cell
            }]
            if {$cells eq "" || $cells eq $last} {
                break
            }
            foreach cell $cells {
                cellname delete $cell -noprompt
            }
            set last $cells
        }
    }

    # Loads the cell, flattens it into a scratch cell and reads what Magic saved of it
    proc load_flat {path scratch} {
        variable flat_cell
        clear_cells
        load [file rootname $path]
        set top [cellname list self]
        select top cell
        set extent [box values]
        set ports [subcell_ports $top]
        flatten $flat_cell
        load $flat_cell
        set here [pwd]
        cd $scratch
        save $flat_cell
        cd $here
        set cell [read_mag [file join $scratch $flat_cell.mag]]
        dict set cell labels [mark_subcell_ports [dict get $cell labels] $ports]
        # Magic saves on the coarsest grid that holds the cell, in lambda times magscale;
        # lambda in microns is the CIF output scale times the internal units per lambda
        lassign [tech lambda] lambda internal
        set lambda_microns [expr {[cif scale out] * $internal / $lambda}]
        dict set cell unit [format %.6g [expr {$lambda_microns * [dict get $cell scale]}]]
        dict set cell extent $extent
        return $cell
    }

    # Checks one .mag file and returns 1 when it passes
    proc check_file {path scratch} {
        variable indexed
        array unset indexed
        set name [file rootname [file tail $path]]
        if {[file extension $path] ne ".mag"} {
            puts "ring_check: $name FAIL $path is not a .mag file"
            return 0
        }
        if {![file isfile $path] || ![file readable $path]} {
            puts "ring_check: $name FAIL $path is missing"
            return 0
        }

        # Magic reports a format error only in its log and goes on with an empty cell, whose
        # box is 0 0 1 1, so a file with geometry that gives that box could not be read
        set text [read_text $path]
        set cell [load_flat $path $scratch]
        if {[lindex [split $text \n] 0] ne "magic" \
                || ([dict get $cell extent] eq {0 0 1 1} && [regexp -line {^(rect|use) } $text])} {
            puts "ring_check: $name FAIL Magic cannot read $path"
            return 0
        }

        set rings {}
        foreach kind {p n} {
            lappend rings {*}[find_rings $cell $kind]
        }
        if {$rings eq ""} {
            puts "ring_check: $name FAIL no ring found"
            return 0
        }

        # outer rings first, then left to right and bottom to top
        set order {}
        foreach ring $rings {
            lassign [dict get $ring box] x1 y1 x2 y2
            lappend order [list [expr {-($x2 - $x1) * ($y2 - $y1)}] $x1 $y1 $ring]
        }
        set order [lsort -index 0 -integer [lsort -index 1 -integer [lsort -index 2 -integer $order]]]

        set open 0
        set unconnected 0
        set number 0
        foreach item $order {
            lassign [report_ring $name $cell [incr number] [lindex $item 3]] faults missing
            incr open [expr {$faults > 0}]
            incr unconnected $missing
        }
        set count [plural [llength $rings] ring]
        if {$open || $unconnected} {
            puts "ring_check: $name FAIL ($count: $open open, $unconnected not connected to a port)"
            return 0
        }
        puts "ring_check: $name pass ($count)"
        return 1
    }

    proc main {arguments} {
        variable project
        if {$arguments eq ""} {
            puts "ring_check: FAIL no .mag file given (ring_check.tcl CELL.mag ...)"
            return 2
        }
        source [file join $project layout rules.tcl]
        units internal
        read_tech [tech filename]
        make_families

        set scratch [file join $project build ring_check [pid]]
        file mkdir $scratch
        set passed 0
        set failed 0
        foreach path $arguments {
            set path [file normalize $path]
            if {[catch {check_file $path $scratch} result]} {
                puts "ring_check: [file rootname [file tail $path]] FAIL check stopped: $result"
                set result 0
            }
            if {$result} {
                incr passed
            } else {
                incr failed
            }
        }
        file delete -force $scratch
        catch {file delete [file dirname $scratch]}
        puts "ring_check: [plural [llength $arguments] cell], $passed pass, $failed FAIL"
        return [expr {$failed > 0}]
    }
}

# Magic's argv ends with this script's path, followed by its own arguments
set ring_check_start [lsearch -exact [lmap word $argv {file normalize $word}] [file normalize [info script]]]
exit [ring_check::main [lrange $argv [expr {$ring_check_start + 1}] end]]
