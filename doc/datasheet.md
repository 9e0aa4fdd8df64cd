# munodt datasheet

munodt is the read-data receiver slice for one DQ pin and its forwarded DQS pair of a memory controller's DRAM
interface, designed at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. It receives read bursts of 12
Gb/s NRZ on a single-ended DQ with a 6 GHz differential DQS whose two edges clock a half-rate receiver, at a DRAM's
own burst timing (pins released between bursts, one static and one toggling preamble cycle, a half-cycle or 1.5-cycle
postamble). It terminates all three pins with a calibrated PMOS-array termination, equalises with a CTLE, decides with
two StrongARM slicers, delays the strobe by a code-compensated delay whose DQS receiver is biased for the whole of
read mode and gated at its output alone, holds each slicer's decisions in a ring of eight static latches, and
calibrates, trains and checks itself with its own logic, which reads the sixteen latches in TX_CLK and times the read
gate in one-UI steps through a serializer and a `read_gate` cell. Each pin's termination array is also the pull-up of
a series-terminated write driver, whose NMOS pull-down array the logic calibrates against it; the pins have read,
write and off modes and a 100 ohm termination setting. The write path writes 12 Gb/s PRBS7 through those drivers: a
transmit clock receiver on the controller's 6 GHz clock, an 8:1 serializer with a post-cursor slice on DQ, and a DQS
write strobe delayed by code cells on the held word, fed by the logic's write bursts. One pin netlist
(`spice/munodt.spice`) serves both directions: each driver slice's mode gate terminates it in read mode and passes the
serializer's bits in write mode, and the one serializer carries the write data or, in read mode, the read gate's
stream; a turnaround bench runs a write burst, the mode change and a read burst on it. It is a pre-layout design:
every figure below is from the schematic netlists with estimated wire loads, or from the model, and says which.

```
 pin_drivers (one set, both directions); each slice's UP, DN from its mode gate tx_gate(D, EN = WR_EN, TERM = ODT_EN):
   read: UP high, DN low (the PMOS legs terminate at U); write: UP = D, DN = not D; off: both low
 DQ pad ---+-- driver u=3 (D = OUT) + driver u=1 (D = OUT_POST_B): odt_array to VDD on U, nmos_array to VSS on F
           +-- ctle (against VREF) --+--> slicer_e (CLK_E) --+--> demux: a ring of 8 static latches a slicer,
                                     +--> slicer_o (CLK_O) --+    each on a Johnson counter of its own clock
                                                                  --> E0..E7, O0..O7 --> logic, read in TX_CLK
 DQS_T/DQS_C pads -- driver u=4 each (D = DQS_D through dqs_split: T inverted, C as is)   RST <-- rx_rst
           +-- dqs_amp (ON = CTLE_EN: biased in read mode; EN = GATE: output stage only)
                 --> code cells on the held code --> CLK_E (rests low), CLK_O (rests high)
 tx_path: TD[7:0], TS, SER_RST @ TX_CLK --> ser 8:1 (TCK_T/TCK_C --> tck_amp) --> OUT, OUT_POST_B
            write mode: the data; read mode: the read gate's stream, inverted --> read_gate (MODE = ODT_EN) --> GATE
            DQS --> write_strobe (3 code cells on E) --> DQS_D
 RCAL pin -- replica odt_array (u=1) -- 200 ohm off chip
 pull-down node -- replica odt_array (u=1, the pull-up's word) over replica nmos_array (u=1, the count)
 cal_cmp (RCAL or the pull-down node, against VDD/2) --> logic
```

## Pins

### Pin slice (`munodt`, transistor level)

`spice/munodt.spice` is the pin slice's top, one DQ pin and its DQS pair in both directions (1,252 BSIM-CMG
instances): the receive side with both calibration loops' analog parts (`munodt_rx`: `rx_path`, the replicas and
the comparator), the transmit path with the read gate (`tx_path`: `tck_amp`, `ser`, `read_gate`, `write_strobe`) and
the pins' shared drivers behind their mode gates (`pin_drivers`: DQ main u = 3 and post u = 1, DQS_T and DQS_C u = 4
each, four `tx_gate`s and a `dqs_split`). One serializer serves both directions: the data in write mode, the read
gate's stream in read mode.

| Pin | Direction | Function |
|---|---|---|
| DQ | in/out | data pad: terminated to VDD by its slices' pull-ups (50 ohm) in read mode, driven from 50 ohm in write mode |
| DQS_T, DQS_C | in/out | strobe pair, each terminated to VDD (50 ohm) in read mode, driven in write mode (DQS_T parks low, DQS_C high) |
| TCK_T, TCK_C | in | the controller's 6 GHz transmit clock pair (read and write mode) |
| VREF | in | data reference, 0.50 V, from the controller |
| RCAL | in/out | the replica's pad: an external 200 ohm resistor to ground |
| VDD, VSS | supply | 0.7 V +-5 % |
| C0..C6 | in | held code E (0 to 127 replica fins) to the code cells (receive strobe and write strobe); C0 is the half-LSB leg |
| U0..U6 | in | the pins' pull-up word (`odt_code`: E, or E >> 1 at the 100 ohm setting in read mode) |
| F0..F6 | in | the pins' pull-down word F (`drive_code`), held |
| R1..R6, REP_EN | in | the replica's undithered count during calibration; the replica and the comparator on |
| PR0..PR6, PC1..PC6, PD_EN, CMP_SEL, CMP_CLK | in | the pull-down loop: the second PMOS replica's word, the NMOS replica's count, the pair on, the comparator's node (RCAL low, the pull-down node high), its clock |
| ODT_EN | in | read mode (`odt_en`): every slice's mode gate in termination (TERM: UP high, DN low, whatever EN), and the read gate's MODE |
| WR_EN | in | write mode (`drive_en`): the mode gates pass the serializer's outputs (UP = D, DN = not D); with ODT_EN also high the slices still terminate |
| CTLE_EN | in | the CTLE and the DQS receiver's bias (its ON), high through read mode |
| TCK_EN | in | the transmit clock receiver and dividers on, read and write mode (`tck_en`) |
| SER_RST, TS, TD0..TD7 | in | the serializer's reset, DQS toggle and word, registers on TX_CLK: the data in write mode, the read gate's stream (inverted, TS and SER_RST low) in read mode |
| RX_RST | in | the demux's reset (`rx_rst`): high holds both Johnson counters in state 0 statically; after it falls, the decision of the k-th rising CLK_E edge lands in E_(k mod 8) and that of the k-th rising CLK_O edge in O_(k mod 8) |
| E0..E7, O0..O7 | out | the sixteen static latches, E the even slicer's, O the odd one's; bit b_i of a burst lands in side i mod 2, slot ((i div 2) + 1) mod 8; held with the clocks at rest |
| TX_CLK | out | 1.5 GHz from the serializer's dividers, to the logic's transmit side |
| CMP_OUT | out | the calibration comparator's decision |

Inside, GATE (the DQS receiver's EN) is the read gate's GATE_T: high passes the strobe; low rests CLK_E low and
CLK_O high, the state of a static DQS, acting on the receiver's output stage alone.

### Logic (`munodt_logic`, SystemVerilog)

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | 750 MHz controller clock; active-low asynchronous reset, released synchronously |
| e[7:0], o[7:0] | in | the demux's latches, read on the rising tx_clk on the read-out's schedule (a scheduled capture, not a synchroniser) |
| cmp_out / cmp_clk | in / out | the calibration comparator's decision and its clock, one decision per four `clk` |
| cal_en, rep_count[5:0] | out | replica and comparator on; the replica's count |
| cmp_sel, pd_en, pd_ref[6:0], pd_count[5:0] | out | the comparator's node; the pull-down pair on; the second PMOS replica's word; the NMOS replica's count |
| code[6:0], rx_rst | out | held code E; the demux's reset, a register on the rising tx_clk, low from the period before a read's gate stream to the period after its last sample |
| drive_code[6:0], odt_code[6:0] | out | held pull-down word F; the pins' pull-up word (E, or E >> 1 at the 100 ohm setting in read mode) |
| odt_en, drive_en, ctle_en | out | read mode (legs terminate); write mode (legs follow the data); CTLE on and DQS receiver biased (read mode only) |
| read_command, dram_read | in / out | one `clk` pulse a read burst, taken in DONE and read mode once the gate stream runs (any other refused and flagged in MODE); one `clk` pulse a read sent to the DRAM (the controller's, and the sequencer's training and check reads) |
| word[15:0], word_valid, pattern | out | each burst's 16-bit words at `clk`, bit 0 first; the pattern that reads carry (low the gate's training word, high from CHECK on PRBS7) |
| settled, left, done, fail | out | status of calibration and training |
| reg_addr[4:0], reg_wdata, reg_we, reg_rdata | in / out | 16-bit register port (the register map is in the README) |
| tck_en | out | read and write mode: the transmit clock receiver and dividers on (the serializers' EN) |
| tx_clk | in | TX_CLK, 1.5 GHz from the serializer, exactly 2:1 with `clk`, any phase; runs while tck_en is high |
| td[7:0], ts, ser_rst | out | to the serializer, registers on the rising tx_clk. Write mode: a period's eight bits (td[0] first), the DQS toggle enable, the serializer's reset (high between write bursts). Read mode: td the gate stream inverted (low in a UI in which the gate is open), ts and ser_rst low |
| write_command, wdata[15:0], wvalid / wready | in / out | one `clk` pulse a write burst; the controller's words, one a `clk` edge with wvalid and wready high |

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

## Results

Every figure in this section is from one run: `.ci/run` (`make test`) on a clean clone of commit `132b70e` with an
empty HOME, on 8 cores (2573 s, 283.3 CPU-minutes), unless a line names another run; the rows of the ODT, the
driver, the offsets and the calibration read the same as in the earlier clean-clone runs of `012aabb`, `d225c05`
and `0ef5e92`, since the read bursts changed none of their blocks. "Schematic" means the xschem netlists with
0.15 fF of wire load on every net, simulated in ngspice with the kit's BSIM-CMG models; "model" means the Python
model whose parameters come from block simulations at the same corner. The held codes are the ones that the logic
(RTL in Icarus) held on each corner's transistor replica sweep, with the calibration comparator's offset and noise
from its own block simulation.

| Figure | Source | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| PRBS7 bits compared in two read bursts, errors | schematic | at least 254, 0 | 256, 0 | 256, 0 | 256, 0 | 256, 0 | 256, 0 |
| Bursts; DQS toggling preamble cycles; DQS crossings after the last bit's | schematic | at least 2; at most 1; at most 1 | 2; 1; 0 | 2; 1; 0 | 2; 1; 0 | 2; 1; 0 | 2; 1; 0 |
| Evaluate edges a burst at CLK_E, CLK_O; in the gaps | schematic | equal; 0 | 65, 65; 0 | 65, 65; 0 | 65, 65; 0 | 65, 65; 0 | 65, 65; 0 |
| First data bit's clock against a mid-burst bit's, each against its DRAM edge (ps) | schematic | at most 1 | 0.48 | 0.79 | 0.55 | 0.62 | 0.95 |
| Same, against the DQS crossing at the IP's pads (ps) | schematic |  | 2.49 | 3.20 | 2.99 | 2.18 | 1.64 |
| GATE (passing positions); training time (ns) | logic on the model | ; at most 1000 | 24 (23 to 26); 560 | 24 (23 to 26); 560 | 24 (23 to 26); 560 | 24 (23 to 26); 560 | 24 (23 to 26); 560 |
| Gate opening after the static cycle's start, at the IP's pads (UI) | schematic |  | 0.51 | 0.48 | 0.47 | 0.53 | 0.52 |
| Gate timing: LATENCY (UI); residual d (ps); step (ps) | schematic | 7; within 25; 75.3 to 91.3 | 7; -9.6 to -7.7; 82.3 to 84.3 | 7; -11.6 to -9.6; 82.1 to 84.4 | 7; -12.0 to -9.3; 82.0 to 84.6 | 7; -8.0 to -6.2; 82.3 to 84.4 | 7; -8.4 to -6.2; 82.3 to 84.4 |
| Demux: bits, errors; a burst's last bits after 1 us parked, errors | schematic | 0; 0 | 144, 0; 16, 0 | 144, 0; 16, 0 | 144, 0; 16, 0 | 144, 0; 16, 0 | 144, 0; 16, 0 |
| Eye height at the slicer input, at the eye centre (mV) | schematic | at least 60 at ss | 109.7 | 130.8 | 124.4 | 156.0 | 151.4 |
| Eye height at the sampling instant, worse slicer (mV) | schematic | at least 60 at ss | 109.0 | 89.6 | 84.5 | 112.7 | 106.8 |
| Same, slicer E; slicer O (mV) | schematic |  | 109.0; 111.8 | 89.6; 90.9 | 84.5; 86.1 | 126.3; 112.7 | 106.8; 109.8 |
| Eye height over the same bits and instants (mV) | model |  | 114.9 | 129.8 | 122.5 | 153.6 | 150.0 |
| Model against transistors, eye height (%) | model against schematic | at most 20 | 4.8 | 0.8 | 1.5 | 1.5 | 0.9 |
| Kickback dip at the sampling instant (mV) | schematic |  | 25.2 | 21.9 | 18.7 | 21.9 | 24.5 |
| Eye width at the slicer input (UI) | schematic | at least 0.40 at ss | 0.903 | 0.827 | 0.836 | 0.911 | 0.881 |
| Read-out: latch final to the logic's TX_CLK sample, and sample to the latch's reopening (ps) | schematic |  | 162, 225 | 145, 313 | 142, 318 | 174, 139 | 170, 141 |
| Slicer clocks, lowest and highest (V) | schematic |  | -0.13, 0.80 | -0.10, 0.74 | -0.08, 0.72 | -0.17, 0.86 | -0.14, 0.84 |
| Sampling point from the eye centre (ps) | schematic | at most 8 (stretch 4) | 0.7 | 6.3 | 5.5 | 5.0 | 4.8 |
| Same, signed (+: the eye centre after the sampling instant) | schematic |  | +0.7 | -6.3 | -5.5 | +5.0 | +4.8 |
| Pad to slicer clock, strobe path (ps) | schematic |  | 22.8 | 29.2 | 30.8 | 18.2 | 21.2 |
| Pad to slicer input, data path (ps) | schematic |  | -17.6 | -15.0 | -14.3 | -20.0 | -17.9 |
| Slicer aperture t_ap (ps) | schematic |  | 3.4 | 4.4 | 4.1 | 3.1 | 2.8 |
| Horizontal opening at 1e-12, estimate (UI) | model | at least 0.14 at ss (stretch 0.24) | 0.671 | 0.593 | 0.596 | 0.691 | 0.675 |
| PRBS7 long run, bits and errors | model | | 10^6, 0 | 10^6, 0 | 10^6, 0 | 10^6, 0 | 10^6, 0 |
| CTLE output noise assumed (mV rms) | schematic (.noise) |  | 1.68 | 1.65 | 1.85 | 1.59 | 1.77 |
| Calibration, reset to both held words (ns) | logic on the model | at most 1000 | 104.6 | 173.9 | 216.6 | 99.2 | 99.2 |
| Held words E, F (replica fins) | logic on the schematic replicas | | 87, 61 | 105, 75 | 113, 83 | 71, 47 | 75, 51 |
| ODT on DQ, DQS_T, DQS_C (ohm) | schematic | 45 to 55 | 50.4 | 49.8 | 50.6 | 49.7 | 49.9 |
| ODT large-signal R, 0.30 V to VDD, worst from R(VDD/2) | schematic | within 15 % | -5.8 % | -7.1 % | -8.2 % | -4.3 % | -5.4 % |
| ODT on DQ at the 100 ohm setting (ohm) | schematic | 90 to 110 | 101.9 | 100.5 | 102.1 | 100.7 | 101.4 |
| Driver pull-down on DQ, DQS_T, DQS_C (ohm) | schematic | 45 to 55 | 49.8 | 50.1 | 50.3 | 50.3 | 50.6 |
| Driver pad edges, rise and fall into 50 ohm (ps) | schematic | 10 to 20 | 13.4, 13.1 | 14.8, 16.4 | 16.1, 17.4 | 11.9, 10.7 | 12.9, 11.3 |
| Capacitance of the off driver on a pad (fF) | schematic (ac) | | 29.2 | 22.4 | 24.9 | 36.5 | 37.2 |
| Calibration comparator offset at the corner, nominal devices (mV) | schematic | | +0.10 | -0.10 | -0.29 | +0.29 | +0.29 |
| Calibration comparator noise (mV rms) | schematic (.noise) | | 0.33 | 0.31 | 0.42 | 0.30 | 0.41 |
| CTLE and slicer offset, abs(mean) + 3 sigma (mV) | schematic, 40 seeds | at most 20 | 14.9 | 13.9 | 14.5 | 15.8 | 13.7 |
| Calibration comparator offset, abs(mean) + 3 sigma (mV) | schematic, 40 seeds | at most 8 | 3.79 | 3.88 | 4.37 | 4.06 | 4.37 |
| Strobe path and CTLE delay per mV of a VDD step (ps/mV) | schematic | within 0.10 either way | -0.052 | | | | |
| Energy (pJ/bit) | schematic | at most 1.2 at tt | 0.799 | 0.704 | 0.708 | 0.918 | 0.935 |
| Lane's CPU time, whole bench (s) |  |  | 622 | 639 | 630 | 649 | 598 |

The eye height at the sampling instant is read at each slicer's own sampling instant (its CLK 50 % rising crossing
plus the aperture), twice the smallest signed trace there, for the worse slicer, its own kickback dip included; the
eye height of the row before it is read at the eye centre, 4.8 to 6.3 ps from the instant at the corners other than
tt. At the slow corners the slicers sample 5.5 to 6.3 ps after the eye centre, on their own kickback dip, so the
eye there is 89.6 and 84.5 mV against 130.8 and 124.4 at the centre; at tt, where the instant and the centre
coincide, the two heights agree within 0.7 mV.

