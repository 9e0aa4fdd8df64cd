* munodt CTLE small-signal bench: DC gain, gain at 6 GHz and peaking from IN (REF at AC ground) to OUTP - OUTN,
* the output's single-ended resistance, the output common mode and the CTLE's supply current, with the CTLE
* loaded by two slicers as in the lane.
*
* To run it by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit), write a top file that
* includes, in this order: the corner's header (the kit's models and .param vdd res_scale cap_scale), the cells'
* netlist, spice/slicer.spice and this deck. It needs no stimulus file and no parameters. Prints outp_v outn_v q_v
* qb_v ctle_current output_ohm; writes ctle_ac.dat, frequency and the gain in dB.

* operating point kept from 1e14 V and NaN (see slicer_timing.sp)
.option rshunt=1e12 minbreak=1e-17

vdd vdd 0 {vdd}
* the CTLE on a supply of its own, so that its current is its own
vctle ctle_vdd 0 {vdd}
ven en 0 {vdd}
* IN 10 mV above VREF, so that the evaluating slicer latches one way, through the pad's 25 ohm; the AC source
vin in_source 0 dc 0.51 ac 1
rin in_source in 25.0

* bench VREF, 0.50 V through 25 ohm: the 50 ohm termination in parallel with the 50 ohm channel, as at the pad
vref ref_source 0 dc 0.5
rref ref_source ref 25.0

* the CTLE loaded as in the lane: two slicers, one evaluating (CLK high, latched either way) and one in
* precharge (CLK low), as the even and odd slicers are at any instant; a light 1 fF on each slicer output
xctle in ref outp outn en ctle_vdd 0 ctle
xslicer_e outp outn vdd q_e qb_e vdd 0 slicer
xslicer_o outp outn 0 q_o qb_o vdd 0 slicer
cq_e q_e 0 1f
cqb_e qb_e 0 1f
cq_o q_o 0 1f
cqb_o qb_o 0 1f
* test current into OUTP for the output resistance, off during the gain sweep
iprobe 0 outp dc 0 ac 0

.control
* a plain operating point can also land on the latch's metastable point
optran 0 0 0 1p 500p 0
op
let outp_v = v(outp)
let outn_v = v(outn)
let q_v = v(q_e)
let qb_v = v(qb_e)
let ctle_current = i(vctle)
print outp_v outn_v q_v qb_v ctle_current
ac dec 40 1e6 1e11
let gain = vdb(outp, outn)
wrdata ctle_ac.dat gain
* the output resistance: 1 A AC into OUTP with the input's AC off
alter @iprobe[acmag] = 1
alter @vin[acmag] = 0
ac lin 1 1e6 1e6
let output_ohm = mag(v(outp))
print output_ohm
.endc
