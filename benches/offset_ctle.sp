* munodt offset bench, CTLE and slicer: what every run of the search shares. Each instance is the CTLE against
* VREF, both inputs through the pad's 25 ohm, driving a clocked slicer (StrongARM and SR latch) and a second
* slicer in precharge, as in the receiver at any instant; each instance carries its own mismatch in its own
* copies of the blocks. A decision is Q - QB at 99 ps. The search decks (offset_ctle_start.sp,
* offset_ctle_step.sp) include this one; each run's stimulus file gives the instances.

.include clock_driver.spice

* With the OSDI BSIM-CMG models Newton can settle on an operating point of 1e14 V: a 1 Tohm shunt on every
* node keeps it away. ngspice steps onto a source corner kept as a breakpoint down to 1e-23 s ahead of a time
* point and then fails: a corner within minbreak of a time point is dropped instead.
.option rshunt=1e12 minbreak=1e-17

.param vref=0.50                                      ; the receiver's reference, mid-swing of the read levels
.param pad_ohm=25                                     ; 50 ohm ODT in parallel with the 50 ohm channel
.param out_load=1f                                    ; the demux's flop input on Q and on QB
.param clock_at=5p                                    ; the bench clock source starts to rise
.param stop=100p                                      ; decisions are read 1 ps before, once the latches settled

vdd vdd 0 {vdd}
ven en 0 {vdd}                                        ; CTLE enabled
vref ref_source 0 dc {vref}
vclock clock_source 0 pwl(0 0 {clock_at} 0 {clock_at + 10p} {vdd} {stop} {vdd})

* one instance's surroundings: its input source, both pad resistances, the loads on both slicers' outputs
* and its clock driver; the instance's CTLE and slicers go between in, ref, clk and the outputs
.subckt offset_ctle_fixture ref_source clock_source in ref clk q qb qr qbr vdd input=0
vin in_source 0 dc {vref + input}                     ; IN - REF = input at the sources
rin in_source in {pad_ohm}
rref ref_source ref {pad_ohm}
cq q 0 {out_load}
cqb qb 0 {out_load}
cqr qr 0 {out_load}
cqbr qbr 0 {out_load}
xclock clock_source clk vdd clock_driver
.ends offset_ctle_fixture
