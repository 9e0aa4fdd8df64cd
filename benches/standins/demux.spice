* Stand-in for the new demux: per slicer a Johnson counter on its clock's falling edge and
* eight latches, latch k transparent in state k; counter B resets to state 7, so that CLK_O's first fall (it rests high)
* takes it to 0
.subckt demux QE QEB QO QOB CLK_E CLK_O RST E0 E1 E2 E3 E4 E5 E6 E7 O0 O1 O2 O3 O4 O5 O6 O7 VDD VSS wl=0.15f
Aadc [QE QO CLK_E CLK_O RST] [de do ce co drst] dev_adc
Aine ce cen dev_inv
Aino co con dev_inv
Aa0 a3n cen NULL drst a0 a0n dev_flop
Aa1 a0 cen NULL drst a1 a1n dev_flop
Aa2 a1 cen NULL drst a2 a2n dev_flop
Aa3 a2 cen NULL drst a3 a3n dev_flop
Aas0 [a0n a3n] as0 dev_and
Aal0 de as0 NULL NULL al0 al0n dev_latch
Aad0 [al0] [E0] dev_dac
Aas1 [a0 a1n] as1 dev_and
Aal1 de as1 NULL NULL al1 al1n dev_latch
Aad1 [al1] [E1] dev_dac
Aas2 [a1 a2n] as2 dev_and
Aal2 de as2 NULL NULL al2 al2n dev_latch
Aad2 [al2] [E2] dev_dac
Aas3 [a2 a3n] as3 dev_and
Aal3 de as3 NULL NULL al3 al3n dev_latch
Aad3 [al3] [E3] dev_dac
Aas4 [a0 a3] as4 dev_and
Aal4 de as4 NULL NULL al4 al4n dev_latch
Aad4 [al4] [E4] dev_dac
Aas5 [a0n a1] as5 dev_and
Aal5 de as5 NULL NULL al5 al5n dev_latch
Aad5 [al5] [E5] dev_dac
Aas6 [a1n a2] as6 dev_and
Aal6 de as6 NULL NULL al6 al6n dev_latch
Aad6 [al6] [E6] dev_dac
Aas7 [a2n a3] as7 dev_and
Aal7 de as7 NULL NULL al7 al7n dev_latch
Aad7 [al7] [E7] dev_dac
Ab0 b3n con NULL drst b0 b0n dev_flop
Ab1 b0 con NULL drst b1 b1n dev_flop
Ab2 b1 con NULL drst b2 b2n dev_flop
Ab3 b2 con drst NULL b3 b3n dev_flop
Abs0 [b0n b3n] bs0 dev_and
Abl0 do bs0 NULL NULL bl0 bl0n dev_latch
Abd0 [bl0] [O0] dev_dac
Abs1 [b0 b1n] bs1 dev_and
Abl1 do bs1 NULL NULL bl1 bl1n dev_latch
Abd1 [bl1] [O1] dev_dac
Abs2 [b1 b2n] bs2 dev_and
Abl2 do bs2 NULL NULL bl2 bl2n dev_latch
Abd2 [bl2] [O2] dev_dac
Abs3 [b2 b3n] bs3 dev_and
Abl3 do bs3 NULL NULL bl3 bl3n dev_latch
Abd3 [bl3] [O3] dev_dac
Abs4 [b0 b3] bs4 dev_and
Abl4 do bs4 NULL NULL bl4 bl4n dev_latch
Abd4 [bl4] [O4] dev_dac
Abs5 [b0n b1] bs5 dev_and
Abl5 do bs5 NULL NULL bl5 bl5n dev_latch
Abd5 [bl5] [O5] dev_dac
Abs6 [b1n b2] bs6 dev_and
Abl6 do bs6 NULL NULL bl6 bl6n dev_latch
Abd6 [bl6] [O6] dev_dac
Abs7 [b2n b3] bs7 dev_and
Abl7 do bs7 NULL NULL bl7 bl7n dev_latch
Abd7 [bl7] [O7] dev_dac
.model dev_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model dev_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dev_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dev_flop d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dev_latch d_dlatch(data_delay=10e-12 enable_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dev_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends
