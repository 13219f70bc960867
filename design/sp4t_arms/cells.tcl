# Switch arms for the SP4T decks, one cell for each line of ARM_SETS, into ARM_OUT

if {[info exists env(ARM_LAYOUT)] && $env(ARM_LAYOUT) ne ""} {
    source [file join $env(ARM_LAYOUT) pontoon.tcl]
} else {
    source [file join [file dirname [info script]] .. .. layout pontoon.tcl]
}

set status 0
foreach parameters [split [string trim $env(ARM_SETS)] \n] {
    if {[catch {pontoon::switch_stack -out $env(ARM_OUT) {*}$parameters} message]} {
        puts stderr "sp4t_arms: $parameters: $message"
        set status 1
    } else {
        puts "cell $message"
    }
}
exit $status
