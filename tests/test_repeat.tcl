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

# The same for the pair and the mirror, whose drawing runs through a measured pass first
test repeat_rowed_identical {
    set folder [scratch repeat_rowed]
    set pair {-type n -fingers 4 -width 1.0 -length 0.3 -order cc}
    set mirror {-type p -ratio 2 -fingers 2 -width 1.0 -length 0.5}
    set output [run_magic $folder [format {
puts "CELL [pontoon::matched_pair -out %1$s/one %2$s]"
puts "CELL [pontoon::matched_pair -out %1$s/two %2$s]"
puts "CELL [pontoon::matched_pair -out %1$s/three %2$s -order abba]"
puts "CELL [pontoon::current_mirror -out %1$s/one %3$s]"
puts "CELL [pontoon::current_mirror -out %1$s/two %3$s]"
puts "CELL [pontoon::current_mirror -out %1$s/three %3$s -ratio 3]"
} $folder $pair $mirror]]
    set cells [lmap line [regexp -all -inline -line {^CELL \S+} $output] {lindex $line 1}]
    expect {[llength $cells] == 6} "expected six builds, got: $cells"
    lassign $cells pair_one pair_two pair_three mirror_one mirror_two mirror_three
    expect {$pair_one eq $pair_two && $mirror_one eq $mirror_two} "same parameters gave different names: $cells"
    expect {$pair_one ne $pair_three && $mirror_one ne $mirror_three} "different parameters share a name: $cells"
    foreach cell [list $pair_one $mirror_one] {
        foreach file [list mag/$cell.mag netlist/$cell.spice] {
            set first [read_file [file join $folder one $file]]
            set second [read_file [file join $folder two $file]]
            expect {$first eq $second} "$file differs between two builds"
        }
    }
}
