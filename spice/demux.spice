* 1:4 demux of each slicer and the 1.5 GHz word clock, on dynamic transmission-gate flops: 220 FinFETs with
* its leaves.
*
* A two-bit Johnson counter on CLK_O (phase_a, phase_b) and its copy half a period later through latches on
* CLK_E (late_a, late_b) give eight capture edges a word, one a bit: b0 on phase_a rising, b1 late_a rising,
* b2 phase_b rising, b3 late_b rising, b4 phase_a falling, b5 late_a falling, b6 phase_b falling, b7 late_b
* falling. Each edge comes about 30 ps after its slicer's opposite clock, mid-way in the slicer's decision. On
* late_b falling, b0..b5 are retimed beside b7's capture, so D holds a word for 7 bit times; RX_CLK rises on
* late_b rising, 4 bit times later: 333 ps after the word, 250 ps before the next.
*
* Reset: RST high holds every flop, the latches and the counter at 0 by a static device on the node that its
* resting clock leaves floating; the clocks may run or rest meanwhile. The synchroniser and the counter, whose
* D is low in reset, clear both master and slave, so that they hold with CLK_O resting high or low; the data
* path's clocks come from the counter and rest as it holds them. The counter and the data path are
* released on the third CLK_O rising edge after RST falls (three flops of rst_n; an edge before it falls
* shifts in the reset's own zero), so that the strobe's first three preamble toggles, which may not have
* settled, only clock the synchroniser. The counter then first
* counts on the fourth edge: b0 of the first word is the even bit taken on the CLK_E edge after the third
* CLK_O edge, and RX_CLK first rises on the CLK_E edge after the fifth, over a word of zeros.
*
* Depth: the last bit of a word (b7, taken on a CLK_O edge) is captured on the next CLK_E edge and registered
* by the RX_CLK edge that follows two more CLK_O edges and then one CLK_E edge.
.subckt demux QE QO CLK_E CLK_O RST D0 D1 D2 D3 D4 D5 D6 D7 RX_CLK VDD VSS wl=0.15f

* Nets driven by a leaf carry their wire load inside it; the nets driven
* here carry it below.

* slicer clock buffers, 4 fins of gate on each of CLK_E and CLK_O
Npe1 clock_even_n CLK_E VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: light load on the strobe path
Nne1 clock_even_n CLK_E VSS VSS nmos_lvt nfin=2 l=20n
Npe2 clock_even clock_even_n VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: two latch gates
Nne2 clock_even clock_even_n VSS VSS nmos_lvt nfin=2 l=20n
Npo1 clock_odd_n CLK_O VDD VDD pmos_lvt nfin=2 l=20n  $ same input as the even side
Nno1 clock_odd_n CLK_O VSS VSS nmos_lvt nfin=2 l=20n
Npo2 clock_odd clock_odd_n VDD VDD pmos_lvt nfin=3 l=20n  $ 3 fins: five flops, about 1 fF
Nno2 clock_odd clock_odd_n VSS VSS nmos_lvt nfin=3 l=20n

* Slicer outputs, buffered: a transmission gate opening on QE would share its
* charge with the SR latch just as another capture flop closes.
Npd1 data_even_n QE VDD VDD pmos_lvt nfin=1 l=20n  $ 1 fin: light load on the SR latch
Nnd1 data_even_n QE VSS VSS nmos_lvt nfin=1 l=20n
Npd2 data_even data_even_n VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: four capture inputs
Nnd2 data_even data_even_n VSS VSS nmos_lvt nfin=2 l=20n
Npd3 data_odd_n QO VDD VDD pmos_lvt nfin=1 l=20n  $ as the even side
Nnd3 data_odd_n QO VSS VSS nmos_lvt nfin=1 l=20n
Npd4 data_odd data_odd_n VDD VDD pmos_lvt nfin=2 l=20n
Nnd4 data_odd data_odd_n VSS VSS nmos_lvt nfin=2 l=20n

* Reset synchroniser: rst_n shifted through three flops on CLK_O. Its D is
* rst_n itself, so the static clears never fight a running clock.
Npr1 rst_n RST VDD VDD pmos_lvt nfin=1 l=20n  $ 1 fin: light load on the reset line
Nnr1 rst_n RST VSS VSS nmos_lvt nfin=1 l=20n
Xsync1 rst_n clock_odd clock_odd_n RST rst_n sync1 VDD VSS flop_clear wl={wl}
Xsync2 sync1 clock_odd clock_odd_n RST rst_n sync2 VDD VSS flop_clear wl={wl}
Xsync3 sync2 clock_odd clock_odd_n RST rst_n run VDD VSS flop_clear wl={wl}
Npr2 reset run VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: fourteen reset gates and the counter's NOR
Nnr2 reset run VSS VSS nmos_lvt nfin=2 l=20n

* Johnson counter on CLK_O: phase_a takes NOR(phase_b, reset), phase_b takes
* phase_a, so reset shifts in the zeros that the clears hold.
Npn1 nor_stack phase_b VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: stack of two against one NMOS
Npn2 count_next reset nor_stack VDD pmos_lvt nfin=2 l=20n  $ 2 fins: lower device of the stack
Nnn1 count_next phase_b VSS VSS nmos_lvt nfin=1 l=20n  $ 1 fin: one flop input
Nnn2 count_next reset VSS VSS nmos_lvt nfin=1 l=20n  $ 1 fin: reset only
Xcount_a count_next clock_odd clock_odd_n reset run phase_a VDD VSS flop_clear wl={wl}
Xcount_b phase_a clock_odd clock_odd_n reset run phase_b VDD VSS flop_clear wl={wl}
Npa phase_a_n phase_a VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: two capture clocks
Nna phase_a_n phase_a VSS VSS nmos_lvt nfin=2 l=20n
Npb phase_b_n phase_b VDD VDD pmos_lvt nfin=2 l=20n  $ as phase_a_n
Nnb phase_b_n phase_b VSS VSS nmos_lvt nfin=2 l=20n

* The counter half a period later for the odd slicer: each latch opens on
* CLK_E, after phase_a and phase_b have settled.
Xlate_a phase_a clock_even clock_even_n reset late_a_n late_a VDD VSS latch wl={wl}
Xlate_b phase_b clock_even clock_even_n reset late_b_n late_b VDD VSS latch wl={wl}

* Captures. A flop whose clock rests low in reset clears its slave (RST_N
* = run); one whose clock rests high clears its master (RST = reset).
Xcapture0 data_even phase_a phase_a_n run bit0 VDD VSS flop_slave_clear wl={wl}
Xcapture1 data_odd late_a late_a_n run bit1 VDD VSS flop_slave_clear wl={wl}
Xcapture2 data_even phase_b phase_b_n run bit2 VDD VSS flop_slave_clear wl={wl}
Xcapture3 data_odd late_b late_b_n run bit3 VDD VSS flop_slave_clear wl={wl}
Xcapture4 data_even phase_a_n phase_a reset bit4 VDD VSS flop_master_clear wl={wl}
Xcapture5 data_odd late_a_n late_a reset bit5 VDD VSS flop_master_clear wl={wl}
Xcapture6 data_even phase_b_n phase_b reset D6 VDD VSS flop_master_clear wl={wl}
Xcapture7 data_odd late_b_n late_b reset D7 VDD VSS flop_master_clear wl={wl}

* Retime of b0..b5 on b7's capture edge, so that the word changes within a
* bit time: 2 bit times after b5, 1 before b0 changes.
Xretime0 bit0 late_b_n late_b reset D0 VDD VSS flop_master_clear wl={wl}
Xretime1 bit1 late_b_n late_b reset D1 VDD VSS flop_master_clear wl={wl}
Xretime2 bit2 late_b_n late_b reset D2 VDD VSS flop_master_clear wl={wl}
Xretime3 bit3 late_b_n late_b reset D3 VDD VSS flop_master_clear wl={wl}
Xretime4 bit4 late_b_n late_b reset D4 VDD VSS flop_master_clear wl={wl}
Xretime5 bit5 late_b_n late_b reset D5 VDD VSS flop_master_clear wl={wl}

* RX_CLK rises with late_b, mid-way between word changes
Npx RX_CLK late_b_n VDD VDD pmos_lvt nfin=4 l=20n  $ 4 fins: the word logic's clock tree input
Nnx RX_CLK late_b_n VSS VSS nmos_lvt nfin=4 l=20n

* wire loads
Cw1 clock_even_n VSS 'wl*cap_scale'
Cw2 clock_even VSS 'wl*cap_scale'
Cw3 clock_odd_n VSS 'wl*cap_scale'
Cw4 clock_odd VSS 'wl*cap_scale'
Cw5 data_even_n VSS 'wl*cap_scale'
Cw6 data_even VSS 'wl*cap_scale'
Cw7 data_odd_n VSS 'wl*cap_scale'
Cw8 data_odd VSS 'wl*cap_scale'
Cw9 rst_n VSS 'wl*cap_scale'
Cw10 reset VSS 'wl*cap_scale'
Cw11 nor_stack VSS 'wl*cap_scale'
Cw12 count_next VSS 'wl*cap_scale'
Cw13 phase_a_n VSS 'wl*cap_scale'
Cw14 phase_b_n VSS 'wl*cap_scale'
Cw15 RX_CLK VSS 'wl*cap_scale'
.ends demux
