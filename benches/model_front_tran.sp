* munodt model bench, front end, transient: power-up with the driver low, one rise at 2.2 ns, one fall at
* 4.4 ns, then 48 bits of PRBS9 from 6.6 ns (a pattern the lane never sends), the even slicer evaluating and the
* odd one precharging, as at any instant in the lane. The model takes the termination's edge response and fits
* the CTLE's degeneration state and output to this run.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd, vddq, cap_scale), the cells' netlist (odt_array, nmos_array,
* predriver, ctle, strongarm, sr_latch), spice/slicer.spice, spice/driver.spice, this deck and a stimulus file that gives vdq into dq_drive, the DRAM
* driver (PWL, 0 to VDDQ, 20 ps edges), then gives .param e0=.. e6=.. for the held code. The model bench writes
* both beside its run (model_front_tran.sp and model_front_tran_stimulus.spice). Writes model_front.txt: time
* and, in the order of the wrdata line, each probe.

.include channel.spice
.include model_front.sp

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; held code E = 87, as at tt
.param wl_model=0.15f                                 ; wire load on every net, as in the lane
.param settled=0                                      ; everything ramps from 0 V, as in the lane
.param clock_e=1 clock_o=0                            ; even slicer evaluating, odd precharging
.param stop=10.9n                                     ; 0.3 ns past the last training bit

* 2 ps largest step, trapezoidal, from the ramped supplies (no operating point: the latches have no clean one)
.tran 1p {stop} 0 2p uic
.options method=trap
.control
run
wrdata model_front.txt v(dq) v(vref) v(outp) v(outn) v(xctle.source_in) v(xctle.source_ref)
.endc
