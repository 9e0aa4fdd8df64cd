v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname up_rise=@up_rise up_fall=@up_fall down_rise=@down_rise down_fall=@down_fall wl=@wl"
template="name=x1 up_rise=2 up_fall=8 down_rise=16 down_fall=4 wl=0.15f"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=EN dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=TERM dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=UP dir=out}
B 5 57.5 17.5 62.5 22.5 {name=DN dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
T {D} -35 -27 0 0 0.15 0.15 {}
T {EN} -35 13 0 0 0.15 0.15 {}
T {TERM} -35 -7 0 0 0.15 0.15 {}
T {UP} 15 -27 0 0 0.15 0.15 {}
T {DN} 15 13 0 0 0.15 0.15 {}
T {@symname} -35 25 0 0 0.15 0.15 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
