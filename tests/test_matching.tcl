# The pair and mirror benches on the emitted netlists, with the kit's models in ngspice

# A bench made runnable outside signoff: its title, the kit's models at a section, the
# supply, the cell's netlist, then the rest of the deck with any changes applied
proc bench_deck {bench section cell {changes {}} {seed ""}} {
    global project env
    set lines [split [read_file [file join $project benches $bench]] \n]
    set deck [lindex $lines 0]\n
    if {$seed ne ""} {
        append deck ".option seed=$seed\n"
    }
    append deck ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $section\n"
    append deck ".param vdd=1.8\n"
    append deck ".include [file join $project build netlist $cell.spice]\n"
    set rest [join [lrange $lines 1 end] \n]
    foreach {from to} $changes {
        if {[string first $from $rest] < 0} {
            error "$bench has no line '$from' to change"
        }
        set rest [string map [list $from $to] $rest]
    }
    return $deck$rest
}

proc bench_value {values name} {
    if {![dict exists $values $name]} {
        error "the bench printed no $name"
    }
    return [dict get $values $name]
}

# vos_mv is the voltage of G1 over G2 that balances the pair. With 5 mV more in series with
# G1 at the cell, the bench must take 5 mV off G1's drive, with or without mismatch.
set offset_pin {Xpair d1 d2 g1 g2 s b matched_pair_big}
set offset_shifted "Vextra g1pin g1 5m\nXpair d1 d2 g1pin g2 s b matched_pair_big"
foreach {name section seed} {nominal tt "" sample tt_mm 11} {
    test pair_offset_sense_$name [format {
        set plain [run_ngspice [scratch offset_plain_%1$s] [bench_deck pair_offset.sp %2$s matched_pair_big {} %3$s]]
        set shifted [run_ngspice [scratch offset_shifted_%1$s] \
            [bench_deck pair_offset.sp %2$s matched_pair_big [list $offset_pin $offset_shifted] %3$s]]
        set change [expr {[bench_value $shifted vos_mv] - [bench_value $plain vos_mv]}]
        expect {abs($change + 5.0) < 0.1} "5 mV in series with G1 moved vos_mv by $change mV, not -5.0"
    } $name $section [list $seed]]
}

# The sample above does hold an offset, so the sense test is not run on a zero
test pair_offset_sample_differs {
    set values [run_ngspice [scratch offset_plain_sample] [bench_deck pair_offset.sp tt_mm matched_pair_big {} 11]]
    expect {abs([bench_value $values vos_mv]) > 0.1} "the mismatch sample has no offset"
}

# With no mismatch the mirror gives 4 x Iin within 1% when OUT sits at IN, and the output
# current rises a little with the output voltage: from a third to two thirds of the supply
# by under 10% in all
proc mirror_faults {values} {
    set error [bench_value $values ratio_err_pct]
    set low [bench_value $values ratio_err_low_pct]
    set high [bench_value $values ratio_err_high_pct]
    set faults {}
    if {abs($error) >= 1.0} {
        lappend faults "ratio error $error % at OUT = IN"
    }
    if {!($low < $error && $error < $high)} {
        lappend faults "output current does not rise with OUT: $low, $error, $high %"
    }
    if {$high - $low >= 10.0} {
        lappend faults "drift from a third to two thirds of the supply is [expr {$high - $low}] %"
    }
    return $faults
}

test mirror_ratio_nominal {
    set values [run_ngspice [scratch mirror_nominal] [bench_deck mirror_ratio.sp tt current_mirror_big]]
    set faults [mirror_faults $values]
    expect {$faults eq ""} [join $faults "; "]
}

# A mirror whose diode sits on the output instead of the input fails the same check
test mirror_ratio_wrong_diode {
    global project
    set folder [scratch mirror_wrong_diode]
    set netlist [read_file [file join $project build netlist current_mirror_big.spice]]
    set wrong [string map {"XIN IN IN S B" "XIN IN OUT S B" "XOUT OUT IN S B" "XOUT OUT OUT S B"} $netlist]
    expect {$wrong ne $netlist} "the netlist has no diode to move"
    write_file [file join $folder wrong.spice] $wrong
    set deck [string map [list [file join $project build netlist current_mirror_big.spice] \
        [file join $folder wrong.spice]] [bench_deck mirror_ratio.sp tt current_mirror_big]]
    set faults [mirror_faults [run_ngspice $folder $deck]]
    expect {$faults ne ""} "a mirror with its diode on the output passed"
}
