* munodt offset bench, CTLE and slicer, one step of the flip search: every instance at its own input
* IN - REF (input_k), the clock rising at 5 ps, each decision Q - QB read at 99 ps.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (ctle, strongarm, sr_latch),
* spice/slicer.spice, this deck and a stimulus file, then gives .param input_0=.. input_N=.. (volts). The
* stimulus file holds the instances: each one's own mismatched copies of the CTLE and the two slicers, its
* fixture (offset_ctle.sp) and blocks, the measures decision_k and complement_k of its Q and QB, and the
* .nodeset that the starting point gave. The offset bench writes both beside each run (ctle_0.sp and
* ctle_0_stimulus.spice, ctle_1 and so on).

.include offset_ctle.sp

* a 2 ps largest step: ASAP7 runs stop on longer ones. The measures make a batch run do the .tran itself.
.tran 2p {stop}
