* munodt serializer bench: the transmit clock receiver and the 8:1 serializer (tck_amp, ser), from the controller's
* 6 GHz TCK pair to OUT and DQS, with OUT on the DQ write gate and its two pre-drivers, and DQS on the gate
* capacitance of the DQS delay's first code cell, and OUT_POST_B (the post slice's data) on a second write gate and
* its two pre-drivers. EN rises at en_time; RST and the words come from the stimulus.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd res_scale cap_scale), the cells' netlist (tck_amp, ser,
* tx_gate, predriver), this deck, then a stimulus file that gives vtd0..vtd7, vts and vrst into td0_source ..
* td7_source, ts_source and rst_source (PWL, 0 or VDD, 20 ps edges, each change 40 ps after a TX_CLK rise), and a
* .param line with t_stop. The ser bench writes both beside its run (ser.sp, ser_stimulus.spice); its first,
* short run of the clock path holds the sources at RST high and the words low (tx_clock_edges in the bench).
* Writes ser.txt: time and each probe, in the order of the wrdata line.

.param ramp=100p                       ; supplies from 0 V, so the run needs no operating point
.param period=166.667p                 ; TCK: 6 GHz
.param tck_sharpness=2.5               ; tanh(2.5 sin): 12.6 ps from 20 to 80 %
.param tck_swing=0.15                  ; each leg VDD/2 +- 0.15 V, 0.6 V differential peak to peak
.param en_time=490p                    ; EN rises (20 ps) in TCK_T's low half, the clocks start
.param dqs_load=15.8f                  ; a u = 1 code cell's input: 15.8 fF by charge at tt
.param t_stop=3n                        ; the run's end, set by the bench
.csparam t_stop=t_stop

* a source corner that lands a few ulps after a time point is dropped, not stepped onto: without this the run
* stopped with "timestep too small" (2.5e-24 s) at ff_cold, on the words' corner at 2.402 ns
.option minbreak=1e-17

vdd vdd 0 pwl(0 0 {ramp} {vdd})
* the receiver and the serializer on a supply of their own, for their energy
vser vdd_ser 0 pwl(0 0 {ramp} {vdd})

* TCK pair: each leg through 50 ohm into 5 fF at its pin. A squared sine as a B-source, rising through VDD/2 at
* period/4 + 10 ps and every period on: a pulse source's corners are breakpoints, each of which restarts the step
* from a tenth, and with them the write lane stopped with "timestep too small" on the TCK pins at ff_hot
btck_t tck_t_source 0 v = {vdd/2} + {tck_swing} * tanh({tck_sharpness} * sin(2 * pi * (time - {period/4 + 10p}) / {period})) / tanh({tck_sharpness})
btck_c tck_c_source 0 v = {vdd/2} - {tck_swing} * tanh({tck_sharpness} * sin(2 * pi * (time - {period/4 + 10p}) / {period})) / tanh({tck_sharpness})
rtck_t tck_t_source tck_t 50
rtck_c tck_c_source tck_c 50
ctck_t tck_t 0 5f
ctck_c tck_c 0 5f

ven en 0 pwl(0 0 {en_time} 0 {en_time+20p} {vdd})

* the logic's outputs: each through 1 kohm into 5 fF
rtd0 td0_source td0 1k
rtd1 td1_source td1 1k
rtd2 td2_source td2 1k
rtd3 td3_source td3 1k
rtd4 td4_source td4 1k
rtd5 td5_source td5 1k
rtd6 td6_source td6 1k
rtd7 td7_source td7 1k
rts ts_source ts 1k
rrst rst_source rst 1k
ctd0 td0 0 5f
ctd1 td1 0 5f
ctd2 td2 0 5f
ctd3 td3 0 5f
ctd4 td4 0 5f
ctd5 td5 0 5f
ctd6 td6 0 5f
ctd7 td7 0 5f
cts ts 0 5f
crst rst 0 5f

xamp tck_t tck_c en ck ckb vdd_ser 0 tck_amp wl=0.15f
xser td0 td1 td2 td3 td4 td5 td6 td7 ts ck ckb en rst out out_post_b dqs tx_clk vdd_ser 0 ser wl=0.15f

* OUT's load: the DQ write gate and the main driver's two pre-drivers (sizes of spice/driver.spice, u = 3); the
* arrays behind the pre-drivers are not on OUT's path and are left out
xgate out en 0 up dn vdd 0 tx_gate wl=0.15f
* and the read gate on OUT, shut (MODE low), as in the pin slice (spice/gate_timing.spice)
xread_gate out 0 gate_t vdd 0 read_gate wl=0.15f
xpre_up up up_data vdd 0 predriver first_pmos=6 first_nmos=6 last_pmos=24 last_nmos=24 wl=0.15f
xpre_down dn down_data vdd 0 predriver first_pmos=6 first_nmos=18 last_pmos=12 last_nmos=96 wl=0.15f
* OUT_POST_B's load: the post write gate and the post driver's pre-drivers (u = 1)
xgate_post out_post_b en 0 up_post dn_post vdd 0 tx_gate wl=0.15f
xpre_up_post up_post up_post_data vdd 0 predriver first_pmos=2 first_nmos=2 last_pmos=8 last_nmos=8 wl=0.15f
xpre_down_post dn_post down_post_data vdd 0 predriver first_pmos=2 first_nmos=6 last_pmos=4 last_nmos=32 wl=0.15f
* DQS's load: the DQS delay's first code cell, as its input capacitance
cdqs dqs 0 {dqs_load*cap_scale}
* TX_CLK's load: the logic's clock tree input
ctx_clk tx_clk 0 2f

.control
* largest step 1.8 ps: with the squared-sine TCK, 2.2 ps stopped with "timestep too small" at ff_cold (3.55 ns, on
* tck_t), whatever minbreak, rshunt or reltol
tran 0.5p $&t_stop 0 1.8p uic
wrdata ser.txt v(ck) v(ckb) v(tx_clk) v(en) v(rst) v(ts) v(td0) v(out) v(dqs) i(vser) v(xser.clk4) v(out_post_b)
.endc
