v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pre-driver of one array's data input: two inverters, OUT follows IN. Each device's fins are a parameter:} -300 -560 0 0 0.25 0.25 {}
T {the driver sizes the two instances apart, since the pull-up's path has one stage more (the legs' NANDs)} -300 -520 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -400 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=VSS}
C {asap7/pfet.sym} 0 -340 0 0 {name=Nfirst_up model=pmos_lvt nfin='first_pmos'}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l3 lab=middle}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l4 lab=VDD}
T {first stage} 60 -360 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 -220 0 0 {name=Nfirst_down model=nmos_lvt nfin='first_nmos'}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l5 lab=middle}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l8 lab=VSS}
T {first stage} 60 -240 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 400 -340 0 0 {name=Nlast_up model=pmos_lvt nfin='last_pmos'}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l10 lab=middle}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l12 lab=VDD}
T {last stage: turns the array on} 460 -360 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 400 -220 0 0 {name=Nlast_down model=nmos_lvt nfin='last_nmos'}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l14 lab=middle}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l16 lab=VSS}
T {last stage: turns the array off} 460 -240 0 0 0.12 0.12 {}
T {Wire loads} -300 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 180 0 0 {name=Cw_middle value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 150 0 0 {name=l17 lab=middle}
C {devices/lab_pin.sym} 0 210 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 150 180 0 0 {name=Cw_out value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 150 150 0 0 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 150 210 0 0 {name=l20 lab=VSS}
