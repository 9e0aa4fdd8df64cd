* Stand-in for demux: ideal flops and latches in the transistor demux's own structure (spice/demux.spice), so
* that it releases on the same edge and cuts the same word boundary: RST clears a three-flop synchroniser on
* CLK_O, whose output releases a two-bit Johnson counter on CLK_O and its copy through latches open on CLK_E
* high; eight capture flops, b0..b5 retimed on b7's edge, RX_CLK on late_b. QE is taken after CLK_O rising
* and QO after CLK_E rising, as the slicers hold their decisions a whole period.
.subckt demux QE QO CLK_E CLK_O RST D0 D1 D2 D3 D4 D5 D6 D7 RX_CLK VDD VSS wl=0.15f
Aadc [QE QO CLK_E CLK_O RST] [data_even data_odd clock_even clock_odd digital_rst] stand_adc
Ahigh high stand_high
Alow low stand_low

* reset synchroniser: released on the third CLK_O rising edge after RST falls
Async1 high clock_odd low digital_rst sync1 sync1_n stand_flop
Async2 sync1 clock_odd low digital_rst sync2 sync2_n stand_flop
Async3 sync2 clock_odd low digital_rst run reset stand_flop

* Johnson counter on CLK_O, and its copy on CLK_E
Anor [phase_b reset] count_next stand_nor
Acount_a count_next clock_odd low reset phase_a phase_a_n stand_flop
Acount_b phase_a clock_odd low reset phase_b phase_b_n stand_flop
Alate_a phase_a clock_even low reset late_a late_a_n stand_latch
Alate_b phase_b clock_even low reset late_b late_b_n stand_latch

* captures, one a bit
Acapture0 data_even phase_a low reset bit0 bit0_n stand_flop
Acapture1 data_odd late_a low reset bit1 bit1_n stand_flop
Acapture2 data_even phase_b low reset bit2 bit2_n stand_flop
Acapture3 data_odd late_b low reset bit3 bit3_n stand_flop
Acapture4 data_even phase_a_n low reset bit4 bit4_n stand_flop
Acapture5 data_odd late_a_n low reset bit5 bit5_n stand_flop
Acapture6 data_even phase_b_n low reset word6 word6_n stand_flop
Acapture7 data_odd late_b_n low reset word7 word7_n stand_flop

* retime of b0..b5 on b7's capture edge
Aretime0 bit0 late_b_n low reset word0 word0_n stand_flop
Aretime1 bit1 late_b_n low reset word1 word1_n stand_flop
Aretime2 bit2 late_b_n low reset word2 word2_n stand_flop
Aretime3 bit3 late_b_n low reset word3 word3_n stand_flop
Aretime4 bit4 late_b_n low reset word4 word4_n stand_flop
Aretime5 bit5 late_b_n low reset word5 word5_n stand_flop

Adac [word0 word1 word2 word3 word4 word5 word6 word7 late_b] [D0 D1 D2 D3 D4 D5 D6 D7 RX_CLK] stand_dac
.model stand_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model stand_flop d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model stand_latch d_dlatch(data_delay=10e-12 enable_delay=10e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.model stand_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model stand_high d_pullup
.model stand_low d_pulldown
.model stand_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8e-12 t_fall=8e-12)
.ends
