* gate_timing: the read gate in one-UI steps from the transmit clock. A transmit clock receiver and an 8:1
* serializer of their own, the write path's cells (tck_amp, ser), and the read gate (read_gate) on the serializer's
* OUT. In read mode the serializer carries the logic's gate stream, td[0] first, inverted: td[k] of the word launched
* on TX_CLK rise n is low for UI k of that word when the gate is open there, and GATE_T follows it at
* t_n + (LATENCY + k) UI + d, LATENCY = 7 (gate_timing bench, schematic, five corners). MODE (read mode) low holds
* GATE_T low, and so does the serializer's RST, which parks OUT high.
*
* TS is tied low, so DQS stays low. DQS and OUT_POST_B have no user here; each keeps the load that tx_path gives
* it, so the serializer's outputs run as in the write path: DQS a u = 1 code cell's input (15.8 fF by charge at tt),
* OUT_POST_B a write gate's D (2.5 fF by charge at tt).
*
* Timing: TD0..TD7 and RST as in tx_path: they change 87 to 243 ps after TX_CLK rises (the logic's flops on
* TX_CLK) and are taken from clk4's fall to its next rise. MODE changes with them and stays static over a read.
.subckt gate_timing TCK_T TCK_C EN RST MODE TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 GATE_T TX_CLK VDD VSS wl=0.15f
xamp TCK_T TCK_C EN ck ckb VDD VSS tck_amp wl={wl}
xser TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 VSS ck ckb EN RST out out_post_b dqs TX_CLK VDD VSS ser wl={wl}
xgate out MODE GATE_T VDD VSS read_gate wl={wl}
* the unused outputs' loads, as in tx_path
cdqs dqs VSS {15.8f*cap_scale}
cpost out_post_b VSS {2.5f*cap_scale}
.ends
