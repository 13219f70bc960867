# design/sp4t_sizing.tcl: the network against a hand calculation, the device table, the limits

source [file join $project design sp4t_sizing.tcl]

proc sizing_case {name} {
    global project
    return [file join $project tests cases sizing $name]
}

# Runs the program as a command; returns its exit code and what it printed
proc run_sizing {args} {
    global project
    return [run_command tclsh [file join $project design sp4t_sizing.tcl] {*}$args]
}

# R = 10 ohm in series from port 1 to port 2, C = 0.3 pF from port 2 to ground, 2 GHz, 50 ohm.
#   wC = 2 pi x 2e9 x 0.3e-12 = 3.7699e-3 S
#   load at port 2: Y = 0.02 + j3.7699e-3 S, |Y|^2 = 4.1421e-4, Z = 48.2844 - j9.1014 ohm
#   V2 / Vs = Z / (50 + 10 + Z) = (48.2844 - j9.1014) / (108.2844 - j9.1014)
#   |V2 / Vs| = 49.1347 / 108.6662 = 0.452162, S21 = 2 V2 / Vs, |S21| = 0.904324 = -0.8735 dB
#   Zin = 10 + Z, S11 = (Zin - 50) / (Zin + 50) = (8.2844 - j9.1014) / (108.2844 - j9.1014)
#   |S11| = 12.3072 / 108.6662 = 0.113257 = -18.919 dB
# Held within 0.005 dB. The nearest fault is C halved (-0.839 dB, 0.034 dB away); R doubled
# gives -1.636 dB, C doubled -1.008 dB, and an inverted sign +0.874 dB.
test sizing_hand_case {
    set s [sizing::sparams {{R in out 10.0} {C out 0 0.3e-12}} {in out} 2e9]
    set s21 [sizing::db [lindex $s 1]]
    set s11 [sizing::db [lindex $s 0]]
    expect {abs($s21 - -0.8735) < 0.005} "|S21| is $s21 dB, worked out above -0.8735 dB"
    expect {abs($s11 - -18.919) < 0.005} "|S11| is $s11 dB, worked out above -18.919 dB"
}

# A tap of G from the mean of a node and ground loads that node with G / 4: 4 mS there is a
# 1 mS shunt, so |S21| = 2 x 50 / (100 + 50 x 50 x 1e-3) = 0.97561 = -0.2145 dB
test sizing_tap {
    set s [sizing::sparams {{R in out 1e-6} {tap out 0 4e-3}} {in out} 1e9]
    set s21 [sizing::db [lindex $s 1]]
    expect {abs($s21 - -0.2145) < 0.001} "|S21| is $s21 dB, worked out above -0.2145 dB"
}

test sizing_table_reads {
    set devices [sizing::read_devices [sizing_case device_fom.txt]]
    expect {[dict size $devices] == 9} "[dict size $devices] points read"
    expect {[dict get $devices ss/125 ron_ohm_um] == 1165.49} "ss/125 Ron x W read as [dict get $devices ss/125 ron_ohm_um]"
}

# Each bad table is refused with a message that names what is wrong
test sizing_table_refused {
    foreach {name pattern} {
        no_such_table.txt "*cannot be read*"
        garbled.txt "*line 4: coff_ff_um is not a number: 0.2737o8"
        missing_point.txt "*has no row for ss at 27 C"
        zero_value.txt "*line 11: island_off_ff_um must be above 0: 0"
        wrong_corner.txt "*row ss/-40 is at typical R*"
    } {
        set status [catch {sizing::read_devices [sizing_case $name]} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
}

# The command stops with exit 2 and the message when its table is missing or garbled
test sizing_command_refuses_table {
    foreach name {no_such_table.txt garbled.txt} {
        lassign [run_sizing -table [sizing_case $name] -series 30 -bus 2.4] code output
        expect {$code == 2 && [string match "sp4t_sizing: *" $output]} "$name: exit $code, $output"
    }
}

# Each limit: a worst figure just inside passes, one just past it fails and is named
test sizing_limits {
    set inside {il_db {1.299 ss/125} iso_db {20.01 ss/125} s11_db {-10.01 ss/125}}
    set misses [sizing::judge $inside]
    expect {$misses eq ""} "just inside every limit: $misses"
    foreach {name value pattern} {
        il_db 1.301 "insertion loss 1.301 dB over the 1.30 dB target"
        iso_db 19.99 "isolation 19.99 dB under 20.0 dB"
        s11_db -9.99 "|S11| -9.99 dB over -10.0 dB"
    } {
        set misses [sizing::judge [dict replace $inside $name [list $value ss/125]]]
        expect {[llength $misses] == 1 && [lindex $misses 0] eq $pattern} "$name at $value gave: $misses"
    }
}

# The wiring at tt, 27 C is what doc/stack_wiring.md measured: 5.19 ohm for the first drawing at
# 3 x 20 x 16 um, and 3.82 and 2.78 ohm for the kept one at 3 x 20 x 16 and 3 x 30 x 16 um
test sizing_wiring_reference {
    try {
        foreach {drawing fingers bus expected} {first 20 0.8 5.19 kept 20 2.9 3.82 kept 30 2.9 2.78} {
            sizing::use_drawing $drawing
            set ohms [sizing::wiring_ohms $fingers $bus typical 27]
            expect {abs($ohms - $expected) < 0.01} "$drawing drawing, $fingers fingers: $ohms ohm, measured $expected"
        }
    } finally {
        sizing::use_drawing first
    }
    set hot [sizing::wiring_ohms 20 0.8 high 125]
    expect {$hot > 1.4 * 5.19 && $hot < 1.8 * 5.19} "wiring at high R, 125 C is $hot ohm"
}

# One given size runs end to end and reports the worst of each figure
test sizing_command_runs {
    lassign [run_sizing -table [sizing_case device_fom.txt] -series 30 -bus 2.4] code output
    expect {$code == 0 || $code == 1} "exit $code: [lindex [split $output \n] end]"
    foreach pattern {"worst insertion loss *dB at *" "worst isolation *dB at *" "worst |S11| *dB at *"} {
        expect {[lsearch -glob [split $output \n] $pattern] >= 0} "no line like $pattern"
    }
}
