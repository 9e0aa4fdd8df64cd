v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wl=@wl"
template="name=x1 wl=0.15f"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=T dir=out}
B 5 57.5 17.5 62.5 22.5 {name=C dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
T {IN} -35 -7 0 0 0.15 0.15 {}
T {T} 25 -27 0 0 0.15 0.15 {}
T {C} 25 13 0 0 0.15 0.15 {}
T {@symname} -35 25 0 0 0.15 0.15 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
