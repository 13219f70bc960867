* cell_one, made up for the test
.subckt cell_other P Q VSS
R1 P Q 10
.ends cell_one
