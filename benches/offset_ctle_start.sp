* munodt offset bench, CTLE and slicer, starting point: the operating point of the nominal instance alone, CLK
* low, both slicers precharged; every node of it is copied to every instance as the search steps' .nodeset.
*
* Run by hand: a top file that includes a corner header (models, .param vdd), the cells' netlist (ctle,
* strongarm, sr_latch), spice/slicer.spice, then this deck. It reads offset_ctle_start_instances.spice from
* the folder it runs in (the offset bench writes it): the instance's own copies of the CTLE and the two slicers,
* its fixture (offset_ctle.sp) and blocks, and a .nodeset of the precharged latches (with it Newton needs a few
* iterations, without it hundreds: the latches have no clean DC solution). Prints every node.

.include offset_ctle.sp
.include offset_ctle_start_instances.spice

.control
op
print all
.endc
