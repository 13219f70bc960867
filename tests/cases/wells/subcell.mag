magic
tech sky130A
magscale 1 2
timestamp 1
<< dnwell >>
rect 0 0 1000 1000
use arm arm_0
timestamp 1
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
