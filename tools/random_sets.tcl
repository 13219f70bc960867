#!/usr/bin/env tclsh
# Random legal parameter sets of the primitives, judged for DRC and LVS: tclsh tools/random_sets.tcl SEED COUNT ?PRIMITIVE?

set project [file dirname [file dirname [file normalize [info script]]]]
set primitives {switch_stack ptap_ring dnw_ring matched_pair current_mirror mim_array}

proc stop {message} {
    puts stderr "random_sets: $message"
    exit 2
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {[catch {package require json}]} {
    stop "tcllib's json package is missing (Debian package tcllib)"
}

proc json_read {path} {
    return [json::json2dict [read_text $path]]
}

# arguments and tools
lassign $argv seed count only
if {[llength $argv] < 2 || [llength $argv] > 3
    || ![string is integer -strict $seed] || ![string is integer -strict $count] || $count < 1} {
    stop "usage: tclsh tools/random_sets.tcl SEED COUNT ?PRIMITIVE?"
}
set label seed$seed
if {$only ne ""} {
    if {$only ni $primitives} {
        stop "no primitive $only; choose one of $primitives"
    }
    set primitives [list $only]
    append label _$only
}
foreach tool {magic signoff} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not installed"
    }
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file readable $magicrc]} {
    stop "$magicrc is missing"
}

cd $project
set out build/random/$label
file delete -force $out
file mkdir $out

# draw and build in one Magic
set started [clock milliseconds]
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc tools/random_draw.tcl $seed $count $out {*}$primitives \
        < /dev/null >& $out/magic.out}]} {
    stop "Magic failed, see $out/magic.out"
}
set magic_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set drawn [file join $out drawn.tcl]
if {![file readable $drawn] || [lindex [split [string trim [read_text $drawn]] \n] end] ne "end"} {
    stop "Magic stopped before the last set, see $out/magic.out"
}

set records {}
set cells {}
foreach line [split [string trim [read_text $drawn]] \n] {
    if {$line eq "end"} {
        continue
    }
    lassign $line outcome primitive name parameters message
    if {$outcome eq "accepted"} {
        foreach file [list mag/$name.mag gds/$name.gds netlist/$name.spice] {
            if {![file exists [file join $out $file]]} {
                set outcome broken
                set message "accepted, but $file was not written"
            }
        }
    }
    if {$outcome eq "accepted"} {
        lappend cells $name
    }
    lappend records [list $outcome $primitive $name $parameters $message]
}

# sign-off of the accepted cells
set config build/random/$label.toml
set signoff_name random_$label
set quoted [lmap cell $cells {format {"%s"} $cell}]
write_text $config [join [list \
    {include = "signoff/primitives.limits.toml"} \
    "name = \"$signoff_name\"" \
    "" \
    {[library]} \
    "cells = \[[join $quoted {, }]\]" \
    "layout = \"$out/gds/{cell}.gds\"" \
    "schematic = \"$out/netlist/{cell}.spice\""] \n]\n

set verdicts {}
set signoff_seconds 0.0
if {$cells ne ""} {
    set report build/signoff/$signoff_name/report.json
    file delete -force [file dirname $report]
    set started [clock milliseconds]
    set status [catch {exec signoff run $config --only drc,lvs -v < /dev/null >& $out/signoff.out} message options]
    set signoff_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    if {$code ni {0 1}} {
        stop "signoff run $config ended with $code, see $out/signoff.out"
    }
    if {![file readable $report] || [catch {json_read $report} result]} {
        stop "signoff wrote no readable $report, see $out/signoff.out"
    }
    foreach check {drc lvs} {
        if {![dict exists $result checks $check items]} {
            stop "$report has no $check check"
        }
        foreach cell $cells {
            set seen 0
            set faults {}
            foreach item [dict get $result checks $check items] {
                set item_name [dict get $item name]
                if {$item_name ne $cell && ![string match $cell/* $item_name]} {
                    continue
                }
                set seen 1
                if {[dict get $item status] ne "pass"} {
                    set rule [string range $item_name [string length $cell/] end]
                    set where [string trim "$check $rule"]
                    if {[dict get $item status] eq "error"} {
                        append where " error"
                    }
                    lappend faults "$where: [dict get $item text]"
                }
            }
            if {!$seen} {
                stop "$report has no $check item for $cell"
            }
            dict lappend verdicts $cell {*}$faults
        }
    }
}

# one line a set, then the scores
set total_clean 0
set total_accepted 0
set total_refused 0
set scores {}
foreach primitive $primitives {
    set clean 0
    set accepted 0
    set refused 0
    foreach record $records {
        lassign $record outcome owner name parameters message
        if {$owner ne $primitive} {
            continue
        }
        switch -- $outcome {
            refused {
                incr refused
                puts "refused $parameters: $message"
            }
            capped {
                puts "random_sets: seed $seed $primitive: draws capped, $message"
            }
            broken {
                incr accepted
                puts "$name $parameters: fail, not drawn: $message"
            }
            accepted {
                incr accepted
                set faults [dict get $verdicts $name]
                if {$faults eq ""} {
                    incr clean
                    puts "$name $parameters: pass"
                } else {
                    puts "$name $parameters: fail, [join $faults {; }]"
                }
            }
        }
    }
    lappend scores "random_sets: seed $seed $primitive: $clean of $accepted accepted sets clean ($refused refused)"
    incr total_clean $clean
    incr total_accepted $accepted
    incr total_refused $refused
}
puts [join $scores \n]
puts [format "random_sets: seed %d: Magic %.0f s, signoff %.0f s" $seed $magic_seconds $signoff_seconds]
puts "random_sets: seed $seed: $total_clean of $total_accepted accepted sets clean ($total_refused refused)"
exit 0
