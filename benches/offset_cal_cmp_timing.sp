* munodt offset bench, calibration comparator, integration time: the nominal cal_cmp with IN at its flip, one
* clock edge; the bench reads the time from CLK's 50 % rise to the mean of the StrongARM's drain nodes at VDD/2,
* how long the input pair integrates before the latch takes over (the noise run's bandwidth).
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (cal_cmp), spice/slicer.spice,
* this deck and a stimulus file, then gives .param input_0=.. (V_IN - VDD/2 at the flip). The stimulus file
* holds the instance: its own copy of cal_cmp (no mismatch), its fixture and cell, and its .nodeset. The offset
* bench writes both beside its run (cal_cmp_timing.sp and cal_cmp_timing_stimulus.spice). Writes
* cal_cmp_timing.dat: time, CLK and both drain nodes.

.include offset_cal_cmp.sp

* a 2 ps largest step: ASAP7 runs stop on longer ones
.tran 2p {stop}
.control
run
wrdata cal_cmp_timing.dat v(clk_0) v(xcmp_0.drain_p) v(xcmp_0.drain_n)
.endc
