* munodt lane testbench: read bursts at the DRAM's timing on the receiver's read path, on the bench parts of
* lane_bench.spice. The read gate is the gate timing block's GATE_T on the logic's gate stream (td, inverted); the
* demux reset is the logic's rx_rst; the 16 latch outputs go to the logic's read-out.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes, in
* this order, a corner header (models and the corner's .param line), the cells' netlist, the levels
* spice/slicer.spice, strobe.spice, demux.spice, driver.spice, munodt_rx.spice, pin_drivers.spice and
* gate_timing.spice, this deck and
* the stimulus file, then gives .param e0..e6 (the held code's bits, LSB first), wl_lane and wl_path_lane, and the
* .tran line. The lane bench writes such a top file beside its run (lane.sp and stimulus.spice in the run's folder).

.include lane_bench.spice

* the receiver's read path (munodt_rx less its replica and calibration comparator, which are off after hold
* and would add 119 devices to every Newton iteration); the pins' drivers and the gate timing are lane_bench.spice's
Xrx dq dqs_t dqs_c vref vdd 0 c0 c1 c2 c3 c4 c5 c6 enable gate rx_rst
+ e0 e1 e2 e3 e4 e5 e6 e7 o0 o1 o2 o3 o4 o5 o6 o7 rx_path wl={wl_lane} wl_path={wl_path_lane}

* a source corner that lands a few ulps after a time point is dropped, not stepped onto (benches/ser.sp)
.option minbreak=1e-17
