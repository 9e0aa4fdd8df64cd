v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary NMOS pull-down to VSS: leg k is 4k ohm/(u*2^k) to a code switch of u*2^k fins, so every fin carries the same 4k} -300 -760 0 0 0.25 0.25 {}
T {The legs meet on one node that a shared data switch (gate DN) takes to VSS: 8 instances, not the 14 of a data switch in each leg} -300 -720 0 0 0.2 0.2 {}
T {F0 is the half-LSB leg. The code F is static; a leg pulls down when DN and Fk are both high} -300 -690 0 0 0.2 0.2 {}
T {u = 1 replica against the u = 1 PMOS replica at the held word, pad at VDD/2 (DC, schematic): equal at count 30 at tt, 38 at ss_cold, 42 at ss_hot, 26 at ff_hot, 24 at ff_cold} -300 -660 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=PAD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=F0}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=F1}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=F2}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=F3}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=F4}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=F5}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=F6}
T {Leg 0} 0 -620 0 0 0.2 0.2 {}
C {devices/res.sym} 300 -480 0 0 {name=Rleg0 value='4k/(u)*res_scale' m=1}
C {devices/lab_pin.sym} 300 -510 0 0 {name=l1 lab=PAD}
C {devices/lab_pin.sym} 300 -450 0 0 {name=l2 lab=drain0}
T {4k a fin: with 6k and a u*128 data switch the replica crossed the PMOS one at count 48 at ss_cold} 320 -500 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 -300 0 0 {name=Ncode0 model=nmos_slvt nfin='u'}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=drain0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l4 lab=F0}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l5 lab=common}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l6 lab=VSS}
T {u fins, slvt: the strongest flavour, and still over half of the leg's drop; static gate from the code} 60 -320 0 0 0.12 0.12 {}
T {Leg 1} 600 -620 0 0 0.2 0.2 {}
C {devices/res.sym} 900 -480 0 0 {name=Rleg1 value='4k/(u*2)*res_scale' m=1}
C {devices/lab_pin.sym} 900 -510 0 0 {name=l7 lab=PAD}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l8 lab=drain1}
T {4k a fin: with 6k and a u*128 data switch the replica crossed the PMOS one at count 48 at ss_cold} 920 -500 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 600 -300 0 0 {name=Ncode1 model=nmos_slvt nfin='u*2'}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l9 lab=drain1}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=F1}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l11 lab=common}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 lab=VSS}
T {u*2 fins, slvt: the strongest flavour, and still over half of the leg's drop; static gate from the code} 660 -320 0 0 0.12 0.12 {}
T {Leg 2} 1200 -620 0 0 0.2 0.2 {}
C {devices/res.sym} 1500 -480 0 0 {name=Rleg2 value='4k/(u*4)*res_scale' m=1}
C {devices/lab_pin.sym} 1500 -510 0 0 {name=l13 lab=PAD}
C {devices/lab_pin.sym} 1500 -450 0 0 {name=l14 lab=drain2}
T {4k a fin: with 6k and a u*128 data switch the replica crossed the PMOS one at count 48 at ss_cold} 1520 -500 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1200 -300 0 0 {name=Ncode2 model=nmos_slvt nfin='u*4'}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l15 lab=drain2}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l16 lab=F2}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l17 lab=common}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l18 lab=VSS}
T {u*4 fins, slvt: the strongest flavour, and still over half of the leg's drop; static gate from the code} 1260 -320 0 0 0.12 0.12 {}
T {Leg 3} 1800 -620 0 0 0.2 0.2 {}
C {devices/res.sym} 2100 -480 0 0 {name=Rleg3 value='4k/(u*8)*res_scale' m=1}
C {devices/lab_pin.sym} 2100 -510 0 0 {name=l19 lab=PAD}
C {devices/lab_pin.sym} 2100 -450 0 0 {name=l20 lab=drain3}
T {4k a fin: with 6k and a u*128 data switch the replica crossed the PMOS one at count 48 at ss_cold} 2120 -500 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 1800 -300 0 0 {name=Ncode3 model=nmos_slvt nfin='u*8'}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l21 lab=drain3}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l22 lab=F3}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l23 lab=common}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l24 lab=VSS}
T {u*8 fins, slvt: the strongest flavour, and still over half of the leg's drop; static gate from the code} 1860 -320 0 0 0.12 0.12 {}
T {Leg 4} 2400 -620 0 0 0.2 0.2 {}
C {devices/res.sym} 2700 -480 0 0 {name=Rleg4 value='4k/(u*16)*res_scale' m=1}
C {devices/lab_pin.sym} 2700 -510 0 0 {name=l25 lab=PAD}
C {devices/lab_pin.sym} 2700 -450 0 0 {name=l26 lab=drain4}
T {4k a fin: with 6k and a u*128 data switch the replica crossed the PMOS one at count 48 at ss_cold} 2720 -500 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 2400 -300 0 0 {name=Ncode4 model=nmos_slvt nfin='u*16'}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l27 lab=drain4}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l28 lab=F4}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l29 lab=common}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l30 lab=VSS}
T {u*16 fins, slvt: the strongest flavour, and still over half of the leg's drop; static gate from the code} 2460 -320 0 0 0.12 0.12 {}
T {Leg 5} 3000 -620 0 0 0.2 0.2 {}
C {devices/res.sym} 3300 -480 0 0 {name=Rleg5 value='4k/(u*32)*res_scale' m=1}
C {devices/lab_pin.sym} 3300 -510 0 0 {name=l31 lab=PAD}
C {devices/lab_pin.sym} 3300 -450 0 0 {name=l32 lab=drain5}
T {4k a fin: with 6k and a u*128 data switch the replica crossed the PMOS one at count 48 at ss_cold} 3320 -500 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 3000 -300 0 0 {name=Ncode5 model=nmos_slvt nfin='u*32'}
C {devices/lab_pin.sym} 3020 -330 0 0 {name=l33 lab=drain5}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l34 lab=F5}
C {devices/lab_pin.sym} 3020 -270 0 0 {name=l35 lab=common}
C {devices/lab_pin.sym} 3020 -300 0 0 {name=l36 lab=VSS}
T {u*32 fins, slvt: the strongest flavour, and still over half of the leg's drop; static gate from the code} 3060 -320 0 0 0.12 0.12 {}
T {Leg 6} 3600 -620 0 0 0.2 0.2 {}
C {devices/res.sym} 3900 -480 0 0 {name=Rleg6 value='4k/(u*64)*res_scale' m=1}
C {devices/lab_pin.sym} 3900 -510 0 0 {name=l37 lab=PAD}
C {devices/lab_pin.sym} 3900 -450 0 0 {name=l38 lab=drain6}
T {4k a fin: with 6k and a u*128 data switch the replica crossed the PMOS one at count 48 at ss_cold} 3920 -500 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 3600 -300 0 0 {name=Ncode6 model=nmos_slvt nfin='u*64'}
C {devices/lab_pin.sym} 3620 -330 0 0 {name=l39 lab=drain6}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l40 lab=F6}
C {devices/lab_pin.sym} 3620 -270 0 0 {name=l41 lab=common}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=l42 lab=VSS}
T {u*64 fins, slvt: the strongest flavour, and still over half of the leg's drop; static gate from the code} 3660 -320 0 0 0.12 0.12 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=Ndata model=nmos_slvt nfin='u*192'}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l43 lab=common}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l44 lab=DN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l46 lab=VSS}
T {u*192 fins: about 30 ohm of the replica's 200 at tt; a smaller one lifts the common node and starves the code switches} 60 -120 0 0 0.12 0.12 {}
T {Wire loads} -300 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 180 0 0 {name=Cw_drain0 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 0 150 0 0 {name=l47 lab=drain0}
C {devices/lab_pin.sym} 0 210 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 150 180 0 0 {name=Cw_drain1 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 150 150 0 0 {name=l49 lab=drain1}
C {devices/lab_pin.sym} 150 210 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 300 180 0 0 {name=Cw_drain2 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 300 150 0 0 {name=l51 lab=drain2}
C {devices/lab_pin.sym} 300 210 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 450 180 0 0 {name=Cw_drain3 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 450 150 0 0 {name=l53 lab=drain3}
C {devices/lab_pin.sym} 450 210 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 600 180 0 0 {name=Cw_drain4 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 600 150 0 0 {name=l55 lab=drain4}
C {devices/lab_pin.sym} 600 210 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 750 180 0 0 {name=Cw_drain5 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 750 150 0 0 {name=l57 lab=drain5}
C {devices/lab_pin.sym} 750 210 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 900 180 0 0 {name=Cw_drain6 value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 900 150 0 0 {name=l59 lab=drain6}
C {devices/lab_pin.sym} 900 210 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 1050 180 0 0 {name=Cw_common value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} 1050 150 0 0 {name=l61 lab=common}
C {devices/lab_pin.sym} 1050 210 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} -300 180 0 0 {name=Cw_pad value='wl*cap_scale' m=1}
C {devices/lab_pin.sym} -300 150 0 0 {name=l63 lab=PAD}
C {devices/lab_pin.sym} -300 210 0 0 {name=l64 lab=VSS}
