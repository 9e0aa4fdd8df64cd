v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wl=@wl"
template="name=x1 wl=0.15f"}
V {}
S {}
E {}
L 4 -60 -280 60 -280 {}
L 4 60 -280 60 280 {}
L 4 60 280 -60 280 {}
L 4 -60 280 -60 -280 {}
B 5 -82.5 -262.5 -77.5 -257.5 {name=TD0 dir=in}
L 4 -80 -260 -60 -260 {}
T {TD0} -55 -267 0 0 0.15 0.15 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=TD1 dir=in}
L 4 -80 -240 -60 -240 {}
T {TD1} -55 -247 0 0 0.15 0.15 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=TD2 dir=in}
L 4 -80 -220 -60 -220 {}
T {TD2} -55 -227 0 0 0.15 0.15 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=TD3 dir=in}
L 4 -80 -200 -60 -200 {}
T {TD3} -55 -207 0 0 0.15 0.15 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=TD4 dir=in}
L 4 -80 -180 -60 -180 {}
T {TD4} -55 -187 0 0 0.15 0.15 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=TD5 dir=in}
L 4 -80 -160 -60 -160 {}
T {TD5} -55 -167 0 0 0.15 0.15 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=TD6 dir=in}
L 4 -80 -140 -60 -140 {}
T {TD6} -55 -147 0 0 0.15 0.15 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=TD7 dir=in}
L 4 -80 -120 -60 -120 {}
T {TD7} -55 -127 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=TS dir=in}
L 4 -80 -100 -60 -100 {}
T {TS} -55 -107 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=CK dir=in}
L 4 -80 -80 -60 -80 {}
T {CK} -55 -87 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CKB dir=in}
L 4 -80 -60 -60 -60 {}
T {CKB} -55 -67 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=EN dir=in}
L 4 -80 -40 -60 -40 {}
T {EN} -55 -47 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RST dir=in}
L 4 -80 -20 -60 -20 {}
T {RST} -55 -27 0 0 0.15 0.15 {}
B 5 77.5 -262.5 82.5 -257.5 {name=OUT dir=out}
L 4 80 -260 60 -260 {}
T {OUT} 20 -267 0 0 0.15 0.15 {}
B 5 77.5 -242.5 82.5 -237.5 {name=OUT_POST_B dir=out}
L 4 80 -240 60 -240 {}
T {OUT_POST_B} 5 -247 0 0 0.15 0.15 {}
B 5 77.5 -222.5 82.5 -217.5 {name=DQS dir=out}
L 4 80 -220 60 -220 {}
T {DQS} 20 -227 0 0 0.15 0.15 {}
B 5 77.5 -202.5 82.5 -197.5 {name=TX_CLK dir=out}
L 4 80 -200 60 -200 {}
T {TX_CLK} 20 -207 0 0 0.15 0.15 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=VDD dir=inout}
L 4 0 -300 0 -280 {}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
L 4 0 300 0 280 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -295 0 0 0.2 0.2 {}
