v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wl=@wl"
template="name=x1 wl=0.15f"}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -120 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=IN dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=PD dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=SEL dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CLK dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=EN dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=OUT dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -80 -50 -60 -50 {}
T {IN} -55 -57 0 0 0.15 0.15 {}
L 4 -80 -90 -60 -90 {}
T {PD} -55 -97 0 0 0.15 0.15 {}
L 4 -80 -70 -60 -70 {}
T {SEL} -55 -77 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {CLK} -55 -17 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {EN} -55 23 0 0 0.15 0.15 {}
L 4 80 -50 60 -50 {}
T {OUT} 30 -57 0 0 0.15 0.15 {}
L 4 0 -140 0 -120 {}
L 4 0 100 0 80 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -135 0 0 0.2 0.2 {}
