* munodt write lane bench parts: supplies, the controller's transmit clock pair, the logic's controls and the held
* words through 1 kohm, the IP's pads, the channel and the bench DRAM. The pin slice's transmit path, drivers and mode
* gates, and the receiver's inputs (benches/write_lane.sp) sit between the logic's nets and the IP's pads. The
* stimulus file gives the logic's sources td0_source .. td7_source, ts_source and rst_source (PWL between 0 and vdd).
* The transmit clock and EN are the serializer bench's (benches/ser.sp), whose clock run times the words.

.include channel.spice                                ; stripline and pad

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, the code held at tt
.param f0=0 f1=0 f2=1 f3=1 f4=1 f5=1 f6=0             ; F = 60, about 50 ohm at tt
.param t_enable=490p                                  ; write mode from here, in TCK_T's low half: the dividers start
.param tck_period=166.667p tck_sharpness=2.5         ; 6 GHz; tanh(2.5 sin): 12.6 ps from 20 to 80 %
.param tck_swing=0.15                                 ; each leg VDD/2 +- 0.15 V, 0.6 V differential peak to peak

* supplies, ramped from 0 V: the run starts from uic, since the serializer's latches have no clean operating point
Vvdd vdd 0 pwl(0 0 100p {vdd})
Vvddq vddq 0 pwl(0 0 100p {vddq})

* the controller's transmit clock, each leg through 50 ohm and 5 fF
* (the serializer bench's squared sine, with no breakpoints: see benches/ser.sp)
Btck_t tck_t_source 0 v = {vdd/2} + {tck_swing} * tanh({tck_sharpness} * sin(2 * pi * (time - {tck_period/4 + 10p})
+ / {tck_period})) / tanh({tck_sharpness})
Btck_c tck_c_source 0 v = {vdd/2} - {tck_swing} * tanh({tck_sharpness} * sin(2 * pi * (time - {tck_period/4 + 10p})
+ / {tck_period})) / tanh({tck_sharpness})
Rtck_t tck_t_source tck_t 50
Ctck_t tck_t 0 5f
Rtck_c tck_c_source tck_c 50
Ctck_c tck_c 0 5f

* the logic's outputs at TX_CLK timing, each through 1 kohm and 5 fF: data word, strobe toggle, serializer reset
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
Rrst rst_source rst 1k
Crst rst 0 5f
Venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 20p} {vdd})
Renable enable_source enable 1k
Cenable enable 0 5f
Ctx_clk tx_clk 0 2f                                   ; the logic's clock tree input
* the receiver's reference, as the read lane's (its CTLE is off in write mode)
Vvref vref_source 0 pwl(0 0 100p 0.50)
Rvref vref_source vref 100
Cvref vref 0 2p

* held words: E (the termination's, the pull-up's and the strobe delay's) and F (the pull-down's)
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

Xpad_dq_ip dq_ip pad
Xpad_t_ip dqs_t_ip pad
Xpad_c_ip dqs_c_ip pad

* channel, one line a pin
Xline_dq dq_ip dq stripline
Xline_t dqs_t_ip dqs_t stripline
Xline_c dqs_c_ip dqs_c stripline

* bench DRAM: its pads, 50 ohm to VDDQ on each; it decides DQ against 0.75 VDDQ at each DQS crossing (in Python)
Xpad_dq_dram dq pad
Xpad_t_dram dqs_t pad
Xpad_c_dram dqs_c pad
Rterm_dq dq vddq 50
Rterm_t dqs_t vddq 50
Rterm_c dqs_c vddq 50
