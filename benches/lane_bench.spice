* munodt lane bench parts, shared by the lane (lane.sp) and the read-burst run (lane_burst.sp): supplies, the
* DRAM's drivers, channel, pads, the bench references, the held code and the write drivers' pull-down code. The
* stimulus file gives the driver sources (dq_drive, dqs_t_drive, dqs_c_drive, between 0 and vddq).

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
Venable enable_source 0 pwl(0 0 100p {vdd})
Renable enable_source enable 1k
