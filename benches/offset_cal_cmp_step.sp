* munodt offset bench, calibration comparator, one step of the flip search: every instance at its own input
* V_IN - VDD/2 (input_k), the clock rising at 5 ps, each decision OUT - OUTB read at 199 ps.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (cal_cmp), spice/slicer.spice,
* this deck and a stimulus file, then gives .param input_0=.. input_N=.. (volts). The stimulus file holds the
* instances: each one's own mismatched copy of cal_cmp, its fixture (offset_cal_cmp.sp) and cell, the measures
* decision_k and complement_k of OUT and its complement, and the .nodeset that the starting point gave. The
* offset bench writes both beside each run (cal_cmp_0.sp and cal_cmp_0_stimulus.spice, cal_cmp_1 and so on).

.include offset_cal_cmp.sp

* a 2 ps largest step: ASAP7 runs stop on longer ones. The measures make a batch run do the .tran itself.
.tran 2p {stop}
