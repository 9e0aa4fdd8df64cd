* Slicer: StrongARM latch and the SR latch that holds its decision.
* Q is high when INP > INN at the rising CLK edge; Q and QB hold while CLK is low.
.subckt slicer INP INN CLK Q QB VDD VSS wl=0.15f
xlatch INP INN CLK sb rb VDD VSS strongarm wl={wl}
xhold sb rb Q QB VDD VSS sr_latch wl={wl}
.ends slicer
