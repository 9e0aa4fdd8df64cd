* munodt strobe bench: the DQS pads, through the gated DQS receiver and the code cells, to the clock pins of the
* even and odd slicers, all on transistors, at the code that the replica loop holds. The receiver is biased (ON)
* in every run, as for the whole read mode. Five kinds of run use it, each with its own stimulus: the clocks
* with the read gate open (delay, duty cycle, supply current); the read gate low while DQS toggles, rests static
* (DQS_T low, DQS_C high) and is released to VDDQ (how far CLK_E leaves VSS and CLK_O leaves VDD); the read gate
* opened and closed on a static DQS (the largest clock glitch); the read gate opening in the static cycle of a
* burst's preamble after DQS was released (how many edges the clocks take to settle); and the clocks with the
* read gate open while the IP's VDD steps or carries a sine (how far the delay follows the supply). Only the
* IP's VDD moves: the pads' terminations, the strobe path and its loads; VDDQ, the DRAM's drivers, the read
* gate and the held code stay where they are.
*
* To run it by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit), write a top file that
* includes, in this order: the corner's header (the kit's models and .param vdd res_scale cap_scale vddq), the
* cells' netlist, spice/slicer.spice, spice/strobe.spice, this deck, a stimulus file, and a .param line for e0..e6
* (the held code's bits), t_stop and t_settled. The stimulus file gives
*   vstrobe_en strobe_en_source 0 ...   the read gate, 0 to {vdd}
*   vdrive_t drive_t 0 pwl(...)         vdrive_c drive_c 0 pwl(...)   the DRAM's DQS drivers, 0 to vddq
*                                       a released pin is its driver at vddq, no current into the ODT
*   vsupply_move supply_move 0 ...      added to the IP's VDD: 0 V, or a step or a sine from 0 V
* The strobe bench writes them beside each run (strobe_clock.sp and strobe_clock_stimulus.spice, and likewise
* strobe_gated, strobe_gate_toggle, strobe_opening, strobe_supply_step and strobe_supply_sine).
* Prints strobe_current, the average current of the strobe path's supply from t_settled to t_stop; writes
* strobe.txt, time and v(pad_t) v(pad_c) v(strobe_en) v(xstrobe.clock_true) v(xstrobe.clock_complement)
* v(clk_e) v(clk_o) v(vdd) v(vdd_strobe).

* e0..e6: the held code, bit 0 first (the defaults are code 87); t_stop: the transient's end; t_settled: the
* start of the current's average, after the first cycles have settled
.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1
.param t_stop=1.53333e-09 t_settled=7e-10
.csparam t_stop=t_stop
.csparam t_settled=t_settled

* supplies and bench controls, ramped from 0 V in 100 ps with everything else: the run starts from uic. The
* strobe path has a supply of its own, so that its current is not the terminations' or the slicers'.
vsupply vdd_ramp 0 pwl(0 0 100p {vdd})
vstrobe_supply vdd_strobe_ramp 0 pwl(0 0 100p {vdd})
* the IP's supply disturbance from the stimulus (a step or a sine on VDD, 0 V otherwise), the same on both
esupply_move vdd vdd_ramp supply_move 0 1
estrobe_supply_move vdd_strobe vdd_strobe_ramp supply_move 0 1
* the termination's enable and the held code, each through the bench's 100 ohm drivers
vcode_en code_en_source 0 pwl(0 0 100p {vdd})
rcode_en code_en_source code_en 100.0
vcode_c0 code_c0_source 0 pwl(0 0 100p {e0*vdd})
rcode_c0 code_c0_source code_c0 100.0
vcode_c1 code_c1_source 0 pwl(0 0 100p {e1*vdd})
rcode_c1 code_c1_source code_c1 100.0
vcode_c2 code_c2_source 0 pwl(0 0 100p {e2*vdd})
rcode_c2 code_c2_source code_c2 100.0
vcode_c3 code_c3_source 0 pwl(0 0 100p {e3*vdd})
rcode_c3 code_c3_source code_c3 100.0
vcode_c4 code_c4_source 0 pwl(0 0 100p {e4*vdd})
rcode_c4 code_c4_source code_c4 100.0
vcode_c5 code_c5_source 0 pwl(0 0 100p {e5*vdd})
rcode_c5 code_c5_source code_c5 100.0
vcode_c6 code_c6_source 0 pwl(0 0 100p {e6*vdd})
rcode_c6 code_c6_source code_c6 100.0
* the read gate through the same 100 ohm, and the receiver's bias on with the supplies
rstrobe_en strobe_en_source strobe_en 100.0
vstrobe_on strobe_on_source 0 pwl(0 0 100p {vdd})
rstrobe_on strobe_on_source strobe_on 100.0

* the bench's DRAM driver and pad, fixed at every corner: 40 ohm Thevenin and 200 fF of pad; the pin's
* termination, four units of the ODT array at the held code
rdrive_t drive_t pad_t 40.0
cpad_t pad_t 0 200f
xodt_t pad_t vdd 0 code_en code_c0 code_c1 code_c2 code_c3 code_c4 code_c5 code_c6 odt_array u=4
rdrive_c drive_c pad_c 40.0
cpad_c pad_c 0 200f
xodt_c pad_c vdd 0 code_en code_c0 code_c1 code_c2 code_c3 code_c4 code_c5 code_c6 odt_array u=4

xstrobe pad_t pad_c strobe_en strobe_on code_c0 code_c1 code_c2 code_c3 code_c4 code_c5 code_c6 clk_e clk_o vdd_strobe 0 strobe

* the loads on each clock: a slicer, its inputs at the CTLE's common mode (0.49 V) held 50 mV apart so that
* every cycle resolves the same way, and the demux's first clock buffer as its level draws it, 2 fins a side,
* then 6 fins a side
vslicer_p slicer_p 0 pwl(0 0 100p 0.515)
vslicer_n slicer_n 0 pwl(0 0 100p 0.465)
xslicer_e slicer_p slicer_n clk_e q_e qb_e vdd 0 slicer
ndemux_e_p demux_e clk_e vdd vdd pmos_lvt nfin=2 l=20n
ndemux_e_n demux_e clk_e 0 0 nmos_lvt nfin=2 l=20n
ndemux_e_next_p demux_e_next demux_e vdd vdd pmos_lvt nfin=6 l=20n
ndemux_e_next_n demux_e_next demux_e 0 0 nmos_lvt nfin=6 l=20n
xslicer_o slicer_p slicer_n clk_o q_o qb_o vdd 0 slicer
ndemux_o_p demux_o clk_o vdd vdd pmos_lvt nfin=2 l=20n
ndemux_o_n demux_o clk_o 0 0 nmos_lvt nfin=2 l=20n
ndemux_o_next_p demux_o_next demux_o vdd vdd pmos_lvt nfin=6 l=20n
ndemux_o_next_n demux_o_next demux_o 0 0 nmos_lvt nfin=6 l=20n

* from uic with everything ramped: with a slicer clock high at t = 0, as CLK_O rests with the read gate low,
* Newton finds no operating point for the StrongARMs
.tran 0.25p {t_stop} 0 0.25p uic

.control
run
* the measure reads the control section's run: a .meas line would make a batch run do the transient twice
meas tran strobe_current avg i(vstrobe_supply) from=t_settled to=t_stop
wrdata strobe.txt v(pad_t) v(pad_c) v(strobe_en) v(xstrobe.clock_true) v(xstrobe.clock_complement) v(clk_e) v(clk_o) v(vdd) v(vdd_strobe)
.endc