The lane's 256 bits on transistors show only that the eye is open at each corner; a short run proves no low error
rate. The horizontal opening at 1e-12 is a model estimate: 1 ps rms of random jitter on data and on strobe, Gaussian,
the CTLE's output noise from `.noise`, over the bit-by-bit eye of the compared bits, with no slicer offset. The long
run makes 10^6 decisions on those bits with seeded jitter and noise. The signed sampling offset is + where the eye
centre comes after the sampling instant (the slicers sample early). The data path's delay is timed from the DQ pad
to the slicer input by how well each one's sign agrees with the sent bits; the CTLE's peaking makes its output lead
the pad, hence the negative figure.

### Energy per bit at tt, by block

The lane at tt saves the channel current of every device and resistor with a terminal on VDD, block by block; over a
run the capacitors' currents average out, so each block's sum is the current that it draws from VDD (`energy_*`
figures of the `lane` bench, CI run of `485d46c`). The blocks' sum lies within 1.0 % of the supply's own current at tt.

| Block | pJ/bit | mW at 12 Gb/s |
|---|---|---|
| ODT, DQ (main and post slices) | 0.221 | 2.65 |
| ODT, DQS_T | 0.224 | 2.69 |
| ODT, DQS_C | 0.223 | 2.68 |
| Mode gates (four, and the DQS split) | 0.00001 | 0.0002 |
| CTLE | 0.054 | 0.64 |
| Strobe path (DQS receiver and code cells) | 0.066 | 0.80 |
| Slicers (both) | 0.009 | 0.11 |
| Demux | 0.003 | 0.03 |
| Gate timing (transmit clock receiver, serializer, read gate) | 0.006 | 0.08 |
| Sum of the blocks | 0.807 | 9.68 |
| The supply's own current | 0.799 | 9.58 |

The terminations take most of the energy: each pin array is a 50 ohm pull-up to VDD that the 40 ohm driver pulls
down for every low bit, and one of the DQS pair is always low. The replica and the calibration comparator are off
after hold and are left out of the lane (their leakage was 0.00003 pJ/bit). The static demux (294 devices) draws
0.003 pJ/bit; its dynamic forerunner of 220 devices drew 0.002, and the one of 644 before it 0.011. The energy is
counted over the bursts' compared bits; between bursts the released pins sit at VDD and the terminations draw nothing.

### Offset

The `offset` bench draws a threshold offset (`delvtrand`) on every device, normal with sigma = 15 mV / sqrt(fins),
for seeds 1 to 40, and finds each seed's flip point by bisection, all seeds as parallel instances of one deck. The
CTLE and slicer offset is the CTLE input difference at the slicer's flip, referred to the slicer input by the
nominal CTLE's DC gain at the corner; the calibration comparator's is its input at the flip, less VDD/2, so the
divider's own error is in it. A unit test checks the search against a planted offset with a known answer. No trim.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CTLE and slicer: mean (mV) | -0.15 | -0.16 | -0.07 | -0.09 | -0.14 |
| CTLE and slicer: sigma (mV) | 4.92 | 4.59 | 4.82 | 5.22 | 4.52 |
| CTLE and slicer: abs(mean) + 3 sigma (mV, limit 20) | 14.90 | 13.94 | 14.53 | 15.75 | 13.71 |
| CTLE DC gain that refers it to the slicer input (V/V) | 0.569 | 0.535 | 0.515 | 0.623 | 0.593 |
| Calibration comparator, through its input switch: mean (mV) | +0.04 | -0.15 | -0.40 | +0.32 | +0.34 |
| Calibration comparator: sigma (mV) | 1.25 | 1.24 | 1.33 | 1.25 | 1.34 |
| Calibration comparator: abs(mean) + 3 sigma (mV, limit 8) | 3.79 | 3.88 | 4.37 | 4.06 | 4.37 |
| ODT at the comparator's mean - 3 sigma (ohm, model) | 51.56 | 50.73 | 51.49 | 51.10 | 51.29 |
| ODT at the comparator's mean + 3 sigma (ohm, model) | 49.24 | 48.84 | 48.85 | 48.30 | 48.63 |
| Pull-down at the comparator's mean - 3 sigma (ohm, model) | 51.24 | 50.10 | 50.26 | 50.32 | 50.63 |
| Pull-down at the comparator's mean + 3 sigma (ohm, model) | 49.79 | 50.10 | 49.31 | 48.49 | 48.95 |
| Seeds | 40 | 40 | 40 | 40 | 40 |

The largest share of the CTLE and slicer offset is the StrongARM's latch NMOS pair (about 3.1 mV sigma at tt, by a
least-squares fit of the seeds' offsets on the pairs' threshold differences), then its input pair (2.4 mV) and the
CTLE's tails (1.9 mV). The comparator's offset is almost all its 256-fin input pair. The ODT figures at the
comparator's mean +- 3 sigma are the model's: the transistor replica sweeps, the RTL held at that offset, and the pin
arrays at those words. The pull-down moves about half as far as the termination, and not at all at ss_cold, since
the offset that moves E moves the pull-down node's threshold with it.

### Wire loads

On this kit nothing analog is drawn, so the layout's stand-in is the lane with the wire load on every net of the
CTLE, the two slicers and the strobe path doubled from 0.15 to 0.30 fF (`lane_wire2x`), the rest at 0.15 fF, and the
slicer's aperture measured again with the doubled load. Each column is the same corner, pattern and held code.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| PRBS7 bits, errors, 0.30 fF | 264, 0 | 264, 0 | 264, 0 | 264, 0 | 264, 0 |
| Eye width (UI), 0.15 fF | 0.897 | 0.817 | 0.825 | 0.926 | 0.897 |
| Eye width (UI), 0.30 fF (limit 0.40 at ss) | 0.897 | 0.817 | 0.826 | 0.926 | 0.897 |
| Sampling offset, signed (ps), 0.15 fF | +0.40 | -6.53 | -5.80 | +4.76 | +3.79 |
| Sampling offset, signed (ps), 0.30 fF (limit 8 either way) | -0.34 | -6.77 | -6.41 | +4.78 | +3.41 |
| Sampling offset, difference (ps) | -0.74 | -0.24 | -0.61 | +0.02 | -0.38 |
| Pad to slicer clock, difference (ps) | +0.18 | +0.33 | +0.39 | +0.03 | +0.11 |
| Pad to slicer input, difference (ps) | 0.00 | +0.20 | 0.00 | 0.00 | 0.00 |
| Eye height (mV), 0.15 fF and 0.30 fF | 108.3, 109.7 | 129.0, 128.8 | 123.5, 123.0 | 182.4, 183.4 | 150.1, 149.0 |
| Aperture (ps), 0.15 fF and 0.30 fF | 3.42, 3.74 | 4.39, 4.39 | 4.07, 4.39 | 3.09, 3.09 | 2.77, 3.09 |

Doubling the wire load moves little: 0.15 fF more on nets that carry tens of fF of device capacitance. The strobe
path gains 0.03 to 0.39 ps, so the sampling instant comes that much later; the data path's delay moves by 0.20 ps at
ss_cold and not elsewhere, and the eye width by 0.001 UI or less; the aperture moves by one step
of its search or none.

