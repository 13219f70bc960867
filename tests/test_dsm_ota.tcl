# The integrator OTA's bench on made-up OTAs with known answers, and the runs that must give
# no figure

proc ota_case {name} {
    global project
    return [file join $project tests cases dsm_ota $name]
}

# Runs benches/dsm_ota.sp on the cells in NETLISTS; HEAD stands in for what signoff puts
# first, and PARAMETERS come after the bench's own .param lines. Returns the log's text.
proc run_ota_bench {folder netlists {parameters ""} {head {".param vdd=1.8"}}} {
    global project
    set body [split [read_file [file join $project benches dsm_ota.sp]] \n]
    set lines [list "* dsm_ota.sp on [join [lmap netlist $netlists {file tail $netlist}]]" {*}$head]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines {*}[lsearch -all -inline -not -exact [lrange $body 1 end] .end]
    if {$parameters ne ""} {
        lappend lines ".param $parameters"
    }
    lappend lines .end
    return [lindex [run_deck $folder $lines "set num_threads=1\nset ngbehavior=hsa\n"] 1]
}

proc run_made_up {name ota {parameters ""}} {
    return [run_ota_bench [scratch dsm_ota_$name] [list [ota_case caps.spice] [ota_case $ota]] $parameters]
}

proc expect_figure {log name expected tolerance} {
    set found [printed $log $name]
    expect {$found ne ""} "no $name: [lrange [split $log \n] end-8 end]"
    expect {abs($found - $expected) <= $tolerance} "$name $found, by hand $expected"
}

# Where the saturating OTA's gain A (1 - (y/h)^2) at an excursion y falls to 50 dB
proc saturation_edge {limit} {
    return [expr {$limit * sqrt(1 - pow(10, 50 / 20.0) / 1e4)}]
}

# Single pole of A0 = 1e4 at fu / A0, ideal output: with beta = Ci / (Ci + Cs) = 0.8 the
# integrator is first order, tau = A0 / (2 pi fu (1 + A0 beta)) = 1.989 ns at 100 MHz. The
# response to the 100 ps ramp is the step's delayed by half the edge to within
# (edge/tau)^2 / 24, so from the edge's middle OUT enters the 0.1% band after tau ln(1000),
# 13.74 ns. OUT moves 0.8 (1 - beta) A0 / (1 + A0 beta) = 0.19998 V.
test dsm_ota_single_pole {
    set log [run_made_up single_pole single_pole.spice]
    expect_figure $log dc_gain_db 80 0.01
    set tau [expr {1e4 / (2 * acos(-1) * 100e6 * (1 + 1e4 * 0.8))}]
    set hand [expr {$tau * log(1000) * 1e9}]
    expect_figure $log settle_ns $hand [expr {0.02 * $hand}]
    expect_figure $log settle_up_ns $hand [expr {0.02 * $hand}]
    expect_figure $log settle_down_ns $hand [expr {0.02 * $hand}]
    expect_figure $log step_v [expr {0.8 * 0.2 * 1e4 / (1 + 1e4 * 0.8)}] 2e-4
}

# A0 / (1 + j f/fp) with fp = fu / A0 falls to unity at fp sqrt(A0^2 - 1), fu to within 1e-8,
# where its phase is -atan(sqrt(A0^2 - 1)) = -89.994 degrees, so 90 degrees of margin. A load
# on the ideal output changes neither. Half or twice the frequency is 50 MHz or more away.
test dsm_ota_unity_gain {
    set log [run_made_up unity single_pole.spice]
    expect_figure $log ugf_mhz 100.0 1.0
    expect_figure $log phase_margin_deg 90.0 0.5
    set log [run_made_up unity_fast single_pole.spice fu=300meg]
    expect_figure $log ugf_mhz 300.0 3.0
}

# With a DC gain under unity the gain never crosses it, and the bench says so
test dsm_ota_unity_never_crossed {
    set log [run_made_up unity_never single_pole.spice "gain_db=-6 fu=100meg"]
    expect {[printed $log ugf_mhz] eq ""} "a gain of -6 dB printed a unity-gain frequency"
    expect {[string match "*ugf_mhz: no figure*" $log]} "no reason given: [lrange [split $log \n] end-8 end]"
}

# OUT = VCM + h tanh(x/h) of the linear excursion x, so the gain is A (1 - (y/h)^2) at
# OUT = VCM + y, and falls to 50 dB at y = h sqrt(1 - 10^2.5 / 1e4) = 0.98406 h: 1.3920 and
# 0.4080 V for h = 0.5
test dsm_ota_output_range {
    set log [run_made_up saturating saturating.spice]
    expect_figure $log out_high_v [expr {0.9 + [saturation_edge 0.5]}] 0.01
    expect_figure $log out_low_v [expr {0.9 - [saturation_edge 0.5]}] 0.01
}

