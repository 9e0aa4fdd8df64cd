v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Holds the StrongARM decision; both inputs rest high in precharge} 0 -320 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=SB}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=RB}
C {devices/opin.sym} -140 -20 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -140 20 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
T {Input inverters} 0 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=Nset_p model=pmos_lvt nfin=2}
T {2 fins: light load on SB} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=SB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=set}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 420 -100 0 0 {name=Nset_n model=nmos_lvt nfin=2}
T {2 fins} 480 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l5 lab=set}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 lab=SB}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 840 -100 0 0 {name=Nreset_p model=pmos_lvt nfin=2}
T {2 fins: matches the set side} 900 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 -130 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l10 lab=RB}
C {devices/lab_pin.sym} 860 -70 0 0 {name=l11 lab=reset}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 1260 -100 0 0 {name=Nreset_n model=nmos_lvt nfin=2}
T {2 fins} 1320 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=l13 lab=reset}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l14 lab=RB}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l16 lab=VSS}
T {Q: up from SB, down from reset} 0 100 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 200 0 0 {name=Nq_up model=pmos_lvt nfin=4}
T {4 fins: Q rises one stage after SB} 60 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=SB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=Q}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 420 200 0 0 {name=Nq_down model=nmos_lvt nfin=4}
T {4 fins: Q falls two stages after RB} 480 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 170 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 400 200 0 0 {name=l22 lab=reset}
C {devices/lab_pin.sym} 440 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 0 {name=l24 lab=VSS}
C {asap7/pfet.sym} 840 200 0 0 {name=Nq_hold_p model=pmos_lvt nfin=1}
T {1 fin: keeper} 900 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 170 0 0 {name=l25 lab=q_up}
C {devices/lab_pin.sym} 820 200 0 0 {name=l26 lab=QB}
C {devices/lab_pin.sym} 860 230 0 0 {name=l27 lab=Q}
C {devices/lab_pin.sym} 860 200 0 0 {name=l28 lab=VDD}
C {asap7/pfet.sym} 1260 200 0 0 {name=Nq_gate_p model=pmos_lvt nfin=1}
T {1 fin: keeper off while reset drives Q down} 1320 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l30 lab=reset}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l31 lab=q_up}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 1680 200 0 0 {name=Nq_hold_n model=nmos_lvt nfin=1}
T {1 fin: keeper} 1740 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l33 lab=Q}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l34 lab=QB}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l35 lab=q_down}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l36 lab=VSS}
C {asap7/nfet.sym} 2100 200 0 0 {name=Nq_gate_n model=nmos_lvt nfin=1}
T {1 fin: at the bottom, so SB sees the same load in either state} 2160 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l37 lab=q_down}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l38 lab=SB}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l40 lab=VSS}
T {QB: up from RB, down from set} 0 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 500 0 0 {name=Nqb_up model=pmos_lvt nfin=4}
T {4 fins: mirror of the Q side} 60 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=RB}
C {devices/lab_pin.sym} 20 530 0 0 {name=l43 lab=QB}
C {devices/lab_pin.sym} 20 500 0 0 {name=l44 lab=VDD}
C {asap7/nfet.sym} 420 500 0 0 {name=Nqb_down model=nmos_lvt nfin=4}
T {4 fins: mirror of the Q side} 480 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 470 0 0 {name=l45 lab=QB}
C {devices/lab_pin.sym} 400 500 0 0 {name=l46 lab=set}
C {devices/lab_pin.sym} 440 530 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 440 500 0 0 {name=l48 lab=VSS}
C {asap7/pfet.sym} 840 500 0 0 {name=Nqb_hold_p model=pmos_lvt nfin=1}
T {1 fin: keeper} 900 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 470 0 0 {name=l49 lab=qb_up}
C {devices/lab_pin.sym} 820 500 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} 860 530 0 0 {name=l51 lab=QB}
C {devices/lab_pin.sym} 860 500 0 0 {name=l52 lab=VDD}
C {asap7/pfet.sym} 1260 500 0 0 {name=Nqb_gate_p model=pmos_lvt nfin=1}
T {1 fin: keeper off while set drives QB down} 1320 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l54 lab=set}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l55 lab=qb_up}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l56 lab=VDD}
C {asap7/nfet.sym} 1680 500 0 0 {name=Nqb_hold_n model=nmos_lvt nfin=1}
T {1 fin: keeper} 1740 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l57 lab=QB}
C {devices/lab_pin.sym} 1660 500 0 0 {name=l58 lab=Q}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l59 lab=qb_down}
C {devices/lab_pin.sym} 1700 500 0 0 {name=l60 lab=VSS}
C {asap7/nfet.sym} 2100 500 0 0 {name=Nqb_gate_n model=nmos_lvt nfin=1}
T {1 fin: at the bottom, as on the Q side} 2160 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l61 lab=qb_down}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l62 lab=RB}
C {devices/lab_pin.sym} 2120 530 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l64 lab=VSS}
T {Wire loads} 0 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} 0 830 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 100 800 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 100 770 0 0 {name=l67 lab=QB}
C {devices/lab_pin.sym} 100 830 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 200 800 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l69 lab=set}
C {devices/lab_pin.sym} 200 830 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 300 800 0 0 {name=Cw4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l71 lab=reset}
C {devices/lab_pin.sym} 300 830 0 0 {name=l72 lab=VSS}
C {devices/capa.sym} 400 800 0 0 {name=Cw5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l73 lab=q_up}
C {devices/lab_pin.sym} 400 830 0 0 {name=l74 lab=VSS}
C {devices/capa.sym} 500 800 0 0 {name=Cw6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 500 770 0 0 {name=l75 lab=q_down}
C {devices/lab_pin.sym} 500 830 0 0 {name=l76 lab=VSS}
C {devices/capa.sym} 600 800 0 0 {name=Cw7 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l77 lab=qb_up}
C {devices/lab_pin.sym} 600 830 0 0 {name=l78 lab=VSS}
C {devices/capa.sym} 700 800 0 0 {name=Cw8 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 700 770 0 0 {name=l79 lab=qb_down}
C {devices/lab_pin.sym} 700 830 0 0 {name=l80 lab=VSS}
