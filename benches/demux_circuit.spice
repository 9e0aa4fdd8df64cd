* munodt demux benches' circuit: the slicers' output stages, the clock and reset drivers, the demux
* (spice/demux.spice) and the logic's loads on its outputs. Included by demux.sp (the bursts) and demux_hold.sp
* (the park after them); the decks give the supplies vdd and vdd_demux and the stimulus the sources.

.include demux_driver.spice

* the SR latch's output inverters, which drive QE/QEB and QO/QOB in the receiver
.subckt latch_output a y vdd vss
Np1 m a vdd vdd pmos_lvt nfin=3 l=20n                 ; as the SR latch's output stage
Nn1 m a vss vss nmos_lvt nfin=4 l=20n
Np2 y m vdd vdd pmos_lvt nfin=3 l=20n
Nn2 y m vss vss nmos_lvt nfin=4 l=20n
.ends latch_output

* clocks, each through a driver as the strobe path's last stage; the senses give the current into the clock pins
xdrive_e clock_e_source drive_e vdd 0 driver
xdrive_o clock_o_source drive_o vdd 0 driver
cslicer_e drive_e 0 3f                                ; the StrongARM CLK pins that share the clock in the receiver
cslicer_o drive_o 0 3f
vsense_e drive_e clk_e 0
vsense_o drive_o clk_o 0

* the stimulus's slicer decisions, through the SR latches' output stages
xlatch_e qe_source qe vdd 0 latch_output
xlatch_eb qeb_source qeb vdd 0 latch_output
xlatch_o qo_source qo vdd 0 latch_output
xlatch_ob qob_source qob vdd 0 latch_output

* reset, from the logic's flop
xdrive_r rst_source rst vdd 0 driver

xdemux qe qeb qo qob clk_e clk_o rst e0 e1 e2 e3 e4 e5 e6 e7 o0 o1 o2 o3 o4 o5 o6 o7 vdd_demux 0 demux wl=0.15f

* the logic's inputs: a flop's D and some 10 um of wire on each output
cload_e0 e0 0 1.5f
cload_e1 e1 0 1.5f
cload_e2 e2 0 1.5f
cload_e3 e3 0 1.5f
cload_e4 e4 0 1.5f
cload_e5 e5 0 1.5f
cload_e6 e6 0 1.5f
cload_e7 e7 0 1.5f
cload_o0 o0 0 1.5f
cload_o1 o1 0 1.5f
cload_o2 o2 0 1.5f
cload_o3 o3 0 1.5f
cload_o4 o4 0 1.5f
cload_o5 o5 0 1.5f
cload_o6 o6 0 1.5f
cload_o7 o7 0 1.5f