### Write driver and its calibration

Each pin's driver (`spice/driver.spice`) is the termination's PMOS array, whose enable becomes its pull-up data
input, and an NMOS array of the same structure: leg k has u x 2^k fins of code switch and a series resistor of
4 kohm / (u x 2^k), leg 0 is the half-LSB leg, and the legs meet on one shared data switch of u x 192 fins to VSS;
the pin is four slices (u = 4) of the u = 1 replica, every fin count and resistor scaled by u. One pre-driver of four
devices serves each array for the four slices. The driver adds 16 BSIM-CMG instances to each read pad (the NMOS
array 8, the pre-drivers 8), against the 40 allowed, so the lane's read path is 545 devices where it was 497. In read
mode the pull-up input is high and the pull-down input low; the pull-down then adds 22.4 to 37.2 fF to each pad at its
largest (F = 127, every code switch on, which the lane uses), 25.1 fF at F = 60 at tt (a run by hand, schematic).

The pull-down is calibrated against the pull-up, as in Section II-E of Gabara and Knauer: a second u = 1 PMOS
replica at the pull-up loop's word, its half-LSB leg driven, over a u = 1 NMOS replica on the pull-down loop's count,
on a node of its own; the one comparator is switched between RCAL and that node by matched switches. The pull-down
loop runs after the pull-up loop, with its direction inverted, and both held words load together (README, The
logic). The `odt` bench sweeps the NMOS replica on transistors at the held E, runs the RTL in Icarus on both
sweeps, and measures the pins at E and F:

| Figure | Source | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Held words E, F (replica fins) | logic on the schematic replicas | | 87, 61 | 105, 75 | 113, 83 | 71, 47 | 75, 51 |
| Pull-down on DQ, DQS_T, DQS_C at pad = VDD/2 (ohm) | schematic | 45 to 55 | 49.8 | 50.1 | 50.3 | 50.3 | 50.6 |
| Pull-down large-signal R, 5 mV to VDD/2, worst from R(VDD/2) | schematic | | -13.3 % | -16.0 % | -14.6 % | -11.1 % | -10.0 % |
| Pull-down replica pair's NMOS at F's count (ohm) | schematic | | 202.1 | 203.4 | 202.9 | 206.0 | 206.5 |
| ODT on DQ at the 100 ohm setting, E >> 1 (ohm) | schematic | 90 to 110 | 101.9 | 100.5 | 102.1 | 100.7 | 101.4 |
| Reset to the load of E and F (ns) | logic on the schematic replicas | at most 1000 | 104.6 | 173.9 | 216.6 | 99.2 | 99.2 |
| Pad edges, rise and fall, 20 to 80 % (ps) | schematic | 10 to 20 | 13.4, 13.1 | 14.8, 16.4 | 16.1, 17.4 | 11.9, 10.7 | 12.9, 11.3 |
| Both arrays' gates past 30 % together, at most, an edge (ps) | schematic | | 0.84 | 2.68 | 0.32 | 1.03 | 0.02 |
| Capacitance that the off driver adds to a pad, F = 127 (fF) | schematic (ac) | | 29.2 | 22.4 | 24.9 | 36.5 | 37.2 |

The pull-down is measured with the pull-up off and the pad held at VDD/2; its linearity is the largest deviation
from that value over 5 mV to VDD/2. The edges are one pin's driver at E and F into the 200 fF bench pad and 50 ohm
to VDD/2, 20 to 80 %; the overlap is the time that both arrays' gates are past 30 % of their swing together, the
slvt threshold. A comparator offset cancels in F to first order: in the `offset` bench at tt (schematic), the termination moves from 51.56 to 49.24 ohm over the comparator's -3 to +3 sigma
offset, while the pull-down reads 51.24 and 49.79 ohm there, one step of its loop apart.

For the write lane the DQ pin's driver is two slices on the one pad, both at E and F: a main driver of u = 3 on the
bit and a post driver of u = 1 on the inverse of the bit one UI earlier (the serializer's OUT_POST_B, through a write
gate of its own), a post-cursor of one slice in four; the slices' conductances add, so the pin keeps its 50 ohm when
both agree. A run by hand at tt (schematic; E = 87, F = 60; the two drivers from logic-like sources through 100 ohm
into the 200 fF pad and 50 ohm to VDD/2; no deck committed): both up 527.8 mV (48.4 ohm), both down 166.7 mV (45.5
ohm), main up and post down 443.8 mV, main down and post up 255.2 mV. The opposed levels span 188.6 mV against the
full 361.1 mV (0.522 of it, the ideal 1/2) about a middle 2.3 mV above the full swing's. The main driver alone
switching gives edges of 12.0 ps (fall, 80 to 20 %) and 12.5 ps (rise, 20 to 80 %) between those levels; the post
driver alone 16.0 and 17.0 ps.

### Write gate

