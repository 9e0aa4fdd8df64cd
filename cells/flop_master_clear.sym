v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wl=@wl"
template="name=x1 wl=0.15f"}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 40 -100 40 100 {}
L 4 40 100 -40 100 {}
L 4 -40 100 -40 -100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=D dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=CLK dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=CLKB dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=RST dir=in}
B 5 57.5 -82.5 62.5 -77.5 {name=Q dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 -60 -80 -40 -80 {}
T {D} -35 -87 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
T {CLK} -35 -47 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
T {CLKB} -35 -7 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
T {RST} -35 33 0 0 0.15 0.15 {}
L 4 40 -80 60 -80 {}
T {Q} 25 -87 0 0 0.15 0.15 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 45 -115 0 0 0.2 0.2 {}
