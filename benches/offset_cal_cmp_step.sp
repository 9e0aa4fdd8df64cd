* munodt offset bench, calibration comparator, one step of the flip search: every instance at its own input
* V_IN - VDD/2 (input_k), the clock rising at 5 ps, each decision OUT - OUTB read at 199 ps.
*
* Run by hand: a top file that includes a corner header (models, .param vdd), the cells' netlist (cal_cmp),
* spice/slicer.spice, then this deck, then .param input_0=.. input_N=.. (volts). It reads
* offset_cal_cmp_instances.spice from the folder it runs in (the offset bench writes it): each instance's own
* mismatched copy of cal_cmp, its fixture (offset_cal_cmp.sp) and cell, the measures decision_k and
* complement_k of OUT and its complement, and the .nodeset that the starting point gave.

.include offset_cal_cmp.sp
.include offset_cal_cmp_instances.spice

* a 2 ps largest step: ASAP7 runs stop on longer ones. The measures make a batch run do the .tran itself.
.tran 2p {stop}
