# The comparator's offset and preamp benches on made-up preamps with known answers

proc comparator_case {name} {
    global project
    return [file join $project tests cases dsm_comparator $name]
}

# Runs BENCH on the cells in NETLISTS, with .param vdd=VDD standing in for signoff's header and
# PARAMETERS after the bench's own .param lines. Returns ngspice's exit code and its log.
proc run_comparator_bench {folder bench netlists {parameters ""} {vdd 1.8}} {
    global project
    set body [split [read_file [file join $project benches $bench]] \n]
    set lines [list "* $bench on [join [lmap netlist $netlists {file tail $netlist}]]" ".param vdd=$vdd"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines {*}[lsearch -all -inline -not -exact [lrange $body 1 end] .end]
    if {$parameters ne ""} {
        lappend lines ".param $parameters"
    }
    lappend lines .end
    return [run_deck $folder $lines "set num_threads=1\nset ngbehavior=hsa\n"]
}

proc run_offset_bench {name cell {parameters ""} {vdd 1.8}} {
    set folder [scratch dsm_comparator_$name]
    return [lindex [run_comparator_bench $folder dsm_offset.sp [list [comparator_case $cell]] $parameters $vdd] 1]
}

proc run_preamp_bench {name cell {parameters ""} {vdd 1.8}} {
    set folder [scratch dsm_comparator_$name]
    return [lindex [run_comparator_bench $folder dsm_preamp.sp [list [comparator_case $cell]] $parameters $vdd] 1]
}

proc expect_printed {log name expected tolerance} {
    set found [printed $log $name]
    expect {$found ne ""} "no $name: [lrange [split $log \n] end-8 end]"
    expect {abs($found - $expected) <= $tolerance} "$name $found, by hand $expected"
}

proc expect_no_figure {log name} {
    expect {[printed $log $name] eq ""} "$name [printed $log $name] where none is due"
    expect {[string match "*$name: no figure*" $log]} "no reason for $name: [lrange [split $log \n] end-8 end]"
}

# Decision time of a preamp that leaves one rail towards the other side as a single pole of
# time constant LAG, against the bench's 3 mV after 200 mV: the output's target is
# VDD/2 + h with h = (VDD/2) tanh(A 3 mV / (VDD/2)), and the latch's bridge turns at
# VDD/2 + 0.5 mV after LAG ln((target - start) / (h - 0.5 mV)), with the start within
# (VDD/2)(1 - tanh(A 200 mV / (VDD/2))) of the rail. The input crosses zero 200/203 of the
# way through its 100 ps edge, 48.5 ps after the middle that the bench times from, and the
# bridge adds its own 10 ps.
proc decision_by_hand {lag gain {vdd 1.8}} {
    set half [expr {0.5 * $vdd}]
    set start [expr {$half - $half * tanh($gain * 0.2 / $half)}]
    set swing [expr {$half * tanh($gain * 3e-3 / $half)}]
    set crossing [expr {$lag * log(($half + $swing - $start) / ($swing - 0.5e-3))}]
    return [expr {($crossing + 100e-12 * 200 / 203 - 50e-12 + 10e-12) * 1e9}]
}

# The search ends on an interval of 2 x 20 mV / 2^12 = 9.8 uV and prints its middle, so the
# figure is within 4.9 uV of vos; 6 printed digits add at most 0.1 uV at 20 mV
test dsm_comparator_offset_found {
    foreach vos {1.234 -2.5 19.9 -19.9} {
        set log [run_offset_bench offset_$vos comparator.spice "vos=${vos}m"]
        expect_printed $log vos_mv $vos [expr {40.0 / 2**13 + 1e-4}]
    }
}

# At 20.1 mV the register reads 0 at both ends of the +/-20 mV bound, and at -20.1 mV it reads 1
test dsm_comparator_offset_outside_bound {
    foreach vos {20.1 -20.1} {
        set log [run_offset_bench offset_$vos comparator.spice "vos=${vos}m"]
        expect_no_figure $log vos_mv
    }
}

test dsm_comparator_offset_stuck {
    foreach rail {0 1} {
        set log [run_offset_bench stuck_$rail stuck.spice "rail=$rail"]
        expect_no_figure $log vos_mv
    }
}

# A cell that ngspice cannot read, or one left out, fails either deck before any figure
test dsm_comparator_bad_cell {
    foreach bench {dsm_offset.sp dsm_preamp.sp} {
        foreach {name netlists} [list garbled [list [comparator_case garbled.spice]] missing {}] {
            set folder [scratch dsm_comparator_${name}_[file rootname $bench]]
            lassign [run_comparator_bench $folder $bench $netlists] code log
            expect {$code != 0} "$bench with the $name cell exited with 0"
            expect {![regexp -line {^\w+ = } $log]} "$bench with the $name cell printed [regexp -all -inline -line {^\w+ = .*$} $log]"
            expect {[string match -nocase "*error*" $log]} "$bench with the $name cell gave no error"
        }
    }
}

# At a gain of 1e4 the preamp's output leaves the rail within a femtosecond of the input's zero
# crossing and starts from the rail, so 4 ns ln(1.8 / 0.8995) + 58.5 ps = 2.833 ns, and 2 ns gives
# 1.446 ns. The bench's 20 ps steps and its probe's 10 ps ramp add up to 35 ps, 2.4% of the
# faster.
test dsm_comparator_decision_slower_direction {
    set slow [decision_by_hand 4e-9 1e4]
    set fast [decision_by_hand 2e-9 1e4]
    foreach {up down slower faster} {4n 2n decision_up_ns decision_down_ns 2n 4n decision_down_ns decision_up_ns} {
        set log [run_preamp_bench lag_$up$down lag.spice "up_lag=$up down_lag=$down"]
        expect_printed $log $slower $slow [expr {0.03 * $slow}]
        expect_printed $log $faster $fast [expr {0.03 * $fast}]
        expect {[printed $log decision_ns] == [printed $log $slower]} \
            "up $up, down $down: decision_ns [printed $log decision_ns] is not $slower"
    }
}

# A lag of 40 ns reaches VDD/2 27.8 ns after the step, in phase 2, so the register keeps the
# old bit while the other direction still has its 1.446 ns
test dsm_comparator_decision_too_slow {
    set fast [decision_by_hand 2e-9 1e4]
    foreach {up down slow quick} {40n 2n up down 2n 40n down up} {
        set log [run_preamp_bench slow_$up$down lag.spice "up_lag=$up down_lag=$down"]
        expect_no_figure $log decision_${slow}_ns
        expect_no_figure $log decision_ns
        expect_printed $log decision_${quick}_ns $fast [expr {0.03 * $fast}]
    }
}

# Phase 1 ends 135 ps after the clock's fall begins (25 ps to VDD/2, then the bridge, inverter
# and gate), at 1.5 / 26 MHz + 135 ps = 57.83 ns, 18.16 ns after the step's middle.
# A lag of 25 ns decides in 17.40 ns, inside it, and one of 26.5 ns in 18.44 ns, after it.
test dsm_comparator_decision_phase_end {
    set log [run_preamp_bench lag_25n lag.spice "up_lag=25n down_lag=25n"]
    set inside [decision_by_hand 25e-9 1e4]
    foreach figure {decision_up_ns decision_down_ns decision_ns} {
        expect_printed $log $figure $inside [expr {0.03 * $inside}]
    }
    set log [run_preamp_bench lag_26.5n lag.spice "up_lag=26.5n down_lag=26.5n"]
    foreach figure {decision_up_ns decision_down_ns decision_ns} {
        expect_no_figure $log $figure
    }
}

# The servo holds OUT at VDD/2, where the tanh's slope is the linear gain, so gain_db is the
# cell's own and the single pole is the -3 dB point. With the gain's tanh the output moves
# towards VDD/2 + 0.0945 V after the step: 50 MHz is 3.183 ns, times ln(0.9945 / 0.0940),
# plus 58.5 ps, 7.567 ns; 100 MHz at 40 dB gives 2.311 ns.
test dsm_comparator_gain_bandwidth {
    foreach {gain pole} {30 50 40 100} {
        set log [run_preamp_bench pole_$gain single_pole.spice "gain_db=$gain pole=${pole}meg"]
        expect_printed $log gain_db $gain 0.1
        expect_printed $log bandwidth_mhz $pole [expr {0.02 * $pole}]
        set lag [expr {1 / (2 * acos(-1) * $pole * 1e6)}]
        set hand [decision_by_hand $lag [expr {10 ** ($gain / 20.0)}]]
        foreach figure {decision_up_ns decision_down_ns decision_ns} {
            expect_printed $log $figure $hand [expr {0.03 * $hand}]
        }
    }
}

# At the ss and ff supplies VDD/2 is 90 mV off VCM, which the servo's source takes up; the
# swing becomes (VDD/2) tanh(A 3 mV / (VDD/2)), and the decision 7.267 and 7.841 ns
test dsm_comparator_supplies {
    foreach vdd {1.62 1.98} {
        set log [run_preamp_bench pole_vdd_$vdd single_pole.spice "" $vdd]
        expect_printed $log gain_db 30 0.1
        expect_printed $log bandwidth_mhz 50 1
        set hand [decision_by_hand [expr {1 / (2 * acos(-1) * 50e6)}] [expr {10 ** 1.5}] $vdd]
        foreach figure {decision_up_ns decision_down_ns} {
            expect_printed $log $figure $hand [expr {0.03 * $hand}]
        }
        set log [run_offset_bench offset_vdd_$vdd comparator.spice "vos=1.234m" $vdd]
        expect_printed $log vos_mv 1.234 [expr {40.0 / 2**13 + 1e-4}]
    }
}

# The ideal comparator has 100 dB and no pole, so its gain never falls 3 dB below 10 GHz
test dsm_comparator_no_pole {
    set log [run_preamp_bench no_pole comparator.spice]
    expect_printed $log gain_db 100 0.1
    expect_no_figure $log bandwidth_mhz
}

# A preamp whose output stays on a rail has no gain to print, and decides nothing
test dsm_comparator_dead_gain {
    set log [run_preamp_bench dead stuck.spice "rail=1"]
    expect {![regexp -line {^gain_db = } $log]} "a stuck output printed a gain"
    expect {[string match "*gain_db: no figure*" $log]} "no reason given for the missing gain"
    expect {![regexp -line {^decision_ns = } $log]} "a stuck output printed a decision time"
}
