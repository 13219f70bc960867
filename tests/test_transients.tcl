# The switch's transient benches on made-up switches with known answers: P1dB, its settling
# guard and power, the switching time on both edges in both orders, IIP3, and the runs that
# must give no figure

proc transient_case {name} {
    global project
    return [file join $project tests cases transients $name]
}

# Runs a bench on a made-up switch; PARAMETERS come after the bench's own .param lines, as
# signoff's do. Returns the log's text.
proc run_bench_case {folder bench switch {parameters ""} {arms 1}} {
    global project
    set body [split [read_file [file join $project benches $bench]] \n]
    set lines [list "* $bench on [file tail $switch]" ".param vdd=1.8"]
    if {$arms} {
        lappend lines ".include [transient_case arms.spice]"
    }
    lappend lines ".include $switch" {*}[lsearch -all -inline -not -exact [lrange $body 1 end] .end]
    if {$parameters ne ""} {
        lappend lines ".param $parameters"
    }
    lappend lines .end
    return [lindex [run_deck $folder $lines] 1]
}

proc dbm_of {volts} {
    return [expr {10 * log10($volts * $volts / 400.0) + 30}]
}

# Gain of the cubic switch at an available power: a = A/2 at RFC, fundamental (a - 3/4 beta a^3)
proc cubic_gain_db {dbm gain beta} {
    set a [expr {sqrt(8 * 50 * pow(10, ($dbm - 30) / 10.0)) / 2}]
    return [expr {20 * log10($gain * (1 - 0.75 * $beta * $a * $a))}]
}

# The cubic switch falls 1 dB at 16 dBm; the bench interpolates between 15 and 17 dBm, so the
# answer is that interpolation of the curve's own gains
test p1db_cubic_curve {
    set log [run_bench_case [scratch p1db_cubic] sp4t_p1db.sp [transient_case cubic.spice]]
    set gains [lmap dbm {0 15 17} {cubic_gain_db $dbm 0.9 0.03642}]
    lassign $gains g0 g15 g17
    set expected [expr {15 + ($g0 - 1 - $g15) * 2 / ($g17 - $g15)}]
    set found [printed $log p1db_dbm]
    expect {$found ne ""} "no p1db_dbm: [lrange [split $log \n] end-12 end]"
    expect {abs($found - $expected) < 0.02} "p1db_dbm $found, by hand $expected"
    set tau [printed $log tau_ns]
    expect {abs($tau - 10.0) < 0.2} "tau_ns $tau, the made-up poles are 10 ns"
    set small [printed $log ss_gain_db]
    expect {abs($small - $g0) < 0.005} "ss_gain_db $small, by hand $g0"
}

# A = 3.557 V is 15.0 dBm of available power; with no compression the top level, 17 dBm, is
# printed as a lower bound with a note
test p1db_power_and_bound {
    set log [run_bench_case [scratch p1db_power] sp4t_p1db.sp [transient_case cubic.spice] "beta=0 a1=3.557"]
    expect {[regexp -line {^level 1: (\S+) dBm available} $log -> power]} "no level 1 line"
    expect {abs($power - 15.0) < 0.005} "3.557 V reads $power dBm"
    expect {abs([dbm_of 3.557] - 15.0) < 0.005} "the hand formula reads [dbm_of 3.557] dBm"
    expect {[printed $log p1db_dbm] == 17} "p1db_dbm [printed $log p1db_dbm]"
    expect {[string match "*p1db: a lower bound*" $log]} "no lower-bound note"
}

# A gain that drifts with 70 ns against 10 ns poles fails the guard, and no figure is printed
test p1db_drift_refused {
    set log [run_bench_case [scratch p1db_drift] sp4t_p1db.sp [transient_case drifting.spice]]
    expect {[printed $log p1db_dbm] eq ""} "a drifting gain gave p1db_dbm [printed $log p1db_dbm]"
    expect {[string match "*is not settled within 0.05 dB*" $log]} "no unsettled level in the log"
}

# A switch without the probed nodes cannot give its poles, so the run gives no figure
test p1db_no_probe {
    set log [run_bench_case [scratch p1db_no_probe] sp4t_p1db.sp [transient_case no_probe.spice] "" 0]
    expect {[printed $log p1db_dbm] eq ""} "a switch without poles gave p1db_dbm [printed $log p1db_dbm]"
}

# RF1's amplitude crosses 90% rising and 10% falling after tau ln 10 from the edge's middle;
# the slower edge is the figure, whichever it is
test switching_edges_both_orders {
    foreach {rise fall slower} {5 10 t_off_ns 10 5 t_on_ns} {
        set log [run_bench_case [scratch switching_$rise$fall] sp4t_switching.sp [transient_case edges.spice] \
            "rise_tau=${rise}n fall_tau=${fall}n" 0]
        set on [printed $log t_on_ns]
        set off [printed $log t_off_ns]
        expect {$on ne "" && $off ne ""} "rise $rise fall $fall: no edges in [lrange [split $log \n] end-8 end]"
        set hand_on [expr {$rise * log(10)}]
        set hand_off [expr {$fall * log(10)}]
        expect {abs($on / $hand_on - 1) < 0.03} "rise $rise ns: t_on_ns $on, by hand $hand_on"
        expect {abs($off / $hand_off - 1) < 0.03} "fall $fall ns: t_off_ns $off, by hand $hand_off"
        set sw [printed $log t_sw_us]
        expect {abs($sw * 1000 - [printed $log $slower]) < 1e-6} "t_sw_us $sw is not $slower"
    }
}

