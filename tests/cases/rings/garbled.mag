magic
tech sky130A
magscale 1 2
timestamp 1
<< ndiff >>
rect 200 200 1800 800
<< psubdiff >>
rect -182 -182 2182 -100
rect -182 -100 -100 1100
rect 2100 -100 21
