* Stand-in for tx_path, for developing the write lane only: an ideal serializer and strobe delay with the transistor
* level's ports, ahead of the pin's mode gates (pin_drivers).
* TX_CLK is a 1.5 GHz square wave, rising at t_clock + k * 8 UI while EN is high. Each TD bit is taken through an
* ideal line of its slot's delay, so that slot b of a word shows what TD_b held 300 ps to 1 UI + 300 ps after the
* TX_CLK edge that launched it, two TX_CLK periods later; RST parks DQ high and DQS low in the same slots, and DQS
* toggles in the slots of words with TS high, half a UI late. The slot's line is chosen by time, and an RC gives
* OUT, OUT_POST_B and DQS_D 12 ps edges (20-80 %). TCK, MODE and the held word are not used; GATE_T stays low.
.subckt tx_path TCK_T TCK_C EN RST TS MODE TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 C0 C1 C2 C3 C4 C5 C6
+ OUT OUT_POST_B DQS_D GATE_T TX_CLK VDD VSS wl=0.15f
.param unit=83.3333p period={8*unit} t_clock=0.8n t_dqs={t_clock + 0.5*unit} sample=300p latency={2*period}

* TX_CLK
Vclock clock_unit VSS pulse(0 1 {t_clock - 6p} 12p 12p {period/2 - 12p} {period})
Bclock TX_CLK VSS V = v(VDD) * v(clock_unit) * (v(EN) > 0.5 * v(VDD))

* the bit of each slot as the serializer takes it: DQ high in reset, DQS (even slots only) low in reset
Bd0 d0 VSS V = (v(RST) > 0.5 * v(VDD)) || (v(TD0) > 0.5 * v(VDD))
Bd1 d1 VSS V = (v(RST) > 0.5 * v(VDD)) || (v(TD1) > 0.5 * v(VDD))
Bd2 d2 VSS V = (v(RST) > 0.5 * v(VDD)) || (v(TD2) > 0.5 * v(VDD))
Bd3 d3 VSS V = (v(RST) > 0.5 * v(VDD)) || (v(TD3) > 0.5 * v(VDD))
Bd4 d4 VSS V = (v(RST) > 0.5 * v(VDD)) || (v(TD4) > 0.5 * v(VDD))
Bd5 d5 VSS V = (v(RST) > 0.5 * v(VDD)) || (v(TD5) > 0.5 * v(VDD))
Bd6 d6 VSS V = (v(RST) > 0.5 * v(VDD)) || (v(TD6) > 0.5 * v(VDD))
Bd7 d7 VSS V = (v(RST) > 0.5 * v(VDD)) || (v(TD7) > 0.5 * v(VDD))
Bs0 s0 VSS V = (v(RST) < 0.5 * v(VDD)) && (v(TS) > 0.5 * v(VDD))
Bs2 s2 VSS V = (v(RST) < 0.5 * v(VDD)) && (v(TS) > 0.5 * v(VDD))
Bs4 s4 VSS V = (v(RST) < 0.5 * v(VDD)) && (v(TS) > 0.5 * v(VDD))
Bs6 s6 VSS V = (v(RST) < 0.5 * v(VDD)) && (v(TS) > 0.5 * v(VDD))

* ideal delay lines, matched at both ends (the far end sees half the level): slot b waits latency - sample + b UI
Rd0 d0 d0a 50
Td0 d0a VSS d0b VSS Z0=50 TD={latency - sample}
Rd0b d0b VSS 50
Rd1 d1 d1a 50
Td1 d1a VSS d1b VSS Z0=50 TD={latency - sample + unit}
Rd1b d1b VSS 50
Rd2 d2 d2a 50
Td2 d2a VSS d2b VSS Z0=50 TD={latency - sample + 2*unit}
Rd2b d2b VSS 50
Rd3 d3 d3a 50
Td3 d3a VSS d3b VSS Z0=50 TD={latency - sample + 3*unit}
Rd3b d3b VSS 50
Rd4 d4 d4a 50
Td4 d4a VSS d4b VSS Z0=50 TD={latency - sample + 4*unit}
Rd4b d4b VSS 50
Rd5 d5 d5a 50
Td5 d5a VSS d5b VSS Z0=50 TD={latency - sample + 5*unit}
Rd5b d5b VSS 50
Rd6 d6 d6a 50
Td6 d6a VSS d6b VSS Z0=50 TD={latency - sample + 6*unit}
Rd6b d6b VSS 50
Rd7 d7 d7a 50
Td7 d7a VSS d7b VSS Z0=50 TD={latency - sample + 7*unit}
Rd7b d7b VSS 50
* DQS half a UI later than DQ's slots
Rs0 s0 s0a 50
Ts0 s0a VSS s0b VSS Z0=50 TD={latency - sample + 0.5*unit}
Rs0b s0b VSS 50
Rs2 s2 s2a 50
Ts2 s2a VSS s2b VSS Z0=50 TD={latency - sample + 2.5*unit}
Rs2b s2b VSS 50
Rs4 s4 s4a 50
Ts4 s4a VSS s4b VSS Z0=50 TD={latency - sample + 4.5*unit}
Rs4b s4b VSS 50
Rs6 s6 s6a 50
Ts6 s6a VSS s6b VSS Z0=50 TD={latency - sample + 6.5*unit}
Rs6b s6b VSS 50

* slot of the serial stream, 0 to 7, from TX_CLK's phase; DQS's half a UI later
Bslot slot VSS V = floor((time - {t_clock}) / {unit}) - 8 * floor((time - {t_clock}) / {period})
Bslot_dqs slot_dqs VSS V = floor((time - {t_dqs}) / {unit}) - 8 * floor((time - {t_dqs}) / {period})
Bdq dq VSS V = (v(slot) < 0.5 ? v(d0b) : v(slot) < 1.5 ? v(d1b) : v(slot) < 2.5 ? v(d2b) : v(slot) < 3.5 ? v(d3b) :
+ v(slot) < 4.5 ? v(d4b) : v(slot) < 5.5 ? v(d5b) : v(slot) < 6.5 ? v(d6b) : v(d7b)) > 0.25
Bdqs dqs VSS V = (v(slot_dqs) < 0.5 ? v(s0b) : v(slot_dqs) < 1.5 ? 0 : v(slot_dqs) < 2.5 ? v(s2b) : v(slot_dqs) < 3.5 ? 0 :
+ v(slot_dqs) < 4.5 ? v(s4b) : v(slot_dqs) < 5.5 ? 0 : v(slot_dqs) < 6.5 ? v(s6b) : 0) > 0.25

* edges: 20-80 % in 1.386 RC = 12 ps
Rdq dq dq_edge 1k
Cdq dq_edge VSS 8.66f
Rdqs dqs dqs_edge 1k
Cdqs dqs_edge VSS 8.66f

* outputs: OUT the stream, DQS_D the strobe inverted (the write strobe's three code cells invert), OUT_POST_B the
* stream one UI later, inverted, through an ideal line matched at both ends (half the level at its far end), with the
* same 12 ps edges
Bout OUT VSS V = v(VDD) * v(dq_edge)
Bdqs_d DQS_D VSS V = v(VDD) * (1 - v(dqs_edge))
Rpost dq post_a 50
Tpost post_a VSS post_b VSS Z0=50 TD={unit}
Rpost_b post_b VSS 50
Bpost post VSS V = 1 - 2 * v(post_b)
Rpost_edge post post_edge 1k
Cpost post_edge VSS 8.66f
Bout_post OUT_POST_B VSS V = v(VDD) * v(post_edge)
Rgate GATE_T VSS 1k
.ends
