* Stand-in for odt_array: the calibrated array as its ideal resistance (200 ohm per replica unit).
.subckt odt_array PAD VDD VSS EN C0 C1 C2 C3 C4 C5 C6 u=4 wl=0.15f
R1 PAD VDD {200/u}
.ends
