v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 120 -140 120 140 {}
L 4 120 140 -120 140 {}
L 4 -120 140 -120 -140 {}
L 4 -140 0 -120 0 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=RFC dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=RF1 dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=RF2 dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=RF3 dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=RF4 dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=C1 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=C2 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=C3 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=C4 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=C1B dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=C2B dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=C3B dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=C4B dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=NW dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {RFC} -115 -7.5 0 0 0.2 0.2 {}
T {RF1} 115 -87.5 0 1 0.2 0.2 {}
T {RF2} 115 -47.5 0 1 0.2 0.2 {}
T {RF3} 115 -7.5 0 1 0.2 0.2 {}
T {RF4} 115 32.5 0 1 0.2 0.2 {}
T {C1} -115 -127.5 0 0 0.15 0.15 {}
T {C2} -115 -107.5 0 0 0.15 0.15 {}
T {C3} -115 -87.5 0 0 0.15 0.15 {}
T {C4} -115 -67.5 0 0 0.15 0.15 {}
T {C1B} -115 52.5 0 0 0.15 0.15 {}
T {C2B} -115 72.5 0 0 0.15 0.15 {}
T {C3B} -115 92.5 0 0 0.15 0.15 {}
T {C4B} -115 112.5 0 0 0.15 0.15 {}
T {NW} 5 -135 0 0 0.2 0.2 {}
T {VSS} 5 117.5 0 0 0.2 0.2 {}
T {sp4t} -30 -20 0 0 0.3 0.3 {}
T {@name} 120 -162.5 0 0 0.2 0.2 {}
