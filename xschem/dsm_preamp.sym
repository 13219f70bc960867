v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {INP} -55 -47.5 0 0 0.2 0.2 {}
T {INN} -55 -27.5 0 0 0.2 0.2 {}
T {OUT} 55 -7.5 0 1 0.2 0.2 {}
T {IBIAS} -55 32.5 0 0 0.2 0.2 {}
T {VDD} 5 -55.0 0 0 0.2 0.2 {}
T {VSS} 5 35.0 0 0 0.2 0.2 {}
T {@name} -60 -77.5 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.15 0.15 {}