`tx_gate` (cells/tx_gate.sch; 14 BSIM-CMG instances before TERM, 26 with it: Mode gate, below) turns one data bit
and EN into the driver's UP = D and EN and DN = not D and EN: an inverter (true side) or an always-on pass gate (complement side), then a NOR with EN's
complement. Into the DRAM's 50 ohm to VDDQ the pad rises as soon as the pull-down lets go (DN falls; the termination
and the pull-up then lift it together) and falls only as the pull-down turns on over its pre-driver's slow ramp (Write
driver and its calibration), so with the NORs alike the DQ pad fell 1.3 to 10.2 ps later than it rose. The pin's
sizes delay the edges that D's rise makes: DN's fall through an NMOS of 4 fins (`down_fall`, was 8), UP's rise through
a series PMOS of 2 (`up_rise`, was 16), so that the pull-up turns on no earlier than the pull-down lets go. A weaker
series PMOS alone moved UP's rise 8 ps and the pad's rise 2 ps: the pull-up does not set that edge. The DQS gate
drives DQS_T and, crossed, DQS_C, so each of its edges is one pad's rise and the other's fall and no sizing of it
equalises both pads; it is the same cell at `up_rise=4 up_fall=5 down_rise=6 down_fall=6` (tx_path, the
write_strobe bench), which moves both differential crossings 1.3 to 2.5 ps later, about as much as the DQ pin's mean
delay, so that DQS stays at the DQ eye centre. Each DQS pad's own fall then comes 1.4 to 4.6 ps later against its rise
than before (write_strobe runs below, at the pads' middle levels: DQS_C 10.1 ps at tt, 19.8 at ss_hot).

Hand runs (ngspice, schematic, not a bench): a source through an 8-fin inverter into D of the DQ gate and of the
DQS gate (EN high), drivers of u = 4 at the held E and F, each pad 200 fF and 50 ohm to VDD; delays from D's 50 %
crossing to the pad's middle level, before (commit 077a0a6) and after (commit 82be9e0):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| DQ pad rise, fall delay, before (ps) | 35.6, 40.6 | 40.3, 49.7 | 43.5, 53.6 | 31.0, 32.6 | 33.5, 34.7 |
| DQ pad rise, fall delay, after (ps) | 39.5, 39.6 | 44.7, 48.7 | 48.4, 52.3 | 34.3, 31.7 | 37.2, 33.6 |
| DQ fall less rise, before, after (ps) | 5.0, 0.1 | 9.4, 4.0 | 10.2, 3.9 | 1.6, -2.6 | 1.3, -3.6 |
| DQ pad edges 20 to 80 %, rise, fall, after (ps) | 10.5, 15.2 | 11.5, 18.2 | 11.9, 21.1 | 9.6, 12.5 | 10.1, 13.7 |
| DQ arrays' gates past 30 % together, before, after (ps) | 0.5, -0.9 | 3.6, 0.7 | -0.3, -3.0 | 0.7, -0.1 | -0.2, -1.2 |
| DQS differential crossing after D's rise, fall, after (ps) | 42.8, 40.5 | 50.2, 47.5 | 53.8, 50.8 | 35.9, 34.1 | 38.5, 36.4 |

The skew that the gate must take out grows from 1.3 ps (ff_hot) to 10.2 ps (ss_hot), while a gate's delay moves by
about 30 % between those corners; the residue is -3.6 to +4.0 ps, balanced about zero, not the 2 ps aimed at. rvt,
lvt and sram flavours in the NORs tracked no better (hand runs). Other loads, same runs: into 50 ohm to VDD/2 (the
driver's edge bench) the pad falls earlier than it rises, by 4.1 to 6.0 ps before and 10.0 to 13.0 ps after, since
the pull-up then carries the rise; at the DRAM pad through the stripline (200 fF, 50 ohm to VDDQ, step responses
from the data source) the fall's middle crossing comes 12.4 to 25.0 ps after the rise's before and 6.9 to 19.5 ps
after. The write lane with these sizes is in Write lane below.

![DQ pad at ss_cold before and after, hand runs, schematic](plots/tx_gate_skew_ss_cold.png)

### Mode gate

`tx_gate` with TERM (26 BSIM-CMG instances) sets each driver slice's UP and DN from the pin's mode; the pin has four,
DQ main and post (DQ sizes) and DQS_T and DQS_C (DQS sizes, D from `dqs_split`: T inverted, C as is):

| Mode | TERM | EN | UP | DN |
|---|---|---|---|---|
| read | 1 | 0 | 1 (the PMOS legs terminate) | 0 |
| write | 0 | 1 | D | not D |
| off | 0 | 0 | 0 | 0 |
| both high | 1 | 1 | 1 | 0 (as read) |

D's path keeps its two stages: TERM enters the first, a NOR of D and TERM in place of the inverter. TERM also gates
DN twice: through its enable, NAND(EN, not TERM), so that DN rises three stages after TERM falls, after UP has fallen
(two); and in DN's NOR itself, so that DN falls one stage after TERM rises, before UP rises (two). In whichever order
the logic changes TERM and EN, the slice's two arrays are never driven on together.

The tx_gate bench (schematic; signoff sim at each corner, commit fd110b9) loads each gate with its slice's two
pre-drivers (u = 3, 1, 4, 4) and times the DQ main and both DQS gates against the gate before TERM (commit 4cc0b0c)
on the same loads and sources, D a 20 ps ramp (0 to 100 %) and the DQS pair's D through `dqs_split`. Mode table, from
operating points: all 64 entries (four gates, eight TERM, EN, D states, UP and DN) lie within 1 mV of their rails at
every corner. Mode changes, TERM and EN swapping both ways, together and each 20 ps ahead, with D low and high: UP
and DN of a gate are never above VDD/2 together (0 ps at every corner), and the lower of the two never exceeds 5.7
to 7.5 % of VDD over the corners. D's input load, by charge over D's rise: 2.66 fF at tt against 2.53 before TERM
(1.05 times at every corner). CPU time 22.0 to 28.6 s a corner.

Write mode, delay from the gate's D to its output (50 % to 50 %, ps), and in brackets what TERM added to it against
the gate before TERM:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| DQ main, D rise to UP rise | 11.38 (+0.39) | 13.03 (+0.41) | 14.27 (+0.47) | 9.73 (+0.36) | 10.76 (+0.42) |
| DQ main, D fall to UP fall | 5.42 (+0.14) | 6.48 (+0.17) | 6.56 (+0.18) | 4.60 (+0.16) | 4.59 (+0.14) |
| DQ main, D rise to DN fall | 10.04 (+0.24) | 11.08 (+0.28) | 11.90 (+0.28) | 8.96 (+0.20) | 9.74 (+0.17) |
| DQ main, D fall to DN rise | 5.89 (+0.63) | 6.98 (+0.65) | 7.04 (+0.75) | 5.06 (+0.59) | 5.04 (+0.67) |
| DQS_T, D rise to UP rise | 7.83 (+0.38) | 9.05 (+0.41) | 10.09 (+0.49) | 6.63 (+0.29) | 7.35 (+0.35) |
| DQS_T, D fall to UP fall | 5.79 (+0.27) | 6.78 (+0.35) | 7.33 (+0.39) | 4.95 (+0.24) | 5.30 (+0.26) |
| DQS_T, D rise to DN fall | 6.26 (+0.17) | 7.17 (+0.20) | 7.73 (+0.22) | 5.47 (+0.14) | 5.86 (+0.15) |
| DQS_T, D fall to DN rise | 7.22 (+0.58) | 8.28 (+0.63) | 9.13 (+0.74) | 6.16 (+0.46) | 6.77 (+0.55) |
| DQS_C, D rise to UP rise | 9.15 (+0.40) | 10.46 (+0.40) | 11.40 (+0.48) | 7.85 (+0.35) | 8.63 (+0.40) |
| DQS_C, D fall to UP fall | 6.81 (+0.18) | 7.95 (+0.22) | 8.21 (+0.24) | 5.88 (+0.18) | 6.04 (+0.18) |
| DQS_C, D rise to DN fall | 7.34 (+0.15) | 8.44 (+0.18) | 8.74 (+0.18) | 6.43 (+0.12) | 6.71 (+0.11) |
| DQS_C, D fall to DN rise | 8.95 (+0.62) | 9.91 (+0.67) | 10.54 (+0.76) | 8.02 (+0.58) | 8.50 (+0.64) |
| Largest added (row tx_gate_added_delay, at most 2.0) | 0.63 | 0.67 | 0.76 | 0.59 | 0.67 |

The UP edges' share comes from the NOR of D and TERM (its series PMOS and a larger data_b); DN's rise pays for the
series TERM PMOS in DN's NOR (32 fins, on the rail side), 0.63 ps at tt, where the gate of commit 4d27092, without
TERM in DN's NOR, added -0.02 ps (tx_gate bench at tt, schematic).

### Write strobe

The write DQS leaves its serializer as a 6 GHz square wave with DQ's edges, and must cross at the DRAM pad where the
DQ eye has its centre. That is half a UI (41.67 ps) after DQ's crossings at the IP pads and, past the channel, some
11 to 15 ps more: the DQ eye's centre at the DRAM pad lags the middle of its pad crossings, while DQS, whose edges
carry no ISI of their own, crosses on time. `write_strobe` (`spice/write_strobe.spice`, ports IN OUT C0..C6 VDD VSS)
is three code cells of u = 1 on the held word E in series and 20 fF on its output (scaled by cap_scale), 126
BSIM-CMG instances. Each cell drives the next cell's 254 fins of gate, the last the capacitor and the DQS write
gate, whose outputs reach the DQS_C pre-drivers directly and the DQS_T ones crossed, since three cells invert. The
held word keeps each leg's drive at the termination's over process, voltage and temperature; the cells still run
about 1 ps a cell faster at ss than at ff, and the capacitor, later at ss, takes some of that out. A first version
of two cells and 13 fF with 80 fins a side of gate load made 41.5 ps between the pads and put the strobe 10.8 and
14.6 ps early at the DRAM pad at tt and ss_cold (failure notes, Write lane).

The `write_strobe` bench (`benches/write_strobe.sp`, every corner, row `write_strobe_delay`) holds E and F as the
`odt` bench does, then drives a 6 GHz square wave from an ideal source through two serializer output stages alike
(10 fins a side). DQ: its stage, a write gate and one driver. DQS: its stage, `write_strobe`, the DQS write gate and
the DQS_C driver and, crossed, the DQS_T driver. Each driver (u = 4, at E and F) works into its own 200 fF pad and
50 ohm to VDD. The delay is each DQS crossing (DQS_T - DQS_C through 0 V) less the DQ pad's crossing of its mid
level in the same direction before it, over three whole periods after two that settle, the mean of rising and
falling. Figures from the clean-clone CI run of `d225c05` (schematic):

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Held word E | | 87 | 105 | 113 | 71 | 75 |
| DQS crossing after DQ's, mean (ps) | 49.5 to 57.5 | 52.64 | 52.27 | 52.70 | 53.21 | 54.67 |
| ... after DQ's rising, falling crossing (ps) | | 52.35, 52.94 | 53.89, 50.66 | 55.39, 50.02 | 51.44, 54.99 | 53.05, 56.30 |
| One code cell in the chain, mean (ps) | | 13.44 | 12.78 | 12.59 | 14.20 | 14.33 |
| Bench CPU time, held-word search included (s) | | 22.3 | 23.1 | 26.4 | 25.8 | 26.4 |

The five corners span 2.4 ps; in the write lane the DQS crossing sits -6.4 to +3.3 ps from the DQ eye centre at the
DRAM pad (Write lane). The bench's figure `write_strobe_edge_offset_ps` (11 to 13 ps) is the distance from the
middle of the DQ pad's crossings, which the row's 53.5 ps now includes. Against the word, with two cells, at tt
(`write_strobe_codes`): about 0.3 ps a step of E. Not run with three cells: the delay against the word.

![write_strobe bench at tt, schematic: the DQ and DQS pads and write_strobe's output](plots/write_strobe_tt.png)

### Transmit clock receiver and serializer

`tck_amp` (26 BSIM-CMG instances) turns the controller's 6 GHz TCK pair, each leg VDD/2 +- 0.15 V, into rail-to-rail
CK and CKB. Its input stage is a pair of inverters biased by the input's own common mode, with no bias current;
cross-coupled keepers after the first and second stages keep the legs complementary, so that a trip error common to
both leaves the duty cycle, and EN low opens the input stage's rails and forces the keepers to CK low, CKB high.
`ser` (185 instances) is an 8:1 tree of clocked-CMOS 2:1 stages, out = clock ? A : B with A held from the clock's
rise by a latch open while the clock is low: 8:4 at 1.5 GHz (clk4), 4:2 at 3 GHz (clk2) and the last stage on both
CK edges, so the UI edges come from CK and CKB through one clocked inverter and two inverters. Two dividers (a
master latch and two clocked-inverter slaves each, so the true and complement clocks come through equal paths) make
clk2 and clk4; TX_CLK is clk4 through two inverters, so that the logic's words, which change 87 to 243 ps after
TX_CLK, settle before the 8:4 stage's B phase at clk4's fall. While the clocks rest low (EN low) every latch is open, so no node floats,
and EN holds the dividers' slaves. The first TX_CLK period after EN is up to 4 ps short (the dividers start from
their held state); the later ones are whole. RST and TS are
taken like the B bits. RST high forces every 8:4 output high, so OUT parks high and the word launched with RST low
is the first out: its TD0 starts on the CKB rise 7 UI after the CK rise that made its TX_CLK edge, 6.56 to 6.74 UI
after that edge with the last stage's clock-to-output. DQS is a copy of the last stage on swapped clocks, with
the retimed TS taken while CK is high and shown while CK is low, and VDD (inverted, so DQS low) while CK is high:
DQS = CKB while TS is high, so over a word whose TS is high DQS is high in the UIs of TD0, TD2, TD4 and TD6 and low
in the others, and low in reset. A burst's preamble of one TX_CLK period then carries eight DQS edges, and its first
data bit follows a rising DQS, where a DRAM takes its even bits (the serializer bench counts the UIs in which DQS has
the wrong phase, row `ser_dqs_phase`). With EN low a 1-fin PMOS holds that latch's node high, since the latch is shut
while the parked CK is low. Its two output stages drive
the DQS delay's first code cell (15.8 fF by charge at tt); OUT's drive the DQ write gate, sized so that DQS leaves
within 0.6 ps of OUT; with the post-cursor's tap on OUT, DQS leaves 0.5 to 1.0 ps before OUT.

OUT_POST_B is the inverse of OUT one UI later, the data of the DQ pin's post slice (a u = 1 driver beside the
main u = 3 one on the pad, on a write gate of its own: a post-cursor of one slice in four). A one-fin inverter taps
OUT; a latch open while CK is low and one open while CK is high hold the tap from CK's rise and from CK's fall, and a
2:1 on CK (clocked inverters, as the last stage) and a NAND give OUT_POST_B, two stages from the clock to OUT's three,
sized weaker so that the two leave together. The latches close a clock-to-output of OUT and of the tap after OUT
changes, which is their hold. The NAND's other input, run_post, is RST's run passed on clk2 low and CK low as the
DQS stage's TS: OUT_POST_B is high in reset (the post slice pulls up with the main one), and it follows the data from
the UI of the first word's TD0, whose post-cursor is that of the parked bit before it; after a burst it parks again
from about the UI after the last TD7, so the last word's post-cursors are whole. With EN low the latch open on CK
high is shut, and a PMOS on EN holds its node. 23 instances in all.

Word timing, from TX_CLK's rise: TD0..TD7, TS and RST must be settled at the pins by clk4's fall, about 320 ps after
it, and held until clk4's next rise, about 655 ps after it. The routed logic launches them 181 to 243 ps after
TX_CLK at the flow's slow library and 87 to 114 ps at its fast one (Logic through the flow), so the bench launches
them 243 ps after TX_CLK at the slow corners, 87 ps at the fast ones and 165 ps at tt, through 1 kohm and 5 fF:
that leaves 65 ps of setup at the slow corners and 112 ps of hold at the fast ones. The bits TD0..TD3 show while
clk4 is low, TD4..TD7 are held from clk4's rise. A first version took TX_CLK from the divider's master node, a
quarter period later, whose window (160 to 490 ps) the routed logic's 243 ps missed.

The `ser` bench (benches/ser.sp, model/munodt/ser.py) drives the TCK pair through 50 ohm and 5 fF a leg, each leg
a squared sine (tanh(2.5 sin), 12.6 ps from 20 to 80 %) with no breakpoints, at a largest step of 1.8 ps, raises EN at 490 ps (in TCK_T's low half, so the first CK pulse is whole), finds TX_CLK's edges from a
short run of the clock path alone, then holds RST high for two words, sends twelve words of PRBS7 with TS high, and
raises RST again with the next word. OUT drives the DQ write gate and the main driver's two pre-drivers (u = 3), OUT_POST_B a second write gate and the
post driver's (u = 1; the arrays behind them are not on either path); DQS drives 15.8 fF. OUT is sampled mid-UI at
VDD/2 and aligned to PRBS7; OUT_POST_B is sampled mid-UI too and compared with the inverse of OUT one UI earlier, the
first UI against OUT's parked bit, and both must be high in the two UIs after the last word. Figures from the
clean-clone CI run of `d225c05` (schematic):

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| PRBS7 bits, errors | at least 96, 0 at most | 96, 0 | 96, 0 | 96, 0 | 96, 0 | 96, 0 |
| OUT_POST_B errors against OUT one UI earlier | 0 at most | 0 | 0 | 0 | 0 | 0 |
| UIs after the burst not parked high, OUT or OUT_POST_B (of 2) |  | 0 | 0 | 0 | 0 | 0 |
| Shortest, longest single-UI pulse at OUT (UI) | at least 0.90 | 0.984, 1.006 | 0.981, 1.007 | 0.975, 1.002 | 0.984, 1.009 | 0.985, 1.006 |
| CK duty error (ps) |  | 0.10 | 0.06 | 0.40 | 0.21 | 0.08 |
| Shortest DQS pulse, TS high (UI) |  | 0.974 | 0.967 | 0.956 | 0.983 | 0.978 |
| Clock-to-output, OUT and DQS (ps) |  | 16.6, 16.1 | 19.9, 19.6 | 22.1, 21.6 | 13.5, 13.0 | 15.0, 14.4 |
| OUT_POST_B's clock-to-output less OUT's (ps) |  | -0.54 | -0.99 | -1.00 | -0.24 | -0.28 |
| First word's TD0 after its TX_CLK edge (UI) |  | 6.67 | 6.58 | 6.56 | 6.74 | 6.72 |
| TD launched after TX_CLK (ps) |  | 165 | 243 | 243 | 87 | 87 |
| TD setup to clk4's fall, hold from its rise (ps) |  | 144, 193 | 65, 274 | 66, 275 | 223, 112 | 223, 113 |
| OUT low, OUT_POST_B low, DQS high in reset (ps) |  | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Supply current with EN low (uA) |  | 8.1 | 4.2 | 8.9 | 11.5 | 23.1 |
| Energy, tck_amp and ser (pJ/bit) |  | 0.0155 | 0.0128 | 0.0137 | 0.0188 | 0.0209 |
| BSIM-CMG instances, tck_amp and ser |  | 211 | 211 | 211 | 211 | 211 |
| Bench CPU (s) |  | 77 | 75 | 76 | 78 | 77 |

The single-UI widths are the spans between successive crossings of OUT at VDD/2 under 1.5 UI; the duty error is the
mean high time of CK and of CKB less half their period, the larger; the clock-to-output is the median delay from the
last CK or CKB rise to a crossing, OUT_POST_B's taken the same way; the setup and hold are TD0's (a B bit, at the pin after 1 kohm and 5 fF) to
clk4's fall and from clk4's rise; the energy is the receiver's and the serializer's supply over the compared bits
(the write gate and pre-drivers are on the bench's supply).
The parked figures are read with EN low over the TCK period before EN rises (the supplies ramp over the first 100
ps). Eye plot: `doc/plots/ser_eye_tt.png` (the tt run of the CI run above, schematic).

### Write lane

The write path of one DQ pin and its DQS pair is `tx_path` (spice/tx_path.spice) and the pins' drivers:

```
 TD[7:0], TS, RST @ TX_CLK (logic) --> ser 8:1 --> OUT ------> tx_gate --> driver u=3 (main) --+-- DQ pad
 TCK_T/TCK_C --> tck_amp --> CK, CKB --^  |   +--> OUT_POST_B --> tx_gate --> driver u=1 (post) -+
                                          +--> DQS (CKB while TS is high) --> write_strobe (three code cells on E)
                                               --> tx_gate --> driver u=4 on DQS_C, and crossed on DQS_T
```

DQ's four slices are split: three drive the bit (main) and one drives the inverse of the bit before it (post-cursor),
so every bit that repeats its predecessor loses a quarter of the swing while the pin stays at 50 ohm, each slice
being calibrated by the same words. Without it, and with the write gate's first sizes, the transistor lane closed
its eye at the slow corners (failure notes, Write lane). The DQS delay is three code cells on the held word and 20
fF: half a UI plus the 11 to 15 ps by which the DQ eye's centre at the DRAM pad lags the middle of its pad
crossings (Write strobe). The lane is 701 BSIM-CMG instances, the pin slice's parts in write mode: `tx_path` 350
(`tck_amp` 26, `ser` 186, `read_gate` 12, `write_strobe` 126), `pin_drivers` 312 (four mode gates of 26, the DQS split
4, four drivers of 51), and the CTLE (9) and the DQS receiver (30), off on their pads.

The `write_lane` bench (benches/write_lane_bench.spice, benches/write_lane.sp, model/munodt/write_lane.py) runs it
on transistors at every corner. The held words E and F are the logic's on the corner's replicas (as the `odt` bench
finds them). The TCK pair, EN and TX_CLK's load are the `ser` bench's, whose clock run gives TX_CLK's edges; the
logic's sources (TD, TS, RST) change at the logic's clock-to-output at the corner (243 ps after TX_CLK at the slow
corners, 165 at tt, 87 at the fast ones) through 1 kohm and 5 fF. They are the logic's write burst (Write bursts in
Logic) at WRITE_STROBE's defaults: RST high for two TX_CLK periods with TD parked high, then the lead-in, one
period of RST low with TS low and TD parked high (the post slice falls to the repeated-high level there), then the
preamble, one period of TS high with TD parked high; 33 words of PRBS7 (264 bits, TD0 first) with TS high; the postamble, one
period as the preamble; then RST high again. Each pin runs through the bench stripline to the bench DRAM: 200 fF
and 50 ohm to VDDQ on each pad.

The DRAM counts the crossings of DQS_T - DQS_C at its pads (through zero, both directions) from the first time
that DQS is driven there: the preamble's are eight a TX_CLK period. It takes the first data bit at the next
crossing and every later bit at the one after, decides DQ against 0.75 VDDQ, and compares its decisions with the
bits sent, in order, with no search for an offset, so a slip of DQ against DQS counts as errors; a whole-UI slip,
whose eye opens only at the ends of the fold, fails the bench with the count. The eye at the DRAM pad is folded
about those crossings, one trace a data bit of the burst, signed by the bit sent: its height at the eye centre
(`eye_height_mv`) and at the crossing itself (`eye_height_at_strobe_mv`) are each twice the smallest signed
distance from 0.75 VDDQ there, its width the span in which every trace keeps its sign, and the DQS offset the
crossing less the eye centre (negative: the strobe is early). The energy is the IP's VDD over the compared bits
(moved back by the pads' delay), with VDDQ's (the DRAM's terminations) beside it; the IP's VDD pays the serializer,
the clock receiver, the DQS delay, the write gates and the pre-drivers, and the pull-ups only the pads' charge, since
a high pad sits at VDDQ at both ends.

The model (model/munodt/write_model.py) takes the DRAM pad's responses to one falling and one rising step of the
whole pin (write gates, both slices' drivers at E and F with the held words through 1 kohm, pads, line, DRAM) from
a block run at the corner (benches/write_step.sp), times the main slice's edges where the lane's IP pad crosses its
middle level, and superposes: each slice's share of the pin's conductance times the whole pin's response to that
slice's own pattern, the post slice's edges one UI after the main's. Where the slices oppose each other the arrays'
resistance moves with the pad's level, so the block run also takes those two DC levels from operating points (at
ss_cold 22.7 and 17.9 mV above their linear shares), and each state's difference is added as a source step through
the line's normalised step response. Its eye is taken at the lane's own DQS crossings and bits. Its statistics
assume 1 ps rms of Gaussian jitter on data and on strobe, as the read side's, and 5 mV rms of noise at the DRAM's
sampler (assumed: no DRAM receiver is modelled); the long run makes 10^6 decisions.

**Results** (clean-clone CI run of `485d46c`, `.ci/run`; schematic unless said):

| Figure | Source | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Data bits compared at the DRAM's fixed positions, errors | schematic | at least 254, 0 | 264, 0 | 264, 0 | 264, 0 | 264, 0 | 264, 0 |
| Eye height at the DRAM pad about 0.75 VDDQ, at the eye centre (mV) | schematic | at least 70 at ss (stretch 100) | 93.6 | 79.4 | 81.7 | 98.6 | 98.8 |
| Same, at the DQS crossing (mV) | schematic | at least 70 at ss | 93.9 | 72.8 | 71.2 | 98.3 | 98.5 |
| Eye width at the DRAM pad (UI) | schematic | at least 0.35 at ss (stretch 0.45) | 0.806 | 0.680 | 0.700 | 0.836 | 0.851 |
| DQS crossing less the DQ eye centre at the DRAM pad (ps) | schematic | within 8 (stretch 4) | -1.1 | -5.3 | -7.3 | +2.1 | +1.6 |
| Energy from the IP's VDD; from VDDQ (pJ/bit) | schematic | at most 1.0 at tt (stretch 0.5) | 0.149; 0.544 | 0.119; 0.453 | 0.123; 0.442 | 0.185; 0.625 | 0.193; 0.620 |
| Eye height over the same bits and crossings (mV) | model |  | 84.5 | 72.4 | 72.5 | 89.3 | 87.6 |
| Model against transistors, eye height (%) | model against schematic | at most 20 | 9.7 | 8.9 | 11.3 | 9.4 | 11.4 |
| Long run, errors in 10^6; opening at 1e-12 (UI) | model |  | 0; 0.377 | 0; 0.224 | 0; 0.245 | 0; 0.425 | 0; 0.433 |
| Held words E, F | logic on the schematic replicas |  | 87, 61 | 105, 75 | 113, 83 | 71, 47 | 75, 51 |
| Serializer: PRBS7 bits, errors; shortest UI at OUT; UIs of wrong DQS phase | schematic | 96, 0; at least 0.90; 0 | 96, 0; 0.984; 0 | 96, 0; 0.979; 0 | 96, 0; 0.968; 0 | 96, 0; 0.983; 0 | 96, 0; 0.987; 0 |
| DQS delay between the pads (ps) | schematic | 49.5 to 57.5 | 52.5 | 51.8 | 52.2 | 53.5 | 54.8 |
| Write lane's CPU time: whole bench; its transient (s) |  |  | 707; 665 | 640; 602 | 633; 589 | 740; 700 | 718; 671 |

Every data bit of the burst is compared where the DRAM takes it. At the slow corners the height at the DQS crossing
is set by data bit 0, the first zero after the lead-in's and the preamble's 16 UI of ones: in `signoff sim` runs of
`45229ed` at ss_hot it sat 36.1 mV from 0.75 VDDQ at its crossing, the next lowest bit 39.2 mV, and its falling
crossing came 24.2 ps before its strobe where the data's other falls came 22.7 to 31.7 ps before theirs. The zeros
sit closer to the reference than the ones (the worst one 72.9 mV at ss_hot), since the opposed slices' levels lie
some 20 mV above their linear shares (22.7 and 17.9 mV at ss_cold); a DRAM's own reference training would take that
out, the bench's fixed 0.75 VDDQ does not. The stretch rows of height (100 mV at ss) and of the DQS offset (4 ps) are
missed at the slow corners; they gate nothing.

How the burst came to be what it is (failure notes, Write lane): the bench first started DQS with the first data word
and aligned its bits to PRBS7 by search, which hid a serializer whose DQS was low in TD0's UI, so the preamble held
seven crossings and the first data bit sat on a falling DQS_T edge; with the fixed DRAM that read 131 errors in 264
bits at tt and ss_cold. With DQS = CKB the bits came right, and with the post slice falling at the preamble's first
UI bit 0 came late: 71.5 and 69.5 mV at the DQS crossing at ss_cold and ss_hot, under 70, which the lead-in period
answers. The model's eye height, within 6.5 % of the lane's while the first word was left out, is now 10 to 12 %
below it, its lowest traces the burst's first zeros.

Not run: supply noise, device mismatch, the crossed corners, and a byte's eight bits on one strobe. The return from
write to read on the same pins runs in the turnaround bench at tt (Pin slice: modes and turnaround).

![Eye at the DRAM pad, tt](plots/write_eye_tt.png)

The eye plot is the tt run of that CI run (schematic); the red line is the DQS crossing, the dotted one the eye
centre.

### Modes and registers

The MODE register sets the pins' mode; a change is let through only on a `clk` edge in DONE or FAIL with no read in
flight or on its way to the DRAM and no write burst busy, and then takes effect with the serializer in reset and the
read gate low (the turnaround, below). A load or a RESTART puts the pins in read mode for the bring-up (a load waits
for a write burst's end, a RESTART cuts it, the serializer in the middle of the burst). TX_CLK runs in read mode
too, for the gate stream; after off it starts again at another phase, and a RECAL or RESTART must train the gate
again before reads.

| Mode | Pull-up (PMOS legs) | Pull-down (NMOS legs) | Read gate | CTLE, DQS receiver bias | Logic outputs |
|---|---|---|---|---|---|
| read | on at `odt_code` (E, or E >> 1 with HUNDRED) | off | the gate stream on `td`, inverted, through the serializer and `read_gate` | on | `odt_en`, `ctle_en`, `tck_en` high; `ser_rst`, `ts` low |
| write | follows the data, at E | follows the inverse of the data, at F | shut (`read_gate`'s MODE low) | off | `drive_en`, `tck_en` high |
| off | off | off | shut | off | all low, TX_CLK stopped |

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | [4] WRITE, write 1: a write burst, as `write_command`; [3] CLEAR also clears REFUSED, UNDERFLOW and READ REFUSED | 0x0001 |
| 0x1 | STATUS | [2:0] state (3 ALIGN is the gate's training, 7 PULL_DOWN); [6:3] cause, 9 no gate position passed, 10 the check at the trained GATE failed, 7 a read error, 3 no transmit clock; [12] a read in flight; [15] read error; other bits as the README gives them | 0x2000 |
| 0xD | GATE_TRAIN | read only: [5:0] FIRST and [13:8] LAST passing positions (UI); [14] TRAINED; [15] NONE | 0 |
| 0xF | BURST | [3:0] WORDS a read burst (0 is 16); [13:8] DELAY, the coarse delay in `clk` cycles; [14] LONG, the 1.5-cycle postamble | 0x0801 |
| 0x10 | GATE | [5:0] the gate's position P in UI; the training overwrites it | 0 |
| 0x11 | MODE | [1:0] mode requested, 0 off, 1 read, 2 write; [2] HUNDRED; read only: [5:4] mode in effect, [6] 100 ohm in effect, [7] change pending; [8] STREAM WAIT, read mode with the gate stream not running (starting, or stopping for a change), read commands refused; [9] READ REFUSED, a read command not sent since CLEAR | 0x0111, 0x0011 once the gate stream runs |
| 0x12 | TIMEOUT_PULL_DOWN | `clk` cycles in PULL_DOWN | 2048 |
| 0x13 | DRIVE | read only: [6:0] held F; [13:8] the pull-down loop's count; [14] that loop settled | 0x2041 |
| 0x14 | WRITE | [7:0] WORDS a burst (0 refused); [9:8] SOURCE: 0 PRBS7, 1 training word, 2 and 3 `wdata` | 0x0001 |
| 0x15 | WRITE_STROBE | [3:0] PREAMBLE, [11:8] POSTAMBLE, TX_CLK periods of `ts` high around the data | 0x0101 |
| 0x16 | WRITE_STATUS | read only: [0] BUSY; [1] READY; [2] REFUSED; [3] UNDERFLOW; [4] `tck_en`; [15:8] bursts ended | 0x0010 |

The README's register table gives every register. In write mode the logic sends write bursts to the serializer
on TX_CLK: `ser_rst` falls with a lead-in period of `ts` low and `td` parked, PREAMBLE periods of `ts` high
follow, each 16-bit word follows as two TX_CLK periods (low half first, `td[0]` first), then POSTAMBLE periods of
`ts` high and `ser_rst` high again; the first data bit leaves a fixed number of TX_CLK periods after its command
(6.15 at the `logic` bench's phase with a 1-period preamble). The sources are PRBS7 (the checker's polynomial and bit order), the training word 0xED14 and the
controller's words on `wdata` at full rate through an 8-word FIFO. These figures are from the `logic` bench in the
CI run of `0ef5e92`, around a behavioural TX_CLK (RTL in Icarus), not from the serializer's transistors. In read
mode the same outputs carry the read gate's stream (Read bursts).

**The turnaround.** One serializer per pin carries the write data in write mode and the read gate's stream in read
mode, so a change between them hands it over with the serializer parked (`ser_rst` high, `ts` low, `td` 0xFF: DQ's
slices high, the read gate shut, since the gate opens on the serializer's output low). TX_CLK runs on through the
change, and with it the read side's count of `clk`, so the trained GATE and the word boundary of bring-up hold after
it with no new training. A read counts as in flight from the edge that takes its command, through the coarse delay's
shift register (63 clocks whatever DELAY is), until the read side has written its last word; a write burst from its
command until BUSY falls. The waits, with `clk` at 750 MHz and TX_CLK at exactly twice it (`rtl/mode.sv`):

| Step | Read to write (or off) | Write (or off) to read |
|---|---|---|
| asked | MODE written; MODE[7] pending | MODE written; MODE[7] pending |
| let through | DONE or FAIL, no read in flight or on its way | DONE or FAIL, BUSY low, `ser_rst` high through two `clk` registers |
| first edge X | `stream` falls; no read is sent from here | `odt_en`, `ctle_en` and `stream` rise, `drive_en` falls |
| transmit side | parks the serializer on the 3rd or 4th TX_CLK edge after X (at most 2 `clk` periods) | starts the gate stream, shut (`ser_rst` low, `td` 0xFF), on the 3rd or 4th TX_CLK edge after X (from off, once TX_CLK runs again and its side leaves reset) |
| pins | `odt_en`, `ctle_en` fall, `drive_en` rises on X + 5: 4 clocks (PARK_CLOCKS) for the park, then `ser_rst` high through two `clk` registers | reads open on X + 3 or X + 4, the stream seen through two `clk` registers; a read is taken from the edge after |

From write mode the ODT comes on at least three `clk` periods (48 UI) after the TX_CLK edge that parked the
serializer, more than the two TX_CLK periods (16 UI) asked: the burst's end, a toggle on that same edge, passes two
`clk` registers before BUSY falls, and the change comes on the edge after. The serializer's OUT lags its TX_CLK
edge by about 6.7 UI, so the postamble's last bit leaves it about 7 UI after the parking edge, and the ODT comes on
some 41 UI later, plus the driver's delay. A controller read before the reads open (MODE[8] STREAM WAIT high) is
refused: not sent, and MODE[9] READ REFUSED is set until CTRL's CLEAR, as a write command before READY is refused and
flagged. A read held back instead would reach the DRAM late and closer to the next one than the 7 + WORDS clocks that
the read side needs. So a controller waits, after MODE, for pending and STREAM WAIT low, or issues its first read on
the fifth `clk` edge after `odt_en` rises or later. The sequencer's LOAD waits for the stream likewise, so that
ALIGN's reads find it running. Figures from the `logic` bench (cocotb, model around the RTL, direct run of
`tb/run_logic.py` on this change, 69 cases, no failure):

| Case | Figure |
|---|---|
| `test_mode_change_waits_for_read` | read to write 6 clocks after the read finished (1 to stop the stream, 5 to park) |
| `test_turnaround_waits_for_read_burst` | write mode 6 clocks after the read finished, 3.55 clocks after `ser_rst` rose |
| `test_turnaround_waits_for_write_burst` | `odt_en` 48.8 UI after `ser_rst` rose, 41.5 UI after the postamble's last bit left the serializer (the bench's path: 7 UI + d after its TX_CLK edge) |
| `test_turnaround_write_read_write_read` | the first read taken 4 clocks after `odt_en` rose, in both turnarounds |
| `test_read_refused_before_stream` | a read one clock after `odt_en` rose refused and flagged; the next, once the reads opened, reads its words |

**The turnaround's trace.** `tb/turnaround_tb.sv` (Icarus, on the read-path model of `gate_train_tb`) runs the logic
through bring-up, write mode, one write burst of 5 PRBS7 words (preamble and postamble one period each), read mode
asked for during the burst, and one controller read of 4 words at the trained GATE on the first edge that takes it,
and prints every change of the logic's pin outputs and every `clk` and TX_CLK rise, in ps, as the stimulus of the
pin slice's turnaround bench; `munodt.logic.turnaround_trace` runs and parses it. One run (RTL in Icarus, model, not
transistors; round trip 21,600 ps, LATENCY 7, d 21 ps, DQS receiver 20 ps, TX_CLK's first rise at 100 ps, DELAY 8,
0.3 CPU-s):

| Event | Time (ps) | From the one before |
|---|---|---|
| TX_CLK edge of the write's last data period | 1,107,098.9 | |
| `ser_rst` rises, after the postamble's period | 1,108,432.2 | 16 UI |
| `odt_en` rises | 1,112,665.6 | 50.8 UI |
| the gate stream starts (`ser_rst` low, gate shut) | 1,114,432.2 | 21.2 UI |
| the read command's edge (`dram_read` rises) | 1,117,998.9 | 42.8 UI; 4 clocks after `odt_en` |
| GATE (passing positions) | 23 (22 to 25) | |

The four words came back as the bench DRAM sent them.

### Strobe

The strobe path is the DQS receiver (a scaled copy of the CTLE's input stage, a skewed converter with 20-fin
keepers, and a gated output stage), then one code cell a clock, with a 3 fF load on its output that the code's drive
holds. ON, tied to CTLE_EN, biases the receiver for the whole of read mode through a 2-fin inverter on its bias
switch; EN, the read gate, acts on the output stage alone. CKT is a NOR of the disable signal and the converter's
output, so it rests low, held by a 16-fin device; CKC is a NAND of the enable signal and the other output, so it
rests high, through a 16-fin PMOS beside its 27-fin pull-up, over a 40-fin NMOS and a 64-fin enable device. A 4-fin
inverter makes the disable signal (12 to 16 ps after EN at tt) and an 8-fin one the enable (24 to 27 ps). After the
code cells CLK_E rests low and CLK_O rests high, as a static DQS (DQS_T low, DQS_C high) leaves them, so the gate
opens in the static preamble and closes after the last edge with no edge on either slicer clock. The sizes came from
two failures: with 4-fin hold devices the converter, still toggling behind a shut gate, moved CKT and CKC by 33 mV
through the output devices' gate-drain capacitance (the clocks 16.5 mV), 11 mV with 16 fins; and a 24-fin CKC
pull-up over a 48/64-fin stack gave CKC a 13.06 ps rise against an 11.72 ps fall (1.34 ps of duty error), where 27
fins over 40/64 give 12.33 against 12.13 ps.

Figures from signoff sim runs of the strobe bench at tt and ss_cold and of the strobe_timing bench (the strobe bench
less its supply part) at ff_cold, schematic, with the gated output stage; the earlier receiver's in brackets:

| Figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| Pad to CLK_E, CLK_O (ps) | 20.80, 20.79 (20.72) | 25.09, 25.13 (25.05) | 17.55, 17.51 (17.45) |
| Receiver (ps) | 12.08 (12.28) | 16.86 (17.11) | 8.28 (8.44) |
| Code cell (ps) | 8.71 (8.45) | | |
| Duty error (ps) | -0.010 | | |
| DQS edges until the clocks keep within 1 ps after the gate opens on a running DQS | 2 (3) | | |
| Clocks' rest with the gate shut and DQS toggling; glitch as the gate opens and closes (mV) | 11.2; 1.47 | | |
| Strobe path and CTLE delay per mV of a VDD step (ps/mV) | -0.0516 (-0.0515) | | |

In signoff sim runs of the strobe_gate bench (schematic), whose rows hold the clocks within 10 % of VDD of their rest
levels, the gate's opening and closing twice on a static DQS after a release moved them by 0.21, 0.22 and 0.35 % of
VDD at tt, ss_hot and ff_hot, and with the gate shut, while DQS toggled, rested and was released, by 1.60, 1.19 and
1.86 %. The crossed-corner duty error of the receiver with code-cell loads (slicer_dqs_amp bench) is 1.391, 0.747,
0.439, 0.925 and 1.449 ps at ss_cold_fast_rc, ss_hot_fast_rc, ff_hot_low_vdd, ff_cold_slow_rc and ff_hot_slow_rc,
against 2 ps (1.61 ps at worst before). After a release and the static cycle, block-level runs with no channel
put the first preamble edge on CLK_E early by 2.9 ps at tt, 4.1 ps at ss_cold and 1.6 ps at ff_cold, bit b0's edge
by 0.27, 0.81 and 0.06 ps, and b1's within 0.34 ps: the burst's first bit is clocked within 1 ps of its steady
timing. The strobe bench's supply part stops at ff_cold on its range check (the code cells' Miller kick takes the
clocks 0.18 to 0.20 V below VSS there), before and after this change (pending, `strobe_kick`).

Supply noise moves the sampling point; the `strobe_supply` bench gives the strobe path's and the CTLE's share. In it
at tt (the CI run of `012aabb`, row `sampling_supply`, with the earlier receiver; schematic), only the IP's VDD
moves: the terminations, the strobe path, the CTLE and the slicers, not VDDQ or the bench's drivers. A 35 mV step
down delays both slicer clocks from 20.72 to 22.56 ps (-0.0525 ps/mV); a step up advances them to 19.23 ps (-0.0427
ps/mV), so the path is not symmetric: a droop moves it 23 % more. A 20 mV sine at 500 MHz, the top of the few
hundred MHz where a package's supply resonates, modulates the clocks by 1.88 ps peak to peak (-0.0469 ps/mV in
phase, 2.8 degrees of lag): the path follows the supply there as it follows a step. The CTLE's delay moves -0.0010
ps/mV under the same step, so the strobe path and the CTLE move the sampling point -0.0515 ps/mV against the data
eye (later as VDD falls). The CTLE's rising and falling crossings move +0.0062 and -0.0081 ps/mV, which widens or
narrows the eye by about 0.5 ps for 35 mV but hardly moves its centre. Not in these figures: the slicer's aperture
and the DQ termination's pull to VDD (the CTLE's deck drives its pad from a fixed source), which move the sampling
point further the same way (later as VDD falls), noise above 500 MHz and every corner but tt. So 10 mV rms of VDD
noise below 500 MHz gives more than 0.52 ps rms of sampling-point jitter, which the model's 1 ps rms of random
jitter does not include (more than 1.13 ps rms together).

### Demux

The demux is 294 BSIM-CMG devices with its two leaf cells (`count_flop`, `store_latch`), within a budget of 300, and
static throughout. Each slicer has a side of its own: a clock buffer, a static 4-flop Johnson counter that steps on
the falling edge of that slicer's clock (side E on CLK_E, side O on CLK_O), a NOR that forces the first flop's input
low in reset, eight NOR2 decodes, two write pull-downs that the eight latches share, gated by the slicer's Q and QB,
and eight latches written through a select-and-data NMOS stack into a cross-coupled pair with weak keepers. Latch k
is transparent to its slicer while its counter is in state k, so no clock is in the write path; each Johnson state
is the AND of two adjacent literals and one flop changes a step, so the decode does not glitch. RST high holds both
counters in state 0 statically, with the clocks resting either way. After RST falls the decision of the k-th rising
CLK_E edge (k from 0) lands in E_(k mod 8) and that of the k-th rising CLK_O edge in O_(k mod 8). Side O's decode is
one state later than side E's (O_7 is open in reset): CLK_O parks high, so its first edge after the park is a fall
that steps its counter (with side E's decode, O's first decision landed in slot 1). With the DRAM's timing and the
gate opening in the static cycle, the preamble's toggle writes E_0 and O_0 (DQ high) and bit b_i lands in side i mod
2, slot ((i div 2) + 1) mod 8. A latch holds its bit until its counter comes round, 8 periods later; the last odd
decision's latch stays transparent to the parked, static QO.

The `demux` bench runs three bursts at the DRAM's timing with RST high and the clocks parked (CLK_E low, CLK_O
high) between them: BL16 with the half-cycle postamble, BL64 with the 1.5-cycle one, BL64 with the half-cycle one.
Each bit is read from its latch at its pad edge + 6 UI, as the logic reads it (rows `demux_errors`,
`demux_first_slot`). A second run starts from the first one's end (`.ic` on every node, 1 ns steps; the 1 µs park
would not run in the bursts' own transient), parks the clocks for 1 µs and reads all sixteen outputs against what
the model says they hold (row `demux_hold`): not all of the last 16 bits, since the last CLK_E fall steps the even
counter and reopens the latch of b_(L-16) 15 UI after its edge, which the logic has read by then. Figures from
signoff sim runs of the `demux` bench at each corner, schematic:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Data bits read, errors | 144, 0 | 144, 0 | 144, 0 | 144, 0 | 144, 0 |
| Outputs wrong after 1 µs parked | 0 | 0 | 0 | 0 | 0 |
| Slot that the first evaluate edge after RST writes | 0 | 0 | 0 | 0 | 0 |
| Latch write setup, hold (ps) | 98.7, 63.2 | 109.8, 49.1 | 111.6, 46.2 | 89.7, 73.8 | 91.2, 72.1 |

Over the five corners a bit is final at most 114.1 ps after its edge and its latch is chosen again at least 1291 ps
after it (a stable window of 1200 to 1217 ps), so a read 6 UI (500 ps) after the edge is safe. The demux draws 29 to
46 uW in a burst and 0.002 to 0.3 uW parked; the bench took 104 to 143 CPU-s a corner. At the crossed corner
ss_cold_fast_rc it also read every bit without error.

### Read bursts

A DRAM drives DQ and DQS only during a read burst; before and after, its drivers are off and the IP's termination
pulls all three pins to VDD. The bench DRAM sends a burst of L bits (L even) as below, in UI from S, the start of
its static driven cycle, from 40 ohm with 20 ps edges at every corner:

| UI from S | DQS_T / DQS_C | DQ |
|---|---|---|
| before S | released: the driver off, the IP's ODT pulls both to VDD | released (VDD) |
| [S, S+2) | static: T low, C high | driven high |
| [S+2, S+3) T high, [S+3, S+4) T low | one toggling cycle | driven high |
| [S+4+i, S+5+i) | edge at S+4+i: T rises for even i, falls for odd i | b_i |
| [S+4+L, S+5+L) | half-cycle postamble: T low, C high | driven high |
| from S+5+L | released: both to VDD | VDD |
| 1.5-cycle postamble instead | T high [S+4+L, S+5+L), low [S+5+L, S+7+L), released at S+7+L | driven high |

The read gate must open in the static cycle and close in the static phase after the last edge, [S+L+3, S+L+5)
([S+L+5, S+L+7) with the 1.5-cycle postamble). The logic's gate is open for L + 3 UI (L + 5 with BURST's LONG), so
a gate that opens in the static cycle closes in that phase. Each slicer clock then makes L/2 + 1 evaluate edges, the
preamble's toggle first, and none at the gate's edges or on the released pins (Strobe), and the demux puts b_i in
side i mod 2, slot ((i div 2) + 1) mod 8 (Demux).

