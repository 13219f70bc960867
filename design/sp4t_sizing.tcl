#!/usr/bin/env tclsh
# SP4T arm sizing from the device table of design/device_fom.sh:
#   tclsh design/sp4t_sizing.tcl ?-table FILE? ?-series FINGERS? ?-shunt FINGERS? ?-bus UM? ?-ohms OHMS?
#     ?-drawing first|kept? ?-check DIR?

namespace eval sizing {
    variable stack 3
    variable finger_width 16.0
    variable bias_reference 25000.0

    # Wiring by part, in ohm an arm of three devices at tt, 27 C, for 20 x 16 um fingers (320 um
    # a device) and one licon column a strip. Replace a column with the split of a new drawing.
    #   first: 0.26 um met1 strips strapped on met2, 0.8 um met1+met2 buses. The "as extracted"
    #   split of the 3x20x16 stack in doc/stack_wiring.md. Licon by geometry is
    #   3 x 2 x 182 ohm x 0.68 um / 320 um = 2.32 ohm. The buses give 1.34 ohm at 10 fingers and
    #   1.71 ohm at 20 (the two three-stacks of the split), so 0.97 ohm of crossings and 0.037
    #   ohm a finger along the fingers.
    #   kept: strips strapped on met2 or met3, 2.9 um met1+met2+met3 buses. doc/stack_wiring.md
    #   gives only totals, 3.82 ohm at 20 x 16 um and 2.78 ohm at 30 x 16 um. Licon, diffusion and
    #   contacts are taken over from the first drawing, and the rest (0.97 and 0.88 ohm) is split
    #   into strips that scale as 1/W and buses that do not.
    # Metal coupling across each device (D to n1, n1 to n2, n2 to S) is in fF per um of device,
    # for the first drawing from architecture.md, Sizing (R14: 414 fF on a 480 um series arm),
    # for the kept one from doc/stack_wiring.md. Both are Magic's C-only extraction.
    variable drawings {
        first {bus_width 0.8 coupling_ff_um 0.29}
        kept  {bus_width 2.9 coupling_ff_um 0.249}
    }
    variable part_table {
        licon        2.31  2.31  width    rcn
        diffusion    0.32  0.32  width    rdn
        li_mcon_via  0.22  0.22  width    rcl1
        strips       0.63  0.27  width    rm1
        bus_cross    0.97  0.70  bus      rm1
        bus_fingers  0.74  0.00  fingers  rm1
    }

    # the drawing in use, set by use_drawing
    variable reference {}
    variable parts {}
    variable coupling_ff_um {}

    proc use_drawing {name} {
        variable drawings
        variable part_table
        variable reference
        variable parts
        variable coupling_ff_um
        if {![dict exists $drawings $name]} {
            error "sp4t_sizing: no drawing $name; there are [dict keys $drawings]"
        }
        set column [lsearch -exact [dict keys $drawings] $name]
        set reference [dict create fingers 20 bus_width [dict get $drawings $name bus_width]]
        set coupling_ff_um [dict get $drawings $name coupling_ff_um]
        set parts {}
        foreach {part first kept scaling element} $part_table {
            lappend parts $part [lindex [list $first $kept] $column] $scaling $element
        }
    }

    # Kit values at tt, high and low, from libs.tech/combined/rescap/res_typical__cap_typical.spice,
    # res_high__cap_high.spice and res_low__cap_low.spice; tc1, tc2 and tref from
    # libs.tech/combined/continuous/models_resistors.spice (tc1rcn, tc1rsn of rndiff, tc1rcl1,
    # tc1sky130_fd_pr__res_generic_m1). The li, mcon and via part carries mcon's scaling, and
    # the metal parts carry met1's (met3 of the kept drawing differs little: 1.134 high over tt,
    # tc1 3.424e-3).
    variable kit {
        rcn   182.0  296.1  103.6  2.254e-4  -1.038e-6  30
        rdn   120.0  128.4  111.6  1.422e-3   6.569e-7  30
        rcl1    9.3  18.61   3.91  1.067e-3  -5.324e-6  30
        rm1   0.125  0.139  0.111  3.179e-3   3.094e-7  30
    }

    # Metal coupling corner from the kit's finger capacitor, sky130_fd_pr__model__cap_vpp_finger__cor
    # in rescap/res_*__cap_*__lin.spice; the kit gives it no temperature coefficient.
    variable coupling_corner {typical 1.0 high 1.2 low 0.8}

