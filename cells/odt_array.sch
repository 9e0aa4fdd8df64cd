v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary PMOS termination to VDD: leg k is u*2^k fins in series with 10k/(u*2^k), so every fin carries the same 10 kohm} -300 -760 0 0 0.25 0.25 {}
T {The resistor takes about 55 % of the drop at VDD/2, so the PMOS stays in triode down to a pad at 0.30 V} -300 -720 0 0 0.2 0.2 {}
T {C0 is the half-LSB (dither) leg. Leg k is on when EN and Ck are both high; EN is held high in read mode and carries the pull-up data in write mode} -300 -690 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=C0}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=C1}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=C2}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=C3}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=C4}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=C5}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=C6}
T {Leg 0} 0 -620 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -540 0 0 {name=Nup_enable0 model=pmos_lvt nfin='max(1,u*1/4)'}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l3 lab=gate0}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l4 lab=VDD}
T {fins = leg/4: EN is the write driver's pull-up data, and this device turns the leg off within a few ps} 60 -560 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 300 -540 0 0 {name=Nup_code0 model=pmos_lvt nfin='max(1,u*1/16)'}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l6 lab=C0}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l7 lab=gate0}
C {devices/lab_pin.sym} 320 -540 0 0 {name=l8 lab=VDD}
T {leg/16, at least 1: only holds the gate high while Ck is low} 360 -560 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 -420 0 0 {name=Ndown_code0 model=nmos_lvt nfin='max(1,u*1/16)'}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l9 lab=gate0}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l10 lab=C0}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l11 lab=stack0}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l12 lab=VSS}
T {NAND stack, leg/16: its slow pull-down sets the pad's rising edge, 12 to 16 ps} 60 -440 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 -320 0 0 {name=Ndown_enable0 model=nmos_lvt nfin='max(1,u*1/16)'}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l13 lab=stack0}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l16 lab=VSS}
T {lower device of the stack} 60 -340 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 0 -180 0 0 {name=Nleg0 model=pmos_slvt nfin=u}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l18 lab=gate0}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l19 lab=drain0}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l20 lab=VDD}
T {u fins, slvt: with lvt the replica needs 124 fins at ss_hot} 60 -200 0 0 0.12 0.12 {}
C {devices/res.sym} 300 -60 0 0 {name=Rleg0 value='10k/(u)*res_scale' m=1}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l21 lab=drain0}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l22 lab=PAD}
T {10 kohm a fin: with 12 kohm the replica needs 124 to 133 fins at ss_hot} 320 -80 0 0 0.12 0.12 {}
T {Leg 1} 600 -620 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 -540 0 0 {name=Nup_enable1 model=pmos_lvt nfin='max(1,u*2/4)'}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 580 -540 0 0 {name=l24 lab=EN}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l25 lab=gate1}
C {devices/lab_pin.sym} 620 -540 0 0 {name=l26 lab=VDD}
T {fins = leg/4: EN is the write driver's pull-up data, and this device turns the leg off within a few ps} 660 -560 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 900 -540 0 0 {name=Nup_code1 model=pmos_lvt nfin='max(1,u*2/16)'}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 880 -540 0 0 {name=l28 lab=C1}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l29 lab=gate1}
C {devices/lab_pin.sym} 920 -540 0 0 {name=l30 lab=VDD}
T {leg/16, at least 1: only holds the gate high while Ck is low} 960 -560 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 600 -420 0 0 {name=Ndown_code1 model=nmos_lvt nfin='max(1,u*2/16)'}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l31 lab=gate1}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l32 lab=C1}
C {devices/lab_pin.sym} 620 -390 0 0 {name=l33 lab=stack1}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l34 lab=VSS}
T {NAND stack, leg/16: its slow pull-down sets the pad's rising edge, 12 to 16 ps} 660 -440 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 600 -320 0 0 {name=Ndown_enable1 model=nmos_lvt nfin='max(1,u*2/16)'}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l35 lab=stack1}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l36 lab=EN}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l38 lab=VSS}
T {lower device of the stack} 660 -340 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 600 -180 0 0 {name=Nleg1 model=pmos_slvt nfin='u*2'}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l40 lab=gate1}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l41 lab=drain1}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l42 lab=VDD}
T {u*2 fins, slvt: with lvt the replica needs 124 fins at ss_hot} 660 -200 0 0 0.12 0.12 {}
C {devices/res.sym} 900 -60 0 0 {name=Rleg1 value='10k/(u*2)*res_scale' m=1}
C {devices/lab_pin.sym} 900 -90 0 0 {name=l43 lab=drain1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l44 lab=PAD}
T {10 kohm a fin: with 12 kohm the replica needs 124 to 133 fins at ss_hot} 920 -80 0 0 0.12 0.12 {}
T {Leg 2} 1200 -620 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 -540 0 0 {name=Nup_enable2 model=pmos_lvt nfin='max(1,u*4/4)'}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l46 lab=EN}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l47 lab=gate2}
C {devices/lab_pin.sym} 1220 -540 0 0 {name=l48 lab=VDD}
T {fins = leg/4: EN is the write driver's pull-up data, and this device turns the leg off within a few ps} 1260 -560 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1500 -540 0 0 {name=Nup_code2 model=pmos_lvt nfin='max(1,u*4/16)'}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1480 -540 0 0 {name=l50 lab=C2}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=l51 lab=gate2}
C {devices/lab_pin.sym} 1520 -540 0 0 {name=l52 lab=VDD}
T {leg/16, at least 1: only holds the gate high while Ck is low} 1560 -560 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1200 -420 0 0 {name=Ndown_code2 model=nmos_lvt nfin='max(1,u*4/16)'}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l53 lab=gate2}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l54 lab=C2}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l55 lab=stack2}
C {devices/lab_pin.sym} 1220 -420 0 0 {name=l56 lab=VSS}
T {NAND stack, leg/16: its slow pull-down sets the pad's rising edge, 12 to 16 ps} 1260 -440 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1200 -320 0 0 {name=Ndown_enable2 model=nmos_lvt nfin='max(1,u*4/16)'}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l57 lab=stack2}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l58 lab=EN}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l60 lab=VSS}
T {lower device of the stack} 1260 -340 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1200 -180 0 0 {name=Nleg2 model=pmos_slvt nfin='u*4'}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l62 lab=gate2}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l63 lab=drain2}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l64 lab=VDD}
T {u*4 fins, slvt: with lvt the replica needs 124 fins at ss_hot} 1260 -200 0 0 0.12 0.12 {}
C {devices/res.sym} 1500 -60 0 0 {name=Rleg2 value='10k/(u*4)*res_scale' m=1}
C {devices/lab_pin.sym} 1500 -90 0 0 {name=l65 lab=drain2}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l66 lab=PAD}
T {10 kohm a fin: with 12 kohm the replica needs 124 to 133 fins at ss_hot} 1520 -80 0 0 0.12 0.12 {}
T {Leg 3} 1800 -620 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1800 -540 0 0 {name=Nup_enable3 model=pmos_lvt nfin='max(1,u*8/4)'}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1780 -540 0 0 {name=l68 lab=EN}
C {devices/lab_pin.sym} 1820 -510 0 0 {name=l69 lab=gate3}
C {devices/lab_pin.sym} 1820 -540 0 0 {name=l70 lab=VDD}
T {fins = leg/4: EN is the write driver's pull-up data, and this device turns the leg off within a few ps} 1860 -560 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 2100 -540 0 0 {name=Nup_code3 model=pmos_lvt nfin='max(1,u*8/16)'}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2080 -540 0 0 {name=l72 lab=C3}
C {devices/lab_pin.sym} 2120 -510 0 0 {name=l73 lab=gate3}
C {devices/lab_pin.sym} 2120 -540 0 0 {name=l74 lab=VDD}
T {leg/16, at least 1: only holds the gate high while Ck is low} 2160 -560 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1800 -420 0 0 {name=Ndown_code3 model=nmos_lvt nfin='max(1,u*8/16)'}
C {devices/lab_pin.sym} 1820 -450 0 0 {name=l75 lab=gate3}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l76 lab=C3}
C {devices/lab_pin.sym} 1820 -390 0 0 {name=l77 lab=stack3}
C {devices/lab_pin.sym} 1820 -420 0 0 {name=l78 lab=VSS}
T {NAND stack, leg/16: its slow pull-down sets the pad's rising edge, 12 to 16 ps} 1860 -440 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1800 -320 0 0 {name=Ndown_enable3 model=nmos_lvt nfin='max(1,u*8/16)'}
C {devices/lab_pin.sym} 1820 -350 0 0 {name=l79 lab=stack3}
C {devices/lab_pin.sym} 1780 -320 0 0 {name=l80 lab=EN}
C {devices/lab_pin.sym} 1820 -290 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1820 -320 0 0 {name=l82 lab=VSS}
T {lower device of the stack} 1860 -340 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1800 -180 0 0 {name=Nleg3 model=pmos_slvt nfin='u*8'}
C {devices/lab_pin.sym} 1820 -210 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l84 lab=gate3}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l85 lab=drain3}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l86 lab=VDD}
T {u*8 fins, slvt: with lvt the replica needs 124 fins at ss_hot} 1860 -200 0 0 0.12 0.12 {}
C {devices/res.sym} 2100 -60 0 0 {name=Rleg3 value='10k/(u*8)*res_scale' m=1}
C {devices/lab_pin.sym} 2100 -90 0 0 {name=l87 lab=drain3}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l88 lab=PAD}
T {10 kohm a fin: with 12 kohm the replica needs 124 to 133 fins at ss_hot} 2120 -80 0 0 0.12 0.12 {}
T {Leg 4} 2400 -620 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2400 -540 0 0 {name=Nup_enable4 model=pmos_lvt nfin='max(1,u*16/4)'}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2380 -540 0 0 {name=l90 lab=EN}
C {devices/lab_pin.sym} 2420 -510 0 0 {name=l91 lab=gate4}
C {devices/lab_pin.sym} 2420 -540 0 0 {name=l92 lab=VDD}
T {fins = leg/4: EN is the write driver's pull-up data, and this device turns the leg off within a few ps} 2460 -560 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 2700 -540 0 0 {name=Nup_code4 model=pmos_lvt nfin='max(1,u*16/16)'}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2680 -540 0 0 {name=l94 lab=C4}
C {devices/lab_pin.sym} 2720 -510 0 0 {name=l95 lab=gate4}
C {devices/lab_pin.sym} 2720 -540 0 0 {name=l96 lab=VDD}
T {leg/16, at least 1: only holds the gate high while Ck is low} 2760 -560 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 2400 -420 0 0 {name=Ndown_code4 model=nmos_lvt nfin='max(1,u*16/16)'}
C {devices/lab_pin.sym} 2420 -450 0 0 {name=l97 lab=gate4}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l98 lab=C4}
C {devices/lab_pin.sym} 2420 -390 0 0 {name=l99 lab=stack4}
C {devices/lab_pin.sym} 2420 -420 0 0 {name=l100 lab=VSS}
T {NAND stack, leg/16: its slow pull-down sets the pad's rising edge, 12 to 16 ps} 2460 -440 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 2400 -320 0 0 {name=Ndown_enable4 model=nmos_lvt nfin='max(1,u*16/16)'}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l101 lab=stack4}
C {devices/lab_pin.sym} 2380 -320 0 0 {name=l102 lab=EN}
C {devices/lab_pin.sym} 2420 -290 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l104 lab=VSS}
T {lower device of the stack} 2460 -340 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 2400 -180 0 0 {name=Nleg4 model=pmos_slvt nfin='u*16'}
C {devices/lab_pin.sym} 2420 -210 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2380 -180 0 0 {name=l106 lab=gate4}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=l107 lab=drain4}
C {devices/lab_pin.sym} 2420 -180 0 0 {name=l108 lab=VDD}
T {u*16 fins, slvt: with lvt the replica needs 124 fins at ss_hot} 2460 -200 0 0 0.12 0.12 {}
C {devices/res.sym} 2700 -60 0 0 {name=Rleg4 value='10k/(u*16)*res_scale' m=1}
C {devices/lab_pin.sym} 2700 -90 0 0 {name=l109 lab=drain4}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l110 lab=PAD}
T {10 kohm a fin: with 12 kohm the replica needs 124 to 133 fins at ss_hot} 2720 -80 0 0 0.12 0.12 {}
T {Leg 5} 3000 -620 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3000 -540 0 0 {name=Nup_enable5 model=pmos_lvt nfin='max(1,u*32/4)'}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2980 -540 0 0 {name=l112 lab=EN}
C {devices/lab_pin.sym} 3020 -510 0 0 {name=l113 lab=gate5}
C {devices/lab_pin.sym} 3020 -540 0 0 {name=l114 lab=VDD}
T {fins = leg/4: EN is the write driver's pull-up data, and this device turns the leg off within a few ps} 3060 -560 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 3300 -540 0 0 {name=Nup_code5 model=pmos_lvt nfin='max(1,u*32/16)'}
C {devices/lab_pin.sym} 3320 -570 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 3280 -540 0 0 {name=l116 lab=C5}
C {devices/lab_pin.sym} 3320 -510 0 0 {name=l117 lab=gate5}
C {devices/lab_pin.sym} 3320 -540 0 0 {name=l118 lab=VDD}
T {leg/16, at least 1: only holds the gate high while Ck is low} 3360 -560 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 3000 -420 0 0 {name=Ndown_code5 model=nmos_lvt nfin='max(1,u*32/16)'}
C {devices/lab_pin.sym} 3020 -450 0 0 {name=l119 lab=gate5}
C {devices/lab_pin.sym} 2980 -420 0 0 {name=l120 lab=C5}
C {devices/lab_pin.sym} 3020 -390 0 0 {name=l121 lab=stack5}
C {devices/lab_pin.sym} 3020 -420 0 0 {name=l122 lab=VSS}
T {NAND stack, leg/16: its slow pull-down sets the pad's rising edge, 12 to 16 ps} 3060 -440 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 3000 -320 0 0 {name=Ndown_enable5 model=nmos_lvt nfin='max(1,u*32/16)'}
C {devices/lab_pin.sym} 3020 -350 0 0 {name=l123 lab=stack5}
C {devices/lab_pin.sym} 2980 -320 0 0 {name=l124 lab=EN}
C {devices/lab_pin.sym} 3020 -290 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 3020 -320 0 0 {name=l126 lab=VSS}
T {lower device of the stack} 3060 -340 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 3000 -180 0 0 {name=Nleg5 model=pmos_slvt nfin='u*32'}
C {devices/lab_pin.sym} 3020 -210 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 2980 -180 0 0 {name=l128 lab=gate5}
C {devices/lab_pin.sym} 3020 -150 0 0 {name=l129 lab=drain5}
C {devices/lab_pin.sym} 3020 -180 0 0 {name=l130 lab=VDD}
T {u*32 fins, slvt: with lvt the replica needs 124 fins at ss_hot} 3060 -200 0 0 0.12 0.12 {}
C {devices/res.sym} 3300 -60 0 0 {name=Rleg5 value='10k/(u*32)*res_scale' m=1}
C {devices/lab_pin.sym} 3300 -90 0 0 {name=l131 lab=drain5}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l132 lab=PAD}
T {10 kohm a fin: with 12 kohm the replica needs 124 to 133 fins at ss_hot} 3320 -80 0 0 0.12 0.12 {}
T {Leg 6} 3600 -620 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3600 -540 0 0 {name=Nup_enable6 model=pmos_lvt nfin='max(1,u*64/4)'}
C {devices/lab_pin.sym} 3620 -570 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 3580 -540 0 0 {name=l134 lab=EN}
C {devices/lab_pin.sym} 3620 -510 0 0 {name=l135 lab=gate6}
C {devices/lab_pin.sym} 3620 -540 0 0 {name=l136 lab=VDD}
T {fins = leg/4: EN is the write driver's pull-up data, and this device turns the leg off within a few ps} 3660 -560 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 3900 -540 0 0 {name=Nup_code6 model=pmos_lvt nfin='max(1,u*64/16)'}
C {devices/lab_pin.sym} 3920 -570 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 3880 -540 0 0 {name=l138 lab=C6}
C {devices/lab_pin.sym} 3920 -510 0 0 {name=l139 lab=gate6}
C {devices/lab_pin.sym} 3920 -540 0 0 {name=l140 lab=VDD}
T {leg/16, at least 1: only holds the gate high while Ck is low} 3960 -560 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 3600 -420 0 0 {name=Ndown_code6 model=nmos_lvt nfin='max(1,u*64/16)'}
C {devices/lab_pin.sym} 3620 -450 0 0 {name=l141 lab=gate6}
C {devices/lab_pin.sym} 3580 -420 0 0 {name=l142 lab=C6}
C {devices/lab_pin.sym} 3620 -390 0 0 {name=l143 lab=stack6}
C {devices/lab_pin.sym} 3620 -420 0 0 {name=l144 lab=VSS}
T {NAND stack, leg/16: its slow pull-down sets the pad's rising edge, 12 to 16 ps} 3660 -440 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 3600 -320 0 0 {name=Ndown_enable6 model=nmos_lvt nfin='max(1,u*64/16)'}
C {devices/lab_pin.sym} 3620 -350 0 0 {name=l145 lab=stack6}
C {devices/lab_pin.sym} 3580 -320 0 0 {name=l146 lab=EN}
C {devices/lab_pin.sym} 3620 -290 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 3620 -320 0 0 {name=l148 lab=VSS}
T {lower device of the stack} 3660 -340 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 3600 -180 0 0 {name=Nleg6 model=pmos_slvt nfin='u*64'}
C {devices/lab_pin.sym} 3620 -210 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 3580 -180 0 0 {name=l150 lab=gate6}
C {devices/lab_pin.sym} 3620 -150 0 0 {name=l151 lab=drain6}
C {devices/lab_pin.sym} 3620 -180 0 0 {name=l152 lab=VDD}
T {u*64 fins, slvt: with lvt the replica needs 124 fins at ss_hot} 3660 -200 0 0 0.12 0.12 {}
C {devices/res.sym} 3900 -60 0 0 {name=Rleg6 value='10k/(u*64)*res_scale' m=1}
C {devices/lab_pin.sym} 3900 -90 0 0 {name=l153 lab=drain6}
C {devices/lab_pin.sym} 3900 -30 0 0 {name=l154 lab=PAD}
T {10 kohm a fin: with 12 kohm the replica needs 124 to 133 fins at ss_hot} 3920 -80 0 0 0.12 0.12 {}
T {Wire loads} -300 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 180 0 0 {name=Cw_gate0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 150 0 0 {name=l155 lab=gate0}
C {devices/lab_pin.sym} 0 210 0 0 {name=l156 lab=VSS}
C {devices/capa.sym} 150 180 0 0 {name=Cw_stack0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 150 150 0 0 {name=l157 lab=stack0}
C {devices/lab_pin.sym} 150 210 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 300 180 0 0 {name=Cw_drain0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 150 0 0 {name=l159 lab=drain0}
C {devices/lab_pin.sym} 300 210 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 600 180 0 0 {name=Cw_gate1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 150 0 0 {name=l161 lab=gate1}
C {devices/lab_pin.sym} 600 210 0 0 {name=l162 lab=VSS}
C {devices/capa.sym} 750 180 0 0 {name=Cw_stack1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 750 150 0 0 {name=l163 lab=stack1}
C {devices/lab_pin.sym} 750 210 0 0 {name=l164 lab=VSS}
C {devices/capa.sym} 900 180 0 0 {name=Cw_drain1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 900 150 0 0 {name=l165 lab=drain1}
C {devices/lab_pin.sym} 900 210 0 0 {name=l166 lab=VSS}
C {devices/capa.sym} 1200 180 0 0 {name=Cw_gate2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l167 lab=gate2}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l168 lab=VSS}
C {devices/capa.sym} 1350 180 0 0 {name=Cw_stack2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1350 150 0 0 {name=l169 lab=stack2}
C {devices/lab_pin.sym} 1350 210 0 0 {name=l170 lab=VSS}
C {devices/capa.sym} 1500 180 0 0 {name=Cw_drain2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1500 150 0 0 {name=l171 lab=drain2}
C {devices/lab_pin.sym} 1500 210 0 0 {name=l172 lab=VSS}
C {devices/capa.sym} 1800 180 0 0 {name=Cw_gate3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1800 150 0 0 {name=l173 lab=gate3}
C {devices/lab_pin.sym} 1800 210 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 1950 180 0 0 {name=Cw_stack3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1950 150 0 0 {name=l175 lab=stack3}
C {devices/lab_pin.sym} 1950 210 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 2100 180 0 0 {name=Cw_drain3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2100 150 0 0 {name=l177 lab=drain3}
C {devices/lab_pin.sym} 2100 210 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 2400 180 0 0 {name=Cw_gate4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2400 150 0 0 {name=l179 lab=gate4}
C {devices/lab_pin.sym} 2400 210 0 0 {name=l180 lab=VSS}
C {devices/capa.sym} 2550 180 0 0 {name=Cw_stack4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2550 150 0 0 {name=l181 lab=stack4}
C {devices/lab_pin.sym} 2550 210 0 0 {name=l182 lab=VSS}
C {devices/capa.sym} 2700 180 0 0 {name=Cw_drain4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2700 150 0 0 {name=l183 lab=drain4}
C {devices/lab_pin.sym} 2700 210 0 0 {name=l184 lab=VSS}
C {devices/capa.sym} 3000 180 0 0 {name=Cw_gate5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3000 150 0 0 {name=l185 lab=gate5}
C {devices/lab_pin.sym} 3000 210 0 0 {name=l186 lab=VSS}
C {devices/capa.sym} 3150 180 0 0 {name=Cw_stack5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3150 150 0 0 {name=l187 lab=stack5}
C {devices/lab_pin.sym} 3150 210 0 0 {name=l188 lab=VSS}
C {devices/capa.sym} 3300 180 0 0 {name=Cw_drain5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3300 150 0 0 {name=l189 lab=drain5}
C {devices/lab_pin.sym} 3300 210 0 0 {name=l190 lab=VSS}
C {devices/capa.sym} 3600 180 0 0 {name=Cw_gate6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3600 150 0 0 {name=l191 lab=gate6}
C {devices/lab_pin.sym} 3600 210 0 0 {name=l192 lab=VSS}
C {devices/capa.sym} 3750 180 0 0 {name=Cw_stack6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3750 150 0 0 {name=l193 lab=stack6}
C {devices/lab_pin.sym} 3750 210 0 0 {name=l194 lab=VSS}
C {devices/capa.sym} 3900 180 0 0 {name=Cw_drain6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3900 150 0 0 {name=l195 lab=drain6}
C {devices/lab_pin.sym} 3900 210 0 0 {name=l196 lab=VSS}
C {devices/capa.sym} -300 180 0 0 {name=Cw_pad value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} -300 150 0 0 {name=l197 lab=PAD}
C {devices/lab_pin.sym} -300 210 0 0 {name=l198 lab=VSS}
