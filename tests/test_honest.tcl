# design/sp4t_arms: well geometry from the layout, the honest view's junctions, and the
# junction capacitance against a hand calculation

source [file join $project tools honest.tcl]

proc wells_case {name} {
    global project
    return [file join $project tests cases wells $name]
}

proc honest_case {name} {
    global project
    return [file join $project tests cases honest $name]
}

# One unit is 0.005 um. two_islands.mag: islands of 700 x 600 units (3.5 x 3 um) at 200,200
# and 1100,200, so 10.5 um2 and 13 um each; the well is 2160 x 1160 units, 10.8 x 5.8 um,
# 62.64 um2 and 33.2 um.
test wells_two_islands {
    set lines [wells::measure [wells_case two_islands.mag]]
    expect {[llength $lines] == 3} "[llength $lines] regions: $lines"
    expect {[lindex $lines 0] eq "island 200 200 10.5000 13.0000"} "first: [lindex $lines 0]"
    expect {[lindex $lines 1] eq "island 1100 200 10.5000 13.0000"} "second: [lindex $lines 1]"
    expect {[lindex $lines 2] eq "well -80 -80 62.6400 33.2000"} "well: [lindex $lines 2]"
}

# A 600 unit (3 um) square island with a 200 unit n-well plug in its middle: 9 - 1 = 8 um2,
# and the plug's 4 um of edge adds to the 12 um outside. The same plug in the top right
# corner leaves an L of 8 um2 whose perimeter stays 12 um.
test wells_hole_and_corner {
    set hole [lindex [wells::measure [wells_case hole.mag]] 0]
    expect {$hole eq "island 200 200 8.0000 16.0000"} "hole: $hole"
    set corner [lindex [wells::measure [wells_case l_shape.mag]] 0]
    expect {$corner eq "island 200 200 8.0000 12.0000"} "corner: $corner"
}