    # The nine points, as signoff/sp4t.limits.toml pairs process, resistor corner and vdd
    variable corners {tt typical 1.8 ss high 1.62 ff low 1.98}
    variable temperatures {-40 27 125}
    variable columns {process rescap vdd temp ron_ohm_um coff_ff_um island_off_ff_um island_on_ff_um well_ff_um rbias_ohm}

    # Target for the arms (R17) and the switch rows
    variable limits {il_db 1.30 iso_db 20.0 s11_db -10.0}

    # Band edges from EGSM 900 to WCDMA; isolation at the top one
    variable band {925e6 960e6 1805e6 1880e6 1930e6 1990e6 2110e6 2170e6}
    variable isolation_hz 2170e6
    variable z0 50.0

    # Complex numbers as {re im}
    proc cadd {a b} {
        list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
    }
    proc csub {a b} {
        list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
    }
    proc cmul {a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
    }
    proc cdiv {a b} {
        lassign $a ar ai
        lassign $b br bi
        set d [expr {$br * $br + $bi * $bi}]
        list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
    }
    proc cabs {a} {
        expr {hypot([lindex $a 0], [lindex $a 1])}
    }
    proc db {a} {
        expr {20.0 * log10([cabs $a])}
    }

    # Device table

    proc point_key {process temperature} {
        return "$process/[expr {int($temperature)}]"
    }

    proc read_devices {path} {
        variable columns
        variable corners
        variable temperatures
        if {![file readable $path]} {
            error "sp4t_sizing: device table $path cannot be read; run design/device_fom.sh"
        }
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set devices {}
        set number 0
        foreach line $lines {
            incr number
            set line [regexp -all -inline {\S+} $line]
            if {$line eq "" || [string index [lindex $line 0] 0] eq "#"} {
                continue
            }
            if {[llength $line] != [llength $columns]} {
                error "sp4t_sizing: $path line $number has [llength $line] fields, not [llength $columns]: $line"
            }
            set row {}
            foreach name $columns value $line {
                if {$name ni {process rescap} && ![string is double -strict $value]} {
                    error "sp4t_sizing: $path line $number: $name is not a number: $value"
                }
                dict set row $name $value
            }
            foreach name [lrange $columns 4 end] {
                if {[dict get $row $name] <= 0} {
                    error "sp4t_sizing: $path line $number: $name must be above 0: [dict get $row $name]"
                }
            }
            set key [point_key [dict get $row process] [dict get $row temp]]
            if {[dict exists $devices $key]} {
                error "sp4t_sizing: $path line $number: point $key given twice"
            }
            dict set devices $key $row
        }
        foreach {process rescap vdd} $corners {
            foreach temperature $temperatures {
                set key [point_key $process $temperature]
                if {![dict exists $devices $key]} {
                    error "sp4t_sizing: $path has no row for $process at $temperature C"
                }
                set row [dict get $devices $key]
                if {[dict get $row rescap] ne $rescap || abs([dict get $row vdd] - $vdd) > 1e-6} {
                    error "sp4t_sizing: $path row $key is at [dict get $row rescap] R and [dict get $row vdd] V, not $rescap and $vdd V"
                }
            }
        }
        if {[dict size $devices] != [llength $corners] / 3 * [llength $temperatures]} {
            error "sp4t_sizing: $path holds points other than the nine: [dict keys $devices]"
        }
        return $devices
    }

    # Wiring model

    proc kit_factor {element rescap temperature} {
        variable kit
        foreach {name typical high low tc1 tc2 tref} $kit {
            if {$name ne $element} {
                continue
            }
            set corner [dict get [dict create typical $typical high $high low $low] $rescap]
            set dt [expr {$temperature - $tref}]
            set dt27 [expr {27.0 - $tref}]
            return [expr {$corner / $typical * (1 + $tc1 * $dt + $tc2 * $dt * $dt)
                          / (1 + $tc1 * $dt27 + $tc2 * $dt27 * $dt27)}]
        }
        error "sp4t_sizing: no kit element $element"
    }

    # Ohm an arm, by part, at one point
    proc wiring_parts {fingers bus_width rescap temperature} {
        variable parts
        variable reference
        set ratio [expr {double([dict get $reference fingers]) / $fingers}]
        set bus [expr {[dict get $reference bus_width] / double($bus_width)}]
        set result {}
        foreach {part ohms scaling element} $parts {
            switch $scaling {
                width {set geometry $ratio}
                bus {set geometry $bus}
                fingers {set geometry [expr {$bus / $ratio}]}
                default {error "sp4t_sizing: part $part scales as unknown $scaling"}
            }
            dict set result $part [expr {$ohms * $geometry * [kit_factor $element $rescap $temperature]}]
        }
        return $result
    }

