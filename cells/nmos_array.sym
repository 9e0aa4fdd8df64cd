v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname u=@u wl=@wl"
template="name=x1 u=4 wl=0.15f"}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 77.5 -2.5 82.5 2.5 {name=PAD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=DN dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=F0 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=F1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=F2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=F3 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=F4 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=F5 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=F6 dir=in}
L 4 60 0 80 0 {}
L 4 0 100 0 120 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
T {PAD} 30 -7 0 0 0.15 0.15 {}
T {DN} -55 -87 0 0 0.15 0.15 {}
T {F0} -55 -67 0 0 0.15 0.15 {}
T {F1} -55 -47 0 0 0.15 0.15 {}
T {F2} -55 -27 0 0 0.15 0.15 {}
T {F3} -55 -7 0 0 0.15 0.15 {}
T {F4} -55 13 0 0 0.15 0.15 {}
T {F5} -55 33 0 0 0.15 0.15 {}
T {F6} -55 53 0 0 0.15 0.15 {}
T {@symname} -35 75 0 0 0.2 0.2 {}
T {u=@u} 5 -40 0 0 0.15 0.15 {}
T {@name} 65 -115 0 0 0.2 0.2 {}
