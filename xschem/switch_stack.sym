v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @cell"
template="name=X1
spiceprefix=X
cell=switch_stack_3x36x16p000_l0p150_rg25000_rb25000_rds25000"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=S dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=G dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=NW dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {D} -55 -27.5 0 0 0.2 0.2 {}
T {S} -55 12.5 0 0 0.2 0.2 {}
T {G} 55 -27.5 0 1 0.2 0.2 {}
T {B} 55 -7.5 0 1 0.2 0.2 {}
T {VSS} 55 12.5 0 1 0.2 0.2 {}
T {NW} 5 -37.5 0 0 0.2 0.2 {}
T {@name} -60 -57.5 0 0 0.2 0.2 {}
T {@cell} -60 45 0 0 0.15 0.15 {}
