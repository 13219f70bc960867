# benches/fft.py, the sndr bench's post-processor, on records with known answers

proc fft_script {} {
    global project
    return [file join $project benches fft.py]
}

proc fft_case {name} {
    global project
    return [file join $project tests cases fft $name]
}

proc run_fft {script args} {
    return [run_command python3 $script {*}$args]
}

# A sum of tones {cycles amplitude phase} in wrdata's format, one line a 26 MHz period
proc fft_record {path periods tones} {
    set pi [expr {acos(-1)}]
    set lines {}
    for {set n 0} {$n < $periods} {incr n} {
        set value 0.0
        foreach tone $tones {
            lassign $tone cycles amplitude phase
            set value [expr {$value + $amplitude * sin(2 * $pi * $cycles * $n / $periods + $phase)}]
        }
        lappend lines [format " %.14e  %.15e" [expr {$n / 26e6}] $value]
    }
    write_file $path [join $lines \n]\n
    return $path
}

# Fixed-seed linear congruential generator, so that every run writes the same record
proc fft_phases {count seed} {
    set pi [expr {acos(-1)}]
    set phases {}
    for {set i 0} {$i < $count} {incr i} {
        set seed [expr {(1664525 * $seed + 1013904223) % 4294967296}]
        lappend phases [expr {2 * $pi * $seed / 4294967296.0}]
    }
    return $phases
}

proc fft_tones {bins amplitude seed} {
    lmap bin $bins phase [fft_phases [llength $bins] $seed] {list $bin $amplitude $phase}
}

# A figure printed by fft.py, which must be a number
proc fft_figure {output name} {
    set value [printed $output $name]
    if {![string is double -strict $value]} {
        error "no $name: $output"
    }
    return $value
}

# Known noise and a third harmonic, all sines of 0.5 at bin 5. Each noise tone sits three bins
# from the next, because Hann spreads a tone over its bin +/- 1 and neighbours would add by
# their phases. Power is amplitude squared, and the noise sum is scaled by top / noise bins.
#   a: 8192 periods, band bins 3 to 31, 24 noise bins (3 to 31 less 3 to 7). Tones of 1e-3 at
#      9, 12, 18, 21, 24, 27, 30 and 3e-3 at 15: noise 7e-6 + 9e-6 = 1.6e-5, so
#      10 log10(0.25 / (1.6e-5 x 31/24)) = 40.827 dB
#   b: as a with tones of 1e-4 and 1e-3 at 15: 7e-8 + 1e-6 = 1.07e-6, 52.574 dB
#   c: 4096 periods, band bins 3 to 15, 8 noise bins. Tones of 3e-4 at 9 and 12 and 2e-3 at
#      15, the top bin, which loses a sixth of its power to bin 16 (Hann's 1/16 of 3/8):
#      1.8e-7 + 5/6 x 4e-6 = 3.5133e-6, so 10 log10(0.25 / (3.5133e-6 x 15/8)) = 45.792 dB
# Every case reads -6.021 dBFS.
proc fft_hand_cases {} {
    set bins {9 12 18 21 24 27 30}
    list \
        a 8192 [list {5 0.5 0} [list 15 3e-3 1.1] {*}[fft_tones $bins 1e-3 1]] 40.827 24 \
        b 8192 [list {5 0.5 0} [list 15 1e-3 1.1] {*}[fft_tones $bins 1e-4 1]] 52.574 24 \
        c 4096 [list {5 0.5 0} [list 15 2e-3 2.3] {*}[fft_tones {9 12} 3e-4 7]] 45.792 8
}

# What SCRIPT gets wrong on the hand cases, or nothing
proc fft_hand_misses {script folder} {
    set misses {}
    foreach {name periods tones expected count} [fft_hand_cases] {
        set path [fft_record [file join $folder $name.txt] $periods $tones]
        lassign [run_fft $script $path --periods $periods --cycles 5 --osr 130] code output
        if {$code != 0 || [catch {
            set sndr [fft_figure $output sndr_db]
            set dbfs [fft_figure $output signal_dbfs]
            set bins [fft_figure $output noise_bins]
        }]} {
            lappend misses "$name: exit $code, [string trim $output]"
            continue
        }
        if {abs($sndr - $expected) > 0.1} {
            lappend misses "$name: sndr_db $sndr, worked out $expected"
        }
        if {abs($dbfs + 6.021) > 0.01} {
            lappend misses "$name: signal_dbfs $dbfs, worked out -6.021"
        }
        if {$bins != $count} {
            lappend misses "$name: noise_bins $bins, worked out $count"
        }
    }
    return $misses
}

test fft_hand {
    set misses [fft_hand_misses [fft_script] [scratch fft_hand]]
    expect {$misses eq ""} [join $misses "; "]
}

# Refused with a message like PATTERN and no figure
proc fft_refused {name result pattern} {
    lassign $result code output
    expect {$code != 0} "$name: exit 0, $output"
    expect {[printed $output sndr_db] eq ""} "$name: printed sndr_db: $output"
    expect {[string match $pattern $output]} "$name gave: $output"
}

