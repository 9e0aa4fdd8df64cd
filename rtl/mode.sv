// Mode of the pins: read (the PMOS legs terminate at E, the NMOS legs off, the CTLE on, the transmit clock on for
// the gate stream), write (the legs follow the data, the CTLE off, the transmit clock on) or off (every leg off,
// the transmit clock stopped); tck_en is high in read and write mode. A request waits in the MODE register until the
// sequencer lets it take effect (change: DONE or FAIL with no read in flight or on its way and no write burst busy),
// and a load or a RESTART puts the pins in read mode for the bring-up at once. The 100 ohm setting shifts the
// pull-up word right by one in read mode (the 1992 paper's Section III-B); write mode drives at E. Every pin control
// is a register, so none glitches on the edge that changes it.
// The turnaround. Every change but a HUNDRED alone takes effect with the serializer in reset and the read gate low:
// - out of read mode, stream falls first and no read is sent from then on; the transmit side parks the serializer
//   (ser_rst high, ts low, td 0xFF) within four TX_CLK edges, two clk periods at the exact 2:1 ratio; the change
//   waits PARK_CLOCKS clocks for that and for ser_rst through two clk registers, and takes effect only if they
//   read it high (so at least 5 clocks after stream fell);
// - into read or write mode from the others, it takes effect once ser_rst reads high through the two registers.
//   From write mode that is at least three clocks (48 UI) after the TX_CLK edge that parked the serializer, more
//   than the 16 UI asked: the burst's end, a toggle on that same edge, passes two clk registers before BUSY falls,
//   and the change comes on the edge after. The postamble's last bit leaves the serializer's output about 6.7 UI
//   after that edge (its OUT lags its TX_CLK edge by about 6.7 UI, plus the period's 8), so the ODT comes on some
//   41 UI after it;
// - into read mode, stream rises with odt_en; the transmit side starts the gate stream (ser_rst low, td 0xFF, the
//   gate shut) on its third or fourth TX_CLK edge, and reads_open rises on the third or fourth clk edge after the
//   change while TX_CLK runs, so a read is taken from the fifth edge on at the latest. The controller's reads
//   before it are refused (not sent, flagged); the sequencer's LOAD waits for it.
// A RESTART cuts a write burst and puts the pins in read mode at once, the serializer in the middle of the burst.
module mode (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] requested,        // 0 off, 1 read, 2 write
  input  logic       hundred_requested,
  input  logic       change,
  input  logic       bring_up,
  input  logic [6:0] code_next,        // the held word E as it will be after this edge
  input  logic       ser_rst,          // TX_CLK register: the serializer in reset
  input  logic       streaming,        // TX_CLK register: its last edge launched a gate-stream period
  output logic       odt_en,
  output logic       drive_en,
  output logic       tck_en,
  output logic       ctle_en,
  output logic       hundred,
  output logic [6:0] odt_code,
  output logic [1:0] active,
  output logic       pending,
  output logic       stream,           // to the transmit side: the gate stream takes the serializer
  output logic       reads_open        // read mode, not being left, the stream seen running
);

  localparam logic [1:0] OFF = 2'd0, READ = 2'd1, WRITE = 2'd2;
  localparam logic [6:0] CODE_RESET = 7'd65;   // the hold register's reset word
  localparam logic [2:0] PARK_CLOCKS = 3'd4;   // stream's fall to ser_rst high, 2 clocks, and its synchroniser

  logic [1:0] parked_sync, stream_sync;
  logic       leaving;
  logic [2:0] park_count;

  assign active     = odt_en ? READ : (drive_en ? WRITE : OFF);
  assign pending    = requested != active || (hundred_requested != hundred);
  assign reads_open = stream && stream_sync[1];

  wire parked        = parked_sync[1];
  wire stays_read    = active == READ && requested == READ;   // HUNDRED alone: the stream runs on
  wire begin_leaving = change && pending && active == READ && requested != READ && !leaving && !bring_up;
  wire park_done     = leaving && park_count == PARK_CLOCKS && parked;
  wire take          = bring_up || park_done || (change && pending && (stays_read || (active != READ && parked)));
  wire leaving_next  = !take && (leaving || begin_leaving);
  wire [1:0] active_next  = bring_up ? READ : (take ? requested : active);
  wire       hundred_next = take ? hundred_requested : hundred;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      odt_en      <= 1'b1;
      drive_en    <= 1'b0;
      tck_en      <= 1'b1;
      ctle_en     <= 1'b1;
      hundred     <= 1'b0;
      odt_code    <= CODE_RESET;
      stream      <= 1'b1;
      leaving     <= 1'b0;
      park_count  <= 3'd0;
      parked_sync <= 2'b00;
      stream_sync <= 2'b00;
    end else begin
      odt_en      <= active_next == READ;
      drive_en    <= active_next == WRITE;
      tck_en      <= active_next != OFF;
      ctle_en     <= active_next == READ;
      hundred     <= hundred_next;
      odt_code    <= (active_next == READ && hundred_next) ? {1'b0, code_next[6:1]} : code_next;
      stream      <= active_next == READ && !leaving_next;
      leaving     <= leaving_next;
      park_count  <= !leaving ? 3'd0 : (park_count == PARK_CLOCKS ? park_count : park_count + 3'd1);
      parked_sync <= {parked_sync[0], ser_rst};
      stream_sync <= {stream_sync[0], streaming};
    end

endmodule
