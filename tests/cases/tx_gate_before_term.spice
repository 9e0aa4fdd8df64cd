* The mode gate as it was before TERM: cells/tx_gate.sch at commit 4cc0b0c, netlisted by xschem 3.4.7 as make netlists
* does, the subcircuit renamed tx_gate_before_term; the tx_gate bench times it beside the present gate.
.subckt tx_gate_before_term D EN UP DN VDD VSS up_rise=2 up_fall=8 down_rise=16 down_fall=4 wl=0.15f
*.PININFO D:I EN:I UP:O DN:O VDD:B VSS:B
Nenable_up enable_b EN VDD VDD pmos_lvt nfin=2 l=20n
Nenable_down enable_b EN VSS VSS nmos_lvt nfin=2 l=20n
Ninvert_up data_b D VDD VDD pmos_slvt nfin=6 l=20n
Ninvert_down data_b D VSS VSS nmos_slvt nfin=4 l=20n
Npass_n data_d VDD D VSS nmos_slvt nfin=4 l=20n
Npass_p data_d VSS D VDD pmos_slvt nfin=6 l=20n
Nup_enable up_stack enable_b VDD VDD pmos_slvt nfin=16 l=20n
Nup_data UP data_b up_stack VDD pmos_slvt nfin='up_rise' l=20n
Nup_data_down UP data_b VSS VSS nmos_slvt nfin='up_fall' l=20n
Nup_enable_down UP enable_b VSS VSS nmos_slvt nfin=8 l=20n
Ndown_enable down_stack enable_b VDD VDD pmos_slvt nfin=16 l=20n
Ndown_data DN data_d down_stack VDD pmos_slvt nfin='down_rise' l=20n
Ndown_data_down DN data_d VSS VSS nmos_slvt nfin='down_fall' l=20n
Ndown_enable_down DN enable_b VSS VSS nmos_slvt nfin=8 l=20n
Cw_enable_b enable_b VSS 'wl*cap_scale' m=1
Cw_data_b data_b VSS 'wl*cap_scale' m=1
Cw_data_d data_d VSS 'wl*cap_scale' m=1
Cw_up_stack up_stack VSS 'wl*cap_scale' m=1
Cw_down_stack down_stack VSS 'wl*cap_scale' m=1
Cw_up UP VSS 'wl*cap_scale' m=1
Cw_dn DN VSS 'wl*cap_scale' m=1
.ends
