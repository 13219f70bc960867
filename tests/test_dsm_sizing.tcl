# design/dsm_sizing.tcl: hand cases, the ideal loop, the limits, the operating-point file

source [file join $project design dsm_sizing.tcl]

proc run_dsm_sizing {args} {
    global project
    return [run_command tclsh [file join $project design dsm_sizing.tcl] {*}$args]
}

# M1 gm 1 mS over gds2 + gds4 = 4 + 6 uS is 100; M6 gm 5 mS over gds6 + gds7 = 30 + 20 uS is
# 100; A = 10000 = 80 dB. M2's gm and M3's gds are set apart so that reading the wrong device
# shows (M2's gm gives 86.0 dB, gds3 instead of gds4 gives 0 dB).
set dsm_op_good {# name gm gds id
M1 1.0e-3 2.0e-6 40e-6
M2 2.0e-3 4.0e-6 40e-6
M3 0.5e-3 1.0e-3 40e-6
M4 0.5e-3 6.0e-6 40e-6
M6 5.0e-3 3.0e-5 400e-6
M7 4.0e-3 2.0e-5 400e-6
}

proc dsm_op_file {name text} {
    set path [file join [scratch dsm_sizing_$name] op.txt]
    write_file $path $text
    return $path
}

# Cs1 = 1 pF at 300 K, OSR 130:
#   2kT/C = 2 x 1.380649e-23 x 300 / 1e-12 = 8.28389e-9 V^2, in band / 130 = 6.37223e-11 V^2
#   SNR at 0.2 V amplitude: 0.02 / 6.37223e-11 = 3.1386e8 = 84.967 dB
# kT/C without the factor 2 reads 87.98 dB, and without the OSR 106.1 dB.
test dsm_sizing_ktc_first {
    set caps {Cs1 1e-12 Ci1 4e-12 Cs2 1e-12 Cd2 1e-12 Ci2 4e-12}
    set noise [dsm::ktc_noise $caps 26.85 130 0.25]
    set first [dict get $noise first]
    expect {abs($first / 6.37223e-11 - 1) < 1e-4} "first integrator in band $first V^2, worked out above 6.37223e-11"
    set snr [dsm::snr_db 0.2 $first]
    expect {abs($snr - 84.967) < 0.005} "SNR $snr dB, worked out above 84.967 dB"
}

# Cs2 = Cd2 = 1 pF at 300 K: 2kT (Cs2 + Cd2) / Cs2^2 = 1.65678e-8 V^2 at the first output.
# |1 - z^-1|^2 in band for small wb = pi/OSR: (2/pi)(wb^3 / 6) = pi^2 / (3 OSR^3) = 1.49744e-6
# (the closed form gives 1.49739e-6). Through a1 = 0.25: x 16, so 1.65678e-8 x 1.49739e-6 x 16
# = 3.9694e-13 V^2. Shaping by |1 - z^-1| instead of its square would be 6e3 times larger.
test dsm_sizing_ktc_second {
    set fraction [dsm::shaped_fraction 130]
    expect {abs($fraction / 1.49744e-6 - 1) < 1e-4} "in-band share $fraction, worked out above 1.49744e-6"
    set caps {Cs1 1e-12 Ci1 4e-12 Cs2 1e-12 Cd2 1e-12 Ci2 4e-12}
    set noise [dsm::ktc_noise $caps 26.85 130 0.25]
    set second [dict get $noise second]
    expect {abs($second / 3.9694e-13 - 1) < 1e-3} "second integrator in band $second V^2, worked out above 3.9694e-13"
    expect {abs([dict get $noise total] - $second - [dict get $noise first]) < 1e-20} "total is not the sum"
}

