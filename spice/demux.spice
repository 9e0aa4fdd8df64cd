* Static 1:8 demux of each slicer, one-hot latches on a Johnson counter of that slicer's own clock: 294 FinFETs
* with its leaves (count_flop, store_latch).
*
* Each side has 8 static latches (store_latch) and a 4-flop Johnson counter (count_flop, static) that steps on
* the falling edge of its slicer's clock: side E on CLK_E, side O on CLK_O. Latch k of a side is transparent to
* its slicer's SR latch (QE/QEB or QO/QOB) while its counter is in state k: no clock in the write path. The
* slicer's decision of a rising (evaluate) edge comes about 20 ps after it and holds one period; the counter
* leaves state k about 45 ps after the falling edge that follows (tt), so latch k closes on the decision of the
* k-th rising edge, mid-way before the next decision.
*
* After RST falls (RST high holds both counters in state 0 statically, with the clocks resting either way), the
* k-th rising CLK_E edge's decision lands in E_(k mod 8) and the k-th rising CLK_O edge's in O_(k mod 8). CLK_O
* parks high, so its first edge after the park is a fall that steps counter O before its first evaluate edge:
* side O's decode selects O_k in state k+1 (O_7 in reset). A
* latch holds its bit until its counter comes round again, 8 periods after it opened; the last odd decision's
* latch stays transparent to the parked, static QO. Every node holds statically.
*
* Johnson states of flops a, b, c, d (a takes NOT d): 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001; state k
* is the AND of two adjacent literals, one flop changes a step, so the decode is glitch-free.
.subckt demux QE QEB QO QOB CLK_E CLK_O RST E0 E1 E2 E3 E4 E5 E6 E7 O0 O1 O2 O3 O4 O5 O6 O7 VDD VSS wl=0.15f

* Nets driven by a leaf carry their wire load inside it; the nets driven
* here carry it below.

* reset polarity for the flops' slaves
Npr rst_n RST VDD VDD pmos_lvt nfin=1 l=20n  $ 1 fin: light load on the reset line
Nnr rst_n RST VSS VSS nmos_lvt nfin=1 l=20n  $ eight 1-fin reset gates

* ---------------------------------------------------------------- side E: QE/QEB on CLK_E
* clock buffer
Npc1_e ckb_e CLK_E VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: light load on the strobe path
Nnc1_e ckb_e CLK_E VSS VSS nmos_lvt nfin=2 l=20n
Npc2_e ck_e ckb_e VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: eight transmission-gate fins
Nnc2_e ck_e ckb_e VSS VSS nmos_lvt nfin=2 l=20n

* Johnson counter, stepping on the falling CLK_E; in reset d0 is low, as the master's clear needs
Npj1_e nor_e d_e VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: the stack writes flop a over its keeper
Npj2_e d0_e RST nor_e VDD pmos_lvt nfin=2 l=20n
Nnj1_e d0_e d_e VSS VSS nmos_lvt nfin=1 l=20n  $ 1 fin: one transmission gate
Nnj2_e d0_e RST VSS VSS nmos_lvt nfin=1 l=20n
Xa_e d0_e ck_e ckb_e RST rst_n a_n_e a_e VDD VSS count_flop wl={wl}
Xb_e a_e ck_e ckb_e RST rst_n b_n_e b_e VDD VSS count_flop wl={wl}
Xc_e b_e ck_e ckb_e RST rst_n c_n_e c_e VDD VSS count_flop wl={wl}
Xd_e c_e ck_e ckb_e RST rst_n d_n_e d_e VDD VSS count_flop wl={wl}

