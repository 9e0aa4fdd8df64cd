* munodt offset bench, CTLE DC gain: (OUTP - OUTN)/(IN - REF) of the nominal CTLE from IN at VREF -+ 5 mV, both
* slicers in precharge as its load; the gain refers the flip of IN - REF in the search to the slicer input.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (ctle, strongarm, sr_latch),
* spice/slicer.spice and this deck. No stimulus file and no parameters. The offset bench writes such a top file
* beside its run (ctle_dc_gain.sp). Prints dc_gain, output_offset (OUTP - OUTN at IN = REF) and common_mode.

.param vref=0.50                                      ; the receiver's reference
.param pad_ohm=25                                     ; 50 ohm ODT in parallel with the 50 ohm channel
.param dc_step=0.005                                  ; either side of VREF at IN: small, well inside the linear range
.csparam dc_low={vref - dc_step} dc_high={vref + dc_step} dc_step={dc_step}

vdd vdd 0 {vdd}
ven en 0 {vdd}                                        ; CTLE enabled
vref ref_source 0 dc {vref}
rref ref_source ref {pad_ohm}
vin in_source 0 dc {vref}                             ; swept
rin in_source in {pad_ohm}
xctle in ref outp outn en vdd 0 ctle
xslicer_e outp outn 0 qe qbe vdd 0 slicer             ; both slicers with CLK low: precharged, as their DC load
xslicer_o outp outn 0 qo qbo vdd 0 slicer

* the precharged state as a starting point: the latches have no clean DC solution
.nodeset v(xslicer_e.sb)={vdd} v(xslicer_e.rb)={vdd} v(xslicer_e.xlatch.drain_p)={vdd}
+ v(xslicer_e.xlatch.drain_n)={vdd} v(xslicer_o.sb)={vdd} v(xslicer_o.rb)={vdd} v(xslicer_o.xlatch.drain_p)={vdd}
+ v(xslicer_o.xlatch.drain_n)={vdd}

.control
dc vin $&dc_low $&dc_high $&dc_step
let difference = v(outp) - v(outn)
let dc_gain = (difference[2] - difference[0]) / (2 * dc_step)
let output_offset = difference[1]
let common_mode = (v(outp)[1] + v(outn)[1]) / 2
print dc_gain output_offset common_mode
.endc
