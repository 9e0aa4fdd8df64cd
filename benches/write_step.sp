* munodt write path step bench, for the write lane's model: one pin's write gates and drivers (main and post-cursor
* slices) at E and F on the IP's pad, the stripline and the bench DRAM's pad (200 fF and 50 ohm to VDDQ). Both
* gates' data inputs fall at t_fall and rise at t_rise; the model takes the DRAM pad's two step responses from the
* IP pad's crossings of its middle level.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd vddq res_scale cap_scale), the cells' netlist (odt_array,
* nmos_array, predriver, tx_gate), spice/driver.spice and this deck, then gives .param e0..e6 f0..f6 (the held
* words' bits, LSB first). No stimulus file. The write-lane bench writes such a top file beside its run
* (write_step.sp). Writes write_step.txt: time, the DRAM's pad, the IP's pad, UP and DN; then prints the
* DRAM's and the IP's pad with the pin held low (dram_low, pad_ip_low), and the DRAM's pad with the main slice up
* and the post slice down (dram_main_up) and the other way round (dram_main_down), from operating points.

.include channel.spice                                ; stripline and pad

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, the code held at tt
.param f0=0 f1=0 f2=1 f3=1 f4=1 f5=1 f6=0             ; F = 60, about 50 ohm at tt
* each step settles for 2 ns; the line's slowest dielectric branch (2.5 ns) is carried on by the model
.param t_fall=0.2n t_rise=2.2n t_stop=4.2n
.param t_edge=20p                                     ; the serializer's output, 0 to 100 %
.csparam t_stop={t_stop}

* supplies at their levels: the run starts from the operating point with the pin high, the line settled (static
* gates only, no latch)
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* the serializer's output: high (DQ parked) until t_fall, low until t_rise, then high again; the post slice's data
* the same, so that the pin's four slices step together
Vdata data 0 dc {vdd} pwl(0 {vdd} {t_fall} {vdd} {t_fall + t_edge} 0 {t_rise} 0 {t_rise + t_edge} {vdd})
Vpost post_data 0 dc {vdd} pwl(0 {vdd} {t_fall} {vdd} {t_fall + t_edge} 0 {t_rise} 0 {t_rise + t_edge} {vdd})
.csparam vdd_level={vdd}
Venable enable 0 {vdd}

* held words through 1 kohm, as the write lane's bench has them: the arrays' edges kick the code switches' gates,
* and the words' source resistance shapes the edges (without it the DRAM pad fell 1.1 ps early at ss_cold)
Vc0 c0_source 0 {e0*vdd}
Rc0 c0_source c0 1k
Vc1 c1_source 0 {e1*vdd}
Rc1 c1_source c1 1k
Vc2 c2_source 0 {e2*vdd}
Rc2 c2_source c2 1k
Vc3 c3_source 0 {e3*vdd}
Rc3 c3_source c3 1k
Vc4 c4_source 0 {e4*vdd}
Rc4 c4_source c4 1k
Vc5 c5_source 0 {e5*vdd}
Rc5 c5_source c5 1k
Vc6 c6_source 0 {e6*vdd}
Rc6 c6_source c6 1k
Vf0 f0_source 0 {f0*vdd}
Rf0 f0_source f0 1k
Vf1 f1_source 0 {f1*vdd}
Rf1 f1_source f1 1k
Vf2 f2_source 0 {f2*vdd}
Rf2 f2_source f2 1k
Vf3 f3_source 0 {f3*vdd}
Rf3 f3_source f3 1k
Vf4 f4_source 0 {f4*vdd}
Rf4 f4_source f4 1k
Vf5 f5_source 0 {f5*vdd}
Rf5 f5_source f5 1k
Vf6 f6_source 0 {f6*vdd}
Rf6 f6_source f6 1k

* write gates and the pin's two drivers as the write lane has them (main u = 3, post-cursor u = 1), pads, line, DRAM
Xgate data enable 0 up dn vdd 0 tx_gate
Xdriver pad_ip vdd 0 up dn c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 driver u=3
Xgate_post post_data enable 0 up_post dn_post vdd 0 tx_gate
Xdriver_post pad_ip vdd 0 up_post dn_post c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 driver u=1
Xpad_ip pad_ip pad
Xline pad_ip dram stripline
Xpad_dram dram pad
Rterm dram vddq 50

.options method=gear
* the write lane's tolerances
.option minbreak=1e-17 abstol=1e-13 vntol=1e-7
.control
save v(dram) v(pad_ip) v(up) v(dn)
* the write lane's largest step, so that the model and the lane share their time discretisation
tran 0.5p $&t_stop 0 2.2p
wrdata write_step.txt v(dram) v(pad_ip) v(up) v(dn)
* the pin held low: the DC levels that the falling step settles to, past the run (the line's dielectric branches
* leave a tail of nanoseconds, which the model carries on to these)
alter vdata dc=0
alter vpost dc=0
op
let dram_low = v(dram)
let pad_ip_low = v(pad_ip)
print dram_low pad_ip_low
* the slices against each other: the arrays' resistance moves with the pad's level, so these DC levels are not
* the linear shares of the swing that the model's superposition gives
alter vdata dc=$&vdd_level
op
let dram_main_up = v(dram)
print dram_main_up
alter vdata dc=0
alter vpost dc=$&vdd_level
op
let dram_main_down = v(dram)
print dram_main_down
.endc
