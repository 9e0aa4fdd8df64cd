# Constraints of munodt_logic, in the asap7 platform's units: ps and fF.
#   clk     750 MHz from the controller: calibration, sequencer, registers, read commands, gate training, checker
#   tx_clk  1.5 GHz from the serializer (the controller's 6 GHz clock divided by four), at exactly 2:1 with clk,
#           its phase not controlled: the write side, and in read mode the gate stream, the demux's reset and the
#           read-out of the demux's latches; the FIFOs, the read commands' toggle and the flags are the crossings
current_design munodt_logic

set clk_period    1333.333
set tx_clk_period 666.667

create_clock -name clk    -period $clk_period    [get_ports clk]
create_clock -name TX_CLK -period $tx_clk_period [get_ports tx_clk]
set_clock_uncertainty 20 [all_clocks]

# 5 % derate at both corners: late paths 5 % slower, early ones 5 % faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# e[7:0] and o[7:0], the demux's static latches: a scheduled capture, not a synchroniser. The read side takes
# each bit from a TX_CLK sample at least 1.8 UI after its latch is final and 3.5 UI before it opens again
# (the read-out rule in rtl/read.sv), so no timing arc from these ports is checked.
set_false_path -from [get_ports {e[*] o[*]}]

# the controller's side in clk: register port, reset, commands, write data and the comparator's output a fifth
# of a period away; every output in clk the same, the pull-down replica's controls (pd_en, cmp_sel, pd_count,
# pd_ref), the pins' words and mode (drive_code, odt_code, odt_en, drive_en, ctle_en, tck_en) and wready among them
set clk_inputs [list [get_ports rst_n] [get_ports cmp_out] [get_ports read_command] [get_ports {reg_addr[*]}] \
                    [get_ports {reg_wdata[*]}] [get_ports reg_we] [get_ports write_command] \
                    [get_ports {wdata[*]}] [get_ports wvalid]]
set tx_outputs [get_ports {ser_rst ts td[*] rx_rst}]
set tx_names {}
foreach port $tx_outputs { lappend tx_names [get_full_name $port] }
set clk_outputs {}
foreach port [all_outputs] {
  if {[lsearch -exact $tx_names [get_full_name $port]] < 0} { lappend clk_outputs $port }
}
set_input_delay  -clock clk [expr 0.2 * $clk_period] $clk_inputs
set_output_delay -clock clk [expr 0.2 * $clk_period] $clk_outputs

# td[7:0], ts and ser_rst to the serializer's first stage, and rx_rst to the demux, launched on the rising tx_clk:
# settled within half a period of the edge at the port (the outputs' buffers and the clock tree take most of a
# third), and none changing before it
set_output_delay -clock TX_CLK -max [expr $tx_clk_period / 2.0] $tx_outputs
set_output_delay -clock TX_CLK -min 0 $tx_outputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# The crossings, clk and TX_CLK both ways. clk's paths into TX_CLK: the write side's FIFO (its 4-bit Gray write
# pointer, taken by two TX_CLK registers, and the eight words that it guards), the read commands' toggle (two TX_CLK
# registers) and the stamp, position, words and postamble held beside it, the clk count in Gray code (two
# registers, taken once), the gate stream's request (two registers), tck_en and the load into the reset
# synchronisers, and WRITE_STROBE's static fields. TX_CLK's paths into clk: the read side's FIFO (its 3-bit Gray write
# pointer, taken by two clk registers, and the four words that it guards), the write side's Gray read pointer, the
# bursts' ends (toggles), the ready and error flags, ser_rst and the gate stream's flag for the turnaround, each
# through two clk registers. Each is held to one TX_CLK period of data
# path, so that no Gray bit arrives a clock after another and no held word later than its toggle; a hold check
# across a phase that nobody controls means nothing, and is cut.
set_max_delay -ignore_clock_latency -from [get_clocks TX_CLK] -to [get_clocks clk]    $tx_clk_period
set_max_delay -ignore_clock_latency -from [get_clocks clk]    -to [get_clocks TX_CLK] $tx_clk_period
set_false_path -hold -from [get_clocks TX_CLK] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]    -to [get_clocks TX_CLK]
