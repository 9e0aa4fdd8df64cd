* munodt turnaround bench: the pin slice (spice/munodt.spice's parts less the replicas and the calibration
* comparator, which are off after hold) from a write burst to a read burst on one set of drivers. The bench DRAM
* terminates each pin (50 ohm to VDDQ) while dram_term is 1 and drives it (40 ohm Thevenin) while dram_on is 1.
* The logic's transmit outputs (TD, TS, SER_RST, RX_RST) come at TX_CLK timing, its pin controls (ODT_EN, WR_EN,
* CTLE_EN) at clk timing, all from the stimulus file, as do the DRAM's dq_drive, dqs_t_drive, dqs_c_drive, dram_on
* and dram_term.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes, in
* this order, a corner header (models, .param vdd vddq res_scale cap_scale), the cells' netlist, the levels
* spice/slicer.spice, strobe.spice, demux.spice, driver.spice, pin_drivers.spice, munodt_rx.spice,
* gate_timing.spice, write_strobe.spice and tx_path.spice, this deck and the stimulus file, then gives .param
* e0..e6 and f0..f6 (the held words' bits, LSB first) and t_stop. The turnaround bench writes both beside its run
* (turnaround.sp, turnaround_stimulus.spice).
* Writes turnaround.txt: time, the probes of the wrdata line in order, and the IP supply's current.

.include channel.spice                                ; stripline and pad

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, the code held at tt
.param f0=0 f1=0 f2=1 f3=1 f4=1 f5=1 f6=0             ; F = 60, about 50 ohm at tt
.param t_enable=490p                                  ; the transmit clock's dividers start, in TCK_T's low half
.param tck_period=166.667p tck_sharpness=2.5         ; 6 GHz; tanh(2.5 sin): 12.6 ps from 20 to 80 %
.param tck_swing=0.15                                 ; each leg VDD/2 +- 0.15 V, 0.6 V differential peak to peak
.param t_stop=20n
.csparam t_stop={t_stop}

* supplies, ramped from 0 V: the run starts from uic, since the latches and flops have no clean operating point
Vvdd vdd 0 pwl(0 0 100p {vdd})
Vvddq vddq 0 pwl(0 0 100p {vddq})

* bench DRAM: its drivers (40 ohm while dram_on is 1, none while 0) and its termination (50 ohm to VDDQ while
* dram_term is 1), both switched over the DRAM's 20 ps edges; fixed at every corner
Bdrive_dq 0 dq i = v(dram_on) * (v(dq_drive) - v(dq)) / 40
Bdrive_t 0 dqs_t i = v(dram_on) * (v(dqs_t_drive) - v(dqs_t)) / 40
Bdrive_c 0 dqs_c i = v(dram_on) * (v(dqs_c_drive) - v(dqs_c)) / 40
Bterm_dq 0 dq i = v(dram_term) * (v(vddq) - v(dq)) / 50
Bterm_t 0 dqs_t i = v(dram_term) * (v(vddq) - v(dqs_t)) / 50
Bterm_c 0 dqs_c i = v(dram_term) * (v(vddq) - v(dqs_c)) / 50

* pads and channel: the DRAM's pads (dq, dqs_t, dqs_c), one line a pin, the IP's pads (dq_ip, dqs_t_ip, dqs_c_ip)
Xpad_dq_dram dq pad
Xline_dq dq dq_ip stripline
Xpad_dq_ip dq_ip pad
Xpad_t_dram dqs_t pad
Xline_t dqs_t dqs_t_ip stripline
Xpad_t_ip dqs_t_ip pad
Xpad_c_dram dqs_c pad
Xline_c dqs_c dqs_c_ip stripline
Xpad_c_ip dqs_c_ip pad

* the receiver's reference, fixed at every corner
Vvref vref_source 0 pwl(0 0 100p 0.50)
Rvref vref_source vref 100
Cvref vref 0 2p

* held words through 1 kohm: E (the pull-up word at the 50 ohm setting and the code cells') and F (the pull-down's)
Vc0 c0_source 0 pwl(0 0 100p {e0*vdd})
Vc1 c1_source 0 pwl(0 0 100p {e1*vdd})
Vc2 c2_source 0 pwl(0 0 100p {e2*vdd})
Vc3 c3_source 0 pwl(0 0 100p {e3*vdd})
Vc4 c4_source 0 pwl(0 0 100p {e4*vdd})
Vc5 c5_source 0 pwl(0 0 100p {e5*vdd})
Vc6 c6_source 0 pwl(0 0 100p {e6*vdd})
Rc0 c0_source c0 1k
Rc1 c1_source c1 1k
Rc2 c2_source c2 1k
Rc3 c3_source c3 1k
Rc4 c4_source c4 1k
Rc5 c5_source c5 1k
Rc6 c6_source c6 1k
Vf0 f0_source 0 pwl(0 0 100p {f0*vdd})
Vf1 f1_source 0 pwl(0 0 100p {f1*vdd})
Vf2 f2_source 0 pwl(0 0 100p {f2*vdd})
Vf3 f3_source 0 pwl(0 0 100p {f3*vdd})
Vf4 f4_source 0 pwl(0 0 100p {f4*vdd})
Vf5 f5_source 0 pwl(0 0 100p {f5*vdd})
Vf6 f6_source 0 pwl(0 0 100p {f6*vdd})
Rf0 f0_source f0 1k
Rf1 f1_source f1 1k
Rf2 f2_source f2 1k
Rf3 f3_source f3 1k
Rf4 f4_source f4 1k
Rf5 f5_source f5 1k
Rf6 f6_source f6 1k

* the controller's transmit clock, each leg through 50 ohm and 5 fF, and the logic's TCK_EN
Btck_t tck_t_source 0 v = {vdd/2} + {tck_swing} * tanh({tck_sharpness} * sin(2 * pi * (time - {tck_period/4 + 10p})
+ / {tck_period})) / tanh({tck_sharpness})
Btck_c tck_c_source 0 v = {vdd/2} - {tck_swing} * tanh({tck_sharpness} * sin(2 * pi * (time - {tck_period/4 + 10p})
+ / {tck_period})) / tanh({tck_sharpness})
Rtck_t tck_t_source tck_t 50
Ctck_t tck_t 0 5f
Rtck_c tck_c_source tck_c 50
Ctck_c tck_c 0 5f
Vtck_en tck_en_source 0 pwl(0 0 {t_enable} 0 {t_enable + 20p} {vdd})
Rtck_en tck_en_source tck_en 1k
Ctck_en tck_en 0 5f

* the logic's outputs, each through 1 kohm and 5 fF: the serializer's word, strobe toggle and reset and the demux
* reset (TX_CLK timing), the pins' mode (clk timing)
Rtd0 td0_source td0 1k
Ctd0 td0 0 5f
Rtd1 td1_source td1 1k
Ctd1 td1 0 5f
Rtd2 td2_source td2 1k
Ctd2 td2 0 5f
Rtd3 td3_source td3 1k
Ctd3 td3 0 5f
Rtd4 td4_source td4 1k
Ctd4 td4 0 5f
Rtd5 td5_source td5 1k
Ctd5 td5 0 5f
Rtd6 td6_source td6 1k
Ctd6 td6 0 5f
Rtd7 td7_source td7 1k
Ctd7 td7 0 5f
Rts ts_source ts 1k
Cts ts 0 5f
Rser_rst ser_rst_source ser_rst 1k
Cser_rst ser_rst 0 5f
Rrx_rst rx_rst_source rx_rst 1k
Crx_rst rx_rst 0 5f
Rodt_en odt_en_source odt_en 1k
Codt_en odt_en 0 5f
Rwr_en wr_en_source wr_en 1k
Cwr_en wr_en 0 5f
Rctle_en ctle_en_source ctle_en 1k
Cctle_en ctle_en 0 5f
Ctx_clk tx_clk 0 2f                                   ; the logic's clock tree input

* the pin slice after hold: the receive side (rx_path), the transmit path with the read gate (tx_path, MODE =
* ODT_EN) and the pins' drivers behind their mode gates (pin_drivers, TERM = ODT_EN, EN = WR_EN), all on VDD
Xrx dq_ip dqs_t_ip dqs_c_ip vref vdd 0 c0 c1 c2 c3 c4 c5 c6 ctle_en gate rx_rst
+ e0 e1 e2 e3 e4 e5 e6 e7 o0 o1 o2 o3 o4 o5 o6 o7 rx_path
Xtx tck_t tck_c tck_en ser_rst ts odt_en td0 td1 td2 td3 td4 td5 td6 td7 c0 c1 c2 c3 c4 c5 c6
+ out out_post_b dqs_d gate tx_clk vdd 0 tx_path
Xpins dq_ip dqs_t_ip dqs_c_ip out out_post_b dqs_d wr_en odt_en vdd 0 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6
+ pin_drivers

* a source corner that lands a few ulps after a time point is dropped, not stepped onto (benches/ser.sp); the
* lane's step (benches/lane.sp)
.option minbreak=1e-17
.control
save v(dq) v(dqs_t) v(dqs_c) v(dq_ip) v(dqs_t_ip) v(dqs_c_ip) v(xrx.clk_e) v(xrx.clk_o) v(tx_clk) v(gate) v(odt_en)
+ v(wr_en) v(rx_rst) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
+ i(vvdd)
tran 1p $&t_stop 0 2p uic
wrdata turnaround.txt v(dq) v(dqs_t) v(dqs_c) v(dq_ip) v(dqs_t_ip) v(dqs_c_ip) v(xrx.clk_e) v(xrx.clk_o) v(tx_clk)
+ v(gate) v(odt_en) v(wr_en) v(rx_rst) v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(o0) v(o1) v(o2) v(o3)
+ v(o4) v(o5) v(o6) v(o7) i(vvdd)
.endc
