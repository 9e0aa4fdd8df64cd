* munodt bench clock driver: the bench's clock source through 500 ohm into two inverters, so that CLK has the
* edges of a real buffer, not a source's. The slicer bench (slicer_timing.sp) drives its slicer with one; the
* offset bench gives each instance under test its own, so that no instance's clock load reaches another's edge.
.subckt clock_driver source clk vdd
rclock source clock_in 500                  ; softens the source's 10 ps ramp into the first inverter
Nclock_1p mid clock_in vdd vdd pmos_lvt nfin=4 l=20n      ; first stage, a quarter of the second
Nclock_1n mid clock_in 0 0 nmos_lvt nfin=4 l=20n
Nclock_2p clk mid vdd vdd pmos_lvt nfin=16 l=20n          ; drives the StrongARM's clock pin with a sharp edge
Nclock_2n clk mid 0 0 nmos_lvt nfin=16 l=20n
.ends clock_driver
