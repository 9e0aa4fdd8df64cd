* munodt read-burst testbench: the lane's DRAM drivers, channel, pads and receiver, with the read gate and the
* receive reset as the logic's outputs. The stimulus file gives the driver sources bdq, bdqs_t and bdqs_c
* (B-sources between 0 and vddq) and the controls vgate and vreset (PWL between 0 and vdd). The lane's deck
* ties the gate to the enables and drops the reset once; this one takes both from the stimulus.
* Each burst (model/munodt/burst.py writes the stimulus): the gate opens on a parked DQS (DQS_T low, DQS_C high);
* RST falls one logic clock (1.333 ns) later, after the DQS receiver's turn-on pulse on CLK_O; a 3-cycle toggling
* preamble for the demux's three release edges on CLK_O; the data; a 3-cycle postamble, since the word holding the
* last bit needs two more CLK_O edges and a CLK_E edge (2.5 cycles) to be registered; DQS parked again, then RST
* rises and 100 ps later the gate falls. DQ is high whenever no data is sent.

* supplies, ramped from 0 V: the run starts from uic, since the latches and flops have no clean operating point
Vvdd vdd 0 pwl(0 0 100p {vdd})
Vvddq vddq 0 pwl(0 0 100p {vddq})

* DRAM drivers, 40 ohm Thevenin
Rdq dq_drive dq_tx 40
Rdqs_t dqs_t_drive dqs_t_tx 40
Rdqs_c dqs_c_drive dqs_c_tx 40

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

* held code and enables through 1 kohm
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
Venable enable_source 0 pwl(0 0 100p {vdd})
Renable enable_source enable 1k

* read gate and receive reset from the logic, through 1 kohm
Rgate gate_source gate 1k
Rreset reset_source reset 1k

* the receiver's read path, as in the lane (the replica and comparator are off after hold)
Xrx dq dqs_t dqs_c vref vdd 0 c0 c1 c2 c3 c4 c5 c6 enable enable gate reset
+ d0 d1 d2 d3 d4 d5 d6 d7 rx_clk rx_path wl={wl_lane} wl_path={wl_path_lane}
