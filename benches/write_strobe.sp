* munodt write strobe bench: the write DQS's half-UI delay as the pads see it. A 6 GHz square wave (1010 at 12
* Gb/s) from an ideal source drives two serializer output stages alike, one for DQ and one for DQS. DQ: its stage,
* the write gate (tx_gate, EN high, TERM low) and one driver. DQS: its stage, write_strobe, the DQS split (dqs_split)
* and each DQS pin's write gate and driver, DQS_T's on the inverse. Each driver (u = 4) has its pull-up at E and its
* pull-down at F and works into its own bench pad (200 fF) and 50 ohm to VDD, the DRAM's termination. The
* supplies, the codes and EN ramp from 0 V in 100 ps under uic, so no operating point is needed.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd res_scale cap_scale), the cells' netlist (code_cell,
* tx_gate, dqs_split, odt_array, nmos_array, predriver), spice/driver.spice, spice/write_strobe.spice and this deck, then
* gives .param e0=.. e6=.. f0=.. f6=.. (the bits of E and F, bit 0 first). No stimulus file. The write_strobe
* bench writes such a top file beside its run (write_strobe.sp).
* Writes write_strobe.txt: time, then the DQ, DQS_T and DQS_C pads, the two serializer stages' outputs, the
* node between the two code cells and write_strobe's output.

.include channel.spice                                ; the bench pad

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, held at tt
.param f0=1 f1=0 f2=1 f3=1 f4=1 f5=1 f6=0             ; F = 61, held at tt
.param period=166.6667p                               ; DQS at 6 GHz, a UI each half
.param t_edge=10p                                     ; the source's edges, 0 to 100 %
.param t_start=300p                                   ; the first rising source edge
.param t_stop=1.3n                                    ; two cycles to settle, three measured, one to spare
.param serializer_fins=10                             ; each side of a serializer output stage
.param load_ohm=50                                    ; the DRAM's termination
.csparam t_stop={t_stop}

vsupply vdd 0 pwl(0 0 100p {vdd})
vsource source 0 pulse(0 {vdd} {t_start} {t_edge} {t_edge} {period/2 - t_edge} {period})
ven en 0 pwl(0 0 100p {vdd})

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

* serializer output stages, one a pin, the same on both
ndq_stage_p dq_data source vdd vdd pmos_slvt nfin={serializer_fins} l=20n
ndq_stage_n dq_data source 0 0 nmos_slvt nfin={serializer_fins} l=20n
ndqs_stage_p dqs_data source vdd vdd pmos_slvt nfin={serializer_fins} l=20n
ndqs_stage_n dqs_data source 0 0 nmos_slvt nfin={serializer_fins} l=20n

* DQ
xdq_gate dq_data en 0 dq_up dq_dn vdd 0 tx_gate
xdq dq vdd 0 dq_up dq_dn c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 driver u=4
xdq_pad dq pad
rdq_load dq vdd {load_ohm}

* DQS
xstrobe dqs_data dqs_delayed c0 c1 c2 c3 c4 c5 c6 vdd 0 write_strobe
* the DQS split and each DQS pin's own mode gate, as in the pin slice (spice/pin_drivers.spice): DQS_T's D inverted
xsplit dqs_delayed dqs_t_data dqs_c_data vdd 0 dqs_split
xdqs_t_gate dqs_t_data en 0 dqs_t_up dqs_t_dn vdd 0 tx_gate up_rise=4 up_fall=5 down_rise=6 down_fall=6
xdqs_c_gate dqs_c_data en 0 dqs_up dqs_dn vdd 0 tx_gate up_rise=4 up_fall=5 down_rise=6 down_fall=6
xdqs_t dqs_t vdd 0 dqs_t_up dqs_t_dn c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 driver u=4
xdqs_t_pad dqs_t pad
rdqs_t_load dqs_t vdd {load_ohm}
xdqs_c dqs_c vdd 0 dqs_up dqs_dn c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 driver u=4
xdqs_c_pad dqs_c pad
rdqs_c_load dqs_c vdd {load_ohm}

.control
save v(dq) v(dqs_t) v(dqs_c) v(dq_data) v(dqs_data) v(xstrobe.stage1) v(xstrobe.stage2) v(dqs_delayed)
tran 0.25p $&t_stop 0 1p uic
wrdata write_strobe.txt v(dq) v(dqs_t) v(dqs_c) v(dq_data) v(dqs_data) v(xstrobe.stage1) v(xstrobe.stage2) v(dqs_delayed)
.endc