# The kit's unit: 2.00 fF/um2 x (11 + 0.15)^2 um2 = 248.645 fF; high corner 2.23 x 11.245^2 = 281.98 fF
test dsm_sizing_unit {
    set typical [expr {[dsm::unit_farad typical] * 1e15}]
    set high [expr {[dsm::unit_farad high] * 1e15}]
    expect {abs($typical - 248.645) < 0.01} "typical unit $typical fF, worked out above 248.645"
    expect {abs($high - 281.98) < 0.01} "high unit $high fF, worked out above 281.98"
    expect {abs([dict get [dsm::capacitors typical] Ci1] * 1e15 - 16 * 248.645) < 0.1} "Ci1 is not 16 units"
}

# Ci1 2, Cs1 1, Cin 1, Cout 0.5, Cs2 0.5, Cd2 0.5, Ci2 1, comparator 0.25, all pF:
#   first, integrating: beta 2 / (2 + 1 + 1) = 0.5, load 0.5 + 2 x 2 / 4 = 1.5
#   first, holding:     beta 2 / (2 + 1) = 0.6667, load 0.5 + 0.5 + 2 x 1 / 3 = 1.6667
#   second, integrating: beta 1 / (1 + 0.5 + 0.5 + 1) = 0.3333, load 0.5 + 1 x 2 / 3 = 1.1667
#   second, holding:    beta 1 / (1 + 1) = 0.5, load 0.5 + 0.25 + 1 x 1 / 2 = 1.25
test dsm_sizing_phases {
    set caps {Cs1 1e-12 Ci1 2e-12 Cs2 0.5e-12 Cd2 0.5e-12 Ci2 1e-12}
    set phases [dsm::phases $caps 1e-12 0.5e-12 0.25e-12]
    foreach {key beta load} {
        first,integrating 0.5 1.5
        first,holding 0.66667 1.66667
        second,integrating 0.33333 1.16667
        second,holding 0.5 1.25
    } {
        lassign [dict get $phases $key] got_beta got_load
        set got_load [expr {$got_load * 1e12}]
        expect {abs($got_beta - $beta) < 1e-4 && abs($got_load - $load) < 1e-4} \
            "$key: beta $got_beta, load $got_load pF; worked out above $beta and $load pF"
    }
}

# tau 1 ns to 0.1 %: ln 1000 = 6.9078 ns, also with a slew of 2000 V/us (1 V / 1 ns is under it).
# 1 V step, tau 1 ns, 100 V/us: slews 10 ns less tau, then tau ln(1e8 x 1e-9 / 1e-3) = ln 100:
#   9 + 4.6052 = 13.6052 ns
test dsm_sizing_settle {
    set plain [expr {[dsm::settle_time 1.0 1e-9 {} 1e-3] * 1e9}]
    set fast [expr {[dsm::settle_time 1.0 1e-9 2e9 1e-3] * 1e9}]
    set slewing [expr {[dsm::settle_time 1.0 1e-9 1e8 1e-3] * 1e9}]
    expect {abs($plain - 6.9078) < 1e-3} "single pole $plain ns, worked out above 6.9078"
    expect {abs($fast - 6.9078) < 1e-3} "fast slew $fast ns, worked out above 6.9078"
    expect {abs($slewing - 13.6052) < 1e-3} "slewing $slewing ns, worked out above 13.6052"

    # 17 / 6.9078 = 2.4610 ns, and the inverse of each case gives 17 ns back
    set tau [expr {[dsm::tau_needed 17e-9 0.2 {} 1e-3] * 1e9}]
    expect {abs($tau - 2.4610) < 1e-3} "tau needed $tau ns, worked out above 2.4610"
    foreach slew {{} 160e6 40e6 15e6} {
        set back [expr {[dsm::settle_time 0.2 [dsm::tau_needed 17e-9 0.2 $slew 1e-3] $slew 1e-3] * 1e9}]
        expect {abs($back - 17.0) < 1e-3} "slew $slew: the needed tau settles in $back ns"
    }

    # 0.2 V at 11 V/us slews for 18.2 ns, so no tau is enough
    expect {[dsm::tau_needed 17e-9 0.2 11e6 1e-3] eq ""} "a slew of 11 V/us was given a tau"
}

