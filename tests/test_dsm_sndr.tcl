# The SNDR bench's own measurements, its .control block and parameters taken from
# benches/dsm_sndr.sp, on made-up integrator outputs and bit streams over a short record

# The bench's parameters and .control block round stand-in sources for out1, out2 and bit_v
proc sndr_deck {folder sources} {
    global project
    set lines [list "* made-up loop outputs"]
    set inside 0
    set control {}
    foreach line [split [read_file [file join $project benches dsm_sndr.sp]] \n] {
        if {[regexp {^\.(param|csparam) } $line] && ![string match ".param boltzmann*" $line]} {
            lappend lines $line
        }
        if {$line eq ".control"} {
            set inside 1
        }
        if {$inside} {
            lappend control $line
        }
        if {$line eq ".endc"} {
            set inside 0
        }
    }
    if {[lindex $control end] ne ".endc"} {
        error "benches/dsm_sndr.sp holds no whole .control block"
    }
    lappend lines ".param vdd=1.8 settle=4 periods=64" {*}$sources {*}$control ".end"
    lassign [run_deck $folder $lines] code log
    return $log
}

proc swing_case {name high1 low1 high2 low2} {
    set sources [list \
        "Bout1 out1 0 v = 0.9 + ($high1 - $low1)/2 + ($high1 + $low1)/2*sin(2*3.14159265*1meg*time)" \
        "Bout2 out2 0 v = 0.9 + ($high2 - $low2)/2 + ($high2 + $low2)/2*sin(2*3.14159265*1meg*time)" \
        "Vbit bit_v 0 0"]
    return [printed [sndr_deck [scratch dsm_sndr_$name] $sources] int_swing_v]
}

# The larger excursion of either output on either side, whichever output holds it
test dsm_sndr_swing {
    foreach {name high1 low1 high2 low2 expected} {
        first_high 0.30 0.30 0.10 0.10 0.30
        second_high 0.10 0.10 0.30 0.30 0.30
        first_low 0.20 0.35 0.10 0.10 0.35
        second_low 0.10 0.10 0.20 0.33 0.33
    } {
        set swing [swing_case $name $high1 $low1 $high2 $low2]
        expect {$swing ne "" && abs($swing - $expected) < 2e-3} "$name: int_swing_v '$swing' against $expected"
    }
}

# An excursion before the record starts is the loop's start-up, not its swing
test dsm_sndr_swing_after_settling {
    set sources [list \
        "Bout1 out1 0 v = 0.9 + 0.1*sin(2*3.14159265*1meg*time) + (time < 100n ? 0.5 : 0)" \
        "Bout2 out2 0 v = 0.9" "Vbit bit_v 0 0"]
    set swing [printed [sndr_deck [scratch dsm_sndr_settling] $sources] int_swing_v]
    expect {$swing ne "" && abs($swing - 0.1) < 2e-3} "int_swing_v '$swing' against 0.1"
}

# One line a period in the middle of phase 1, 0 and 1 as the register held them
test dsm_sndr_bits {
    global project
    set folder [scratch dsm_sndr_bits]
    set sources [list "Bout1 out1 0 v = 0.9" "Bout2 out2 0 v = 0.9" \
        "Vbit bit_v 0 pulse(0 1 {settle*period + 0.25*period} 10p 10p {period - 20p} {2*period})"]
    sndr_deck $folder $sources
    set lines [split [string trim [read_file [file join $folder bits.txt]]] \n]
    expect {[llength $lines] == 64} "[llength $lines] lines"
    set bits [lmap line $lines {expr {round([lindex $line 1])}}]
    expect {[lrange $bits 0 5] eq {0 1 0 1 0 1} && [lindex $bits end] == 1} "bits [lrange $bits 0 7] ... [lindex $bits end]"
    set first [lindex [lindex $lines 0] 0]
    expect {abs($first - 4 / 26e6) < 1e-12} "first sample at $first s"
}

test dsm_sndr_stopped_short {
    set sources [list "Bout1 out1 0 v = 0.9 + (time > 1u ? sqrt(-1 - time) : 0)" "Bout2 out2 0 v = 0.9" "Vbit bit_v 0 0"]
    set log [sndr_deck [scratch dsm_sndr_stopped] $sources]
    expect {[printed $log int_swing_v] eq "" && [string match "*int_swing_v: no figure*" $log]} "log: [string range $log end-300 end]"
}

# A kick early in a phase counts in the peak, not in the state's swing
test dsm_sndr_kick {
    set sources [list \
        "Bout1 out1 0 v = 0.9 + 0.1*sin(2*3.14159265*1meg*time) - 0.3*(time/period - floor(time/period) > 0.33 && time/period - floor(time/period) < 0.36 ? 1 : 0)" \
        "Bout2 out2 0 v = 0.9" "Vbit bit_v 0 0"]
    set log [sndr_deck [scratch dsm_sndr_kick] $sources]
    set swing [printed $log int_swing_v]
    set peak [printed $log int_peak_v]
    expect {$swing ne "" && abs($swing - 0.1) < 2e-3} "int_swing_v '$swing' against 0.1"
    expect {$peak ne "" && $peak > 0.35 && $peak < 0.401} "int_peak_v '$peak' against about 0.4"
}
