# The planted bugs of tests/faults: each says what it is and applies to the sources as they
# stand, without fuzz, so that signoff's copy meets the bug and not a failed patch

foreach patch [lsort [glob -directory [file join $project tests faults] *.patch]] {
    test fault_[file rootname [file tail $patch]] [format {
        set patch %s
        set first [lindex [split [read_file $patch] \n] 0]
        expect {[string match "Deliberate test bug*" $first]} "first line: $first"
        set here [pwd]
        cd $project
        lassign [run_command patch -p1 --dry-run -F0 -i $patch] code output
        cd $here
        expect {$code == 0} "does not apply: $output"
    } [list $patch]]
}