# gm/Id 14, tail 80 uA: gm1 = 14 x 40 uA = 560 uS, fu = 560e-6 / (2 pi 0.5 pF) = 178.25 MHz,
# internal slew 80 uA / 0.5 pF = 160 V/us, output slew 400 uA / (0.5 + 3.5 pF) = 100 V/us.
# At beta 0.5, tau = 1 / (2 pi x 0.5 x 178.25 MHz) = Cc / (beta gm1) = 1.7857 ns, and a 0.1 V step
# (56 V/us at the start) settles in 6.9078 x 1.7857 = 12.335 ns.
test dsm_sizing_ota {
    set amplifier [dsm::ota 14.0 80e-6 400e-6 0.5e-12 3.5e-12]
    foreach {name expected scale} {gm 560 1e6 fu 178.254 1e-6 internal_slew 160 1e-6 output_slew 100 1e-6 slew 100 1e-6} {
        set value [expr {[dict get $amplifier $name] * $scale}]
        expect {abs($value / $expected - 1) < 1e-4} "$name $value, worked out above $expected"
    }
    set time [expr {[dsm::predicted_settle $amplifier 0.5 0.1 1e-3] * 1e9}]
    expect {abs($time - 12.335) < 0.002} "settles in $time ns, worked out above 12.335"
}

# A = 100, Ci 4, Cs 1, Cin 0 pF: the charge gives y' = y (4 + 4/100) / (4 + 5/100) + (u - v) / 4.05,
# pole 0.997531 (leak 2.469e-3, near Cs / (A Ci) = 2.5e-3) and gain 0.246914
test dsm_sizing_finite_gain {
    set caps {Cs1 1e-12 Ci1 4e-12 Cs2 1e-12 Cd2 1e-12 Ci2 4e-12}
    set coefficients [dsm::finite_coefficients $caps 0.0 100.0]
    expect {abs([dict get $coefficients p1] - 0.997531) < 1e-6} "pole [dict get $coefficients p1], worked out above 0.997531"
    expect {abs([dict get $coefficients g1] - 0.246914) < 1e-6} "gain [dict get $coefficients g1], worked out above 0.246914"
    set ideal [dsm::finite_coefficients $caps 0.0 1e30]
    expect {abs([dict get $ideal p2] - 1) < 1e-12 && abs([dict get $ideal d2] - 0.25) < 1e-12} "infinite gain is not ideal: $ideal"
}

# From rest with no input: v = +0.4, y1 = 0 - 0.1 = -0.1, y2 = 0 - 0.1 = -0.1; v = -0.4,
# y1 = 0, y2 = -0.1 - 0.05 + 0.1 = -0.05; v = -0.4, y1 = 0.1, y2 = 0.05; v = +0.4, y1 = 0,
# y2 = 0.05 + 0.05 - 0.1 = 0. Four bits + - - +, y1 within +/- 0.1, y2 from -0.1 to 0.05.
# Only four steps are taken, because y2 then sits exactly on the comparator's threshold.
test dsm_sizing_loop_hand {
    set saved [list $dsm::length $dsm::warmup]
    try {
        set dsm::length 4
        set dsm::warmup 0
        set run [dsm::run_loop [dsm::ideal_coefficients] 0.0 1]
    } finally {
        lassign $saved dsm::length dsm::warmup
    }
    expect {[dict get $run bits] eq {0.4 -0.4 -0.4 0.4}} "bits [dict get $run bits], worked out above 0.4 -0.4 -0.4 0.4"
    foreach {name expected} {high1 0.1 low1 -0.1 high2 0.05 low2 -0.1 step1 0.1 step2 0.1} {
        expect {abs([dict get $run $name] - $expected) < 1e-12} "$name [dict get $run $name], worked out above $expected"
    }
}

