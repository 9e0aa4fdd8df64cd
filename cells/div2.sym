v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wl=@wl"
template="name=x1 wl=0.15f"}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=CLK dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=RST dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=OUT dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=OUTB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -60 -40 -40 -40 {}
T {CLK} -35 -47 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {RST} -35 -7 0 0 0.15 0.15 {}
L 4 40 -40 60 -40 {}
T {OUT} 5 -47 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
T {OUTB} -5 -7 0 0 0.15 0.15 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
