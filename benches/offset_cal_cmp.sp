* munodt offset bench, calibration comparator: what every run of its search shares. Each instance is a cal_cmp
* with SEL low, so that IN reaches the input pair through its switch, IN through 100 ohm (RCAL 200 ohm in
* parallel with the replica at balance), PD through 100 ohm to VSS (the pull-down node with its replica pair
* off: the off switch sees the most voltage), EN high through 1 kohm, CLK through its own clock driver, and
* carries its own mismatch in its own copy of the cell. A decision is OUT less its complement at 199 ps. The search decks (offset_cal_cmp_start.sp, offset_cal_cmp_step.sp,
* offset_cal_cmp_timing.sp) include this one; each run's stimulus file gives the instances.

.include clock_driver.spice

* With the OSDI BSIM-CMG models Newton can settle on an operating point of 1e14 V: a 1 Tohm shunt on every
* node keeps it away. ngspice steps onto a source corner kept as a breakpoint down to 1e-23 s ahead of a time
* point and then fails: a corner within minbreak of a time point is dropped instead.
.option rshunt=1e12 minbreak=1e-17

.param replica_node_ohm=100                           ; RCAL 200 ohm in parallel with the replica at balance
.param enable_ohm=1000                                ; the logic's enable driver, one an instance, as in the lane
.param out_load=1f                                    ; a flip-flop input of the logic on OUT
.param clock_at=5p                                    ; the bench clock source starts to rise
.param stop=200p                                      ; decisions are read 1 ps before, once the latch settled

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
vclock clock_source 0 pwl(0 0 {clock_at} 0 {clock_at + 10p} {vdd} {stop} {vdd})

* one instance's surroundings: its input source and resistance, the unselected pull-down node, its enable
* driver, the load on OUT and its clock driver; the instance's cal_cmp goes between in, pd, clk, en and out,
* its SEL on VSS
.subckt offset_cal_cmp_fixture en_source clock_source in pd en clk out vdd input=0
ren en_source en {enable_ohm}
vin in_source 0 dc {vdd/2 + input}                    ; V_IN - VDD/2 = input: the divider's own error counts
rin in_source in {replica_node_ohm}
rpd pd 0 {replica_node_ohm}                           ; the pull-down node, its replica pair off
cout out 0 {out_load}
xclock clock_source clk vdd clock_driver
.ends offset_cal_cmp_fixture
