* tx_path: the transmit path of one DQ pin and its DQS pair, up to the mode gates: the transmit clock receiver, the
* 8:1 serializer (OUT, OUT_POST_B and DQS) and the read gate on OUT (gate_timing), and the DQS delay at the held code
* C (write_strobe). The pin's mode gates and drivers (pin_drivers) take OUT as DQ's main slice's D, OUT_POST_B as its
* post slice's (the inverse of the bit one UI earlier, so a repeated bit leaves the pad at half the swing about its
* middle and a changed one at the whole swing, 50 ohm both) and DQS_D as the DQS pins'. In reset OUT parks high and
* OUT_POST_B low, and DQS low. Read mode: the serializer carries the read gate's stream (gate_timing), TS low.
*
* Timing: TD0..TD7, TS and RST change 87 to 243 ps after TX_CLK rises (the logic's flops on TX_CLK, routed, at
* the flow's fast and slow libraries) and are taken from clk4's fall to its next rise, about 320 to 655 ps after
* TX_CLK's rise; TX_CLK is clk4 through two inverters. The word launched with RST low starts at OUT, TD0 first, on
* the CKB rise 7 UI after the CK rise that made its TX_CLK edge, plus the 6 GHz stage's clock-to-output: 6.6 to
* 6.7 UI after the TX_CLK edge (ser bench). Over a word whose TS is high, the serializer's DQS is high in the UIs
* of TD0, TD2, TD4 and TD6 (DQS = CKB). write_strobe delays it half a UI and inverts it (three code cells); the
* DQS split inverts it once more for DQS_T, so DQS_T's pad follows the serializer's DQS: it parks low and DQS_C high.
.subckt tx_path TCK_T TCK_C EN RST TS MODE TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 C0 C1 C2 C3 C4 C5 C6
+ OUT OUT_POST_B DQS_D GATE_T TX_CLK VDD VSS wl=0.15f
xclock TCK_T TCK_C EN RST TS MODE TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 OUT OUT_POST_B dqs GATE_T TX_CLK VDD VSS
+ gate_timing wl={wl}
Xstrobe dqs DQS_D C0 C1 C2 C3 C4 C5 C6 VDD VSS write_strobe wl={wl}
.ends

* tx_path_read: the transmit path as it runs in read mode, for the read lane: gate_timing with TS low, and the write
* strobe, static there, as its input's load on DQS (15.8 fF by charge at tt, as a u = 1 code cell's input); the
* DQS mode gates' D, the write strobe's output, is then the bench's, held at its rest level (high).
.subckt tx_path_read TCK_T TCK_C EN RST MODE TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 OUT OUT_POST_B GATE_T TX_CLK VDD VSS
+ wl=0.15f
xclock TCK_T TCK_C EN RST VSS MODE TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 OUT OUT_POST_B dqs GATE_T TX_CLK VDD VSS
+ gate_timing wl={wl}
cstrobe_input dqs VSS {15.8f*cap_scale}
.ends
