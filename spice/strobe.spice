* Strobe path: gated DQS receiver, then two matched code-cell chains to the slicer clocks
.subckt strobe DQS_T DQS_C EN C0 C1 C2 C3 C4 C5 C6 CLK_E CLK_O VDD VSS wl=0.15f delay_load=0

* receiver, EN low rests both outputs low
xreceiver DQS_T DQS_C EN clock_true clock_complement VDD VSS dqs_amp wl={wl}

* Two inversions a chain, so each clock rises on its own DQS rising edge and rests low with EN.
* The held code keeps each stage's drive at about 440 ohm up and 380 ohm down at every corner, so
* the delay is that drive on the next stage's gates: about 11 ps for the first stage and 8 ps for
* the last, which sees only the slicer and the demux (tt). The gate capacitance of the kit is about 10 %
* lower at ss and 15 % higher at ff, and the chain follows it.
* Knob: delay_load on the middle node adds about 0.43 ps per fF at tt; more delay comes in pairs of
* stages. The strobe target is met with none, so it is 0.

* even chain
xeven_first clock_true even_middle C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
ceven_middle even_middle VSS {delay_load*cap_scale}
xeven_last even_middle CLK_E C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}

* odd chain, same as even
xodd_first clock_complement odd_middle C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
codd_middle odd_middle VSS {delay_load*cap_scale}
xodd_last odd_middle CLK_O C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
.ends
