v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @cell"
template="name=X1
spiceprefix=X
cell=current_mirror_n_1to4_2x2p000_l1p000"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IN dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=OUT dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=S dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=B dir=inout}
T {IN} -55 -17.5 0 0 0.2 0.2 {}
T {OUT} -55 2.5 0 0 0.2 0.2 {}
T {S} 55 -17.5 0 1 0.2 0.2 {}
T {B} 55 2.5 0 1 0.2 0.2 {}
T {@name} -60 -47 0 0 0.2 0.2 {}
T {@cell} -60 35 0 0 0.15 0.15 {}
