* 1:4 demux of each slicer and the 1.5 GHz word clock
.subckt demux QE QO CLK_E CLK_O RST D0 D1 D2 D3 D4 D5 D6 D7 RX_CLK VDD VSS wl=0.15f

* Nets driven by a leaf carry their wire load inside it; the nets driven
* here carry it below.

* slicer clock buffers, 4 fins of gate on each of CLK_E and CLK_O
Npe1 clock_even_n CLK_E VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: light load on the strobe path
Nne1 clock_even_n CLK_E VSS VSS nmos_lvt nfin=2 l=20n
Npe2 clock_even clock_even_n VDD VDD pmos_lvt nfin=6 l=20n  $ 6 fins: 9 flops, about 2.5 fF
Nne2 clock_even clock_even_n VSS VSS nmos_lvt nfin=6 l=20n
Npo1 clock_odd_n CLK_O VDD VDD pmos_lvt nfin=2 l=20n  $ same input as the even side
Nno1 clock_odd_n CLK_O VSS VSS nmos_lvt nfin=2 l=20n
Npo2 clock_odd clock_odd_n VDD VDD pmos_lvt nfin=3 l=20n  $ 3 fins: 4 flops, delay close to the even side
Nno2 clock_odd clock_odd_n VSS VSS nmos_lvt nfin=3 l=20n

* Word clock retime. The quarter-rate divider output toggles about 70 ps
* after CLK_O at ss, only 83 ps before the next CLK_E edge, so the retime
* flop takes CLK_E through two more small stages to gain setup time.
Npl1 clock_late_n clock_even VDD VDD pmos_lvt nfin=1 l=20n  $ 1 fin: delay stage
Nnl1 clock_late_n clock_even VSS VSS nmos_lvt nfin=1 l=20n
Npl2 clock_late clock_late_n VDD VDD pmos_lvt nfin=1 l=20n  $ 1 fin: delay stage
Nnl2 clock_late clock_late_n VSS VSS nmos_lvt nfin=1 l=20n

* Reset: asserted at once, released two CLK_O edges after RST falls, so that
* the dividers start clear of a clock edge even when RST comes from another
* clock domain or while the strobe is gated.
Npr1 reset_n RST VDD VDD pmos_lvt nfin=1 l=20n  $ 1 fin: light load on the reset line
Nnr1 reset_n RST VSS VSS nmos_lvt nfin=1 l=20n
Npr2 reset_input reset_n VDD VDD pmos_lvt nfin=1 l=20n  $ 1 fin: two flops
Nnr2 reset_input reset_n VSS VSS nmos_lvt nfin=1 l=20n
Xsync1 VDD clock_odd reset_input sync1 VDD VSS dff wl={wl}
Xsync2 sync1 clock_odd reset_input sync2 VDD VSS dff wl={wl}
Npr3 reset sync2 VDD VDD pmos_lvt nfin=4 l=20n  $ 4 fins: 18 flops and both dividers, static
Nnr3 reset sync2 VSS VSS nmos_lvt nfin=4 l=20n

* dividers: half at 3 GHz, quarter at 1.5 GHz, both from CLK_O
Xhalf clock_odd reset half half_n VDD VSS div2 wl={wl}
Xquarter half reset quarter quarter_n VDD VSS div2 wl={wl}

* even bits: QE retimed on CLK_O, mid-way in its window, then shifted on CLK_E
Xeven_retime QE clock_odd reset even_retimed VDD VSS dff wl={wl}
Xeven0 even_retimed clock_even reset even0 VDD VSS dff wl={wl}
Xeven1 even0 clock_even reset even1 VDD VSS dff wl={wl}
Xeven2 even1 clock_even reset even2 VDD VSS dff wl={wl}
Xeven3 even2 clock_even reset even3 VDD VSS dff wl={wl}

* odd bits: QO sampled on CLK_E, mid-way in its window
Xodd0 QO clock_even reset odd0 VDD VSS dff wl={wl}
Xodd1 odd0 clock_even reset odd1 VDD VSS dff wl={wl}
Xodd2 odd1 clock_even reset odd2 VDD VSS dff wl={wl}
Xodd3 odd2 clock_even reset odd3 VDD VSS dff wl={wl}

* Word load on the quarter clock. It rises on a CLK_O edge, so the shift
* registers (CLK_E) are half a period away on both sides. After a CLK_E
* edge even0 holds the latest even bit and odd0 the odd bit after it.
Npw1 load_n quarter VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: light load on the divider
Nnw1 load_n quarter VSS VSS nmos_lvt nfin=2 l=20n
Npw2 load load_n VDD VDD pmos_lvt nfin=6 l=20n  $ 6 fins: 8 flops, about 2.5 fF
Nnw2 load load_n VSS VSS nmos_lvt nfin=6 l=20n
Xword0 even3 load reset D0 VDD VSS dff wl={wl}
Xword1 odd3 load reset D1 VDD VSS dff wl={wl}
Xword2 even2 load reset D2 VDD VSS dff wl={wl}
Xword3 odd2 load reset D3 VDD VSS dff wl={wl}
Xword4 even1 load reset D4 VDD VSS dff wl={wl}
Xword5 odd1 load reset D5 VDD VSS dff wl={wl}
Xword6 even0 load reset D6 VDD VSS dff wl={wl}
Xword7 odd0 load reset D7 VDD VSS dff wl={wl}

* RX_CLK rises on the first CLK_E edge after the quarter clock falls, 2.5
* periods after the word load, so D0..D7 are centred on its rising edge.
Xrx quarter clock_late reset rx_phase VDD VSS dff wl={wl}
Npx RX_CLK rx_phase VDD VDD pmos_lvt nfin=4 l=20n  $ 4 fins: the word logic's clock tree input
Nnx RX_CLK rx_phase VSS VSS nmos_lvt nfin=4 l=20n

* wire loads
Cw1 clock_even_n VSS 'wl*cap_scale'
Cw2 clock_even VSS 'wl*cap_scale'
Cw3 clock_odd_n VSS 'wl*cap_scale'
Cw4 clock_odd VSS 'wl*cap_scale'
Cw5 clock_late_n VSS 'wl*cap_scale'
Cw6 clock_late VSS 'wl*cap_scale'
Cw7 reset_n VSS 'wl*cap_scale'
Cw8 reset_input VSS 'wl*cap_scale'
Cw9 reset VSS 'wl*cap_scale'
Cw10 load_n VSS 'wl*cap_scale'
Cw11 load VSS 'wl*cap_scale'
Cw12 RX_CLK VSS 'wl*cap_scale'
.ends demux