# The same four samples with a dead zone. The second integrator holds 0, -0.1, -0.05 and 0.05
# before each decision, so a zone of 0.08 keeps the last bit only at the fourth (0.4 -0.4 -0.4
# -0.4), one of 0.1 still decides at -0.1, and one just over it keeps 0.4 at the second sample,
# after which the integrators hold -0.2 and -0.25 and the third decides -0.4.
test dsm_sizing_loop_dead_zone {
    set saved [list $dsm::length $dsm::warmup]
    try {
        set dsm::length 4
        set dsm::warmup 0
        foreach dead {0.0 0.08 0.1 0.1001} expected {
            {0.4 -0.4 -0.4 0.4} {0.4 -0.4 -0.4 -0.4} {0.4 -0.4 -0.4 -0.4} {0.4 0.4 -0.4}
        } {
            set bits [dict get [dsm::run_loop [dsm::ideal_coefficients] 0.0 1 0.0 $dead] bits]
            set bits [lrange $bits 0 [expr {[llength $expected] - 1}]]
            expect {$bits eq $expected} "dead zone $dead V: bits $bits, worked out above $expected"
        }
    } finally {
        lassign $saved dsm::length dsm::warmup
    }
}

# The bit stream's mean follows a DC input to within 1 %
test dsm_sizing_loop_mean {
    foreach offset {0.1 -0.25 0.3} {
        set run [dsm::run_loop [dsm::ideal_coefficients] 0.0 1 $offset]
        set mean [dsm::mean [dict get $run bits]]
        expect {abs($mean - $offset) < 0.01 * abs($offset)} "input $offset V, bit stream mean $mean V"
    }
}

# The first integrator swings 0.26 V at -6 dBFS, within 10 %, at every input bin. The second
# swings 0.195 to 0.211 V here, not the 0.18 V of the plan, so it is held only under the row.
test dsm_sizing_loop_swing {
    foreach bin $dsm::signal_bins {
        set run [dsm::run_loop [dsm::ideal_coefficients] 0.2 $bin]
        set peak1 [dict get $run peak1]
        set peak2 [dict get $run peak2]
        expect {abs($peak1 / 0.26 - 1) < 0.1} "bin $bin: first integrator peak $peak1 V, not within 10 % of 0.26 V"
        expect {$peak2 > 0.1 && $peak2 < 0.40} "bin $bin: second integrator peak $peak2 V"
        expect {abs([dict get $run step1] - 0.15) < 0.005} "bin $bin: first step [dict get $run step1] V, a1 x 0.6 V is 0.15"
    }
}

# A tone of 1 at bin 13 and one of 0.001 at bin 40: 60 dB. The 56 noise bins (3 to 63 less 11 to
# 15) are scaled to 63, so 60 - 10 log10(63 / 56) = 59.488 dB.
test dsm_sizing_band_sndr {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < 16384} {incr n} {
        lappend samples [expr {sin(2 * $pi * 13 * $n / 16384) + 0.001 * sin(2 * $pi * 40 * $n / 16384)}]
    }
    set sndr [dsm::band_sndr $samples 13 130]
    expect {abs($sndr - 59.488) < 0.01} "SNDR $sndr dB, worked out above 59.488 dB"
    set status [catch {dsm::band_sndr $samples 3 130} message]
    expect {$status == 1 && [string match "*bin 3 is not inside*" $message]} "signal at bin 3 gave: $message"
}

# Each limit: just inside passes, just past fails and is named
test dsm_sizing_limits {
    set inside {settle_first_ns 16.99 settle_second_ns 16.99 swing_v 0.399 gain_db 50.01}
    set misses [dsm::judge $inside]
    expect {$misses eq ""} "just inside every limit: $misses"
    foreach {name value message} {
        settle_first_ns 17.01 "first integrator settles in 17.01 ns, over 17.0 ns"
        settle_second_ns 17.01 "second integrator settles in 17.01 ns, over 17.0 ns"
        swing_v 0.401 "integrator swing 0.401 V, over 0.40 V"
        gain_db 49.99 "OTA DC gain 49.99 dB, under 50.0 dB"
    } {
        set misses [dsm::judge [dict replace $inside $name $value]]
        expect {[llength $misses] == 1 && [lindex $misses 0] eq $message} "$name at $value gave: $misses"
    }
}

