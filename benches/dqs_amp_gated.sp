* munodt DQS receiver bench with the read gate low: how far CKT rises from VSS and CKC falls from VDD with EN low
* and the receiver biased (ON high), while the pads toggle and then both sit at VDDQ, as when the DRAM releases
* them. A code cell at the held code on each output, as in the strobe path.
*
* To run it by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit), write a top file that
* includes, in this order: the corner's header (the kit's models and .param vdd res_scale cap_scale vddq), the
* cells' netlist, this deck, a stimulus file, and a .param line for e0..e6 (the held code's bits) and t_stop. The
* stimulus file gives
*   vdqs_t dqs_t_source 0 pwl(...)   vdqs_c dqs_c_source 0 pwl(...)   the DQS pads' open-circuit voltages:
*                                    toggling between the read levels, then both at vddq
* The slicer bench writes them beside its run (dqs_amp_gated.sp, dqs_amp_gated_stimulus.spice).
* Output: dqs_amp_gated.dat, time and v(dqs_t) v(dqs_c) v(ckt) v(ckc).

* e0..e6: the held code, bit 0 first (the defaults are code 87); t_stop: the transient's end
.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1
.param t_stop=1.76667e-09

* operating point kept from 1e14 V and NaN; breakpoints closer than minbreak dropped (see slicer_timing.sp)
.option rshunt=1e12 minbreak=1e-17

vdd vdd 0 {vdd}
* the receiver biased, as for the whole read mode, and the read gate low
von on 0 {vdd}
ven en 0 0
* the pads through 25 ohm: the 50 ohm termination in parallel with the 50 ohm channel
rdqs_t dqs_t_source dqs_t 25.0
rdqs_c dqs_c_source dqs_c 25.0

xamp dqs_t dqs_c en on ckt ckc vdd 0 dqs_amp

* the load: CKT and CKC each drive the input of a code cell at the held code, as in the strobe path, with
* 12 fF on each code cell's output (see dqs_amp.sp)
vcode_c0 code_c0 0 {e0*vdd}
vcode_c1 code_c1 0 {e1*vdd}
vcode_c2 code_c2 0 {e2*vdd}
vcode_c3 code_c3 0 {e3*vdd}
vcode_c4 code_c4 0 {e4*vdd}
vcode_c5 code_c5 0 {e5*vdd}
vcode_c6 code_c6 0 {e6*vdd}
xload_ckt ckt load_ckt code_c0 code_c1 code_c2 code_c3 code_c4 code_c5 code_c6 vdd 0 code_cell u=1
cload_ckt load_ckt 0 12f
xload_ckc ckc load_ckc code_c0 code_c1 code_c2 code_c3 code_c4 code_c5 code_c6 vdd 0 code_cell u=1
cload_ckc load_ckc 0 12f

.tran 0.2p {t_stop}

.control
optran 0 0 0 1p 500p 0
run
wrdata dqs_amp_gated.dat v(dqs_t) v(dqs_c) v(ckt) v(ckc)
.endc
