// The read path's model, shared by the Icarus benches of the logic's read side (gate_train_tb, turnaround_tb):
// GATE_T from the serializer path (bit k of the word launched at a TX_CLK rise, LATENCY + k UI plus the residual
// later, low while ser_rst is high or the gate stream's bit is high, and out of read mode), the DQS receiver (DQS_T
// delayed by strobe to its output while the gate is high and the pins are driven, held while they are released,
// resting low while the gate is low) and the demux's two rings (counter A on CLK_E falling, B on CLK_O falling,
// both held at 0 by rx_rst; a decision final 0.7 UI after its pad edge). Included inside the module, after its
// tx_clk, td, ser_rst, odt_en, rx_rst, gate_t, dqs, driven, dq, e, o, UI, LATENCY, residual and strobe.

  // the word that this edge launches, read just after it
  always @(posedge tx_clk) begin
    #0.001;
    for (int index = 0; index < 8; index++)
      gate_t <= #((LATENCY + index) * UI + residual - 0.001) !(ser_rst || td[index]) && odt_en;
  end

  // ------------------------------------------------------------ DQS receiver and demux
  logic dqs_out = 1'b0, driven_out = 1'b0, dq_out = 1'b1, ckt = 1'b0;
  logic q_even = 1'b0, q_odd = 1'b0;
  int   even = 0, odd = 0;

  always @(dqs)    dqs_out    <= #(strobe) dqs;
  always @(driven) driven_out <= #(strobe) driven;
  always @(dq)     dq_out     <= #(strobe) dq;

  always @(gate_t or dqs_out or driven_out)
    if (!gate_t)
      ckt = 1'b0;
    else if (driven_out)
      ckt = dqs_out;

  // a latch's output after a wait, with its slot and value taken now
  task automatic latch(input logic odd_side, input int slot, input logic value, input real wait_time);
    #(wait_time);
    if (odd_side)
      o[slot] = value;
    else
      e[slot] = value;
  endtask

  // CLK_E rising: counter B steps (CLK_O falls) and opens O_(B-1); the even slicer decides half a UI on
  task automatic even_edge();
    int slot;
    if (!rx_rst) begin
      odd = odd + 1;
      fork latch(1'b1, (odd + 7) % 8, q_odd, 0.3 * UI); join_none
    end
    slot = even % 8;
    #(0.5 * UI);
    q_even = dq_out;
    fork latch(1'b0, slot, q_even, 0.2 * UI); join_none
  endtask

  // CLK_E falling: the odd slicer decides (CLK_O rises), and counter A steps and opens E_A
  task automatic odd_edge();
    int slot;
    slot = (odd + 7) % 8;
    if (!rx_rst) begin
      even = even + 1;
      fork latch(1'b0, even % 8, q_even, 0.3 * UI); join_none
    end
    #(0.5 * UI);
    q_odd = dq_out;
    fork latch(1'b1, slot, q_odd, 0.2 * UI); join_none
  endtask

  always @(posedge ckt) fork even_edge(); join_none
  always @(negedge ckt) fork odd_edge(); join_none
  always @(posedge rx_rst) begin
    even = 0;
    odd  = 0;
    fork latch(1'b0, 0, q_even, 0.3 * UI); join_none
    fork latch(1'b1, 7, q_odd, 0.3 * UI); join_none
  end
