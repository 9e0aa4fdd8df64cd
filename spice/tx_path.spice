* tx_path: the write lane's transmit path of one DQ pin and its DQS pair, up to the pads' drivers. The transmit
* clock receiver, the 8:1 serializer (OUT and DQS), the DQS delay at the held code C, and the write gates of DQ
* and DQS. DQS_C's driver takes UP_C = DN_T and DN_C = UP_T, so those ports are the same nets as DN_T and UP_T.
* The drivers (spice/driver.spice) are the bench's, on UP_DQ/DN_DQ, UP_POST/DN_POST, UP_T/DN_T and UP_C/DN_C.
* The DQ pin is two slices of one calibrated driver on its pad: the main one (u = 3) on UP_DQ/DN_DQ drives the bit,
* the post one (u = 1) on UP_POST/DN_POST the inverse of the bit one UI earlier (the serializer's OUT_POST_B), so a
* repeated bit leaves the pad at half the swing about its middle and a changed one at the whole swing, 50 ohm both.
* In reset both pull up.
*
* Timing: TD0..TD7, TS and RST change 87 to 243 ps after TX_CLK rises (the logic's flops on TX_CLK, routed, at
* the flow's fast and slow libraries) and are taken from clk4's fall to its next rise, about 320 to 655 ps after
* TX_CLK's rise; TX_CLK is clk4 through two inverters. The word launched with RST low starts at OUT, TD0 first, on
* the CKB rise 7 UI after the CK rise that made its TX_CLK edge, plus the 6 GHz stage's clock-to-output: 6.6 to
* 6.7 UI after the TX_CLK edge (ser bench). Over a word whose TS is high, the serializer's DQS is high in the UIs
* of TD0, TD2, TD4 and TD6 (DQS = CKB). write_strobe delays it half a UI and inverts it (three code cells), and the
* DQS gate drives DQS_C's pre-drivers as it is and DQS_T's crossed, so DQS_T's pad follows the serializer's DQS:
* it parks low and DQS_C high.
.subckt tx_path TCK_T TCK_C EN RST TS TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 C0 C1 C2 C3 C4 C5 C6
+ UP_DQ DN_DQ UP_POST DN_POST UP_T DN_T UP_C DN_C TX_CLK VDD VSS wl=0.15f
xamp TCK_T TCK_C EN ck ckb VDD VSS tck_amp wl={wl}
xser TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TS ck ckb EN RST out out_post_b dqs TX_CLK VDD VSS ser wl={wl}
Xstrobe dqs dqs_delayed C0 C1 C2 C3 C4 C5 C6 VDD VSS write_strobe wl={wl}
xgate_dq out EN UP_DQ DN_DQ VDD VSS tx_gate wl={wl}
xgate_post out_post_b EN UP_POST DN_POST VDD VSS tx_gate wl={wl}
* the DQS gate: both edges of each output alike, since DQS_C takes them crossed (tx_gate)
xgate_dqs dqs_delayed EN UP_C DN_C VDD VSS tx_gate up_rise=4 up_fall=5 down_rise=6 down_fall=6 wl={wl}
* DQS_T's pre-drivers on the same gate outputs, crossed, since the delay inverts; a 1 ohm wire each, since two
* ports can't be one net
rwire_up_t UP_T DN_C 1
rwire_dn_t DN_T UP_C 1
.ends
