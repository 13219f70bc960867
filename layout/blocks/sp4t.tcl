# SP4T receive switch: the sizes of its arms (doc/sp4t_sizing.md) and the arm cells that its
# schematic and layout are made of

namespace eval pontoon {

    # the series arm is the named set switch_stack arm, the shunt arm its 80 um twin
    proc sp4t_arm_parameters {} {
        set series [set_parameters switch_stack arm]
        set shunt [dict replace $series -fingers 5]
        return [list series $series shunt $shunt]
    }

    # Both arm cells into OUT, named from their parameters; returns series and shunt names
    proc sp4t_arm_cells {{out build}} {
        set names {}
        foreach {role parameters} [sp4t_arm_parameters] {
            lappend names $role [switch_stack -out $out {*}$parameters]
        }
        return $names
    }
}
