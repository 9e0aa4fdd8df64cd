v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write gate of one pin: UP = D and EN, DN = not D and EN, both low with EN low (the driver off). Each output} -300 -910 0 0 0.25 0.25 {}
T {is two stages from D (inverter or pass gate, then NOR); the driver's own pre-drivers keep the arrays apart} -300 -880 0 0 0.2 0.2 {}
T {Into the DRAM's 50 ohm to VDDQ the pad rises when the pull-down lets go (DN falls) and falls when it turns on, over} -300 -850 0 0 0.2 0.2 {}
T {its pre-driver's slow ramp: a DQ pad fell 1 to 10 ps after it rose. The pin's defaults delay the D-rise edge, DN's fall} -300 -820 0 0 0.2 0.2 {}
T {(down_fall) and, no earlier, UP's rise (up_rise). The DQS gate feeds DQS_T and, crossed, DQS_C: a pad's rise there is} -300 -790 0 0 0.2 0.2 {}
T {the other's fall, so it keeps both edges alike and takes the pin's mean delay on all four edges instead} -300 -760 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -640 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -600 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=UP}
C {devices/opin.sym} -400 -520 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -440 0 0 {name=p6 lab=VSS}
C {asap7/pfet.sym} 0 -340 0 0 {name=Nenable_up model=pmos_lvt nfin=2}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l2 lab=enable_b}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l4 lab=VDD}
T {EN is static: minimum} 60 -360 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 400 -340 0 0 {name=Nenable_down model=nmos_lvt nfin=2}
T {as its PMOS} 460 -360 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l5 lab=enable_b}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 800 -340 0 0 {name=Ninvert_up model=pmos_slvt nfin=6}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 -310 0 0 {name=l10 lab=data_b}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l11 lab=D}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l12 lab=VDD}
T {true side: an inverter} 860 -360 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1200 -340 0 0 {name=Ninvert_down model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l13 lab=data_b}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 1220 -340 0 0 {name=l16 lab=VSS}
T {one stage, as the pass gate} 1260 -360 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 -140 0 0 {name=Npass_n model=nmos_slvt nfin=4}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l17 lab=data_d}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l18 lab=D}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l20 lab=VSS}
T {complement side: a pass gate, always on,} 60 -160 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 400 -140 0 0 {name=Npass_p model=pmos_slvt nfin=6}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l21 lab=D}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l22 lab=data_d}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l24 lab=VDD}
T {a stage of delay that matches the inverter} 460 -160 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 800 -140 0 0 {name=Nup_enable model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l26 lab=up_stack}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l27 lab=enable_b}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l28 lab=VDD}
T {NOR: UP = D and EN; EN's PMOS at 16} 860 -160 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1200 -140 0 0 {name=Nup_data model=pmos_slvt nfin='up_rise'}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l29 lab=up_stack}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l30 lab=UP}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l31 lab=data_b}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l32 lab=VDD}
T {up_rise, 2 (pin): no earlier than DN's fall (at 16, both arrays on 4.6 ps at tt); its small drain speeds UP's fall} 1260 -160 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 60 0 0 {name=Nup_data_down model=nmos_slvt nfin='up_fall'}
T {up_fall, 8 (pin): turns the pull-up off fast} 60 40 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l33 lab=UP}
C {devices/lab_pin.sym} 20 90 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l35 lab=data_b}
C {devices/lab_pin.sym} 20 60 0 0 {name=l36 lab=VSS}
C {asap7/nfet.sym} 400 60 0 0 {name=Nup_enable_down model=nmos_slvt nfin=8}
T {8: holds UP low with EN low; EN is static} 460 40 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l37 lab=UP}
C {devices/lab_pin.sym} 420 90 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 380 60 0 0 {name=l39 lab=enable_b}
C {devices/lab_pin.sym} 420 60 0 0 {name=l40 lab=VSS}
C {asap7/pfet.sym} 800 60 0 0 {name=Ndown_enable model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 820 30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 820 90 0 0 {name=l42 lab=down_stack}
C {devices/lab_pin.sym} 780 60 0 0 {name=l43 lab=enable_b}
C {devices/lab_pin.sym} 820 60 0 0 {name=l44 lab=VDD}
T {NOR: DN = not D and EN; EN's PMOS at 16} 860 40 0 0 0.12 0.12 {}
C {asap7/pfet.sym} 1200 60 0 0 {name=Ndown_data model=pmos_slvt nfin='down_rise'}
T {down_rise, 16 (pin): the slow pull-down turn-on starts at once} 1260 40 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l45 lab=down_stack}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l46 lab=DN}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l47 lab=data_d}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l48 lab=VDD}
C {asap7/nfet.sym} 0 260 0 0 {name=Ndown_data_down model=nmos_slvt nfin='down_fall'}
T {down_fall, 4 (pin): the pull-down lets go about 4 ps later, the pad's rise with it} 60 240 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l49 lab=DN}
C {devices/lab_pin.sym} 20 290 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l51 lab=data_d}
C {devices/lab_pin.sym} 20 260 0 0 {name=l52 lab=VSS}
C {asap7/nfet.sym} 400 260 0 0 {name=Ndown_enable_down model=nmos_slvt nfin=8}
T {8: holds DN low with EN low; EN is static} 460 240 0 0 0.12 0.12 {}
C {devices/lab_pin.sym} 420 230 0 0 {name=l53 lab=DN}
C {devices/lab_pin.sym} 420 290 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 380 260 0 0 {name=l55 lab=enable_b}
C {devices/lab_pin.sym} 420 260 0 0 {name=l56 lab=VSS}
T {Wire loads} -300 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 580 0 0 {name=Cw_enable_b value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l57 lab=enable_b}
C {devices/lab_pin.sym} 0 610 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 150 580 0 0 {name=Cw_data_b value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 150 550 0 0 {name=l59 lab=data_b}
C {devices/lab_pin.sym} 150 610 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 300 580 0 0 {name=Cw_data_d value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 550 0 0 {name=l61 lab=data_d}
C {devices/lab_pin.sym} 300 610 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 450 580 0 0 {name=Cw_up_stack value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 450 550 0 0 {name=l63 lab=up_stack}
C {devices/lab_pin.sym} 450 610 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 600 580 0 0 {name=Cw_down_stack value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 550 0 0 {name=l65 lab=down_stack}
C {devices/lab_pin.sym} 600 610 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 750 580 0 0 {name=Cw_up value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 750 550 0 0 {name=l67 lab=UP}
C {devices/lab_pin.sym} 750 610 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 900 580 0 0 {name=Cw_dn value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 900 550 0 0 {name=l69 lab=DN}
C {devices/lab_pin.sym} 900 610 0 0 {name=l70 lab=VSS}
