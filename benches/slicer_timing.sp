* munodt slicer timing bench: the slicer alone, clocked by a bench driver, its inputs driven through the CTLE's
* load resistance. Two kinds of run use it: the aperture search (a 10 mV differential step near the second CLK
* edge, one run for each step time) and clock-to-Q (+-15 mV that changes sign every cycle).
*
* To run it by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit), write a top file that
* includes, in this order: the corner's header (the kit's models and .param vdd res_scale cap_scale), the cells'
* netlist, spice/slicer.spice, this deck, a stimulus file, and a .param line for t_stop (and slicer_wl, if not the
* cell's own). The stimulus file gives
*   vclock clock_source 0 pwl(...)   the clock ahead of the bench driver, 0 to {vdd}
*   vinp inp_source 0 pwl(...)       vinn inn_source 0 pwl(...)   the slicer inputs at the source
* The slicer bench writes such a top file and its stimulus beside every run (RUN.sp, RUN_stimulus.spice).
* Output: slicer_timing.dat, time and v(clk) v(inp) v(inn) v(q) v(qb).

* t_stop: the transient's end, set by each run. slicer_wl: the slicer's wire load on each of its nets, the
* cell's own default here (lane_wire2x doubles it).
.param t_stop=433.333p
.param slicer_wl=0.15f

* With the OSDI BSIM-CMG models, Newton can settle on an operating point of 1e14 V and report success, or end
* in NaN; a 1 Tohm shunt on every node and an operating point found by a short transient (optran, below) keep
* it away, and the bench range-checks every waveform too.
* ngspice built with XSPICE keeps a source corner as a breakpoint down to 10 delmin ahead of a time point
* (1e-23 s at a 0.1 ps largest step) and then steps onto it, and Newton fails on so short a step: the run
* stops with "timestep too small", with gear and with trapezoidal integration. The aperture step's corners
* share the 1 fs grid of the time points that follow a clock corner at the 0.1 ps step, so one run in about a
* hundred lands a corner a few ulps after a time point. A corner within minbreak of a time point is dropped
* instead, and the next step crosses it.
.option rshunt=1e12 minbreak=1e-17

vdd vdd 0 {vdd}

* the bench clock driver (clock_driver.spice): the source through 500 ohm into two inverters (4 fins, then 16
* fins a side), so that CLK has the edges of a real buffer, not a source's
.include clock_driver.spice
xclock clock_source clk vdd clock_driver

* the slicer inputs through the CTLE's 450 ohm load resistors, which drive them in the lane, so that the
* StrongARM's kickback meets the same source resistance
rinp inp_source inp {450.0*res_scale}
rinn inn_source inn {450.0*res_scale}

xslicer inp inn clk q qb vdd 0 slicer wl={slicer_wl}
* a light 1 fF on each output
cq q 0 1f
cqb qb 0 1f

.tran 0.1p {t_stop}

.control
* the operating point by a short transient: a plain one can land on the latch's metastable point
optran 0 0 0 1p 500p 0
run
wrdata slicer_timing.dat v(clk) v(inp) v(inn) v(q) v(qb)
.endc
