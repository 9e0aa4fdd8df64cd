* munodt offset bench, CTLE and slicer, starting point: the operating point of the nominal instance alone, CLK
* low, both slicers precharged; every node of it is copied to every instance as the search steps' .nodeset.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (ctle, strongarm, sr_latch),
* spice/slicer.spice, this deck and a stimulus file, then gives .param input_0=0. The stimulus file holds the
* instance: its own copies of the CTLE and the two slicers, its fixture (offset_ctle.sp) and blocks, and a
* .nodeset of the precharged latches (with it Newton needs a few iterations, without it hundreds: the latches
* have no clean DC solution). The offset bench writes both beside its run (ctle_start.sp and
* ctle_start_stimulus.spice). Prints every node.

.include offset_ctle.sp

.control
op
print all
.endc
