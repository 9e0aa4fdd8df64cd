* munodt model bench, front end: DRAM driver, channel, pads, DQ termination, CTLE and two slicers at rest
* The stimulus file gives the driver source vdq (0 to vddq). Parameters: e0..e6 (held code), wl_model (wire
* load), settled (0: everything ramps from 0 V as in the lane; 1: sources start at their levels, for .op, .dc
* and .noise), clock_e and clock_o (the slicer clocks, as fractions of VDD).

* supplies and bench references
Vvdd vdd 0 pwl(0 {settled*vdd} 100p {vdd})
Vvref vref_source 0 pwl(0 {settled*0.50} 100p 0.50)
Rvref vref_source vref 100
Cvref vref 0 2p

* DRAM driver, 40 ohm Thevenin, then channel and pads
Rdq dq_drive dq_tx 40
Xpad_dq_tx dq_tx pad
Xline_dq dq_tx dq stripline
Xpad_dq_rx dq pad

* held code and enable through 1 kohm, as in the lane
Vc0 c0_source 0 pwl(0 {settled*e0*vdd} 100p {e0*vdd})
Vc1 c1_source 0 pwl(0 {settled*e1*vdd} 100p {e1*vdd})
Vc2 c2_source 0 pwl(0 {settled*e2*vdd} 100p {e2*vdd})
Vc3 c3_source 0 pwl(0 {settled*e3*vdd} 100p {e3*vdd})
Vc4 c4_source 0 pwl(0 {settled*e4*vdd} 100p {e4*vdd})
Vc5 c5_source 0 pwl(0 {settled*e5*vdd} 100p {e5*vdd})
Vc6 c6_source 0 pwl(0 {settled*e6*vdd} 100p {e6*vdd})
Rc0 c0_source c0 1k
Rc1 c1_source c1 1k
Rc2 c2_source c2 1k
Rc3 c3_source c3 1k
Rc4 c4_source c4 1k
Rc5 c5_source c5 1k
Rc6 c6_source c6 1k
Venable enable_source 0 pwl(0 {settled*vdd} 100p {vdd})
Renable enable_source enable 1k
* the write driver's pull-down code, as in the lane: F = 127, the off pull-down's largest load on the pad
Vf f_source 0 pwl(0 {settled*vdd} 100p {vdd})
Rf f_source f 1k

* slicer clocks at rest: in the lane one slicer evaluates while the other precharges
Vclock_e clock_e_source 0 pwl(0 {settled*clock_e*vdd} 100p {clock_e*vdd})
Vclock_o clock_o_source 0 pwl(0 {settled*clock_o*vdd} 100p {clock_o*vdd})
Rclock_e clock_e_source clock_e 100
Rclock_o clock_o_source clock_o 100

* the data path of the receiver: the pad's write driver in read mode (pull-up on at the held code, pull-down off)
Xodt_dq dq vdd 0 enable 0 c0 c1 c2 c3 c4 c5 c6 f f f f f f f driver u=4 wl={wl_model}
Xctle dq vref outp outn enable vdd 0 ctle wl={wl_model}
Xslicer_e outp outn clock_e qe qe_b vdd 0 slicer wl={wl_model}
Xslicer_o outp outn clock_o qo qo_b vdd 0 slicer wl={wl_model}
