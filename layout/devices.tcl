# Device constants taken from the kit's models (libs.tech/combined), for sizing from the model

namespace eval pontoon {
    variable device
    array set device {
        nfet_model          sky130_fd_pr__nfet_01v8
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

    # Netlist length (Magic's drawn body plus 0.16 um) that simulates as the requested value at tt, 27 C
    proc xres_length {ohms} {
        variable device
        set weff [xres_effective_width]
        set dt [expr {$device(xres_temp) - $device(xres_tnom)}]
        set body_t [expr {1 + $device(xres_body_tc1) * $dt + $device(xres_body_tc2) * $dt * $dt}]
        set head_t [expr {1 + $device(xres_head_tc1) * $dt + $device(xres_head_tc2) * $dt * $dt}]
        set head [expr {$device(xres_head) / ($weff + $device(xres_head_width)) * $head_t}]
        set body [expr {$ohms - 2 * $head}]
        if {$body <= 0} {
            error "resistor of $ohms ohm is below the two contact heads of a res_xhigh_po_0p35"
        }
        set leff [expr {$body * $weff / ($device(xres_sheet) * $body_t)}]
        set drawn [snap [expr {$leff + $device(xres_length_offset) - $device(xres_magic_extra)}]]
        if {$drawn <= 0} {
            error "resistor of $ohms ohm is shorter than a res_xhigh_po_0p35 can be drawn"
        }
        return [format %.3f [expr {$drawn + $device(xres_magic_extra)}]]
    }
}
