* munodt offset bench, calibration comparator, starting point: the operating point of the first instance alone,
* CLK low, the StrongARM precharged; every node of it is copied to every instance as the search steps' .nodeset.
*
* Run by hand: a top file that includes a corner header (models, .param vdd), the cells' netlist (cal_cmp),
* spice/slicer.spice, then this deck. It reads offset_cal_cmp_start_instances.spice from the folder it runs in
* (the offset bench writes it): the instance's own copy of cal_cmp, its fixture (offset_cal_cmp.sp) and cell,
* and a .nodeset of the precharged latch (the latch has no clean DC solution). Prints every node.

.include offset_cal_cmp.sp
.include offset_cal_cmp_start_instances.spice

.control
op
print all
.endc
