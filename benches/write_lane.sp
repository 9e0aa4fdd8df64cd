* munodt write lane testbench: the transmit path on the bench parts of write_lane_bench.spice. The logic's word,
* strobe toggle and serializer reset come from the stimulus file at TX_CLK timing; write mode from t_enable on.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd vddq res_scale cap_scale), the cells' netlist, the levels
* spice/driver.spice, spice/pin_drivers.spice, spice/write_strobe.spice, spice/gate_timing.spice and spice/tx_path.spice
* (or benches/standins/tx_path.spice in place of the last three), this
* deck and the stimulus file, then gives .param e0..e6 f0..f6 (the held words' bits, LSB first), wl_lane, t_stop
* and max_step. The write-lane bench writes such a top file beside its run (write_lane.sp in the run's folder, the
* stimulus in write_lane_stimulus.spice); its stand-in runs name benches/standins/tx_path.spice in place of the
* transmit path and its strobe delay.

.include write_lane_bench.spice

.param wl_lane=0.15f

* the pin slice in write mode: the transmit path (clock receiver, dividers, serializer, read gate held shut by
* MODE low, strobe delay on E) and the pins' drivers behind their mode gates (EN high from t_enable, TERM low),
* pulling up at E and down at F. DQ's four slices are split: three on the bit (main) and one on the bit before it,
* inverted (post-cursor), which takes a quarter of the swing off every bit that repeats its predecessor; the pin
* stays at 50 ohm, since each slice is calibrated by the same words.
Xtx tck_t tck_c enable rst ts 0 td0 td1 td2 td3 td4 td5 td6 td7 c0 c1 c2 c3 c4 c5 c6 out out_post_b dqs_d gate_t
+ tx_clk vdd 0 tx_path wl={wl_lane}
Xpins dq_ip dqs_t_ip dqs_c_ip out out_post_b dqs_d enable 0 vdd 0 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6
+ pin_drivers wl={wl_lane}

* the receiver's inputs on their pads, off (CTLE_EN and ON low): the CTLE on DQ, the DQS receiver on DQS_T and
* DQS_C, its EN on the read gate
Xctle dq_ip vref ctle_p ctle_n 0 vdd 0 ctle wl={wl_lane}
Xdqs_amp dqs_t_ip dqs_c_ip gate_t 0 ckt ckc vdd 0 dqs_amp wl={wl_lane}

.param t_stop=4n
.param max_step=2.2p
.csparam t_stop={t_stop}
.csparam max_step={max_step}
.options method=gear
* a source corner that lands a few ulps after a time point is dropped, not stepped onto; and currents and voltages
* converge to abstol and vntol a tenth of ngspice's: with its own the run stopped with "timestep too small"
* (2.5e-24 s) at ff_cold on the TCK pin (50 ohm and 5 fF), whatever the method and the largest step
.option minbreak=1e-17 abstol=1e-13 vntol=1e-7

* Writes write_lane.txt: the DRAM's pads, the IP's pads, the drivers' UP and DN, TX_CLK and both supplies' currents.
* The largest step: 2.2 ps, as the serializer bench's (at 2 ps the run stopped at ff_cold on the TCK pins).
.control
save v(dq) v(dqs_t) v(dqs_c) v(dq_ip) v(dqs_t_ip) v(dqs_c_ip) v(xpins.up_dq) v(xpins.dn_dq) v(xpins.up_t)
+ v(xpins.dn_t) v(tx_clk)
+ i(vvdd) i(vvddq)
tran 0.5p $&t_stop 0 $&max_step uic
wrdata write_lane.txt v(dq) v(dqs_t) v(dqs_c) v(dq_ip) v(dqs_t_ip) v(dqs_c_ip) v(xpins.up_dq) v(xpins.dn_dq)
+ v(xpins.up_t) v(xpins.dn_t)
+ v(tx_clk) i(vvdd) i(vvddq)
.endc
