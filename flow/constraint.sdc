# Constraints of munodt_logic, in the asap7 platform's units: ps and fF.
#   clk     750 MHz from the controller: calibration, sequencer, registers, checker
#   rx_clk  1.5 GHz from the demux (the delayed strobe divided by four); same source as clk at exactly 2:1,
#           with a phase that nobody controls, so the two meet only in the FIFO's crossing below
#   tx_clk  1.5 GHz from the serializer (the controller's 6 GHz clock divided by four), at exactly 2:1 with clk,
#           its phase not controlled either: the write side's FIFO and its flags are the crossing
current_design munodt_logic

set clk_period    1333.333
set rx_clk_period 666.667
set tx_clk_period 666.667

create_clock -name clk    -period $clk_period    [get_ports clk]
create_clock -name RX_CLK -period $rx_clk_period [get_ports rx_clk]
create_clock -name TX_CLK -period $tx_clk_period [get_ports tx_clk]
set_clock_uncertainty 20 [all_clocks]

# 5 % derate at both corners: late paths 5 % slower, early ones 5 % faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# d[7:0] from the demux: valid from 250 ps before to 100 ps after the rising rx_clk (Architecture, Receiver)
set_input_delay -clock RX_CLK -max [expr $rx_clk_period - 250] [get_ports {d[*]}]
set_input_delay -clock RX_CLK -min 100 [get_ports {d[*]}]

# the controller's side in clk: register port, reset, commands, write data and the comparator's output a fifth
# of a period away; every output in clk the same, the pull-down replica's controls (pd_en, cmp_sel, pd_count,
# pd_ref), the pins' words and mode (drive_code, odt_code, odt_en, drive_en, ctle_en, tck_en) and wready among them
set clk_inputs [list [get_ports rst_n] [get_ports cmp_out] [get_ports read_command] [get_ports {reg_addr[*]}] \
                    [get_ports {reg_wdata[*]}] [get_ports reg_we] [get_ports write_command] \
                    [get_ports {wdata[*]}] [get_ports wvalid]]
set tx_outputs [get_ports {ser_rst ts td[*]}]
set tx_names {}
foreach port $tx_outputs { lappend tx_names [get_full_name $port] }
set clk_outputs {}
foreach port [all_outputs] {
  if {[lsearch -exact $tx_names [get_full_name $port]] < 0} { lappend clk_outputs $port }
}
set_input_delay  -clock clk [expr 0.2 * $clk_period] $clk_inputs
set_output_delay -clock clk [expr 0.2 * $clk_period] $clk_outputs

# td[7:0], ts and ser_rst to the serializer's first stage, launched on the rising tx_clk: settled within half a
# period of the edge at the port (the outputs' buffers and the clock tree take most of a third), and none
# changing before it
set_output_delay -clock TX_CLK -max [expr $tx_clk_period / 2.0] $tx_outputs
set_output_delay -clock TX_CLK -min 0 $tx_outputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# The crossings. Receive-clock words reach clk only through the FIFO: its 3-bit Gray write pointer, taken by
# two clk registers, and the four words that the pointer guards. The clk paths into the receive side are
# the realign reset into the receive clock's reset synchroniser, the burst mode's resets of the receive side
# (taken while RX_CLK stands still) and the BURST register's static fields. Each is held to one receive-clock
# period of data path, so that no Gray bit arrives a clock after another; a hold check across a phase that
# nobody controls means nothing, and is cut.
set_max_delay -ignore_clock_latency -from [get_clocks RX_CLK] -to [get_clocks clk]    $rx_clk_period
set_max_delay -ignore_clock_latency -from [get_clocks clk]    -to [get_clocks RX_CLK] $rx_clk_period
set_false_path -hold -from [get_clocks RX_CLK] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]    -to [get_clocks RX_CLK]
# The write side the same way round: clk's words reach the transmit clock only through its FIFO, whose 4-bit
# Gray write pointer two TX_CLK registers take, and the eight words that it guards; back into clk go the Gray
# read pointer, the burst's end (a toggle) and underflow flag, and the transmit side's reset, each through two
# clk registers. The clk paths into the transmit side are also tck_en into its reset synchroniser and WRITE_STROBE's
# static fields. Receive and transmit clocks never meet.
set_max_delay -ignore_clock_latency -from [get_clocks TX_CLK] -to [get_clocks clk]    $tx_clk_period
set_max_delay -ignore_clock_latency -from [get_clocks clk]    -to [get_clocks TX_CLK] $tx_clk_period
set_false_path -hold -from [get_clocks TX_CLK] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]    -to [get_clocks TX_CLK]
set_false_path -from [get_clocks RX_CLK] -to [get_clocks TX_CLK]
set_false_path -from [get_clocks TX_CLK] -to [get_clocks RX_CLK]
