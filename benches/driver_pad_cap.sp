* munodt driver bench, pad capacitance: what the write driver adds to a read pad. One driver (u = 4) in read
* mode (UP high, DN low: the pull-up terminates at code E, the pull-down is off at code F) and one bare
* termination array (odt_array, u = 4, EN high) at the same code, each pad held at pad_bias by a source with an
* ac part; the capacitance of each pad is -Im(I)/(2 pi f) at freq, and the driver's addition is their difference.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd), the cells' netlist (odt_array, nmos_array, predriver),
* spice/driver.spice and this deck, then gives .param e0=.. e6=.. and f0=.. f6=.. (the bits of E and F, LSB
* first). No stimulus file. The lane bench writes such a top file beside its run (driver_pad_cap.sp).
* Prints 'pad_cap_driver = C' and 'pad_cap_termination = C' in farads, and each pad's small-signal resistance
* 'pad_ohm_driver = R', 'pad_ohm_termination = R' (the same termination in both: a check of the operating point).

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; E = 87, the code held at tt
.param f0=1 f1=1 f2=1 f3=1 f4=1 f5=1 f6=1             ; F = 127, every code switch on: the most capacitance
.param pad_bias=0.50                                  ; the read eye's centre, the bench's VREF
.param freq=3g                                        ; the Nyquist frequency of 6 Gb/s
.csparam freq={freq}

vsupply vdd 0 {vdd}
vup up 0 {vdd}                                        ; read mode: the pull-up terminates
vdn dn 0 0                                            ; the pull-down is off
vc0 c0 0 {e0*vdd}
vc1 c1 0 {e1*vdd}
vc2 c2 0 {e2*vdd}
vc3 c3 0 {e3*vdd}
vc4 c4 0 {e4*vdd}
vc5 c5 0 {e5*vdd}
vc6 c6 0 {e6*vdd}
vf0 f0 0 {f0*vdd}
vf1 f1 0 {f1*vdd}
vf2 f2 0 {f2*vdd}
vf3 f3 0 {f3*vdd}
vf4 f4 0 {f4*vdd}
vf5 f5 0 {f5*vdd}
vf6 f6 0 {f6*vdd}

xdriver pad_driver vdd 0 up dn c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 driver u=4
vdriver pad_driver 0 dc {pad_bias} ac 1
xtermination pad_termination vdd 0 up c0 c1 c2 c3 c4 c5 c6 odt_array u=4
vtermination pad_termination 0 dc {pad_bias} ac 1

.control
ac lin 1 $&freq $&freq
let pad_cap_driver = -imag(i(vdriver)) / (2 * pi * frequency)
let pad_cap_termination = -imag(i(vtermination)) / (2 * pi * frequency)
let pad_ohm_driver = -1 / real(i(vdriver))
let pad_ohm_termination = -1 / real(i(vtermination))
echo pad_cap_driver = $&pad_cap_driver
echo pad_cap_termination = $&pad_cap_termination
echo pad_ohm_driver = $&pad_ohm_driver
echo pad_ohm_termination = $&pad_ohm_termination
.endc
