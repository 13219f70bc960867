magic
tech sky130A
magscale 1 2
timestamp 1
<< dnwell >>
rect 0 0 1000 1000
rect 2000 0 3000 1000
<< nwell >>
rect -80 -80 1080 200
rect -80 800 1080 1080
rect -80 200 200 800
rect 800 200 1080 800
rect 1920 -80 3080 200
rect 1920 800 3080 1080
rect 1920 200 2200 800
rect 2600 200 3080 800
<< end >>
