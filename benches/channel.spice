* Bench channel: 50 ohm stripline with skin and dielectric loss, and the pad load

* One of 32 sections of the line. Whole line: 160 ps and 50 ohm at 6 GHz,
* R = 0.5 ohm + 51 ohm * sqrt(f / 6 GHz), G = 20.6 mS * f / 6 GHz, 9.0 dB at 6 GHz.
* Values are per section, fitted from 50 MHz to 40 GHz.
.subckt stripline_section a b

* series: DC resistance and external inductance
rdc a s1 0.0156
lext s1 s2 218p

* skin: R-L pairs about a decade apart, R follows sqrt(f) within 4 %
rskin1 s2 s3 0.214
lskin1 s2 s3 879p
rskin2 s3 s4 0.367
lskin2 s3 s4 148p
rskin3 s4 s5 0.970
lskin3 s4 s5 54.7p
rskin4 s5 b 3.13
lskin4 s5 b 23.0p

* shunt: capacitance seen past the last dielectric corner
cext b 0 66.4f

* dielectric: near-equal C, corners a decade apart, G follows f within 5 %
rloss1 b d1 87.8k
closs1 d1 0 28.4f
rloss2 b d2 14.1k
closs2 d2 0 21.4f
rloss3 b d3 1.97k
closs3 d3 0 21.4f
rloss4 b d4 179
closs4 d4 0 28.4f
.ends

* Eight sections
.subckt stripline_quarter a b
x1 a n1 stripline_section
x2 n1 n2 stripline_section
x3 n2 n3 stripline_section
x4 n3 n4 stripline_section
x5 n4 n5 stripline_section
x6 n5 n6 stripline_section
x7 n6 n7 stripline_section
x8 n7 b stripline_section
.ends

* 32 sections keep the ladder's 1 UI pulse within 1 % of the continuous line's
.subckt stripline in out
x1 in q1 stripline_quarter
x2 q1 q2 stripline_quarter
x3 q2 q3 stripline_quarter
x4 q3 out stripline_quarter
.ends

* Pad and ESD, one at each end of each line
.subckt pad p
cpad p 0 200f
.ends
