* munodt mode gate bench: the pin's four mode gates (tx_gate: DQ main and post, DQS_T and DQS_C, the DQS pair's D
* from dqs_split), each on its driver slice's two pre-drivers, and beside them the gate as it was before TERM
* (tx_gate_before_term) on the DQ main and DQS loads, in write mode, for the delay that TERM adds to D's path.
*
* Run by hand (ngspice -b, one thread, the BSIM-CMG OSDI model loaded in .spiceinit): a top file that includes,
* in this order, a corner header (models, .param vdd res_scale cap_scale), the cells' netlist (tx_gate, predriver,
* dqs_split), the gate before TERM (tx_gate_before_term), this deck, then a stimulus file that gives vd, vterm and
* ven on d, term and en (each "dc LEVEL pwl(...)", 0 or VDD, 20 ps edges), and a .param line with t_stop. The
* tx_gate bench writes both beside its run.
* Writes tx_gate.txt: time and each probe, in the order of the wrdata line. Then prints one line for each of the
* eight (TERM, EN, D) states from an operating point: "mode_state TERM EN D" and each gate's D, UP and DN (V).

.param u_main=3 u_post=1 u_dqs=4       ; the pin's driver slices (spice/driver.spice's u)
.param t_stop=3.6n                     ; the run's end, set by the bench
.csparam t_stop=t_stop
.csparam vdd_level=vdd

Vvdd vdd 0 {vdd}

* the D input of each DQ main gate through a 0 V source, for its charge
Vsense_main d d_main 0
Vsense_main_old d d_main_old 0

* the present gates, sizes by parameter as in the pin slice; the pre-drivers at spice/driver.spice's sizes for each
* slice's u. The arrays behind the pre-drivers are not on the gates' path and are left out.
xgate_main d_main en term up_main dn_main vdd 0 tx_gate
xpre_up_main up_main up_main_data vdd 0 predriver first_pmos={2*u_main} first_nmos={2*u_main} last_pmos={8*u_main} last_nmos={8*u_main}
xpre_down_main dn_main dn_main_data vdd 0 predriver first_pmos={2*u_main} first_nmos={6*u_main} last_pmos={4*u_main} last_nmos={32*u_main}
* the post slice on the same D: its own data is the serializer's OUT_POST_B, but the mode table needs only the levels
xgate_post d en term up_post dn_post vdd 0 tx_gate
xpre_up_post up_post up_post_data vdd 0 predriver first_pmos={2*u_post} first_nmos={2*u_post} last_pmos={8*u_post} last_nmos={8*u_post}
xpre_down_post dn_post dn_post_data vdd 0 predriver first_pmos={2*u_post} first_nmos={6*u_post} last_pmos={4*u_post} last_nmos={32*u_post}
* the DQS pair: d stands for the write strobe's output
xsplit d d_t d_c vdd 0 dqs_split
xgate_t d_t en term up_t dn_t vdd 0 tx_gate up_rise=4 up_fall=5 down_rise=6 down_fall=6
xpre_up_t up_t up_t_data vdd 0 predriver first_pmos={2*u_dqs} first_nmos={2*u_dqs} last_pmos={8*u_dqs} last_nmos={8*u_dqs}
xpre_down_t dn_t dn_t_data vdd 0 predriver first_pmos={2*u_dqs} first_nmos={6*u_dqs} last_pmos={4*u_dqs} last_nmos={32*u_dqs}
xgate_c d_c en term up_c dn_c vdd 0 tx_gate up_rise=4 up_fall=5 down_rise=6 down_fall=6
xpre_up_c up_c up_c_data vdd 0 predriver first_pmos={2*u_dqs} first_nmos={2*u_dqs} last_pmos={8*u_dqs} last_nmos={8*u_dqs}
xpre_down_c dn_c dn_c_data vdd 0 predriver first_pmos={2*u_dqs} first_nmos={6*u_dqs} last_pmos={4*u_dqs} last_nmos={32*u_dqs}

