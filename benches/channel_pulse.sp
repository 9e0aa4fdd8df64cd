* munodt channel bench, pulse: one bit (83.333 ps at 12 Gb/s, 20 ps edges, width at half height) from a 50 ohm
* source through the project's stripline (benches/channel.spice, pads excluded) into 50 ohm, for the bench to
* compare with the inverse FFT of the S21 deck's response.
*
* Run by hand (ngspice -b): a top file that includes this deck, then may give .param t_start=.. edge=.. width=..
* step=.. span=.. max_step=..; no corner header and no cells. The channel bench writes such a top file beside its
* run (channel_pulse.sp). Writes pulse.txt: time and v(out).

.include "channel.spice"

.param t_start=40e-12 edge=20e-12 width=63.333e-12     ; edges centred on 50 ps and 133.333 ps
.param step=0.25e-12 span=8e-9                         ; the FFT's sampling and period
.param max_step=1e-12                                  ; as ASAP7 transistor runs need
.param termination=50

vsource src 0 pulse(0 1 {t_start} {edge} {edge} {width} 1)
rsource src in {termination}                           ; the driver's 50 ohm
xline in out stripline
rload out 0 {termination}                              ; the far end, matched
.options method=gear

.tran {step} {span} 0 {max_step}
.control
set num_threads=1
run
wrdata pulse.txt v(out)
.endc
