v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DQS receiver: CKT rises as DQS_T - DQS_C crosses upward; ON biases it for the whole read mode; EN low holds CKT low and CKC high, the outputs of a static DQS_T low, DQS_C high} 0 -320 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=DQS_T}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=DQS_C}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 20 0 0 {name=p8 lab=ON}
C {devices/opin.sym} -140 20 0 0 {name=p4 lab=CKT}
C {devices/opin.sym} -140 60 0 0 {name=p5 lab=CKC}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=VSS}
T {Input stage: the CTLE at half scale, so its delay spreads with the same R and C} 0 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Ninput_t model=nmos_lvt nfin=80}
T {80 fins: half the CTLE pair} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=drain_t}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=DQS_T}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=source_t}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 420 -100 0 0 {name=Ninput_c model=nmos_lvt nfin=80}
T {80 fins: matches Ninput_t} 480 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l5 lab=drain_c}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 lab=DQS_C}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l7 lab=source_c}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l8 lab=VSS}
C {devices/res.sym} 840 -100 0 0 {name=Rload_t value='900*res_scale' m=1}
T {900: twice the CTLE load} 860 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 -130 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l10 lab=drain_t}
C {devices/res.sym} 1140 -100 0 0 {name=Rload_c value='900*res_scale' m=1}
T {900: matches Rload_t} 1160 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1140 -130 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l12 lab=drain_c}
C {devices/res.sym} 1440 -100 0 0 {name=Rdegen value='4000*res_scale' m=1}
T {4k: twice the CTLE's} 1460 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1440 -130 0 0 {name=l13 lab=source_t}
C {devices/lab_pin.sym} 1440 -70 0 0 {name=l14 lab=source_c}
C {devices/capa.sym} 1740 -100 0 0 {name=Cdegen value='50f*cap_scale' m=1}
T {50f: half the CTLE's, same zero} 1760 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1740 -130 0 0 {name=l15 lab=source_t}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l16 lab=source_c}
C {asap7/nfet.sym} 2040 -100 0 0 {name=Ntail_t model=nmos_lvt nfin=64}
T {64 fins: half the CTLE tail} 2100 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2060 -130 0 0 {name=l17 lab=source_t}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} 2060 -70 0 0 {name=l19 lab=tail_t}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 2460 -100 0 0 {name=Ntail_c model=nmos_lvt nfin=64}
T {64 fins: matches Ntail_t} 2520 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2480 -130 0 0 {name=l21 lab=source_c}
C {devices/lab_pin.sym} 2440 -100 0 0 {name=l22 lab=bias}
C {devices/lab_pin.sym} 2480 -70 0 0 {name=l23 lab=tail_c}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l24 lab=VSS}
C {devices/res.sym} 2880 -100 0 0 {name=Rtail_t value='400*res_scale' m=1}
T {400: twice the CTLE's} 2900 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2880 -130 0 0 {name=l25 lab=tail_t}
C {devices/lab_pin.sym} 2880 -70 0 0 {name=l26 lab=VSS}
C {devices/res.sym} 3180 -100 0 0 {name=Rtail_c value='400*res_scale' m=1}
T {400: matches Rtail_t} 3200 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3180 -130 0 0 {name=l27 lab=tail_c}
C {devices/lab_pin.sym} 3180 -70 0 0 {name=l28 lab=VSS}
T {Resistor-set bias, on while ON is high; EN leaves it alone} 0 100 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=Nbias model=nmos_lvt nfin=4}
T {4 fins: reference diode} 60 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l29 lab=bias}
C {devices/lab_pin.sym} -20 200 0 0 {name=l30 lab=bias}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 lab=bias_low}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 lab=VSS}
C {devices/res.sym} 420 200 0 0 {name=Rbias_low value='6.4k*res_scale' m=1}
T {6.4k: twice the CTLE's} 440 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 170 0 0 {name=l33 lab=bias_low}
C {devices/lab_pin.sym} 420 230 0 0 {name=l34 lab=VSS}
C {devices/res.sym} 720 200 0 0 {name=Rbias value='16.4k*res_scale' m=1}
T {16.4k: twice the CTLE's} 740 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 170 0 0 {name=l35 lab=bias_supply}
C {devices/lab_pin.sym} 720 230 0 0 {name=l36 lab=bias}
C {asap7/pfet.sym} 1020 200 0 0 {name=Nbias_switch model=pmos_lvt nfin=4}
T {4 fins: about 1.5k in series with Rbias} 1080 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l38 lab=bias_off}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l39 lab=bias_supply}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l40 lab=VDD}
C {asap7/nfet.sym} 1440 200 0 0 {name=Nbias_off model=nmos_lvt nfin=2}
T {2 fins: grounds the tail gates when disabled} 1500 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l41 lab=bias}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l42 lab=bias_off}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l44 lab=VSS}
T {To CMOS: skewed inverters trip a little below the common mode of the input stage; the rising output is the sampling edge} 0 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 500 0 0 {name=Nconvert_tp model=pmos_slvt nfin=64}
T {64 fins SLVT: the sampling edge, pulled up from a 0.28 V low against the keepers; with the RVT pull-down, trip near 0.43 V} 60 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l54 lab=drain_c}
C {devices/lab_pin.sym} 20 530 0 0 {name=l55 lab=ckt_b}
C {devices/lab_pin.sym} 20 500 0 0 {name=l56 lab=VDD}
C {asap7/nfet.sym} 420 500 0 0 {name=Nconvert_tn model=nmos_rvt nfin=32}
T {32 fins RVT: half the pull-up, keeps the trip} 480 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 470 0 0 {name=l57 lab=ckt_b}
C {devices/lab_pin.sym} 400 500 0 0 {name=l58 lab=drain_c}
C {devices/lab_pin.sym} 440 530 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 440 500 0 0 {name=l60 lab=VSS}
C {asap7/pfet.sym} 840 500 0 0 {name=Nconvert_cp model=pmos_slvt nfin=64}
T {64 fins: matches the T side} 900 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 470 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 820 500 0 0 {name=l62 lab=drain_t}
C {devices/lab_pin.sym} 860 530 0 0 {name=l63 lab=ckc_b}
C {devices/lab_pin.sym} 860 500 0 0 {name=l64 lab=VDD}
C {asap7/nfet.sym} 1260 500 0 0 {name=Nconvert_cn model=nmos_rvt nfin=32}
T {32 fins RVT: matches the T side's pull-down} 1320 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l65 lab=ckc_b}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l66 lab=drain_t}
C {devices/lab_pin.sym} 1280 530 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l68 lab=VSS}
T {Cross-coupled pair: ckt_b and ckc_b cross near mid-rail} 0 700 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 800 0 0 {name=Nkeep_tp model=pmos_lvt nfin=20}
T {20 fins: pulls a common trip error of the two inverters out of the duty cycle. The input common mode rises 18 mV with R x0.85 at ss: with 4 fins the duty error was 5.1 ps there, 2.1 ps with 20; each fin costs delay} 60 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l69 lab=keep_supply}
C {devices/lab_pin.sym} -20 800 0 0 {name=l70 lab=ckt_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l71 lab=ckc_b}
C {devices/lab_pin.sym} 20 800 0 0 {name=l72 lab=VDD}
C {asap7/nfet.sym} 420 800 0 0 {name=Nkeep_tn model=nmos_lvt nfin=20}
T {20 fins: the keeper pair's other half, as strong as its PMOS} 480 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 770 0 0 {name=l73 lab=ckc_b}
C {devices/lab_pin.sym} 400 800 0 0 {name=l74 lab=ckt_b}
C {devices/lab_pin.sym} 440 830 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 440 800 0 0 {name=l76 lab=VSS}
C {asap7/pfet.sym} 840 800 0 0 {name=Nkeep_cp model=pmos_lvt nfin=20}
T {20 fins: the C-side keeper, matches the T side} 900 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 770 0 0 {name=l77 lab=keep_supply}
C {devices/lab_pin.sym} 820 800 0 0 {name=l78 lab=ckc_b}
C {devices/lab_pin.sym} 860 830 0 0 {name=l79 lab=ckt_b}
C {devices/lab_pin.sym} 860 800 0 0 {name=l80 lab=VDD}
C {asap7/nfet.sym} 1260 800 0 0 {name=Nkeep_cn model=nmos_lvt nfin=20}
T {20 fins: the C-side keeper, matches the T side} 1320 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l81 lab=ckt_b}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l82 lab=ckc_b}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l84 lab=VSS}
T {Read gate: CKT = NOR(disable, ckt_b), CKC = NAND(enable, ckc_b)} 0 1000 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1100 0 0 {name=Ngate_tp model=pmos_lvt nfin=46}
T {46 fins: top of the stack, on while enabled} 60 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l86 lab=disable}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l87 lab=stack_t}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l88 lab=VDD}
C {asap7/pfet.sym} 420 1100 0 0 {name=Nout_tp model=pmos_lvt nfin=46}
T {46 fins: the stacked rise is CKT's clock-low edge and sets the high time; 52 fins left 2.06 ps of duty error at ss, 0.665 V, 0 C, R x0.85} 480 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l89 lab=stack_t}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l90 lab=ckt_b}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l91 lab=CKT}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l92 lab=VDD}
C {asap7/nfet.sym} 840 1100 0 0 {name=Nout_tn model=nmos_lvt nfin=32}
T {32 fins: the sampling edge, into the code cell's 127+127 input fins} 900 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l93 lab=CKT}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l94 lab=ckt_b}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l96 lab=VSS}
C {asap7/nfet.sym} 1260 1100 0 0 {name=Ngate_tn model=nmos_lvt nfin=16}
T {16 fins: holds CKT low when disabled, with the bias on and ckt_b toggling behind it; 4 fins let CKT and CKC move 33 mV at tt, 16 fins 22 mV} 1320 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l97 lab=CKT}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l98 lab=disable}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l100 lab=VSS}
C {asap7/pfet.sym} 1860 200 0 0 {name=Non_p model=pmos_lvt nfin=2}
T {2 fins: ON inverted, into 70 fins of static gate (the tail switch and the keepers' header)} 1920 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1880 170 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l150 lab=ON}
C {devices/lab_pin.sym} 1880 230 0 0 {name=l151 lab=bias_off}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l152 lab=VDD}
C {asap7/nfet.sym} 2280 200 0 0 {name=Non_n model=nmos_lvt nfin=2}
T {2 fins: as strong as its pull-up} 2340 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2300 170 0 0 {name=l153 lab=bias_off}
C {devices/lab_pin.sym} 2260 200 0 0 {name=l154 lab=ON}
C {devices/lab_pin.sym} 2300 230 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2300 200 0 0 {name=l156 lab=VSS}
T {EN buffers: disable for the NOR, enable for the NAND} 1700 700 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 800 0 0 {name=Nenable_p model=pmos_lvt nfin=4}
T {4 fins: EN sees 8 fins of gate; drives 46 + 16 + 16 fins, disable 12 to 16 ps after EN at tt} 1760 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1720 770 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l158 lab=EN}
C {devices/lab_pin.sym} 1720 830 0 0 {name=l159 lab=disable}
C {devices/lab_pin.sym} 1720 800 0 0 {name=l160 lab=VDD}
C {asap7/nfet.sym} 2100 800 0 0 {name=Nenable_n model=nmos_lvt nfin=4}
T {4 fins: as strong as its pull-up} 2160 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l161 lab=disable}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l162 lab=EN}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l164 lab=VSS}
C {asap7/pfet.sym} 2500 800 0 0 {name=Nenable2_p model=pmos_lvt nfin=8}
T {8 fins: drives the NAND's 64 + 16 fins of gate, enable 24 to 27 ps after EN at tt; the gate moves only while DQS is static} 2560 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l166 lab=disable}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l167 lab=enable}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l168 lab=VDD}
C {asap7/nfet.sym} 2900 800 0 0 {name=Nenable2_n model=nmos_lvt nfin=8}
T {8 fins: as strong as its pull-up} 2960 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2920 770 0 0 {name=l169 lab=enable}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l170 lab=disable}
C {devices/lab_pin.sym} 2920 830 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 2920 800 0 0 {name=l172 lab=VSS}
C {asap7/pfet.sym} 1680 1100 0 0 {name=Ngate_cp model=pmos_lvt nfin=16}
T {16 fins: holds CKC high when disabled, as Ngate_tn holds CKT low} 1740 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l174 lab=enable}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l175 lab=CKC}
C {devices/lab_pin.sym} 1700 1100 0 0 {name=l176 lab=VDD}
C {asap7/pfet.sym} 2100 1100 0 0 {name=Nout_cp model=pmos_lvt nfin=27}
T {27 fins alone: CKC's rise, matched to the T side's stacked 46 + 46 (12.33 against 12.59 ps at tt, dqs_amp bench); 24 fins gave 13.06 ps} 2160 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l178 lab=ckc_b}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l179 lab=CKC}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l180 lab=VDD}
C {asap7/nfet.sym} 2520 1100 0 0 {name=Nout_cn model=nmos_lvt nfin=40}
T {40 fins: CKC's fall, the even sampling edge, above the enable device; 12.13 ps at tt against CKT's 12.38; 48 fins gave 11.72 ps} 2580 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2540 1070 0 0 {name=l181 lab=CKC}
C {devices/lab_pin.sym} 2500 1100 0 0 {name=l182 lab=ckc_b}
C {devices/lab_pin.sym} 2540 1130 0 0 {name=l183 lab=stack_c}
C {devices/lab_pin.sym} 2540 1100 0 0 {name=l184 lab=VSS}
C {asap7/nfet.sym} 2940 1100 0 0 {name=Ngate_cn model=nmos_lvt nfin=64}
T {64 fins: bottom of the stack, on while enabled, so that ckc_b switches the device at the output; wide so that the edge sees little of it} 3000 1090 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2960 1070 0 0 {name=l185 lab=stack_c}
C {devices/lab_pin.sym} 2920 1100 0 0 {name=l186 lab=enable}
C {devices/lab_pin.sym} 2960 1130 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2960 1100 0 0 {name=l188 lab=VSS}
T {Wire loads} 0 1300 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l117 lab=CKT}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 100 1400 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 100 1370 0 0 {name=l119 lab=CKC}
C {devices/lab_pin.sym} 100 1430 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 200 1400 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l121 lab=drain_t}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 300 1400 0 0 {name=Cw4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l123 lab=drain_c}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 400 1400 0 0 {name=Cw5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l125 lab=source_t}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 500 1400 0 0 {name=Cw6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l127 lab=source_c}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 600 1400 0 0 {name=Cw7 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l129 lab=tail_t}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 700 1400 0 0 {name=Cw8 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 700 1370 0 0 {name=l131 lab=tail_c}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 800 1400 0 0 {name=Cw9 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l133 lab=bias}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 900 1400 0 0 {name=Cw10 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l135 lab=bias_low}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 0 1540 0 0 {name=Cw11 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l137 lab=bias_supply}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 100 1540 0 0 {name=Cw12 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 100 1510 0 0 {name=l139 lab=disable}
C {devices/lab_pin.sym} 100 1570 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 200 1540 0 0 {name=Cw13 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 200 1510 0 0 {name=l141 lab=ckt_b}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 300 1540 0 0 {name=Cw14 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 1510 0 0 {name=l143 lab=ckc_b}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 400 1540 0 0 {name=Cw15 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 400 1510 0 0 {name=l145 lab=stack_t}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 500 1540 0 0 {name=Cw16 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 500 1510 0 0 {name=l147 lab=stack_c}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 600 1540 0 0 {name=Cw17 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 1510 0 0 {name=l189 lab=enable}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l190 lab=VSS}
C {devices/capa.sym} 700 1540 0 0 {name=Cw18 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 700 1510 0 0 {name=l191 lab=bias_off}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l192 lab=VSS}
C {asap7/pfet.sym} 3360 800 0 0 {name=Nkeep_head model=pmos_slvt nfin=256}
T {256 fins SLVT: the keepers' header, off with ON low. Off, the tails are off and both drains sit at VDD, so both converters pull both outputs low while each keeper's PMOS pulls its own up: 0.78 mA (op at ss_hot), in write and off mode. On, 256 fins beside the keepers' 20 each: at 64 the keepers were weak enough that the crossed duty error reached 2.34 ps at ss_cold_fast_rc} 3420 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3380 770 0 0 {name=l900 lab=VDD}
C {devices/lab_pin.sym} 3340 800 0 0 {name=l901 lab=bias_off}
C {devices/lab_pin.sym} 3380 830 0 0 {name=l902 lab=keep_supply}
C {devices/lab_pin.sym} 3380 800 0 0 {name=l903 lab=VDD}
C {devices/capa.sym} 3360 1400 0 0 {name=Cw_keep value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3360 1370 0 0 {name=l904 lab=keep_supply}
C {devices/lab_pin.sym} 3360 1430 0 0 {name=l905 lab=VSS}
