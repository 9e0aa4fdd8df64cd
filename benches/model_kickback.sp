* munodt model bench, kickback: the CTLE driving both slicers from a bench source, as in the lane
* The stimulus file gives vin (the CTLE input source), and the slicer clocks come from the strobe path
* (model_strobe.sp) or from sources at rest. Parameter: wl_model (wire load). Everything ramps from 0 V.

* supplies and bench references; VREF starts settled, since this bench does not copy the lane's power-up
Vvdd vdd 0 pwl(0 0 100p {vdd})
Vvref vref_source 0 0.50
Rvref vref_source vref 100
Cvref vref 0 2p ic=0.50
Venable enable_source 0 pwl(0 0 100p {vdd})
Renable enable_source enable 1k

* CTLE input: the DQ pin's termination and line in parallel, and its pad
Rin in_drive dq 25
Xpad_dq dq pad

* the data path of the receiver
Xctle dq vref outp outn enable vdd 0 ctle wl={wl_model}
Xslicer_e outp outn clk_e qe qe_b vdd 0 slicer wl={wl_model}
Xslicer_o outp outn clk_o qo qo_b vdd 0 slicer wl={wl_model}
