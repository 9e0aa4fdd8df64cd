* munodt lane bench parts, shared by the lane (lane.sp) and its gate run (lane_gate.sp): supplies, the DRAM's
* switched drivers, channel, pads, the bench references, the held code and the write drivers' pull-down code, the
* controller's transmit clock and the logic's outputs. The stimulus file gives the DRAM's sources dq_drive,
* dqs_t_drive, dqs_c_drive (between 0 and vddq) and dram_on (1 driving, 0 released), and the logic's td0_source ..
* td7_source, ser_rst_source and rx_rst_source (PWL between 0 and vdd at TX_CLK timing).

.include channel.spice                                ; stripline and pad

.param t_enable=490p                                  ; the transmit clock's dividers start, in TCK_T's low half
.param tck_period=166.667p tck_sharpness=2.5         ; 6 GHz; tanh(2.5 sin): 12.6 ps from 20 to 80 %
.param tck_swing=0.15                                 ; each leg VDD/2 +- 0.15 V, 0.6 V differential peak to peak

* supplies, ramped from 0 V: the run starts from uic, since the latches and flops have no clean operating point.
* The gate timing block on a supply of its own, for its energy.
Vvdd vdd 0 pwl(0 0 100p {vdd})
Vvdd_gate vdd_gate 0 pwl(0 0 100p {vdd})
Vvddq vddq 0 pwl(0 0 100p {vddq})

* DRAM drivers: 40 ohm Thevenin while dram_on is 1, no current (released) while it is 0; dram_on ramps over the
* DRAM's 20 ps edges. Fixed at every corner.
Bdrive_dq 0 dq_tx i = v(dram_on) * (v(dq_drive) - v(dq_tx)) / 40
Bdrive_t 0 dqs_t_tx i = v(dram_on) * (v(dqs_t_drive) - v(dqs_t_tx)) / 40
Bdrive_c 0 dqs_c_tx i = v(dram_on) * (v(dqs_c_drive) - v(dqs_c_tx)) / 40

* channel and pads
Xpad_dq_tx dq_tx pad
Xline_dq dq_tx dq stripline
Xpad_dq_rx dq pad
Xpad_t_tx dqs_t_tx pad
Xline_t dqs_t_tx dqs_t stripline
Xpad_t_rx dqs_t pad
Xpad_c_tx dqs_c_tx pad
Xline_c dqs_c_tx dqs_c stripline
Xpad_c_rx dqs_c pad

* bench references, fixed at every corner
Vvref vref_source 0 pwl(0 0 100p 0.50)
Rvref vref_source vref 100
Cvref vref 0 2p

* held code and controls through 1 kohm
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
* The write drivers' pull-down code: F = 127, every code switch on. The off pull-down then joins every leg's
* node and the shared common node to the pad through the leg resistors, the most capacitance that it can show
* the pad; a calibrated F (near 50 to 85) shows less. The lane bench's pad capacitance figure is at this F.
Vf f_source 0 pwl(0 0 100p {vdd})
Rf f_source f 1k
* read mode: the mode gates' TERM, CTLE and the DQS receiver on (CTLE_EN, which rx_path ties to the receiver's ON),
* and the read gate's MODE
Venable enable_source 0 pwl(0 0 100p {vdd})
Renable enable_source enable 1k

* the controller's transmit clock, each leg through 50 ohm and 5 fF (the serializer bench's squared sine, whose
* clock run times the logic's sources)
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

* the logic's outputs at TX_CLK timing, each through 1 kohm and 5 fF: the gate stream, the serializer's reset and
* the demux reset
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
Rser_rst ser_rst_source ser_rst 1k
Cser_rst ser_rst 0 5f
Rrx_rst rx_rst_source rx_rst 1k
Crx_rst rx_rst 0 5f
Ctx_clk tx_clk 0 2f                                   ; the logic's clock tree input

* the pin slice's transmit path in read mode (tx_path_read): its clock receiver and serializer, which carries the
* logic's gate stream (TS low, MODE = read mode), and the read gate; the write strobe, static in read mode, is its
* input's load there, and its output, the DQS mode gates' D, is held at its rest level (high) through 1 kohm
Xgate tck_t tck_c tck_en ser_rst enable td0 td1 td2 td3 td4 td5 td6 td7 ser_out ser_post_b gate tx_clk vdd_gate 0
+ tx_path_read wl={wl_lane}
Vdqs_rest dqs_rest_source 0 pwl(0 0 100p {vdd})
Rdqs_rest dqs_rest_source dqs_rest 1k

* the pins' drivers behind their mode gates in read mode (TERM high, EN low): every slice's pull-up terminates at
* the held code (the 50 ohm setting); D of DQ's gates from the serializer, as in the pin slice
Xpins dq dqs_t dqs_c ser_out ser_post_b dqs_rest 0 enable vdd 0 c0 c1 c2 c3 c4 c5 c6 f f f f f f f pin_drivers
+ wl={wl_lane}
