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
B 5 -82.5 -52.5 -77.5 -47.5 {name=DQS_T dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=DQS_C dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=EN dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=ON dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=CKT dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=CKC dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -80 -50 -60 -50 {}
T {DQS_T} -55 -57 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {DQS_C} -55 -17 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {EN} -55 23 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {ON} -55 63 0 0 0.15 0.15 {}
L 4 80 -50 60 -50 {}
T {CKT} 26 -57 0 0 0.15 0.15 {}
L 4 80 -10 60 -10 {}
T {CKC} 26 -17 0 0 0.15 0.15 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 80 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
