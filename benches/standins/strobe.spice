* Stand-in for the new strobe, with ON; EN low rests CLK_E low and CLK_O high
.subckt strobe DQS_T DQS_C EN ON C0 C1 C2 C3 C4 C5 C6 CLK_E CLK_O VDD VSS wl=0.15f
Bsign a 0 V = {0.35 + 0.35*tanh((v(DQS_T) - v(DQS_C))/0.02)}
Rsource a b 50
Tdelay b 0 c 0 Z0=50 TD=48p
Rload c 0 50
Be CLK_E 0 V = {v(EN) > 0.35 ? (2*v(c) > 0.35 ? 0.7 : 0) : 0}
Bo CLK_O 0 V = {v(EN) > 0.35 ? (2*v(c) > 0.35 ? 0 : 0.7) : 0.7}
.ends
