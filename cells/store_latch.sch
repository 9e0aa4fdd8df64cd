v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static latch of one demux slot: while SEL is high, PA pulled low writes Q low and PB pulled low writes Q high; with SEL low it holds. Q drives the logic's input.} 0 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=PA}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=PB}
C {devices/opin.sym} -200 20 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
T {Write: SEL onto the shared data pull-downs} 0 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Nwa model=nmos_lvt nfin=2}
T {2 fins: with PA's 3 fins, twice the keeper's pull at ss_cold} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=Q}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=SEL}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=PA}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=Nwb model=nmos_lvt nfin=2}
T {2 fins: as Nwa} 60 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=qb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=SEL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=PB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {Cross-coupled pair; Q is the output} 700 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 -100 0 0 {name=Nq_p model=pmos_sram nfin=1}
T {sram 1 fin: weak, so the write wins} 760 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 700 0 0 0 {name=Nq_n model=nmos_lvt nfin=1}
T {1 fin: holds Q low against the output wire} 760 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l13 lab=Q}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 720 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 700 100 0 0 {name=Nqb_p model=pmos_sram nfin=1}
T {sram 1 fin: weak, so the write wins} 760 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 70 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 720 130 0 0 {name=l19 lab=qb}
C {devices/lab_pin.sym} 720 100 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 700 200 0 0 {name=Nqb_n model=nmos_lvt nfin=1}
T {1 fin} 760 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 170 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 680 200 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 720 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 0 {name=l24 lab=VSS}
T {Wire loads} 1400 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -100 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 1500 -100 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l27 lab=qb}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l28 lab=VSS}