    proc wiring_ohms {fingers bus_width rescap temperature} {
        set total 0.0
        foreach {part ohms} [wiring_parts $fingers $bus_width $rescap $temperature] {
            set total [expr {$total + $ohms}]
        }
        return $total
    }

    # Network solution

    # Elements: {R a b ohm}, {G a b siemens}, {C a b farad}, {tap a b siemens}. A tap is a
    # conductance to ground from the mean of a and b, which is where a floating gate or body
    # sits (R16). Node 0 is ground. Port 1 is driven from 1 V behind z0, every port ends in z0.
    # Returns S11, S21, ... as complex numbers.
    proc sparams {elements ports frequency {impedance 50.0}} {
        set omega [expr {2 * acos(-1) * $frequency}]
        set index {}
        foreach node $ports {
            dict set index $node [dict size $index]
        }
        foreach element $elements {
            foreach node [lrange $element 1 2] {
                if {$node ne "0" && ![dict exists $index $node]} {
                    dict set index $node [dict size $index]
                }
            }
        }
        set size [dict size $index]
        set row [lrepeat $size {0.0 0.0}]
        set matrix [lrepeat $size $row]

        set stamp {{i j y} {
            upvar 1 matrix matrix
            if {$i < 0 || $j < 0} {return}
            lset matrix $i $j [::sizing::cadd [lindex $matrix $i $j] $y]
        }}
        foreach element $elements {
            lassign $element kind a b value
            set i [expr {$a eq "0" ? -1 : [dict get $index $a]}]
            set j [expr {$b eq "0" ? -1 : [dict get $index $b]}]
            switch $kind {
                R {set y [list [expr {1.0 / $value}] 0.0]}
                G {set y [list $value 0.0]}
                C {set y [list 0.0 [expr {$omega * $value}]]}
                tap {
                    set y [list [expr {$value / 4.0}] 0.0]
                    foreach {p q} [list $i $i $j $j $i $j $j $i] {
                        apply $stamp $p $q $y
                    }
                    continue
                }
                default {error "sp4t_sizing: unknown element $element"}
            }
            set minus [list [expr {-[lindex $y 0]}] [expr {-[lindex $y 1]}]]
            apply $stamp $i $i $y
            apply $stamp $j $j $y
            apply $stamp $i $j $minus
            apply $stamp $j $i $minus
        }
        set load [list [expr {1.0 / $impedance}] 0.0]
        foreach node $ports {
            set i [dict get $index $node]
            apply $stamp $i $i $load
        }
        set current [lrepeat $size {0.0 0.0}]
        lset current 0 [list [expr {1.0 / $impedance}] 0.0]

        set voltages [solve $matrix $current]
        set result {}
        foreach node $ports {
            set v [lindex $voltages [dict get $index $node]]
            set s [list [expr {2 * [lindex $v 0]}] [expr {2 * [lindex $v 1]}]]
            if {$result eq ""} {
                set s [csub $s {1.0 0.0}]
            }
            lappend result $s
        }
        return $result
    }

