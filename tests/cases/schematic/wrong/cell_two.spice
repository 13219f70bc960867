* cell_two, written by hand for the test
.subckt cell_two P Q VSS
R1 P Q 20
.ends cell_two
