# Named parameter sets of each primitive, built in this order by layout/build.tcl

namespace eval pontoon {
    variable sets {
        switch_stack min {-stack 1 -fingers 1 -width 0.42 -length 0.15 -gate_ohms 5000 -body_ohms 5000}
        switch_stack mid {-stack 2 -fingers 4 -width 2.0 -length 0.15 -gate_ohms 10000 -body_ohms 10000 -ds_ohms 10000}
        switch_stack big {-stack 3 -fingers 10 -width 32.0 -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000}
        switch_stack edge1 {-stack 4 -fingers 5 -width 4.035 -length 0.215 -gate_ohms 14709 -body_ohms 6749}
        switch_stack edge2 {-stack 1 -fingers 65 -width 0.42 -length 0.16 -gate_ohms 10000 -body_ohms 10000}
        switch_stack edge3 {-stack 1 -fingers 1 -width 0.42 -length 0.15 -gate_ohms 3515 -body_ohms 3515}
        switch_stack edge4 {-stack 2 -fingers 25 -width 1.62 -length 0.5 -gate_ohms 33707 -body_ohms 5133 -ds_ohms 79591}
        switch_stack edge5 {-stack 2 -fingers 1 -width 0.42 -length 0.15 -gate_ohms 3515 -body_ohms 3515 -ds_ohms 80000}
        switch_stack edge6 {-stack 2 -fingers 21 -width 2.0 -length 0.15 -gate_ohms 10000 -body_ohms 10000 -tap_fingers 8}
        switch_stack arm {-stack 3 -fingers 36 -width 16.0 -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000}

        ptap_ring min {-width 0.99 -height 1.025 -rows 1 -gap 0.13}
        ptap_ring mid {-width 10.0 -height 8.0 -rows 1 -gap 0.5}
        ptap_ring big {-width 60.0 -height 60.0 -rows 2 -gap 0.5}
        ptap_ring edge1 {-width 2.675 -height 14.98 -rows 3 -gap 14.2}
        ptap_ring edge2 {-width 2.675 -height 14.98 -rows 3 -gap 14.235}

        dnw_ring min {-width 1.86 -height 1.27 -rows 1}
        dnw_ring mid {-width 10.0 -height 8.0 -rows 1}
        dnw_ring big {-width 60.0 -height 60.0 -rows 2}

        matched_pair min {-type n -fingers 1 -width 0.42 -length 0.15 -order abba}
        matched_pair mid {-type p -fingers 4 -width 2.0 -length 0.3 -order abba}
        matched_pair big {-type n -fingers 8 -width 5.0 -length 0.5 -order cc}

        current_mirror min {-type n -ratio 1 -fingers 2 -width 0.42 -length 0.15}
        current_mirror mid {-type p -ratio 3 -fingers 2 -width 2.0 -length 0.5}
        current_mirror big {-type n -ratio 4 -fingers 2 -width 2.0 -length 1.0}

        mim_array min {-side 1.0 -groups {A 1}}
        mim_array mid {-side 4.0 -groups {A 1 B 2}}
        mim_array big {-side 5.0 -groups {A 1 B 2 C 4}}
        mim_array edge1 {-side 1.47 -groups {A 1 B 9}}
    }

    # primitives whose cells hold a tap ring, for the ring check
    variable ringed {switch_stack ptap_ring dnw_ring matched_pair current_mirror}

    proc set_parameters {primitive set} {
        variable sets
        foreach {name label parameters} $sets {
            if {$name eq $primitive && $label eq $set} {
                return $parameters
            }
        }
        error "no parameter set $set for $primitive"
    }

    proc build_set {primitive set {out build}} {
        return [$primitive -name ${primitive}_$set -out $out {*}[set_parameters $primitive $set]]
    }
}
