# Named parameter sets of each primitive

namespace eval pontoon {
    variable sets
    array set sets {
        switch_stack,min {-stack 1 -fingers 1 -width 0.42 -length 0.15 -gate_ohms 5000 -body_ohms 5000}
        switch_stack,mid {-stack 2 -fingers 4 -width 2.0 -length 0.15 -gate_ohms 10000 -body_ohms 10000 -ds_ohms 10000}
        switch_stack,big {-stack 3 -fingers 10 -width 32.0 -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000}
    }

    proc build_set {primitive set {out build}} {
        variable sets
        if {![info exists sets($primitive,$set)]} {
            error "no parameter set $set for $primitive"
        }
        return [$primitive -name ${primitive}_$set -out $out {*}$sets($primitive,$set)]
    }
}
