# SKY130 layout rules used by the pontoon procs, in microns, under the kit's rule names

namespace eval pontoon {
    variable rules
    array set rules {
        grid          0.005

        poly.1a       0.15
        poly.2        0.21
        poly.8        0.13
        poly.9        0.48

        difftap.2     0.42
        difftap.3     0.27
        difftap.8     0.18
        difftap.9     0.34
        difftap.10    0.18
        difftap.11    0.13

        licon.1       0.17
        licon.1c      2.0
        licon.2       0.17
        licon.5c      0.06
        licon.7       0.12
        licon.8       0.05
        licon.8a      0.08
        licon.9       0.11
        licon.11      0.055
        licon.14      0.19

        ct.1          0.17

        li.1          0.17
        li.3          0.17
        li.5          0.08
        li.6          0.0561

        met1.2        0.14
        met1.4        0.03
        met1.5        0.06
        met1.6        0.083

        psdm.5a       0.125
        nsd.5a        0.125

        rpm.1a        1.27
        rpm.3         0.2
        rpm.6         0.2

        via.1a        0.15
        via.4a        0.055
        via.5a        0.085

        met2.2        0.14
        met3.2        0.3

        via2.1a       0.2
        via2.4        0.04
        via2.4a       0.085
        met3.4        0.065
        met2.4        0.055
        met2.5        0.085

        nwell.1       0.84
        nwell.2a      1.27
        nwell.5a      0.4
        nwell.7       1.03

        P+poly.1a     0.35

        capm.1        1.0
        capm.2b       1.2
        capm.3        0.14
        capm.4        0.14
        via3.1        0.2
        via3.4        0.06
        via3.5        0.09
        met3.1        0.3
        met3.6        0.24
        met4.1        0.3
        met4.2        0.3
        met4.3        0.065
    }

    # Magic's full deck reaches 17 x 0.84 + 0.635 um from a tap contact, where the manual
    # says 15 um from the tap
    set rules(LU.2)   14.915
    set rules(LU.2.1) 14.915
    set rules(LU.3)   14.915

    proc rule {name} {
        variable rules
        if {![info exists rules($name)]} {
            error "rule $name is not in layout/rules.tcl"
        }
        return $rules($name)
    }
}
