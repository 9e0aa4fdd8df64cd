# munodt datasheet

munodt is the read-data receiver slice for one DQ pin and its forwarded DQS pair of a memory controller's DRAM
interface, designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. It receives 12 Gb/s NRZ on a
single-ended DQ with a 6 GHz differential DQS whose two edges clock a half-rate receiver, terminates all three pins
with a calibrated PMOS-array termination, equalises with a CTLE, decides with two StrongARM slicers, delays the
strobe by a code-compensated delay, demultiplexes to eight bits at 1.5 GHz, and calibrates, trains and checks
itself with its own logic. It is a pre-layout design: every figure below is from the schematic netlists with
estimated wire loads, or from the model, and says which.

```
 DQ pad ---+-- odt_array (u=4) to VDD
           +-- ctle (against VREF) --+--> slicer_e (CLK_E) --+
                                     +--> slicer_o (CLK_O) --+--> demux 1:8 --> D[7:0], RX_CLK --> logic
 DQS_T/DQS_C pads -- odt_array (u=4) each
           +-- dqs_amp (read gate) --> code cell on the held code --> CLK_E, CLK_O
 RCAL pin -- replica odt_array (u=1) -- 200 ohm off chip;  cal_cmp (replica node against VDD/2) --> logic
```

## Pins

### Receiver (`munodt_rx`, transistor level)

| Pin | Direction | Function |
|---|---|---|
| DQ | in | data pad, terminated to VDD by a 50 ohm array |
| DQS_T, DQS_C | in | forwarded strobe pair, each terminated to VDD by a 50 ohm array |
| VREF | in | data reference, 0.50 V, from the controller |
| RCAL | in/out | the replica's pad: an external 200 ohm resistor to ground |
| VDD, VSS | supply | 0.7 V +-5 % |
| C0..C6 | in | held code E (0 to 127 replica fins) to the three pin arrays and the strobe's code cells; C0 is the half-LSB leg |
| R1..R6 | in | the replica's undithered count during calibration |
| ODT_EN, REP_EN, CTLE_EN | in | enables of the pin arrays, the replica (off after hold) and the CTLE |
| GATE | in | read gate: low rests both slicer clocks high and the DQS receiver's outputs low |
| RST | in | holds the demux's dividers and the receive-clock logic in reset during a code load |
| D0..D7, RX_CLK | out | eight bits in time order b0..b7, valid at the rising edge of RX_CLK (1.5 GHz) |

### Logic (`munodt_logic`, SystemVerilog)

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 750 MHz controller clock; active-low asynchronous reset, released synchronously |
| rx_clk, d[7:0] | in | from the receiver |
| cmp_out / cmp_clk | in / out | the calibration comparator's decision and its clock, one decision per four `clk` |
| cal_en, rep_count[5:0] | out | replica and comparator on; the replica's count |
| code[6:0], read_gate, rx_rst | out | held code E, read gate and receive-clock reset to the receiver |
| word[15:0], word_valid, pattern | out | aligned 16-bit words at `clk`; the checker's pattern flag |
| settled, left, done, fail | out | status of calibration and training |
| reg_addr, reg_wdata, reg_we, reg_rdata | in / out | 16-bit register port (the register map is in the README) |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.7 V +-5 % (0.665 V at the slow corners, 0.735 V at the fast ones) |
| Temperature | 0 to 100 C |
| Process | ASAP7 tt, ss, ff; on-die R x1.15 / x0.85 and C x1.10 / x0.90 at ss / ff |
| Wire load | 0.15 fF on every net (estimate; doubled on the CTLE output, slicers and strobe path in the wire-load report) |
| Mismatch | threshold offset sigma 15 mV / sqrt(fins) on every device (offset bench) |
| Data | 12 Gb/s NRZ, POD levels from a 40 ohm driver with 20 ps edges, through the project's own 50 ohm stripline of 9.0 dB at 6 GHz with 200 fF pads at each end; no compliance with a standard is claimed |
| Strobe | 6 GHz differential, edge-aligned with DQ at the driver |
| Reference | RCAL 200 ohm, VREF 0.50 V |

TBD_RESULTS

## Design note: what changed from 1992, and why

The termination follows the digitally adjustable resistor of Gabara and Knauer ("Digitally Adjustable Resistors in
CMOS for High-Performance Applications", IEEE Journal of Solid-State Circuits, August 1992): a binary-weighted
transistor array whose width an up/down counter sets against an external resistor, a sequencer that detects when
the counter alternates and latches one of its two values into a hold register, a half-weight "funny bit" against the
comparator's dead band, and the remark that the same control word can make a constant delay line. Five things
changed.

**1. Fin-quantised weights.** In 1992 the array's legs were binary-weighted widths in micrometres (11 um a step in
the paper's 0.9 um process). On a FinFET kit width comes in whole fins, so each leg is a whole number of fins: leg k of
an array holds u x 2^k fins of PMOS and a series resistor of 10 kohm / (u x 2^k), and the held code E counts replica
fins, 0 to 127. The pin arrays are the replica scaled by u = 4 in fin count, so replica and pins match by a ratio of
integers, not by drawn widths; the series resistor keeps each PMOS in triode at the low level (design review R6),
which the 1992 driver, switching rail to rail, did not need. The figure: TBD_FIG1.

**2. The scaled reference leg.** The paper notes that its reference arrays burned most of its 75 mW, and that scaling
them by 10 against a 500 ohm resistor would cut that to 21 mW. Here the replica is a quarter of a pin array (u = 1)
against 200 ohm, four times the 50 ohm target, and it is switched off with its comparator and divider after hold,
so it draws nothing while the lane runs. The figure: TBD_FIG2.

**3. The StrongARM comparator.** In 1992 a differential amplifier and a flip-flop, clocked by a 40 ns ring oscillator,
could not resolve less than about 1 mV in a period, so the loop could stall in a 0011 pattern; the half-weight "funny
bit" was added to shift the replica by half a step out of it. Here the comparator is a clocked StrongARM whose latch
regenerates within a small part of its 5.33 ns decision period (one decision per four 750 MHz clocks), with an input
pair of at least 128 fins so that its offset stays inside the termination's budget (design review R3). The half-LSB
leg stays, but as resolution: the loop runs on the undithered count, and the held word is 2n+1 when the count
alternates between n and n+1, which puts the half-fin leg into the step (R2). The figure: TBD_FIG3.

**4. One-clock detection of the alternating state.** The paper's sequencer took one clock to detect the alternating
sequence but two to see that it had ended, which it names as doubling the array's error, and proposes taps on the
ring oscillator. Here the loop is settled while its last four decisions keep the count within {n, n+1}, never at
count 0 or 63 (S2), and while settled the first decision that repeats the previous direction raises `left` in the
next clock (V1); `left` re-opens settling and the held word stays. The figure: TBD_FIG4.

**5. The code reused for a constant strobe delay.** The paper proposes adjustable delay lines from inverters whose
drive the control word sets. Here every stage from the DQS amplifier to the slicers' clock pins that the code can
serve is a code cell: an inverter whose pull-up and pull-down are arrays on the held code E, each leg copying the
termination leg's series resistance, so that its drive, and with it its delay into a fixed load, is held over process,
supply and temperature as the termination's resistance is. The DQS amplifier's converter and read gate stay fixed
stages (a code cell trips near its legs' balance, and has no gate input, R8), sized so that they carry little of the
delay (V4). The figure: TBD_FIG5.
