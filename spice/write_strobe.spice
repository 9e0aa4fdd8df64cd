* write_strobe: the write DQS's half-UI delay (41.67 ps at 12 Gb/s), code cells on the held word E. IN is the DQS
* serializer's output (its last 2:1 on 1010, the same clock-to-output as DQ); OUT feeds the DQS write gate, whose
* UP and DN drive the DQS_T and DQS_C pre-drivers. Not inverting: two code cells.
*
* The held word keeps each leg's drive at the termination's, so a cell's delay is that drive on its load; what is
* not a code cell (the serializer's stage on this block's input, the write gate and pre-drivers behind it) is not
* compensated and is some 4 ps later at ss_hot than at ff_cold. The load on OUT is chosen to take that out:
*   a capacitor follows cap_scale, so its share is about 10 % later at ss and earlier at ff;
*   a FinFET gate load is larger at ff, where the lower threshold inverts it over more of the swing, and it
*   slows the last cell there (write_strobe bench: 300 fins a side alone gave 43.6 to 49.4 ps, ff the latest;
*   25 fF alone gave 41.9 to 44.6 ps, ss the latest).
* About equal shares of each, 13 fF and 80 fins a side, hold the pad-to-pad delay within about 2 ps over the five
* corners. A third cell in place of the load (126 instances against 86) gave 39.0 to 45.2 ps.
.subckt write_strobe IN OUT C0 C1 C2 C3 C4 C5 C6 VDD VSS wl=0.15f

* u = 1 on both cells: the delay of a chain whose cells all scale by u does not depend on u, and u = 1 gives the
* serializer's stage the smallest input (254 fins of gate, about 7 ps more than the DQ gate's input costs it)
* first cell: drives the second's 254 fins, about 11.6 ps at tt
xfirst IN stage1 C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
* second cell: drives the load below and the write gate's D, about 17 ps at tt
xsecond stage1 OUT C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}

* fixed load on OUT: half its delay a capacitor, half FinFET gate (see above)
cdelay_load OUT VSS {13f*cap_scale}
Ndelay_load_p VDD OUT VDD VDD pmos_slvt nfin=80 l=20n  $ 80 fins: gate as a cell's input, channel to VDD
Ndelay_load_n VSS OUT VSS VSS nmos_slvt nfin=80 l=20n  $ 80 fins: its NMOS half, channel to VSS
.ends
