* munodt CTLE delay bench: the delay from IN crossing REF to OUTP - OUTN crossing zero for 25 ps pad edges
* after long runs at the pad levels, and the swing of each output, with the CTLE loaded by two slicers as in
* the lane.
*
* To run it by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit), write a top file that
* includes, in this order: the corner's header (the kit's models and .param vdd res_scale cap_scale vddq), the
* cells' netlist, spice/slicer.spice, this deck and a stimulus file that gives
*   vin in_source 0 pwl(...)   the DQ pad's open-circuit voltage, between the read levels (40/90 of vddq and vddq)
* The slicer bench writes them beside its run (ctle_delay.sp, ctle_delay_stimulus.spice).
* Output: ctle_delay.dat, time and v(in) v(ref) v(outp) v(outn).

* operating point kept from 1e14 V and NaN; breakpoints closer than minbreak dropped (see slicer_timing.sp)
.option rshunt=1e12 minbreak=1e-17

vdd vdd 0 {vdd}
ven en 0 {vdd}
* the input through the pad's 25 ohm: the 50 ohm termination in parallel with the 50 ohm channel
rin in_source in 25.0

* bench VREF, 0.50 V through 25 ohm: the 50 ohm termination in parallel with the 50 ohm channel, as at the pad
vref ref_source 0 dc 0.5
rref ref_source ref 25.0

* the CTLE loaded as in the lane: two slicers, one evaluating (CLK high, latched either way) and one in
* precharge (CLK low), as the even and odd slicers are at any instant; a light 1 fF on each slicer output
xctle in ref outp outn en vdd 0 ctle
xslicer_e outp outn vdd q_e qb_e vdd 0 slicer
xslicer_o outp outn 0 q_o qb_o vdd 0 slicer
cq_e q_e 0 1f
cqb_e qb_e 0 1f
cq_o q_o 0 1f
cqb_o qb_o 0 1f

.tran 0.25p 2n

.control
optran 0 0 0 1p 500p 0
run
wrdata ctle_delay.dat v(in) v(ref) v(outp) v(outn)
.endc
