#!/usr/bin/env tclsh
# Worst value of each [[spec]] row in a sign-off values.csv: tclsh tools/worst_corner.tcl VALUES.csv CONFIG.toml

set project [file dirname [file dirname [file normalize [info script]]]]

proc stop {message} {
    puts stderr "worst_corner: $message"
    exit 2
}

proc read_text {path} {
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    }]} {
        stop "cannot read $path"
    }
    return $text
}

# TOML, as far as the configurations use it. Every value is a pair of its type and its
# contents: string, integer, float, boolean, array (a list of pairs) or table (a dict of pairs).
namespace eval toml {
    variable text ""
    variable position 0
    variable path ""
}

proc toml::fail {message} {
    variable text
    variable position
    variable path
    set line [expr {[regexp -all \n [string range $text 0 $position-1]] + 1}]
    stop "$path line $line: $message"
}

proc toml::rest {} {
    variable text
    variable position
    return [string range $text $position end]
}

# Takes the pattern's match at the position, if there is one
proc toml::match {pattern {name ""}} {
    variable position
    if {![regexp -- "^(?:$pattern)" [rest] whole]} {
        return 0
    }
    incr position [string length $whole]
    if {$name ne ""} {
        upvar 1 $name found
        set found $whole
    }
    return 1
}

# blanks and a comment, and line ends as well inside brackets and braces
proc toml::skip {{lines 0}} {
    if {$lines} {
        match {(?:[ \t\r\n]|#[^\n]*)*}
    } else {
        match {[ \t\r]*(?:#[^\n]*)?}
    }
}

proc toml::line_end {} {
    variable text
    variable position
    skip
    if {![match {\n}] && $position < [string length $text]} {
        fail "unexpected text: [lindex [split [rest] \n] 0]"
    }
}

# We refuse dotted keys rather than read them flat, because a flat "at.temp" would silently
# drop the row's conditions.
proc toml::key {} {
    if {[match {"[^"\\\n]*"} key]} {
        set key [string range $key 1 end-1]
    } elseif {![match {[A-Za-z0-9_-]+} key]} {
        fail "a key is expected: [lindex [split [rest] \n] 0]"
    }
    skip
    if {[match {\.}]} {
        fail "dotted key $key. is not read here"
    }
    return $key
}

proc toml::value {} {
    if {[match {"""|'''}]} {
        fail "multi-line strings are not read here"
    }
    if {[match {"(?:[^"\\\n]|\\.)*"} found]} {
        return [list string [subst -nocommands -novariables [string range $found 1 end-1]]]
    }
    if {[match {'[^'\n]*'} found]} {
        return [list string [string range $found 1 end-1]]
    }
    if {[match {true|false} found]} {
        return [list boolean [expr {$found eq "true"}]]
    }
    if {[match {[+-]?(?:0|[1-9][0-9_]*)(?:\.[0-9][0-9_]*)?(?:[eE][+-]?[0-9][0-9_]*)?} found]} {
        set number [string map {_ ""} $found]
        if {[regexp {[.eE]} $number]} {
            return [list float [expr {double($number)}]]
        }
        return [list integer [expr {$number}]]
    }

    # array
    if {[match {\[}]} {
        set items {}
        skip 1
        while {![match {\]}]} {
            lappend items [value]
            skip 1
            if {[match ,]} {
                skip 1
            } elseif {[string index [rest] 0] ne "\]"} {
                fail "an array needs a comma or \] here"
            }
        }
        return [list array $items]
    }

    # inline table
    if {[match {\{}]} {
        set table {}
        skip 1
        while {![match {\}}]} {
            set key [key]
            if {[dict exists $table $key]} {
                fail "key $key is given twice"
            }
            if {![match =]} {
                fail "= is expected after $key"
            }
            skip
            dict set table $key [value]
            skip 1
            if {[match ,]} {
                skip 1
            } elseif {[string index [rest] 0] ne "\}"} {
                fail "an inline table needs a comma or \} here"
            }
        }
        return [list table $table]
    }

    fail "a value is expected: [lindex [split [rest] \n] 0]"
}

# Puts the table that ends here into the document's root
proc toml::store {rootName kind name table} {
    upvar 1 $rootName root
    switch $kind {
        root {
            set root $table
        }
        table {
            if {[dict exists $root $name]} {
                fail "\[$name\] is given twice"
            }
            dict set root $name [list table $table]
        }
        array {
            set items {}
            if {[dict exists $root $name]} {
                lassign [dict get $root $name] type items
                if {$type ne "array"} {
                    fail "\[\[$name\]\] is also given as a value"
                }
            }
            lappend items [list table $table]
            dict set root $name [list array $items]
        }
    }
}

proc toml::parse {file} {
    variable text [read_text $file]
    variable position 0
    variable path $file
    set root {}
    set table {}
    set kind root
    set name ""
    while 1 {
        skip 1
        if {$position >= [string length $text]} {
            break
        }
        if {[match {\[\[[ \t]*}]} {
            store root $kind $name $table
            set kind array
            set name [key]
            if {![match {\]\]}]} {
                fail "\]\] is expected after \[\[$name"
            }
            set table {}
        } elseif {[match {\[[ \t]*}]} {
            store root $kind $name $table
            set kind table
            set name [key]
            if {![match {\]}]} {
                fail "\] is expected after \[$name"
            }
            set table {}
        } else {
            set key [key]
            if {[dict exists $table $key]} {
                fail "key $key is given twice"
            }
            if {![match =]} {
                fail "= is expected after $key"
            }
            skip
            dict set table $key [value]
        }
        line_end
    }
    store root $kind $name $table
    return $root
}

# One field of a table, checked against the types it may have; empty when it is not given
proc field {table key types where} {
    if {![dict exists $table $key]} {
        return ""
    }
    lassign [dict get $table $key] type contents
    if {$type ni $types} {
        stop "$where: $key is $type, not [join $types { or }]"
    }
    return $contents
}

# The words of a list of strings
proc words {table key where} {
    set result {}
    foreach item [field $table $key array $where] {
        lassign $item type word
        if {$type ne "string"} {
            stop "$where: $key holds $type, not only strings"
        }
        lappend result $word
    }
    return $result
}

# A condition's values as signoff writes them into a point, where a float keeps its
# decimal point (2.0)
proc condition_values {entry where} {
    lassign $entry type contents
    if {$type ne "array"} {
        set contents [list $entry]
    }
    set result {}
    foreach item $contents {
        lassign $item type value
        if {$type ni {integer float string}} {
            stop "$where: a condition holds $type, not a number or a word"
        }
        lappend result $value
    }
    if {$result eq ""} {
        stop "$where: a condition has no values"
    }
    return $result
}

# The entries of an array of tables such as [[spec]]
proc tables {root key path} {
    set result {}
    foreach item [field $root $key array $path] {
        lassign $item type table
        if {$type ne "table"} {
            stop "$path: $key holds $type, not only tables"
        }
        lappend result $table
    }
    return $result
}

# Reads one file of the configuration and, before its own entries, those it includes
proc read_part {path configName seenName} {
    global project
    upvar 1 $configName config $seenName seen
    set full [file normalize $path]
    if {$full in $seen} {
        return
    }
    lappend seen $full
    set root [toml::parse $path]

    # includes, named from the project root
    set includes {}
    if {[dict exists $root include]} {
        set includes [list [field $root include {string array} $path]]
        if {[lindex [dict get $root include] 0] eq "array"} {
            set includes [words $root include $path]
        }
    }
    foreach include $includes {
        set included [file join $project $include]
        if {![file isfile $included] || ![file readable $included]} {
            stop "$path includes $include, which cannot be read"
        }
        read_part $included config seen
    }

    # corners, merged by name
    foreach table [tables $root corner $path] {
        set label "$path: a \[\[corner\]\]"
        set name [field $table name string $label]
        if {$name eq ""} {
            stop "$label has no name"
        }
        if {$name ni [dict get $config corners]} {
            dict lappend config corners $name
        }
    }

    foreach table [tables $root bench $path] {
        dict lappend config benches [field $table name string "$path: a \[\[bench\]\]"]
    }

    # rows
    foreach table [tables $root spec $path] {
        set name [field $table name string "$path: a \[\[spec\]\]"]
        set label "$path: \[\[spec\]\] $name"
        if {$name eq ""} {
            stop "$path: a \[\[spec\]\] has no name"
        }
        if {[dict exists $config rows $name]} {
            stop "$label is given twice"
        }
        set conditions {}
        dict for {key entry} [field $table at table $label] {
            dict set conditions [string tolower $key] [condition_values $entry "$label, at.$key"]
        }
        if {[dict exists $table corners] && [words $table corners $label] eq ""} {
            stop "$label: corners is empty"
        }
        set samples [field $table samples integer $label]
        dict set config rows $name [dict create \
            min [field $table min {integer float} $label] \
            max [field $table max {integer float} $label] \
            unit [field $table unit string $label] \
            figure [field $table figure string $label] \
            stretch [expr {[field $table stretch boolean $label] eq "1"}] \
            samples [expr {$samples eq "" ? 0 : $samples}] \
            corners [words $table corners $label] \
            conditions $conditions]
    }
}

proc read_config {path} {
    if {![file isfile $path] || ![file readable $path]} {
        stop "cannot read $path"
    }
    set config [dict create corners {} benches {} rows {}]
    set seen {}
    read_part $path config seen
    return $config
}

# Fields of one CSV line; quoted fields may hold commas and doubled quotes
proc csv_fields {line} {
    set fields {}
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)} $line whole field separator]} {
            set field [string map {\"\" \"} $field]
        } elseif {![regexp {^([^,"]*)(,|$)} $line whole field separator]} {
            error "garbled"
        }
        lappend fields $field
        set line [string range $line [string length $whole] end]
        if {$separator eq ""} {
            return $fields
        }
    }
}

# Each value as {line row where number unit netlist}
proc read_values {path} {
    if {![file isfile $path] || ![file readable $path]} {
        stop "cannot read $path"
    }
    set lines [split [string map {\r\n \n} [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        stop "$path does not begin with the header row,where,value,unit,netlist"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            stop "$path line $number is garbled: $line"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || $netlist eq ""} {
            stop "$path line $number lacks its row, point or netlist: $line"
        }
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            stop "$path line $number: value $value of $row is not a number"
        }
        lappend records [list $number $row $where [scan $value %g] $unit $netlist]
    }
    if {$records eq ""} {
        stop "$path holds no values"
    }
    return $records
}

# The points at which signoff measures a row, as values.csv writes them
proc expected_points {name row config} {
    set figure [dict get $row figure]
    if {[regexp {^([^.]+)\.(?:area_um2|width_um|height_um)$} $figure -> cell]
        && $cell ni [dict get $config benches]} {
        return [list "the bounding box of $cell"]
    }
    set points [corners_of $name $row $config]
    set conditions [dict get $row conditions]
    foreach key [lsort [dict keys $conditions]] {
        set longer {}
        foreach point $points {
            foreach value [dict get $conditions $key] {
                lappend longer "$point $key=$value"
            }
        }
        set points $longer
    }
    return $points
}

proc corners_of {name row config} {
    set known [dict get $config corners]
    set corners [dict get $row corners]
    if {$corners eq ""} {
        set corners $known
    }
    if {$corners eq ""} {
        stop "row $name has values, but the configuration gives no \[\[corner\]\]"
    }
    foreach corner $corners {
        if {$corner ni $known} {
            stop "row $name names corner $corner, which no \[\[corner\]\] gives"
        }
    }
    return $corners
}

# A sample row's point is the corner, then a comma or the rest of the point
proc begins_with_corner {where corners} {
    foreach corner $corners {
        set length [string length $corner]
        if {[string range $where 0 $length-1] eq $corner && [string index $where $length] in {"" " " ","}} {
            return 1
        }
    }
    return 0
}

# Values grouped by row and netlist, in the order of the CSV, with every problem listed
proc group_values {records config values_path config_path} {
    set rows [dict get $config rows]
    set groups {}
    set problems {}
    foreach record $records {
        lassign $record line name where number unit netlist
        if {![dict exists $rows $name]} {
            lappend problems "$values_path line $line: row $name is in no \[\[spec\]\] of $config_path"
            continue
        }
        set wanted [dict get $rows $name unit]
        if {$unit ne $wanted} {
            lappend problems "$values_path line $line: $name is in \"$unit\", but its row gives \"$wanted\""
        }
        dict lappend groups [list $name $netlist] [list $number $where]
    }

    # points
    dict for {key values} $groups {
        lassign $key name netlist
        set row [dict get $rows $name]
        set wheres [lsort -unique [lmap pair $values {lindex $pair 1}]]
        if {[dict get $row samples] > 0} {
            set corners [corners_of $name $row $config]
            if {![llength [lmap where $wheres {if {[begins_with_corner $where $corners]} {set where} continue}]]} {
                lappend problems "$values_path: $name ($netlist) has no value at a corner of [join $corners {, }]"
            }
            continue
        }
        set points [expected_points $name $row $config]
        foreach point $points {
            if {$point ni $wheres} {
                lappend problems "$values_path: $name ($netlist) has no value at $point"
            }
        }
        foreach where $wheres {
            if {$where ni $points} {
                lappend problems "$values_path: $name ($netlist) has a value at $where, which is none of its points"
            }
        }
    }

    if {$problems ne ""} {
        foreach problem $problems {
            puts stderr "worst_corner: $problem"
        }
        exit 2
    }
    return $groups
}

# Four significant digits, or more where fewer would print the value as its limit
proc figure {value {limit ""}} {
    set digits 4
    while {$limit ne "" && $value != $limit && $digits < 17
           && [format %.*g $digits $value] eq [format %.*g $digits $limit]} {
        incr digits
    }
    set text [format %.*g $digits $value]
    if {[string match *e+* $text] && abs($value) < 1e15} {
        set text [format %.0f $value]
    }
    return $text
}

proc amount {value unit {limit ""}} {
    return [string trim "[figure $value $limit] $unit"]
}

# One group's line: the value nearest its limit, or the spread of a row with no limit
proc describe {row netlist values} {
    set unit [dict get $row unit]
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min eq "" && $max eq ""} {
        if {[llength $values] == 1} {
            lassign [lindex $values 0] number where
            return "value [amount $number $unit] at $where ($netlist)  no limit"
        }
        lassign [lindex [lsort -real -decreasing -index 0 $values] 0] greatest high
        lassign [lindex [lsort -real -increasing -index 0 $values] 0] least low
        return "greatest [amount $greatest $unit] at $high  least [amount $least $unit] at $low ($netlist)  no limit"
    }

    set worst ""
    foreach pair $values {
        lassign $pair number where
        set limits {}
        if {$max ne ""} {
            lappend limits [list [expr {$max - $number}] max $max]
        }
        if {$min ne ""} {
            lappend limits [list [expr {$number - $min}] min $min]
        }
        set nearest [lindex [lsort -real -index 0 $limits] 0]
        if {$worst eq "" || [lindex $nearest 0] < [lindex $worst 0]} {
            set worst [list {*}$nearest $number $where]
        }
    }
    lassign $worst margin sense limit number where
    set line "worst [amount $number $unit $limit] at $where ($netlist)  $sense $limit  margin [figure $margin]"
    if {$margin < 0} {
        append line "  missed"
    }
    if {[dict get $row stretch]} {
        append line " (stretch row)"
    }
    return $line
}

proc main {arguments} {
    if {[llength $arguments] != 2} {
        stop "usage: tclsh tools/worst_corner.tcl VALUES.csv CONFIG.toml"
    }
    lassign $arguments values_path config_path
    set config [read_config $config_path]
    set groups [group_values [read_values $values_path] $config $values_path $config_path]

    set lines {}
    dict for {name row} [dict get $config rows] {
        set measured 0
        dict for {key values} $groups {
            lassign $key group netlist
            if {$group eq $name} {
                lappend lines $name [describe $row $netlist $values]
                set measured 1
            }
        }
        if {!$measured} {
            lappend lines $name "not measured"
        }
    }

    set width 0
    foreach {name text} $lines {
        set width [expr {max($width, [string length $name])}]
    }
    foreach {name text} $lines {
        puts [format "%-*s  %s" $width $name $text]
    }
}

main $argv