# A sine one bin off its --cycles, and one half a bin off, which puts about -34 dB in bin 8.
# Coherent, with 1e-4 at bin 11: 10 log10(0.25 / (1e-8 x 15/8)) = 71.249 dB.
test fft_off_coherence {
    set folder [scratch fft_off_coherence]
    set one [fft_record [file join $folder one_bin.txt] 4096 {{6 0.5 0} {11 1e-4 0.4}}]
    set half [fft_record [file join $folder half_bin.txt] 4096 {{5.5 0.5 0} {11 1e-4 0.4}}]
    set good [fft_record [file join $folder good.txt] 4096 {{5 0.5 0} {11 1e-4 0.4}}]
    lassign [run_fft [fft_script] $good --periods 4096 --cycles 5 --osr 130] code output
    expect {$code == 0 && abs([fft_figure $output sndr_db] - 71.249) <= 0.1} "the coherent sine: exit $code, $output"
    fft_refused one_bin [run_fft [fft_script] $one --periods 4096 --cycles 5 --osr 130] \
        "*the strongest in-band bin is 6, not the signal's 5*"
    fft_refused half_bin [run_fft [fft_script] $half --periods 4096 --cycles 5 --osr 130] \
        "*the signal is not coherent: bin 8 holds -*"
}

# A spur of 0.4 against a signal of 0.5 at bin 13 of 8192, below (bin 6) and above (bin 22).
# 24 noise bins (3 to 31 less 11 to 15): 10 log10(0.25 / (0.16 x 31/24)) = 0.828 dB. With the
# two amplitudes swapped the spur is the strongest bin.
test fft_strongest_bin {
    set folder [scratch fft_strongest_bin]
    foreach spur {6 22} {
        set path [fft_record [file join $folder weak_$spur.txt] 8192 [list {13 0.5 0} [list $spur 0.4 0.7]]]
        lassign [run_fft [fft_script] $path --periods 8192 --cycles 13 --osr 130] code output
        expect {$code == 0} "spur at $spur under the signal: exit $code, $output"
        set sndr [fft_figure $output sndr_db]
        expect {abs($sndr - 0.828) <= 0.1} "spur at $spur under the signal: sndr_db $sndr, worked out 0.828"

        set path [fft_record [file join $folder strong_$spur.txt] 8192 [list {13 0.4 0} [list $spur 0.5 0.7]]]
        fft_refused "spur at $spur over the signal" [run_fft [fft_script] $path --periods 8192 --cycles 13 --osr 130] \
            "*the strongest in-band bin is $spur, not the signal's 13*"
    }
}

# ngspice's own wrdata lines (tests/cases/fft/ngspice_sine.sp), 64 periods at OSR 4: band bins 3
# to 8, and bin 8 alone is noise. Its tone of 0.5 mV keeps 2/3 of its power in bin 8, so
# 10 log10(0.25 / (2.5e-7 x 2/3 x 8)) = 52.730 dB. In the spectrum bin 5 holds 2/3 of the
# signal (-1.761 dB), bins 4 and 6 a sixth each (-7.782 dB), bin 8 1e-6 x 2/3 (-61.761 dB).
test fft_ngspice_record {
    set folder [scratch fft_ngspice_record]
    set spectrum [file join $folder spectrum.txt]
    lassign [run_fft [fft_script] [fft_case ngspice_sine.txt] --periods 64 --cycles 5 --osr 4 --spectrum $spectrum] code output
    expect {$code == 0} "exit $code, $output"
    set sndr [fft_figure $output sndr_db]
    expect {abs($sndr - 52.730) <= 0.1} "sndr_db $sndr, worked out 52.730"
    expect {[fft_figure $output noise_bins] == 1} "noise_bins: $output"

    set lines [split [string trim [read_file $spectrum]] \n]
    expect {[llength $lines] == 34} "spectrum holds [llength $lines] lines, not a header and bins 0 to 32"
    foreach {bin expected} {4 -7.782 5 -1.761 6 -7.782 8 -61.761} {
        lassign [lindex $lines [expr {$bin + 1}]] number frequency level
        expect {$number == $bin && abs($frequency - $bin / 64.0) < 1e-8} "spectrum line: [lindex $lines [expr {$bin + 1}]]"
        expect {abs($level - $expected) <= 0.01} "bin $bin at $level dB, worked out $expected"
    }
}

