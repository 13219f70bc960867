# Same parameters give the same files; different parameters give different cells

test repeat_identical {
    set folder [scratch repeat]
    set mid {-stack 2 -fingers 4 -width 2.0 -length 0.15 -gate_ohms 10000 -body_ohms 10000 -ds_ohms 10000}
    set output [run_magic $folder [format {
puts "CELL [pontoon::switch_stack -out %s %s]"
puts "CELL [pontoon::switch_stack -out %s %s]"
puts "CELL [pontoon::switch_stack -out %s %s -width 2.005]"
puts "CELL [pontoon::switch_stack -out %s %s -gate_ohms 10001]"
puts "CELL [pontoon::switch_stack -out %s %s -ds_ohms 20000]"
} [list $folder/one] $mid [list $folder/two] $mid [list $folder/three] $mid \
   [list $folder/four] $mid [list $folder/five] $mid]]
    set cells [regexp -all -inline -line {^CELL \S+} $output]
    expect {[llength $cells] == 5} "expected five builds, got: $cells"
    lassign $cells one two three four five
    expect {$one eq $two} "same parameters gave $one and $two"
    expect {[llength [lsort -unique [list $one $three $four $five]]] == 4} "different parameters share a name: $cells"
    set cell [lindex $one 1]
    foreach file [list mag/$cell.mag netlist/$cell.spice] {
        set first [read_file [file join $folder one $file]]
        set second [read_file [file join $folder two $file]]
        expect {$first eq $second} "$file differs between two builds"
    }
}
