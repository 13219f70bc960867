#!/usr/bin/env tclsh
# The mid array's one-unit group A between its plates, extracted, against the kit's model
# formula: tclsh design/matching/mim_unit.tcl, from the project's root after make layout

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set side 4.0
set folder build/matching
file mkdir $folder

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (m) of the nominal cap corner, as the kit states them
proc kit_value {name} {
    global pdk
    set text [read_text [file join $pdk sky130A libs.tech combined continuous parameters_cap_nom.spice]]
    if {![regexp "\\.param $name = .(\[-+0-9.eE\]+)\\+corner_factor" $text -> value]} {
        error "$name is not in parameters_cap_nom.spice"
    }
    return $value
}
set area_cap [expr {[kit_value sw_cap_mim_ca] * 1e15}]
set grow [expr {[kit_value sw_cap_mim_dw] * 1e6}]
set hand_area [expr {$area_cap * $side * $side}]
set hand_edges [expr {$area_cap * 2 * $side * $grow}]
set hand [expr {$area_cap * ($side + $grow) * ($side + $grow)}]

exec signoff extract signoff/primitives.toml mim_array_mid >@ stdout
set netlist build/extracted/mim_array_mid.spice
set wiring 0.0
foreach line [split [read_text $netlist] \n] {
    if {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $line -> a b value]
            && [lsort [list $a $b]] eq {BOT_A TOP_A}} {
        set wiring [expr {$wiring + $value * 1e15}]
    }
}

set deck [open $folder/mim_unit.sp w]
puts $deck "* mim_array_mid group A between its plates, extracted, tt
.lib [file join $pdk sky130A libs.tech combined sky130.lib.spice] tt
.include [file normalize $netlist]
Vtop top_a 0 dc 0.9 ac 1
Vbot bot_a 0 0
Vtop_b top_b 0 0
Vbot_b bot_b 0 0
Vdummy dummy 0 0
Xarray top_a bot_a top_b bot_b dummy mim_array_mid
.control
set num_threads=1
ac lin 1 1meg 1meg
let cap = mag(i(Vbot)) / (2 * pi * 1e6) * 1e15
echo \"cap_ff = \$&cap\"
.endc
.end"
close $deck
set here [pwd]
cd $folder
set env(OMP_NUM_THREADS) 1
set output [exec ngspice -b mim_unit.sp 2>@1]
cd $here
if {![regexp {cap_ff = ([-+0-9.eE]+)} $output -> total]} {
    error "ngspice printed no capacitance:\n$output"
}

puts [format "hand, sw_cap_mim_ca %.3f fF/um2 and sw_cap_mim_dw %.3f um: area %.3f fF, edges %.3f fF, with the corner %.3f fF" \
    $area_cap $grow $hand_area $hand_edges $hand]
puts [format "extracted: %.3f fF between TOP_A and BOT_A, of which %.3f fF is wiring and %.3f fF the device" \
    $total $wiring [expr {$total - $wiring}]]
puts [format "device over hand: %.4f; total over hand: %.4f" [expr {($total - $wiring) / $hand}] [expr {$total / $hand}]]
