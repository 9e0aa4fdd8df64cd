v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code-weighted inverter: leg k of each array is two ODT legs in series (switch and input device of u*2^k fins, 20k/(u*2^k))} -400 -900 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -660 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=C0}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=C1}
C {devices/ipin.sym} -400 -540 0 0 {name=p5 lab=C2}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=C3}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=C4}
C {devices/ipin.sym} -400 -420 0 0 {name=p8 lab=C5}
C {devices/ipin.sym} -400 -380 0 0 {name=p9 lab=C6}
C {devices/iopin.sym} -400 -340 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=VSS}
T {Leg 0} 0 -760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -660 0 0 {name=Ncode_up0 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l2 lab=C0}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l3 lab=code_bar0}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 0 -560 0 0 {name=Ncode_down0 model=nmos_lvt nfin=1}
T {1 fin: pull-down of the code inverter, static} 60 -570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l5 lab=code_bar0}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l6 lab=C0}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l8 lab=VSS}
T {1 fin: static, moves only on a code load} 60 -690 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 -380 0 0 {name=Nup_switch0 model=pmos_slvt nfin=u}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l10 lab=code_bar0}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l11 lab=up_switch0}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l12 lab=VDD}
T {u fins slvt at the rail, gate low: the ODT leg device} 60 -410 0 0 0.12 0.12 {}
C {devices/res.sym} 20 -260 0 0 {name=Rup0 value='20k/u*res_scale' m=1}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l13 lab=up_switch0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l14 lab=up_input0}
T {20k a fin: the ODT's 10k a fin for each of the two devices} 60 -280 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 -140 0 0 {name=Nup_input0 model=pmos_slvt nfin=u}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 lab=up_input0}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l16 lab=IN}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l18 lab=VDD}
T {same fins as the switch: input next to OUT, source precharged} 60 -170 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 40 0 0 {name=Ndown_input0 model=nmos_slvt nfin=u}
C {devices/lab_pin.sym} 20 10 0 0 {name=l19 lab=OUT}
C {devices/lab_pin.sym} -20 40 0 0 {name=l20 lab=IN}
C {devices/lab_pin.sym} 20 70 0 0 {name=l21 lab=down_input0}
C {devices/lab_pin.sym} 20 40 0 0 {name=l22 lab=VSS}
T {slvt NMOS copy of the pull-up leg, so the fall follows E too} 60 10 0 0 0.12 0.12 {}
C {devices/res.sym} 20 160 0 0 {name=Rdown0 value='20k/u*res_scale' m=1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l23 lab=down_input0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l24 lab=down_switch0}
T {same resistor as the pull-up leg} 60 140 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 280 0 0 {name=Ndown_switch0 model=nmos_slvt nfin=u}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=down_switch0}
C {devices/lab_pin.sym} -20 280 0 0 {name=l26 lab=C0}
C {devices/lab_pin.sym} 20 310 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 280 0 0 {name=l28 lab=VSS}
T {code switch at the rail: off legs carry no current} 60 250 0 0 0.12 0.12 {}
T {Leg 1} 700 -760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 -660 0 0 {name=Ncode_up1 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 680 -660 0 0 {name=l30 lab=C1}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l31 lab=code_bar1}
C {devices/lab_pin.sym} 720 -660 0 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 700 -560 0 0 {name=Ncode_down1 model=nmos_lvt nfin=1}
T {1 fin: pull-down of the code inverter, static} 760 -570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 720 -590 0 0 {name=l33 lab=code_bar1}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l34 lab=C1}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 -560 0 0 {name=l36 lab=VSS}
T {1 fin: static, moves only on a code load} 760 -690 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 700 -380 0 0 {name=Nup_switch1 model=pmos_slvt nfin='u*2'}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l38 lab=code_bar1}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l39 lab=up_switch1}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l40 lab=VDD}
T {2u fins slvt at the rail, gate low: the ODT leg device} 760 -410 0 0 0.12 0.12 {}
C {devices/res.sym} 720 -260 0 0 {name=Rup1 value='20k/(u*2)*res_scale' m=1}
C {devices/lab_pin.sym} 720 -290 0 0 {name=l41 lab=up_switch1}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l42 lab=up_input1}
T {20k a fin: the ODT's 10k a fin for each of the two devices} 760 -280 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 700 -140 0 0 {name=Nup_input1 model=pmos_slvt nfin='u*2'}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l43 lab=up_input1}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l44 lab=IN}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 720 -140 0 0 {name=l46 lab=VDD}
T {same fins as the switch: input next to OUT, source precharged} 760 -170 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 700 40 0 0 {name=Ndown_input1 model=nmos_slvt nfin='u*2'}
C {devices/lab_pin.sym} 720 10 0 0 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 680 40 0 0 {name=l48 lab=IN}
C {devices/lab_pin.sym} 720 70 0 0 {name=l49 lab=down_input1}
C {devices/lab_pin.sym} 720 40 0 0 {name=l50 lab=VSS}
T {slvt NMOS copy of the pull-up leg, so the fall follows E too} 760 10 0 0 0.12 0.12 {}
C {devices/res.sym} 720 160 0 0 {name=Rdown1 value='20k/(u*2)*res_scale' m=1}
C {devices/lab_pin.sym} 720 130 0 0 {name=l51 lab=down_input1}
C {devices/lab_pin.sym} 720 190 0 0 {name=l52 lab=down_switch1}
T {same resistor as the pull-up leg} 760 140 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 700 280 0 0 {name=Ndown_switch1 model=nmos_slvt nfin='u*2'}
C {devices/lab_pin.sym} 720 250 0 0 {name=l53 lab=down_switch1}
C {devices/lab_pin.sym} 680 280 0 0 {name=l54 lab=C1}
C {devices/lab_pin.sym} 720 310 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 720 280 0 0 {name=l56 lab=VSS}
T {code switch at the rail: off legs carry no current} 760 250 0 0 0.12 0.12 {}
T {Leg 2} 1400 -760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 -660 0 0 {name=Ncode_up2 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 1420 -690 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1380 -660 0 0 {name=l58 lab=C2}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l59 lab=code_bar2}
C {devices/lab_pin.sym} 1420 -660 0 0 {name=l60 lab=VDD}
C {asap7/nfet.sym} 1400 -560 0 0 {name=Ncode_down2 model=nmos_lvt nfin=1}
T {1 fin: pull-down of the code inverter, static} 1460 -570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1420 -590 0 0 {name=l61 lab=code_bar2}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l62 lab=C2}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l64 lab=VSS}
T {1 fin: static, moves only on a code load} 1460 -690 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1400 -380 0 0 {name=Nup_switch2 model=pmos_slvt nfin='u*4'}
C {devices/lab_pin.sym} 1420 -410 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l66 lab=code_bar2}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l67 lab=up_switch2}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l68 lab=VDD}
T {4u fins slvt at the rail, gate low: the ODT leg device} 1460 -410 0 0 0.12 0.12 {}
C {devices/res.sym} 1420 -260 0 0 {name=Rup2 value='20k/(u*4)*res_scale' m=1}
C {devices/lab_pin.sym} 1420 -290 0 0 {name=l69 lab=up_switch2}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l70 lab=up_input2}
T {20k a fin: the ODT's 10k a fin for each of the two devices} 1460 -280 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1400 -140 0 0 {name=Nup_input2 model=pmos_slvt nfin='u*4'}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l71 lab=up_input2}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l72 lab=IN}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=l74 lab=VDD}
T {same fins as the switch: input next to OUT, source precharged} 1460 -170 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1400 40 0 0 {name=Ndown_input2 model=nmos_slvt nfin='u*4'}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l75 lab=OUT}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l76 lab=IN}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l77 lab=down_input2}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l78 lab=VSS}
T {slvt NMOS copy of the pull-up leg, so the fall follows E too} 1460 10 0 0 0.12 0.12 {}
C {devices/res.sym} 1420 160 0 0 {name=Rdown2 value='20k/(u*4)*res_scale' m=1}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l79 lab=down_input2}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l80 lab=down_switch2}
T {same resistor as the pull-up leg} 1460 140 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1400 280 0 0 {name=Ndown_switch2 model=nmos_slvt nfin='u*4'}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l81 lab=down_switch2}
C {devices/lab_pin.sym} 1380 280 0 0 {name=l82 lab=C2}
C {devices/lab_pin.sym} 1420 310 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l84 lab=VSS}
T {code switch at the rail: off legs carry no current} 1460 250 0 0 0.12 0.12 {}
T {Leg 3} 2100 -760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 -660 0 0 {name=Ncode_up3 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2120 -690 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2080 -660 0 0 {name=l86 lab=C3}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l87 lab=code_bar3}
C {devices/lab_pin.sym} 2120 -660 0 0 {name=l88 lab=VDD}
C {asap7/nfet.sym} 2100 -560 0 0 {name=Ncode_down3 model=nmos_lvt nfin=1}
T {1 fin: pull-down of the code inverter, static} 2160 -570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2120 -590 0 0 {name=l89 lab=code_bar3}
C {devices/lab_pin.sym} 2080 -560 0 0 {name=l90 lab=C3}
C {devices/lab_pin.sym} 2120 -530 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2120 -560 0 0 {name=l92 lab=VSS}
T {1 fin: static, moves only on a code load} 2160 -690 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 2100 -380 0 0 {name=Nup_switch3 model=pmos_slvt nfin='u*8'}
C {devices/lab_pin.sym} 2120 -410 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l94 lab=code_bar3}
C {devices/lab_pin.sym} 2120 -350 0 0 {name=l95 lab=up_switch3}
C {devices/lab_pin.sym} 2120 -380 0 0 {name=l96 lab=VDD}
T {8u fins slvt at the rail, gate low: the ODT leg device} 2160 -410 0 0 0.12 0.12 {}
C {devices/res.sym} 2120 -260 0 0 {name=Rup3 value='20k/(u*8)*res_scale' m=1}
C {devices/lab_pin.sym} 2120 -290 0 0 {name=l97 lab=up_switch3}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l98 lab=up_input3}
T {20k a fin: the ODT's 10k a fin for each of the two devices} 2160 -280 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 2100 -140 0 0 {name=Nup_input3 model=pmos_slvt nfin='u*8'}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l99 lab=up_input3}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l100 lab=IN}
C {devices/lab_pin.sym} 2120 -110 0 0 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 2120 -140 0 0 {name=l102 lab=VDD}
T {same fins as the switch: input next to OUT, source precharged} 2160 -170 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 2100 40 0 0 {name=Ndown_input3 model=nmos_slvt nfin='u*8'}
C {devices/lab_pin.sym} 2120 10 0 0 {name=l103 lab=OUT}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l104 lab=IN}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l105 lab=down_input3}
C {devices/lab_pin.sym} 2120 40 0 0 {name=l106 lab=VSS}
T {slvt NMOS copy of the pull-up leg, so the fall follows E too} 2160 10 0 0 0.12 0.12 {}
C {devices/res.sym} 2120 160 0 0 {name=Rdown3 value='20k/(u*8)*res_scale' m=1}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l107 lab=down_input3}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l108 lab=down_switch3}
T {same resistor as the pull-up leg} 2160 140 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 2100 280 0 0 {name=Ndown_switch3 model=nmos_slvt nfin='u*8'}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l109 lab=down_switch3}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l110 lab=C3}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l112 lab=VSS}
T {code switch at the rail: off legs carry no current} 2160 250 0 0 0.12 0.12 {}
T {Leg 4} 2800 -760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2800 -660 0 0 {name=Ncode_up4 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 2820 -690 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2780 -660 0 0 {name=l114 lab=C4}
C {devices/lab_pin.sym} 2820 -630 0 0 {name=l115 lab=code_bar4}
C {devices/lab_pin.sym} 2820 -660 0 0 {name=l116 lab=VDD}
C {asap7/nfet.sym} 2800 -560 0 0 {name=Ncode_down4 model=nmos_lvt nfin=1}
T {1 fin: pull-down of the code inverter, static} 2860 -570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2820 -590 0 0 {name=l117 lab=code_bar4}
C {devices/lab_pin.sym} 2780 -560 0 0 {name=l118 lab=C4}
C {devices/lab_pin.sym} 2820 -530 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2820 -560 0 0 {name=l120 lab=VSS}
T {1 fin: static, moves only on a code load} 2860 -690 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 2800 -380 0 0 {name=Nup_switch4 model=pmos_slvt nfin='u*16'}
C {devices/lab_pin.sym} 2820 -410 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2780 -380 0 0 {name=l122 lab=code_bar4}
C {devices/lab_pin.sym} 2820 -350 0 0 {name=l123 lab=up_switch4}
C {devices/lab_pin.sym} 2820 -380 0 0 {name=l124 lab=VDD}
T {16u fins slvt at the rail, gate low: the ODT leg device} 2860 -410 0 0 0.12 0.12 {}
C {devices/res.sym} 2820 -260 0 0 {name=Rup4 value='20k/(u*16)*res_scale' m=1}
C {devices/lab_pin.sym} 2820 -290 0 0 {name=l125 lab=up_switch4}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l126 lab=up_input4}
T {20k a fin: the ODT's 10k a fin for each of the two devices} 2860 -280 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 2800 -140 0 0 {name=Nup_input4 model=pmos_slvt nfin='u*16'}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l127 lab=up_input4}
C {devices/lab_pin.sym} 2780 -140 0 0 {name=l128 lab=IN}
C {devices/lab_pin.sym} 2820 -110 0 0 {name=l129 lab=OUT}
C {devices/lab_pin.sym} 2820 -140 0 0 {name=l130 lab=VDD}
T {same fins as the switch: input next to OUT, source precharged} 2860 -170 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 2800 40 0 0 {name=Ndown_input4 model=nmos_slvt nfin='u*16'}
C {devices/lab_pin.sym} 2820 10 0 0 {name=l131 lab=OUT}
C {devices/lab_pin.sym} 2780 40 0 0 {name=l132 lab=IN}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l133 lab=down_input4}
C {devices/lab_pin.sym} 2820 40 0 0 {name=l134 lab=VSS}
T {slvt NMOS copy of the pull-up leg, so the fall follows E too} 2860 10 0 0 0.12 0.12 {}
C {devices/res.sym} 2820 160 0 0 {name=Rdown4 value='20k/(u*16)*res_scale' m=1}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l135 lab=down_input4}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l136 lab=down_switch4}
T {same resistor as the pull-up leg} 2860 140 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 2800 280 0 0 {name=Ndown_switch4 model=nmos_slvt nfin='u*16'}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l137 lab=down_switch4}
C {devices/lab_pin.sym} 2780 280 0 0 {name=l138 lab=C4}
C {devices/lab_pin.sym} 2820 310 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l140 lab=VSS}
T {code switch at the rail: off legs carry no current} 2860 250 0 0 0.12 0.12 {}
T {Leg 5} 3500 -760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3500 -660 0 0 {name=Ncode_up5 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 3520 -690 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 3480 -660 0 0 {name=l142 lab=C5}
C {devices/lab_pin.sym} 3520 -630 0 0 {name=l143 lab=code_bar5}
C {devices/lab_pin.sym} 3520 -660 0 0 {name=l144 lab=VDD}
C {asap7/nfet.sym} 3500 -560 0 0 {name=Ncode_down5 model=nmos_lvt nfin=1}
T {1 fin: pull-down of the code inverter, static} 3560 -570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 3520 -590 0 0 {name=l145 lab=code_bar5}
C {devices/lab_pin.sym} 3480 -560 0 0 {name=l146 lab=C5}
C {devices/lab_pin.sym} 3520 -530 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 3520 -560 0 0 {name=l148 lab=VSS}
T {1 fin: static, moves only on a code load} 3560 -690 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 3500 -380 0 0 {name=Nup_switch5 model=pmos_slvt nfin='u*32'}
C {devices/lab_pin.sym} 3520 -410 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 3480 -380 0 0 {name=l150 lab=code_bar5}
C {devices/lab_pin.sym} 3520 -350 0 0 {name=l151 lab=up_switch5}
C {devices/lab_pin.sym} 3520 -380 0 0 {name=l152 lab=VDD}
T {32u fins slvt at the rail, gate low: the ODT leg device} 3560 -410 0 0 0.12 0.12 {}
C {devices/res.sym} 3520 -260 0 0 {name=Rup5 value='20k/(u*32)*res_scale' m=1}
C {devices/lab_pin.sym} 3520 -290 0 0 {name=l153 lab=up_switch5}
C {devices/lab_pin.sym} 3520 -230 0 0 {name=l154 lab=up_input5}
T {20k a fin: the ODT's 10k a fin for each of the two devices} 3560 -280 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 3500 -140 0 0 {name=Nup_input5 model=pmos_slvt nfin='u*32'}
C {devices/lab_pin.sym} 3520 -170 0 0 {name=l155 lab=up_input5}
C {devices/lab_pin.sym} 3480 -140 0 0 {name=l156 lab=IN}
C {devices/lab_pin.sym} 3520 -110 0 0 {name=l157 lab=OUT}
C {devices/lab_pin.sym} 3520 -140 0 0 {name=l158 lab=VDD}
T {same fins as the switch: input next to OUT, source precharged} 3560 -170 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 3500 40 0 0 {name=Ndown_input5 model=nmos_slvt nfin='u*32'}
C {devices/lab_pin.sym} 3520 10 0 0 {name=l159 lab=OUT}
C {devices/lab_pin.sym} 3480 40 0 0 {name=l160 lab=IN}
C {devices/lab_pin.sym} 3520 70 0 0 {name=l161 lab=down_input5}
C {devices/lab_pin.sym} 3520 40 0 0 {name=l162 lab=VSS}
T {slvt NMOS copy of the pull-up leg, so the fall follows E too} 3560 10 0 0 0.12 0.12 {}
C {devices/res.sym} 3520 160 0 0 {name=Rdown5 value='20k/(u*32)*res_scale' m=1}
C {devices/lab_pin.sym} 3520 130 0 0 {name=l163 lab=down_input5}
C {devices/lab_pin.sym} 3520 190 0 0 {name=l164 lab=down_switch5}
T {same resistor as the pull-up leg} 3560 140 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 3500 280 0 0 {name=Ndown_switch5 model=nmos_slvt nfin='u*32'}
C {devices/lab_pin.sym} 3520 250 0 0 {name=l165 lab=down_switch5}
C {devices/lab_pin.sym} 3480 280 0 0 {name=l166 lab=C5}
C {devices/lab_pin.sym} 3520 310 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 3520 280 0 0 {name=l168 lab=VSS}
T {code switch at the rail: off legs carry no current} 3560 250 0 0 0.12 0.12 {}
T {Leg 6} 4200 -760 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4200 -660 0 0 {name=Ncode_up6 model=pmos_lvt nfin=1}
C {devices/lab_pin.sym} 4220 -690 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 4180 -660 0 0 {name=l170 lab=C6}
C {devices/lab_pin.sym} 4220 -630 0 0 {name=l171 lab=code_bar6}
C {devices/lab_pin.sym} 4220 -660 0 0 {name=l172 lab=VDD}
C {asap7/nfet.sym} 4200 -560 0 0 {name=Ncode_down6 model=nmos_lvt nfin=1}
T {1 fin: pull-down of the code inverter, static} 4260 -570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 4220 -590 0 0 {name=l173 lab=code_bar6}
C {devices/lab_pin.sym} 4180 -560 0 0 {name=l174 lab=C6}
C {devices/lab_pin.sym} 4220 -530 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 4220 -560 0 0 {name=l176 lab=VSS}
T {1 fin: static, moves only on a code load} 4260 -690 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 4200 -380 0 0 {name=Nup_switch6 model=pmos_slvt nfin='u*64'}
C {devices/lab_pin.sym} 4220 -410 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 4180 -380 0 0 {name=l178 lab=code_bar6}
C {devices/lab_pin.sym} 4220 -350 0 0 {name=l179 lab=up_switch6}
C {devices/lab_pin.sym} 4220 -380 0 0 {name=l180 lab=VDD}
T {64u fins slvt at the rail, gate low: the ODT leg device} 4260 -410 0 0 0.12 0.12 {}
C {devices/res.sym} 4220 -260 0 0 {name=Rup6 value='20k/(u*64)*res_scale' m=1}
C {devices/lab_pin.sym} 4220 -290 0 0 {name=l181 lab=up_switch6}
C {devices/lab_pin.sym} 4220 -230 0 0 {name=l182 lab=up_input6}
T {20k a fin: the ODT's 10k a fin for each of the two devices} 4260 -280 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 4200 -140 0 0 {name=Nup_input6 model=pmos_slvt nfin='u*64'}
C {devices/lab_pin.sym} 4220 -170 0 0 {name=l183 lab=up_input6}
C {devices/lab_pin.sym} 4180 -140 0 0 {name=l184 lab=IN}
C {devices/lab_pin.sym} 4220 -110 0 0 {name=l185 lab=OUT}
C {devices/lab_pin.sym} 4220 -140 0 0 {name=l186 lab=VDD}
T {same fins as the switch: input next to OUT, source precharged} 4260 -170 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 4200 40 0 0 {name=Ndown_input6 model=nmos_slvt nfin='u*64'}
C {devices/lab_pin.sym} 4220 10 0 0 {name=l187 lab=OUT}
C {devices/lab_pin.sym} 4180 40 0 0 {name=l188 lab=IN}
C {devices/lab_pin.sym} 4220 70 0 0 {name=l189 lab=down_input6}
C {devices/lab_pin.sym} 4220 40 0 0 {name=l190 lab=VSS}
T {slvt NMOS copy of the pull-up leg, so the fall follows E too} 4260 10 0 0 0.12 0.12 {}
C {devices/res.sym} 4220 160 0 0 {name=Rdown6 value='20k/(u*64)*res_scale' m=1}
C {devices/lab_pin.sym} 4220 130 0 0 {name=l191 lab=down_input6}
C {devices/lab_pin.sym} 4220 190 0 0 {name=l192 lab=down_switch6}
T {same resistor as the pull-up leg} 4260 140 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 4200 280 0 0 {name=Ndown_switch6 model=nmos_slvt nfin='u*64'}
C {devices/lab_pin.sym} 4220 250 0 0 {name=l193 lab=down_switch6}
C {devices/lab_pin.sym} 4180 280 0 0 {name=l194 lab=C6}
C {devices/lab_pin.sym} 4220 310 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 4220 280 0 0 {name=l196 lab=VSS}
T {code switch at the rail: off legs carry no current} 4260 250 0 0 0.12 0.12 {}
T {The code switches the leg in series rather than gating the input in a driver per leg, which would add a fixed gate delay that no code corrects} -400 -860 0 0 0.15 0.15 {}
T {Wire loads} -400 400 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 500 0 0 {name=Cw_OUT value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} -400 470 0 0 {name=l197 lab=OUT}
C {devices/lab_pin.sym} -400 530 0 0 {name=l198 lab=VSS}
C {devices/capa.sym} -250 500 0 0 {name=Cw_code_bar0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} -250 470 0 0 {name=l199 lab=code_bar0}
C {devices/lab_pin.sym} -250 530 0 0 {name=l200 lab=VSS}
C {devices/capa.sym} -100 500 0 0 {name=Cw_up_switch0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} -100 470 0 0 {name=l201 lab=up_switch0}
C {devices/lab_pin.sym} -100 530 0 0 {name=l202 lab=VSS}
C {devices/capa.sym} 50 500 0 0 {name=Cw_up_input0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 50 470 0 0 {name=l203 lab=up_input0}
C {devices/lab_pin.sym} 50 530 0 0 {name=l204 lab=VSS}
C {devices/capa.sym} 200 500 0 0 {name=Cw_down_input0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 200 470 0 0 {name=l205 lab=down_input0}
C {devices/lab_pin.sym} 200 530 0 0 {name=l206 lab=VSS}
C {devices/capa.sym} 350 500 0 0 {name=Cw_down_switch0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 350 470 0 0 {name=l207 lab=down_switch0}
C {devices/lab_pin.sym} 350 530 0 0 {name=l208 lab=VSS}
C {devices/capa.sym} 500 500 0 0 {name=Cw_code_bar1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 500 470 0 0 {name=l209 lab=code_bar1}
C {devices/lab_pin.sym} 500 530 0 0 {name=l210 lab=VSS}
C {devices/capa.sym} 650 500 0 0 {name=Cw_up_switch1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 650 470 0 0 {name=l211 lab=up_switch1}
C {devices/lab_pin.sym} 650 530 0 0 {name=l212 lab=VSS}
C {devices/capa.sym} 800 500 0 0 {name=Cw_up_input1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l213 lab=up_input1}
C {devices/lab_pin.sym} 800 530 0 0 {name=l214 lab=VSS}
C {devices/capa.sym} 950 500 0 0 {name=Cw_down_input1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 950 470 0 0 {name=l215 lab=down_input1}
C {devices/lab_pin.sym} 950 530 0 0 {name=l216 lab=VSS}
C {devices/capa.sym} 1100 500 0 0 {name=Cw_down_switch1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l217 lab=down_switch1}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l218 lab=VSS}
C {devices/capa.sym} 1250 500 0 0 {name=Cw_code_bar2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1250 470 0 0 {name=l219 lab=code_bar2}
C {devices/lab_pin.sym} 1250 530 0 0 {name=l220 lab=VSS}
C {devices/capa.sym} 1400 500 0 0 {name=Cw_up_switch2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l221 lab=up_switch2}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l222 lab=VSS}
C {devices/capa.sym} 1550 500 0 0 {name=Cw_up_input2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1550 470 0 0 {name=l223 lab=up_input2}
C {devices/lab_pin.sym} 1550 530 0 0 {name=l224 lab=VSS}
C {devices/capa.sym} 1700 500 0 0 {name=Cw_down_input2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l225 lab=down_input2}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l226 lab=VSS}
C {devices/capa.sym} 1850 500 0 0 {name=Cw_down_switch2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1850 470 0 0 {name=l227 lab=down_switch2}
C {devices/lab_pin.sym} 1850 530 0 0 {name=l228 lab=VSS}
C {devices/capa.sym} 2000 500 0 0 {name=Cw_code_bar3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l229 lab=code_bar3}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l230 lab=VSS}
C {devices/capa.sym} 2150 500 0 0 {name=Cw_up_switch3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2150 470 0 0 {name=l231 lab=up_switch3}
C {devices/lab_pin.sym} 2150 530 0 0 {name=l232 lab=VSS}
C {devices/capa.sym} -400 650 0 0 {name=Cw_up_input3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} -400 620 0 0 {name=l233 lab=up_input3}
C {devices/lab_pin.sym} -400 680 0 0 {name=l234 lab=VSS}
C {devices/capa.sym} -250 650 0 0 {name=Cw_down_input3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} -250 620 0 0 {name=l235 lab=down_input3}
C {devices/lab_pin.sym} -250 680 0 0 {name=l236 lab=VSS}
C {devices/capa.sym} -100 650 0 0 {name=Cw_down_switch3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} -100 620 0 0 {name=l237 lab=down_switch3}
C {devices/lab_pin.sym} -100 680 0 0 {name=l238 lab=VSS}
C {devices/capa.sym} 50 650 0 0 {name=Cw_code_bar4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 50 620 0 0 {name=l239 lab=code_bar4}
C {devices/lab_pin.sym} 50 680 0 0 {name=l240 lab=VSS}
C {devices/capa.sym} 200 650 0 0 {name=Cw_up_switch4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 200 620 0 0 {name=l241 lab=up_switch4}
C {devices/lab_pin.sym} 200 680 0 0 {name=l242 lab=VSS}
C {devices/capa.sym} 350 650 0 0 {name=Cw_up_input4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 350 620 0 0 {name=l243 lab=up_input4}
C {devices/lab_pin.sym} 350 680 0 0 {name=l244 lab=VSS}
C {devices/capa.sym} 500 650 0 0 {name=Cw_down_input4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 500 620 0 0 {name=l245 lab=down_input4}
C {devices/lab_pin.sym} 500 680 0 0 {name=l246 lab=VSS}
C {devices/capa.sym} 650 650 0 0 {name=Cw_down_switch4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 650 620 0 0 {name=l247 lab=down_switch4}
C {devices/lab_pin.sym} 650 680 0 0 {name=l248 lab=VSS}
C {devices/capa.sym} 800 650 0 0 {name=Cw_code_bar5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 800 620 0 0 {name=l249 lab=code_bar5}
C {devices/lab_pin.sym} 800 680 0 0 {name=l250 lab=VSS}
C {devices/capa.sym} 950 650 0 0 {name=Cw_up_switch5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 950 620 0 0 {name=l251 lab=up_switch5}
C {devices/lab_pin.sym} 950 680 0 0 {name=l252 lab=VSS}
C {devices/capa.sym} 1100 650 0 0 {name=Cw_up_input5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l253 lab=up_input5}
C {devices/lab_pin.sym} 1100 680 0 0 {name=l254 lab=VSS}
C {devices/capa.sym} 1250 650 0 0 {name=Cw_down_input5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1250 620 0 0 {name=l255 lab=down_input5}
C {devices/lab_pin.sym} 1250 680 0 0 {name=l256 lab=VSS}
C {devices/capa.sym} 1400 650 0 0 {name=Cw_down_switch5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1400 620 0 0 {name=l257 lab=down_switch5}
C {devices/lab_pin.sym} 1400 680 0 0 {name=l258 lab=VSS}
C {devices/capa.sym} 1550 650 0 0 {name=Cw_code_bar6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1550 620 0 0 {name=l259 lab=code_bar6}
C {devices/lab_pin.sym} 1550 680 0 0 {name=l260 lab=VSS}
C {devices/capa.sym} 1700 650 0 0 {name=Cw_up_switch6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1700 620 0 0 {name=l261 lab=up_switch6}
C {devices/lab_pin.sym} 1700 680 0 0 {name=l262 lab=VSS}
C {devices/capa.sym} 1850 650 0 0 {name=Cw_up_input6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1850 620 0 0 {name=l263 lab=up_input6}
C {devices/lab_pin.sym} 1850 680 0 0 {name=l264 lab=VSS}
C {devices/capa.sym} 2000 650 0 0 {name=Cw_down_input6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2000 620 0 0 {name=l265 lab=down_input6}
C {devices/lab_pin.sym} 2000 680 0 0 {name=l266 lab=VSS}
C {devices/capa.sym} 2150 650 0 0 {name=Cw_down_switch6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2150 620 0 0 {name=l267 lab=down_switch6}
C {devices/lab_pin.sym} 2150 680 0 0 {name=l268 lab=VSS}
