# tools/worst_corner.tcl on the configuration and CSV files in tests/cases/worst_corner

proc worst_case {name} {
    global project
    return [file join $project tests cases worst_corner $name]
}

# Runs the tool on a CSV and a configuration of the cases, or on paths given whole
proc worst_run {values {config config.toml}} {
    global project
    if {[file pathtype $values] eq "relative"} {
        set values [worst_case $values]
    }
    if {[file pathtype $config] eq "relative"} {
        set config [worst_case $config]
    }
    return [run_command tclsh [file join $project tools worst_corner.tcl] $values $config]
}

# The line of one row and netlist
proc worst_line {output row {netlist layout}} {
    return [lsearch -inline -glob [split $output \n] "$row *($netlist)*"]
}

# Each failure exits 2 with one message that names the fault
proc worst_refused {code output pattern} {
    expect {$code == 2} "exit $code, not 2: $output"
    expect {[string match "worst_corner: $pattern" $output]} "message: $output"
}

test worst_corner_reads {
    lassign [worst_run good.csv] code output
    expect {$code == 0} "exit $code: $output"
    foreach {row pattern} {
        loss "loss * worst 1.12 dB at ss temp=125 (layout)  max 1.5  margin 0.38"
        isolation "isolation * worst 26.1 dB at ss temp=125 vdd=2.0 (layout)  min 20  margin 6.1"
        bias "bias * worst 10.8 uA at ss (layout)  min 10  margin 0.8"
        spread "spread * greatest 1.12 dB at ss  least 0.55 dB at ff (layout)  no limit"
        offset_sigma "offset_sigma * value 1.277 mV at tt, sigma of 30 samples (layout)  no limit"
    } {
        set line [worst_line $output $row]
        expect {[string match $pattern $line]} "$row: $line"
    }
    expect {[lsearch -glob [split $output \n] "settling *not measured"] >= 0} "settling is not listed as not measured"
    expect {![string match *missed* $output]} "a row is missed: $output"
}

# signoff writes its CSV with CR LF line ends
test worst_corner_crlf {
    set folder [scratch worst_corner_crlf]
    set values [file join $folder values.csv]
    write_file $values [string map {\n \r\n} [read_file [worst_case good.csv]]]
    lassign [worst_run $values] code output
    lassign [worst_run good.csv] expected_code expected
    expect {$code == 0 && $output eq $expected} "exit $code: $output"
}

# The larger of two loss values and the smaller of two isolation values, in either order
test worst_corner_order {
    foreach {values loss isolation} {
        larger_first.csv "tt temp=-40" "tt temp=125 vdd=1.6"
        larger_second.csv "ff temp=125" "ss temp=125 vdd=2.0"
    } {
        lassign [worst_run $values] code output
        expect {$code == 0} "$values: exit $code: $output"
        set line [worst_line $output loss]
        expect {[string match "* worst 1.31 dB at $loss (layout)  max 1.5  margin 0.19" $line]} "$values: $line"
        set line [worst_line $output isolation]
        expect {[string match "* worst 22.4 dB at $isolation (layout)  min 20  margin 2.4" $line]} "$values: $line"
        set line [worst_line $output bias]
        expect {[string match "* worst 18.9 uA at ff (layout)  max 20  margin 1.1" $line]} "$values: $line"
    }
}

# 0.0001 dB and 0.001 dB either side of the loss and isolation limits
test worst_corner_limit_edges {
    lassign [worst_run just_past.csv] code output
    expect {$code == 0} "just past: exit $code: $output"
    set line [worst_line $output loss]
    expect {[string match "* worst 1.5001 dB at ss temp=125 (layout)  max 1.5  margin -0.0001  missed" $line]} "just past: $line"
    set line [worst_line $output isolation]
    expect {[string match "* worst 19.999 dB at ss temp=125 vdd=2.0 (layout)  min 20  margin -0.001  missed" $line]} "just past: $line"

    lassign [worst_run just_inside.csv] code output
    expect {$code == 0} "just inside: exit $code: $output"
    set line [worst_line $output loss]
    expect {[string match "* worst 1.4999 dB at ss temp=125 (layout)  max 1.5  margin 0.0001" $line]} "just inside: $line"
    set line [worst_line $output isolation]
    expect {[string match "* worst 20.001 dB at ss temp=125 vdd=2.0 (layout)  min 20  margin 0.001" $line]} "just inside: $line"
}

test worst_corner_netlists {
    lassign [worst_run netlists.csv] code output
    expect {$code == 0} "exit $code: $output"
    set line [worst_line $output loss layout]
    expect {[string match "* worst 1.12 dB at ss temp=125 (layout) *" $line]} "layout: $line"
    set line [worst_line $output loss schematic]
    expect {[string match "* worst 1.34 dB at tt temp=125 (schematic) *" $line]} "schematic: $line"
}

test worst_corner_missing_point {
    lassign [worst_run missing_point.csv] code output
    worst_refused $code $output "*missing_point.csv: loss (layout) has no value at ss temp=125"
}

test worst_corner_csv_refused {
    foreach {values pattern} {
        garbled_value.csv "*garbled_value.csv line 6: value 0.5o5 of loss is not a number"
        garbled_line.csv "*garbled_line.csv line 14 is garbled: *"
        no_header.csv "*no_header.csv does not begin with the header row,where,value,unit,netlist"
        no_values.csv "*no_values.csv holds no values"
        no_such.csv "cannot read *no_such.csv"
        unknown_row.csv "*unknown_row.csv line 19: row gain is in no \\\[\\\[spec\\\]\\\] of *config.toml"
        wrong_unit.csv "*wrong_unit.csv line 9: bias is in \"mA\", but its row gives \"uA\""
        stray_point.csv "*stray_point.csv: loss (layout) has a value at tt temp=27, which is none of its points"
        sample_elsewhere.csv "*sample_elsewhere.csv: offset_sigma (layout) has no value at a corner of tt, ss, ff"
    } {
        lassign [worst_run $values] code output
        worst_refused $code $output $pattern
    }
}

test worst_corner_config_refused {
    lassign [worst_run good.csv no_include.toml] code output
    worst_refused $code $output "*no_include.toml includes tests/cases/worst_corner/no_such.limits.toml, which cannot be read"
    lassign [worst_run good.csv no_such.toml] code output
    worst_refused $code $output "cannot read *no_such.toml"

    set folder [scratch worst_corner_config]
    set include "include = \"tests/cases/worst_corner/limits.toml\"\n"
    foreach {name text pattern} {
        garbled "\[\[spec\]\]\nname = \"isolation\"\nmin = 20o\n" "*garbled.toml line 5: unexpected text: o"
        corner "\[\[spec\]\]\nname = \"isolation\"\nmin = 20\nunit = \"dB\"\ncorners = \[\"sf\"\]\n" "row isolation names corner sf, which no *"
        dotted "\[\[spec\]\]\nname = \"isolation\"\nmin = 20\nat.temp = \[125\]\n" "*dotted.toml line 6: dotted key at. is not read here*"
    } {
        set config [file join $folder $name.toml]
        write_file $config "$include\n$text"
        lassign [worst_run good.csv $config] code output
        worst_refused $code $output $pattern
    }
}

test worst_corner_usage {
    global project
    lassign [run_command tclsh [file join $project tools worst_corner.tcl] [worst_case good.csv]] code output
    worst_refused $code $output "usage: *"
}
