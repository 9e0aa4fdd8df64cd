v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Read gate: GATE_T = MODE and not IN, an inverter, a NAND and three inverters, into the DQS receiver's EN, which gates its output stage} -300 -940 0 0 0.25 0.25 {}
T {IN is the gate timing serializer's OUT, the logic's gate stream in one-UI steps; MODE (read mode) is static over a read,} -300 -910 0 0 0.2 0.2 {}
T {and low holds GATE_T low. The stream is inverted: OUT low opens the gate, so a serializer parked high by its RST keeps it shut.} -300 -880 0 0 0.2 0.2 {}
T {The serializer's OUT changes 6.5 to 6.7 UI after the TX_CLK rise that launched its word, short of a whole UI by 0.3 to 0.5 UI;} -300 -850 0 0 0.2 0.2 {}
T {the five stages bring GATE_T near 7 UI after it (gate_timing bench): the same LVT CMOS stages follow it across corners.} -300 -820 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -640 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -400 -600 0 0 {name=p2 lab=MODE}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=GATE_T}
C {devices/iopin.sym} -400 -520 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VSS}
T {NAND of not IN and MODE} 0 -440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -340 0 0 {name=Nnand_in_p model=pmos_lvt nfin=2}
T {2 fins: in_b from the input inverter} 60 -360 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l2 lab=n0}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l3 lab=in_b}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l4 lab=VDD}
C {asap7/pfet.sym} 800 -340 0 0 {name=Nnand_mode_p model=pmos_lvt nfin=1}
T {1 fin: MODE is static} 860 -360 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 820 -310 0 0 {name=l6 lab=n0}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l7 lab=MODE}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 1600 -340 0 0 {name=Nnand_in_n model=nmos_lvt nfin=3}
T {3 fins: top of the stack, next to the output} 1660 -360 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l9 lab=n0}
C {devices/lab_pin.sym} 1620 -310 0 0 {name=l10 lab=nand_stack}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l11 lab=in_b}
C {devices/lab_pin.sym} 1620 -340 0 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 2400 -340 0 0 {name=Nnand_mode_n model=nmos_lvt nfin=4}
T {4 fins: MODE is static; the stack about as the PMOS} 2460 -360 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2420 -370 0 0 {name=l13 lab=nand_stack}
C {devices/lab_pin.sym} 2420 -310 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 2380 -340 0 0 {name=l15 lab=MODE}
C {devices/lab_pin.sym} 2420 -340 0 0 {name=l16 lab=VSS}
T {Input inverter; then a small inverter, a buffer and the output stage} 0 -240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -140 0 0 {name=Ndelay1_p model=pmos_lvt nfin=2}
T {2 fins: input inverter, a light load on OUT; fan-out 2.5 to the NAND} 60 -160 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l18 lab=in_b}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l19 lab=IN}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l20 lab=VDD}
C {asap7/nfet.sym} 800 -140 0 0 {name=Ndelay1_n model=nmos_lvt nfin=2}
T {1 fin: as its PMOS} 860 -160 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l21 lab=in_b}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l23 lab=IN}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l24 lab=VSS}
C {asap7/pfet.sym} 1600 -140 0 0 {name=Ndelay2_p model=pmos_lvt nfin=1}
T {1 fin: delay stage} 1660 -160 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1620 -110 0 0 {name=l26 lab=n2}
C {devices/lab_pin.sym} 1580 -140 0 0 {name=l27 lab=n0}
C {devices/lab_pin.sym} 1620 -140 0 0 {name=l28 lab=VDD}
C {asap7/nfet.sym} 2400 -140 0 0 {name=Ndelay2_n model=nmos_lvt nfin=1}
T {1 fin: as its PMOS} 2460 -160 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l29 lab=n2}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2380 -140 0 0 {name=l31 lab=n0}
C {devices/lab_pin.sym} 2420 -140 0 0 {name=l32 lab=VSS}
C {asap7/pfet.sym} 1600 60 0 0 {name=Nbuffer_p model=pmos_lvt nfin=3}
T {3 fins: fan-out 6 to the output stage} 1660 40 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l42 lab=n4}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l43 lab=n2}
C {devices/lab_pin.sym} 1620 60 0 0 {name=l44 lab=VDD}
C {asap7/nfet.sym} 2400 60 0 0 {name=Nbuffer_n model=nmos_lvt nfin=3}
T {3 fins: as its PMOS} 2460 40 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l45 lab=n4}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l47 lab=n2}
C {devices/lab_pin.sym} 2420 60 0 0 {name=l48 lab=VSS}
C {asap7/pfet.sym} 0 260 0 0 {name=Nout_p model=pmos_lvt nfin=10}
T {10 fins: the opening edge, 3 ps (20-80 %) into 0.7 fF of EN at tt; four times the load added 3 ps of delay} 60 240 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 290 0 0 {name=l50 lab=GATE_T}
C {devices/lab_pin.sym} -20 260 0 0 {name=l51 lab=n4}
C {devices/lab_pin.sym} 20 260 0 0 {name=l52 lab=VDD}
C {asap7/nfet.sym} 800 260 0 0 {name=Nout_n model=nmos_lvt nfin=8}
T {8 fins: the closing edge, as fast as the opening} 860 240 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 820 230 0 0 {name=l53 lab=GATE_T}
C {devices/lab_pin.sym} 820 290 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 780 260 0 0 {name=l55 lab=n4}
C {devices/lab_pin.sym} 820 260 0 0 {name=l56 lab=VSS}
T {Wire loads} -300 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 580 0 0 {name=Cw_n0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l57 lab=n0}
C {devices/lab_pin.sym} 0 610 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 150 580 0 0 {name=Cw_nand_stack value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 150 550 0 0 {name=l59 lab=nand_stack}
C {devices/lab_pin.sym} 150 610 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 300 580 0 0 {name=Cw_n1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 550 0 0 {name=l61 lab=in_b}
C {devices/lab_pin.sym} 300 610 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 450 580 0 0 {name=Cw_n2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 450 550 0 0 {name=l63 lab=n2}
C {devices/lab_pin.sym} 450 610 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 750 580 0 0 {name=Cw_n4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 750 550 0 0 {name=l67 lab=n4}
C {devices/lab_pin.sym} 750 610 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 900 580 0 0 {name=Cw_gate_t value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 900 550 0 0 {name=l69 lab=GATE_T}
C {devices/lab_pin.sym} 900 610 0 0 {name=l70 lab=VSS}
