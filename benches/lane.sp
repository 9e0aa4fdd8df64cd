* munodt lane testbench: the receiver's read path on the bench parts of lane_bench.spice, with the read gate open
* from the start and the receive reset dropped once. The stimulus file gives the driver sources vdq, vdqs_t and
* vdqs_c (PWL between 0 and vddq).

Vreset reset_source 0 pwl(0 0 100p {vdd} {t_reset} {vdd} {t_reset + 20p} 0)
Rreset reset_source reset 1k

* the receiver's read path (munodt_rx less its replica and calibration comparator, which are off after hold
* and would add 64 devices to every Newton iteration)
* the drivers' pull-up word on the held code's nets: read mode at the 50 ohm setting
Xrx dq dqs_t dqs_c vref vdd 0 c0 c1 c2 c3 c4 c5 c6 c0 c1 c2 c3 c4 c5 c6 f f f f f f f enable enable enable reset
+ d0 d1 d2 d3 d4 d5 d6 d7 rx_clk rx_path wl={wl_lane} wl_path={wl_path_lane}
