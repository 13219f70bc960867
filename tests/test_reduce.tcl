# tools/reduce.tcl: the reduced netlist of a made-up extraction against a hand
# reduction, the tc fit, the junctions and the inputs it must refuse

source [file join $project tools reduce.tcl]

proc reduce_case {name} {
    global project
    return [file join $project tests cases reduce $name]
}

proc honest_mag {} {
    global project
    return [file join $project tests cases honest cell.mag]
}

# The case netlist with every wiring resistor scaled, as an extraction at another temperature
proc scaled_case {folder temperature factor {drop ""} {name two_fingers.spice}} {
    set lines {}
    foreach line [split [read_file [reduce_case $name]] \n] {
        if {[regexp {^(Rw\d+ \S+ \S+) (\S+)$} $line -> head value]} {
            set line "$head [expr {$value * $factor}]"
        }
        if {$drop ne "" && [string match $drop $line]} {
            continue
        }
        lappend lines $line
    }
    set path [file join $folder [file rootname $name]_$temperature.spice]
    write_file $path [join $lines \n]
    return $path
}

# Reduces a case at -40, 27 and 125 C, with the wiring at 0.8 and 1.3 times its 27 C value;
# returns the reduced netlist's lines
proc reduced_case {folder {name two_fingers.spice}} {
    set pairs [list -40=[scaled_case $folder -40 0.8 "" $name] 27=[reduce_case $name] \
        125=[scaled_case $folder 125 1.3 "" $name]]
    set ::reduce_report [reduce::reduce [honest_mag] [reduce_case junction.txt] [file join $folder case.spice] \
        [file join $folder reference] $pairs]
    return [split [read_file [file join $folder case.spice]] \n]
}

proc resistor_between {lines a b} {
    foreach line $lines {
        if {[regexp {^R\S+ (\S+) (\S+) (\S+) tc1=(\S+) tc2=(\S+)$} $line -> x y value tc1 tc2]
                && [lsort [list $x $y]] eq [lsort [list $a $b]]} {
            return [list $value $tc1 $tc2]
        }
    }
    error "no resistor between $a and $b in: [join $lines \n]"
}

proc capacitor_between {lines a b} {
    foreach line $lines {
        if {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $line -> x y value]
                && [lsort [list $x $y]] eq [lsort [list $a $b]]} {
            return $value
        }
    }
    error "no capacitor between $a and $b"
}

# By hand: the drain's bus node (10 ohm from D, 20 ohm to each finger) goes, and the merged
# fingers sit 10 + 20 || 20 = 20 ohm from D; the merged gates bear the gate net's name, g1, and
# the first finger's body b1's; the source's 30 and 60 ohm give 20 ohm, the
# gate's two 100 ohm 50 ohm. The body pin in the middle of the 200 + 200 ohm chain hangs on
# 100 ohm, and the chain's ends keep 400 ohm between them. The deep n-well's junction nodes
# are named by what they hold: NW__j1 the island's t2, NW__j2 the island's t0 and VSS.
test reduce_case_resistors {
    set lines [reduced_case [scratch reduce_case]]
    foreach {a b ohms} {
        D D__g1 20
        S S__g1 20
        g1__X2_1 g1 50
        b1 b1__w_200_200t2 400
        b1__X3_1 b1 100
        VSS__X2_2 VSS 5
        NW NW__j2 50
        NW__j2 NW__j1 50
    } {
        lassign [resistor_between $lines $a $b] value
        expect {abs($value / $ohms - 1) < 1e-6} "$a to $b: $value ohm, by hand $ohms ohm"
    }
    expect {[llength [lsearch -all -regexp $lines {^R}]] == 8} "resistors: [lsearch -all -inline -regexp $lines {^R}]"
    expect {[llength [lsearch -all -glob $lines *label2x*]] == 0} "a deep n-well node keeps Magic's number: $lines"
    # the fingers' bodies meet only through the body resistor's pin, so each stays apart
    foreach line {
        "X0 D__g1 g1 S__g1 b1 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=4 as=1 ps=4 m=1"
        "X1 S__g1 g1 D__g1 b1__w_200_200t2 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=4 as=1 ps=4 m=1"
    } {
        expect {$line in $lines} "no device line: $line"
    }
    expect {[string match "*each finger apart in g1*" [lindex $::reduce_report 1]]} "report: $::reduce_report"
}