# Each side from its own limit, with the tighter limit below and then above
test dsm_ota_output_range_each_side {
    foreach {high low} {0.6 0.4 0.4 0.6} {
        set log [run_made_up saturating_$high saturating.spice "high_limit=$high low_limit=$low"]
        expect_figure $log out_high_v [expr {0.9 + [saturation_edge $high]}] 0.01
        expect_figure $log out_low_v [expr {0.9 - [saturation_edge $low]}] 0.01
    }
}

# A limit of 5 V keeps the gain above 77 dB up to VDD, so only the lower side has a figure
test dsm_ota_gain_never_falls {
    set log [run_made_up never_falls saturating.spice "high_limit=5"]
    expect {[printed $log out_high_v] eq ""} "out_high_v [printed $log out_high_v] from a gain that never falls"
    expect {[string match "*out_high_v: no figure*" $log]} "no message for out_high_v"
    expect_figure $log out_low_v [expr {0.9 - [saturation_edge 0.5]}] 0.01
}

# 0.625 mS into 1 pF, its current clamped at I: OUT slews at I / 1 pF until its error is
# I / (gm beta), then settles with tau = 1 pF / (gm beta) = 2 ns. At 20 uA that is
# (0.2 - 0.04) V / 20 V/us + 2 ns ln(0.04 / 0.2 mV) = 18.60 ns; at 100 uA the whole step is
# linear, 2 ns ln(1000) = 13.82 ns. settle_ns is the slower, whichever it is.
test dsm_ota_settle_slower_direction {
    set slow [expr {0.16 / 0.02 + 2 * log(0.04 / 0.2e-3)}]
    set fast [expr {2 * log(1000)}]
    foreach {up down slower} {100u 20u settle_down_ns 20u 100u settle_up_ns} {
        set log [run_made_up slewing_$up slewing.spice "up_current=$up down_current=$down"]
        set faster [expr {$slower eq "settle_up_ns" ? "settle_down_ns" : "settle_up_ns"}]
        expect_figure $log $slower $slow [expr {0.03 * $slow}]
        expect_figure $log $faster $fast [expr {0.03 * $fast}]
        expect {[printed $log settle_ns] == [printed $log $slower]} \
            "up $up, down $down: settle_ns [printed $log settle_ns] is not $slower"
    }
}

# The bench prints the gain on either side of the row's 50 dB; signoff judges it
test dsm_ota_gain_near_floor {
    foreach gain {49.9 50.1} {
        set log [run_made_up gain_$gain single_pole.spice "gain_db=$gain"]
        expect_figure $log dc_gain_db $gain 0.005
    }
}

# At 10 MHz tau is 19.9 ns, and OUT is still 6.4 mV off its end 10 ns before it. The second
# pole at 16 MHz leaves 25 degrees of margin, and OUT rings with a period of 29 ns and an
# envelope of 20 ns.
test dsm_ota_unsettled {
    foreach {name ota parameters} {slow_pole single_pole.spice fu=10meg ringing ringing.spice ""} {
        set log [run_made_up $name $ota $parameters]
        foreach figure {settle_ns settle_up_ns settle_down_ns} {
            expect {[printed $log $figure] eq ""} "$name gave $figure [printed $log $figure]"
        }
        expect {[string match "*OUT is still*" $log]} "$name: no message"
    }
}

# A gain of 0.001 moves OUT by 0.16 mV, not 0.2 V
test dsm_ota_stuck_output {
    set log [run_made_up stuck stuck.spice]
    foreach figure {settle_ns settle_up_ns settle_down_ns step_v out_high_v out_low_v} {
        expect {[printed $log $figure] eq ""} "a stuck output gave $figure [printed $log $figure]"
    }
    expect {[string match "*the step is*" $log]} "no message"
}

test dsm_ota_stopped_short {
    set log [run_made_up breaking breaking.spice]
    expect {[printed $log settle_ns] eq ""} "settle_ns [printed $log settle_ns] after stopping short"
    expect {[string match "*the transient stopped at 30 ns*" $log]} "no message"
}

# A cell that ngspice cannot read, or one left out, fails the deck before any figure
test dsm_ota_bad_cell {
    foreach {name netlists} [list garbled [list [ota_case caps.spice] [ota_case garbled.spice]] \
        missing [list [ota_case caps.spice]]] {
        set log [run_ota_bench [scratch dsm_ota_$name] $netlists]
        expect {![regexp -line {^\w+ = } $log]} "the $name cell printed [regexp -all -inline -line {^\w+ = .*$} $log]"
        expect {[string match "*Error*" $log]} "the $name cell gave no error"
    }
}

# The trial schematic with the kit's devices at tt gives every figure
test dsm_ota_trial_cell {
    global env
    set head [list ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27" ".param vdd=1.8"]
    set log [run_ota_bench [scratch dsm_ota_trial] [list [ota_case trial.spice]] "" $head]
    foreach figure {dc_gain_db out_high_v out_low_v settle_up_ns settle_down_ns settle_ns} {
        expect {[printed $log $figure] ne ""} "no $figure: [lrange [split $log \n] end-8 end]"
    }
    expect_figure $log step_v 0.2 0.004
}
