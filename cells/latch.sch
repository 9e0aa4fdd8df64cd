v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dynamic transmission-gate latch, transparent while CLK is high, with both outputs. RST high holds it low: QB high, Q low.} 0 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=CLKB}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=RST}
C {devices/opin.sym} -200 60 0 0 {name=p5 lab=QB}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 180 0 0 {name=p8 lab=VSS}
T {Latch, transparent while CLK is high} 0 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Nnt model=nmos_lvt nfin=1}
T {1 fin: open while CLK is high} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=held}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 0 0 0 0 {name=Npt model=pmos_lvt nfin=1}
T {1 fin: passes a full high} 60 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=held}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=CLKB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 0 100 0 0 {name=Nnr model=nmos_lvt nfin=1}
T {1 fin: static reset, CLK rests low} 60 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 lab=held}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=RST}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {Outputs, each a phase of the capture clocks} 700 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 -100 0 0 {name=Np1 model=pmos_lvt nfin=3}
T {3 fins: two flops and the Q stage} 760 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=held}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l15 lab=QB}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l16 lab=VDD}
C {asap7/nfet.sym} 700 0 0 0 {name=Nn1 model=nmos_lvt nfin=3}
T {3 fins: matches the pull-up} 760 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l17 lab=QB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=held}
C {devices/lab_pin.sym} 720 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 lab=VSS}
C {asap7/pfet.sym} 700 100 0 0 {name=Np2 model=pmos_lvt nfin=3}
T {3 fins: up to eight flops, about 1.5 fF} 760 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 70 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l22 lab=QB}
C {devices/lab_pin.sym} 720 130 0 0 {name=l23 lab=Q}
C {devices/lab_pin.sym} 720 100 0 0 {name=l24 lab=VDD}
C {asap7/nfet.sym} 700 200 0 0 {name=Nn2 model=nmos_lvt nfin=3}
T {3 fins: matches the pull-up} 760 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 170 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 680 200 0 0 {name=l26 lab=QB}
C {devices/lab_pin.sym} 720 230 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 0 {name=l28 lab=VSS}
T {Wire loads} 1400 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -100 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l29 lab=held}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 1500 -100 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l31 lab=QB}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 1600 -100 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l33 lab=Q}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l34 lab=VSS}
