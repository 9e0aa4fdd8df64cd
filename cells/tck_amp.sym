v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wl=@wl"
template="name=x1 wl=0.15f"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=TCK_T dir=in}
L 4 -80 -60 -60 -60 {}
T {TCK_T} -55 -67 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TCK_C dir=in}
L 4 -80 -40 -60 -40 {}
T {TCK_C} -55 -47 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
L 4 -80 -20 -60 -20 {}
T {EN} -55 -27 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=CK dir=out}
L 4 80 -60 60 -60 {}
T {CK} 20 -67 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=CKB dir=out}
L 4 80 -40 60 -40 {}
T {CKB} 20 -47 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
