v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static master-slave flop, falling edge: Q takes D when CK falls. Ratioed latches: each transmission gate overpowers an sram-VT keeper. RST high holds the master low and RST_N low the slave's QB high, so Q is low with CK resting either way (D must be low in reset). QB is the slave's own node.} 0 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=CKB}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=RST_N}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=QB}
C {devices/opin.sym} -200 140 0 0 {name=p7 lab=Q}
C {devices/iopin.sym} -200 180 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 220 0 0 {name=p9 lab=VSS}
T {Master latch, transparent while CK is high} 0 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Nmn model=nmos_lvt nfin=1}
T {1 fin: open while CK is high} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=m}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=D}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 0 0 0 0 {name=Nmp model=pmos_lvt nfin=1}
T {1 fin: passes a full high} 60 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=CKB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=m}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 0 100 0 0 {name=Nmr model=nmos_lvt nfin=1}
T {1 fin: static reset, beats the sram keeper; D is low in reset} 60 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=RST}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
C {asap7/pfet.sym} 0 200 0 0 {name=Nmk_p model=pmos_sram nfin=1}
T {sram 1 fin: weak keeper, 0.6 of an lvt fin} 60 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=mb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=m}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VDD}
C {asap7/nfet.sym} 0 300 0 0 {name=Nmk_n model=nmos_sram nfin=1}
T {sram 1 fin: weak keeper} 60 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=m}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=mb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
T {Master output} 700 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 -100 0 0 {name=Nmi_p model=pmos_lvt nfin=2}
T {2 fins: writes the slave through its gate, over the keeper} 760 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l22 lab=m}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l23 lab=mb}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l24 lab=VDD}
C {asap7/nfet.sym} 700 0 0 0 {name=Nmi_n model=nmos_lvt nfin=2}
T {2 fins: matches the pull-up} 760 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l25 lab=mb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l26 lab=m}
C {devices/lab_pin.sym} 720 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l28 lab=VSS}
T {Slave latch, transparent while CK is low; its node is QB} 1400 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 -100 0 0 {name=Nsn model=nmos_lvt nfin=1}
T {1 fin: open while CK is low} 1460 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l29 lab=QB}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l30 lab=CKB}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l31 lab=mb}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l32 lab=VSS}
C {asap7/pfet.sym} 1400 0 0 0 {name=Nsp model=pmos_lvt nfin=1}
T {1 fin: passes a full high} 1460 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l33 lab=mb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=CK}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l35 lab=QB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l36 lab=VDD}
C {asap7/pfet.sym} 1400 100 0 0 {name=Nsr model=pmos_lvt nfin=1}
T {1 fin: static reset, agrees with the master} 1460 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l38 lab=RST_N}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l39 lab=QB}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l40 lab=VDD}
C {asap7/pfet.sym} 1400 200 0 0 {name=Nsk_p model=pmos_sram nfin=1}
T {sram 1 fin: weak keeper} 1460 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l42 lab=Q}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l43 lab=QB}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l44 lab=VDD}
C {asap7/nfet.sym} 1400 300 0 0 {name=Nsk_n model=nmos_sram nfin=1}
T {sram 1 fin: weak keeper} 1460 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l45 lab=QB}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l46 lab=Q}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l48 lab=VSS}
T {Q output} 2100 -200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2100 -100 0 0 {name=Nq_p model=pmos_lvt nfin=2}
T {2 fins: next flop and two decode gates} 2160 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l50 lab=QB}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l51 lab=Q}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l52 lab=VDD}
C {asap7/nfet.sym} 2100 0 0 0 {name=Nq_n model=nmos_lvt nfin=2}
T {2 fins: matches the pull-up} 2160 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l53 lab=Q}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l54 lab=QB}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l56 lab=VSS}
T {Wire loads} 2800 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 -100 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2800 -130 0 0 {name=l57 lab=m}
C {devices/lab_pin.sym} 2800 -70 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 2900 -100 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 2900 -130 0 0 {name=l59 lab=mb}
C {devices/lab_pin.sym} 2900 -70 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 3000 -100 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=l61 lab=QB}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 3100 -100 0 0 {name=Cw4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 3100 -130 0 0 {name=l63 lab=Q}
C {devices/lab_pin.sym} 3100 -70 0 0 {name=l64 lab=VSS}
