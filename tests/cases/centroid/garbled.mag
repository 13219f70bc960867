magic
tech sky130A
magscale 1 2
timestamp 1
<< mimcap >>
rect 0 0 1000 1000
rect 1296 0 2296
