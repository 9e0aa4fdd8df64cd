* munodt demux bench: the two slicers' SR-latch outputs and clocks as a DRAM's read bursts drive them through the
* strobe path, into the static one-hot latch demux (spice/demux.spice); its 16 latch outputs into the logic's
* inputs, the clock pins' load and the demux's own supply current.
*
* The bench's stimulus file gives every time-dependent source: the clocks CLK_E and CLK_O parked (CLK_E low,
* CLK_O high) between bursts and toggling as DQS does in a burst (one preamble cycle, the data, a half-cycle or
* 1.5-cycle postamble); RST high between bursts; the slicers' decisions on QE/QEB and QO/QOB, each a slicer's
* clock-to-Q after its evaluate (rising) edge. After the last burst the clocks stay parked for 1 us before the
* outputs are read.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (count_flop, store_latch),
* spice/demux.spice, this deck, then the stimulus file (clock_e_source, clock_o_source, rst_source, qe_source,
* qeb_source, qo_source, qob_source). The demux bench writes both beside its run (demux.sp and
* demux_stimulus.spice). Writes demux.txt: time and each probe, in the order of the wrdata line.

.param ramp=100p                                      ; supplies from 0 V, so the run needs no operating point
.csparam stop=22550p                                ; 10 UI after the last burst's last edge

.include demux_circuit.spice

* supplies ramp from 0 V; the demux has its own, to measure its power
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdd_demux vdd_demux 0 pwl(0 0 {ramp} {vdd})

* a 2 ps largest step: longer ones stop with "timestep too small" as the counters switch (tt). The run's last
* state, every node, goes to demux_end.raw for the park's run (demux_hold.sp).
.control
tran 1p $&stop 0 2p uic
wrdata demux.txt v(clk_e) v(clk_o) v(qe) v(qeb) v(qo) v(qob) v(rst)
+ v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
+ v(xdemux.sel0_e) v(xdemux.sel1_e) v(xdemux.sel2_e) v(xdemux.sel3_e) v(xdemux.sel4_e) v(xdemux.sel5_e)
+ v(xdemux.sel6_e) v(xdemux.sel7_e) v(xdemux.sel0_o) v(xdemux.sel1_o) v(xdemux.sel2_o) v(xdemux.sel3_o)
+ v(xdemux.sel4_o) v(xdemux.sel5_o) v(xdemux.sel6_o) v(xdemux.sel7_o)
+ i(vsense_e) i(vsense_o) i(vdd_demux)
set filetype=binary
write demux_end.raw
.endc
