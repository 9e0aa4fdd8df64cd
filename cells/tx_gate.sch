v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mode gate of one driver slice. Read (TERM high, EN low): UP high, DN low, the slice's PMOS legs terminate at E.} -300 -1010 0 0 0.25 0.25 {}
T {Write (EN high, TERM low): UP = D, DN = not D. Off (both low): both low, the slice off. TERM and EN both high} -300 -980 0 0 0.2 0.2 {}
T {resolve to termination, since TERM gates DN too: no control word can turn a slice's two arrays on together.} -300 -950 0 0 0.2 0.2 {}
T {Each output is two stages from D, as before TERM (a NOR of D and TERM or a pass gate, then a NOR): TERM adds} -300 -920 0 0 0.2 0.2 {}
T {no stage to D's path, only a static series PMOS to data_b's rise, sized so that it costs about nothing.} -300 -890 0 0 0.2 0.2 {}
T {Into the DRAM's 50 ohm to VDDQ the pad rises when the pull-down lets go (DN falls) and falls when it turns on, over} -300 -860 0 0 0.2 0.2 {}
T {its pre-driver's slow ramp: a DQ pad fell 1 to 10 ps after it rose. The pin's defaults delay the D-rise edge, DN's fall} -300 -830 0 0 0.2 0.2 {}
T {(down_fall) and, no earlier, UP's rise (up_rise). The DQS gates take both edges alike (the pin's mean delay).} -300 -800 0 0 0.2 0.2 {}
T {TERM also enters DN's NOR itself, so DN falls one stage after TERM rises and UP rises two after: no order of TERM's} -300 -770 0 0 0.2 0.2 {}
T {and EN's edges turns both arrays on for a moment either (with DN gated by term_b alone, 4.3 ps at tt, tx_gate bench).} -300 -740 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -660 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=TERM}
C {devices/opin.sym} -400 -580 0 0 {name=p4 lab=UP}
C {devices/opin.sym} -400 -540 0 0 {name=p5 lab=DN}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -460 0 0 {name=p7 lab=VSS}
C {asap7/pfet.sym} 0 -440 0 0 {name=Nterm_up model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l2 lab=term_b}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l3 lab=TERM}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l4 lab=VDD}
T {TERM is static: minimum} 60 -460 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 400 -440 0 0 {name=Nterm_down model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l5 lab=term_b}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l7 lab=TERM}
C {devices/lab_pin.sym} 420 -440 0 0 {name=l8 lab=VSS}
T {as its PMOS} 460 -460 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 800 -440 0 0 {name=Nenable_up_a model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 -410 0 0 {name=l10 lab=enable_up_stack}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 820 -440 0 0 {name=l12 lab=VDD}
T {NOR(EN, TERM): UP's enable, static} 860 -460 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1200 -440 0 0 {name=Nenable_up_b model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l13 lab=enable_up_stack}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l14 lab=enable_up_b}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l15 lab=TERM}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l16 lab=VDD}
T {minimum, as EN} 1260 -460 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 -240 0 0 {name=Nenable_up_down_a model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l17 lab=enable_up_b}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l20 lab=VSS}
T {minimum} 60 -260 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 400 -240 0 0 {name=Nenable_up_down_b model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l21 lab=enable_up_b}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l23 lab=TERM}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l24 lab=VSS}
T {minimum} 460 -260 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 800 -240 0 0 {name=Nenable_dn_a model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l26 lab=enable_dn_b}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l27 lab=EN}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l28 lab=VDD}
T {NAND(EN, not TERM): DN's enable; through term_b, DN rises three stages after TERM falls, after UP falls} 860 -260 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1200 -240 0 0 {name=Nenable_dn_b model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l30 lab=enable_dn_b}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l31 lab=term_b}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l32 lab=VDD}
T {minimum} 1260 -260 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 -40 0 0 {name=Nenable_dn_down_a model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l33 lab=enable_dn_b}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l34 lab=enable_dn_stack}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l35 lab=EN}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l36 lab=VSS}
T {minimum} 60 -60 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 400 -40 0 0 {name=Nenable_dn_down_b model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l37 lab=enable_dn_stack}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l39 lab=term_b}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l40 lab=VSS}
T {minimum} 460 -60 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 800 -40 0 0 {name=Ninvert_term model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l42 lab=invert_stack}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l43 lab=TERM}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l44 lab=VDD}
T {true side: NOR(D, TERM); TERM's PMOS at 16, on the rail side} 860 -60 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1200 -40 0 0 {name=Ninvert_up model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l45 lab=invert_stack}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l46 lab=data_b}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l47 lab=D}
C {devices/lab_pin.sym} 1220 -40 0 0 {name=l48 lab=VDD}
T {8 in series with 16: the 6 of the inverter it replaced} 1260 -60 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 160 0 0 {name=Ninvert_down model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 130 0 0 {name=l49 lab=data_b}
C {devices/lab_pin.sym} 20 190 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 160 0 0 {name=l51 lab=D}
C {devices/lab_pin.sym} 20 160 0 0 {name=l52 lab=VSS}
T {one stage, as the pass gate} 60 140 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 400 160 0 0 {name=Ninvert_term_down model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l53 lab=data_b}
C {devices/lab_pin.sym} 420 190 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 380 160 0 0 {name=l55 lab=TERM}
C {devices/lab_pin.sym} 420 160 0 0 {name=l56 lab=VSS}
T {holds data_b low in read mode; static} 460 140 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 800 160 0 0 {name=Npass_n model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 820 130 0 0 {name=l57 lab=data_d}
C {devices/lab_pin.sym} 820 190 0 0 {name=l58 lab=D}
C {devices/lab_pin.sym} 780 160 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 820 160 0 0 {name=l60 lab=VSS}
T {complement side: a pass gate, always on,} 860 140 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1200 160 0 0 {name=Npass_p model=pmos_slvt nfin=6}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l61 lab=D}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l62 lab=data_d}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l64 lab=VDD}
T {a stage of delay that matches the NOR} 1260 140 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 360 0 0 {name=Nup_enable model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 20 330 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 390 0 0 {name=l66 lab=up_stack}
C {devices/lab_pin.sym} -20 360 0 0 {name=l67 lab=enable_up_b}
C {devices/lab_pin.sym} 20 360 0 0 {name=l68 lab=VDD}
T {NOR: UP = TERM or (D and EN); enable's PMOS at 16} 60 340 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 400 360 0 0 {name=Nup_data model=pmos_slvt nfin='up_rise'}
C {devices/lab_pin.sym} 420 330 0 0 {name=l69 lab=up_stack}
C {devices/lab_pin.sym} 420 390 0 0 {name=l70 lab=UP}
C {devices/lab_pin.sym} 380 360 0 0 {name=l71 lab=data_b}
C {devices/lab_pin.sym} 420 360 0 0 {name=l72 lab=VDD}
T {up_rise, 2 (pin): no earlier than DN's fall (at 16, both arrays on 4.6 ps at tt); its small drain speeds UP's fall} 460 340 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 800 360 0 0 {name=Nup_data_down model=nmos_slvt nfin='up_fall'}
C {devices/lab_pin.sym} 820 330 0 0 {name=l73 lab=UP}
C {devices/lab_pin.sym} 820 390 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 780 360 0 0 {name=l75 lab=data_b}
C {devices/lab_pin.sym} 820 360 0 0 {name=l76 lab=VSS}
T {up_fall, 8 (pin): turns the pull-up off fast} 860 340 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1200 360 0 0 {name=Nup_enable_down model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l77 lab=UP}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l79 lab=enable_up_b}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l80 lab=VSS}
T {8: holds UP low in off mode; static} 1260 340 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 560 0 0 {name=Ndown_enable model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 20 530 0 0 {name=l81 lab=down_term_stack}
C {devices/lab_pin.sym} 20 590 0 0 {name=l82 lab=down_stack}
C {devices/lab_pin.sym} -20 560 0 0 {name=l83 lab=enable_dn_b}
C {devices/lab_pin.sym} 20 560 0 0 {name=l84 lab=VDD}
T {NOR: DN = not D and EN and not TERM; enable's PMOS at 16} 60 540 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 400 560 0 0 {name=Ndown_data model=pmos_slvt nfin='down_rise'}
C {devices/lab_pin.sym} 420 530 0 0 {name=l85 lab=down_stack}
C {devices/lab_pin.sym} 420 590 0 0 {name=l86 lab=DN}
C {devices/lab_pin.sym} 380 560 0 0 {name=l87 lab=data_d}
C {devices/lab_pin.sym} 420 560 0 0 {name=l88 lab=VDD}
T {down_rise, 16 (pin): the slow pull-down turn-on starts at once} 460 540 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 800 560 0 0 {name=Ndown_data_down model=nmos_slvt nfin='down_fall'}
C {devices/lab_pin.sym} 820 530 0 0 {name=l89 lab=DN}
C {devices/lab_pin.sym} 820 590 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 780 560 0 0 {name=l91 lab=data_d}
C {devices/lab_pin.sym} 820 560 0 0 {name=l92 lab=VSS}
T {down_fall, 4 (pin): the pull-down lets go about 4 ps later, the pad's rise with it} 860 540 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1200 560 0 0 {name=Ndown_enable_down model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l93 lab=DN}
C {devices/lab_pin.sym} 1220 590 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l95 lab=enable_dn_b}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l96 lab=VSS}
T {8: holds DN low in read and off mode; static} 1260 540 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 700 0 0 {name=Ndown_term model=pmos_slvt nfin=32}
C {devices/lab_pin.sym} 20 670 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 20 730 0 0 {name=l122 lab=down_term_stack}
C {devices/lab_pin.sym} -20 700 0 0 {name=l123 lab=TERM}
C {devices/lab_pin.sym} 20 700 0 0 {name=l124 lab=VDD}
T {TERM in DN's NOR itself, on the rail side; 32: static, wide so that DN's rise costs little} 60 680 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 400 700 0 0 {name=Ndown_term_down model=nmos_slvt nfin=8}
C {devices/lab_pin.sym} 420 670 0 0 {name=l125 lab=DN}
C {devices/lab_pin.sym} 420 730 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 380 700 0 0 {name=l127 lab=TERM}
C {devices/lab_pin.sym} 420 700 0 0 {name=l128 lab=VSS}
T {8, as the enable's: DN falls one stage after TERM rises, before UP (two stages) can rise} 460 680 0 0 0.12 0.12 {}
T {Wire loads} -300 800 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=Cw_term_b value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l97 lab=term_b}
C {devices/lab_pin.sym} 0 930 0 0 {name=l98 lab=VSS}
C {devices/capa.sym} 150 900 0 0 {name=Cw_enable_up_b value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 150 870 0 0 {name=l99 lab=enable_up_b}
C {devices/lab_pin.sym} 150 930 0 0 {name=l100 lab=VSS}
C {devices/capa.sym} 300 900 0 0 {name=Cw_enable_up_stack value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l101 lab=enable_up_stack}
C {devices/lab_pin.sym} 300 930 0 0 {name=l102 lab=VSS}
C {devices/capa.sym} 450 900 0 0 {name=Cw_enable_dn_b value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 450 870 0 0 {name=l103 lab=enable_dn_b}
C {devices/lab_pin.sym} 450 930 0 0 {name=l104 lab=VSS}
C {devices/capa.sym} 600 900 0 0 {name=Cw_enable_dn_stack value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l105 lab=enable_dn_stack}
C {devices/lab_pin.sym} 600 930 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 750 900 0 0 {name=Cw_invert_stack value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 750 870 0 0 {name=l107 lab=invert_stack}
C {devices/lab_pin.sym} 750 930 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 900 900 0 0 {name=Cw_data_b value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 900 870 0 0 {name=l109 lab=data_b}
C {devices/lab_pin.sym} 900 930 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 1050 900 0 0 {name=Cw_data_d value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1050 870 0 0 {name=l111 lab=data_d}
C {devices/lab_pin.sym} 1050 930 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 1200 900 0 0 {name=Cw_up_stack value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l113 lab=up_stack}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 1350 900 0 0 {name=Cw_down_stack value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1350 870 0 0 {name=l115 lab=down_stack}
C {devices/lab_pin.sym} 1350 930 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 1500 900 0 0 {name=Cw_up value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l117 lab=UP}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 1650 900 0 0 {name=Cw_dn value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1650 870 0 0 {name=l119 lab=DN}
C {devices/lab_pin.sym} 1650 930 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 1800 900 0 0 {name=Cw_down_term_stack value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l129 lab=down_term_stack}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l130 lab=VSS}
