* munodt model bench, front end, DC: the DRAM driver swept from 0 to VDDQ in 200 steps; the DQ pin, VREF, the
* CTLE's differential output and its degeneration. Both slicers precharge (CLK low): an evaluating one has no
* clean DC solution. The model reads the termination's static curve and the CTLE's DC relation from it.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd, vddq, cap_scale), the cells' netlist (odt_array, nmos_array,
* predriver, ctle, strongarm, sr_latch), spice/slicer.spice, spice/driver.spice and this deck, then gives .param e0=.. e6=.. for the held code. No
* stimulus file. The model bench writes such a top file beside its run (model_front_dc.sp). Writes
* model_front_dc.txt: the driver level and, in the order of the wrdata line, each probe.

.include channel.spice
.include model_front.sp

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; held code E = 87, as at tt
.param wl_model=0.15f                                 ; wire load on every net, as in the lane
.param settled=1                                      ; sources start at their levels: no power-up ramp
.param clock_e=0 clock_o=0                            ; both slicers precharge
.param sweep_points=201
.csparam dq_top={vddq} dq_step={vddq/(sweep_points - 1)}

vdq dq_drive 0 dc 0                                   ; the DRAM driver's level, swept

.options sparse
.control
dc vdq 0 $&dq_top $&dq_step
wrdata model_front_dc.txt v(dq) v(vref) v(outp) v(outn) v(xctle.source_in) v(xctle.source_ref)
.endc
