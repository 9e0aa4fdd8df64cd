v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND latch after the StrongARM: both inputs rest high in precharge, so Q and QB hold the last decision} 0 -260 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=SB}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=RB}
C {devices/opin.sym} -140 -100 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -140 -60 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -200 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p6 lab=VSS}
T {Q side: NAND(SB, QB)} 0 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=Npq1 model=pmos_lvt nfin=3}
T {3 fins: pulls Q up in under 10 ps into the demux flop} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=SB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 300 -100 0 0 {name=Npq2 model=pmos_lvt nfin=3}
T {3 fins: matches the SB device, so Q rises alike either way} 360 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l7 lab=Q}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 0 0 0 0 {name=Nnq1 model=nmos_lvt nfin=4}
T {4 fins: two in series, stacked for the pull-down of Q} 60 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=SB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=nq}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=Nnq2 model=nmos_lvt nfin=4}
T {4 fins: lower device of the stack} 60 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 70 0 0 {name=l13 lab=nq}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=QB}
C {devices/lab_pin.sym} 20 130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
T {QB side: NAND(RB, Q)} 0 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 300 0 0 {name=Npb1 model=pmos_lvt nfin=3}
T {3 fins: mirror of the Q side} 60 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=RB}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=QB}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=VDD}
C {asap7/pfet.sym} 300 300 0 0 {name=Npb2 model=pmos_lvt nfin=3}
T {3 fins: mirror of the Q side} 360 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 270 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 320 330 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 320 300 0 0 {name=l24 lab=VDD}
C {asap7/nfet.sym} 0 400 0 0 {name=Nnb1 model=nmos_lvt nfin=4}
T {4 fins: mirror of the Q side} 60 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l25 lab=QB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=RB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
C {asap7/nfet.sym} 0 500 0 0 {name=Nnb2 model=nmos_lvt nfin=4}
T {4 fins: mirror of the Q side} 60 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} -20 500 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 20 530 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l32 lab=VSS}
T {Wire loads} 600 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -100 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l33 lab=Q}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l34 lab=VSS}
C {devices/capa.sym} 700 -100 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l35 lab=QB}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l36 lab=VSS}
C {devices/capa.sym} 800 -100 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l37 lab=nq}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l38 lab=VSS}
C {devices/capa.sym} 900 -100 0 0 {name=Cw4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 900 -130 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l40 lab=VSS}
