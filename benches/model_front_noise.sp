* munodt model bench, front end, noise: the differential output noise of the CTLE from 1 MHz to 100 GHz, with
* the driver at the level where the CTLE's DC output crosses zero (the model's decision level), both slicers
* precharging as their load. The sparse solver: KLU breaks .noise.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd, vddq, cap_scale), the cells' netlist (odt_array, nmos_array,
* predriver, ctle, strongarm, sr_latch), spice/slicer.spice, spice/driver.spice and this deck, then gives .param e0=.. e6=.. for the held code and
* dq_level for the driver. No stimulus file. The model bench writes such a top file beside its run
* (model_front_noise.sp). Prints onoise_total (V rms).

.include channel.spice
.include model_front.sp

.param e0=1 e1=1 e2=1 e3=0 e4=1 e5=0 e6=1             ; held code E = 87, as at tt
.param wl_model=0.15f                                 ; wire load on every net, as in the lane
.param settled=1                                      ; sources start at their levels: no power-up ramp
.param clock_e=0 clock_o=0                            ; both slicers precharge
.param dq_level=0.35                                  ; the driver's level; the bench gives the zero crossing

vdq dq_drive 0 dc {dq_level} ac 1                     ; the DRAM driver, the noise's reference source

.options sparse
.control
op
noise v(outp,outn) vdq dec 20 1meg 100g
setplot noise2
print onoise_total
.endc
