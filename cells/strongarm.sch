v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch: SB and RB precharged high while CLK is low} 0 -320 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} -140 20 0 0 {name=p4 lab=SB}
C {devices/opin.sym} -140 60 0 0 {name=p5 lab=RB}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=VSS}
T {Tail and input pair: SB falls when INP > INN} 0 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Ntail model=nmos_lvt nfin=48}
T {48 fins: opens the pair within 5 ps of CLK at ss} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 420 -100 0 0 {name=Ninput_p model=nmos_lvt nfin=80}
T {80 fins: 1.7 mV sigma, with the latch pair half the offset} 480 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l5 lab=drain_p}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 840 -100 0 0 {name=Ninput_n model=nmos_lvt nfin=80}
T {80 fins: matches Ninput_p} 900 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 -130 0 0 {name=l9 lab=drain_n}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 860 -70 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l12 lab=VSS}
T {Cross-coupled latch} 0 100 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=Nlatch_p model=nmos_lvt nfin=40}
T {40 fins: its Vt error reaches the input at 0.8 to 1.0 mV/mV (offset bench fit), 3.1 mV sigma a pair at tt, the largest part of the slicer offset} 60 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=SB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=RB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=drain_p}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
C {asap7/nfet.sym} 420 200 0 0 {name=Nlatch_n model=nmos_lvt nfin=40}
T {40 fins: matches Nlatch_p} 480 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 170 0 0 {name=l17 lab=RB}
C {devices/lab_pin.sym} 400 200 0 0 {name=l18 lab=SB}
C {devices/lab_pin.sym} 440 230 0 0 {name=l19 lab=drain_n}
C {devices/lab_pin.sym} 440 200 0 0 {name=l20 lab=VSS}
C {asap7/pfet.sym} 840 200 0 0 {name=Npull_p model=pmos_lvt nfin=12}
T {12 fins: restores the losing side; 8 or 16 add offset} 900 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 170 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l22 lab=RB}
C {devices/lab_pin.sym} 860 230 0 0 {name=l23 lab=SB}
C {devices/lab_pin.sym} 860 200 0 0 {name=l24 lab=VDD}
C {asap7/pfet.sym} 1260 200 0 0 {name=Npull_n model=pmos_lvt nfin=12}
T {12 fins: matches Npull_p} 1320 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l26 lab=SB}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l27 lab=RB}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l28 lab=VDD}
T {Precharge while CLK is low} 0 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 500 0 0 {name=Npre_sb model=pmos_lvt nfin=6}
T {6 fins: SB back high within 30 ps} 60 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 20 530 0 0 {name=l31 lab=SB}
C {devices/lab_pin.sym} 20 500 0 0 {name=l32 lab=VDD}
C {asap7/pfet.sym} 420 500 0 0 {name=Npre_rb model=pmos_lvt nfin=6}
T {6 fins: matches Npre_sb} 480 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 470 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 400 500 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 440 530 0 0 {name=l35 lab=RB}
C {devices/lab_pin.sym} 440 500 0 0 {name=l36 lab=VDD}
C {asap7/pfet.sym} 840 500 0 0 {name=Npre_dp model=pmos_lvt nfin=6}
T {6 fins: clears the inner node, so no decision carries over} 900 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 470 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 820 500 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 860 530 0 0 {name=l39 lab=drain_p}
C {devices/lab_pin.sym} 860 500 0 0 {name=l40 lab=VDD}
C {asap7/pfet.sym} 1260 500 0 0 {name=Npre_dn model=pmos_lvt nfin=6}
T {6 fins: matches Npre_dp} 1320 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l43 lab=drain_n}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l44 lab=VDD}
T {Wire loads} 0 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l45 lab=SB}
C {devices/lab_pin.sym} 0 830 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 100 800 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 100 770 0 0 {name=l47 lab=RB}
C {devices/lab_pin.sym} 100 830 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 200 800 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} 200 830 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 300 800 0 0 {name=Cw4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l51 lab=drain_p}
C {devices/lab_pin.sym} 300 830 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 400 800 0 0 {name=Cw5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l53 lab=drain_n}
C {devices/lab_pin.sym} 400 830 0 0 {name=l54 lab=VSS}
