* cell_one, made up for the test
.subckt cell_one P Q VSS
R1 P Q 10
.ends cell_one
