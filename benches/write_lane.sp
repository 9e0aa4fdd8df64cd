* munodt write lane testbench: the transmit path on the bench parts of write_lane_bench.spice. The logic's word,
* strobe toggle and serializer reset come from the stimulus file at TX_CLK timing; write mode from t_enable on.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd vddq res_scale cap_scale), the cells' netlist, the levels
* spice/driver.spice, spice/write_strobe.spice and spice/tx_path.spice (or benches/standins/tx_path.spice), this
* deck and the stimulus file, then gives .param e0..e6 f0..f6 (the held words' bits, LSB first), wl_lane, t_stop
* and max_step. The write-lane bench writes such a top file beside its run (write_lane.sp in the run's folder, the
* stimulus in write_lane_stimulus.spice); its stand-in runs name benches/standins/tx_path.spice in place of the
* transmit path and its strobe delay.

.include write_lane_bench.spice

.param wl_lane=0.15f

* the transmit path: clock receiver, dividers, serializer, strobe delay on E, write gates
Xtx tck_t tck_c enable rst ts td0 td1 td2 td3 td4 td5 td6 td7 c0 c1 c2 c3 c4 c5 c6 up_dq dn_dq up_post dn_post
+ up_t dn_t up_c dn_c tx_clk vdd 0 tx_path wl={wl_lane}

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
save v(dq) v(dqs_t) v(dqs_c) v(dq_ip) v(dqs_t_ip) v(dqs_c_ip) v(up_dq) v(dn_dq) v(up_t) v(dn_t) v(tx_clk)
+ i(vvdd) i(vvddq)
tran 0.5p $&t_stop 0 $&max_step uic
wrdata write_lane.txt v(dq) v(dqs_t) v(dqs_c) v(dq_ip) v(dqs_t_ip) v(dqs_c_ip) v(up_dq) v(dn_dq) v(up_t) v(dn_t)
+ v(tx_clk) i(vvdd) i(vvddq)
.endc
