v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dynamic transmission-gate flop, positive edge, on a clock pair. For a clock that rests low in reset: RST_N low holds the slave high, so Q is low.} 0 -300 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=CLKB}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=RST_N}
C {devices/opin.sym} -200 60 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=VSS}
T {Master latch, transparent while CLK is low} 0 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Nnm model=nmos_lvt nfin=1}
T {1 fin: open while CLK is low} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLKB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=master}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 0 0 0 0 {name=Npm model=pmos_lvt nfin=1}
T {1 fin: passes a full high} 60 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=master}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 0 100 0 0 {name=Npi model=pmos_lvt nfin=1}
T {1 fin: drives the slave gate only} 60 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=master}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 lab=master_n}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 0 200 0 0 {name=Nni model=nmos_lvt nfin=1}
T {1 fin: matches the pull-up} 60 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=master_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=master}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {Slave latch, transparent while CLK is high} 700 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 -100 0 0 {name=Nns model=nmos_lvt nfin=1}
T {1 fin: open while CLK is high} 760 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l17 lab=master_n}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l19 lab=slave}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l20 lab=VSS}
C {asap7/pfet.sym} 700 0 0 0 {name=Nps model=pmos_lvt nfin=1}
T {1 fin: passes a full high} 760 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l21 lab=slave}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=CLKB}
C {devices/lab_pin.sym} 720 30 0 0 {name=l23 lab=master_n}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=VDD}
C {asap7/pfet.sym} 700 100 0 0 {name=Npr model=pmos_lvt nfin=1}
T {1 fin: static reset, the slave gate is shut} 760 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 70 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 100 0 0 {name=l26 lab=RST_N}
C {devices/lab_pin.sym} 720 130 0 0 {name=l27 lab=slave}
C {devices/lab_pin.sym} 720 100 0 0 {name=l28 lab=VDD}
C {asap7/pfet.sym} 700 200 0 0 {name=Npq model=pmos_lvt nfin=2}
T {2 fins: one retime flop} 760 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 170 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 680 200 0 0 {name=l30 lab=slave}
C {devices/lab_pin.sym} 720 230 0 0 {name=l31 lab=Q}
C {devices/lab_pin.sym} 720 200 0 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 700 300 0 0 {name=Nnq model=nmos_lvt nfin=2}
T {2 fins: matches the pull-up} 760 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 270 0 0 {name=l33 lab=Q}
C {devices/lab_pin.sym} 680 300 0 0 {name=l34 lab=slave}
C {devices/lab_pin.sym} 720 330 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 300 0 0 {name=l36 lab=VSS}
T {Wire loads} 1400 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -100 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l37 lab=master}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l38 lab=VSS}
C {devices/capa.sym} 1500 -100 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l39 lab=master_n}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l40 lab=VSS}
C {devices/capa.sym} 1600 -100 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l41 lab=slave}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 1700 -100 0 0 {name=Cw4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1700 -130 0 0 {name=l43 lab=Q}
C {devices/lab_pin.sym} 1700 -70 0 0 {name=l44 lab=VSS}
