* munodt termination bench, pin arrays: the DQ, DQS_T and DQS_C arrays (u = 4) at the held code E, each pad held
* at VDD/2; then the DQ pad swept from 0.25 V to VDD - 5 mV, for the large-signal R = (VDD - V)/I against V.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (odt_array) and this deck, then gives
* .param e0=.. e6=.. for the code (the bits of E, LSB first). No stimulus file. The odt bench writes such a top
* file beside its run (odt_pins.sp).
* Prints 'pin NAME VDD PAD CURRENT' for each pin at the operating point; writes odt_pad_sweep.txt: the DQ pad
* voltage and the current of its source.

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, the code held at tt
.param driver_ohm=100                                 ; the logic's code and enable drivers
.param sweep_start=0.25 sweep_step=0.005              ; below the lowest pad level of the read swing, 0.30 V
.param sweep_margin=0.005                             ; the sweep stops short of VDD: (VDD - V)/I is 0/0 there
.csparam sweep_start={sweep_start} sweep_step={sweep_step} sweep_top={vdd - sweep_margin}

vsupply vdd 0 {vdd}
vpin_en pin_en_source 0 {vdd}                         ; arrays enabled
rpin_en pin_en_source pin_en {driver_ohm}
vpin_c0 pin_c0_source 0 {e0*vdd}                      ; code drivers, shared by the three arrays
rpin_c0 pin_c0_source pin_c0 {driver_ohm}
vpin_c1 pin_c1_source 0 {e1*vdd}
rpin_c1 pin_c1_source pin_c1 {driver_ohm}
vpin_c2 pin_c2_source 0 {e2*vdd}
rpin_c2 pin_c2_source pin_c2 {driver_ohm}
vpin_c3 pin_c3_source 0 {e3*vdd}
rpin_c3 pin_c3_source pin_c3 {driver_ohm}
vpin_c4 pin_c4_source 0 {e4*vdd}
rpin_c4 pin_c4_source pin_c4 {driver_ohm}
vpin_c5 pin_c5_source 0 {e5*vdd}
rpin_c5 pin_c5_source pin_c5 {driver_ohm}
vpin_c6 pin_c6_source 0 {e6*vdd}
rpin_c6 pin_c6_source pin_c6 {driver_ohm}

* each pad held at VDD/2 by a source, whose current is the array's
xdq pad_dq vdd 0 pin_en pin_c0 pin_c1 pin_c2 pin_c3 pin_c4 pin_c5 pin_c6 odt_array u=4
vdq pad_dq 0 {vdd/2}
xdqs_t pad_dqs_t vdd 0 pin_en pin_c0 pin_c1 pin_c2 pin_c3 pin_c4 pin_c5 pin_c6 odt_array u=4
vdqs_t pad_dqs_t 0 {vdd/2}
xdqs_c pad_dqs_c vdd 0 pin_en pin_c0 pin_c1 pin_c2 pin_c3 pin_c4 pin_c5 pin_c6 odt_array u=4
vdqs_c pad_dqs_c 0 {vdd/2}

* Newton from all-zero nodes fails on the NAND stacks, and the gmin stepping that follows can end in a
* singular-matrix warning, so every driver starts at its logic level: gate low where its bit is 1.
.nodeset v(xdq.gate0)={e0 ? 0.001 : vdd - 0.001} v(xdq.stack0)=0.001 v(xdq.gate1)={e1 ? 0.001 : vdd - 0.001}
+ v(xdq.stack1)=0.001 v(xdq.gate2)={e2 ? 0.001 : vdd - 0.001} v(xdq.stack2)=0.001
+ v(xdq.gate3)={e3 ? 0.001 : vdd - 0.001} v(xdq.stack3)=0.001 v(xdq.gate4)={e4 ? 0.001 : vdd - 0.001}
+ v(xdq.stack4)=0.001 v(xdq.gate5)={e5 ? 0.001 : vdd - 0.001} v(xdq.stack5)=0.001
+ v(xdq.gate6)={e6 ? 0.001 : vdd - 0.001} v(xdq.stack6)=0.001
+ v(xdqs_t.gate0)={e0 ? 0.001 : vdd - 0.001} v(xdqs_t.stack0)=0.001 v(xdqs_t.gate1)={e1 ? 0.001 : vdd - 0.001}
+ v(xdqs_t.stack1)=0.001 v(xdqs_t.gate2)={e2 ? 0.001 : vdd - 0.001} v(xdqs_t.stack2)=0.001
+ v(xdqs_t.gate3)={e3 ? 0.001 : vdd - 0.001} v(xdqs_t.stack3)=0.001 v(xdqs_t.gate4)={e4 ? 0.001 : vdd - 0.001}
+ v(xdqs_t.stack4)=0.001 v(xdqs_t.gate5)={e5 ? 0.001 : vdd - 0.001} v(xdqs_t.stack5)=0.001
+ v(xdqs_t.gate6)={e6 ? 0.001 : vdd - 0.001} v(xdqs_t.stack6)=0.001
+ v(xdqs_c.gate0)={e0 ? 0.001 : vdd - 0.001} v(xdqs_c.stack0)=0.001 v(xdqs_c.gate1)={e1 ? 0.001 : vdd - 0.001}
+ v(xdqs_c.stack1)=0.001 v(xdqs_c.gate2)={e2 ? 0.001 : vdd - 0.001} v(xdqs_c.stack2)=0.001
+ v(xdqs_c.gate3)={e3 ? 0.001 : vdd - 0.001} v(xdqs_c.stack3)=0.001 v(xdqs_c.gate4)={e4 ? 0.001 : vdd - 0.001}
+ v(xdqs_c.stack4)=0.001 v(xdqs_c.gate5)={e5 ? 0.001 : vdd - 0.001} v(xdqs_c.stack5)=0.001
+ v(xdqs_c.gate6)={e6 ? 0.001 : vdd - 0.001} v(xdqs_c.stack6)=0.001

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
dc vdq $&sweep_start $&sweep_top $&sweep_step
wrdata odt_pad_sweep.txt i(vdq)
.endc
