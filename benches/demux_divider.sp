* munodt demux bench, divider: div2 at 6, 9, 12, 15, 18 and 21 GHz side by side, each clock from its own
* driver, reset released at 0.3 ns; the bench reads the highest clock up to which div2 divides at every one.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (div2) and this deck. No stimulus
* file and no parameters. The demux bench writes such a top file beside its run (divider.sp). Writes
* divider.txt: time and, for each frequency in turn, its clock and output.

.include demux_driver.spice

vdd vdd 0 pwl(0 0 100.0p {vdd})                       ; from 0 V, so the run needs no operating point
vrst rst_source 0 pwl(0 0 100.0p {vdd} 290p {vdd} 310p 0)
xdrive_r rst_source rst vdd 0 driver

* each clock: 8 ps source ramps, high for a half period less one ramp, then the bench's driver;
* each output loaded by 1 fF, a flop input and its wire
vclock6 source6 0 pulse(0 {vdd} 200p 8p 8p 75.333p 166.667p)
xdrive6 source6 clock6 vdd 0 driver
xdivide6 clock6 rst out6 outb6 vdd 0 div2 wl=0.15f
cload6 out6 0 1f
vclock9 source9 0 pulse(0 {vdd} 200p 8p 8p 47.556p 111.111p)
xdrive9 source9 clock9 vdd 0 driver
xdivide9 clock9 rst out9 outb9 vdd 0 div2 wl=0.15f
cload9 out9 0 1f
vclock12 source12 0 pulse(0 {vdd} 200p 8p 8p 33.667p 83.333p)
xdrive12 source12 clock12 vdd 0 driver
xdivide12 clock12 rst out12 outb12 vdd 0 div2 wl=0.15f
cload12 out12 0 1f
vclock15 source15 0 pulse(0 {vdd} 200p 8p 8p 25.333p 66.667p)
xdrive15 source15 clock15 vdd 0 driver
xdivide15 clock15 rst out15 outb15 vdd 0 div2 wl=0.15f
cload15 out15 0 1f
vclock18 source18 0 pulse(0 {vdd} 200p 8p 8p 19.778p 55.556p)
xdrive18 source18 clock18 vdd 0 driver
xdivide18 clock18 rst out18 outb18 vdd 0 div2 wl=0.15f
cload18 out18 0 1f
vclock21 source21 0 pulse(0 {vdd} 200p 8p 8p 15.810p 47.619p)
xdrive21 source21 clock21 vdd 0 driver
xdivide21 clock21 rst out21 outb21 vdd 0 div2 wl=0.15f
cload21 out21 0 1f

* a 2 ps largest step, as the demux bench
.control
tran 0.5p 2200p 0 2.0p uic
wrdata divider.txt v(clock6) v(out6) v(clock9) v(out9) v(clock12) v(out12) v(clock15) v(out15)
+ v(clock18) v(out18) v(clock21) v(out21)
.endc
