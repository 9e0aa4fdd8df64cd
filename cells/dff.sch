v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate master-slave flop, positive edge. RST high clears Q.} 0 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=RST}
C {devices/opin.sym} -200 20 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
T {Clock and reset buffers} 0 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=Npc1 model=pmos_lvt nfin=2}
T {2 fins: the only load on CLK} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=clock_n}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 0 0 0 0 {name=Nnc1 model=nmos_lvt nfin=2}
T {2 fins: matches the pull-up} 60 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=clock_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 0 100 0 0 {name=Npc2 model=pmos_lvt nfin=2}
T {2 fins: drives 6 fins of gates} 60 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=clock_n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 lab=clock_p}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 0 200 0 0 {name=Nnc2 model=nmos_lvt nfin=2}
T {2 fins: matches the pull-up} 60 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=clock_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=clock_n}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 0 300 0 0 {name=Npr model=pmos_lvt nfin=1}
T {1 fin: reset is static} 60 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=RST}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=reset_n}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 0 400 0 0 {name=Nnr model=nmos_lvt nfin=1}
T {1 fin: reset is static} 60 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l21 lab=reset_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=RST}
C {devices/lab_pin.sym} 20 430 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l24 lab=VSS}
T {Master latch, transparent while CLK is low} 700 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 -100 0 0 {name=Nnmt model=nmos_lvt nfin=2}
T {2 fins: open while CLK is low} 760 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l25 lab=D}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l26 lab=clock_n}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l27 lab=master}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l28 lab=VSS}
C {asap7/pfet.sym} 700 0 0 0 {name=Npmt model=pmos_lvt nfin=2}
T {2 fins: passes a full high} 760 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l29 lab=D}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 lab=clock_p}
C {devices/lab_pin.sym} 720 30 0 0 {name=l31 lab=master}
C {devices/lab_pin.sym} 720 0 0 0 {name=l32 lab=VDD}
C {asap7/pfet.sym} 700 100 0 0 {name=Npna1 model=pmos_lvt nfin=2}
T {2 fins: NAND with reset_n sets master_n in reset} 760 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 70 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l34 lab=master}
C {devices/lab_pin.sym} 720 130 0 0 {name=l35 lab=master_n}
C {devices/lab_pin.sym} 720 100 0 0 {name=l36 lab=VDD}
C {asap7/pfet.sym} 700 200 0 0 {name=Npna2 model=pmos_lvt nfin=1}
T {1 fin: reset only} 760 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 170 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 680 200 0 0 {name=l38 lab=reset_n}
C {devices/lab_pin.sym} 720 230 0 0 {name=l39 lab=master_n}
C {devices/lab_pin.sym} 720 200 0 0 {name=l40 lab=VDD}
C {asap7/nfet.sym} 700 300 0 0 {name=Nnna1 model=nmos_lvt nfin=2}
T {2 fins: stack of two, data on top} 760 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 270 0 0 {name=l41 lab=master_n}
C {devices/lab_pin.sym} 680 300 0 0 {name=l42 lab=master}
C {devices/lab_pin.sym} 720 330 0 0 {name=l43 lab=nand_stack}
C {devices/lab_pin.sym} 720 300 0 0 {name=l44 lab=VSS}
C {asap7/nfet.sym} 700 400 0 0 {name=Nnna2 model=nmos_lvt nfin=2}
T {2 fins: lower device of the stack} 760 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 370 0 0 {name=l45 lab=nand_stack}
C {devices/lab_pin.sym} 680 400 0 0 {name=l46 lab=reset_n}
C {devices/lab_pin.sym} 720 430 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 400 0 0 {name=l48 lab=VSS}
C {asap7/pfet.sym} 700 500 0 0 {name=Npmk1 model=pmos_lvt nfin=1}
T {1 fin: keeper, on only while CLK is high} 760 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 470 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 680 500 0 0 {name=l50 lab=master_n}
C {devices/lab_pin.sym} 720 530 0 0 {name=l51 lab=master_keep_up}
C {devices/lab_pin.sym} 720 500 0 0 {name=l52 lab=VDD}
C {asap7/pfet.sym} 700 600 0 0 {name=Npmk2 model=pmos_lvt nfin=1}
T {1 fin: keeper clock switch} 760 590 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 570 0 0 {name=l53 lab=master_keep_up}
C {devices/lab_pin.sym} 680 600 0 0 {name=l54 lab=clock_n}
C {devices/lab_pin.sym} 720 630 0 0 {name=l55 lab=master}
C {devices/lab_pin.sym} 720 600 0 0 {name=l56 lab=VDD}
C {asap7/nfet.sym} 700 700 0 0 {name=Nnmk2 model=nmos_lvt nfin=1}
T {1 fin: keeper clock switch} 760 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 670 0 0 {name=l57 lab=master}
C {devices/lab_pin.sym} 680 700 0 0 {name=l58 lab=clock_p}
C {devices/lab_pin.sym} 720 730 0 0 {name=l59 lab=master_keep_down}
C {devices/lab_pin.sym} 720 700 0 0 {name=l60 lab=VSS}
C {asap7/nfet.sym} 700 800 0 0 {name=Nnmk1 model=nmos_lvt nfin=1}
T {1 fin: keeper} 760 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 770 0 0 {name=l61 lab=master_keep_down}
C {devices/lab_pin.sym} 680 800 0 0 {name=l62 lab=master_n}
C {devices/lab_pin.sym} 720 830 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 720 800 0 0 {name=l64 lab=VSS}
T {Slave latch, transparent while CLK is high} 1400 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 -100 0 0 {name=Nnst model=nmos_lvt nfin=2}
T {2 fins: open while CLK is high} 1460 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l65 lab=master_n}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l66 lab=clock_p}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l67 lab=slave}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l68 lab=VSS}
C {asap7/pfet.sym} 1400 0 0 0 {name=Npst model=pmos_lvt nfin=2}
T {2 fins: passes a full high} 1460 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l69 lab=master_n}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l70 lab=clock_n}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l71 lab=slave}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l72 lab=VDD}
C {asap7/pfet.sym} 1400 100 0 0 {name=Npno1 model=pmos_lvt nfin=2}
T {2 fins: NOR with RST clears slave_n in reset} 1460 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l74 lab=RST}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l75 lab=nor_stack}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l76 lab=VDD}
C {asap7/pfet.sym} 1400 200 0 0 {name=Npno2 model=pmos_lvt nfin=2}
T {2 fins: data device next to the output} 1460 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l77 lab=nor_stack}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l78 lab=slave}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l79 lab=slave_n}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l80 lab=VDD}
C {asap7/nfet.sym} 1400 300 0 0 {name=Nnno1 model=nmos_lvt nfin=1}
T {1 fin: against a stack of two 2-fin PMOS} 1460 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l81 lab=slave_n}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l82 lab=slave}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l84 lab=VSS}
C {asap7/nfet.sym} 1400 400 0 0 {name=Nnno2 model=nmos_lvt nfin=1}
T {1 fin: reset only} 1460 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l85 lab=slave_n}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l86 lab=RST}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l88 lab=VSS}
C {asap7/pfet.sym} 1400 500 0 0 {name=Npsk1 model=pmos_lvt nfin=1}
T {1 fin: keeper, on only while CLK is low} 1460 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l90 lab=slave_n}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l91 lab=slave_keep_up}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l92 lab=VDD}
C {asap7/pfet.sym} 1400 600 0 0 {name=Npsk2 model=pmos_lvt nfin=1}
T {1 fin: keeper clock switch} 1460 590 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l93 lab=slave_keep_up}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l94 lab=clock_p}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l95 lab=slave}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l96 lab=VDD}
C {asap7/nfet.sym} 1400 700 0 0 {name=Nnsk2 model=nmos_lvt nfin=1}
T {1 fin: keeper clock switch} 1460 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l97 lab=slave}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l98 lab=clock_n}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l99 lab=slave_keep_down}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l100 lab=VSS}
C {asap7/nfet.sym} 1400 800 0 0 {name=Nnsk1 model=nmos_lvt nfin=1}
T {1 fin: keeper} 1460 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l101 lab=slave_keep_down}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l102 lab=slave_n}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l104 lab=VSS}
T {Outputs} 2100 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 -100 0 0 {name=Npq model=pmos_lvt nfin=2}
T {2 fins: one stage from the slave, sets clock to Q} 2160 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l106 lab=slave}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l107 lab=Q}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l108 lab=VDD}
C {asap7/nfet.sym} 2100 0 0 0 {name=Nnq model=nmos_lvt nfin=2}
T {2 fins: matches the pull-up} 2160 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l109 lab=Q}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l110 lab=slave}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l112 lab=VSS}
T {Wire loads} 2800 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 -100 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2800 -130 0 0 {name=l113 lab=clock_n}
C {devices/lab_pin.sym} 2800 -70 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 2900 -100 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2900 -130 0 0 {name=l115 lab=clock_p}
C {devices/lab_pin.sym} 2900 -70 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 3000 -100 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=l117 lab=reset_n}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 3100 -100 0 0 {name=Cw4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3100 -130 0 0 {name=l119 lab=master}
C {devices/lab_pin.sym} 3100 -70 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 3200 -100 0 0 {name=Cw5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3200 -130 0 0 {name=l121 lab=master_n}
C {devices/lab_pin.sym} 3200 -70 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 3300 -100 0 0 {name=Cw6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3300 -130 0 0 {name=l123 lab=nand_stack}
C {devices/lab_pin.sym} 3300 -70 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 3400 -100 0 0 {name=Cw7 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3400 -130 0 0 {name=l125 lab=master_keep_up}
C {devices/lab_pin.sym} 3400 -70 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 3500 -100 0 0 {name=Cw8 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3500 -130 0 0 {name=l127 lab=master_keep_down}
C {devices/lab_pin.sym} 3500 -70 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 3600 -100 0 0 {name=Cw9 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3600 -130 0 0 {name=l129 lab=slave}
C {devices/lab_pin.sym} 3600 -70 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 3700 -100 0 0 {name=Cw10 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3700 -130 0 0 {name=l131 lab=slave_n}
C {devices/lab_pin.sym} 3700 -70 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 3800 -100 0 0 {name=Cw11 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3800 -130 0 0 {name=l133 lab=nor_stack}
C {devices/lab_pin.sym} 3800 -70 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 3900 -100 0 0 {name=Cw12 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3900 -130 0 0 {name=l135 lab=slave_keep_up}
C {devices/lab_pin.sym} 3900 -70 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 4000 -100 0 0 {name=Cw13 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 4000 -130 0 0 {name=l137 lab=slave_keep_down}
C {devices/lab_pin.sym} 4000 -70 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 4100 -100 0 0 {name=Cw14 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 4100 -130 0 0 {name=l139 lab=Q}
C {devices/lab_pin.sym} 4100 -70 0 0 {name=l140 lab=VSS}
