v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=TOP_S dir=inout}
T {TOP_S} -55 -37.5 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=BOT_S dir=inout}
T {BOT_S} -55 -17.5 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=TOP_I dir=inout}
T {TOP_I} -55 2.5 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=BOT_I dir=inout}
T {BOT_I} -55 22.5 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=DUMMY dir=inout}
T {DUMMY} 55 -7.5 0 1 0.2 0.2 {}
T {@name} -60 -67 0 0 0.2 0.2 {}
T {@symname} -60 55 0 0 0.15 0.15 {}
