# Bad parameters stop with a message naming the parameter and write nothing; the sets just
# inside each limit are built

# a legal set of each primitive, which the cases below change
set good_sets {
    switch_stack {-stack 1 -fingers 1 -width 0.42 -length 0.15 -gate_ohms 5000 -body_ohms 5000}
    ptap_ring    {-width 0.99 -height 1.025 -rows 1 -gap 0.13}
    dnw_ring     {-width 1.86 -height 1.27 -rows 1}
    matched_pair {-type n -fingers 1 -width 0.42 -length 0.15 -order abba}
    current_mirror {-type n -ratio 1 -fingers 2 -width 0.42 -length 0.15}
    mim_array    {-side 1.0 -groups {A 1}}
}

# case, primitive, the change, the word its message must hold
set bad_cases {
    stack_zero            switch_stack {-stack 0}              -stack
    stack_garbled         switch_stack {-stack two}            -stack
    stack_finger_narrow   switch_stack {-width 0.415}          difftap.2
    stack_length_short    switch_stack {-length 0.145}         poly.1a
    stack_width_off_grid  switch_stack {-width 0.422}          grid
    stack_gate_zero       switch_stack {-gate_ohms 0}          -gate_ohms
    stack_body_negative   switch_stack {-body_ohms -1}         -body_ohms
    stack_ds_zero         switch_stack {-ds_ohms 0}            -ds_ohms
    stack_gate_small      switch_stack {-gate_ohms 3514}       P+poly.1a
    stack_body_small      switch_stack {-body_ohms 3514}       P+poly.1a
    stack_ds_small        switch_stack {-ds_ohms 3514}         P+poly.1a
    stack_fingers_even    switch_stack {-fingers 68}           LU.2.1
    stack_fingers_l016    switch_stack {-fingers 66 -length 0.16} LU.2.1
    stack_unknown         switch_stack {-colour red}           -colour
    stack_kit             switch_stack {-kit nokit}            nokit
    stack_pairs           switch_stack {-stack}                pairs
    stack_draw_min_982    switch_stack {-gate_ohms 982 -body_ohms 982} P+poly.1a
    stack_draw_body_2122  switch_stack {-stack 1 -fingers 23 -width 1.835 -length 0.375 -gate_ohms 29406 -body_ohms 2122} P+poly.1a
    stack_draw_ds_2157    switch_stack {-stack 3 -fingers 13 -width 35.405 -length 0.485 -gate_ohms 66567 -body_ohms 18232 -ds_ohms 2157} P+poly.1a
    stack_draw_fingers_66 switch_stack {-stack 1 -fingers 66 -width 0.42 -length 0.16 -gate_ohms 10000 -body_ohms 10000} LU.2.1
    stack_tap_zero        switch_stack {-tap_fingers 0}        -tap_fingers
    stack_tap_garbled     switch_stack {-tap_fingers some}     -tap_fingers
    stack_tap_runs_long   switch_stack {-fingers 140 -tap_fingers 68} LU.2.1

    ptap_width_small      ptap_ring    {-width 0.985}          -width
    ptap_height_small     ptap_ring    {-height 1.02}          -height
    ptap_rows_zero        ptap_ring    {-rows 0}               -rows
    ptap_rows_garbled     ptap_ring    {-rows 1.5}             -rows
    ptap_gap_small        ptap_ring    {-gap 0.125}            difftap.11
    ptap_gap_far          ptap_ring    {-gap 14.24}            LU.2
    ptap_gap_far_rows3    ptap_ring    {-width 2.675 -height 14.98 -rows 3 -gap 14.24} LU.2
    ptap_unknown          ptap_ring    {-inner 5}              -inner
    ptap_kit              ptap_ring    {-kit nokit}            nokit

    dnw_width_small       dnw_ring     {-width 1.855}          -width
    dnw_height_small      dnw_ring     {-height 1.265}         nwell.2a
    dnw_rows_zero         dnw_ring     {-rows 0}               -rows
    dnw_unknown           dnw_ring     {-gap 0.5}              -gap
    dnw_kit               dnw_ring     {-kit nokit}            nokit

    pair_fingers_zero     matched_pair {-fingers 0}            -fingers
    pair_width_narrow     matched_pair {-width 0.415}          difftap.2
    pair_length_short     matched_pair {-length 0.145}         poly.1a
    pair_type             matched_pair {-type x}               -type
    pair_order            matched_pair {-order abab}           -order
    pair_cc_odd           matched_pair {-order cc -fingers 3}  -fingers
    pair_width_far        matched_pair {-fingers 60 -width 25.415} LU.2
    pair_unknown          matched_pair {-ratio 2}              -ratio
    pair_kit              matched_pair {-kit nokit}            nokit

    mirror_fingers_zero   current_mirror {-fingers 0}          -fingers
    mirror_fingers_odd    current_mirror {-fingers 3}          -fingers
    mirror_ratio_zero     current_mirror {-ratio 0}            -ratio
    mirror_width_narrow   current_mirror {-width 0.415}        difftap.2
    mirror_length_short   current_mirror {-length 0.145}       poly.1a
    mirror_type           current_mirror {-type np}            -type
    mirror_width_far      current_mirror {-ratio 30 -width 25.995} LU.2
    mirror_unknown        current_mirror {-order cc}           -order
    mirror_kit            current_mirror {-kit nokit}          nokit

    mim_side_small        mim_array    {-side 0.995}           capm.1
    mim_side_large        mim_array    {-side 30.005}          wmax
    mim_side_garbled      mim_array    {-side big}             -side
    mim_group_zero        mim_array    {-groups {A 1 B 0}}     "group B"
    mim_group_twice       mim_array    {-groups {A 1 A 2}}     "named twice"
    mim_group_empty       mim_array    {-groups {{} 1}}        -groups
    mim_group_dummy       mim_array    {-groups {DUMMY 1}}     DUMMY
    mim_groups_odd        mim_array    {-groups {A 1 B}}       pairs
    mim_groups_none       mim_array    {-groups {}}            pairs
    mim_unknown           mim_array    {-ratio 2}              -ratio
    mim_kit               mim_array    {-kit nokit}            nokit
}

