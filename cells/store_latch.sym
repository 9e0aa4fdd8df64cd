v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wl=@wl"
template="name=x1 wl=0.15f"}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=SEL dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=PA dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=PB dir=in}
B 5 57.5 -62.5 62.5 -57.5 {name=Q dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -60 -60 -40 -60 {}
T {SEL} -35 -67 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
T {PA} -35 -27 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
T {PB} -35 13 0 0 0.15 0.15 {}
L 4 40 -60 60 -60 {}
T {Q} 20 -67 0 0 0.15 0.15 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 45 -95 0 0 0.2 0.2 {}
