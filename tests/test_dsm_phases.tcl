# The SNDR bench's XSPICE phase generator, taken alone from benches/dsm_sndr.sp: every pair of
# opposite phases at least 1 ns apart, and each delayed phase falling 0.5 ns after its phase

proc phase_deck {} {
    global project
    set lines [list "* phase generator alone" ".param vdd=1.8 clock=26meg" ".param period={1/clock}"]
    set inside 0
    foreach line [split [read_file [file join $project benches dsm_sndr.sp]] \n] {
        if {[string match "Vclock *" $line]} {
            set inside 1
        }
        if {[string match "Ahigh *" $line]} {
            set inside 0
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 10} {
        error "benches/dsm_sndr.sp holds no phase generator from Vclock to Ahigh"
    }
    lappend lines "Ameter \[phase1 phase1d phase2 phase2d\] \[m1 m1d m2 m2d\] meter" \
        ".model meter dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)" \
        ".control" "set num_threads=1" "tran 10p 160n"
    # the third period's edges: the clock rises at 0.25 and falls at 0.75 of each period
    foreach {name signal edge from} {
        p1_fall m1 fall 2.2 p1d_fall m1d fall 2.2 p2_rise m2 rise 2.2
        p2_fall m2 fall 2.7 p2d_fall m2d fall 2.7 p1_rise m1 rise 2.7 p1d_rise m1d rise 2.7 p2d_rise m2d rise 2.2
    } {
        lappend lines "meas tran $name when v($signal)=0.5 $edge=1 from=[expr {$from / 26e6}]"
    }
    lappend lines "let gap_12 = p2_rise - p1d_fall" "let gap_21 = p1_rise - p2d_fall" \
        "let late_1 = p1d_fall - p1_fall" "let late_2 = p2d_fall - p2_fall" \
        "let lead_1 = p1d_rise - p1_rise" "let lead_2 = p2d_rise - p2_rise"
    foreach name {gap_12 gap_21 late_1 late_2 lead_1 lead_2} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    return $lines
}

test dsm_phases_apart {
    lassign [run_deck [scratch dsm_phases] [phase_deck]] code log
    expect {$code == 0} "ngspice failed: [lindex [split [string trim $log] \n] end]"
    foreach name {gap_12 gap_21} {
        set gap [printed $log $name]
        expect {$gap ne "" && $gap >= 1e-9} "$name is '$gap' s"
    }
    foreach name {late_1 late_2} {
        set late [printed $log $name]
        expect {$late ne "" && abs($late - 0.5e-9) < 10e-12} "$name is '$late' s"
    }
    foreach name {lead_1 lead_2} {
        set lead [printed $log $name]
        expect {$lead ne "" && $lead >= 0 && $lead < 10e-12} "$name is '$lead' s"
    }
}
