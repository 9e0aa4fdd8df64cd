* sr_latch as netlisted, with a B-source planted in it: the lane must refuse to sign it off
.subckt sr_latch SB RB Q QB VDD VSS wl=0.15f
Npq1 Q SB VDD VDD pmos_lvt nfin=3 l=20n
Npq2 Q QB VDD VDD pmos_lvt nfin=3 l=20n
Nnq1 Q SB nq VSS nmos_lvt nfin=4 l=20n
Nnq2 nq QB VSS VSS nmos_lvt nfin=4 l=20n
Npb1 QB RB VDD VDD pmos_lvt nfin=3 l=20n
Npb2 QB Q VDD VDD pmos_lvt nfin=3 l=20n
Nnb1 QB RB nb VSS nmos_lvt nfin=4 l=20n
Bhelp nb VSS I = {1e-6 * v(Q)}
Cw1 Q VSS 'wl*cap_scale' m=1
Cw2 QB VSS 'wl*cap_scale' m=1
Cw3 nq VSS 'wl*cap_scale' m=1
Cw4 nb VSS 'wl*cap_scale' m=1
.ends
