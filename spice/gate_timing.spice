* gate_timing: the pin's transmit clock receiver and 8:1 serializer (the write path's cells, tck_amp and ser) with
* the read gate (read_gate) on the serializer's OUT. In read mode the serializer carries the logic's gate stream,
* td[0] first, inverted: td[k] of the word launched on TX_CLK rise n is low for UI k of that word when the gate is
* open there, and GATE_T follows it at t_n + (LATENCY + k) UI + d, LATENCY = 7 (gate_timing bench, schematic, five
* corners). MODE (read mode) low holds GATE_T low, and so does the serializer's RST, which parks OUT high. In write
* mode the same serializer carries the data (tx_path adds the write strobe on DQS).
*
* OUT, OUT_POST_B and DQS go to the pin's mode gates and the write strobe (tx_path, pin_drivers): the benches that
* take this block alone load them as those do.
*
* Timing: TD0..TD7, TS and RST as in tx_path: they change 87 to 243 ps after TX_CLK rises (the logic's flops on
* TX_CLK) and are taken from clk4's fall to its next rise. MODE changes only with the serializer in reset.
.subckt gate_timing TCK_T TCK_C EN RST TS MODE TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 OUT OUT_POST_B DQS GATE_T TX_CLK
+ VDD VSS wl=0.15f
xamp TCK_T TCK_C EN ck ckb VDD VSS tck_amp wl={wl}
xser TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TS ck ckb EN RST OUT OUT_POST_B DQS TX_CLK VDD VSS ser wl={wl}
xgate OUT MODE GATE_T VDD VSS read_gate wl={wl}
.ends
