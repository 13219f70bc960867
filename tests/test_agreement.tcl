# tools/agreement.tcl: the coupling comparison and the sp comparison on made-up inputs; the
# run on the switch itself is make agreement

source [file join $project tools agreement.tcl]

proc agreement_case {name} {
    global project
    return [file join $project tests cases agreement $name]
}

# The reduced case with the capacitance across the first device set to the given farads
proc coupling_case {folder farads {drop ""}} {
    set lines {}
    foreach line [split [read_file [agreement_case reduced.spice]] \n] {
        if {[string match "C1 *" $line]} {
            set line "C1 A__g1 B__g1 $farads"
        }
        if {$drop ne "" && [string match $drop $line]} {
            continue
        }
        lappend lines $line
    }
    set path [file join $folder reduced_$farads.spice]
    write_file $path [join $lines \n]
    return $path
}

# Magic holds 4 + 6 = 10 fF between A and B: 9.6 fF keeps 96% and passes, 9.4 fF fails
test agreement_coupling_limit {
    set folder [scratch agreement_coupling]
    lassign [agreement::coupling [coupling_case $folder 9.6e-15] [agreement_case magic.spice]] ok lines
    expect {$ok} "96% failed: $lines"
    expect {"coupling g1 A-B: Magic 10.000 fF, reduced 9.600 fF, 96.0% pass" in $lines} "lines: $lines"
    lassign [agreement::coupling [coupling_case $folder 9.4e-15] [agreement_case magic.spice]] ok lines
    expect {!$ok} "94% passed: $lines"
    expect {[lindex $lines end] eq "coupling: FAIL, 1 of 2 devices keep under 95% of Magic's"} "verdict: [lindex $lines end]"
}

test agreement_coupling_refused {
    set folder [scratch agreement_refused]
    set garbled [file join $folder garbled.spice]
    write_file $garbled [string map {"C2 B__g2 C__g2 20e-15" "C2 B__g2 C__g2 2Oe-15"} [read_file [agreement_case reduced.spice]]]
    set own [file join $folder own.spice]
    write_file $own [string map {"extracted by Magic" "extracted by the project"} [read_file [agreement_case magic.spice]]]
    foreach {name reduced magic pattern} [list \
        no_device [coupling_case $folder 9.6e-15 "X1 *"] [agreement_case magic.spice] "*has no device of gate g2*" \
        garbled $garbled [agreement_case magic.spice] "*cannot read the capacitor 'C2 B__g2 C__g2 2Oe-15'" \
        no_reduced [file join $folder absent.spice] [agreement_case magic.spice] "*cannot read*absent.spice" \
        not_magic [agreement_case reduced.spice] $own "*is not Magic's extraction*" \
    ] {
        set status [catch {agreement::coupling $reduced $magic} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
}

proc figures {il iso s11} {
    return [dict create il_db $il iso_db $iso s11_db $s11]
}

# 0.05 dB is the limit in either direction, and the largest of the three gaps is named
# whichever figure holds it
test agreement_sp_limit {
    set reference [figures 1.0 22.0 -12.0]
    foreach {reduced ok} [list [figures 1.0499 22.0 -12.0] 1 [figures 1.0501 22.0 -12.0] 0 \
            [figures 0.9501 22.0 -12.0] 1 [figures 0.9499 22.0 -12.0] 0 \
            [figures 1.0 22.0 -11.9499] 0 [figures 1.0 21.9499 -12.0] 0] {
        lassign [agreement::compare $reduced $reference] verdict lines
        expect {$verdict == $ok} "[dict get $reduced il_db] [dict get $reduced iso_db] [dict get $reduced s11_db]: [lindex $lines end]"
    }
}

test agreement_sp_worst_both_orders {
    set reference [figures 1.0 22.0 -12.0]
    foreach {reduced worst ok} [list [figures 1.03 22.06 -12.0] iso_db 0 [figures 1.06 22.03 -12.0] il_db 0 \
            [figures 1.01 22.04 -12.0] iso_db 1 [figures 1.04 22.01 -12.0] il_db 1] {
        lassign [agreement::compare $reduced $reference] verdict lines
        expect {$verdict == $ok} "verdict: [lindex $lines end]"
        expect {[string match "*largest gap 0.0?00 dB in $worst *" [lindex $lines end]]} "worst: [lindex $lines end]"
    }
}

test agreement_sp_figures {
    set found [agreement::read_figures [agreement_case figures.log]]
    expect {[dict get $found il_db] == 1.38303 && [dict get $found s11_db] == -11.6529} "read: $found"
    foreach {name pattern} {
        no_iso.log "*prints no iso_db"
        garbled.log "*il_db is not a number: 1.383O3"
        twice.log "*prints s11_db twice"
        absent.log "*cannot read*absent.log"
    } {
        set status [catch {agreement::read_figures [agreement_case $name]} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
}

# Refused before any simulation: a reference that is the project's own extraction, a reduced
# netlist that is not ours, missing models
test agreement_sp_refused {
    set folder [scratch agreement_sp_refused]
    set own [file join $folder own.spice]
    write_file $own "* sp4t, extracted by the project\n.subckt sp4t A\n.ends\n"
    set magic [file join $folder magic.spice]
    write_file $magic "* sp4t, Magic's rc network at 125 C with the kit's junction capacitance: made up for the test\n"
    set models [agreement_case figures.log]
    foreach {name arguments pattern} [list \
        own_reference [list $models [agreement_case reduced.spice] $own] "*is no conversion of Magic's network*" \
        not_reduced [list $models $magic $magic] "*is no reduced netlist*" \
        no_models [list [file join $folder absent.spice] [agreement_case reduced.spice] $magic] "*cannot read*absent.spice" \
    ] {
        set status [catch {agreement::sp {*}$arguments 125 1.62 $folder} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
}
