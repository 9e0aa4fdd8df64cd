* munodt demux bench, the park: the demux bench's circuit (demux_circuit.spice) from the last state of its bursts'
* run (demux.sp), every node set by .ic, with the clocks parked (CLK_E low, CLK_O high), RST low and the slicer
* outputs holding their last decisions, for 1 us; then the logic reads the 16 outputs.
*
* Run by hand as demux.sp, in the same folder after it: the stimulus file (demux_hold_stimulus.spice) gives the
* constant sources and the .ic line, both from demux.sp's demux_end.raw. Writes demux_hold.txt: time, the 16
* outputs and the demux's supply current.

.csparam park=1u                                      ; the clocks parked after the last burst's last edge

.include demux_circuit.spice

* supplies at VDD, as at the end of the bursts' run
vdd vdd 0 {vdd}
vdd_demux vdd_demux 0 {vdd}

* Nothing switches: the step grows to 1 ns, and the .ic state carries every latch over.
.control
tran 1p $&park 0 1n uic
wrdata demux_hold.txt v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6) v(e7) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6)
+ v(o7) i(vdd_demux)
.endc