# A tail of 20 uA: fu 44.6 MHz, tau 4.54 ns at beta 0.786, over 17 ns for the first integrator
test dsm_sizing_slow_ota {
    set caps [dsm::capacitors high]
    lassign [dict get [dsm::phases $caps 0.1e-12 0.15e-12 0.05e-12] first,integrating] beta load
    set time [expr {[dsm::predicted_settle [dsm::ota 14.0 20e-6 400e-6 0.5e-12 $load] $beta 0.2 1e-3] * 1e9}]
    set misses [dsm::judge [dict create settle_first_ns $time]]
    expect {$time > 17 && [llength $misses] == 1} "20 uA tail settles in $time ns: $misses"
}

test dsm_sizing_op_gain {
    set devices [dsm::read_op [dsm_op_file gain $dsm_op_good]]
    lassign [dsm::dc_gain $devices] first second gain
    expect {abs($first - 100) < 1e-9 && abs($second - 100) < 1e-9} "stages $first and $second, worked out above 100 and 100"
    expect {abs($gain - 1e4) < 1e-6} "DC gain $gain, worked out above 10000"

    lassign [run_dsm_sizing -op [dsm_op_file gain_command $dsm_op_good]] code output
    expect {$code == 0 && [string match "*10000.0 V/V   80.00 dB*" $output]} "exit $code: $output"
}

# First stage 10, second 3.159e-4 / 1e-5 = 31.59: A = 315.9 = 49.99 dB, just under the row
test dsm_sizing_op_low_gain {
    set text "M1 1e-4 5e-6 1e-5\nM2 1e-4 5e-6 1e-5\nM3 1e-4 5e-6 1e-5\nM4 1e-4 5e-6 1e-5\nM6 3.159e-4 5e-6 1e-4\nM7 1e-4 5e-6 1e-4\n"
    lassign [run_dsm_sizing -op [dsm_op_file low_gain $text]] code output
    expect {$code == 1 && [string match "*FAIL OTA DC gain 49.99 dB, under 50.0 dB*" $output]} "exit $code: $output"
}

