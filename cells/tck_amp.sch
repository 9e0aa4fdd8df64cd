v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmit clock receiver: the 6 GHz TCK pair (small swing about VDD/2) to rail-to-rail CK, CKB; EN low parks CK low, CKB high} -300 -490 0 0 0.25 0.25 {}
T {Inverters biased by the input's own common mode (no bias current); cross-coupled keepers after each of the two} -300 -460 0 0 0.2 0.2 {}
T {first stages keep the legs complementary, so a common trip error leaves the duty cycle. EN low opens the first} -300 -430 0 0 0.2 0.2 {}
T {stage's rails, so nothing conducts, and forces the first keepers.} -300 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=TCK_T}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=TCK_C}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=CK}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=CKB}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
T {Enable: EN low cuts the input stage's rails and forces the keepers to CK low, CKB high} 0 480 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 580 0 0 {name=Nen_p model=pmos_lvt nfin=2}
T {2 fins: static} 60 570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 550 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 580 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 610 0 0 {name=l3 lab=disable}
C {devices/lab_pin.sym} 20 580 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 500 580 0 0 {name=Nen_n model=nmos_lvt nfin=2}
T {2 fins: static} 560 570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 550 0 0 {name=l5 lab=disable}
C {devices/lab_pin.sym} 480 580 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 520 610 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 520 580 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 1000 580 0 0 {name=Nheader model=pmos_lvt nfin=32}
T {32 fins: both input inverters' pull-up current, small drop} 1060 570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 980 580 0 0 {name=l10 lab=disable}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l11 lab=rail_up}
C {devices/lab_pin.sym} 1020 580 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 1500 580 0 0 {name=Nfooter model=nmos_lvt nfin=32}
T {32 fins: as the header, for the pull-downs} 1560 570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l13 lab=rail_down}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 1520 610 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1520 580 0 0 {name=l16 lab=VSS}
C {asap7/nfet.sym} 2000 580 0 0 {name=Nforce_ck model=nmos_lvt nfin=2}
T {2 fins: x_ck low when disabled, CK parks low} 2060 570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l17 lab=x_ck}
C {devices/lab_pin.sym} 1980 580 0 0 {name=l18 lab=disable}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2020 580 0 0 {name=l20 lab=VSS}
C {asap7/pfet.sym} 2500 580 0 0 {name=Nforce_ckb model=pmos_lvt nfin=2}
T {2 fins: x_ckb high when disabled, CKB parks high} 2560 570 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2520 550 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 2480 580 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 2520 610 0 0 {name=l23 lab=x_ckb}
C {devices/lab_pin.sym} 2520 580 0 0 {name=l24 lab=VDD}
T {Input inverters, self-referenced at mid-rail: CK's leg takes TCK_C, CKB's leg TCK_T (three inversions to the outputs)} 0 800 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 900 0 0 {name=Nin_ck_p model=pmos_lvt nfin=10}
T {10 fins: gain at mid-rail; trip near VDD/2 with the NMOS} 60 890 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l25 lab=rail_up}
C {devices/lab_pin.sym} -20 900 0 0 {name=l26 lab=TCK_C}
C {devices/lab_pin.sym} 20 930 0 0 {name=l27 lab=x_ck}
C {devices/lab_pin.sym} 20 900 0 0 {name=l28 lab=VDD}
C {asap7/nfet.sym} 500 900 0 0 {name=Nin_ck_n model=nmos_lvt nfin=8}
T {8 fins: NMOS a little stronger a fin} 560 890 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 870 0 0 {name=l29 lab=x_ck}
C {devices/lab_pin.sym} 480 900 0 0 {name=l30 lab=TCK_C}
C {devices/lab_pin.sym} 520 930 0 0 {name=l31 lab=rail_down}
C {devices/lab_pin.sym} 520 900 0 0 {name=l32 lab=VSS}
C {asap7/pfet.sym} 1000 900 0 0 {name=Nin_ckb_p model=pmos_lvt nfin=10}
T {10 fins: matches the CK leg} 1060 890 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l33 lab=rail_up}
C {devices/lab_pin.sym} 980 900 0 0 {name=l34 lab=TCK_T}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l35 lab=x_ckb}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l36 lab=VDD}
C {asap7/nfet.sym} 1500 900 0 0 {name=Nin_ckb_n model=nmos_lvt nfin=8}
T {8 fins: matches the CK leg} 1560 890 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l37 lab=x_ckb}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l38 lab=TCK_T}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l39 lab=rail_down}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l40 lab=VSS}
T {Keepers on the input inverters' outputs: pull a common trip error out of the duty cycle} 0 1120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1220 0 0 {name=Nkeep1_ck_p model=pmos_lvt nfin=3}
T {3 fins: a third of the input inverter} 60 1210 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l42 lab=x_ck}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l43 lab=x_ckb}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l44 lab=VDD}
C {asap7/nfet.sym} 500 1220 0 0 {name=Nkeep1_ck_n model=nmos_lvt nfin=3}
T {3 fins: as its PMOS} 560 1210 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 1190 0 0 {name=l45 lab=x_ckb}
C {devices/lab_pin.sym} 480 1220 0 0 {name=l46 lab=x_ck}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 1220 0 0 {name=l48 lab=VSS}
C {asap7/pfet.sym} 1000 1220 0 0 {name=Nkeep1_ckb_p model=pmos_lvt nfin=3}
T {3 fins: matches the other side} 1060 1210 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1020 1190 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 980 1220 0 0 {name=l50 lab=x_ckb}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l51 lab=x_ck}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l52 lab=VDD}
C {asap7/nfet.sym} 1500 1220 0 0 {name=Nkeep1_ckb_n model=nmos_lvt nfin=3}
T {3 fins: matches the other side} 1560 1210 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1520 1190 0 0 {name=l53 lab=x_ck}
C {devices/lab_pin.sym} 1480 1220 0 0 {name=l54 lab=x_ckb}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1520 1220 0 0 {name=l56 lab=VSS}
T {Second stage and its keepers} 0 1440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1540 0 0 {name=Nmid_ck_p model=pmos_lvt nfin=8}
T {8 fins: fan-out of about 3 to the output stage} 60 1530 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l58 lab=x_ck}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l59 lab=y_ck}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l60 lab=VDD}
C {asap7/nfet.sym} 500 1540 0 0 {name=Nmid_ck_n model=nmos_lvt nfin=7}
T {7 fins: trip near mid-rail} 560 1530 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 1510 0 0 {name=l61 lab=y_ck}
C {devices/lab_pin.sym} 480 1540 0 0 {name=l62 lab=x_ck}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 520 1540 0 0 {name=l64 lab=VSS}
C {asap7/pfet.sym} 1000 1540 0 0 {name=Nmid_ckb_p model=pmos_lvt nfin=8}
T {8 fins: matches the CK leg} 1060 1530 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1020 1510 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 980 1540 0 0 {name=l66 lab=x_ckb}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l67 lab=y_ckb}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l68 lab=VDD}
C {asap7/nfet.sym} 1500 1540 0 0 {name=Nmid_ckb_n model=nmos_lvt nfin=7}
T {7 fins: matches the CK leg} 1560 1530 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1520 1510 0 0 {name=l69 lab=y_ckb}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=l70 lab=x_ckb}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1520 1540 0 0 {name=l72 lab=VSS}
C {asap7/pfet.sym} 2000 1540 0 0 {name=Nkeep2_ck_p model=pmos_lvt nfin=2}
T {2 fins: holds CK and CKB complementary} 2060 1530 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2020 1510 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1980 1540 0 0 {name=l74 lab=y_ck}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l75 lab=y_ckb}
C {devices/lab_pin.sym} 2020 1540 0 0 {name=l76 lab=VDD}
C {asap7/nfet.sym} 2500 1540 0 0 {name=Nkeep2_ck_n model=nmos_lvt nfin=2}
T {2 fins: as its PMOS} 2560 1530 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2520 1510 0 0 {name=l77 lab=y_ckb}
C {devices/lab_pin.sym} 2480 1540 0 0 {name=l78 lab=y_ck}
C {devices/lab_pin.sym} 2520 1570 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2520 1540 0 0 {name=l80 lab=VSS}
C {asap7/pfet.sym} 0 1700 0 0 {name=Nkeep2_ckb_p model=pmos_lvt nfin=2}
T {2 fins: matches the other side} 60 1690 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l82 lab=y_ckb}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l83 lab=y_ck}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l84 lab=VDD}
C {asap7/nfet.sym} 500 1700 0 0 {name=Nkeep2_ckb_n model=nmos_lvt nfin=2}
T {2 fins: matches the other side} 560 1690 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l85 lab=y_ck}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l86 lab=y_ckb}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 520 1700 0 0 {name=l88 lab=VSS}
T {Outputs: each drives the serializer's 6 GHz gates (about 30 fins and the wire)} 0 1920 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2020 0 0 {name=Nout_ck_p model=pmos_lvt nfin=24}
T {24 fins: CK's edges 3.4 ps (20-80 %) at tt into the serializer} 60 2010 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -20 2020 0 0 {name=l90 lab=y_ck}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l91 lab=CK}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l92 lab=VDD}
C {asap7/nfet.sym} 500 2020 0 0 {name=Nout_ck_n model=nmos_lvt nfin=20}
T {20 fins: CK's fall as fast as its rise (3.3 ps)} 560 2010 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 520 1990 0 0 {name=l93 lab=CK}
C {devices/lab_pin.sym} 480 2020 0 0 {name=l94 lab=y_ck}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 520 2020 0 0 {name=l96 lab=VSS}
C {asap7/pfet.sym} 1000 2020 0 0 {name=Nout_ckb_p model=pmos_lvt nfin=24}
T {24 fins: matches CK} 1060 2010 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1020 1990 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 980 2020 0 0 {name=l98 lab=y_ckb}
C {devices/lab_pin.sym} 1020 2050 0 0 {name=l99 lab=CKB}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l100 lab=VDD}
C {asap7/nfet.sym} 1500 2020 0 0 {name=Nout_ckb_n model=nmos_lvt nfin=20}
T {20 fins: matches CK} 1560 2010 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1520 1990 0 0 {name=l101 lab=CKB}
C {devices/lab_pin.sym} 1480 2020 0 0 {name=l102 lab=y_ckb}
C {devices/lab_pin.sym} 1520 2050 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1520 2020 0 0 {name=l104 lab=VSS}
T {Wire loads} 0 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2340 0 0 {name=Cw_disable value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l105 lab=disable}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 100 2340 0 0 {name=Cw_rail_up value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 100 2310 0 0 {name=l107 lab=rail_up}
C {devices/lab_pin.sym} 100 2370 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 200 2340 0 0 {name=Cw_rail_down value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 200 2310 0 0 {name=l109 lab=rail_down}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 300 2340 0 0 {name=Cw_x_ck value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 2310 0 0 {name=l111 lab=x_ck}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 400 2340 0 0 {name=Cw_x_ckb value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 400 2310 0 0 {name=l113 lab=x_ckb}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 500 2340 0 0 {name=Cw_y_ck value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 500 2310 0 0 {name=l115 lab=y_ck}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 600 2340 0 0 {name=Cw_y_ckb value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 2310 0 0 {name=l117 lab=y_ckb}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 700 2340 0 0 {name=Cw_ck value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 700 2310 0 0 {name=l119 lab=CK}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 800 2340 0 0 {name=Cw_ckb value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 800 2310 0 0 {name=l121 lab=CKB}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l122 lab=VSS}
