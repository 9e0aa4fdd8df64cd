* munodt_rx: the receive side of one DQ pin and its DQS pair, from the pads to the demux's sixteen static latches,
* with both calibration loops' analog parts. The pins' drivers, which terminate them in read mode, are the pin
* slice's (pin_drivers, in spice/munodt.spice). C0..C6: the held word E, on which the strobe's code cells run.
* PD_EN: the pull-down replica pair on; CMP_SEL: the comparator on RCAL (low) or on the pull-down replica node
* (high); PR0..PR6: the pull-up loop's settled word on the second PMOS replica (the logic's pd_ref); PC1..PC6: the
* NMOS replica's count (pd_count), on its legs 1..6.
.subckt munodt_rx DQ DQS_T DQS_C VREF RCAL VDD VSS
+ C0 C1 C2 C3 C4 C5 C6 R1 R2 R3 R4 R5 R6
+ REP_EN CTLE_EN GATE RST CMP_CLK
+ PD_EN CMP_SEL PR0 PR1 PR2 PR3 PR4 PR5 PR6 PC1 PC2 PC3 PC4 PC5 PC6
+ E0 E1 E2 E3 E4 E5 E6 E7 O0 O1 O2 O3 O4 O5 O6 O7 CMP_OUT wl=0.15f wl_path={wl}
* wl: the wire load on every net of every block. wl_path: the wire load on the CTLE, the two slicers and
* the strobe path alone, the nets that set the sampling instant and the eye; the lane_wire2x bench doubles it.

* the read path: data path, strobe path and demux on the held code
Xpath DQ DQS_T DQS_C VREF VDD VSS C0 C1 C2 C3 C4 C5 C6 CTLE_EN GATE RST
+ E0 E1 E2 E3 E4 E5 E6 E7 O0 O1 O2 O3 O4 O5 O6 O7 rx_path wl={wl} wl_path={wl_path}

* replica against RCAL, on the undithered count
Xreplica RCAL VDD VSS REP_EN VSS R1 R2 R3 R4 R5 R6 odt_array u=1 wl={wl}

* pull-down replica, on a node of its own with no path to RCAL (design review W1): a second u = 1 PMOS
* replica at the pull-up's word, its half-LSB leg driven, over a u = 1 NMOS replica on the count, its
* half-LSB leg off
Xpd_pullup pd_node VDD VSS PD_EN PR0 PR1 PR2 PR3 PR4 PR5 PR6 odt_array u=1 wl={wl}
Xpd_pulldown pd_node VSS PD_EN VSS PC1 PC2 PC3 PC4 PC5 PC6 nmos_array u=1 wl={wl}

* calibration comparator: the replica node (CMP_SEL low) or the pull-down replica node (high) against its
* switched VDD/2, through matched switches, one decision per CMP_CLK high; on with the first replica, which the
* logic holds on through both loops, and off after hold
Xcal_cmp RCAL pd_node CMP_SEL CMP_CLK REP_EN CMP_OUT VDD VSS cal_cmp wl={wl}
.ends

* rx_path: the receive side that runs after hold. The lane bench takes it, with the pin's drivers and the
* transmit clock's gate timing, less the replica and the comparator, which are off by then. C0..C6: the held word E
* of the strobe's code cells. Instances: CTLE 9, slicers 54, strobe path 114, demux 294 (471).
.subckt rx_path DQ DQS_T DQS_C VREF VDD VSS C0 C1 C2 C3 C4 C5 C6 CTLE_EN GATE RST
+ E0 E1 E2 E3 E4 E5 E6 E7 O0 O1 O2 O3 O4 O5 O6 O7 wl=0.15f wl_path={wl}

* data path
Xctle DQ VREF outp outn CTLE_EN VDD VSS ctle wl={wl_path}
Xslicer_e outp outn clk_e qe qe_b VDD VSS slicer wl={wl_path}
Xslicer_o outp outn clk_o qo qo_b VDD VSS slicer wl={wl_path}

* strobe path
Xstrobe DQS_T DQS_C GATE CTLE_EN C0 C1 C2 C3 C4 C5 C6 clk_e clk_o VDD VSS strobe wl={wl_path}

* one ring of eight static latches per slicer, on its own clock; E0..E7 and O0..O7 to the logic
Xdemux qe qe_b qo qo_b clk_e clk_o RST E0 E1 E2 E3 E4 E5 E6 E7 O0 O1 O2 O3 O4 O5 O6 O7 VDD VSS demux wl={wl}
.ends
