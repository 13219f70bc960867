* cell_two, made up for the test
.subckt cell_two P Q VSS
R1 P Q 20
.ends cell_two
