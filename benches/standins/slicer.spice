* Stand-in for slicer: an ideal comparator sampled by a D flip-flop on the rising CLK.
.subckt slicer INP INN CLK Q QB VDD VSS wl=0.15f
Bcompare sign 0 V = {v(INP) > v(INN) ? 1 : 0}
Aadc [sign CLK] [digital_sign digital_clock] stand_adc
Aflop digital_sign digital_clock low low digital_q digital_qb stand_flop
Alow low stand_low
Adac [digital_q digital_qb] [Q QB] stand_dac
.model stand_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model stand_flop d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model stand_low d_pulldown
.model stand_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.ends
