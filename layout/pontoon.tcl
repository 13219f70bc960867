# Loads the pontoon library into Magic

set pontoon_home [file dirname [file normalize [info script]]]
foreach part {rules draw devices primitive rings rows switch_stack matched_pair current_mirror mim_array params} {
    source [file join $pontoon_home $part.tcl]
}
drc off