* the gate before TERM, EN held high (write mode), on the same loads and sources: DQ main, DQS_T and DQS_C
xold_main d_main_old vdd up_main_old dn_main_old vdd 0 tx_gate_before_term
xold_pre_up_main up_main_old up_main_old_data vdd 0 predriver first_pmos={2*u_main} first_nmos={2*u_main} last_pmos={8*u_main} last_nmos={8*u_main}
xold_pre_down_main dn_main_old dn_main_old_data vdd 0 predriver first_pmos={2*u_main} first_nmos={6*u_main} last_pmos={4*u_main} last_nmos={32*u_main}
xold_split d d_t_old d_c_old vdd 0 dqs_split
xold_t d_t_old vdd up_t_old dn_t_old vdd 0 tx_gate_before_term up_rise=4 up_fall=5 down_rise=6 down_fall=6
xold_pre_up_t up_t_old up_t_old_data vdd 0 predriver first_pmos={2*u_dqs} first_nmos={2*u_dqs} last_pmos={8*u_dqs} last_nmos={8*u_dqs}
xold_pre_down_t dn_t_old dn_t_old_data vdd 0 predriver first_pmos={2*u_dqs} first_nmos={6*u_dqs} last_pmos={4*u_dqs} last_nmos={32*u_dqs}
xold_c d_c_old vdd up_c_old dn_c_old vdd 0 tx_gate_before_term up_rise=4 up_fall=5 down_rise=6 down_fall=6
xold_pre_up_c up_c_old up_c_old_data vdd 0 predriver first_pmos={2*u_dqs} first_nmos={2*u_dqs} last_pmos={8*u_dqs} last_nmos={8*u_dqs}
xold_pre_down_c dn_c_old dn_c_old_data vdd 0 predriver first_pmos={2*u_dqs} first_nmos={6*u_dqs} last_pmos={4*u_dqs} last_nmos={32*u_dqs}

.control
* from the operating point at the sources' first levels; largest step 1 ps
tran 0.1p $&t_stop 0 1p
wrdata tx_gate.txt v(d) v(term) v(en) v(d_t) v(d_c) v(up_main) v(dn_main) v(up_post) v(dn_post) v(up_t) v(dn_t) v(up_c) v(dn_c) v(d_t_old) v(d_c_old) v(up_main_old) v(dn_main_old) v(up_t_old) v(dn_t_old) v(up_c_old) v(dn_c_old) i(vsense_main) i(vsense_main_old)
* the mode table: (TERM, EN, D) in binary order, each from an operating point
alter vterm dc=0
alter ven dc=0
alter vd dc=0
op
echo mode_state 0 0 0 main $&v(d_main) $&v(up_main) $&v(dn_main) post $&v(d) $&v(up_post) $&v(dn_post) dqs_t $&v(d_t) $&v(up_t) $&v(dn_t) dqs_c $&v(d_c) $&v(up_c) $&v(dn_c)
alter vterm dc=0
alter ven dc=0
alter vd dc=$&vdd_level
op
echo mode_state 0 0 1 main $&v(d_main) $&v(up_main) $&v(dn_main) post $&v(d) $&v(up_post) $&v(dn_post) dqs_t $&v(d_t) $&v(up_t) $&v(dn_t) dqs_c $&v(d_c) $&v(up_c) $&v(dn_c)
alter vterm dc=0
alter ven dc=$&vdd_level
alter vd dc=0
op
echo mode_state 0 1 0 main $&v(d_main) $&v(up_main) $&v(dn_main) post $&v(d) $&v(up_post) $&v(dn_post) dqs_t $&v(d_t) $&v(up_t) $&v(dn_t) dqs_c $&v(d_c) $&v(up_c) $&v(dn_c)
alter vterm dc=0
alter ven dc=$&vdd_level
alter vd dc=$&vdd_level
op
echo mode_state 0 1 1 main $&v(d_main) $&v(up_main) $&v(dn_main) post $&v(d) $&v(up_post) $&v(dn_post) dqs_t $&v(d_t) $&v(up_t) $&v(dn_t) dqs_c $&v(d_c) $&v(up_c) $&v(dn_c)
alter vterm dc=$&vdd_level
alter ven dc=0
alter vd dc=0
op
echo mode_state 1 0 0 main $&v(d_main) $&v(up_main) $&v(dn_main) post $&v(d) $&v(up_post) $&v(dn_post) dqs_t $&v(d_t) $&v(up_t) $&v(dn_t) dqs_c $&v(d_c) $&v(up_c) $&v(dn_c)
alter vterm dc=$&vdd_level
alter ven dc=0
alter vd dc=$&vdd_level
op
echo mode_state 1 0 1 main $&v(d_main) $&v(up_main) $&v(dn_main) post $&v(d) $&v(up_post) $&v(dn_post) dqs_t $&v(d_t) $&v(up_t) $&v(dn_t) dqs_c $&v(d_c) $&v(up_c) $&v(dn_c)
alter vterm dc=$&vdd_level
alter ven dc=$&vdd_level
alter vd dc=0
op
echo mode_state 1 1 0 main $&v(d_main) $&v(up_main) $&v(dn_main) post $&v(d) $&v(up_post) $&v(dn_post) dqs_t $&v(d_t) $&v(up_t) $&v(dn_t) dqs_c $&v(d_c) $&v(up_c) $&v(dn_c)
alter vterm dc=$&vdd_level
alter ven dc=$&vdd_level
alter vd dc=$&vdd_level
op
echo mode_state 1 1 1 main $&v(d_main) $&v(up_main) $&v(dn_main) post $&v(d) $&v(up_post) $&v(dn_post) dqs_t $&v(d_t) $&v(up_t) $&v(dn_t) dqs_c $&v(d_c) $&v(up_c) $&v(dn_c)
.endc
