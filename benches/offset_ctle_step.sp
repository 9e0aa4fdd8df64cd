* munodt offset bench, CTLE and slicer, one step of the flip search: every instance at its own input
* IN - REF (input_k), the clock rising at 5 ps, each decision Q - QB read at 99 ps.
*
* Run by hand: a top file that includes a corner header (models, .param vdd), the cells' netlist (ctle,
* strongarm, sr_latch), spice/slicer.spice, then this deck, then .param input_0=.. input_N=.. (volts). It reads
* offset_ctle_instances.spice from the folder it runs in (the offset bench writes it): each instance's own
* mismatched copies of the CTLE and the two slicers, its fixture (offset_ctle.sp) and blocks, the measures
* decision_k and complement_k of its Q and QB, and the .nodeset that the starting point gave.

.include offset_ctle.sp
.include offset_ctle_instances.spice

* a 2 ps largest step: ASAP7 runs stop on longer ones. The measures make a batch run do the .tran itself.
.tran 2p {stop}