test wells_refused {
    foreach {name pattern} {
        no_such.mag "*cannot read*"
        garbled.mag "*line 12 is garbled: rect 900 200 x 800"
        no_scale.mag "*has no magscale line"
        no_deep_well.mag "*has no deep n-well"
        subcell.mag "*has subcells*"
    } {
        set status [catch {wells::measure [wells_case $name]} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
}

# cell.spice: an island of 9 um2 and 12 um, whose 1.08 fF is split 0.27 and 0.81 fF over
# two nodes, so its junctions get a quarter and three quarters (2.25 and 6.75 um2, 3 and
# 9 um); the well (33.64 um2, 23.2 um) goes whole to one junction; D to NW is metal and stays
test honest_case_shares {
    set folder [scratch honest_case]
    set out [file join $folder cell.spice]
    honest::convert [honest_case cell.spice] [honest_case cell.mag] $out
    set text [read_file $out]
    foreach line {
        "Xjunction1 b1__w_200_200n5 NW__label2xn1 honest_pw2dn area=2.2500 perim=3.0000"
        "Xjunction2 b1__w_200_200t0 NW__label2xn2 honest_pw2dn area=6.7500 perim=9.0000"
        "Xjunction3 VSS NW__label2xn1 honest_ps2dn area=33.6400 perim=23.2000"
        "Cw3 D NW 0.1e-15"
        "X1 G g1 b1__w_200_200t1 honest_xhigh_po_0p35 l=3.435"
        "X2 B b1__w_200_200t1 b1__w_200_200t1 honest_xhigh_po_0p35 l=3.435"
    } {
        expect {[string first "\n$line\n" $text] >= 0} "no line: $line"
    }
    expect {[regexp -all -line {^C} $text] == 1} "capacitors left: [regexp -all -inline -line {^C.*$} $text]"
}

# Magic's island capacitance is checked against 0.12 fF/um2 within 40%: 1.5012 fF (39% over
# the 1.08 fF of 9 um2) is taken, 1.5228 fF (41% over) is refused
test honest_case_magic_rate {
    set folder [scratch honest_rate]
    set status [catch {honest::convert [honest_case just_past.spice] [honest_case cell.mag] \
        [file join $folder past.spice]} message]
    expect {$status == 1 && [string match "*hold 1.52 fF, 41% from 9.00 um2*" $message]} "just past: $message"
    honest::convert [honest_case just_inside.spice] [honest_case cell.mag] [file join $folder inside.spice]
}

test honest_case_refused {
    set folder [scratch honest_refused]
    foreach {name pattern} {
        no_such.spice "*cannot read*"
        far.spice "*island at 200,200: Magic's capacitors hold 3.51 fF, 225% from 9.00 um2*"
        no_coordinate.spice "*island net b1t0 has no single well coordinate*"
        garbled.spice "*line 9: unreadable capacitance 0.81e-1x"
        no_well.spice "*has no capacitor from the deep n-well at -80,-80 to VSS"
    } {
        set status [catch {honest::convert [honest_case $name] [honest_case cell.mag] \
            [file join $folder out.spice]} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
}

# The junctions that the honest view puts on the first island of the extracted arm, driven
# from one AC source at 1 MHz with the island at 0 V and the deep n-well at 1.62 V, ss,
# 125 C, against the kit's diode equations worked by hand:
#   C = cj(T) A / (1 + V / pb(T))^mj + cjsw(T) P / (1 + V / php(T))^mjsw
#   cj(T) = cj (1 + cta dT), pb(T) = pb - tpb dT, and likewise for the sidewall, dT = T - 30
# with the pw2dn model's mj 0.33982, pb 0.58758, cta 0.0016157, tpb 0.0025003, mjsw 0.23357,
# php 0.5348, ctp 0.0008, tphp 0.001675, and at ss sw_pw_dnw_cj = 3.824e-4 + 8.07e-5, so
# cj = 0.4631 fF/um2 and cjsw = 0.3743 x 0.4631 / 0.3824 = 0.45329 fF/um.
# At 125 C and 1.62 V reverse: area 0.29696 fF/um2, sidewall 0.33020 fF/um, so the arm's
# island of 728.438 um2 and 114.78 um holds 254.2 fF (Magic's linear well: 91.3 fF). With
# area and perimeter swapped it would read 274.6 fF, 8% away; the test holds 1%.
proc junction_hand_ff {area perimeter} {
    set delta [expr {125.0 - 30.0}]
    set volts 1.62
    set cj [expr {(3.824e-4 + 8.07e-5) * 1e3 * (1 + 0.0016157 * $delta)}]
    set pb [expr {0.58758 - 0.0025003 * $delta}]
    set cjsw [expr {0.3743 * (3.824e-4 + 8.07e-5) / 3.824e-4 * (1 + 0.0008 * $delta)}]
    set php [expr {0.5348 - 0.001675 * $delta}]
    return [expr {$cj * $area / pow(1 + $volts / $pb, 0.33982)
        + $cjsw * $perimeter / pow(1 + $volts / $php, 0.23357)}]
}

test honest_junction_hand {
    global project
    set folder [scratch honest_junction]
    set cell switch_stack_arm
    set mag [file join $project build mag $cell.mag]
    expect {[file readable $mag]} "$mag is missing; run make layout first"

    write_file [file join $folder arm.toml] [join [list \
        {include = "signoff/primitives.limits.toml"} {[library]} "cells = \[\"$cell\"\]" \
        {layout = "build/gds/{cell}.gds"} {schematic = "build/netlist/{cell}.spice"} \
        {parasitics = "rc"}] \n]\n
    set here [pwd]
    cd $project
    set relative [file join build tests honest_junction]
    lassign [run_command signoff extract -j 1 --out [file join $relative extract] \
        --to [file join $relative nets] [file join $relative arm.toml]] code output
    lassign [run_command bash -c {source tools/kit.sh && out=$root/build/sp4t_arms && write_models ss high && write_honest_models}] \
        models_code models_output
    cd $here
    expect {$code == 0} "extraction failed: [lindex [split $output \n] end]"
    expect {$models_code == 0} "models failed: $models_output"
    lassign [split [string trim $models_output] \n] models honest_models

    set honest [file join $folder honest.spice]
    honest::convert [file join $folder nets $cell.spice] $mag $honest

    # the first island: the lowest x among the island lines
    set first ""
    foreach line [wells::measure $mag] {
        if {[lindex $line 0] eq "island" && ($first eq "" || [lindex $line 1] < [lindex $first 1])} {
            set first $line
        }
    }
    lassign $first - x y area perimeter
    set x [string map {- n} $x]
    set diodes {}
    set area_sum 0.0
    set perimeter_sum 0.0
    foreach line [split [read_file $honest] \n] {
        if {[regexp "^(Xjunction\\d+) (\\S+__w_${x}_n?\\d+\\S*) (\\S+) honest_pw2dn area=(\\S+) perim=(\\S+)$" \
                $line -> name anode cathode share_area share_perimeter]} {
            lappend diodes "$name island well honest_pw2dn area=$share_area perim=$share_perimeter"
            set area_sum [expr {$area_sum + $share_area}]
            set perimeter_sum [expr {$perimeter_sum + $share_perimeter}]
        }
    }
    expect {[llength $diodes] > 0} "no junctions on the island at $x"
    expect {abs($area_sum / $area - 1) < 1e-3 && abs($perimeter_sum / $perimeter - 1) < 1e-3} \
        "shares add to $area_sum um2 and $perimeter_sum um, the island is $area um2 and $perimeter um"

    set values [run_ngspice $folder [join [list "* junctions of one island" \
        ".include $models" ".include $honest_models" ".param honest_celsius=125" ".temp 125" \
        "Visland island 0 dc 0 ac 1" "Vwell well 0 dc 1.62" {*}$diodes \
        ".control" "ac lin 1 1e6 1e6" "let c_ff = abs(imag(i(vwell))) / (2 * pi * 1e6) * 1e15" \
        {echo "c_ff = $&c_ff"} ".endc" ".end"] \n]\n]
    expect {[dict exists $values c_ff]} "the deck printed no c_ff"
    set simulated [dict get $values c_ff]
    set hand [junction_hand_ff $area $perimeter]
    set swapped [junction_hand_ff $perimeter $area]
    expect {abs($simulated / $hand - 1) < 0.01} \
        [format "deck %.2f fF, hand %.2f fF (%.0f um2, %.1f um)" $simulated $hand $area $perimeter]
    expect {abs($simulated / $swapped - 1) > 0.03} \
        [format "deck %.2f fF cannot be told from the swapped %.2f fF" $simulated $swapped]
}

# two_wells: a left deep n-well with an island of 9 um2 and 12 um, and a right one whose
# wider n-well strip leaves an island of 2 x 3 um (6 um2, 10 um), split over two capacitors;
# each well with its n-well band is 33.64 um2 and 23.2 um. Each island's deep n-well net is
# the one it holds the most capacitance to, and each net's capacitors to VSS get its own well.
test honest_case_two_wells {
    set folder [scratch honest_two_wells]
    set out [file join $folder pair.spice]
    honest::convert [honest_case two_wells.spice] [honest_case two_wells.mag] $out
    set text [read_file $out]
    foreach line {
        "Xjunction1 b1__w_200_200t0 well_left honest_pw2dn area=9.0000 perim=12.0000"
        "Xjunction2 b2__w_2200_200n3 well_right honest_pw2dn area=3.0000 perim=5.0000"
        "Xjunction3 b2__w_2200_200t0 well_right honest_pw2dn area=3.0000 perim=5.0000"
        "Xjunction4 VSS well_left honest_ps2dn area=33.6400 perim=23.2000"
        "Xjunction5 VSS well_right honest_ps2dn area=33.6400 perim=23.2000"
        "Cw1 b1__w_200_200t0 D1 0.2e-15"
        "Cw6 b2__w_2200_200t0 D2 0.1e-15"
    } {
        expect {[string first "\n$line\n" $text] >= 0} "no line: $line"
    }
}

# the right island's capacitors moved to the left well's net
test honest_case_crossed_wells {
    set folder [scratch honest_crossed_wells]
    set status [catch {honest::convert [honest_case crossed_wells.spice] [honest_case two_wells.mag] \
        [file join $folder out.spice]} message]
    expect {$status == 1 && [string match "*net well_left holds islands of two deep n-wells" $message]} \
        "crossed wells gave: $message"
}

# wells.tcl names the deep n-well that holds each island
test wells_survey_owner {
    set survey [wells::survey [honest_case two_wells.mag]]
    set islands [dict get $survey islands]
    expect {[llength $islands] == 2} "[llength $islands] islands"
    expect {[lindex $islands 0] eq {200 200 9.0 12.0 -80 -80}} "left: [lindex $islands 0]"
    expect {[lindex $islands 1] eq {2200 200 6.0 10.0 1920 -80}} "right: [lindex $islands 1]"
}
