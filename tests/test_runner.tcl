# The runner itself, on a small suite in tests/cases/runner

proc run_runner {args} {
    global project
    return [run_command tclsh [file join $project tests run.tcl] {*}$args]
}

# The sample suite's clobbers_runner sets the names of the runner's own variables, which
# must not change its counts
test runner_listed_miss {
    set cases [file join $project tests cases runner]
    lassign [run_runner -dir $cases -pending [file join $cases pending]] status output
    expect {$status == 1} "the runner passed a listed miss that now passes"
    expect {[string match "*miss fails_listed (listed)*" $output]} "listed miss not printed: $output"
    expect {[string match "*FAIL passes_listed: listed*" $output]} "passing listed miss not failed: $output"
    expect {[lindex [split [string trim $output] \n] end] eq "2 passed, 1 failed"} "last line: $output"
}

test runner_only_listed_misses_pass {
    set cases [file join $project tests cases runner]
    lassign [run_runner -dir $cases -pending [file join $cases pending_clean] -only *s_*] status output
    expect {$status == 1} "an unlisted failure passed: $output"
    lassign [run_runner -dir $cases -pending [file join $cases pending] -only fails_listed] status output
    expect {$status == 0} "a listed miss failed the run: $output"
    expect {[lindex [split [string trim $output] \n] end] eq "0 passed, 0 failed"} "last line: $output"
}

test runner_garbled_pending_fails {
    set cases [file join $project tests cases runner]
    lassign [run_runner -dir $cases -pending [file join $cases pending_garbled]] status output
    expect {$status == 1 && [string match "*line 2 is garbled*" $output]} "garbled pending list gave: $output"
    lassign [run_runner -dir $cases -pending [file join $cases no_such_pending]] status output
    expect {$status == 1 && [string match "*cannot be read*" $output]} "missing pending list gave: $output"
}

test runner_empty_folder_fails {
    lassign [run_runner -dir [file join $project tests cases] -pending [file join $project tests cases runner pending]] status output
    expect {$status == 1 && [string match "*no test_*" $output]} "a folder without tests gave: $output"
}