* one-hot decode: sel_k = NOR of the complements of state k's two literals; it falls (closes the latch) through
* one NMOS and rises (opens it) through two PMOS, a period before the data
Npd0a_e sd0_e a_e VDD VDD pmos_lvt nfin=1 l=20n  $ 1 fin: opening is not timed
Npd0b_e sel0_e d_e sd0_e VDD pmos_lvt nfin=1 l=20n
Nnd0a_e sel0_e a_e VSS VSS nmos_lvt nfin=1 l=20n  $ 1 fin: closing, two 2-fin write gates
Nnd0b_e sel0_e d_e VSS VSS nmos_lvt nfin=1 l=20n
Npd1a_e sd1_e a_n_e VDD VDD pmos_lvt nfin=1 l=20n
Npd1b_e sel1_e b_e sd1_e VDD pmos_lvt nfin=1 l=20n
Nnd1a_e sel1_e a_n_e VSS VSS nmos_lvt nfin=1 l=20n
Nnd1b_e sel1_e b_e VSS VSS nmos_lvt nfin=1 l=20n
Npd2a_e sd2_e b_n_e VDD VDD pmos_lvt nfin=1 l=20n
Npd2b_e sel2_e c_e sd2_e VDD pmos_lvt nfin=1 l=20n
Nnd2a_e sel2_e b_n_e VSS VSS nmos_lvt nfin=1 l=20n
Nnd2b_e sel2_e c_e VSS VSS nmos_lvt nfin=1 l=20n
Npd3a_e sd3_e c_n_e VDD VDD pmos_lvt nfin=1 l=20n
Npd3b_e sel3_e d_e sd3_e VDD pmos_lvt nfin=1 l=20n
Nnd3a_e sel3_e c_n_e VSS VSS nmos_lvt nfin=1 l=20n
Nnd3b_e sel3_e d_e VSS VSS nmos_lvt nfin=1 l=20n
Npd4a_e sd4_e a_n_e VDD VDD pmos_lvt nfin=1 l=20n
Npd4b_e sel4_e d_n_e sd4_e VDD pmos_lvt nfin=1 l=20n
Nnd4a_e sel4_e a_n_e VSS VSS nmos_lvt nfin=1 l=20n
Nnd4b_e sel4_e d_n_e VSS VSS nmos_lvt nfin=1 l=20n
Npd5a_e sd5_e a_e VDD VDD pmos_lvt nfin=1 l=20n
Npd5b_e sel5_e b_n_e sd5_e VDD pmos_lvt nfin=1 l=20n
Nnd5a_e sel5_e a_e VSS VSS nmos_lvt nfin=1 l=20n
Nnd5b_e sel5_e b_n_e VSS VSS nmos_lvt nfin=1 l=20n
Npd6a_e sd6_e b_e VDD VDD pmos_lvt nfin=1 l=20n
Npd6b_e sel6_e c_n_e sd6_e VDD pmos_lvt nfin=1 l=20n
Nnd6a_e sel6_e b_e VSS VSS nmos_lvt nfin=1 l=20n
Nnd6b_e sel6_e c_n_e VSS VSS nmos_lvt nfin=1 l=20n
Npd7a_e sd7_e c_e VDD VDD pmos_lvt nfin=1 l=20n
Npd7b_e sel7_e d_n_e sd7_e VDD pmos_lvt nfin=1 l=20n
Nnd7a_e sel7_e c_e VSS VSS nmos_lvt nfin=1 l=20n
Nnd7b_e sel7_e d_n_e VSS VSS nmos_lvt nfin=1 l=20n

* shared data pull-downs: QEB high writes the selected latch low, QE high writes it high
Nda_e pa_e QEB VSS VSS nmos_lvt nfin=3 l=20n  $ 3 fins: one gate on the SR latch; eight latches share it
Ndb_e pb_e QE VSS VSS nmos_lvt nfin=3 l=20n
XE0 sel0_e pa_e pb_e E0 VDD VSS store_latch wl={wl}
XE1 sel1_e pa_e pb_e E1 VDD VSS store_latch wl={wl}
XE2 sel2_e pa_e pb_e E2 VDD VSS store_latch wl={wl}
XE3 sel3_e pa_e pb_e E3 VDD VSS store_latch wl={wl}
XE4 sel4_e pa_e pb_e E4 VDD VSS store_latch wl={wl}
XE5 sel5_e pa_e pb_e E5 VDD VSS store_latch wl={wl}
XE6 sel6_e pa_e pb_e E6 VDD VSS store_latch wl={wl}
XE7 sel7_e pa_e pb_e E7 VDD VSS store_latch wl={wl}

* ---------------------------------------------------------------- side O: QO/QOB on CLK_O
* clock buffer
Npc1_o ckb_o CLK_O VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: light load on the strobe path, as side E
Nnc1_o ckb_o CLK_O VSS VSS nmos_lvt nfin=2 l=20n
Npc2_o ck_o ckb_o VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: eight transmission-gate fins
Nnc2_o ck_o ckb_o VSS VSS nmos_lvt nfin=2 l=20n

