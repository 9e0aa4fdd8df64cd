* munodt model bench, kickback, at rest: the CTLE input at the same four levels as the clocked run, the slicer
* clocks held as in the front end bench (even slicer evaluating, odd precharging); the clocked run less this one
* is the kickback.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd, cap_scale), the cells' netlist (ctle, strongarm,
* sr_latch), spice/slicer.spice, this deck and a stimulus file that gives vin into in_drive, the CTLE input
* source, as in the clocked run. The model bench writes both beside its run (model_kickback_rest.sp and
* model_kickback_rest_stimulus.spice). Writes model_kickback_rest.txt: time and each probe.

.include channel.spice
.include model_kickback.sp

.param wl_model=0.15f                                 ; wire load on every net, as in the lane
.param stop=2.5n                                      ; four levels of 0.5 ns from 0.5 ns

* the slicer clocks at rest
vclock_e clock_e_source 0 pwl(0 0 100p {vdd})         ; even slicer evaluating, from a source ramped with VDD
rclock_e clock_e_source clk_e 100
vclock_o clk_o 0 0                                    ; odd slicer precharging

* 2 ps largest step, trapezoidal, from the ramped supplies
.tran 1p {stop} 0 2p uic
.options method=trap
.control
run
wrdata model_kickback_rest.txt v(outp) v(outn) v(clk_e) v(clk_o) v(qe) v(qo)
.endc
