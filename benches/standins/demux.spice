* Stand-in for demux: ideal flip-flops, QE sampled on CLK_O rising and QO on CLK_E rising, a divide-by-4 RX_CLK.
.subckt demux QE QO CLK_E CLK_O RST D0 D1 D2 D3 D4 D5 D6 D7 RX_CLK VDD VSS wl=0.15f
Aadc [QE QO CLK_E CLK_O RST] [digital_qe digital_qo ce co digital_reset] stand_adc
Aeven0 digital_qe co low low e0 e0b stand_flop
Aeven1 e0 co low low e1 e1b stand_flop
Aeven2 e1 co low low e2 e2b stand_flop
Aeven3 e2 co low low e3 e3b stand_flop
Aodd0 digital_qo ce low low o0 o0b stand_flop
Aodd1 o0 ce low low o1 o1b stand_flop
Aodd2 o1 ce low low o2 o2b stand_flop
Aodd3 o2 ce low low o3 o3b stand_flop
Adiv1 half_b ce low digital_reset half half_b stand_flop
Adiv2 quarter_b half low digital_reset quarter quarter_b stand_flop
Aload0 e3 quarter_b low low w0 w0b stand_flop
Aload1 o3 quarter_b low low w1 w1b stand_flop
Aload2 e2 quarter_b low low w2 w2b stand_flop
Aload3 o2 quarter_b low low w3 w3b stand_flop
Aload4 e1 quarter_b low low w4 w4b stand_flop
Aload5 o1 quarter_b low low w5 w5b stand_flop
Aload6 e0 quarter_b low low w6 w6b stand_flop
Aload7 o0 quarter_b low low w7 w7b stand_flop
Alow low stand_low
Adac [w0 w1 w2 w3 w4 w5 w6 w7 quarter] [D0 D1 D2 D3 D4 D5 D6 D7 RX_CLK] stand_dac
.model stand_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model stand_flop d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model stand_low d_pulldown
.model stand_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.ends
