v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wl=@wl"
template="name=x1 wl=0.15f"}
V {}
S {}
E {}
L 4 -40 -120 40 -120 {}
L 4 40 -120 40 120 {}
L 4 40 120 -40 120 {}
L 4 -40 120 -40 -120 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=D dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=CK dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=CKB dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=RST dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=RST_N dir=in}
B 5 57.5 -102.5 62.5 -97.5 {name=QB dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=Q dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 -60 -100 -40 -100 {}
T {D} -35 -107 0 0 0.15 0.15 {}
L 4 -60 -60 -40 -60 {}
T {CK} -35 -67 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
T {CKB} -35 -27 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {RST} -35 13 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
T {RST_N} -35 53 0 0 0.15 0.15 {}
L 4 40 -100 60 -100 {}
T {QB} 15 -107 0 0 0.15 0.15 {}
L 4 40 -60 60 -60 {}
T {Q} 20 -67 0 0 0.15 0.15 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 45 -135 0 0 0.2 0.2 {}