# case, primitive, the change: each just inside a limit above
set edge_cases {
    stack_least           switch_stack {}
    stack_fingers_odd     switch_stack {-fingers 67}
    stack_fingers_65      switch_stack {-fingers 65 -length 0.16}
    stack_ohms_least      switch_stack {-gate_ohms 3515 -body_ohms 3515 -ds_ohms 3515}
    stack_tap_runs        switch_stack {-fingers 140 -tap_fingers 67}
    ptap_least            ptap_ring    {}
    ptap_gap_inside       ptap_ring    {-gap 14.235}
    ptap_gap_inside_rows3 ptap_ring    {-width 2.675 -height 14.98 -rows 3 -gap 14.235}
    dnw_least             dnw_ring     {}
    dnw_rows_many         dnw_ring     {-rows 3}
    pair_least            matched_pair {}
    pair_cc_even          matched_pair {-order cc -fingers 2 -type p}
    pair_width_inside     matched_pair {-fingers 60 -width 25.41}
    mirror_least          current_mirror {}
    mirror_width_inside   current_mirror {-ratio 30 -width 25.99}
    mim_least             mim_array    {}
    mim_side_most         mim_array    {-side 30.0 -groups {A 1 B 1}}
}

# Every case in one Magic run; the results are kept for the tests below
proc run_input_cases {} {
    global good_sets bad_cases edge_cases input_results
    if {[info exists input_results]} {
        return $input_results
    }
    set folder [scratch inputs]
    set script ""
    set names {}
    foreach {name primitive change} [concat {*}[lmap {n p c w} $bad_cases {list $n $p $c}] $edge_cases] {
        if {$name in $names} {
            error "input case $name is listed twice"
        }
        lappend names $name
        if {[llength $change] % 2} {
            set parameters [concat [dict get $good_sets $primitive] $change]
        } else {
            set parameters [dict merge [dict get $good_sets $primitive] $change]
        }
        append script [format {
set status [catch {pontoon::%s -out %s %s} message]
puts "CASE %s $status [list $message]"
} $primitive [list [file join $folder $name]] $parameters $name]
    }
    set input_results {}
    foreach line [split [run_magic $folder $script] \n] {
        if {[regexp {^CASE (\S+) (\d) (.*)$} $line -> name status message]} {
            dict set input_results $name [list $status [lindex $message 0]]
        }
    }
    return $input_results
}

foreach {name primitive change word} $bad_cases {
    test input_$name [format {
        set results [run_input_cases]
        expect {[dict exists $results %1$s]} "case %1$s did not run"
        lassign [dict get $results %1$s] status message
        expect {$status == 1} "%2$s %3$s was accepted"
        expect {[string first %4$s $message] >= 0} "message does not name %4$s: $message"
        expect {[string match "%2$s: *" $message]} "message does not start with the primitive's name: $message"
        set folder [file join $project build tests inputs %1$s]
        expect {![file exists $folder] || [glob -nocomplain -directory $folder *] eq ""} "files were written for %1$s"
    } $name $primitive [list $change] [list $word]]
}

foreach {name primitive change} $edge_cases {
    test input_edge_$name [format {
        set results [run_input_cases]
        expect {[dict exists $results %1$s]} "case %1$s did not run"
        lassign [dict get $results %1$s] status message
        expect {$status == 0} "%2$s %3$s failed: $message"
        set folder [file join $project build tests inputs %1$s]
        foreach file [list mag/$message.mag gds/$message.gds netlist/$message.spice] {
            expect {[file exists [file join $folder $file]]} "$file was not written"
        }
    } $name $primitive [list $change]]
}
