// Mode of the pins: read (the PMOS legs terminate at E, the NMOS legs off, the CTLE on, the transmit clock on for
// the gate stream), write (the legs follow the data, the CTLE off, the transmit clock on) or off (every leg off,
// the transmit clock stopped); tck_en is high in read and write mode. A request waits
// in the MODE register until the sequencer lets it take effect (change: DONE or FAIL with no read in flight and no
// write burst busy), and a load or a RESTART puts the pins in read mode for the bring-up. The 100 ohm setting
// shifts the pull-up word right by one in read mode (the 1992 paper's Section III-B); write mode drives at E. Every
// pin control is a register, so none glitches on the edge that changes it.
module mode (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] requested,        // 0 off, 1 read, 2 write
  input  logic       hundred_requested,
  input  logic       change,
  input  logic       bring_up,
  input  logic [6:0] code_next,        // the held word E as it will be after this edge
  output logic       reading_next,
  output logic       odt_en,
  output logic       drive_en,
  output logic       tck_en,
  output logic       ctle_en,
  output logic       hundred,
  output logic [6:0] odt_code,
  output logic [1:0] active,
  output logic       pending
);

  localparam logic [1:0] OFF = 2'd0, READ = 2'd1, WRITE = 2'd2;
  localparam logic [6:0] CODE_RESET = 7'd65;   // the hold register's reset word

  assign active  = odt_en ? READ : (drive_en ? WRITE : OFF);
  assign pending = requested != active || (hundred_requested != hundred);

  wire       take         = bring_up || (change && pending);
  wire [1:0] active_next  = bring_up ? READ : (take ? requested : active);
  wire       hundred_next = take ? hundred_requested : hundred;
  assign reading_next = active_next == READ;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      odt_en   <= 1'b1;
      drive_en <= 1'b0;
      tck_en   <= 1'b1;
      ctle_en  <= 1'b1;
      hundred  <= 1'b0;
      odt_code <= CODE_RESET;
    end else begin
      odt_en   <= active_next == READ;
      drive_en <= active_next == WRITE;
      tck_en   <= active_next != OFF;
      ctle_en  <= active_next == READ;
      hundred  <= hundred_next;
      odt_code <= (active_next == READ && hundred_next) ? {1'b0, code_next[6:1]} : code_next;
    end

endmodule
