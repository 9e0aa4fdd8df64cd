* munodt CTLE supply bench: the CTLE's delay, as in ctle_delay.sp, while the IP's VDD steps. The CTLE and the
* slicers that load it run on VDD; the DQ pad, VREF and the enable are the bench's and stay fixed.
*
* To run it by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit), write a top file that
* includes, in this order: the corner's header (the kit's models and .param vdd res_scale cap_scale vddq), the
* cells' netlist, spice/slicer.spice, this deck, a stimulus file that gives
*   vin in_source 0 pwl(...)              the DQ pad's open-circuit voltage, between the read levels
*   vsupply_move supply_move 0 pwl(...)   the step on VDD, 0 V at the start
* and a .param line for t_stop. The strobe bench writes them beside its run (ctle_supply.sp,
* ctle_supply_stimulus.spice).
* Output: ctle_supply.dat, time and v(in) v(ref) v(outp) v(outn) v(vdd).

.param t_stop=3n
.csparam t_stop=t_stop

* operating point kept from 1e14 V and NaN; breakpoints closer than minbreak dropped (see slicer_timing.sp)
.option rshunt=1e12 minbreak=1e-17

* VDD: the corner's level plus the stimulus's step
vdd vdd_fixed 0 {vdd}
esupply_move vdd vdd_fixed supply_move 0 1
ven en 0 {vdd}
* the input through the pad's 25 ohm: the 50 ohm termination in parallel with the 50 ohm channel
rin in_source in 25.0

* bench VREF, 0.50 V through 25 ohm, as in ctle_delay.sp
vref ref_source 0 dc 0.5
rref ref_source ref 25.0

* the CTLE loaded as in the lane and in ctle_delay.sp: one slicer evaluating, one in precharge
xctle in ref outp outn en vdd 0 ctle
xslicer_e outp outn vdd q_e qb_e vdd 0 slicer
xslicer_o outp outn 0 q_o qb_o vdd 0 slicer
cq_e q_e 0 1f
cqb_e qb_e 0 1f
cq_o q_o 0 1f
cqb_o qb_o 0 1f

.tran 0.25p {t_stop}

.control
optran 0 0 0 1p 500p 0
run
wrdata ctle_supply.dat v(in) v(ref) v(outp) v(outn) v(vdd)
.endc
