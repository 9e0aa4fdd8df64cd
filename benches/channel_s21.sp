* munodt channel bench, S21: the project's 50 ohm stripline (benches/channel.spice, pads excluded) between 50 ohm
* terminations, swept from DC on the grid of the FFT that the bench compares the transient with (points from 0 Hz
* to top, so that the step is 1/span).
*
* Run by hand (ngspice -b): a top file that includes this deck, then may give .param points=.. top=..; no corner
* header and no cells. The channel bench writes such a top file beside its run (channel_ac.sp).
* Writes s21.txt: frequency, real and imaginary v(out); S21 = 2 v(out) with the 50 ohm source.

.include "channel.spice"

.param points=801 top=100e9                   ; 0 to 100 GHz in 125 MHz steps: the FFT of an 8 ns span
.param termination=50

vsource src 0 dc 0 ac 1
rsource src in {termination}                  ; the driver's 50 ohm
xline in out stripline
rload out 0 {termination}                     ; the far end, matched
.options method=gear

.ac lin {points} 0 {top}
.control
set num_threads=1
run
wrdata s21.txt real(v(out)) imag(v(out))
.endc