* Johnson counter, stepping on the falling CLK_O; in reset d0 is low, as the master's clear needs
Npj1_o nor_o d_o VDD VDD pmos_lvt nfin=2 l=20n  $ 2 fins: the stack writes flop a over its keeper
Npj2_o d0_o RST nor_o VDD pmos_lvt nfin=2 l=20n
Nnj1_o d0_o d_o VSS VSS nmos_lvt nfin=1 l=20n  $ 1 fin: one transmission gate
Nnj2_o d0_o RST VSS VSS nmos_lvt nfin=1 l=20n
Xa_o d0_o ck_o ckb_o RST rst_n a_n_o a_o VDD VSS count_flop wl={wl}
Xb_o a_o ck_o ckb_o RST rst_n b_n_o b_o VDD VSS count_flop wl={wl}
Xc_o b_o ck_o ckb_o RST rst_n c_n_o c_o VDD VSS count_flop wl={wl}
Xd_o c_o ck_o ckb_o RST rst_n d_n_o d_o VDD VSS count_flop wl={wl}

* one-hot decode, one state later than side E's: sel_k = NOR of the complements of state k+1's two literals
Npd0a_o sd0_o a_n_o VDD VDD pmos_lvt nfin=1 l=20n
Npd0b_o sel0_o b_o sd0_o VDD pmos_lvt nfin=1 l=20n
Nnd0a_o sel0_o a_n_o VSS VSS nmos_lvt nfin=1 l=20n
Nnd0b_o sel0_o b_o VSS VSS nmos_lvt nfin=1 l=20n
Npd1a_o sd1_o b_n_o VDD VDD pmos_lvt nfin=1 l=20n
Npd1b_o sel1_o c_o sd1_o VDD pmos_lvt nfin=1 l=20n
Nnd1a_o sel1_o b_n_o VSS VSS nmos_lvt nfin=1 l=20n
Nnd1b_o sel1_o c_o VSS VSS nmos_lvt nfin=1 l=20n
Npd2a_o sd2_o c_n_o VDD VDD pmos_lvt nfin=1 l=20n
Npd2b_o sel2_o d_o sd2_o VDD pmos_lvt nfin=1 l=20n
Nnd2a_o sel2_o c_n_o VSS VSS nmos_lvt nfin=1 l=20n
Nnd2b_o sel2_o d_o VSS VSS nmos_lvt nfin=1 l=20n
Npd3a_o sd3_o a_n_o VDD VDD pmos_lvt nfin=1 l=20n
Npd3b_o sel3_o d_n_o sd3_o VDD pmos_lvt nfin=1 l=20n
Nnd3a_o sel3_o a_n_o VSS VSS nmos_lvt nfin=1 l=20n
Nnd3b_o sel3_o d_n_o VSS VSS nmos_lvt nfin=1 l=20n
Npd4a_o sd4_o a_o VDD VDD pmos_lvt nfin=1 l=20n
Npd4b_o sel4_o b_n_o sd4_o VDD pmos_lvt nfin=1 l=20n
Nnd4a_o sel4_o a_o VSS VSS nmos_lvt nfin=1 l=20n
Nnd4b_o sel4_o b_n_o VSS VSS nmos_lvt nfin=1 l=20n
Npd5a_o sd5_o b_o VDD VDD pmos_lvt nfin=1 l=20n
Npd5b_o sel5_o c_n_o sd5_o VDD pmos_lvt nfin=1 l=20n
Nnd5a_o sel5_o b_o VSS VSS nmos_lvt nfin=1 l=20n
Nnd5b_o sel5_o c_n_o VSS VSS nmos_lvt nfin=1 l=20n
Npd6a_o sd6_o c_o VDD VDD pmos_lvt nfin=1 l=20n
Npd6b_o sel6_o d_n_o sd6_o VDD pmos_lvt nfin=1 l=20n
Nnd6a_o sel6_o c_o VSS VSS nmos_lvt nfin=1 l=20n
Nnd6b_o sel6_o d_n_o VSS VSS nmos_lvt nfin=1 l=20n
Npd7a_o sd7_o a_o VDD VDD pmos_lvt nfin=1 l=20n
Npd7b_o sel7_o d_o sd7_o VDD pmos_lvt nfin=1 l=20n
Nnd7a_o sel7_o a_o VSS VSS nmos_lvt nfin=1 l=20n
Nnd7b_o sel7_o d_o VSS VSS nmos_lvt nfin=1 l=20n