# An amplitude that rises with 100 ns cannot reach 90% in the 100 ns window: no figure
test switching_never_crosses {
    set log [run_bench_case [scratch switching_short] sp4t_switching.sp [transient_case edges.spice] \
        "rise_tau=100n" 0]
    expect {[printed $log t_sw_us] eq ""} "a switch that never turns on gave t_sw_us [printed $log t_sw_us]"
    expect {[string match "*switching: no figure*" $log]} "no message"
}

# The cubic switch with two tones of amplitude a at RFC (a = A/2): each tone comes out as
# gain (a - 9/4 beta a^3), each product as gain 3/4 beta a^3, so the bench's intercept at the
# upper level, 9 dBm, is P + 10 log10((1 - 9/4 beta a^2) / (3/4 beta a^2)). The products' own
# intercept, where 3/4 beta a^3 = a, is 30.0 dBm for beta = 4/300; the 1:1 line has fallen
# 0.1 dB by 9 dBm.
test iip3_cubic {
    set log [run_bench_case [scratch iip3_cubic] sp4t_iip3.sp [transient_case cubic.spice] \
        "beta=0.0133333 settle_ns=10 dbm0=3 dbm1=9"]
    set found [printed $log iip3_dbm]
    expect {$found ne ""} "no iip3_dbm: [lrange [split $log \n] end-8 end]"
    set a [expr {sqrt(8 * 50 * pow(10, (9 - 30) / 10.0)) / 2}]
    set x [expr {0.0133333 * $a * $a}]
    set hand [expr {9 + 10 * log10((1 - 2.25 * $x) / (0.75 * $x))}]
    expect {abs($found - $hand) < 0.05} "iip3_dbm $found, by hand $hand"
    expect {abs($hand - 30.0) < 0.25} "the hand figure $hand is far from the products' own 30 dBm"
    expect {abs([printed $log product_slope] - 3) < 0.05} "product slope [printed $log product_slope]"
}

# A linear switch has no products to rise 3:1, so no figure
test iip3_linear_refused {
    set log [run_bench_case [scratch iip3_linear] sp4t_iip3.sp [transient_case cubic.spice] \
        "beta=0 settle_ns=10 dbm0=3 dbm1=9"]
    expect {[printed $log iip3_dbm] eq ""} "a linear switch gave iip3_dbm [printed $log iip3_dbm]"
    expect {[string match "*iip3: no figure*" $log]} "no message"
}

# The P1dB bench's small-signal gain is the insertion loss that sp gives at 1.9 GHz, within
# 0.05 dB (review R3), on the schematic switch at tt, 27 C
test p1db_gain_is_insertion_loss {
    global project
    set netlist [file join $project build netlist sp4t.spice]
    expect {[file readable $netlist]} "$netlist is missing; run make schematic first"
    lassign [run_command bash -c "source [file join $project tools kit.sh] && out=[file join $project build tests models] write_models tt typical"] code models
    expect {$code == 0} "models: $models"
    set folder [scratch p1db_gain]
    set head [list "* the switch at tt, 27 C" ".include $models" ".temp 27" ".param vdd=1.8" ".option reltol=1e-4" ".include $netlist"]
    set body [lsearch -all -inline -not -exact [lrange [split [read_file [file join $project benches sp4t_p1db.sp]] \n] 1 end] .end]
    write_file [file join $folder p1db deck.sp] [join [concat $head $body [list ".param levels=1" .end]] \n]\n
    set sp [list {*}$head \
        "Vport1 rfc 0 dc 2m ac 1 portnum 1 z0 50" "Vport2 rf1 0 dc 1m ac 0 portnum 2 z0 50" \
        "Vport3 rf2 0 dc 1m ac 0 portnum 3 z0 50" "Vport4 rf3 0 dc 1m ac 0 portnum 4 z0 50" \
        "Vport5 rf4 0 dc 1m ac 0 portnum 5 z0 50" \
        "Xdut rfc rf1 rf2 rf3 rf4 c1 0 0 0 0 c2b c2b c2b c2b 0 sp4t" "Vc1 c1 0 1.8" "Vc2b c2b 0 1.8" \
        ".control" "sp lin 1 1.9e9 1.9e9" "let loss = -db(s_2_1)" {echo "il_1900_db = $&loss"} ".endc" .end]
    write_file [file join $folder sp deck.sp] [join $sp \n]\n
    set here [pwd]
    foreach run {p1db sp} {
        cd [file join $folder $run]
        catch {exec ngspice -b deck.sp > log 2>@1}
        cd $here
    }
    set gain [printed [read_file [file join $folder p1db log]] ss_gain_db]
    set loss [printed [read_file [file join $folder sp log]] il_1900_db]
    expect {$gain ne "" && $loss ne ""} "gain '$gain', loss '$loss'"
    expect {abs($gain + $loss) < 0.05} "small-signal gain $gain dB against $loss dB of loss at 1.9 GHz"
}

# A transient that stops short gives no figure, on each bench
test transients_stopped_short {
    foreach {bench name} {sp4t_p1db.sp p1db_dbm sp4t_switching.sp t_sw_us sp4t_iip3.sp iip3_dbm} {
        set log [run_bench_case [scratch stopped_[file rootname $bench]] $bench [transient_case breaking.spice]]
        expect {[printed $log $name] eq ""} "$bench gave $name [printed $log $name] after stopping short"
        expect {[string match "*no figure*" $log]} "$bench: no message"
    }
}
