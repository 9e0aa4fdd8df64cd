* Strobe path: gated DQS receiver, then one code cell a clock to the slicers
* ON biases the receiver for the whole read mode; EN, the read gate, gates its output stage alone.
.subckt strobe DQS_T DQS_C EN ON C0 C1 C2 C3 C4 C5 C6 CLK_E CLK_O VDD VSS wl=0.15f delay_load=3f

* receiver; EN low rests its outputs as a static DQS (DQS_T low, DQS_C high) drives them: CKT low, CKC high
xreceiver DQS_T DQS_C EN ON clock_true clock_complement VDD VSS dqs_amp wl={wl}

* One inversion a clock: CLK_E is the inverse of the receiver's complement output, so it rises on the
* DQS_T rising edge, and CLK_O likewise on DQS_C. With the read gate low CLK_E rests low and CLK_O high, as
* with the gate open on a static DQS, so the gate opens and closes in the static phases with no clock edge.
* The held code keeps each cell's drive at about 440 ohm up and 380 ohm down at every corner, so its
* delay is that drive on the slicer and demux clock pins and on delay_load, with the capacitors' spread.
* A two-cell chain put the sampling instant 8.8 ps after the data eye centre in the transistor lane at
* tt, which is why there is one cell.
* delay_load centres the sampling point between the slow and the fast corners: 0.40, 0.45 and 0.50 ps a fF at
* ff_cold, tt and ss_cold (strobe bench). The receiver's sampling edge moves about 8 ps from ff_cold to
* ss_cold, and the data eye's centre about 4.4 ps the other way, which no load on this node can take out;
* 3 fF puts ss_cold and ff_cold about as far either side of the eye centre in the transistor lane.

* even clock
xeven clock_complement CLK_E C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
ceven_load CLK_E VSS {delay_load*cap_scale}

* odd clock, same as even
xodd clock_true CLK_O C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
codd_load CLK_O VSS {delay_load*cap_scale}
.ends
