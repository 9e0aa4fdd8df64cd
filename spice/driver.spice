* driver: the write driver of one pin, the series-terminated driver of two binary arrays on the pad. The pull-up
* is the termination's PMOS array at code C (the held word E), its EN the pull-up data; the pull-down is the NMOS
* array at code F. UP high: pull up at C. DN high: pull down at F. Both low: off. Never both high (the
* serializer's last gate keeps them apart). Read mode: UP held high, DN low, the PMOS array terminates the pad.
*
* Instances on a read pad over the bare odt_array: nmos_array 8 (a code switch a leg, one shared data switch)
* and two pre-drivers of 4, 16 BSIM-CMG instances, within the 40 that each read pad may add.
*
* The pre-drivers serve the four slices of the pin together, one for each array. The pull-up's path has three
* stages (two inverters and the legs' NANDs), the pull-down's two. In the pull-down's pre-driver the first stage's
* weak PMOS delays the data switch's turn-off by about the NAND's stage, so that on a rising pad edge it lets go
* as the pull-up takes over; the last stage's weak PMOS (4*u fins against the data switch's u*192 fins of gate)
* turns the data switch on over some 30 ps. The NMOS legs reach their full conductance early in that ramp, and a
* faster one gave a falling pad edge of 8 ps at ff_cold, below the 10 ps floor. Both arrays turn off through
* strong devices (the NMOS of this last stage, the NANDs' EN PMOS in odt_array). With these sizes both arrays'
* gates are past 30 % of their swing (about the slvt threshold) together for at most 2.7 ps an edge at the five
* corners (odt bench, schematic).
.subckt driver PAD VDD VSS UP DN C0 C1 C2 C3 C4 C5 C6 F0 F1 F2 F3 F4 F5 F6 u=4 wl=0.15f

* pre-drivers; fins for the pin's u = 4: 8 8 32 32 into the NANDs' EN inputs, 8 24 16 128 into the data switch
Xpre_up UP up_data VDD VSS predriver first_pmos={2*u} first_nmos={2*u} last_pmos={8*u} last_nmos={8*u} wl={wl}
Xpre_down DN down_data VDD VSS predriver first_pmos={2*u} first_nmos={6*u} last_pmos={4*u} last_nmos={32*u} wl={wl}

* pull-up: the termination array, EN as its data input
Xup PAD VDD VSS up_data C0 C1 C2 C3 C4 C5 C6 odt_array u={u} wl={wl}

* pull-down
Xdown PAD VSS down_data F0 F1 F2 F3 F4 F5 F6 nmos_array u={u} wl={wl}
.ends
