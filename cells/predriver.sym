v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname first_pmos=@first_pmos first_nmos=@first_nmos last_pmos=@last_pmos last_nmos=@last_nmos wl=@wl"
template="name=x1 first_pmos=8 first_nmos=8 last_pmos=32 last_nmos=32 wl=0.15f"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
T {IN} -35 -7 0 0 0.15 0.15 {}
T {OUT} 10 -7 0 0 0.15 0.15 {}
T {@symname} -35 20 0 0 0.15 0.15 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