**Gate timing.** The gate timing block (`gate_timing`, 224 BSIM-CMG devices) is the pin's transmit clock receiver
(`tck_amp`, 26) and 8:1 serializer (`ser`, 186), the write path's own, and a `read_gate` cell (12) on the
serializer's OUT that drives the DQS receiver's EN: GATE_T = MODE and not OUT, through an input inverter, a NAND and
three inverters. One serializer serves both directions (Pin slice): in read mode it carries the gate stream with TS
low, and its OUT and OUT_POST_B also feed DQ's two mode gates, which hold their slices in termination whatever they
carry. MODE (read mode) low holds GATE_T low, and so does the serializer's reset, which parks OUT high; so the
logic's stream on TD0..TD7 is the gate inverted. GATE_T for stream bit k of the word launched at TX_CLK rise n
changes at t_n + (LATENCY + k) UI + d. OUT changes 6.48 to 6.70 UI after its TX_CLK rise; the first `read_gate`, a
NAND and one inverter, put GATE_T 0.3 UI early (d = -0.37 UI at ss_cold), and the small LVT stages that follow the
NAND now bring it near 7 UI, tracking the dividers. The `gate_timing` bench loads OUT and OUT_POST_B with DQ's two
mode gates in read mode and DQS with the write strobe's input, as the pin slice does, moves ten 4-UI gates one
position at a time over every bit of a word and a word boundary, then runs one 131-UI gate. Figures from signoff
sim runs of the `gate_timing` bench at each corner (schematic) with the first, non-inverted `read_gate` (GATE_T =
MODE and OUT), and from one at tt with the present, inverted one, before OUT carried the mode gates; the pin
slice's figures at every corner are in the README's results (clean-clone CI run of `485d46c`, schematic), d now
-5.0 to -0.7 ps, the mode gates' load moving GATE_T some 5 ps later:

| Figure | Limit | Non-inverted, five corners | Inverted, tt |
|---|---|---|---|
| LATENCY (UI) | 7 at every corner | 7 | 7 |
| d (ps) | within 25 | -3.8 to -0.4 | -9.6 to -7.7 |
| Step of the opening or closing per position (ps) | 75.3 to 91.3 | 81.9 to 84.6 | 82.3 to 84.3 |
| Open time less the stream's width (ps) | at most 8 | at most 1.0 | 0.24 |
| GATE_T rise, fall (ps) | at most 10 | 3.0 to 4.9 | 3.6 |
| Power (uW); bench CPU (s) | | 63 to 128; 92 to 122 | ; 100 |

**Training and read-out.** At bring-up the logic sweeps the gate's position P over 48 UI with BL16 reads of the
training word 0x3B45 and keeps GATE = floor((FIRST + LAST) / 2) of the passing range, which it checks with two more
reads (README, The logic: Gate training); in the `logic` bench it set GATE 560.0 ns after the load at all five
corners (row `gate_train_time`, at most 1 µs). `rx_rst` (RST) falls 8 + LATENCY + P UI before the gate opens, with
the strobe static, and rises after the burst's last read. The logic samples the sixteen latches on every rising
TX_CLK, the sample of edge m at stream position 8(m − n0) − LATENCY (n0 the edge that launches position 0), and
takes b_i from the first sample at a position of at least P + 6 + i; in the `demux` bench a bit is final within
114.1 ps (1.4 UI) of its edge and its latch is chosen again at least 1291 ps (15.5 UI) after it.

