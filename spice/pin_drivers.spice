* pin_drivers: the pin slice's drivers and their mode gates, shared by read and write. Each pin has one set of
* drivers, and every slice's pull-up is its share of the termination: DQ a main slice (u = 3) and a post-cursor
* slice (u = 1) on one pad, DQS_T and DQS_C one u = 4 slice each. Each slice's UP and DN come from its own mode gate
* (tx_gate): read (TERM high, EN low) holds UP high and DN low, so the PMOS legs terminate at the pull-up word U;
* write (EN high, TERM low) gives UP = D and DN = not D; off holds both low; TERM and EN both high resolve to
* termination. D_DQ is the serializer's OUT, D_POST its OUT_POST_B (the bit one UI earlier, inverted), D_DQS the
* write strobe's delayed DQS, which dqs_split makes into DQS_T's (inverted) and DQS_C's (as is) D: DQS_T's pad
* parks low and DQS_C's high in write mode with the strobe at rest.
*
* U0..U6: the pull-up word (the logic's odt_code: E, or E >> 1 at the 100 ohm setting in read mode); F0..F6: the
* pull-down word (drive_code). Instances: four gates of 26, the split of 4, four drivers of 51 (312).
.subckt pin_drivers DQ DQS_T DQS_C D_DQ D_POST D_DQS WR_EN TERM VDD VSS
+ U0 U1 U2 U3 U4 U5 U6 F0 F1 F2 F3 F4 F5 F6 wl=0.15f

* mode gates: DQ's at the pin's defaults (its pad's rise delayed to its fall), DQS's with both edges alike
xgate_dq D_DQ WR_EN TERM up_dq dn_dq VDD VSS tx_gate wl={wl}
xgate_post D_POST WR_EN TERM up_post dn_post VDD VSS tx_gate wl={wl}
xsplit D_DQS dqs_t_data dqs_c_data VDD VSS dqs_split wl={wl}
xgate_t dqs_t_data WR_EN TERM up_t dn_t VDD VSS tx_gate up_rise=4 up_fall=5 down_rise=6 down_fall=6 wl={wl}
xgate_c dqs_c_data WR_EN TERM up_c dn_c VDD VSS tx_gate up_rise=4 up_fall=5 down_rise=6 down_fall=6 wl={wl}

* drivers (spice/driver.spice); the instances keep the termination's names, which the energy split reports them by
Xodt_dq DQ VDD VSS up_dq dn_dq U0 U1 U2 U3 U4 U5 U6 F0 F1 F2 F3 F4 F5 F6 driver u=3 wl={wl}
Xodt_post DQ VDD VSS up_post dn_post U0 U1 U2 U3 U4 U5 U6 F0 F1 F2 F3 F4 F5 F6 driver u=1 wl={wl}
Xodt_t DQS_T VDD VSS up_t dn_t U0 U1 U2 U3 U4 U5 U6 F0 F1 F2 F3 F4 F5 F6 driver u=4 wl={wl}
Xodt_c DQS_C VDD VSS up_c dn_c U0 U1 U2 U3 U4 U5 U6 F0 F1 F2 F3 F4 F5 F6 driver u=4 wl={wl}
.ends
