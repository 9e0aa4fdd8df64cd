* munodt model bench, kickback, clocked: the CTLE input held at four levels, 0.5 ns each from 0.5 ns, with both
* slicers clocked by the strobe path from the lane's DQS pair; less the run at rest, this gives each slicer's
* kickback on the CTLE output after its clock edge, by decision and level.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd, vddq, cap_scale), the cells' netlist (odt_array, nmos_array,
* predriver, ctle, strongarm, sr_latch, dqs_amp, code_cell), spice/slicer.spice, spice/driver.spice, spice/strobe.spice, this deck and a stimulus file,
* then gives .param e0=.. e6=.. for the held code. The stimulus file gives vdqs_t and vdqs_c into dqs_t_drive and
* dqs_c_drive (PWL, 0 to VDDQ, edge-aligned, DQS_T high in even bits, 20 ps edges), then vin into in_drive, the
* CTLE input source (PWL through the four levels, 25 ps changes). The model bench writes both beside its run
* (model_kickback_clocked.sp and model_kickback_clocked_stimulus.spice). Writes model_kickback.txt: time and
* each probe.

.include channel.spice
.include model_kickback.sp
.include model_strobe.sp

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; held code E = 87, as at tt
.param wl_model=0.15f                                 ; wire load on every net, as in the lane
.param stop=2.5n                                      ; four levels of 0.5 ns from 0.5 ns

* 2 ps largest step, trapezoidal, from the ramped supplies
.tran 1p {stop} 0 2p uic
.options method=trap
.control
run
wrdata model_kickback.txt v(outp) v(outn) v(clk_e) v(clk_o) v(qe) v(qo)
.endc
