# Resistor lengths from the model, against ngspice with the kit's combined models

namespace eval pontoon {}
foreach part {rules draw devices} {
    source [file join $project layout $part.tcl]
}

proc resistor_deck {corner lengths} {
    global env
    set deck "* res_xhigh_po_0p35 values at $corner\n"
    append deck ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $corner\n"
    append deck ".temp 27\n"
    set index 0
    foreach length $lengths {
        incr index
        append deck "V$index a$index 0 0.1\n"
        append deck "X$index a$index 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=$length\n"
    }
    append deck ".control\nop\n"
    for {set i 1} {$i <= $index} {incr i} {
        append deck "let ohms$i = -0.1 / i(V$i)\nprint ohms$i\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# A requested value simulates as that value at tt within 0.5%
test resistor_sizing_tt {
    set requests {5000 10000 25000}
    set lengths {}
    foreach ohms $requests {
        lappend lengths [pontoon::xres_length $ohms]
    }
    set values [run_ngspice [scratch resistor_tt] [resistor_deck tt $lengths]]
    set index 0
    foreach ohms $requests {
        incr index
        expect {[dict exists $values ohms$index]} "ngspice printed no value for $ohms ohm"
        set simulated [dict get $values ohms$index]
        expect {abs($simulated / $ohms - 1) < 0.005} "$ohms ohm requested, $simulated ohm simulated"
    }
}

# The plan's figures for 17.5 um: 129 kohm at tt, 148 and 110 kohm with the kit's high and low
# resistor parameters (sections hh and ll; the ss and ff sections keep nominal resistors)
test resistor_plan_figures {
    foreach corner {tt hh ll} expected {129e3 148e3 110e3} {
        set values [run_ngspice [scratch resistor_$corner] [resistor_deck $corner 17.5]]
        expect {[dict exists $values ohms1]} "ngspice printed no value at $corner"
        set simulated [dict get $values ohms1]
        expect {abs($simulated / $expected - 1) < 0.01} "17.5 um at $corner: $simulated ohm, plan $expected"
    }
}

# The shortest clean body is as long as the resistor is wide (P+poly.1a): 3515 ohm rounds to it
test resistor_least_body {
    set status [catch {pontoon::xres_length 3514} message]
    expect {$status == 1 && [string match "*P+poly.1a*the smallest is 3515 ohm" $message]} "3514 ohm gave: $message"
    expect {[pontoon::xres_length 3515] == 0.51} "3515 ohm gave [pontoon::xres_length 3515], not 0.51"
    set status [catch {pontoon::xres_length 200} message]
    expect {$status == 1 && [string match "*P+poly.1a*" $message]} "200 ohm gave: $message"
}

# The value quoted for the shortest body is the tt value of that length, as ngspice gives it
test resistor_least_body_value {
    set length [pontoon::xres_length 3515]
    set values [run_ngspice [scratch resistor_least] [resistor_deck tt $length]]
    expect {[dict exists $values ohms1]} "ngspice printed no value"
    set simulated [dict get $values ohms1]
    set quoted [pontoon::xres_ohms $length]
    expect {abs($simulated / $quoted - 1) < 0.005} "$length um: quoted $quoted ohm, simulated $simulated ohm"
}
