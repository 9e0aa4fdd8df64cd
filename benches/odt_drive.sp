* munodt termination bench, driver pull-down and the 100 ohm setting: the DQ, DQS_T and DQS_C pins, each its PMOS
* array (u = 4) off at E and its NMOS array (u = 4) pulling down at the held code F, each pad held at VDD/2; a
* fourth DQ pin at the 100 ohm setting, its PMOS array on at E >> 1 and its NMOS array off, its pad at VDD/2. Then
* the DQ pad swept from 5 mV to one step past VDD/2 with its pull-down on, for R = V/I against V (V/I is 0/0 at 0 V).
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (odt_array, nmos_array) and this deck,
* then gives .param e0=.. e6=.. (E), f0=.. f6=.. (F) and h0=.. h6=.. (E >> 1), the bits LSB first. No stimulus
* file. The odt bench writes such a top file beside its run (odt_drive.sp).
* Prints 'pin NAME VDD PAD CURRENT' for dq, dqs_t, dqs_c (pull-down on) and dq_100 (the 100 ohm setting), the
* current that of the pad's source; writes odt_drive_sweep.txt: the DQ pad voltage and the current of its source.

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, the pull-up's word held at tt
.param f0=1 f1=0 f2=0 f3=0 f4=0 f5=0 f6=1             ; F = 65, mid-count
.param h0=1 h1=1 h2=0 h3=1 h4=0 h5=1 h6=0             ; E >> 1 = 43
.param driver_ohm=100                                 ; the logic's code and enable drivers
.param sweep_start=0.005 sweep_step=0.005             ; V/I is 0/0 at 0 V
.csparam sweep_start={sweep_start} sweep_step={sweep_step} sweep_top={vdd/2 + sweep_step}

vsupply vdd 0 {vdd}
vpin_off pin_off 0 0                                  ; pull-ups off on the driving pins, pull-down off at 100 ohm
vpin_on pin_on_source 0 {vdd}                         ; pull-downs on, and the pull-up at 100 ohm
rpin_on pin_on_source pin_on {driver_ohm}

* code drivers: E, F and E >> 1, each shared by the arrays that take it
vpin_e0 pin_e0_source 0 {e0*vdd}
rpin_e0 pin_e0_source pin_e0 {driver_ohm}
vpin_e1 pin_e1_source 0 {e1*vdd}
rpin_e1 pin_e1_source pin_e1 {driver_ohm}
vpin_e2 pin_e2_source 0 {e2*vdd}
rpin_e2 pin_e2_source pin_e2 {driver_ohm}
vpin_e3 pin_e3_source 0 {e3*vdd}
rpin_e3 pin_e3_source pin_e3 {driver_ohm}
vpin_e4 pin_e4_source 0 {e4*vdd}
rpin_e4 pin_e4_source pin_e4 {driver_ohm}
vpin_e5 pin_e5_source 0 {e5*vdd}
rpin_e5 pin_e5_source pin_e5 {driver_ohm}
vpin_e6 pin_e6_source 0 {e6*vdd}
rpin_e6 pin_e6_source pin_e6 {driver_ohm}
vpin_f0 pin_f0_source 0 {f0*vdd}
rpin_f0 pin_f0_source pin_f0 {driver_ohm}
vpin_f1 pin_f1_source 0 {f1*vdd}
rpin_f1 pin_f1_source pin_f1 {driver_ohm}
vpin_f2 pin_f2_source 0 {f2*vdd}
rpin_f2 pin_f2_source pin_f2 {driver_ohm}
vpin_f3 pin_f3_source 0 {f3*vdd}
rpin_f3 pin_f3_source pin_f3 {driver_ohm}
vpin_f4 pin_f4_source 0 {f4*vdd}
rpin_f4 pin_f4_source pin_f4 {driver_ohm}
vpin_f5 pin_f5_source 0 {f5*vdd}
rpin_f5 pin_f5_source pin_f5 {driver_ohm}
vpin_f6 pin_f6_source 0 {f6*vdd}
rpin_f6 pin_f6_source pin_f6 {driver_ohm}
vpin_h0 pin_h0_source 0 {h0*vdd}
rpin_h0 pin_h0_source pin_h0 {driver_ohm}
vpin_h1 pin_h1_source 0 {h1*vdd}
rpin_h1 pin_h1_source pin_h1 {driver_ohm}
vpin_h2 pin_h2_source 0 {h2*vdd}
rpin_h2 pin_h2_source pin_h2 {driver_ohm}
vpin_h3 pin_h3_source 0 {h3*vdd}
rpin_h3 pin_h3_source pin_h3 {driver_ohm}
vpin_h4 pin_h4_source 0 {h4*vdd}
rpin_h4 pin_h4_source pin_h4 {driver_ohm}
vpin_h5 pin_h5_source 0 {h5*vdd}
rpin_h5 pin_h5_source pin_h5 {driver_ohm}
vpin_h6 pin_h6_source 0 {h6*vdd}
rpin_h6 pin_h6_source pin_h6 {driver_ohm}

