* munodt offset bench, calibration comparator noise: the nominal cal_cmp at the start of its integration phase,
* CLK high, its drains and latch nodes held at VDD through 1 H (held at DC, free at every frequency of the run),
* SEL low, IN through the replica node's 100 ohm at the flip, PD through 100 ohm to VSS. The noise at the drains
* referred to the source, and the transfer from the source to the input pair's gate (behind IN's switch and its
* 1 pF), from 1 MHz (slower noise is a drift that a calibration of about 1 us sees as offset) to the
* integration's noise bandwidth 1 / (2 t_int), which the bench gives.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (cal_cmp) and this deck, then
* gives .param input_level (V_IN at the flip) and noise_top (Hz). No stimulus file. The offset bench writes such
* a top file beside its run (cal_cmp_noise.sp). Prints tail_v and ref_v at the operating point; writes
* cal_cmp_noise.dat (frequency, input-referred density) and cal_cmp_transfer.dat (frequency, |source to the
* gate|). The gate, not the IN pin: with the 1 pF behind the switch, IN follows the source at every frequency.

.param replica_node_ohm=100                           ; RCAL 200 ohm in parallel with the replica at balance
.param hold_henry=1                                   ; holds the integration-phase bias at DC, open at 1 MHz and up
.param input_level=0.35                               ; V_IN, the bench gives the flip
.param noise_bottom=1meg noise_top=30g noise_points=40
.csparam noise_bottom={noise_bottom} noise_top={noise_top} noise_points={noise_points}

vdd vdd 0 {vdd}
ven en 0 {vdd}                                        ; comparator enabled
vclk clk 0 {vdd}                                      ; CLK high: the integration phase
vin in_source 0 dc {input_level} ac 1
rin in_source in {replica_node_ohm}
rpd pd 0 {replica_node_ohm}                           ; the pull-down node, its replica pair off
xcmp in pd 0 clk en out vdd 0 cal_cmp                 ; SEL low: IN through its switch
vhold hold 0 {vdd}
lhold_drain_p xcmp.drain_p hold {hold_henry}
lhold_drain_n xcmp.drain_n hold {hold_henry}
lhold_sb xcmp.sb hold {hold_henry}
lhold_rb xcmp.rb hold {hold_henry}

.control
op
let tail_v = v(xcmp.tail)
let ref_v = v(xcmp.ref)
print tail_v ref_v
noise v(xcmp.drain_p, xcmp.drain_n) vin dec $&noise_points $&noise_bottom $&noise_top
setplot noise1
wrdata cal_cmp_noise.dat inoise_spectrum
ac dec $&noise_points $&noise_bottom $&noise_top
let transfer = mag(v(xcmp.sense_in))
wrdata cal_cmp_transfer.dat transfer
.endc
