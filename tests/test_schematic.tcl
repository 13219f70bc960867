# The SP4T's schematic and symbol, and tools/schematic_netlist.tcl

source [file join $project tools schematic_netlist.tcl]

proc schematic_case {name} {
    global project
    return [file join $project tests cases schematic $name]
}

# top.spice names cell_one and cell_two beside a kit resistor, which is left to the kit
test schematic_netlist_joins {
    set folder [scratch schematic_join]
    set out [file join $folder top.spice]
    set cells [schematic::join_netlist [schematic_case top.spice] [schematic_case {}] $out]
    expect {$cells eq {cell_one cell_two}} "cells: $cells"
    set text [read_file $out]
    foreach line {".subckt top A B VSS" ".subckt cell_one P Q VSS" ".subckt cell_two P Q VSS" ".end"} {
        expect {[string first "\n$line\n" "\n$text\n"] >= 0} "no line: $line"
    }
    expect {[regexp -all -line {^\.end$} $text] == 1} "the joined netlist must end once"
}

test schematic_netlist_refused {
    set folder [scratch schematic_refused]
    foreach {name folder_name pattern} {
        no_such.spice {} "*cannot read*"
        unknown_cell.spice {} "*cannot read */cell_three.spice"
        missing_symbol.spice {} "*xschem found no symbol: Xright -  cell_two  IS MISSING*"
        two_tops.spice {} "*holds 2 subcircuits, not the one top cell"
        top.spice wrong "*cell_one.spice holds no subcircuit cell_one"
    } {
        set status [catch {schematic::join_netlist [schematic_case $name] [schematic_case $folder_name] \
            [file join $folder out.spice]} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
}

# The symbol's pins, in order, are the schematic's ports, and the schematic's arms name the
# cells that layout/blocks/sp4t.tcl builds
proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) } $line -> name]} {
            lappend pins $name
        }
    }
    return $pins
}

test schematic_symbol_pins {
    global project
    set pins [symbol_pins [file join $project xschem sp4t.sym]]
    set ports {}
    foreach line [split [read_file [file join $project xschem sp4t.sch]] \n] {
        if {[regexp {^C \{i?o?pin\.sym\} .*lab=(\S+)\}$} $line -> name]} {
            lappend ports $name
        }
    }
    set expected {RFC RF1 RF2 RF3 RF4 C1 C2 C3 C4 C1B C2B C3B C4B NW VSS}
    expect {$pins eq $expected} "symbol pins: $pins"
    expect {$ports eq $expected} "schematic ports: $ports"
}

test schematic_arm_cells {
    global project
    set built [file join $project build netlist]
    set cells {}
    foreach line [split [read_file [file join $project xschem sp4t.sch]] \n] {
        if {[regexp {^C \{switch_stack\.sym\} .* cell=(\S+)\}$} $line -> cell]} {
            lappend cells $cell
        }
    }
    expect {[llength $cells] == 8} "[llength $cells] arms in the schematic"
    foreach cell [lsort -unique $cells] {
        expect {[file readable [file join $built $cell.spice]]} "$cell is not built by make layout"
    }
}

# The sp bench on the schematic at tt, 27 C against a hand calculation at 2170 MHz, where the
# loss peaks. From the device table (design/device_fom.sp, tt, 27 C): Ron W = 759.3 ohm um,
# so the on arm is 3 x 759.3 / 576 = 3.955 ohm; an off device is 0.3117 fF/um, so an off
# series arm is 576 x 0.3117 / 3 = 59.85 fF and the three on RFC 179.5 fF, and the off shunt
# arm on RF1 8.3 fF. Each gate and body resistor (25123 ohm, G = 39.8 uS) loads the line from
# its device's middle: six on the on arm, half put at each end, and 1.944 G from each off arm
# of three devices (2 G x (25 + 9 + 1) / 36). So RFC carries 8.83 G + j w 179.5 fF and RF1
# 4.944 G + j w 8.3 fF, with 3.955 ohm between them and 50 ohm at each port:
# |S21| = -0.478 dB. The schematic leaves out the island junctions, which the device table's
# figure holds in part, so 0.04 dB is allowed; the on arm's resistance doubled reads 0.808 dB,
# the off capacitance doubled 0.533 dB and the bias conductance doubled 0.599 dB.
test schematic_sp_hand {
    global project env
    set netlist [file join $project build netlist sp4t.spice]
    expect {[file readable $netlist]} "$netlist is missing; run make schematic first"
    set bench [read_file [file join $project benches sp4t_sp.sp]]
    set body [join [lrange [split [regsub -line {^\.end\s*$} $bench {}] \n] 1 end] \n]
    set folder [scratch schematic_sp_hand]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set values [run_ngspice $folder [join [list "* sp bench on the schematic, tt, 27 C" \
        ".lib $library tt" ".temp 27" ".param vdd=1.8" ".include $netlist" $body ".end"] \n]\n]
    expect {[dict exists $values il_db]} "the bench printed no il_db"
    set loss [dict get $values il_db]
    expect {abs($loss - 0.478) < 0.04} "schematic il_db $loss dB, hand 0.478 dB"
}
