#!/usr/bin/env tclsh
# Magic technology with the kit's wiring resistance at one resistor corner and temperature
# usage: tclsh wiring_tech.tcl RES TEMP TECH_IN TECH_OUT   (RES typical, high or low; TEMP in C)

lassign $argv res temperature tech_in tech_out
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

# only the default variant's block, which ends where the corner variants begin
set out {}
set inside 0
set changed 0
foreach line [split [read_text $tech_in] \n] {
    if {[regexp {^\s*variants\s+(\S+)} $line -> which]} {
        set inside [expr {$which eq "(),(orig),(si)" && !$changed}]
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
set channel [open $tech_out w]
puts -nonewline $channel [join $out \n]
close $channel