* shared data pull-downs: QOB high writes the selected latch low, QO high writes it high
Nda_o pa_o QOB VSS VSS nmos_lvt nfin=3 l=20n  $ 3 fins: one gate on the SR latch; eight latches share it
Ndb_o pb_o QO VSS VSS nmos_lvt nfin=3 l=20n
XO0 sel0_o pa_o pb_o O0 VDD VSS store_latch wl={wl}
XO1 sel1_o pa_o pb_o O1 VDD VSS store_latch wl={wl}
XO2 sel2_o pa_o pb_o O2 VDD VSS store_latch wl={wl}
XO3 sel3_o pa_o pb_o O3 VDD VSS store_latch wl={wl}
XO4 sel4_o pa_o pb_o O4 VDD VSS store_latch wl={wl}
XO5 sel5_o pa_o pb_o O5 VDD VSS store_latch wl={wl}
XO6 sel6_o pa_o pb_o O6 VDD VSS store_latch wl={wl}
XO7 sel7_o pa_o pb_o O7 VDD VSS store_latch wl={wl}

* wire loads
Cw1 rst_n VSS 'wl*cap_scale'
Cw2 ckb_e VSS 'wl*cap_scale'
Cw3 ck_e VSS 'wl*cap_scale'
Cw4 nor_e VSS 'wl*cap_scale'
Cw5 d0_e VSS 'wl*cap_scale'
Cw6 pa_e VSS 'wl*cap_scale'
Cw7 pb_e VSS 'wl*cap_scale'
Cw8 sd0_e VSS 'wl*cap_scale'
Cw9 sd1_e VSS 'wl*cap_scale'
Cw10 sd2_e VSS 'wl*cap_scale'
Cw11 sd3_e VSS 'wl*cap_scale'
Cw12 sd4_e VSS 'wl*cap_scale'
Cw13 sd5_e VSS 'wl*cap_scale'
Cw14 sd6_e VSS 'wl*cap_scale'
Cw15 sd7_e VSS 'wl*cap_scale'
Cw16 sel0_e VSS 'wl*cap_scale'
Cw17 sel1_e VSS 'wl*cap_scale'
Cw18 sel2_e VSS 'wl*cap_scale'
Cw19 sel3_e VSS 'wl*cap_scale'
Cw20 sel4_e VSS 'wl*cap_scale'
Cw21 sel5_e VSS 'wl*cap_scale'
Cw22 sel6_e VSS 'wl*cap_scale'
Cw23 sel7_e VSS 'wl*cap_scale'
Cw24 ckb_o VSS 'wl*cap_scale'
Cw25 ck_o VSS 'wl*cap_scale'
Cw26 nor_o VSS 'wl*cap_scale'
Cw27 d0_o VSS 'wl*cap_scale'
Cw28 pa_o VSS 'wl*cap_scale'
Cw29 pb_o VSS 'wl*cap_scale'
Cw30 sd0_o VSS 'wl*cap_scale'
Cw31 sd1_o VSS 'wl*cap_scale'
Cw32 sd2_o VSS 'wl*cap_scale'
Cw33 sd3_o VSS 'wl*cap_scale'
Cw34 sd4_o VSS 'wl*cap_scale'
Cw35 sd5_o VSS 'wl*cap_scale'
Cw36 sd6_o VSS 'wl*cap_scale'
Cw37 sd7_o VSS 'wl*cap_scale'
Cw38 sel0_o VSS 'wl*cap_scale'
Cw39 sel1_o VSS 'wl*cap_scale'
Cw40 sel2_o VSS 'wl*cap_scale'
Cw41 sel3_o VSS 'wl*cap_scale'
Cw42 sel4_o VSS 'wl*cap_scale'
Cw43 sel5_o VSS 'wl*cap_scale'
Cw44 sel6_o VSS 'wl*cap_scale'
Cw45 sel7_o VSS 'wl*cap_scale'
.ends demux
