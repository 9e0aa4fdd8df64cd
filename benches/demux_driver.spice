* munodt demux benches: the bench's two-inverter driver, which gives the clocks and the reset the edges and the
* drive of the receiver's own buffers (the strobe path's last stage and the logic's reset flop).
.subckt driver a y vdd vss
Np1 m a vdd vdd pmos_lvt nfin=2 l=20n       ; first stage: sharpens the source's ramp
Nn1 m a vss vss nmos_lvt nfin=2 l=20n
Np2 y m vdd vdd pmos_lvt nfin=4 l=20n       ; second stage: twice the first, about a clock buffer's strength
Nn2 y m vss vss nmos_lvt nfin=4 l=20n
.ends driver
