#!/usr/bin/env tclsh
# Magic technology with the kit's wiring resistance at one resistor corner and temperature,
# and optionally the wiring capacitance of Magic's own high or low capacitor corner
# usage: tclsh wiring_tech.tcl RES TEMP TECH_IN TECH_OUT ?CAPS?   (RES typical, high or low;
# TEMP in C; CAPS typical, high or low, default typical)

lassign $argv res temperature tech_in tech_out caps
if {$caps eq ""} {
    set caps typical
}
if {[llength $argv] < 4 || [llength $argv] > 5 || $res ni {typical high low} || $caps ni {typical high low}
        || ![string is double -strict $temperature]} {
    puts stderr "usage: tclsh wiring_tech.tcl RES TEMP TECH_IN TECH_OUT ?CAPS?"
    exit 2
}
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc kit_value {text name} {
    if {![regexp -line "^\\s*(?:\\.param|\\+)\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no $name in the kit"
    }
    return [string trimright $value]
}

set typical [read_text [file join $combined rescap res_typical__cap_typical.spice]]
set corner [read_text [file join $combined rescap res_${res}__cap_${res}.spice]]
set laws [read_text [file join $combined continuous models_resistors.spice]]

# Magic layers with the kit value and temperature law that stand for them. Resistor bodies
# are devices and keep their own models, and pwell and dnwell have no kit value, so those
# lines stay as Magic has them.
set kinds {
    "(nwell)/well"              {rnw    rsnw}
    "(*ndiff,nsd)/active"       {rdn    rsn}
    "(*pdiff,*psd)/active"      {rdp    rsp}
    "(*mvndiff,mvnsd)/active"   {rdn_hv rsn_h}
    "(*mvpdiff,*mvpsd)/active"  {rdp_hv rsp_h}
    "(allpolynonres)/active"    {rp1    rsgpu}
    "(allli)/locali"            {rl1    rl1}
    "(allm1)/metal1"            {rm1    sky130_fd_pr__res_generic_m1}
    "(allm2)/metal2"            {rm2    sky130_fd_pr__res_generic_m2}
    "(allm3)/metal3"            {rm3    sky130_fd_pr__res_generic_m3}
    "(allm4)/metal4"            {rm4    sky130_fd_pr__res_generic_m4}
    "(allm5)/metal5"            {rm5    sky130_fd_pr__res_generic_m5}
    "ndc,nsc"                   {rcn    rcn}
    "ndic,ndilvtc,nndic"        {rcn    rcn}
    "pdc,psc"                   {rcp    rcp}
    "pdic,pdilvtc,pdihvtc"      {rcp    rcp}
    "mvndc,mvnsc,mvndic"        {rcn    rcn}
    "mvpdc,mvpsc,mvpdic"        {rcp    rcp}
    "pc,xpc"                    {rcp1   rcgp}
    "mcon"                      {rcl1   rcl1}
    "m2c"                       {rcvia  rvia}
    "m3c"                       {rcvia2 rvia2}
    "via3"                      {rcvia3 rvia3}
    "via4"                      {rcvia4 rvia4}
}

# The kit refers its wiring laws to 30 C (tref), so at 27 C the metals sit 1% under Magic's values.
set delta [expr {$temperature - 30.0}]
foreach {layer kind} $kinds {
    lassign $kind value law
    set tc1 [kit_value $laws tc1$law]
    set tc2 [kit_value $laws tc2$law]
    set ratio [expr {[kit_value $corner $value] / double([kit_value $typical $value])}]
    set factor($layer) [expr {$ratio * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
}

# Magic's extract section holds three blocks of wiring capacitance: nominal for the default
# style, maximum for (hrhc),(lrhc) and minimum for (hrlc),(lrlc). The chosen corner's block is
# handed to the default style and the nominal block kept for (orig),(si).
set corner_block [dict get {high (hrhc),(lrhc) low (hrlc),(lrlc)} [expr {$caps eq "typical" ? "high" : $caps}]]
set nominal_blocks 0
set moved 0

# resistance: only the default variant's block, which ends where the corner variants begin
set out {}
set inside 0
set changed 0
foreach line [split [read_text $tech_in] \n] {
    if {[regexp {^(\s*)variants\s+(\S+)\s*$} $line -> lead which]} {
        set inside [expr {$which eq "(),(orig),(si)" && !$changed}]
        if {$which eq "(),(orig),(si)" && [incr nominal_blocks] == 2 && $caps ne "typical"} {
            set line "${lead}variants (orig),(si)"
            incr moved
        } elseif {$which eq $corner_block && $nominal_blocks == 2 && $caps ne "typical"} {
            set line "${lead}variants (),$corner_block"
            incr moved
        }
    }
    if {$inside && [regexp {^(\s*)(resist|contact)\s+(\S+)\s+(\d+)(.*)$} $line -> lead word layer value rest]
            && [info exists factor($layer)]} {
        set line [format "%s%s %s %d%s" $lead $word $layer [expr {round($value * $factor($layer))}] $rest]
        puts [format "%-28s %8.4f" $layer $factor($layer)]
        incr changed
    }
    lappend out $line
}
if {$changed != [llength [array names factor]]} {
    error "changed $changed lines, expected [llength [array names factor]]"
}
if {$caps ne "typical" && $moved != 2} {
    error "found $moved of the two capacitance blocks to exchange for the $caps corner"
}
set channel [open $tech_out w]
puts -nonewline $channel [join $out \n]
close $channel
