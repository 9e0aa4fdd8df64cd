* munodt lane gate run: the lane's gate timing block on the DQS receiver's EN, the lane's TX_CLK and the logic's
* sources, for the gate stream's delay at the corner (TX_CLK rise to GATE_T, LATENCY UI + d) and the DQS receiver's
* delay from the pads to its outputs, which the gate's training takes. The DRAM drives its static cycle (DQS_T low,
* DQS_C high) but for four DQS edges while the gate is open, so the receiver's gated output stage loads GATE_T as in
* the lane.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes, in
* this order, a corner header, the cells' netlist, the levels of the lane (benches/lane.sp), this deck and a
* stimulus file with the DRAM's and the logic's sources (as the lane's), then gives .param e0..e6, wl_path_lane and
* t_stop. The lane bench writes both beside its run (lane_gate.sp, lane_gate_stimulus.spice).
* Writes lane_gate.txt: time, TX_CLK, GATE_T, the DQS pads and the receiver's outputs CKT and CKC.

.include lane_bench.spice

.param wl_lane=0.15f wl_path_lane=0.15f
.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, the code held at tt
.param t_stop=4n
.csparam t_stop={t_stop}

* the DQS receiver (as in rx_path), GATE_T on its EN; the pins' drivers terminate the pads (lane_bench.spice)
Xstrobe dqs_t dqs_c gate enable c0 c1 c2 c3 c4 c5 c6 clk_e clk_o vdd 0 strobe wl={wl_path_lane}

* a source corner that lands a few ulps after a time point is dropped, not stepped onto (benches/ser.sp)
.option minbreak=1e-17
.control
tran 0.5p $&t_stop 0 1.8p uic
wrdata lane_gate.txt v(tx_clk) v(gate) v(dqs_t) v(dqs_c) v(xstrobe.clock_true) v(xstrobe.clock_complement)
.endc
