* munodt gate timing bench: gate_timing (spice/gate_timing.spice: tck_amp, ser and read_gate) from the controller's
* 6 GHz TCK pair and the logic's gate stream to GATE_T, on the DQS receiver's EN. EN rises at en_time; RST, MODE and
* the words come from the stimulus.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd res_scale cap_scale), the cells' netlist (tck_amp, ser,
* read_gate, tx_gate), spice/gate_timing.spice, this deck, then a stimulus file that gives vtd0..vtd7, vmode and
* vrst into td0_source .. td7_source, mode_source and rst_source (PWL, 0 or VDD, 20 ps edges, each change the logic's
* clock-to-output after a TX_CLK rise), and a .param line with t_stop. The gate_timing bench writes both beside
* its run; its first, short run of the clock path holds RST high, MODE and the words low. The TCK source, EN and the
* logic's outputs are those of the ser bench (benches/ser.sp).
* Writes gate_timing.txt: time and each probe, in the order of the wrdata line.

.param ramp=100p                       ; supplies from 0 V, so the run needs no operating point
.param period=166.667p                 ; TCK: 6 GHz
.param tck_sharpness=2.5               ; tanh(2.5 sin): 12.6 ps from 20 to 80 %
.param tck_swing=0.15                  ; each leg VDD/2 +- 0.15 V, 0.6 V differential peak to peak
.param en_time=490p                    ; EN rises (20 ps) in TCK_T's low half, the clocks start
* the DQS receiver's EN: 0.47 fF by charge at tt today, and half again for the output stage's EN and EN-bar devices
.param en_load=0.70f
.param t_stop=3n                       ; the run's end, set by the bench
.csparam t_stop=t_stop

* as benches/ser.sp: a source corner that lands a few ulps after a time point is dropped, not stepped onto
.option minbreak=1e-17

vdd vdd 0 pwl(0 0 {ramp} {vdd})
* the block on a supply of its own, for its power
vgt vdd_gt 0 pwl(0 0 {ramp} {vdd})

* TCK pair as in benches/ser.sp: each leg through 50 ohm into 5 fF at its pin, a squared sine rising through VDD/2 at
* period/4 + 10 ps and every period on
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
rmode mode_source mode 1k
rrst rst_source rst 1k
ctd0 td0 0 5f
ctd1 td1 0 5f
ctd2 td2 0 5f
ctd3 td3 0 5f
ctd4 td4 0 5f
ctd5 td5 0 5f
ctd6 td6 0 5f
ctd7 td7 0 5f
cmode mode 0 5f
crst rst 0 5f

xgt tck_t tck_c en rst 0 mode td0 td1 td2 td3 td4 td5 td6 td7 out out_post_b dqs gate_t tx_clk vdd_gt 0 gate_timing
+ wl=0.15f

* the serializer's loads in the pin slice (spice/munodt.spice): DQ's two mode gates in read mode (TERM = MODE, EN
* low; their UP and DN static), on a supply of their own, and the write strobe's input on DQS (15.8 fF by charge
* at tt)
xload_dq out 0 mode load_up load_dn vdd 0 tx_gate wl=0.15f
xload_post out_post_b 0 mode load_up_post load_dn_post vdd 0 tx_gate wl=0.15f
cdqs dqs 0 {15.8f*cap_scale}

* GATE_T's load: the DQS receiver's EN, lumped
cen gate_t 0 {en_load*cap_scale}
* TX_CLK's load: the logic's clock tree input
ctx_clk tx_clk 0 2f

.control
* as benches/ser.sp: largest step 1.8 ps
tran 0.5p $&t_stop 0 1.8p uic
wrdata gate_timing.txt v(tx_clk) v(rst) v(mode) v(td0) v(out) v(gate_t) i(vgt)
.endc
