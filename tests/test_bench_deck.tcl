# tools/bench_deck.tcl on a made-up netlist, and the committed SNDR deck against the one that
# make schematic writes from xschem/dsm_tb.sch

source [file join $project tools bench_deck.tcl]

proc bench_case {name} {
    global project
    return [file join $project tests cases bench_deck $name]
}

test bench_deck_hand {
    set deck [bench_deck::deck [read_file [bench_case netlist.spice]] xschem/case.sch "A case"]
    expect {$deck eq [read_file [bench_case deck.sp]]} "deck:\n$deck"
}

test bench_deck_refused {
    set text [read_file [bench_case netlist.spice]]
    foreach {name changed pattern} [list \
        no_top [string map {"**.subckt case in out" ""} $text] "*no top level*" \
        no_end [string map {"**.ends" ""} $text] "*no top level*" \
        no_control [string map {".control" "* control"} $text] "*no .control block" \
    ] {
        set status [catch {bench_deck::deck $changed xschem/case.sch "A case"} message]
        expect {$status == 1 && [string match $pattern $message]} "$name gave: $message"
    }
    set status [catch {bench_deck::main [list [bench_case absent.spice] x "A case" [file join [scratch bench_deck] out.sp]]} message]
    expect {$status == 1 && [string match "*cannot read*absent.spice" $message]} "absent gave: $message"
}

# The deck that signoff runs is the schematic's
test bench_deck_sndr_current {
    global project
    set built [file join $project build bench dsm_sndr.sp]
    expect {[file readable $built]} "$built is missing; run make schematic first"
    expect {[read_file $built] eq [read_file [file join $project benches dsm_sndr.sp]]} \
        "benches/dsm_sndr.sp differs from the schematic's netlist; run make deck"
}
