# Loads the pontoon library into Magic

set pontoon_home [file dirname [file normalize [info script]]]
foreach part {rules draw devices primitive rings switch_stack params} {
    source [file join $pontoon_home $part.tcl]
}
drc off
