v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DQS split: the write strobe's one output into the two DQS pins' mode gates, T = not IN and C = IN, one stage each.} -300 -940 0 0 0.25 0.25 {}
T {DQS_T's pad is DQS_C's inverse. Before the pins had a mode gate each, DQS_T's pre-drivers took DQS_C's gate outputs} -300 -910 0 0 0.2 0.2 {}
T {crossed; a crossed pair can't terminate both pads in read mode (one of them would pull down), so each pin has its} -300 -880 0 0 0.2 0.2 {}
T {own gate and this cell makes the inverse: an inverter for T and an always-on pass gate for C, whose delays match} -300 -850 0 0 0.2 0.2 {}
T {(the mode gate's own front uses the same pair). Each output drives one mode gate's D.} -300 -820 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -640 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -600 0 0 {name=p2 lab=T}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=C}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VSS}
C {asap7/pfet.sym} 0 -340 0 0 {name=Ninvert_up model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l2 lab=T}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l4 lab=VDD}
T {T: an inverter; 12 and 8 drive a mode gate's D (12 fins of gate and a pass gate's drains) in about a gate's stage} 60 -360 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 600 -340 0 0 {name=Ninvert_down model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l5 lab=T}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l8 lab=VSS}
T {as its PMOS} 660 -360 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 -140 0 0 {name=Npass_n model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l9 lab=C}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l12 lab=VSS}
T {C: a pass gate, always on, as wide as the inverter} 60 -160 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 600 -140 0 0 {name=Npass_p model=pmos_slvt nfin=12}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l13 lab=IN}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l14 lab=C}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l16 lab=VDD}
T {its PMOS} 660 -160 0 0 0.12 0.12 {}
T {Wire loads} -300 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 180 0 0 {name=Cw_t value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 150 0 0 {name=l17 lab=T}
C {devices/lab_pin.sym} 0 210 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 150 180 0 0 {name=Cw_c value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 150 150 0 0 {name=l19 lab=C}
C {devices/lab_pin.sym} 150 210 0 0 {name=l20 lab=VSS}
