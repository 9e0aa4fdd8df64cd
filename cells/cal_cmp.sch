v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration comparator: OUT high when the selected node (SEL low: IN, the replica on RCAL; SEL high: PD, the pull-down replica node) is above the VDD/2 reference} 0 -520 0 0 0.25 0.25 {}
T {One decision per CLK high; OUT holds while CLK is low. EN low switches the divider off.} 0 -480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -300 -400 0 0 {name=p7 lab=PD}
C {devices/ipin.sym} -300 -360 0 0 {name=p8 lab=SEL}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -140 -280 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=VSS}
T {Input select: one input pair behind a matched pair of switches, IN or PD, and the same switch, always on, on the reference side (review R3)} 0 -1000 0 0 0.2 0.2 {}
T {The gates draw no current, so the switches add no DC drop, and the comparator's offset is the same through either input: it cancels in the pull-down's word} 0 -970 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 -900 0 0 {name=Nsel_inv_p model=pmos_lvt nfin=4}
T {4 fins: the select only moves between the two loops} 60 -910 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -930 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l158 lab=SEL}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l159 lab=sel_b}
C {devices/lab_pin.sym} 20 -900 0 0 {name=l160 lab=VDD}
C {asap7/nfet.sym} 420 -900 0 0 {name=Nsel_inv_n model=nmos_lvt nfin=2}
T {2 fins} 480 -910 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -930 0 0 {name=l161 lab=sel_b}
C {devices/lab_pin.sym} 400 -900 0 0 {name=l162 lab=SEL}
C {devices/lab_pin.sym} 440 -870 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l164 lab=VSS}
C {asap7/pfet.sym} 840 -900 0 0 {name=Nsel_buf_p model=pmos_lvt nfin=4}
T {4 fins: as Nsel_inv_p} 900 -910 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 -930 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l166 lab=sel_b}
C {devices/lab_pin.sym} 860 -870 0 0 {name=l167 lab=sel_buf}
C {devices/lab_pin.sym} 860 -900 0 0 {name=l168 lab=VDD}
C {asap7/nfet.sym} 1260 -900 0 0 {name=Nsel_buf_n model=nmos_lvt nfin=2}
T {2 fins} 1320 -910 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -930 0 0 {name=l169 lab=sel_buf}
C {devices/lab_pin.sym} 1240 -900 0 0 {name=l170 lab=sel_b}
C {devices/lab_pin.sym} 1280 -870 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l172 lab=VSS}
C {asap7/nfet.sym} 0 -800 0 0 {name=Nsw_in_n model=nmos_lvt nfin=128}
T {128 fins, with Nsw_in_p: about 60 ohm at VDD/2 (tt), 0.16 ns with 100 ohm and 1 pF; off, 0.3 uA of leakage at ff_hot, 0.05 mV} 60 -810 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l173 lab=IN}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l174 lab=sel_b}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l175 lab=sense_in}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l176 lab=VSS}
C {asap7/pfet.sym} 420 -800 0 0 {name=Nsw_in_p model=pmos_lvt nfin=128}
T {128 fins: the transmission gate's other half; lvt, since at VDD/2 each half sees only VDD/2 of gate drive} 480 -810 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -830 0 0 {name=l177 lab=IN}
C {devices/lab_pin.sym} 400 -800 0 0 {name=l178 lab=sel_buf}
C {devices/lab_pin.sym} 440 -770 0 0 {name=l179 lab=sense_in}
C {devices/lab_pin.sym} 440 -800 0 0 {name=l180 lab=VDD}
C {asap7/nfet.sym} 840 -800 0 0 {name=Nsw_pd_n model=nmos_lvt nfin=128}
T {128 fins: matches Nsw_in_n} 900 -810 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 -830 0 0 {name=l181 lab=PD}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l182 lab=sel_buf}
C {devices/lab_pin.sym} 860 -770 0 0 {name=l183 lab=sense_in}
C {devices/lab_pin.sym} 860 -800 0 0 {name=l184 lab=VSS}
C {asap7/pfet.sym} 1260 -800 0 0 {name=Nsw_pd_p model=pmos_lvt nfin=128}
T {128 fins: matches Nsw_in_p} 1320 -810 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -830 0 0 {name=l185 lab=PD}
C {devices/lab_pin.sym} 1240 -800 0 0 {name=l186 lab=sel_b}
C {devices/lab_pin.sym} 1280 -770 0 0 {name=l187 lab=sense_in}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l188 lab=VDD}
C {asap7/nfet.sym} 0 -700 0 0 {name=Nsw_ref_n model=nmos_lvt nfin=128}
T {128 fins, always on: the reference's switch, as the inputs'} 60 -710 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l189 lab=ref}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l191 lab=sense_ref}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l192 lab=VSS}
C {asap7/pfet.sym} 420 -700 0 0 {name=Nsw_ref_p model=pmos_lvt nfin=128}
T {128 fins, always on} 480 -710 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -730 0 0 {name=l193 lab=ref}
C {devices/lab_pin.sym} 400 -700 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 440 -670 0 0 {name=l195 lab=sense_ref}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l196 lab=VDD}
C {asap7/nfet.sym} 840 -700 0 0 {name=Nsw_dummy_n model=nmos_lvt nfin=128}
T {128 fins, always off: the reference gate carries the off switch's junctions, as sense_in does} 900 -710 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 -730 0 0 {name=l197 lab=ref}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 860 -670 0 0 {name=l199 lab=sense_ref}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l200 lab=VSS}
C {asap7/pfet.sym} 1260 -700 0 0 {name=Nsw_dummy_p model=pmos_lvt nfin=128}
T {128 fins, always off} 1320 -710 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -730 0 0 {name=l201 lab=ref}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 1280 -670 0 0 {name=l203 lab=sense_ref}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l204 lab=VDD}
T {Switched VDD/2 divider: 100 ohm seen from the comparator, as the replica node with RCAL} 0 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 0 0 {name=Nen_p model=pmos_lvt nfin=8}
T {8 fins: the switch gates follow EN within 0.4 ns, and the} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=en_b}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
T {comparator's kickback through the switches' overlap moves them by under 0.1 mV, whatever drives EN} 60 -90 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 420 -100 0 0 {name=Nen_n model=nmos_lvt nfin=4}
T {4 fins: as Nen_p} 480 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 840 -100 0 0 {name=Nbuf_p model=pmos_lvt nfin=8}
T {8 fins: drives the bottom switch, as Nen_p the top} 900 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 -130 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 860 -70 0 0 {name=l11 lab=en_buf}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 1260 -100 0 0 {name=Nbuf_n model=nmos_lvt nfin=4}
T {4 fins: as Nen_n} 1320 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=l13 lab=en_buf}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l14 lab=en_b}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 0 0 0 0 {name=Nsw_top model=pmos_lvt nfin=1408}
T {1408 fins: 5 ohm on, as Nsw_bottom, so the divider centres on VDD/2 (0.07 mV off at tt, 0.11 at ss_cold, 0.33 at ff_cold)} 60 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=div_top}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=VDD}
C {devices/res.sym} 420 0 0 0 {name=Rtop value='200*res_scale' m=1}
T {200: with Rbottom, 100 ohm like RCAL with the replica} 440 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=div_top}
C {devices/lab_pin.sym} 420 30 0 0 {name=l22 lab=ref}
C {devices/res.sym} 720 0 0 0 {name=Rbottom value='200*res_scale' m=1}
T {200: matches Rtop} 740 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l23 lab=ref}
C {devices/lab_pin.sym} 720 30 0 0 {name=l24 lab=div_bottom}
C {asap7/nfet.sym} 1020 0 0 0 {name=Nsw_bottom model=nmos_lvt nfin=1024}
T {1024 fins: 5 ohm on, as Nsw_top} 1080 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l25 lab=div_bottom}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l26 lab=en_buf}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 1440 0 0 0 {name=Cdecouple_in value='1p*cap_scale' m=1}
T {1p: the StrongARM's kickback charge lands on equal capacitors,} 1460 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l29 lab=sense_in}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l30 lab=VSS}
T {so both gates dip alike (2.6 mV at tt) whatever the resistance behind them (RCAL with the replica, or the pull-down node: 100 ohm; the divider: 100 ohm x res_scale; each behind one switch)} 1460 10 0 0 0.15 0.15 {}
C {devices/capa.sym} 1740 0 0 0 {name=Cdecouple_ref value='1p*cap_scale' m=1}
T {1p: matches Cdecouple_in; 0.1 ns with 100 ohm, 26 of them from a count change to the next CLK rise} 1760 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l31 lab=sense_ref}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l32 lab=VSS}
T {StrongARM: sb falls when sense_in > sense_ref} 0 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=Ntail model=nmos_lvt nfin=16}
T {16 fins: the drains take 15 ps to reach VDD/2 (tt); the pair's gain over that time holds the latch pairs to 0.13 and 0.08 V/V at the input} 60 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
C {asap7/nfet.sym} 420 200 0 0 {name=Ninput_p model=nmos_lvt nfin=256}
T {256 fins: 1.3 mV sigma for the pair (at least 128, review R3)} 480 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 170 0 0 {name=l37 lab=drain_p}
C {devices/lab_pin.sym} 400 200 0 0 {name=l38 lab=sense_in}
C {devices/lab_pin.sym} 440 230 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 440 200 0 0 {name=l40 lab=VSS}
C {asap7/nfet.sym} 840 200 0 0 {name=Ninput_n model=nmos_lvt nfin=256}
T {256 fins: matches Ninput_p} 900 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 170 0 0 {name=l41 lab=drain_n}
C {devices/lab_pin.sym} 820 200 0 0 {name=l42 lab=sense_ref}
C {devices/lab_pin.sym} 860 230 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 860 200 0 0 {name=l44 lab=VSS}
C {asap7/nfet.sym} 0 500 0 0 {name=Nlatch_p model=nmos_lvt nfin=64}
T {64 fins: reaches the input at 0.13 V/V, 0.4 mV sigma (at least 32, R3)} 60 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l45 lab=sb}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 lab=rb}
C {devices/lab_pin.sym} 20 530 0 0 {name=l47 lab=drain_p}
C {devices/lab_pin.sym} 20 500 0 0 {name=l48 lab=VSS}
C {asap7/nfet.sym} 420 500 0 0 {name=Nlatch_n model=nmos_lvt nfin=64}
T {64 fins: matches Nlatch_p} 480 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 470 0 0 {name=l49 lab=rb}
C {devices/lab_pin.sym} 400 500 0 0 {name=l50 lab=sb}
C {devices/lab_pin.sym} 440 530 0 0 {name=l51 lab=drain_n}
C {devices/lab_pin.sym} 440 500 0 0 {name=l52 lab=VSS}
C {asap7/pfet.sym} 840 500 0 0 {name=Npull_p model=pmos_lvt nfin=32}
T {32 fins: restores the losing side; 0.08 V/V at the input, 0.3 mV sigma} 900 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 470 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 820 500 0 0 {name=l54 lab=rb}
C {devices/lab_pin.sym} 860 530 0 0 {name=l55 lab=sb}
C {devices/lab_pin.sym} 860 500 0 0 {name=l56 lab=VDD}
C {asap7/pfet.sym} 1260 500 0 0 {name=Npull_n model=pmos_lvt nfin=32}
T {32 fins: matches Npull_p} 1320 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l58 lab=sb}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l59 lab=rb}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l60 lab=VDD}
T {Precharge while CLK is low} 0 700 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=Npre_sb model=pmos_lvt nfin=8}
T {8 fins: sb, rb and the drains back at VDD well within the 2.7 ns that CLK is low} 60 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l62 lab=CLK}
C {devices/lab_pin.sym} 20 830 0 0 {name=l63 lab=sb}
C {devices/lab_pin.sym} 20 800 0 0 {name=l64 lab=VDD}
C {asap7/pfet.sym} 420 800 0 0 {name=Npre_rb model=pmos_lvt nfin=8}
T {8 fins: matches Npre_sb} 480 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 770 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 400 800 0 0 {name=l66 lab=CLK}
C {devices/lab_pin.sym} 440 830 0 0 {name=l67 lab=rb}
C {devices/lab_pin.sym} 440 800 0 0 {name=l68 lab=VDD}
C {asap7/pfet.sym} 840 800 0 0 {name=Npre_dp model=pmos_lvt nfin=8}
T {8 fins: matches Npre_sb} 900 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 770 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 820 800 0 0 {name=l70 lab=CLK}
C {devices/lab_pin.sym} 860 830 0 0 {name=l71 lab=drain_p}
C {devices/lab_pin.sym} 860 800 0 0 {name=l72 lab=VDD}
C {asap7/pfet.sym} 1260 800 0 0 {name=Npre_dn model=pmos_lvt nfin=8}
T {8 fins: matches Npre_sb} 1320 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l74 lab=CLK}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l75 lab=drain_n}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l76 lab=VDD}
T {Output: sb and rb each drive one inverter, alike in both states, so the held decision loads neither side;} 0 1000 0 0 0.2 0.2 {}
T {then two cross-coupled NOR gates hold OUT while both inverters rest low} 0 1030 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1100 0 0 {name=Nset_p model=pmos_lvt nfin=2}
T {2 fins: sb and rb see the same load whatever OUT holds} 60 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l78 lab=sb}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l79 lab=set}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l80 lab=VDD}
C {asap7/nfet.sym} 420 1100 0 0 {name=Nset_n model=nmos_lvt nfin=2}
T {2 fins} 480 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l81 lab=set}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l82 lab=sb}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l84 lab=VSS}
C {asap7/pfet.sym} 840 1100 0 0 {name=Nreset_p model=pmos_lvt nfin=2}
T {2 fins: as Nset_p} 900 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l86 lab=rb}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l87 lab=reset}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l88 lab=VDD}
C {asap7/nfet.sym} 1260 1100 0 0 {name=Nreset_n model=nmos_lvt nfin=2}
T {2 fins} 1320 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l89 lab=reset}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l90 lab=rb}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l92 lab=VSS}
C {asap7/pfet.sym} 0 1300 0 0 {name=Nq_up_r model=pmos_lvt nfin=4}
T {4 fins: two in series pull OUT up} 60 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l94 lab=reset}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l95 lab=q_up}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l96 lab=VDD}
C {asap7/pfet.sym} 420 1300 0 0 {name=Nq_up_h model=pmos_lvt nfin=4}
T {4 fins} 480 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l97 lab=q_up}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l98 lab=outb}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l99 lab=OUT}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l100 lab=VDD}
C {asap7/nfet.sym} 840 1300 0 0 {name=Nq_down_r model=nmos_lvt nfin=2}
T {2 fins} 900 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l102 lab=reset}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l104 lab=VSS}
C {asap7/nfet.sym} 1260 1300 0 0 {name=Nq_down_h model=nmos_lvt nfin=2}
T {2 fins} 1320 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l105 lab=OUT}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l106 lab=outb}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l108 lab=VSS}
C {asap7/pfet.sym} 0 1500 0 0 {name=Nqb_up_s model=pmos_lvt nfin=4}
T {4 fins: as Nq_up_r} 60 1490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l110 lab=set}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l111 lab=qb_up}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l112 lab=VDD}
C {asap7/pfet.sym} 420 1500 0 0 {name=Nqb_up_h model=pmos_lvt nfin=4}
T {4 fins} 480 1490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l113 lab=qb_up}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l114 lab=OUT}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l115 lab=outb}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l116 lab=VDD}
C {asap7/nfet.sym} 840 1500 0 0 {name=Nqb_down_s model=nmos_lvt nfin=2}
T {2 fins} 900 1490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l117 lab=outb}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l118 lab=set}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l120 lab=VSS}
C {asap7/nfet.sym} 1260 1500 0 0 {name=Nqb_down_h model=nmos_lvt nfin=2}
T {2 fins} 1320 1490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l121 lab=outb}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l122 lab=OUT}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l124 lab=VSS}
T {Wire loads} 0 1700 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l125 lab=en_b}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 100 1800 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 100 1770 0 0 {name=l127 lab=en_buf}
C {devices/lab_pin.sym} 100 1830 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 200 1800 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l129 lab=div_top}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 300 1800 0 0 {name=Cw4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l131 lab=ref}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 400 1800 0 0 {name=Cw5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l133 lab=div_bottom}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 500 1800 0 0 {name=Cw6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l135 lab=tail}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 600 1800 0 0 {name=Cw7 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l137 lab=drain_p}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 700 1800 0 0 {name=Cw8 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 700 1770 0 0 {name=l139 lab=drain_n}
C {devices/lab_pin.sym} 700 1830 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 800 1800 0 0 {name=Cw9 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l141 lab=sb}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 900 1800 0 0 {name=Cw10 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l143 lab=rb}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 1000 1800 0 0 {name=Cw11 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l145 lab=set}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 1100 1800 0 0 {name=Cw12 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1100 1770 0 0 {name=l147 lab=reset}
C {devices/lab_pin.sym} 1100 1830 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw13 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l149 lab=OUT}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 1300 1800 0 0 {name=Cw14 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1300 1770 0 0 {name=l151 lab=outb}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 1400 1800 0 0 {name=Cw15 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l153 lab=q_up}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 1500 1800 0 0 {name=Cw16 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l155 lab=qb_up}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l156 lab=VSS}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw17 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l205 lab=sel_b}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l206 lab=VSS}
C {devices/capa.sym} 1700 1800 0 0 {name=Cw18 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1700 1770 0 0 {name=l207 lab=sel_buf}
C {devices/lab_pin.sym} 1700 1830 0 0 {name=l208 lab=VSS}
C {devices/capa.sym} 1800 1800 0 0 {name=Cw19 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l209 lab=sense_in}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l210 lab=VSS}
C {devices/capa.sym} 1900 1800 0 0 {name=Cw20 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1900 1770 0 0 {name=l211 lab=sense_ref}
C {devices/lab_pin.sym} 1900 1830 0 0 {name=l212 lab=VSS}