# Each bad operating-point file is refused with a message that names what is wrong
test dsm_sizing_op_refused {
    set cases [list \
        missing_device [string map {"M7 4.0e-3 2.0e-5 400e-6\n" ""} $dsm_op_good] "*has no line for M7" \
        garbled [string map {6.0e-6 6.0e-6x} $dsm_op_good] "*line 5: gds of M4 is not a number: 6.0e-6x" \
        short_line [string map {"M6 5.0e-3 3.0e-5 400e-6" "M6 5.0e-3 3.0e-5"} $dsm_op_good] "*line 6 has 3 fields*" \
        zero [string map {"M7 4.0e-3 2.0e-5" "M7 4.0e-3 0"} $dsm_op_good] "*line 7: gds of M7 must be above 0: 0" \
        negative [string map {"M3 0.5e-3 1.0e-3 40e-6" "M3 0.5e-3 1.0e-3 -40e-6"} $dsm_op_good] "*line 4: id of M3 must be above 0: -40e-6" \
        twice "$dsm_op_good\nM1 1.0e-3 2.0e-6 40e-6\n" "*line 9: M1 given twice" \
        empty "" "*has no line for M1"]
    foreach {name text pattern} $cases {
        set path [dsm_op_file $name $text]
        set status [catch {dsm::read_op $path} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
        lassign [run_dsm_sizing -op $path] code output
        expect {$code == 2 && [string match "dsm_sizing: *" $output]} "$name: exit $code, $output"
    }
    set missing [file join [scratch dsm_sizing_missing] no_such_file.txt]
    lassign [run_dsm_sizing -op $missing] code output
    expect {$code == 2 && [string match "*no_such_file.txt cannot be read" $output]} "missing file: exit $code, $output"
}

test dsm_sizing_options_refused {
    foreach {arguments pattern} {
        {-cin} "*options come in pairs*"
        {-cin abc} "*-cin must be a number above 0*"
        {-tail 0} "*-tail must be a number above 0*"
        {-gm_id -14} "*-gm_id must be a number above 0*"
        {-load 1e-12} "*unknown option -load*"
        {-op {}} "*-op needs a file name"
    } {
        lassign [run_dsm_sizing {*}$arguments] code output
        expect {$code == 2 && [string match $pattern $output]} "$arguments: exit $code, $output"
    }
}

# The program as planned runs end to end and meets its limits
test dsm_sizing_command_runs {
    lassign [run_dsm_sizing] code output
    expect {$code == 0} "exit $code: [lindex [split $output \n] end]"
    foreach pattern {"SQNR over these bins * dB" "*first *integrator 0.6* to 1.1* V*" "meets 17 ns settling*"} {
        expect {[lsearch -glob [split $output \n] $pattern] >= 0} "no line like $pattern"
    }
}

# The ideal loop's record through benches/fft.py: Goertzel in Tcl and numpy's FFT on one record
# must agree within 0.1 dB. One input bin scatters by about 2 dB, so the SQNR need only lie
# within 3 dB of the plan's 84.7 dB.
test dsm_sizing_bits_fft {
    global project
    set path [file join [scratch dsm_sizing_bits_fft] bits.txt]
    lassign [run_dsm_sizing -bits $path] code output
    expect {$code == 0} "exit $code: $output"
    foreach name {ideal_sqnr_db ideal_swing1_v ideal_swing2_v} {
        set $name [printed $output $name]
        expect {[string is double -strict [set $name]]} "no $name: $output"
    }
    expect {abs($ideal_swing1_v / 0.26 - 1) < 0.1} "first integrator peak $ideal_swing1_v V, not within 10 % of 0.26 V"
    expect {$ideal_swing2_v > 0.1 && $ideal_swing2_v < 0.40} "second integrator peak $ideal_swing2_v V"

    set lines [split [string trimright [read_file $path] \n] \n]
    expect {[llength $lines] == 4096} "[llength $lines] lines, not 4096"
    lassign [lindex $lines 0] time
    expect {abs($time * 26e6 - 256) < 1e-6} "first time $time s, not 256 periods of 26 MHz"
    set values [lsort -unique -real [lmap line $lines {expr {[lindex $line 1] + 0.0}}]]
    expect {$values eq {0.0 1.0}} "values $values"

    lassign [run_command python3 [file join $project benches fft.py] $path --periods 4096 --cycles 5 --osr 130 --bits] code output
    set sndr [printed $output sndr_db]
    expect {$code == 0 && [string is double -strict $sndr]} "fft.py: exit $code, $output"
    expect {abs($sndr - $ideal_sqnr_db) <= 0.1} "fft.py reads $sndr dB, band_sndr $ideal_sqnr_db dB"
    expect {abs($ideal_sqnr_db - 84.7) <= 3} "ideal loop's SQNR $ideal_sqnr_db dB, not within 3 dB of 84.7 dB"
}

test dsm_sizing_bits_refused {
    set folder [scratch dsm_sizing_bits_refused]
    set path [file join $folder bits.txt]
    foreach {arguments pattern} [list \
        {-periods 4096} "*-periods and -cycles go with -bits" \
        [list -bits $path -cycles 0] "*-cycles must be a whole number above 0: 0" \
        [list -bits $path -periods 4096.5] "*-periods must be a whole number above 0: 4096.5" \
        [list -bits $path -cycles 3] "*signal bin 3 is not inside*" \
        [list -bits $path -op $path] "*-bits and -op are separate runs" \
        {-bits {}} "*-bits needs a file name" \
        [list -bits [file join $folder absent bits.txt]] "*cannot write*absent*"] {
        lassign [run_dsm_sizing {*}$arguments] code output
        expect {$code == 2 && [string match $pattern $output]} "$arguments: exit $code, $output"
    }
    expect {![file exists $path]} "a refused run wrote $path"
}
