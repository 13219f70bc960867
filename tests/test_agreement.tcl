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

# Magic holds 4 + 6 = 10 fF between A and B: the share kept must lie from 95% to 105%, so
# 9.6 and 10.4 fF pass, 9.4 and 10.6 fF fail
test agreement_coupling_limit {
    set folder [scratch agreement_coupling]
    foreach {farads ok line} {
        9.6e-15 1 "coupling g1 A-B: Magic 10.000 fF, reduced 9.600 fF, 96.0% pass"
        9.4e-15 0 "coupling g1 A-B: Magic 10.000 fF, reduced 9.400 fF, 94.0% FAIL"
        10.4e-15 1 "coupling g1 A-B: Magic 10.000 fF, reduced 10.400 fF, 104.0% pass"
        10.6e-15 0 "coupling g1 A-B: Magic 10.000 fF, reduced 10.600 fF, 106.0% FAIL"
        20e-15 0 "coupling g1 A-B: Magic 10.000 fF, reduced 20.000 fF, 200.0% FAIL"
    } {
        lassign [agreement::coupling [coupling_case $folder $farads] [agreement_case magic.spice]] verdict lines
        expect {$verdict == $ok} "$farads F gave: [lindex $lines end]"
        expect {$line in $lines} "$farads F lines: $lines"
        if {!$ok} {
            expect {[lindex $lines end] eq "coupling: FAIL, 1 of 2 devices keep a share of Magic's outside 95% to 105%"} \
                "verdict: [lindex $lines end]"
        }
    }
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
        same_file [agreement_case magic.spice] [agreement_case magic.spice] "*hold the same text*" \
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

# Inputs that bear the first lines that tools/reduce.tcl writes: the reduced netlist and the
# reference at the run's temperature
proc sp_pair {folder} {
    set reduced [file join $folder reduced.spice]
    write_file $reduced "[reduce::reduced_header sp4t {-40 27 125}]\n.subckt sp4t A\n.ends\n"
    set reference [file join $folder reference.spice]
    write_file $reference "[reduce::reference_header sp4t 125 sp4t.spice]\n.subckt sp4t A\nR1 A 0 1\n.ends\n"
    return [list $reduced $reference]
}

test agreement_sp_inputs {
    set folder [scratch agreement_sp_inputs]
    lassign [sp_pair $folder] reduced reference
    expect {[catch {agreement::sp_inputs $reduced $reference 125} message] == 0} "the pair was refused: $message"
}

# Refused before any simulation: a reference that is the project's own extraction, the
# reduced netlist as its own reference, a reference whose first line was changed or is of
# another temperature, a reduced netlist that is not ours, one netlist twice, missing models
test agreement_sp_refused {
    set folder [scratch agreement_sp_refused]
    lassign [sp_pair $folder] reduced reference
    set own [file join $folder own.spice]
    write_file $own "* sp4t, extracted by the project\n.subckt sp4t A\n.ends\n"
    set reduced_copy [file join $folder reduced_copy.spice]
    write_file $reduced_copy "[read_file $reduced]* a copy\n"
    set changed [file join $folder changed.spice]
    write_file $changed [string map {"written by tools/reduce.tcl" "written by hand"} [read_file $reference]]
    set at_27 [file join $folder at_27.spice]
    write_file $at_27 [string map {"network at 125 C" "network at 27 C"} [read_file $reference]]
    set copy [file join $folder copy.spice]
    file copy -force $reference $copy
    set models [agreement_case figures.log]
    foreach {name arguments pattern} [list \
        own_reference [list $models $reduced $own] "*is no conversion of Magic's network*" \
        reduced_as_reference [list $models $reduced $reduced_copy] "*is no conversion of Magic's network*" \
        header_changed [list $models $reduced $changed] "*is no conversion of Magic's network at 125 C*" \
        other_temperature [list $models $reduced $at_27] "*is no conversion of Magic's network at 125 C*" \
        not_reduced [list $models $changed $reference] "*is no reduced netlist*" \
        same_file [list $models $reference $reference] "*hold the same text*" \
        same_text [list $models $copy $reference] "*hold the same text*" \
        no_models [list [file join $folder absent.spice] $reduced $reference] "*cannot read*absent.spice" \
    ] {
        set status [catch {agreement::sp {*}$arguments 125 1.62 $folder} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
}

# The issue's own case: the reduced netlist passed as its own reference
test agreement_sp_reduced_twice {
    set folder [scratch agreement_sp_twice]
    lassign [sp_pair $folder] reduced reference
    set status [catch {agreement::sp [agreement_case figures.log] $reduced $reduced 125 1.62 $folder} message]
    expect {$status == 1 && [string match "*hold the same text*" $message]} "gave: $message"
}