# Four fingers whose bodies form the chain t1 to t4, 100 ohm apart, become one run with an
# instance each way round, m=2, on the run's middle body t3. X0 and X2 are written with their
# drain on D, so that instance takes their mean drain area, 2. The junction nodes t1 and t4
# stay, and t2 goes: 200 ohm from t1 to t3. t1, the first in name order, bears the net's name.
test reduce_case_runs {
    set lines [reduced_case [scratch reduce_runs] four_fingers.spice]
    foreach line {
        "X0 D__g1 g1 S__g1 b1__w_200_200t3 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=2 pd=4 as=1 ps=4 m=2"
        "X1 S__g1 g1 D__g1 b1__w_200_200t3 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 pd=4 as=1 ps=4 m=2"
    } {
        expect {$line in $lines} "no device line: $line in [lsearch -all -inline $lines X*]"
    }
    expect {[llength [lsearch -all $lines X*]] == 4} "devices: [lsearch -all -inline $lines X*]"
    foreach {a b ohms} {
        b1 b1__w_200_200t3 200
        b1__w_200_200t3 b1__w_200_200t4 100
    } {
        lassign [resistor_between $lines $a $b] value
        expect {abs($value / $ohms - 1) < 1e-6} "$a to $b: $value ohm, by hand $ohms ohm"
    }
    expect {[lindex $::reduce_report 1] eq "1 runs of fingers"} "report: $::reduce_report"
}

# The tc pair must give back the values at -40 and 125 C: 0.8 and 1.3 times the 27 C value
test reduce_case_tc {
    set lines [reduced_case [scratch reduce_tc]]
    lassign [resistor_between $lines D D__g1] value tc1 tc2
    foreach {temperature factor} {-40 0.8 125 1.3 27 1.0} {
        set delta [expr {$temperature - 27.0}]
        set found [expr {1 + $tc1 * $delta + $tc2 * $delta * $delta}]
        expect {abs($found - $factor) < 1e-5} "at $temperature C the fit gives $found, not $factor"
    }
}

# The bus node's 1 fF to S moves half to D and half to the merged drain, whose conductances
# to it are equal. The island of 9 um2 and 12 um holds 0.3 fF a um2 and a um at the case's
# junction, 6.3 fF, split a quarter and three quarters as Magic split its 1.08 fF; the well
# of 33.64 um2 and 23.2 um holds 0.04 x 33.64 + 0.75 x 23.2 = 18.7456 fF.
test reduce_case_capacitors {
    set lines [reduced_case [scratch reduce_caps]]
    foreach {a b farads} {
        D S 0.5e-15
        D__g1 S 0.5e-15
        NW__j2 b1 1.575e-15
        b1__w_200_200t2 NW__j1 4.725e-15
        NW__j2 VSS 18.7456e-15
    } {
        set value [capacitor_between $lines $a $b]
        expect {abs($value / $farads - 1) < 1e-5} "$a to $b: $value F, by hand $farads F"
    }
    expect {[llength [lsearch -all -regexp $lines {^C}]] == 5} "capacitors: [lsearch -all -inline -regexp $lines {^C}]"
}

# The reference keeps Magic's network and puts the same junction values in
test reduce_case_reference {
    set folder [scratch reduce_reference]
    reduced_case $folder
    set lines [split [read_file [file join $folder reference case_27.spice]] \n]
    expect {[string match "* case, Magic's rc network at 27 C*" [lindex $lines 0]]} "first line: [lindex $lines 0]"
    expect {[llength [lsearch -all -regexp $lines {^R}]] == 12} "resistors: [llength [lsearch -all -regexp $lines {^R}]]"
    expect {"C4 D__n1 S 1e-15" in $lines} "no bus capacitor in the reference"
    expect {"C3 NW__label2xn1 VSS 1.87456e-14" in $lines} "no well junction in the reference"
}