    # Gaussian elimination with partial pivoting
    proc solve {matrix vector} {
        set size [llength $vector]
        for {set k 0} {$k < $size} {incr k} {
            set pivot $k
            for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
                if {[cabs [lindex $matrix $i $k]] > [cabs [lindex $matrix $pivot $k]]} {
                    set pivot $i
                }
            }
            if {[cabs [lindex $matrix $pivot $k]] == 0.0} {
                error "sp4t_sizing: the network has a floating node"
            }
            if {$pivot != $k} {
                set swap [lindex $matrix $k]
                lset matrix $k [lindex $matrix $pivot]
                lset matrix $pivot $swap
                set swap [lindex $vector $k]
                lset vector $k [lindex $vector $pivot]
                lset vector $pivot $swap
            }
            set top [lindex $matrix $k]
            set diagonal [lindex $top $k]
            for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
                set factor [cdiv [lindex $matrix $i $k] $diagonal]
                if {[lindex $factor 0] == 0.0 && [lindex $factor 1] == 0.0} {
                    continue
                }
                set row [lindex $matrix $i]
                for {set j $k} {$j < $size} {incr j} {
                    lset row $j [csub [lindex $row $j] [cmul $factor [lindex $top $j]]]
                }
                lset matrix $i $row
                lset vector $i [csub [lindex $vector $i] [cmul $factor [lindex $vector $k]]]
            }
        }
        set result [lrepeat $size {0.0 0.0}]
        for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
            set sum [lindex $vector $i]
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set sum [csub $sum [cmul [lindex $matrix $i $j] [lindex $result $j]]]
            }
            lset result $i [cdiv $sum [lindex $matrix $i $i]]
        }
        return $result
    }

    # Switch model

    # Bias resistor at a point: the table's 25 kohm resistor scaled to the requested value
    proc bias_ohms {ohms row} {
        variable bias_reference
        return [expr {$ohms * [dict get $row rbias_ohm] / $bias_reference}]
    }

    # One arm of three devices from a to b in its own deep n-well. An on device is its Ron
    # and wiring, an off device its off capacitance and metal coupling; each has its island's
    # branch from D and from S to the arm's deep n-well, which reaches ground through its
    # junction to the substrate and its feed resistor.
    proc arm {name a b on fingers design row} {
        variable stack
        variable finger_width
        variable coupling_ff_um
        variable coupling_corner
        set width [expr {$fingers * $finger_width}]
        set rescap [dict get $row rescap]
        set wiring [wiring_ohms $fingers [dict get $design bus_width] $rescap [dict get $row temp]]
        set gate [expr {1.0 / [bias_ohms [dict get $design gate_ohms] $row]}]
        set body [expr {1.0 / [bias_ohms [dict get $design body_ohms] $row]}]
        set drain [expr {1.0 / [bias_ohms [dict get $design ds_ohms] $row]}]
        set feed [expr {1.0 / [bias_ohms [dict get $design well_ohms] $row]}]
        set well $name.nw
        set junction [expr {[dict get $row well_ff_um] * $stack * $width * 1e-15}]
        set elements [list [list C $well 0 $junction] [list G $well 0 $feed]]
        set nodes [list $a]
        for {set k 1} {$k < $stack} {incr k} {
            lappend nodes $name.$k
        }
        lappend nodes $b
        for {set k 0} {$k < $stack} {incr k} {
            set x [lindex $nodes $k]
            set y [lindex $nodes $k+1]
            if {$on} {
                set ohms [expr {[dict get $row ron_ohm_um] / $width + $wiring / $stack}]
                set island [expr {[dict get $row island_on_ff_um] * $width * 1e-15}]
                lappend elements [list R $x $y $ohms]
            } else {
                set series [expr {([dict get $row coff_ff_um]
                                   + $coupling_ff_um * [dict get $coupling_corner $rescap]) * $width * 1e-15}]
                set island [expr {[dict get $row island_off_ff_um] * $width * 1e-15}]
                lappend elements [list C $x $y $series]
            }
            lappend elements [list C $x $well $island] [list C $y $well $island]
            lappend elements [list tap $x $y $gate] [list tap $x $y $body] [list G $x $y $drain]
        }
        return $elements
    }

    # Throw 1 selected; the other throws are alike, so one state stands for all four
    proc switch_elements {design row} {
        set elements {}
        for {set throw 1} {$throw <= 4} {incr throw} {
            set selected [expr {$throw == 1}]
            lappend elements {*}[arm series$throw rfc rf$throw $selected \
                [dict get $design series_fingers] $design $row]
            lappend elements {*}[arm shunt$throw rf$throw 0 [expr {!$selected}] \
                [dict get $design shunt_fingers] $design $row]
        }
        return $elements
    }

    # Insertion loss and |S11| over the band, isolation at its top, at one point
    proc point_figures {design row {frequencies {}}} {
        variable band
        variable isolation_hz
        variable z0
        if {$frequencies eq ""} {
            set frequencies $band
        }
        set elements [switch_elements $design $row]
        set ports {rfc rf1 rf2 rf3 rf4}
        set il 0.0
        set s11 -1e9
        set iso 1e9
        foreach frequency [lsort -unique -real [concat $frequencies $isolation_hz]] {
            set s [sparams $elements $ports $frequency $z0]
            set loss [expr {-[db [lindex $s 1]]}]
            set reflection [db [lindex $s 0]]
            if {$frequency in $frequencies} {
                set il [expr {max($il, $loss)}]
                set s11 [expr {max($s11, $reflection)}]
            }
            if {$frequency == $isolation_hz} {
                foreach k {2 3 4} {
                    set iso [expr {min($iso, -[db [lindex $s $k]])}]
                }
            }
        }
        return [dict create il_db $il iso_db $iso s11_db $s11]
    }

    # Figures at all nine points and the worst of each, with the point it falls at
    proc all_points {design devices {frequencies {}}} {
        set points {}
        set worst [dict create il_db {-1e9 {}} iso_db {1e9 {}} s11_db {-1e9 {}}]
        dict for {key row} $devices {
            set figures [point_figures $design $row $frequencies]
            dict set points $key $figures
            foreach {name better} {il_db min iso_db max s11_db min} {
                set value [dict get $figures $name]
                set old [lindex [dict get $worst $name] 0]
                if {($better eq "min" && $value > $old) || ($better eq "max" && $value < $old)} {
                    dict set worst $name [list $value $key]
                }
            }
        }
        return [list $points $worst]
    }

    # Limits missed by the worst figures, one message each
    proc judge {worst} {
        variable limits
        set misses {}
        set il [lindex [dict get $worst il_db] 0]
        set iso [lindex [dict get $worst iso_db] 0]
        set s11 [lindex [dict get $worst s11_db] 0]
        if {$il > [dict get $limits il_db]} {
            lappend misses [format "insertion loss %.3f dB over the %.2f dB target" $il [dict get $limits il_db]]
        }
        if {$iso < [dict get $limits iso_db]} {
            lappend misses [format "isolation %.2f dB under %.1f dB" $iso [dict get $limits iso_db]]
        }
        if {$s11 > [dict get $limits s11_db]} {
            lappend misses [format "|S11| %.2f dB over %.1f dB" $s11 [dict get $limits s11_db]]
        }
        return $misses
    }

    proc design_of {series_fingers bus_width ohms {shunt_fingers {}}} {
        if {$shunt_fingers eq ""} {
            set shunt_fingers [expr {max(1, int(round($series_fingers / 4.0)))}]
        }
        dict create series_fingers $series_fingers shunt_fingers $shunt_fingers bus_width $bus_width \
            gate_ohms $ohms body_ohms $ohms ds_ohms $ohms well_ohms 25000.0
    }

    # Sweeps run at the band edges only, where the worst loss and reflection fall
    proc band_edges {} {
        variable band
        return [list [lindex $band 0] [lindex $band end]]
    }

    # Series width with the least worst loss, shunt a quarter; within 0.01 dB of the least,
    # the narrowest is taken, because it has less capacitance and area
    proc sweep_series {devices bus_width ohms} {
        set edges [band_edges]
        set rows {}
        set best {}
        for {set fingers 10} {$fingers <= 60} {incr fingers 2} {
            lassign [all_points [design_of $fingers $bus_width $ohms] $devices $edges] points worst
            lassign [dict get $worst il_db] il key
            lappend rows [list $fingers $il $key]
            if {$best eq "" || $il < [lindex $best 1]} {
                set best [list $fingers $il]
            }
        }
        foreach row $rows {
            if {[lindex $row 1] <= [lindex $best 1] + 0.01} {
                return [list [lindex $row 0] $rows]
            }
        }
    }

    # Bus width: the narrowest whose least worst loss is within 0.03 dB of the widest one's.
    # The model holds no bus capacitance or area, so wider always looks better.
    proc choose_bus {devices ohms buses} {
        set rows {}
        foreach bus $buses {
            lassign [sweep_series $devices $bus $ohms] fingers sweep
            lappend rows [list $bus $fingers [lindex [lsearch -inline -index 0 $sweep $fingers] 1] $sweep]
        }
        set floor [lindex $rows end 2]
        foreach row $rows {
            if {[lindex $row 2] <= $floor + 0.03} {
                return [list $row $rows]
            }
        }
    }

    # Capacitance that one off arm puts on its driven end, the far end grounded
    proc off_arm_farad {fingers design row frequency} {
        variable z0
        set s11 [lindex [sparams [arm arm in 0 0 $fingers $design $row] {in} $frequency $z0] 0]
        set y [cdiv [csub {1.0 0.0} $s11] [cadd {1.0 0.0} $s11]]
        return [expr {[lindex $y 1] / $z0 / (2 * acos(-1) * $frequency)}]
    }

    # Worst loss of one design with one thing changed, the model restored afterwards
    proc lever {design devices change} {
        variable coupling_ff_um
        variable parts
        set saved [list $coupling_ff_um $parts]
        switch $change {
            none {}
            coupling_half {set coupling_ff_um [expr {$coupling_ff_um / 2}]}
            coupling_none {set coupling_ff_um 0.0}
            licon_half - both_half {
                set index [expr {[lsearch -exact $parts licon] + 1}]
                lset parts $index [expr {[lindex $parts $index] / 2}]
                if {$change eq "both_half"} {
                    set coupling_ff_um [expr {$coupling_ff_um / 2}]
                }
            }
            default {
                foreach name {gate_ohms body_ohms ds_ohms} {
                    dict set design $name $change
                }
            }
        }
        set status [catch {all_points $design $devices [band_edges]} result]
        lassign $saved coupling_ff_um parts
        if {$status} {
            error $result
        }
        return [lindex [dict get [lindex $result 1] il_db] 0]
    }

    # An ngspice deck of the modelled switch at one point, built from the kit's devices and
    # junctions with the wiring as one resistor and the coupling as one capacitor a device
    proc check_deck {design row setup} {
        variable finger_width
        variable coupling_ff_um
        variable coupling_corner
        variable stack
        variable band
        variable isolation_hz
        variable z0
        set rescap [dict get $row rescap]
        set coupling [expr {$coupling_ff_um * [dict get $coupling_corner $rescap] * 1e-15}]
        set ohms [dict get $design gate_ohms]
        set deck "* modelled SP4T at [dict get $row process], [dict get $row temp] C, throw 1 on\n"
        append deck ".include [file join $setup setup.sp]\n.include [file join $setup junction.sp]\n"
        append deck "Vdd vdd 0 {vdd}\nVsource source 0 dc 0 ac 1\nRsource source rfc $z0\n"
        for {set throw 1} {$throw <= 4} {incr throw} {
            append deck "Rload$throw rf$throw 0 $z0\n"
            foreach {kind a b fingers on} [list series rfc rf$throw [dict get $design series_fingers] [expr {$throw == 1}] \
                                              shunt rf$throw 0 [dict get $design shunt_fingers] [expr {$throw != 1}]] {
                set name $kind$throw
                set width [expr {$fingers * $finger_width}]
                set wiring [expr {[wiring_ohms $fingers [dict get $design bus_width] $rescap [dict get $row temp]] / $stack}]
                set nodes [list $a]
                for {set k 1} {$k < $stack} {incr k} {
                    lappend nodes ${name}_n$k
                }
                lappend nodes $b
                set gate [expr {$on ? "vdd" : "0"}]
                for {set k 1} {$k <= $stack} {incr k} {
                    set x [lindex $nodes $k-1]
                    set y [lindex $nodes $k]
                    set body ${name}_b$k
                    append deck "XM${name}_$k $x ${name}_g$k ${name}_w$k $body sky130_fd_pr__nfet_01v8 W=$finger_width L=0.150 AD=2.352 AS=2.352 PD=17.09 PS=17.09 m=$fingers\n"
                    append deck "Rwire${name}_$k ${name}_w$k $y $wiring\n"
                    append deck "Ccoupling${name}_$k $x $y [expr {$coupling * $width}]\n"
                    foreach {resistor from to} [list G $gate ${name}_g$k B 0 $body D $x $y] {
                        append deck "XR$resistor${name}_$k $from $to $body sky130_fd_pr__res_xhigh_po_0p35 L=[resistor_length $ohms]\n"
                    }
                    append deck "Xisland${name}_$k $body ${name}_nw island_junction area=[expr {390.0 / 320 * $width}] perim=[expr {116.0 / 320 * $width}]\n"
                }
                set well [expr {$stack * $width}]
                append deck "Xwell$name 0 ${name}_nw well_junction area=[expr {1417.0 / 960 * $well}] perim=[expr {158.8 / 960 * $well}]\n"
                append deck "XRfeed$name vdd ${name}_nw 0 sky130_fd_pr__res_xhigh_po_0p35 L=[resistor_length [dict get $design well_ohms]]\n"
            }
        }
        append deck ".control\nset num_threads=1\nop\n"
        foreach frequency [lsort -unique -real [concat [lindex $band 0] [lindex $band end] $isolation_hz]] {
            set label [expr {round($frequency / 1e6)}]
            append deck "ac lin 1 $frequency $frequency\n"
            append deck "let il = -db(2*v(rf1))\nlet iso = -db(2*v(rf2))\nlet s11 = db(2*v(rfc) - 1)\n"
            append deck "echo \"il_db_$label = \$&il\"\necho \"iso_db_$label = \$&iso\"\necho \"s11_db_$label = \$&s11\"\n"
        }
        append deck ".endc\n.end\n"
        return $deck
    }

    # Netlist length of a res_xhigh_po_0p35 of the given tt, 27 C value, as pontoon::xres_length
    # gives it; only 25 kohm (3.435 um) is checked by the deck
    proc resistor_length {ohms} {
        if {abs($ohms - 25000.0) > 0.5} {
            error "sp4t_sizing: the check deck knows the length of 25000 ohm only, not $ohms"
        }
        return 3.435
    }

    # The modelled switch against ngspice at every point, one run at a time
    proc check {design devices folder setups} {
        variable band
        variable isolation_hz
        variable z0
        set worst 0.0
        puts "\ncheck against ngspice with the kit's devices and junctions (model / ngspice, dB)"
        puts [format "%-8s %6s %18s %18s %18s" point MHz il iso s11]
        dict for {key row} $devices {
            set run [file join $folder [string map {/ _} $key]]
            file mkdir $run
            set handle [open [file join $run deck.sp] w]
            puts -nonewline $handle [check_deck $design $row [file join $setups [string map {/ _} $key]]]
            close $handle
            set handle [open [file join $run .spiceinit] w]
            puts $handle "set num_threads=1"
            close $handle
            set here [pwd]
            cd $run
            set ::env(OMP_NUM_THREADS) 1
            set status [catch {exec ngspice -b deck.sp 2>@1} output]
            cd $here
            if {$status} {
                error "sp4t_sizing: ngspice failed in $run: [lindex [split $output \n] end]"
            }
            set elements [switch_elements $design $row]
            foreach frequency [lsort -unique -real [concat [lindex $band 0] [lindex $band end] $isolation_hz]] {
                set label [expr {round($frequency / 1e6)}]
                set s [sparams $elements {rfc rf1 rf2 rf3 rf4} $frequency $z0]
                set model [list [expr {-[db [lindex $s 1]]}] [expr {-[db [lindex $s 2]]}] [db [lindex $s 0]]]
                set line [format "%-8s %6d" $key $label]
                foreach name {il_db iso_db s11_db} value $model {
                    if {![regexp "(?n)^${name}_$label = (\\S+)\$" $output -> simulated]} {
                        error "sp4t_sizing: no ${name}_$label in $run"
                    }
                    append line [format " %8.3f / %7.3f" $value $simulated]
                    set worst [expr {max($worst, abs($value - $simulated))}]
                }
                puts $line
            }
        }
        puts [format "largest difference %.3f dB" $worst]
        return $worst
    }

    use_drawing first

    proc main {arguments} {
        variable finger_width
        variable limits
        variable stack
        variable isolation_hz
        variable reference
        set here [file dirname [file dirname [file normalize [info script]]]]
        set options [dict create -table [file join $here build sizing device_fom.txt] \
            -series {} -shunt {} -bus {} -ohms 25000 -check {} -drawing first]
        if {[llength $arguments] % 2} {
            puts stderr "sp4t_sizing: options come in pairs: $arguments"
            return 2
        }
        foreach {key value} $arguments {
            if {![dict exists $options $key]} {
                puts stderr "sp4t_sizing: unknown option $key"
                return 2
            }
            dict set options $key $value
        }
        if {[catch {use_drawing [dict get $options -drawing]} message]} {
            puts stderr $message
            return 2
        }
        if {[catch {read_devices [dict get $options -table]} devices]} {
            puts stderr $devices
            return 2
        }
        set ohms [dict get $options -ohms]

        puts "device table [dict get $options -table], wiring of the [dict get $options -drawing] drawing"
        puts [format "%-8s %10s %10s %10s %10s %10s %10s" point ron_ohm_um coff_ff_um island_off island_on well_ff_um rbias_ohm]
        dict for {key row} $devices {
            puts [format "%-8s %10.1f %10.4f %10.4f %10.4f %10.4f %10.0f" $key [dict get $row ron_ohm_um] \
                [dict get $row coff_ff_um] [dict get $row island_off_ff_um] [dict get $row island_on_ff_um] \
                [dict get $row well_ff_um] [dict get $row rbias_ohm]]
        }

        if {[dict get $options -series] ne ""} {
            set bus [expr {[dict get $options -bus] eq "" ? [dict get $reference bus_width] : [dict get $options -bus]}]
            set design [design_of [dict get $options -series] $bus $ohms [dict get $options -shunt]]
            puts "\nsizes given"
        } else {
            set buses [dict get $options -bus]
            if {$buses eq ""} {
                set buses [expr {[dict get $options -drawing] eq "first" ? {0.8 1.2 1.6 2.4 3.2} : [dict get $reference bus_width]}]
            }
            lassign [choose_bus $devices $ohms $buses] chosen rows
            lassign $chosen bus fingers il sweep
            puts "\nbus width, each at its series width of least worst loss, shunt a quarter, $ohms ohm bias resistors"
            puts [format "%8s %10s %12s" bus_um series_um worst_il_db]
            foreach row $rows {
                puts [format "%8.1f %10.0f %12.3f%s" [lindex $row 0] [expr {[lindex $row 1] * $finger_width}] \
                    [lindex $row 2] [expr {[lindex $row 0] == $bus ? "  <- within 0.03 dB of the widest" : ""}]]
            }
            puts [format "\nseries width at %.1f um buses, shunt a quarter (925 and 2170 MHz)" $bus]
            puts [format "%8s %10s %10s %12s  %s" fingers series_um shunt_um worst_il_db point]
            foreach row $sweep {
                lassign $row count value key
                set shunt [dict get [design_of $count $bus $ohms] shunt_fingers]
                puts [format "%8d %10.0f %10.0f %12.3f  %s%s" $count [expr {$count * $finger_width}] \
                    [expr {$shunt * $finger_width}] $value $key \
                    [expr {$count == $fingers ? "  <- narrowest within 0.01 dB of the least" : ""}]]
            }
            set design [design_of $fingers $bus $ohms]
        }
        set fingers [dict get $design series_fingers]
        set shunt [dict get $design shunt_fingers]
        puts "\nchoice: $stack devices an arm, fingers of [format %.0f $finger_width] um"
        puts [format "  series %d fingers, %.0f um a device; shunt %d fingers, %.0f um a device" \
            $fingers [expr {$fingers * $finger_width}] $shunt [expr {$shunt * $finger_width}]]
        puts [format "  buses %.1f um; gate, body and drain-source resistors %.0f ohm (tt, 27 C)" $bus $ohms]

        lassign [all_points $design $devices] points worst
        puts "\nat each point (IL and |S11| worst of 925 to 2170 MHz, isolation at 2170 MHz)"
        puts [format "%-8s %10s %10s %12s %8s %8s %8s" point on_arm_ohm wiring_ohm off_arm_ff il_db iso_db s11_db]
        dict for {key figures} $points {
            set row [dict get $devices $key]
            set width [expr {$fingers * $finger_width}]
            set wiring [wiring_ohms $fingers $bus [dict get $row rescap] [dict get $row temp]]
            set ron [expr {$stack * [dict get $row ron_ohm_um] / $width + $wiring}]
            set off [expr {[off_arm_farad $fingers $design $row $isolation_hz] * 1e15}]
            puts [format "%-8s %10.2f %10.2f %12.1f %8.3f %8.2f %8.2f" $key $ron $wiring $off \
                [dict get $figures il_db] [dict get $figures iso_db] [dict get $figures s11_db]]
        }
        puts ""
        foreach {name label} {il_db "insertion loss" iso_db "isolation" s11_db "|S11|"} {
            lassign [dict get $worst $name] value key
            puts [format "worst %-15s %8.3f dB at %s" $label $value $key]
        }

        puts "\nshunt width at this series width (925 and 2170 MHz)"
        puts [format "%8s %10s %12s %12s %12s" fingers shunt_um worst_il_db worst_iso_db worst_s11_db]
        foreach count {4 6 8 10 12 16} {
            set figures [lindex [all_points [dict replace $design shunt_fingers $count] $devices [band_edges]] 1]
            puts [format "%8d %10.0f %12.3f %12.2f %12.2f%s" $count [expr {$count * $finger_width}] \
                [lindex [dict get $figures il_db] 0] [lindex [dict get $figures iso_db] 0] \
                [lindex [dict get $figures s11_db] 0] [expr {$count == $shunt ? "  <- a quarter" : ""}]]
        }

        puts "\nworst insertion loss with one change (925 and 2170 MHz)"
        foreach {change label} {none "as modelled" coupling_half "metal coupling halved" \
                coupling_none "no metal coupling" licon_half "licon halved (second column)" \
                both_half "coupling and licon halved" \
                12500 "bias resistors 12.5 kohm" 8300 "bias resistors 8.3 kohm"} {
            puts [format "  %-32s %8.3f dB" $label [lever $design $devices $change]]
        }

        if {[dict get $options -check] ne ""} {
            set setups [file join [file dirname [dict get $options -table]] fom kit]
            if {[catch {check $design $devices [dict get $options -check] $setups} message]} {
                puts stderr $message
                return 2
            }
        }

        set misses [judge $worst]
        if {$misses ne ""} {
            foreach miss $misses {
                puts "FAIL $miss"
            }
            return 1
        }
        puts [format "meets the %.2f dB target, %.0f dB isolation and %.0f dB |S11|" \
            [dict get $limits il_db] [dict get $limits iso_db] [dict get $limits s11_db]]
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sizing::main $argv]
}
