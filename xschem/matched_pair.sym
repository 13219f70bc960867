v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @cell"
template="name=X1
spiceprefix=X
cell=matched_pair_n_cc_8x4p000_l0p500"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D1 dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=D2 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=G1 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=G2 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=S dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=B dir=inout}
T {D1} -55 -37.5 0 0 0.2 0.2 {}
T {D2} -55 -17.5 0 0 0.2 0.2 {}
T {G1} -55 2.5 0 0 0.2 0.2 {}
T {G2} -55 22.5 0 0 0.2 0.2 {}
T {S} 55 -37.5 0 1 0.2 0.2 {}
T {B} 55 -17.5 0 1 0.2 0.2 {}
T {@name} -60 -67 0 0 0.2 0.2 {}
T {@cell} -60 55 0 0 0.15 0.15 {}
