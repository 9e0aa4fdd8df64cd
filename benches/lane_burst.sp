* munodt read-burst testbench: the receiver's read path on the bench parts of lane_bench.spice, with the read
* gate and the receive reset as the logic's outputs. The stimulus file gives the driver sources bdq, bdqs_t and
* bdqs_c (B-sources between 0 and vddq) and the controls vgate and vreset (PWL between 0 and vdd). The lane's
* deck ties the gate to the enables and drops the reset once; this one takes both from the stimulus.
* Each burst (model/munodt/burst.py writes the stimulus): the gate opens on a parked DQS (DQS_T low, DQS_C high);
* RST falls one logic clock (1.333 ns) later, after the DQS receiver's turn-on pulse on CLK_O; a 3-cycle toggling
* preamble for the demux's three release edges on CLK_O; the data; a 7-cycle postamble, the one group past the
* data that the logic's burst window takes and the 2.5 cycles that the demux needs to register a group; DQS
* parked again, then RST rises and one logic clock later the gate falls. DQ is high whenever no data is sent.

* read gate and receive reset from the logic, through 1 kohm
Rgate gate_source gate 1k
Rreset reset_source reset 1k

* the receiver's read path, as in the lane (the replica and comparator are off after hold)
* the drivers' pull-up word on the held code's nets: read mode at the 50 ohm setting
Xrx dq dqs_t dqs_c vref vdd 0 c0 c1 c2 c3 c4 c5 c6 c0 c1 c2 c3 c4 c5 c6 f f f f f f f enable enable gate reset
+ d0 d1 d2 d3 d4 d5 d6 d7 rx_clk rx_path wl={wl_lane} wl_path={wl_path_lane}
