* munodt demux bench: PRBS7 from the two slicers' SR latches into the transistor 1:4 demux (spice/demux.spice),
* clocked by CLK_E and CLK_O at 6 GHz as the strobe path drives them; the D word at RX_CLK, the capture and
* retime windows inside, the reset and its release, the clock pins' load and the demux's own supply current.
*
* Reset case: RST is high from the start; the clocks run four periods, then rest low (the strobe parked between
* bursts) for about 2 ns; RST falls while they rest, and the clocks start again 500 ps later, as a preamble.
* The release, the first RX_CLK edge and the first word are counted in CLK_O edges after RST falls.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (flop_clear, flop_master_clear,
* flop_slave_clear, latch), spice/demux.spice, this deck, then a stimulus file that gives vqe and vqo into qe_source and qo_source,
* the even and odd slicer decisions of PRBS7 (PWL, 0 or VDD, 10 ps edges, each change a slicer's clock-to-Q
* after one of its clock edges). The demux bench writes both beside its run (demux.sp and demux_stimulus.spice).
* Writes demux.txt: time and each probe, in the order of the wrdata line.

.param ramp=100p                                      ; supplies from 0 V, so the run needs no operating point
.param period=166.667p                                ; CLK_E and CLK_O: 6 GHz, half the 12 Gb/s bit rate
.param first_edge=200p first_edge_o=283.333p          ; first rising CLK_E, and CLK_O half a period later
.param early_pulses=4                                 ; clock periods while RST is high, before the rest
.param clock_edge=15p clock_high=68.333p              ; source ramps; high for a half period less one ramp
.param release=3000p                                  ; RST falls while the clocks rest low
.param restart=3500p restart_o=3583.333p              ; the clocks start again, CLK_E first
.csparam stop=26583.3p                                ; 3 release edges, 5.5 periods to the first word, 32.5 words

.include demux_driver.spice

* the SR latch's output inverters, which drive QE and QO in the receiver
.subckt latch_output a y vdd vss
Np1 m a vdd vdd pmos_lvt nfin=3 l=20n                 ; as the SR latch's output stage
Nn1 m a vss vss nmos_lvt nfin=4 l=20n
Np2 y m vdd vdd pmos_lvt nfin=3 l=20n
Nn2 y m vss vss nmos_lvt nfin=4 l=20n
.ends latch_output

* supplies ramp from 0 V; the demux has its own, to measure its power
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdd_demux vdd_demux 0 pwl(0 0 {ramp} {vdd})

* clocks, complementary, each through a driver; each is an early burst in series with the train after the rest;
* the senses give the current into the demux's clock pins
vclock_e_early clock_e_source clock_e_rest pulse(0 {vdd} {first_edge} {clock_edge} {clock_edge} {clock_high} {period} {early_pulses})
vclock_e clock_e_rest 0 pulse(0 {vdd} {restart} {clock_edge} {clock_edge} {clock_high} {period})
vclock_o_early clock_o_source clock_o_rest pulse(0 {vdd} {first_edge_o} {clock_edge} {clock_edge} {clock_high} {period} {early_pulses})
vclock_o clock_o_rest 0 pulse(0 {vdd} {restart_o} {clock_edge} {clock_edge} {clock_high} {period})
xdrive_e clock_e_source drive_e vdd 0 driver
xdrive_o clock_o_source drive_o vdd 0 driver
cslicer_e drive_e 0 3f                                ; the StrongARM CLK pins that share the clock in the receiver
cslicer_o drive_o 0 3f
vsense_e drive_e clk_e 0
vsense_o drive_o clk_o 0

* the stimulus's slicer outputs, through the SR latches' output stages
xlatch_e qe_source qe vdd 0 latch_output
xlatch_o qo_source qo vdd 0 latch_output

* reset, released while the clocks rest
vrst rst_source 0 pwl(0 0 {ramp} {vdd} {release - 10p} {vdd} {release + 10p} 0)
xdrive_r rst_source rst vdd 0 driver

xdemux qe qo clk_e clk_o rst d0 d1 d2 d3 d4 d5 d6 d7 rx_clk vdd_demux 0 demux wl=0.15f
cload0 d0 0 1f                                        ; the word logic's flop and wire on each D
cload1 d1 0 1f
cload2 d2 0 1f
cload3 d3 0 1f
cload4 d4 0 1f
cload5 d5 0 1f
cload6 d6 0 1f
cload7 d7 0 1f
cload_rx rx_clk 0 2f                                  ; the word logic's clock tree input

* a 2 ps largest step: 4 ps stops with "timestep too small" at ff_cold; crossings within 1 ps of a 0.5 ps run
.control
tran 0.5p $&stop 0 2.0p uic
wrdata demux.txt v(clk_e) v(clk_o) v(qe) v(qo) v(rst) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(rx_clk)
+ v(xdemux.data_even) v(xdemux.data_odd) v(xdemux.phase_a) v(xdemux.phase_b) v(xdemux.late_a) v(xdemux.late_b)
+ v(xdemux.bit0) v(xdemux.bit1) v(xdemux.bit2) v(xdemux.bit3) v(xdemux.bit4) v(xdemux.bit5) v(xdemux.run)
+ i(vsense_e) i(vsense_o) i(vdd_demux)
.endc
