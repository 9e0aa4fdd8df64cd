* munodt termination bench, replica sweep: the replica leg (u = 1) against RCAL, its code E stepped from 0 to
* 127, one code every 250 ps; the settled replica node of every code is what the calibration loop compares.
*
* A slow staircase rather than one operating point a code: every op after a code change needs gmin stepping,
* and at some corners ngspice then warns of a singular matrix.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (odt_array), this deck, then a stimulus
* file that gives the code sources vreplica_c0..vreplica_c6 into replica_c0_source..replica_c6_source (PWL, 0 or
* VDD, each bit held for 250 ps, 10 ps edges). The odt bench writes both beside its run (odt_replica.sp and
* odt_replica_stimulus.spice). Writes odt_replica.txt: time and the replica node.

.param rcal_ohm=200                                   ; RCAL, the external precision part, the same at every corner
.param driver_ohm=100                                 ; the logic's code and enable drivers
.param code_time=250p codes=128                       ; one code of the staircase, and how many
.csparam stop={codes*code_time}

vsupply vdd 0 {vdd}
vreplica_en replica_en_source 0 {vdd}                 ; replica enabled throughout
rreplica_en replica_en_source replica_en {driver_ohm}

* code drivers: the stimulus's staircase sources, each through the logic's output resistance
rreplica_c0 replica_c0_source replica_c0 {driver_ohm}
rreplica_c1 replica_c1_source replica_c1 {driver_ohm}
rreplica_c2 replica_c2_source replica_c2 {driver_ohm}
rreplica_c3 replica_c3_source replica_c3 {driver_ohm}
rreplica_c4 replica_c4_source replica_c4 {driver_ohm}
rreplica_c5 replica_c5_source replica_c5 {driver_ohm}
rreplica_c6 replica_c6_source replica_c6 {driver_ohm}

xreplica rcal vdd 0 replica_en replica_c0 replica_c1 replica_c2 replica_c3 replica_c4 replica_c5 replica_c6
+ odt_array u=1
rcal rcal 0 {rcal_ohm}

* the whole staircase, at steps of up to 10 ps: each step settles well within its 250 ps, and 2 ps steps
* gave the same settled levels within 0.12 uV at every locked and crossed corner, at 3.5 times the CPU time
.control
tran 2p $&stop 0 10p
wrdata odt_replica.txt v(rcal)
.endc
