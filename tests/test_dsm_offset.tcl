# The offset bench against its planted bug: 5 mV in series with the preamp's INP must move
# every Monte Carlo sample's offset down by 5 mV, on the drawn preamp's schematic netlist

# signoff's header for a tt sample with mismatch, as it writes it
proc offset_header {seed} {
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list ".param MC_MM_SWITCH=1" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach part {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
            models_bjt models_diodes models_resistors models_capacitors} {
        lappend lines ".include [file join $kit continuous $part.spice]"
    }
    lappend lines ".include [file join $kit corners tt.spice]" \
        ".include [file join $kit corners tt specialized_cells.spice]" \
        ".include [file join $kit rescap res_typical__cap_typical.spice]" \
        ".include [file join $kit rescap res_typical__cap_typical__lin.spice]" \
        ".option seed=$seed" ".temp 27" ".param vdd=1.8"
    return $lines
}

proc run_offset_sample {folder bench seed} {
    global project
    set body [split [read_file $bench] \n]
    set lines [list "* [file tail $bench], sample $seed" {*}[offset_header $seed] \
        ".include [file join $project build netlist dsm_preamp.spice]" {*}[lrange $body 1 end]]
    set log [lindex [run_deck $folder $lines] 1]
    set value [printed $log vos_mv]
    if {$value eq ""} {
        error "sample $seed of [file tail $bench] printed no vos_mv: [lrange [split $log \n] end-6 end]"
    }
    return $value
}

# Three samples with the bench as it stands and with the planted bug; each must read
# 5.0 +/- 0.3 mV lower, and the samples must differ from each other, or the mismatch was off
test dsm_offset_planted_5mv {
    global project
    set folder [scratch dsm_offset_planted]
    file mkdir [file join $folder copy benches]
    file copy [file join $project benches dsm_offset.sp] [file join $folder copy benches]
    set here [pwd]
    cd [file join $folder copy]
    lassign [run_command patch -p1 -F0 -i [file join $project tests faults offset_5mv.patch]] code output
    cd $here
    expect {$code == 0} "the planted bug does not apply: $output"

    set clean {}
    foreach seed {1 2 3} {
        set before [run_offset_sample [file join $folder clean_$seed] [file join $project benches dsm_offset.sp] $seed]
        set after [run_offset_sample [file join $folder planted_$seed] [file join $folder copy benches dsm_offset.sp] $seed]
        set shift [expr {$after - $before}]
        expect {abs($shift + 5.0) <= 0.3} "sample $seed: $before mV, $after mV with the bug, a shift of $shift mV, not -5 mV"
        lappend clean $before
    }
    expect {[llength [lsort -unique -real $clean]] == 3} "the three samples read $clean mV, so the mismatch did not vary"
}
