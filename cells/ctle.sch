v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pseudo-differential CTLE against REF: OUTP - OUTN rises with IN - REF} 0 -320 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -200 -60 0 0 {name=p2 lab=REF}
C {devices/opin.sym} -140 -20 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -140 20 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=VSS}
T {Input pair: IN side pulls OUTN down} 0 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Nin model=nmos_lvt nfin=160}
T {160 fins: 3 uA a fin keeps gm/Id near 12; LVT leaves Vds with IN at VDD} 60 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 lab=source_in}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 420 -100 0 0 {name=Nref model=nmos_lvt nfin=160}
T {160 fins: copy of the IN side, so both inputs load alike} 480 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 440 -70 0 0 {name=l7 lab=source_ref}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l8 lab=VSS}
T {Loads and degeneration} 0 100 0 0 0.2 0.2 {}
C {devices/res.sym} 0 200 0 0 {name=Rload_n value='450*res_scale' m=1}
T {450: 0.2 V drop, output common mode near 0.49 V} 20 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 lab=OUTN}
C {devices/res.sym} 300 200 0 0 {name=Rload_p value='450*res_scale' m=1}
T {450: matches Rload_n} 320 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 170 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 300 230 0 0 {name=l12 lab=OUTP}
C {devices/res.sym} 600 200 0 0 {name=Rdegen value='2000*res_scale' m=1}
T {2k: DC gain near -5 dB} 620 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 170 0 0 {name=l13 lab=source_in}
C {devices/lab_pin.sym} 600 230 0 0 {name=l14 lab=source_ref}
C {devices/capa.sym} 900 200 0 0 {name=Cdegen value='100f*cap_scale' m=1}
T {100f: zero near 0.8 GHz, 12 dB peaking at 6 GHz} 920 190 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 170 0 0 {name=l15 lab=source_in}
C {devices/lab_pin.sym} 900 230 0 0 {name=l16 lab=source_ref}
T {Tails, one per half} 0 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 500 0 0 {name=Ntail_in model=nmos_lvt nfin=128}
T {128 fins: 16x the reference, 4 uA a fin saturates at 0.1 V} 60 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l17 lab=source_in}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} 20 530 0 0 {name=l19 lab=tail_in}
C {devices/lab_pin.sym} 20 500 0 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 420 500 0 0 {name=Ntail_ref model=nmos_lvt nfin=128}
T {128 fins: matches Ntail_in} 480 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 470 0 0 {name=l21 lab=source_ref}
C {devices/lab_pin.sym} 400 500 0 0 {name=l22 lab=bias}
C {devices/lab_pin.sym} 440 530 0 0 {name=l23 lab=tail_ref}
C {devices/lab_pin.sym} 440 500 0 0 {name=l24 lab=VSS}
C {devices/res.sym} 840 500 0 0 {name=Rtail_in value='200*res_scale' m=1}
T {200: a tail's Vt error reaches the output at 0.9 mV/mV, not 2.8} 860 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 470 0 0 {name=l25 lab=tail_in}
C {devices/lab_pin.sym} 840 530 0 0 {name=l26 lab=VSS}
C {devices/res.sym} 1140 500 0 0 {name=Rtail_ref value='200*res_scale' m=1}
T {200: matches Rtail_in} 1160 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1140 470 0 0 {name=l27 lab=tail_ref}
C {devices/lab_pin.sym} 1140 530 0 0 {name=l28 lab=VSS}
T {Resistor-set bias, off when EN is low} 0 700 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 800 0 0 {name=Nbias model=nmos_lvt nfin=8}
T {8 fins: reference diode, 30 uA} 60 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l29 lab=bias}
C {devices/lab_pin.sym} -20 800 0 0 {name=l30 lab=bias}
C {devices/lab_pin.sym} 20 830 0 0 {name=l31 lab=bias_low}
C {devices/lab_pin.sym} 20 800 0 0 {name=l32 lab=VSS}
C {devices/res.sym} 420 800 0 0 {name=Rbias_low value='3.2k*res_scale' m=1}
T {3.2k: 16x the tail resistor} 440 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 770 0 0 {name=l33 lab=bias_low}
C {devices/lab_pin.sym} 420 830 0 0 {name=l34 lab=VSS}
C {devices/res.sym} 720 800 0 0 {name=Rbias value='8.2k*res_scale' m=1}
T {8.2k: sets the tail current, so the load drop follows a ratio of resistors} 740 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 770 0 0 {name=l35 lab=bias_supply}
C {devices/lab_pin.sym} 720 830 0 0 {name=l36 lab=bias}
C {asap7/pfet.sym} 1020 800 0 0 {name=Nbias_switch model=pmos_lvt nfin=8}
T {8 fins: about 0.8k in series with Rbias} 1080 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l38 lab=disable}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l39 lab=bias_supply}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l40 lab=VDD}
C {asap7/nfet.sym} 1440 800 0 0 {name=Nbias_off model=nmos_lvt nfin=2}
T {2 fins: grounds the tail gates when disabled} 1500 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l41 lab=bias}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l42 lab=disable}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l44 lab=VSS}
C {asap7/pfet.sym} 1860 800 0 0 {name=Nenable_p model=pmos_lvt nfin=2}
T {2 fins: static} 1920 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1880 770 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l46 lab=EN}
C {devices/lab_pin.sym} 1880 830 0 0 {name=l47 lab=disable}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l48 lab=VDD}
C {asap7/nfet.sym} 2280 800 0 0 {name=Nenable_n model=nmos_lvt nfin=2}
T {2 fins: static} 2340 790 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2300 770 0 0 {name=l49 lab=disable}
C {devices/lab_pin.sym} 2260 800 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} 2300 830 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2300 800 0 0 {name=l52 lab=VSS}
T {Wire loads} 0 1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1100 0 0 {name=Cw1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l53 lab=OUTP}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 100 1100 0 0 {name=Cw2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l55 lab=OUTN}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 200 1100 0 0 {name=Cw3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l57 lab=source_in}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 300 1100 0 0 {name=Cw4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l59 lab=source_ref}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 400 1100 0 0 {name=Cw5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l61 lab=tail_in}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 500 1100 0 0 {name=Cw6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l63 lab=tail_ref}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=Cw7 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l65 lab=bias}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l66 lab=VSS}
C {devices/capa.sym} 700 1100 0 0 {name=Cw8 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 700 1070 0 0 {name=l67 lab=bias_low}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 800 1100 0 0 {name=Cw9 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l69 lab=bias_supply}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l70 lab=VSS}
C {devices/capa.sym} 900 1100 0 0 {name=Cw10 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l71 lab=disable}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l72 lab=VSS}
