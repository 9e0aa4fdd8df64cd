* munodt: the pin slice's top, one DQ pin and its DQS pair in both directions. Its parts: the receive side with both
* calibration loops' analog parts (munodt_rx), the transmit path with the read gate (tx_path), and the pins' shared
* drivers behind their mode gates (pin_drivers). One serializer serves both directions: in write mode it carries
* the data, in read mode the read gate's stream (gate_timing), with the mode gates holding every slice in
* termination whatever it sends.
*
* Modes (the logic's pin controls, each a register):
*   read:  ODT_EN (TERM) high, WR_EN low: every slice's pull-up terminates at U; CTLE_EN high (CTLE and the DQS
*          receiver biased); the read gate's MODE high; TCK_EN high, the serializer on the gate stream, TS low.
*   write: WR_EN high, ODT_EN low: the slices follow OUT, OUT_POST_B and DQS_D; CTLE_EN low; TCK_EN high.
*   off:   all low: every slice off, the transmit clock stopped.
* A change between read and write takes effect only with the serializer in reset (SER_RST high) and so GATE_T low.
*
* Inputs: C0..C6 the held word E (code cells), U0..U6 the pull-up word (odt_code), F0..F6 the pull-down word
* (drive_code), R1..R6 the replica's count, PR0..PR6 and PC1..PC6 the pull-down loop's words, REP_EN, PD_EN,
* CMP_SEL, CMP_CLK its controls; TD0..TD7, TS, SER_RST the serializer's word, strobe toggle and reset (TX_CLK
* timing); RX_RST the demux's reset. Outputs: E0..E7 and O0..O7 the demux's static latches, TX_CLK, CMP_OUT.
* Instances: munodt_rx 590 (rx_path 471, replicas and comparator 119), tx_path 350, pin_drivers 312 (1,252); the
* turnaround bench takes the three parts less the replicas and the comparator (1,133).
.subckt munodt DQ DQS_T DQS_C TCK_T TCK_C VREF RCAL VDD VSS
+ C0 C1 C2 C3 C4 C5 C6 U0 U1 U2 U3 U4 U5 U6 F0 F1 F2 F3 F4 F5 F6 R1 R2 R3 R4 R5 R6
+ PR0 PR1 PR2 PR3 PR4 PR5 PR6 PC1 PC2 PC3 PC4 PC5 PC6 REP_EN PD_EN CMP_SEL CMP_CLK
+ ODT_EN WR_EN CTLE_EN TCK_EN SER_RST TS TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 RX_RST
+ E0 E1 E2 E3 E4 E5 E6 E7 O0 O1 O2 O3 O4 O5 O6 O7 TX_CLK CMP_OUT wl=0.15f wl_path={wl}

* receive side and calibration; its read gate is the transmit path's GATE_T
Xrx DQ DQS_T DQS_C VREF RCAL VDD VSS C0 C1 C2 C3 C4 C5 C6 R1 R2 R3 R4 R5 R6 REP_EN CTLE_EN gate_t RX_RST CMP_CLK
+ PD_EN CMP_SEL PR0 PR1 PR2 PR3 PR4 PR5 PR6 PC1 PC2 PC3 PC4 PC5 PC6
+ E0 E1 E2 E3 E4 E5 E6 E7 O0 O1 O2 O3 O4 O5 O6 O7 CMP_OUT munodt_rx wl={wl} wl_path={wl_path}

* transmit path: clock receiver, serializer, read gate (MODE = read mode), write strobe on E
Xtx TCK_T TCK_C TCK_EN SER_RST TS ODT_EN TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 C0 C1 C2 C3 C4 C5 C6
+ out out_post_b dqs_d gate_t TX_CLK VDD VSS tx_path wl={wl}

* the pins' drivers and mode gates (TERM = read mode)
Xpins DQ DQS_T DQS_C out out_post_b dqs_d WR_EN ODT_EN VDD VSS U0 U1 U2 U3 U4 U5 U6 F0 F1 F2 F3 F4 F5 F6
+ pin_drivers wl={wl}
.ends
