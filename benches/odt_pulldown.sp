* munodt termination bench, pull-down replica sweep: the second u = 1 PMOS replica at the held word E, its
* half-LSB leg driven, over the u = 1 NMOS replica on a node of its own (design review W1); the NMOS count stepped
* from 0 to 63 (F = 2 x count, the half-LSB leg F0 off), one count every 250 ps. The settled node of every count
* is what the pull-down loop compares, and the current of the NMOS replica gives its resistance.
*
* A slow staircase, as the pull-up replica's sweep (odt_replica.sp), rather than one operating point a count.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (odt_array, nmos_array), this deck,
* then a stimulus file that gives the count sources vpulldown_f1..vpulldown_f6 into
* pulldown_f1_source..pulldown_f6_source (PWL, 0 or VDD, each count held for 250 ps, 10 ps edges), then
* .param e0=.. e6=.. for E (the bits, LSB first). The odt bench writes all three beside its run (odt_pulldown.sp
* and odt_pulldown_stimulus.spice). Writes odt_pulldown.txt: time, the node and the NMOS replica's current.

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, the pull-up's word held at tt
.param driver_ohm=100                                 ; the logic's code and enable drivers
.param code_time=250p counts=64                       ; one count of the staircase, and how many
.csparam stop={counts*code_time}

vsupply vdd 0 {vdd}
vpd_en pd_en_source 0 {vdd}                           ; the replica pair on throughout
rpd_en pd_en_source pd_en {driver_ohm}

* the pull-up's word on the PMOS replica, the half-LSB leg among them
vup_c0 up_c0_source 0 {e0*vdd}
rup_c0 up_c0_source up_c0 {driver_ohm}
vup_c1 up_c1_source 0 {e1*vdd}
rup_c1 up_c1_source up_c1 {driver_ohm}
vup_c2 up_c2_source 0 {e2*vdd}
rup_c2 up_c2_source up_c2 {driver_ohm}
vup_c3 up_c3_source 0 {e3*vdd}
rup_c3 up_c3_source up_c3 {driver_ohm}
vup_c4 up_c4_source 0 {e4*vdd}
rup_c4 up_c4_source up_c4 {driver_ohm}
vup_c5 up_c5_source 0 {e5*vdd}
rup_c5 up_c5_source up_c5 {driver_ohm}
vup_c6 up_c6_source 0 {e6*vdd}
rup_c6 up_c6_source up_c6 {driver_ohm}

* count drivers: the stimulus's staircase sources, each through the logic's output resistance
rpulldown_f1 pulldown_f1_source pulldown_f1 {driver_ohm}
rpulldown_f2 pulldown_f2_source pulldown_f2 {driver_ohm}
rpulldown_f3 pulldown_f3_source pulldown_f3 {driver_ohm}
rpulldown_f4 pulldown_f4_source pulldown_f4 {driver_ohm}
rpulldown_f5 pulldown_f5_source pulldown_f5 {driver_ohm}
rpulldown_f6 pulldown_f6_source pulldown_f6 {driver_ohm}

xpullup pd vdd 0 pd_en up_c0 up_c1 up_c2 up_c3 up_c4 up_c5 up_c6 odt_array u=1
* the NMOS replica's current, from the node into its PAD
vsense pd pd_sense 0
xpulldown pd_sense 0 pd_en 0 pulldown_f1 pulldown_f2 pulldown_f3 pulldown_f4 pulldown_f5 pulldown_f6
+ nmos_array u=1

* the whole staircase, at steps of up to 10 ps: each step settles well within its 250 ps, and 2 ps steps
* gave the same settled levels within 0.12 uV at every locked and crossed corner, at 3.5 times the CPU time
.control
tran 2p $&stop 0 10p
wrdata odt_pulldown.txt v(pd) i(vsense)
.endc
