* write_strobe: the write DQS's delay, code cells on the held word E. IN is the DQS serializer's output (its last
* 2:1 on 1010, the same clock-to-output as DQ); OUT feeds the DQS write gate, whose UP and DN drive the DQS_C
* pre-drivers and, crossed, the DQS_T ones (tx_path). Three cells, so it inverts.
*
* The DQS crossing must sit at the DQ eye centre at the DRAM pad. That is half a UI (41.67 ps) after DQ's crossings
* at the IP pads plus the DQ eye's own lag at the DRAM pad: after the channel the DQ eye's centre comes 11 to 15 ps
* after the middle of its pad crossings (write lane, tt and ss_cold, with the post-cursor slice), while the DQS
* square wave, whose edges carry no ISI, crosses on time. Two cells and a load made 41.5 ps and put the strobe
* 10.8 and 14.6 ps early there; a third cell adds about 12 ps.
*
* The held word keeps each leg's drive at the termination's, so a cell's delay is that drive on its load. What is
* left of the corners: the code cells run about 1 ps a cell faster at ss than at ff (13.6 ps a cell at tt, 12.7 at
* ss_cold, 14.8 at ff_hot), while the write lane's DQ eye lags more at ss; a capacitor on OUT (which follows
* cap_scale, later at ss) takes some of that out. FinFET gate load, later at ff, was dropped for it.
.subckt write_strobe IN OUT C0 C1 C2 C3 C4 C5 C6 VDD VSS wl=0.15f

* u = 1 on every cell: the delay of a chain whose cells all scale by u does not depend on u, and u = 1 gives the
* serializer's stage the smallest input (254 fins of gate, about 7 ps more than the DQ gate's input costs it)
* first cell: drives the second's 254 fins, about 11.6 ps at tt
xfirst IN stage1 C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
* second cell: drives the third's 254 fins
xsecond stage1 stage2 C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
* third cell: drives the load below and the write gate's D
xthird stage2 OUT C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}

* fixed load on OUT, a capacitor (see above): 20 fF, about 9 ps
cdelay_load OUT VSS {20f*cap_scale}
.ends
