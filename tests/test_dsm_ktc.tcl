# The SNDR bench's kT/C sources, each taken alone from benches/dsm_sndr.sp: sigma against
# sqrt(2kT/C) at two temperatures, one value a period held through the period, and the same
# draws from the same seed

# The bench's kT/C lines, with the nodes that they hang on grounded
proc ktc_deck {celsius periods extra} {
    global project
    set lines [list "* kT/C sources alone" ".option seed=7" ".param clock=26meg" ".param period={1/clock}" ".temp $celsius"]
    set found 0
    foreach line [split [read_file [file join $project benches dsm_sndr.sp]] \n] {
        if {[regexp {^(\.param boltzmann|Vunit|Bnoise)} $line]} {
            lappend lines $line
            incr found
        }
    }
    if {$found != 7} {
        error "benches/dsm_sndr.sp holds $found of the 7 kT/C lines"
    }
    lappend lines "Vin in 0 0" "Vout1 out1 0 0" "Vvcm vcm 0 0" ".csparam period={period}" \
        ".csparam stop={$periods*period}" ".csparam largest={period/8}" \
        ".control" "set num_threads=1" "tran \$&period \$&stop 0 \$&largest" {*}$extra ".endc" ".end"
    return $lines
}

# sigma and mean of the value at the start of each period
proc ktc_sigmas {folder celsius periods} {
    set extra [list "linearize v(in_noisy) v(out1_noisy) v(vcm_noisy)"]
    foreach node {in_noisy out1_noisy vcm_noisy} {
        lappend extra "let mean_$node = mean(v($node))" \
            "let sigma_$node = sqrt(mean((v($node) - mean_$node)^2))" \
            "let first_$node = v($node)\[5\]" \
            "echo \"sigma_$node = \$&sigma_$node\"" "echo \"mean_$node = \$&mean_$node\"" \
            "echo \"first_$node = \$&first_$node\""
    }
    lassign [run_deck $folder [ktc_deck $celsius $periods $extra]] code log
    if {$code} {
        error "ngspice failed: [lindex [split [string trim $log] \n] end]"
    }
    return $log
}

# intended sigma: both phases' kT/C of each capacitor referred to its input
proc ktc_intended {celsius farads} {
    expr {sqrt(2 * 1.380649e-23 * ($celsius + 273.15) / $farads)}
}

# 2000 draws give sigma within about 1.6% (one standard error), so 5% is three of them
test dsm_ktc_sigma {
    foreach celsius {27 125} {
        set log [ktc_sigmas [scratch dsm_ktc_$celsius] $celsius 2000]
        foreach node {in_noisy out1_noisy vcm_noisy} farads {0.9945e-12 0.4973e-12 0.2486e-12} {
            set sigma [printed $log sigma_$node]
            set mean [printed $log mean_$node]
            set intended [ktc_intended $celsius $farads]
            expect {$sigma ne "" && abs($sigma / $intended - 1) < 0.05} \
                "$node at $celsius C: sigma $sigma V against $intended V"
            expect {abs($mean) < 4 * $intended / sqrt(2000)} "$node at $celsius C: mean $mean V"
        }
    }
}

# the same seed gives the same draws
test dsm_ktc_repeats {
    set first [ktc_sigmas [scratch dsm_ktc_first] 27 200]
    set second [ktc_sigmas [scratch dsm_ktc_second] 27 200]
    foreach node {in_noisy out1_noisy vcm_noisy} {
        expect {[printed $first first_$node] ne "" && [printed $first first_$node] eq [printed $second first_$node]} \
            "$node: [printed $first first_$node] then [printed $second first_$node]"
    }
}