# Damaged copies of the ngspice record, each against the record as it stands
test fft_record_refused {
    set folder [scratch fft_record_refused]
    set lines [split [string trimright [read_file [fft_case ngspice_sine.txt]] \n] \n]
    set arguments {--periods 64 --cycles 5 --osr 4}

    set trailing [file join $folder trailing.txt]
    write_file $trailing "[join $lines \n]\n\n\n"
    lassign [run_fft [fft_script] $trailing {*}$arguments] code output
    expect {$code == 0 && abs([fft_figure $output sndr_db] - 52.730) <= 0.1} "blank lines at the end: exit $code, $output"

    lassign [lindex $lines 29] time value
    set late [format " %.15e  %s" [expr {$time + 0.5 / 26e6}] $value]
    set cases [list \
        short [lrange $lines 0 end-1] "*holds 63 lines, not the 64 periods*" \
        long [concat $lines [list " 2.500000000000000e-06  0.000000000000000e+00"]] "*holds 65 lines, not the 64 periods*" \
        letter [lreplace $lines 9 9 [string map {e-01 e-O1} [lindex $lines 9]]] "*line 10 is not a time and a value*" \
        one_column [lreplace $lines 19 19 [lindex [lindex $lines 19] 0]] "*line 20 is not a time and a value*" \
        blank [lreplace $lines 39 39 ""] "*line 40 is not a time and a value*" \
        time_jump [lreplace $lines 29 29 $late] "*line 30: time step*"]
    foreach {name text pattern} $cases {
        set path [file join $folder $name.txt]
        write_file $path "[join $text \n]\n"
        fft_refused $name [run_fft [fft_script] $path {*}$arguments] $pattern
    }
    fft_refused missing [run_fft [fft_script] [file join $folder absent.txt] {*}$arguments] "*cannot read*absent.txt*"
}

# The ideal loop's bits from design/dsm_sizing.tcl: a value of 0.9995 reads as 1, one of 0.5 is
# refused
test fft_bits_refused {
    global project
    set folder [scratch fft_bits_refused]
    set path [file join $folder bits.txt]
    lassign [run_command tclsh [file join $project design dsm_sizing.tcl] -bits $path] code output
    expect {$code == 0} "dsm_sizing -bits: exit $code, $output"
    set lines [split [string trimright [read_file $path] \n] \n]
    set arguments {--periods 4096 --cycles 5 --osr 130 --bits}
    lassign [run_fft [fft_script] $path {*}$arguments] code output
    expect {$code == 0} "the ideal loop's bits: exit $code, $output"
    set sndr [fft_figure $output sndr_db]

    set index [lsearch -glob $lines "*1.000000000000000e+00"]
    set near [file join $folder near.txt]
    write_file $near "[join [lreplace $lines $index $index [string map {1.000000000000000e+00 9.995e-01} [lindex $lines $index]]] \n]\n"
    lassign [run_fft [fft_script] $near {*}$arguments] code output
    expect {$code == 0 && [fft_figure $output sndr_db] == $sndr} "0.9995 on line [expr {$index + 1}]: exit $code, $output"

    lassign [lindex $lines 99] time
    set half [file join $folder half.txt]
    write_file $half "[join [lreplace $lines 99 99 " $time  5.000000000000000e-01"] \n]\n"
    fft_refused half_bit [run_fft [fft_script] $half {*}$arguments] "*line 100: 5.000000000000000e-01 is not a bit*"
}

test fft_arguments_refused {
    set record [fft_case ngspice_sine.txt]
    foreach {name arguments pattern} {
        no_periods {--cycles 5 --osr 4} "*required*--periods*"
        no_osr {--periods 64 --cycles 5} "*required*--osr*"
        low_cycles {--periods 64 --cycles 4 --osr 4} "*--cycles 4 is outside 5 to 5*"
        high_cycles {--periods 64 --cycles 6 --osr 4} "*--cycles 6 is outside 5 to 5*"
        past_band {--periods 4096 --cycles 13 --osr 130} "*--cycles 13 is outside 5 to 12*"
        zero_osr {--periods 64 --cycles 5 --osr 0} "*--osr 0 is under 1*"
        text_periods {--periods 64x --cycles 5 --osr 4} "*--periods*invalid int*"
    } {
        fft_refused $name [run_fft [fft_script] $record {*}$arguments] $pattern
    }
}

# The planted bugs of tests/faults on a copy of fft.py: each must miss a hand case
foreach fault {fft_window_twice fft_band_half fft_signal_as_noise} {
    test fft_planted_[string range $fault 4 end] [format {
        set fault %s
        set folder [scratch fft_planted_$fault]
        file mkdir [file join $folder copy benches]
        file copy [fft_script] [file join $folder copy benches]
        set here [pwd]
        cd [file join $folder copy]
        lassign [run_command patch -p1 -F0 -i [file join $project tests faults $fault.patch]] code output
        cd $here
        expect {$code == 0} "the planted bug does not apply: $output"
        set misses [fft_hand_misses [file join $folder copy benches fft.py] $folder]
        expect {![string match *Traceback* $misses]} "the copy crashed: $misses"
        expect {[lsearch -glob $misses "*sndr_db * worked out *"] >= 0 || [lsearch -glob $misses "*exit 1, fft.py: *"] >= 0} \
            "every hand case reads its SNDR with $fault.patch: $misses"
    } [list $fault]]
}
