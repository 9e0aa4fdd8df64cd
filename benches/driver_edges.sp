* munodt driver bench, edges: one driver (u = 4) with its pull-up at code E and its pull-down at code F, into the
* bench pad (200 fF) and 50 ohm to VDD/2, the line's input impedance for as long as an edge lasts. UP and DN come
* from the logic through 100 ohm, with 10 ps edges; the pad falls at t_fall (UP falls, DN rises together) and
* rises at t_rise. The supplies ramp from 0 V under uic, so no operating point is needed.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (odt_array, nmos_array, predriver),
* spice/driver.spice and this deck, then gives .param e0=.. e6=.. and f0=.. f6=.. (the bits of E and F, LSB
* first). No stimulus file. The odt bench writes such a top file beside its run (driver_edges.sp).
* Writes driver_edges.txt: time, the pad, UP, DN, the data inputs of both arrays, the current of every leg
* resistor, pull-up legs (into the pad) then pull-down legs (out of the pad), and the gates of the PMOS legs.

.include channel.spice                                ; the bench pad

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, the code held at tt
.param f0=0 f1=0 f2=1 f3=1 f4=1 f5=1 f6=0             ; F = 60, about 50 ohm at tt
.param driver_ohm=100                                 ; the logic's outputs
.param t_fall=250p t_rise=450p t_stop=650p t_edge=10p ; the two data edges, 0 to 100 %
.param load_ohm=50                                    ; the line, terminated at VDD/2
.csparam t_stop={t_stop}

vsupply vdd 0 pwl(0 0 100p {vdd})
vterm term 0 pwl(0 0 100p {vdd/2})

* UP high and DN low until t_fall, the other way round until t_rise, then back
vup up_source 0 pwl(0 0 100p {vdd} {t_fall} {vdd} {t_fall + t_edge} 0 {t_rise} 0 {t_rise + t_edge} {vdd})
rup up_source up {driver_ohm}
vdn dn_source 0 pwl(0 0 {t_fall} 0 {t_fall + t_edge} {vdd} {t_rise} {vdd} {t_rise + t_edge} 0)
rdn dn_source dn {driver_ohm}

* static codes
vc0 c0 0 pwl(0 0 100p {e0*vdd})
vc1 c1 0 pwl(0 0 100p {e1*vdd})
vc2 c2 0 pwl(0 0 100p {e2*vdd})
vc3 c3 0 pwl(0 0 100p {e3*vdd})
vc4 c4 0 pwl(0 0 100p {e4*vdd})
vc5 c5 0 pwl(0 0 100p {e5*vdd})
vc6 c6 0 pwl(0 0 100p {e6*vdd})
vf0 f0 0 pwl(0 0 100p {f0*vdd})
vf1 f1 0 pwl(0 0 100p {f1*vdd})
vf2 f2 0 pwl(0 0 100p {f2*vdd})
vf3 f3 0 pwl(0 0 100p {f3*vdd})
vf4 f4 0 pwl(0 0 100p {f4*vdd})
vf5 f5 0 pwl(0 0 100p {f5*vdd})
vf6 f6 0 pwl(0 0 100p {f6*vdd})

xdriver pad vdd 0 up dn c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 driver u=4
xpad pad pad
rload pad term {load_ohm}

.control
save v(pad) v(up) v(dn) v(xdriver.up_data) v(xdriver.down_data)
+ @r.xdriver.xup.rleg0[i] @r.xdriver.xup.rleg1[i] @r.xdriver.xup.rleg2[i] @r.xdriver.xup.rleg3[i]
+ @r.xdriver.xup.rleg4[i] @r.xdriver.xup.rleg5[i] @r.xdriver.xup.rleg6[i]
+ @r.xdriver.xdown.rleg0[i] @r.xdriver.xdown.rleg1[i] @r.xdriver.xdown.rleg2[i] @r.xdriver.xdown.rleg3[i]
+ @r.xdriver.xdown.rleg4[i] @r.xdriver.xdown.rleg5[i] @r.xdriver.xdown.rleg6[i]
+ v(xdriver.xup.gate0) v(xdriver.xup.gate1) v(xdriver.xup.gate2) v(xdriver.xup.gate3) v(xdriver.xup.gate4)
+ v(xdriver.xup.gate5) v(xdriver.xup.gate6)
tran 0.25p $&t_stop 0 0.5p uic
wrdata driver_edges.txt v(pad) v(up) v(dn) v(xdriver.up_data) v(xdriver.down_data)
+ @r.xdriver.xup.rleg0[i] @r.xdriver.xup.rleg1[i] @r.xdriver.xup.rleg2[i] @r.xdriver.xup.rleg3[i]
+ @r.xdriver.xup.rleg4[i] @r.xdriver.xup.rleg5[i] @r.xdriver.xup.rleg6[i]
+ @r.xdriver.xdown.rleg0[i] @r.xdriver.xdown.rleg1[i] @r.xdriver.xdown.rleg2[i] @r.xdriver.xdown.rleg3[i]
+ @r.xdriver.xdown.rleg4[i] @r.xdriver.xdown.rleg5[i] @r.xdriver.xdown.rleg6[i]
+ v(xdriver.xup.gate0) v(xdriver.xup.gate1) v(xdriver.xup.gate2) v(xdriver.xup.gate3) v(xdriver.xup.gate4)
+ v(xdriver.xup.gate5) v(xdriver.xup.gate6)
.endc
