# tools/ideal_check.tcl: the SNDR at each corner against the ideal loop's SQNR, on made-up values

source [file join $project tools ideal_check.tcl]

proc ideal_case {name} {
    global project
    return [file join $project tests cases ideal_check $name]
}

# values.csv with one corner's SNDR replaced
proc values_with {folder corner sndr} {
    set text [regsub -line "^sndr,$corner,\[^,\]*," [read_file [ideal_case values.csv]] "sndr,$corner,$sndr,"]
    set path [file join $folder values_$corner.csv]
    write_file $path $text
    return $path
}

# 81.9821 dB is the bound at every corner; the line names the corner that passes it
test ideal_check_bound {
    set folder [scratch ideal_check_bound]
    lassign [ideal_check::check [ideal_case values.csv] [ideal_case ideal.txt]] ok lines
    expect {$ok} "made-up values failed: $lines"
    foreach corner {tt ss ff} {
        foreach {sndr expected} {81.98 1 81.99 0} {
            lassign [ideal_check::check [values_with $folder $corner $sndr] [ideal_case ideal.txt]] ok lines
            expect {$ok == $expected} "$corner at $sndr dB: [lindex $lines end]"
            if {!$expected} {
                expect {[lsearch -glob $lines "ideal_check $corner: SNDR 81.99 dB * FAIL;*"] >= 0} "$corner: $lines"
            }
        }
    }
}

# the larger of the two ideal swings is the reference, whichever integrator holds it
test ideal_check_swing_reference {
    set folder [scratch ideal_check_swing]
    foreach {first second} {0.2614 0.1875 0.1875 0.2614} {
        set path [file join $folder ideal_$first.txt]
        write_file $path "ideal_sqnr_db = 81.9821\nideal_swing1_v = $first\nideal_swing2_v = $second\n"
        lassign [ideal_check::check [ideal_case values.csv] $path] ok lines
        expect {[string match "*swing 0.270 V against 0.261 V, 1.03 times" [lindex $lines 0]]} "$first $second: [lindex $lines 0]"
    }
}

test ideal_check_refused {
    set folder [scratch ideal_check_refused]
    set values [read_file [ideal_case values.csv]]
    set ideal [read_file [ideal_case ideal.txt]]
    foreach {name file text pattern} [list \
        no_corner values [string map {"sndr,ff,70.10,dB,layout\n" ""} $values] "*no sndr at ff" \
        no_swing values [string map {"integrator_swing,ss,0.2650,V,layout\n" ""} $values] "*no integrator_swing at ss" \
        garbled_value values [string map {"73.49" "73.4g"} $values] "*sndr at tt is not a number*" \
        no_header values [string map {"row,where,value,unit,netlist\n" ""} $values] "*signoff's header" \
        no_sqnr ideal [string map {"ideal_sqnr_db = 81.9821\n" ""} $ideal] "*no ideal_sqnr_db" \
        twice ideal "$ideal[lindex [split $ideal \n] 0]\n" "*ideal_sqnr_db twice" \
        garbled_ideal ideal [string map {"= 0.2614" "= O.2614"} $ideal] "*cannot read*" \
    ] {
        set values_path [ideal_case values.csv]
        set ideal_path [ideal_case ideal.txt]
        set path [file join $folder $name.txt]
        write_file $path $text
        if {$file eq "values"} {
            set values_path $path
        } else {
            set ideal_path $path
        }
        set status [catch {ideal_check::check $values_path $ideal_path} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
    set status [catch {ideal_check::check [file join $folder absent.csv] [ideal_case ideal.txt]} message]
    expect {$status == 1 && [string match "*cannot read*absent.csv" $message]} "absent gave: $message"
}
