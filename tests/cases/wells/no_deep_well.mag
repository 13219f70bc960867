magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -80 -80 2080 200
rect -80 800 2080 1080
rect -80 200 200 800
rect 1800 200 2080 800
rect 900 200 1100 800
<< end >>