**The lane in bursts.** The lane bench runs two bursts of 128 PRBS7 bits at this timing, the pins released between
them, with the gate that the logic's training (the RTL in Icarus) finds on the model at the corner, from LATENCY, d
and the DQS receiver's delay of a short gate run of its own, through the gate timing block's transistors. In signoff
sim runs of the lane bench (schematic), at tt: 256 bits, no error, GATE 24 (positions 23 to 26 pass), 0.506 UI of
gate margin, one toggling preamble cycle, no postamble edge, as many evaluate edges on CLK_O as on CLK_E, the first
data bit clocked 0.48 ps off a mid-burst bit, the model's eye height 4.8 % from the lane's, 774 CPU-s; at ss_hot: no
error, 0.55 ps, 0.47 UI, 669 CPU-s. The `lane_wire2x` bench at ss_hot: no error, 0.836 UI of width, the sampling
point 6.1 ps from the eye centre, 603 CPU-s.

**1.5-cycle postamble.** With LONG the gate stays open L + 5 UI and closes in the postamble's last static phase. A
hand run of the lane at tt with the DRAM's 1.5-cycle postamble (`signoff sim` of the bench `lane_postamble15`, no
row, on main after the CI run of `132b70e`, whose circuits and benches it shares; schematic) read all 256 bits of
its two bursts with no error at the trained GATE of 24 UI: two DQS crossings after the last bit's in each burst, 66
evaluate edges a burst on each slicer clock (the postamble's toggle adds one to each), none in the gaps, the first
bit clocked 0.48 ps off a mid-burst bit, 643 CPU-s. The `demux` bench's second burst and the `logic` case
`test_long_postamble` carry the same postamble.

**Gate margin.** Each pass or fail boundary of the training is a DQS edge a whole number of UI from S, so a sweep in
one-UI steps shows which UI the gate falls in and never where inside it. The middle of the passing range (four
positions), rounded down, opens the gate somewhere in (S, S+1], and closes it as far after the last DQS edge. Over
nine round trips spread across a `clk` period in the `logic` bench (model around the RTL) the opening lay 0.00 to
0.76 UI from the nearer end of its static phase (0.25, 0.00, 0.76, 0.51, 0.26, 0.01, 0.76, 0.52 and 0.27 UI). No
burst failed, since the gated receiver rests in the state that the static cycle and the last edge both leave, so
an opening at S or a closing at the last edge makes no edge of its own; but half a UI of margin is not guaranteed.
Steps of half a UI (a copy of GATE_T delayed half a UI, chosen by a register bit and trained in a second pass) are
not built (Open items).

### Pin slice: modes and turnaround

Each pin has one set of drivers for both directions (Pin slice), each slice behind its mode gate (Mode gate): in
read mode every slice's pull-up terminates at U; in write mode the slices follow the serializer; off, every slice is
off. The pins' mode comes from the logic's registers `odt_en` (TERM, and the read gate's MODE), `drive_en` (EN) and
`ctle_en`, changed on one `clk` edge; the serializer is the same in both modes, with the data in write mode and the
read gate's stream in read mode.

| Mode | ODT_EN (TERM) | WR_EN (EN) | CTLE_EN | Serializer | DQ | DQS_T, DQS_C | Read gate |
|---|---|---|---|---|---|---|---|
| read | 1 | 0 | 1 | gate stream (TS, SER_RST low) | terminated (50 ohm to VDD) | terminated | trained position |
| write | 0 | 1 | 0 | data, or in reset between bursts (OUT parked high) | driven, parks high | driven, park low and high | shut |
| off | 0 | 0 | 0 | stopped | off | off | shut |

Write to read, as the turnaround bench runs it (the logic's own waits are under Modes and registers): the write
burst's postamble, the serializer in reset (OUT high, so DQ stays driven high and DQS_T low), the pins' mode
changes with the serializer still in reset, the gate stream starts with the gate shut, and the read burst comes at
the trained gate with its words at the read-out's fixed slots. The bench changes the mode 26 UI after SER_RST rose
(19 UI after the postamble's last bit left the serializer), sooner than the logic, whose own wait is 48.8 to 50.8 UI
(`logic` bench and its trace), and so nearer the write's tail on the pads; it starts the gate stream two TX_CLK
periods after the change (the logic: 21.2 UI) and leaves out the DRAM's read latency: the read burst comes at the
first gate position after the stream starts, the pins and the gate static in between. While the serializer is in reset the read gate is
shut whatever MODE is, and with the mode gates in termination its bits never reach a pad, so the change itself
moves nothing but the pads' termination.

**The turnaround bench** (`turnaround`, tt only; 1,133 BSIM-CMG instances: `rx_path`, `tx_path` and `pin_drivers`,
the pin slice less its replicas and comparator, which are off after hold). Bring-up first, as the lanes do it: E and
F from both calibration loops' RTL on the corner's replica sweeps, and GATE from the logic's training on the model
with the gate run's transistors. Then one run: write mode from the transmit clock's start, a write burst of 64
PRBS7 bits to the bench DRAM (its 50 ohm termination to VDDQ on, its driver off), each bit decided by the DRAM at
its own DQS crossing; the DRAM's termination off once the burst has passed its pad; the mode change 26 UI after SER_RST
rose (19 UI after the postamble's last bit left the serializer); the gate stream two TX_CLK periods later;
then a read burst of the same 64 bits from the DRAM (40 ohm driver, its termination off, the IP's ODT on), each bit
read from its latch at its read-out TX_CLK rise, compared at the slots that the trained gate fixes with no search.

Figures of the turnaround bench at tt in the clean-clone CI run of `485d46c` (schematic):

| Figure | Limit | tt |
|---|---|---|
| Write burst: bits compared at the DRAM, errors | at least 64, 0 | 64, 0 |
| Read burst: bits compared at the read-out, errors; best-fitting shift (bits) | at least 64, 0 | 64, 0; 0 |
| DQS receiver clock edges from write mode's start to the read gate's opening | 0 | 0 |
| Pads before the change: DQ, DQS_T, DQS_C (V) | | 0.698, 0.006, 0.697 |
| Time from the change to within 5 % of VDD: DQ, DQS_T, DQS_C (ps) | | 0, 896, 0 |
| Change to the read preamble at the pads (UI) | | 36.4 |
| Read-out: latch final to its TX_CLK sample, and sample to its next change (ps) | | 181, 519 |
| GATE (UI); held E, F | | 24; 87, 61 |
| BSIM-CMG instances | at most 1,200 | 1,133 |
| CPU: bring-up, run, whole bench (s) | 600 (design review D5) | 116, 571, 689 |

DQ and DQS_C are already at VDD before the change (driven high in write mode's rest), so only DQS_T moves: from the
IP's driven low (the DRAM's termination off by then) to VDD through its slices' pull-ups, within 5 % of VDD 896 ps
after the change, some 2 ns before the read's preamble reaches the pads. The DQS receiver, biased from the change
on, makes no clock edge there, since its gate is shut. The bench took 11.5 CPU-minutes in that CI run, past the 10
aimed at (design review D5); the run's machine was slow that day: the demux bench, whose circuit and deck no change
touched, took 1.5 times its CPU of the CI run of `132b70e` (164 to 171 CPU-s a corner against 104 to 115).

![Turnaround at tt: pads at the IP and at the DRAM across the write burst, the mode change and the read burst, schematic](plots/turnaround_tt.png)

### Logic through the flow

`munodt_logic` goes through the kit's stock OpenROAD flow (asap7 platform) by one script, `flow/run` (the `flow`
bench, and `make flow`, which also draws the plot below). Synthesis maps to the slow library; placement, clock
trees, repair and the final timing use both corners, the kit's slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C)
libraries, with a 5 % derate on late and early paths and 20 ps of clock uncertainty. The constraint file, in ps and
fF, has two clocks, `clk` at 750 MHz and TX_CLK at 1.5 GHz, whose phase nobody controls: every crossing between them
(the two FIFOs' Gray pointers and the words they guard, the read commands' toggle and the data held beside it, the
`clk` count in Gray code, the flags) is held to one TX_CLK period of data path, and its hold check is cut. `td`,
`ts`, `ser_rst` and `rx_rst` must settle within half a TX_CLK period of the rising `tx_clk` at the ports. The demux's
latches `e` and `o` are a false path: the read-out takes each bit on a schedule, not through a synchroniser. The
figures of the rebuilt read side are from a flow run of `e0bdefc` (the `flow` bench; the routed layout, with the
flow's parasitics from its extraction rules), before the gate stream's inversion, and from the clean-clone CI run of
`132b70e`, after it (its global route left the `ts` output 1.6 ps short, which the repair after it recovered):

| Figure | CI run of `132b70e` | Flow run of `e0bdefc` | CI run of `0ef5e92`, before the read side | Limit |
|---|---|---|---|---|
| Setup slack, worst of both corners (ps) | 17.3 (slow) | 21.1 (slow) | 58.2 (slow) | at least 0 |
| Hold slack, worst of both corners (ps) | 8.4 (fast) | 9.1 (fast) | 8.0 (fast) | at least 0 |
| Detailed-route violations | 0 | 0 | 0 | 0 |
| Transmit outputs change after the rising `tx_clk`, slow corner (ps) | 234 to 296 | 228 to 292 | 182.1 to 255.1 | within 333.3 |
| Block; cells; registers | 1053 um^2 at 39 %; 6565 cells after synthesis | 55.9 um square, 1048 um^2 at 39 %, 6541 cells; 1184 | 51.2 um square, 868 um^2 at 39 %; 959 | |
| Flow CPU | 48.5 CPU-minutes | 47.0 CPU-minutes | 49.5 CPU-minutes | |

With the turnaround (`rtl/mode.sv`: the park's counter, the synchronisers of `ser_rst` and of the stream's flag, and
the read commands held off a change), one `make flow` run on a machine shared with other jobs (24 minutes, 58.8
CPU-minutes) closed with 14.0 ps of setup slack (slow corner), 6.2 ps of hold slack (fast corner) and no
detailed-route violation.

The read side put the transmit outputs behind a deeper TX_CLK tree; the benches still drive the serializer's words
243 ps after TX_CLK at the slow corners (Open items). At global route the read side's sums in TX_CLK first left -48
and -72.6 ps, and the read-out window's compare -3.3 ps: the sums are now worked out in `clk` and carried with each
read, and the window is a register set on the edge before. A flow whose setup slack no later stage can recover stops
at that stage (README, Through the flow): the planted slip of clock periods in ns stopped after synthesis in 38 s in
the CI run of `0ef5e92`. The flow's own `make lvs` fails as installed, so the layout is not compared with the
netlist here.

![Routed munodt_logic, metals M2 to M5](plots/layout.png)

The plot shows the routed block's M2 (blue), M3 (red), M4 (green) and M5 (orange), drawn by `flow/plot_layout.py`
with the kit's klayout module, from the routed layout of the `flow` bench in the clean-clone CI run of `0ef5e92`,
before the read side was rebuilt.

## Design note: what changed from 1992, and why

The termination follows the digitally adjustable resistor of Gabara and Knauer ("Digitally Adjustable Resistors in
CMOS for High-Performance Applications", IEEE Journal of Solid-State Circuits, August 1992): a binary-weighted
transistor array whose width an up/down counter sets against an external resistor, a sequencer that detects when
the counter alternates and latches one of its two values into a hold register, a half-weight "funny bit" against the
comparator's dead band, the remark that the same control word can make a constant delay line, and a driver of
two arrays whose second is calibrated against the first. Six things changed.

**1. Fin-quantised weights.** In 1992 the array's legs were binary-weighted widths in micrometres (11 um a step in
the paper's 0.9 um process). On a FinFET kit width comes in whole fins, so each leg is a whole number of fins: leg k of
an array holds u x 2^k fins of PMOS and a series resistor of 10 kohm / (u x 2^k), and the held code E counts replica
fins, 0 to 127. The pin arrays are the replica scaled by u = 4 in fin count, so replica and pins match by a ratio of
integers, not by drawn widths; the series resistor keeps each PMOS in triode at the low level (design review R6),
which the 1992 driver, switching rail to rail, did not need. The figure: the logic held codes of 87, 105, 113, 71 and 75 replica fins at tt, ss_cold, ss_hot, ff_cold and ff_hot, and the pins read 49.7 to 50.6 ohm at every corner (results table); a fin of the code is about 1/87, or 1.1 %, of the termination at tt's held code.

**2. The scaled reference leg.** The paper notes that its reference arrays burned most of its 75 mW, and that scaling
them by 10 against a 500 ohm resistor would cut that to 21 mW. Here the replica is a quarter of a pin array (u = 1)
against 200 ohm, four times the 50 ohm target, and it is switched off with its comparator and divider after hold,
so it draws nothing while the lane runs. The figure: after hold the replica and the comparator draw 0.00003 pJ/bit at tt, against 0.22 for each pin array (energy table).

**3. The StrongARM comparator.** In 1992 a differential amplifier and a flip-flop, clocked by a 40 ns ring oscillator,
could not resolve less than about 1 mV in a period, so the loop could stall in a 0011 pattern; the half-weight "funny
bit" was added to shift the replica by half a step out of it. Here the comparator is a clocked StrongARM whose latch
regenerates within a small part of its 5.33 ns decision period (one decision per four 750 MHz clocks), with an input
pair of at least 128 fins so that its offset stays inside the termination's budget (design review R3). The half-LSB
leg stays, but as resolution: the loop runs on the undithered count, and the held word is 2n+1 when the count
alternates between n and n+1, which puts the half-fin leg into the step (R2). The figure: the comparator's offset is 3.79 to 4.44 mV at abs(mean) + 3 sigma over 40 seeds against the 8 mV budget, its noise 0.30 to 0.42 mV rms, and its pair integrates for about 15 ps of the 5.33 ns decision period (offset and `odt` benches).

**4. One-clock detection of the alternating state.** The paper's sequencer took one clock to detect the alternating
sequence but two to see that it had ended, which it names as doubling the array's error, and proposes taps on the
ring oscillator. Here the loop is settled while its last four decisions keep the count within {n, n+1}, never at
count 0 or 63 (S2), and while settled the first decision that repeats the previous direction raises `left` in the
next clock (V1); `left` re-opens settling and the held word stays. The figure: the cocotb case `test_left_latency` of the `logic` bench measures `left` exactly one `clk` (1.333 ns) after the first repeated decision, and on a code `left` fires on about one decision in eight (CI run, logic on Icarus).

**5. The code reused for a constant strobe delay.** The paper proposes adjustable delay lines from inverters whose
drive the control word sets. Here every stage from the DQS amplifier to the slicers' clock pins that the code can
serve is a code cell: an inverter whose pull-up and pull-down are arrays on the held code E, each leg copying the
termination leg's series resistance, so that its drive, and with it its delay into a fixed load, is held over process,
supply and temperature as the termination's resistance is. The DQS amplifier's converter and read gate stay fixed
stages (a code cell trips near its legs' balance, and has no gate input, R8), sized so that they carry little of the
delay (V4). The figure: in the `strobe` bench the code cell's delay stays within 7.95 to 9.00 ps from ss_cold to ff_cold while the receiver's fixed stages move from 17.11 to 8.44 ps (`signoff sim`, schematic); the lane samples within 6.5 ps of the eye centre at every corner, and the 4 ps stretch is met only at tt and ff_hot (results table). What is left is the fixed stages' spread, which sizing did not remove (failure notes, Strobe). The write DQS reuses the same cells for its delay: three code cells on E in a chain, each driving the next, make
the half UI and the DQ eye's lag at the DRAM pad (Write strobe). The figure: 52.3 to 54.7 ps between the pads over
the five corners, and the DQS crossing -6.4 to +3.3 ps from the DQ eye centre at the DRAM pad (CI run of `d225c05`).

**6. The second array calibrated against the first.** The paper's Section II-E calibrates its driver's second array
against the first, not against a second external part, and warns that its counter must run the other way. Here the
pull-down replica sits under a second copy of the pull-up replica at the pull-up loop's word, so it is matched to the
pull-up that it will oppose on the line, and the comparator's offset, which moves the pull-up's word, moves the
pull-down node's threshold with it and cancels in F to first order. The loop is the pull-up loop's own module with
its direction parameter inverted; a planted copy left in the pull-up's direction fails 55 of the logic bench's 60
cases. The paper's Section III-B remark that shifting the word halves the array's conductance gives the 100 ohm
termination setting without another calibration. The figure: the pull-down reads 49.8 to 50.6 ohm at every corner with F from 47 to 83 fins, and 49.9
to 50.9 ohm at the five crossed corners; over the comparator's -3 to +3 sigma offset at tt the termination moves by
2.3 ohm and the pull-down by one step of its loop (results above).

## Open items

What is not met or not built stands in `signoff/pending`, which CI prints, each with its reason. At this datasheet's
run:
- CI took 3450 s and 409.7 CPU-minutes in the clean-clone run of `485d46c`, against the 30 minutes and 200
  CPU-minutes aimed at: the lane-class benches take 224.4 CPU-minutes (the read lanes 155.6) and the flow 60.3, on
  a machine that ran the unchanged demux bench in 1.5 times the CPU of the run of `132b70e`; on two cores that total
  would need some 205 minutes, past CI's 120 (failure notes, CI time);
- the byte's deskew is not built; its rows stand in the pending list as not built yet;
- the turnaround bench took 11.5 CPU-minutes at tt in the CI run of `485d46c`, past the 10 aimed at (design review
  D5);
- the lane's CPU ratio against the lane of `50e190d` (design review V5) is at the limit of 0.5 (0.45 to 0.57 over
  nine runs, none since the drivers joined the lane), and `make lane-cost` does not run on the lane in bursts;
- the read gate's trained position has less than half a UI of margin in the static cycle at some round trips
  (Read bursts, Gate margin); half-UI steps are not built;
- the DQS receiver's share of the strobe delay is 12.1 ps at tt against the plan's 10 ps, the cost of the keepers
  that hold the crossed-corner duty row;
- the serializer, gate timing and lane benches drive the logic's words 243 ps after TX_CLK at the slow corners,
  where the routed logic with the read side in TX_CLK changes them 234 to 296 ps after it (CI run of `132b70e`;
  still inside the serializer's window, which opens some 320 ps after TX_CLK);
- the strobe bench's supply part stops at ff_cold on its range check (the code cells' Miller kick takes the slicer
  clocks 0.18 to 0.20 V below VSS there); no row runs it off tt (Strobe);
- the stretch rows of the sampling offset (4 ps, met only at tt in the CI run of `132b70e`), the write eye's height (100 mV at ss,
  80.1 and 82.1 mV at the eye centre) and the write DQS offset (4 ps, -4.6 and -6.5 ps at ss) are not met; they gate
  nothing.
