# Steps that every primitive shares: parameters, checks, netlist, drawing, files

namespace eval pontoon {

    # A primitive NAME provides NAME_defaults, NAME_check, NAME_netlist and NAME_draw.
    # Nothing is drawn or written until NAME_check has passed.
    proc make {primitive arguments} {
        set p [read_parameters $primitive $arguments]
        set p [${primitive}_check $p]
        set name [dict get $p -name]
        set netlist [${primitive}_netlist $name $p]

        new_cell $name
        ${primitive}_draw $p
        write_cell $name [dict get $p -out] $netlist
        return $name
    }

    # Defaults merged with the caller's pairs; -name, -kit and -out are common to all
    proc read_parameters {primitive arguments} {
        set defaults [dict merge {-name "" -kit "" -out build} [${primitive}_defaults]]
        if {[llength $arguments] % 2} {
            refuse $primitive "parameters come in pairs, got '$arguments'"
        }
        set p $defaults
        foreach {key value} $arguments {
            if {![dict exists $defaults $key]} {
                refuse $primitive "unknown parameter $key"
            }
            dict set p $key $value
        }
        check_kit $primitive [dict get $p -kit]
        return $p
    }

    proc refuse {primitive message} {
        error "$primitive: $message"
    }

    proc check_kit {primitive kit} {
        set loaded [tech name]
        if {$kit eq ""} {
            set kit $loaded
        }
        if {$kit ne "sky130A" || $loaded ne "sky130A"} {
            refuse $primitive "-kit '$kit' is not sky130A (Magic has '$loaded' loaded)"
        }
    }

    proc need_count {primitive p key least} {
        set value [dict get $p $key]
        if {![string is integer -strict $value] || $value < $least} {
            refuse $primitive "$key must be a whole number of at least $least, got '$value'"
        }
    }

    proc need_size {primitive p key least rule_name} {
        set value [dict get $p $key]
        if {![string is double -strict $value]} {
            refuse $primitive "$key must be a size in um, got '$value'"
        }
        if {$value < $least - 1e-9} {
            refuse $primitive "$key $value um is under $least um ($rule_name)"
        }
        if {abs([snap $value] - $value) > 1e-9} {
            refuse $primitive "$key $value um is off the [rule grid] um grid"
        }
    }

    proc need_choice {primitive p key choices} {
        set value [dict get $p $key]
        if {$value ni $choices} {
            refuse $primitive "$key must be one of [join $choices {, }], got '$value'"
        }
    }

    # A res_xhigh_po_0p35 value; an empty value is allowed where the resistor is optional
    proc need_ohms {primitive p key {optional 0}} {
        set value [dict get $p $key]
        if {$optional && $value eq ""} {
            return
        }
        if {![string is double -strict $value] || $value <= 0} {
            refuse $primitive "$key must be a resistance above 0 ohm, got '$value'"
        }
        if {[catch {xres_length $value} message]} {
            refuse $primitive "$key $message"
        }
    }

    proc with_name {p name} {
        if {[dict get $p -name] eq ""} {
            dict set p -name $name
        }
        return $p
    }

    proc number_word {value} {
        return [string map {. p} [format %.3f $value]]
    }
}
