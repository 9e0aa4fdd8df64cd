# Constraints of munodt_logic, in the asap7 platform's units: ps and fF.
#   clk     750 MHz from the controller: calibration, sequencer, registers, checker
#   rx_clk  1.5 GHz from the demux (the delayed strobe divided by four); same source as clk at exactly 2:1,
#           with a phase that nobody controls, so the two meet only in the FIFO's crossing below
current_design munodt_logic

set clk_period    1333.333
set rx_clk_period 666.667

create_clock -name clk    -period $clk_period    [get_ports clk]
create_clock -name RX_CLK -period $rx_clk_period [get_ports rx_clk]
set_clock_uncertainty 20 [all_clocks]

# 5 % derate at both corners: late paths 5 % slower, early ones 5 % faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# d[7:0] from the demux: valid from 250 ps before to 100 ps after the rising rx_clk (Architecture, Receiver)
set_input_delay -clock RX_CLK -max [expr $rx_clk_period - 250] [get_ports {d[*]}]
set_input_delay -clock RX_CLK -min 100 [get_ports {d[*]}]

# the controller's side in clk: register port, reset and the comparator's output a fifth of a period away;
# every output in clk the same, the pull-down replica's controls (pd_en, cmp_sel, pd_count, pd_ref) and the
# pins' words and mode (drive_code, odt_code, odt_en, drive_en, ctle_en) among them
set clk_inputs [list [get_ports rst_n] [get_ports cmp_out] [get_ports read_command] [get_ports {reg_addr[*]}] \
                    [get_ports {reg_wdata[*]}] [get_ports reg_we]]
set_input_delay  -clock clk [expr 0.2 * $clk_period] $clk_inputs
set_output_delay -clock clk [expr 0.2 * $clk_period] [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# The crossing. Receive-clock words reach clk only through the FIFO: its 3-bit Gray write pointer, taken by
# two clk registers, and the four words that the pointer guards. The clk paths into the receive side are
# the realign reset into the receive clock's reset synchroniser, the burst mode's resets of the receive side
# (taken while RX_CLK stands still) and the BURST register's static fields. Each is held to one receive-clock
# period of data path, so that no Gray bit arrives a clock after another; a hold check across a phase that
# nobody controls means nothing, and is cut.
set_max_delay -ignore_clock_latency -from [get_clocks RX_CLK] -to [get_clocks clk]    $rx_clk_period
set_max_delay -ignore_clock_latency -from [get_clocks clk]    -to [get_clocks RX_CLK] $rx_clk_period
set_false_path -hold -from [get_clocks RX_CLK] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]    -to [get_clocks RX_CLK]