test reduce_refused {
    set folder [scratch reduce_refused]
    set good [reduce_case two_fingers.spice]
    set cold [scaled_case $folder -40 0.8]
    set hot [scaled_case $folder 125 1.3]
    set own [file join $folder own.spice]
    write_file $own [string map {"extracted by Magic" "extracted by the project"} [read_file $good]]
    set garbled [file join $folder garbled.spice]
    write_file $garbled [string map {"Rw3 S S__a2 30" "Rw3 S S__a2 3O"} [read_file $good]]
    set missing_finger [scaled_case $folder 125b 1.3 "X1 *"]
    set out [file join $folder out.spice]
    foreach {name junction pairs pattern} [list \
        own junction.txt [list -40=$cold 27=$own 125=$hot] "*is not Magic's extraction*" \
        garbled junction.txt [list -40=$cold 27=$garbled 125=$hot] "*cannot read the resistor 'Rw3 S S__a2 3O'" \
        no_netlist junction.txt [list -40=$cold 27=[file join $folder absent.spice] 125=$hot] "*cannot read*absent.spice" \
        two_temperatures junction.txt [list 27=$good 125=$hot] "*at 27 C and two other temperatures" \
        no_27 junction.txt [list -40=$cold 26=$good 125=$hot] "*at 27 C and two other temperatures" \
        other_devices junction.txt [list -40=$cold 27=$good 125=$missing_finger] "*other devices*" \
        junction_garbled junction_garbled.txt [list -40=$cold 27=$good 125=$hot] "*garbled line*" \
        junction_short junction_short.txt [list -40=$cold 27=$good 125=$hot] "*no line for ps2dn" \
        junction_absent absent.txt [list -40=$cold 27=$good 125=$hot] "*cannot read*absent.txt" \
    ] {
        set status [catch {reduce::reduce [honest_mag] [reduce_case $junction] $out [file join $folder reference] $pairs} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
}

# Magic may number a deep n-well's junction node otherwise at another temperature; the node
# is matched by the junctions it holds
test reduce_case_renumbered_well {
    set folder [scratch reduce_renumbered]
    set hot [scaled_case $folder 125 1.3]
    write_file $hot [string map {NW__label2xn2 NW__label2xn7} [read_file $hot]]
    set pairs [list -40=[scaled_case $folder -40 0.8] 27=[reduce_case two_fingers.spice] 125=$hot]
    reduce::reduce [honest_mag] [reduce_case junction.txt] [file join $folder case.spice] \
        [file join $folder reference] $pairs
    set lines [split [read_file [file join $folder case.spice]] \n]
    lassign [resistor_between $lines NW__j2 NW__j1] value tc1
    expect {abs($value - 50) < 1e-6 && $tc1 > 0} "NW__j1 to NW__j2: $value ohm, tc1 $tc1"
}

# Two deep n-well nodes that hold the same junctions cannot be told apart between extractions
test reduce_case_twin_junctions {
    set folder [scratch reduce_twins]
    set twin [file join $folder twin.spice]
    write_file $twin [string map {"Cw1 b1__w_200_200t2 NW__label2xn2 0.81e-15" "Cw1 b1__w_200_200t0 NW__label2xn2 0.81e-15
Cw4 NW__label2xn2 VSS 1e-18"} [read_file [reduce_case two_fingers.spice]]]
    set status [catch {reduce::reduce [honest_mag] [reduce_case junction.txt] [file join $folder case.spice] \
        [file join $folder reference] [list -40=$twin 27=$twin 125=$twin]} message]
    expect {$status == 1 && [string match "*two nodes of NW hold the same junctions*" $message]} "twins gave: $message"
}

# The kit junction values that make reduced computes, against the hand formula of
# honest_junction_hand: pw2dn at ss, 125 C, 1.62 V, 0.29696 fF a um2 and 0.33020 fF a um
test reduce_junction_hand {
    global project
    set path [file join $project build reduce junction.txt]
    expect {[file readable $path]} "$path is missing; run make reduced first"
    set units [reduce::read_junction $path]
    lassign [dict get $units pw2dn] area perimeter
    set hand_area [junction_hand_ff 1 0]
    set hand_edge [junction_hand_ff 0 1]
    expect {abs($area * 1e15 / $hand_area - 1) < 0.01} "area: [expr {$area * 1e15}] fF a um2, by hand $hand_area"
    expect {abs($perimeter * 1e15 / $hand_edge - 1) < 0.01} "edge: [expr {$perimeter * 1e15}] fF a um, by hand $hand_edge"
}
