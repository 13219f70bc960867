# Device constants taken from the kit's models (libs.tech/combined), for sizing from the model

namespace eval pontoon {
    variable device
    array set device {
        nfet_model          sky130_fd_pr__nfet_01v8
        pfet_model          sky130_fd_pr__pfet_01v8
        mim_model           sky130_fd_pr__cap_mim_m3_1
        mim_side_max        30.0
        xres_model          sky130_fd_pr__res_xhigh_po_0p35
        xres_width          0.35
        xres_sheet          2000.0
        xres_length_offset  0.0592
        xres_head           188.2
        xres_head_width     1.41
        xres_crowding       0.0672
        xres_crowding_width 0.69
        xres_width_loss     0.056
        xres_body_tc1       -2.47e-3
        xres_body_tc2       2.7e-6
        xres_head_tc1       -4.3e-4
        xres_head_tc2       -1.3e-5
        xres_tnom           25.0
        xres_temp           27.0
        xres_magic_extra    0.16
    }

    # Effective width of a res_xhigh_po_0p35 body at tt (0.27 um for 0.35 um drawn)
    proc xres_effective_width {} {
        variable device
        set w $device(xres_width)
        return [expr {$w - $device(xres_width_loss)
                      - $device(xres_crowding) * max($device(xres_crowding_width) - $w, 0.0)}]
    }

    # Body and head temperature factors at the build temperature
    proc xres_factors {} {
        variable device
        set dt [expr {$device(xres_temp) - $device(xres_tnom)}]
        set body [expr {1 + $device(xres_body_tc1) * $dt + $device(xres_body_tc2) * $dt * $dt}]
        set head [expr {1 + $device(xres_head_tc1) * $dt + $device(xres_head_tc2) * $dt * $dt}]
        return [list $body $head]
    }

    # Both contact heads of a res_xhigh_po_0p35, in ohm
    proc xres_heads {} {
        variable device
        lassign [xres_factors] body_t head_t
        return [expr {2 * $device(xres_head) / ([xres_effective_width] + $device(xres_head_width)) * $head_t}]
    }

    # Value at tt and the build temperature of a netlist length (Magic's drawn body plus 0.16 um)
    proc xres_ohms {length} {
        variable device
        lassign [xres_factors] body_t head_t
        set leff [expr {$length - $device(xres_length_offset)}]
        return [expr {$leff * $device(xres_sheet) * $body_t / [xres_effective_width] + [xres_heads]}]
    }

    # Netlist length that simulates as the requested value at tt, 27 C. The drawn body may
    # not be shorter than it is wide (P+poly.1a).
    proc xres_length {ohms} {
        variable device
        lassign [xres_factors] body_t head_t
        set body [expr {$ohms - [xres_heads]}]
        set leff [expr {$body * [xres_effective_width] / ($device(xres_sheet) * $body_t)}]
        set drawn [snap [expr {$leff + $device(xres_length_offset) - $device(xres_magic_extra)}]]
        set least [rule P+poly.1a]
        if {$drawn < $least - 1e-9} {
            set smallest [expr {int(ceil([xres_ohms [expr {$least - [rule grid] / 2.0 + $device(xres_magic_extra)}]]))}]
            error "resistor of $ohms ohm needs a res_xhigh_po_0p35 body of $drawn um, under the $least um of P+poly.1a; the smallest is $smallest ohm"
        }
        return [format %.3f [expr {$drawn + $device(xres_magic_extra)}]]
    }
}
