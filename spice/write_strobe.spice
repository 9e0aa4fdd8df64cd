* write_strobe: the DQS delay of the write lane, IN to OUT through code cells at the held code C. First version:
* three u = 1 cells in series, each inverting, so OUT is IN inverted and delayed; it stands until the chain sized
* on its own bench replaces it.
.subckt write_strobe IN OUT C0 C1 C2 C3 C4 C5 C6 VDD VSS wl=0.15f
xcell1 IN stage1 C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
xcell2 stage1 stage2 C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
xcell3 stage2 OUT C0 C1 C2 C3 C4 C5 C6 VDD VSS code_cell u=1 wl={wl}
.ends
