* Stand-in for ctle: a lead network (-8 dB at DC, 0 dB above 6 GHz) and a 20 GHz pole, about 0.45 V common mode.
.subckt ctle IN REF OUTP OUTN EN VDD VSS wl=0.15f
Ediff a 0 IN REF 1
Rzero a b 1.5k
Czero a b 30f
Rdc b 0 1k
Eout c 0 b 0 1
Rpole c d 1k
Cpole d 0 8f
Ep OUTP 0 value={0.45 + 0.9*v(d)}
En OUTN 0 value={0.45 - 0.9*v(d)}
.ends
