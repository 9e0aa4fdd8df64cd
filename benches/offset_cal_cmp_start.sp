* munodt offset bench, calibration comparator, starting point: the operating point of the first instance alone,
* CLK low, the StrongARM precharged; every node of it is copied to every instance as the search steps' .nodeset.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (cal_cmp), spice/slicer.spice,
* this deck and a stimulus file, then gives .param input_0=0. The stimulus file holds the instance: its own copy
* of cal_cmp, its fixture (offset_cal_cmp.sp) and cell, and a .nodeset of the precharged latch (the latch has no
* clean DC solution). The offset bench writes both beside its run (cal_cmp_start.sp and
* cal_cmp_start_stimulus.spice; cal_cmp_timing_start for the integration time). Prints every node.

.include offset_cal_cmp.sp

.control
op
print all
.endc