* driving pins: pull-down on at F, pull-up off; each pad held at VDD/2 by a source, whose current is the pin's
xdq_up pad_dq vdd 0 pin_off pin_e0 pin_e1 pin_e2 pin_e3 pin_e4 pin_e5 pin_e6 odt_array u=4
xdq_down pad_dq 0 pin_on pin_f0 pin_f1 pin_f2 pin_f3 pin_f4 pin_f5 pin_f6 nmos_array u=4
vdq pad_dq 0 {vdd/2}
xdqs_t_up pad_dqs_t vdd 0 pin_off pin_e0 pin_e1 pin_e2 pin_e3 pin_e4 pin_e5 pin_e6 odt_array u=4
xdqs_t_down pad_dqs_t 0 pin_on pin_f0 pin_f1 pin_f2 pin_f3 pin_f4 pin_f5 pin_f6 nmos_array u=4
vdqs_t pad_dqs_t 0 {vdd/2}
xdqs_c_up pad_dqs_c vdd 0 pin_off pin_e0 pin_e1 pin_e2 pin_e3 pin_e4 pin_e5 pin_e6 odt_array u=4
xdqs_c_down pad_dqs_c 0 pin_on pin_f0 pin_f1 pin_f2 pin_f3 pin_f4 pin_f5 pin_f6 nmos_array u=4
vdqs_c pad_dqs_c 0 {vdd/2}

* the 100 ohm setting: pull-up on at E >> 1, pull-down off
xdq_100_up pad_dq_100 vdd 0 pin_on pin_h0 pin_h1 pin_h2 pin_h3 pin_h4 pin_h5 pin_h6 odt_array u=4
xdq_100_down pad_dq_100 0 pin_off pin_f0 pin_f1 pin_f2 pin_f3 pin_f4 pin_f5 pin_f6 nmos_array u=4
vdq_100 pad_dq_100 0 {vdd/2}

* Newton from all-zero nodes fails on the NAND stacks (odt_pins.sp): every PMOS gate starts at its logic level,
* high on the arrays that are off, low where the 100 ohm array's bit is 1.
.nodeset v(xdq_up.gate0)={vdd - 0.001} v(xdq_up.gate1)={vdd - 0.001} v(xdq_up.gate2)={vdd - 0.001}
+ v(xdq_up.gate3)={vdd - 0.001} v(xdq_up.gate4)={vdd - 0.001} v(xdq_up.gate5)={vdd - 0.001}
+ v(xdq_up.gate6)={vdd - 0.001}
+ v(xdqs_t_up.gate0)={vdd - 0.001} v(xdqs_t_up.gate1)={vdd - 0.001} v(xdqs_t_up.gate2)={vdd - 0.001}
+ v(xdqs_t_up.gate3)={vdd - 0.001} v(xdqs_t_up.gate4)={vdd - 0.001} v(xdqs_t_up.gate5)={vdd - 0.001}
+ v(xdqs_t_up.gate6)={vdd - 0.001}
+ v(xdqs_c_up.gate0)={vdd - 0.001} v(xdqs_c_up.gate1)={vdd - 0.001} v(xdqs_c_up.gate2)={vdd - 0.001}
+ v(xdqs_c_up.gate3)={vdd - 0.001} v(xdqs_c_up.gate4)={vdd - 0.001} v(xdqs_c_up.gate5)={vdd - 0.001}
+ v(xdqs_c_up.gate6)={vdd - 0.001}
+ v(xdq_100_up.gate0)={h0 ? 0.001 : vdd - 0.001} v(xdq_100_up.stack0)=0.001
+ v(xdq_100_up.gate1)={h1 ? 0.001 : vdd - 0.001} v(xdq_100_up.stack1)=0.001
+ v(xdq_100_up.gate2)={h2 ? 0.001 : vdd - 0.001} v(xdq_100_up.stack2)=0.001
+ v(xdq_100_up.gate3)={h3 ? 0.001 : vdd - 0.001} v(xdq_100_up.stack3)=0.001
+ v(xdq_100_up.gate4)={h4 ? 0.001 : vdd - 0.001} v(xdq_100_up.stack4)=0.001
+ v(xdq_100_up.gate5)={h5 ? 0.001 : vdd - 0.001} v(xdq_100_up.stack5)=0.001
+ v(xdq_100_up.gate6)={h6 ? 0.001 : vdd - 0.001} v(xdq_100_up.stack6)=0.001

.control
op
let supply = v(vdd)
let current = i(vdq)
let pad = v(pad_dq)
echo pin dq $&supply $&pad $&current
let current = i(vdqs_t)
let pad = v(pad_dqs_t)
echo pin dqs_t $&supply $&pad $&current
let current = i(vdqs_c)
let pad = v(pad_dqs_c)
echo pin dqs_c $&supply $&pad $&current
let current = i(vdq_100)
let pad = v(pad_dq_100)
echo pin dq_100 $&supply $&pad $&current
dc vdq $&sweep_start $&sweep_top $&sweep_step
wrdata odt_drive_sweep.txt i(vdq)
.endc
