* munodt model bench, strobe: DQS drivers, channels, pads and terminations, and the strobe path to both slicer
* clocks with the demux's clock inputs as load. The stimulus file gives vdqs_t and vdqs_c (0 to vddq).
* Parameters: e0..e6 (held code) and wl_model (wire load). Include after model_kickback.sp, which holds the
* supplies, the enable and the slicers on clk_e and clk_o.

* DQS drivers, 40 ohm Thevenin, then channels and pads
Rdqs_t dqs_t_drive dqs_t_tx 40
Rdqs_c dqs_c_drive dqs_c_tx 40
Xpad_t_tx dqs_t_tx pad
Xline_t dqs_t_tx dqs_t stripline
Xpad_t_rx dqs_t pad
Xpad_c_tx dqs_c_tx pad
Xline_c dqs_c_tx dqs_c stripline
Xpad_c_rx dqs_c pad

* held code through 1 kohm, as in the lane
Vc0 c0_source 0 pwl(0 0 100p {e0*vdd})
Vc1 c1_source 0 pwl(0 0 100p {e1*vdd})
Vc2 c2_source 0 pwl(0 0 100p {e2*vdd})
Vc3 c3_source 0 pwl(0 0 100p {e3*vdd})
Vc4 c4_source 0 pwl(0 0 100p {e4*vdd})
Vc5 c5_source 0 pwl(0 0 100p {e5*vdd})
Vc6 c6_source 0 pwl(0 0 100p {e6*vdd})
Rc0 c0_source c0 1k
Rc1 c1_source c1 1k
Rc2 c2_source c2 1k
Rc3 c3_source c3 1k
Rc4 c4_source c4 1k
Rc5 c5_source c5 1k
Rc6 c6_source c6 1k
* the write drivers' pull-down code, as in the lane: F = 127, the off pull-down's largest load on the pad
Vf f_source 0 pwl(0 0 100p {vdd})
Rf f_source f 1k

* DQS write drivers in read mode (pull-up on at the held code, pull-down off) and the strobe path, biased, gate open
Xodt_t dqs_t vdd 0 enable 0 c0 c1 c2 c3 c4 c5 c6 f f f f f f f driver u=4 wl={wl_model}
Xodt_c dqs_c vdd 0 enable 0 c0 c1 c2 c3 c4 c5 c6 f f f f f f f driver u=4 wl={wl_model}
Xstrobe dqs_t dqs_c enable enable c0 c1 c2 c3 c4 c5 c6 clk_e clk_o vdd 0 strobe wl={wl_model}

* the demux's clock inputs, as its level draws them, with their wire loads
Nload_e1p clock_even_n clk_e vdd vdd pmos_lvt nfin=2 l=20n
Nload_e1n clock_even_n clk_e 0 0 nmos_lvt nfin=2 l=20n
Nload_e2p clock_even clock_even_n vdd vdd pmos_lvt nfin=6 l=20n
Nload_e2n clock_even clock_even_n 0 0 nmos_lvt nfin=6 l=20n
Nload_o1p clock_odd_n clk_o vdd vdd pmos_lvt nfin=2 l=20n
Nload_o1n clock_odd_n clk_o 0 0 nmos_lvt nfin=2 l=20n
Nload_o2p clock_odd clock_odd_n vdd vdd pmos_lvt nfin=3 l=20n
Nload_o2n clock_odd clock_odd_n 0 0 nmos_lvt nfin=3 l=20n
Cload_e1 clock_even_n 0 {wl_model*cap_scale}
Cload_e2 clock_even 0 {wl_model*cap_scale}
Cload_o1 clock_odd_n 0 {wl_model*cap_scale}
Cload_o2 clock_odd 0 {wl_model*cap_scale}
