# Magic side of tools/random_sets.tcl, called by it as: magic ... tools/random_draw.tcl SEED COUNT OUT PRIMITIVE...

set arguments [lrange $argv [expr {[lsearch -glob $argv *random_draw.tcl] + 1}] end]
lassign $arguments seed count out
set primitives [lrange $arguments 3 end]

source [file join [file dirname [file dirname [file normalize [info script]]]] layout pontoon.tcl]

proc draw_whole {low high} {
    return [expr {$low + int(rand() * ($high - $low + 1))}]
}

# Half the draws fall anywhere in the range, a quarter in its lowest and a quarter in its
# highest twentieth, so that the accepted sets reach close to the bounds
proc draw_edged {low high} {
    set band [expr {($high - $low) / 20}]
    set pick [expr {rand()}]
    if {$pick < 0.25} {
        return [draw_whole $low [expr {$low + $band}]]
    }
    if {$pick < 0.5} {
        return [draw_whole [expr {$high - $band}] $high]
    }
    return [draw_whole $low $high]
}

# A size in um, drawn in whole grid steps
proc draw_size {low high} {
    set grid [pontoon::rule grid]
    set steps [draw_edged [expr {round($low / $grid)}] [expr {round($high / $grid)}]]
    return [string trimright [string trimright [format %.3f [expr {$steps * $grid}]] 0] .]
}

proc draw_ohms {} {
    return [draw_edged 2000 80000]
}

proc draw_switch_stack {} {
    set p [list -stack [draw_whole 1 4] -fingers [draw_whole 1 160] \
        -width [draw_size 0.42 40] -length [draw_size 0.15 0.5] \
        -gate_ohms [draw_ohms] -body_ohms [draw_ohms]]
    if {rand() >= 0.25} {
        lappend p -ds_ohms [draw_ohms]
    }
    if {rand() >= 0.5} {
        lappend p -tap_fingers [draw_whole 1 40]
    }
    return $p
}

proc draw_ptap_ring {} {
    return [list -width [draw_size 0.8 70] -height [draw_size 0.8 70] -rows [draw_whole 1 3] \
        -gap [draw_size 0.1 16]]
}

proc draw_dnw_ring {} {
    return [list -width [draw_size 0.8 70] -height [draw_size 0.8 70] -rows [draw_whole 1 3]]
}

proc draw_matched_pair {} {
    return [list -type [lindex {n p} [draw_whole 0 1]] -order [lindex {abba cc} [draw_whole 0 1]] \
        -fingers [draw_whole 1 60] -width [draw_size 0.42 30] -length [draw_size 0.15 2]]
}

proc draw_current_mirror {} {
    return [list -type [lindex {n p} [draw_whole 0 1]] -ratio [draw_whole 1 30] \
        -fingers [draw_whole 1 8] -width [draw_size 0.42 30] -length [draw_size 0.15 2]]
}

proc draw_mim_array {} {
    set groups {}
    foreach name [lrange {A B C D} 0 [draw_whole 0 3]] {
        lappend groups $name [draw_whole 0 9]
    }
    return [list -side [draw_size 0.9 32] -groups $groups]
}

# One record a line: outcome, primitive, cell, parameters, message. A set that passes its
# primitive's check and then fails to draw is "broken"; it counts as accepted.
proc draw_sets {handle seed count out primitives} {
    expr {srand($seed)}
    foreach primitive $primitives {
        set accepted 0
        set draws 0
        set cap [expr {10 * $count}]
        while {$accepted < $count && $draws < $cap} {
            incr draws
            set parameters [draw_$primitive]
            set name [format %s_%02d $primitive [expr {$accepted + 1}]]
            if {![catch {pontoon::$primitive -name $name -out $out {*}$parameters} message]} {
                set outcome accepted
                set message ""
            } elseif {[string match "$primitive: *" $message]} {
                set outcome refused
                set name ""
            } else {
                set outcome broken
                puts "random_draw: $name $parameters\n$::errorInfo"
            }
            if {$outcome ne "refused"} {
                incr accepted
            }
            puts $handle [list $outcome $primitive $name $parameters [string map {\n " "} $message]]
            flush $handle
        }
        if {$accepted < $count} {
            puts $handle [list capped $primitive "" {} "$accepted accepted in $cap draws"]
        }
    }
    puts $handle end
}

set handle [open [file join $out drawn.tcl] w]
if {[catch {draw_sets $handle $seed $count $out $primitives}]} {
    puts $::errorInfo
    close $handle
    exit 2
}
close $handle
exit 0
