# munodt

munodt is the read-data receiver slice for one DQ pin and its forwarded DQS pair of a memory controller's DRAM
interface, at transistor level on the ASAP7 predictive FinFET kit at 0.7 V. It receives read bursts of 12 Gb/s NRZ on
a single-ended DQ, with a 6 GHz differential DQS whose two edges clock a half-rate receiver, at a DRAM's own timing:
the pins released between bursts, a preamble of one static and one toggling cycle, a half-cycle postamble. The DQS
receiver is biased for the whole of read mode and the read gate acts on its output alone, which rests in the strobe's
static state. Each slicer writes a ring of eight static latches chosen by a counter on its own clock, and the logic
reads the sixteen latches in TX_CLK on a fixed schedule. The logic times the gate in one-UI steps, as a gate stream
through a serializer and a `read_gate` cell, and trains its position at bring-up. Each pin's termination array is also
the pull-up of a series-terminated write driver, whose NMOS pull-down array the logic calibrates against it, and the
write path drives those pins: a transmit clock receiver on the controller's 6 GHz clock, an 8:1 serializer with a
post-cursor output for DQ, and a DQS write strobe delayed by code cells on the held word, fed by the logic's write
bursts. One pin netlist (`spice/munodt.spice`) serves both directions: each driver slice's mode gate terminates it in
read mode and passes the serializer's bits in write mode, and the one serializer carries the write data or, in read
mode, the read gate's stream; a turnaround bench runs a write burst, the mode change and a read burst on it.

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

The terminations are binary-weighted PMOS arrays with a series resistor in every leg, after the digitally
adjustable resistor of Gabara and Knauer (1992). A replica of one fin per half-LSB is calibrated against an external
200 ohm resistor, and the held code E (0 to 127 replica fins) sets the three pin arrays and every stage of the strobe
delay line, so the strobe delay stays put over corners. The write driver's NMOS array has the same structure, and
its word F is calibrated against the pull-up, as in the paper's own driver: a second PMOS replica at the pull-up's
word over an NMOS replica on a node of their own, compared by the same comparator.

## Results

Figures come from the schematic netlists with 0.15 fF of wire load on every net, simulated in ngspice, or from the
model where a row says so. Every figure below is from one run: `.ci/run` (`make test`) on a clean clone of commit
`485d46c` with an empty HOME, on 8 cores (3450 s and 409.7 CPU-minutes); the rows of the ODT, the driver, the offsets
and the calibration read the same as in the run of `0ef5e92`, since no change since touched their blocks. The held
words are the ones that the logic held in Icarus on each corner's transistor replica sweeps, with the calibration
comparator's offset and noise from its own block. The datasheet has the pins, the operating conditions, the energy
by block, the offset distribution, the wire-load report and the design note on what changed from 1992. What is not
met or not built yet is in `signoff/pending`.

| Figure | Source | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| PRBS7 bits compared in two read bursts, errors | schematic | at least 254, 0 | 256, 0 | 256, 0 | 256, 0 | 256, 0 | 256, 0 |
| Bursts; DQS toggling preamble cycles; DQS crossings after the last bit's | schematic | at least 2; at most 1; at most 1 | 2; 1; 0 | 2; 1; 0 | 2; 1; 0 | 2; 1; 0 | 2; 1; 0 |
| Evaluate edges a burst at CLK_E, CLK_O; in the gaps | schematic | equal; 0 | 65, 65; 0 | 65, 65; 0 | 65, 65; 0 | 65, 65; 0 | 65, 65; 0 |
| First data bit's clock against a mid-burst bit's, each against its DRAM edge (ps) | schematic | at most 1 | 0.48 | 0.79 | 0.56 | 0.61 | 0.96 |
| Same, against the DQS crossing at the IP's pads (ps) | schematic |  | 2.49 | 3.20 | 3.00 | 2.15 | 1.65 |
| GATE (passing positions); training time (ns) | logic on the model | ; at most 1000 | 24 (23 to 26); 560 | 24 (23 to 26); 560 | 24 (23 to 26); 560 | 24 (23 to 26); 560 | 24 (23 to 26); 560 |
| Gate opening after the static cycle's start, at the IP's pads (UI) | schematic |  | 0.59 | 0.58 | 0.57 | 0.60 | 0.59 |
| Gate timing: LATENCY (UI); residual d (ps); step (ps) | schematic | 7; within 25; 75.3 to 91.3 | 7; -4.3 to -1.2; 82.2 to 84.4 | 7; -5.0 to -1.5; 82.2 to 84.4 | 7; -4.4 to -1.4; 82.0 to 84.7 | 7; -3.8 to -0.7; 82.3 to 84.4 | 7; -3.7 to -0.7; 82.3 to 84.5 |
| Demux: bits, errors; a burst's last bits after 1 us parked, errors | schematic | 0; 0 | 144, 0; 16, 0 | 144, 0; 16, 0 | 144, 0; 16, 0 | 144, 0; 16, 0 | 144, 0; 16, 0 |
| Eye height at the slicer input, at the eye centre (mV) | schematic | at least 60 at ss | 113.2 | 131.6 | 125.0 | 153.5 | 152.8 |
| Eye height at the sampling instant, worse slicer (mV) | schematic | at least 60 at ss | 110.5 | 91.1 | 85.9 | 113.2 | 108.4 |
| Same, slicer E; slicer O (mV) | schematic |  | 110.5; 113.5 | 91.1; 91.3 | 85.9; 87.3 | 125.9; 113.2 | 108.4; 111.5 |
| Eye height over the same bits and instants (mV) | model |  | 117.3 | 130.3 | 122.8 | 152.3 | 150.0 |
| Model against transistors, eye height (%) | model against schematic | at most 20 | 3.6 | 1.0 | 1.8 | 0.8 | 1.9 |
| Kickback dip at the sampling instant (mV) | schematic |  | 24.5 | 21.1 | 18.3 | 21.5 | 23.6 |
| Eye width at the slicer input (UI) | schematic | at least 0.40 at ss | 0.903 | 0.826 | 0.835 | 0.911 | 0.880 |
| Read-out: latch final to the logic's TX_CLK sample, and sample to the latch's reopening (ps) | schematic |  | 162, 225 | 145, 313 | 142, 318 | 175, 139 | 170, 141 |
| Slicer clocks, lowest and highest (V) | schematic |  | -0.13, 0.80 | -0.10, 0.74 | -0.08, 0.72 | -0.17, 0.86 | -0.14, 0.84 |
| Sampling point from the eye centre (ps) | schematic | at most 8 (stretch 4) | 0.9 | 6.0 | 5.3 | 5.3 | 5.0 |
| Same, signed (+: the eye centre after the sampling instant) | schematic |  | +0.9 | -6.0 | -5.3 | +5.3 | +5.0 |
| Pad to slicer clock, strobe path (ps) | schematic |  | 22.6 | 28.9 | 30.7 | 17.9 | 21.0 |
| Pad to slicer input, data path (ps) | schematic |  | -17.6 | -15.0 | -14.4 | -19.9 | -17.9 |
| Slicer aperture t_ap (ps) | schematic |  | 3.4 | 4.4 | 4.1 | 3.1 | 2.8 |
| Horizontal opening at 1e-12, estimate (UI) | model | at least 0.14 at ss (stretch 0.24) | 0.671 | 0.593 | 0.595 | 0.691 | 0.675 |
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
| Energy (pJ/bit) | schematic | at most 1.2 at tt | 0.799 | 0.704 | 0.708 | 0.918 | 0.934 |
| Lane's CPU time, whole bench (s) |  |  | 968 | 1004 | 967 | 918 | 966 |

The eye height at the sampling instant is read at each slicer's own sampling instant (its CLK 50 % rising crossing
plus the aperture), twice the smallest signed trace there, for the worse slicer, its own kickback dip included; the
eye height of the row before it is read at the eye centre, 4.8 to 6.3 ps from the instant at the corners other than
tt. At the slow corners the slicers sample late, on their own kickback dip: 89.6 mV at ss_cold against 130.8 at the
centre.

The horizontal opening is an estimate: it assumes 1 ps rms of random jitter on data and on strobe, Gaussian, and the
CTLE's output noise from `.noise` in the table, over the bit-by-bit eye of the compared bits; it does not include
the slicers' offset, which the offset rows give (at most 15.8 mV at abs(mean) + 3 sigma, against eye heights of 108
mV and more at the eye centre, and 84.5 mV at the sampling instant at ss_hot). Since the strobe was resized (design review V4) the slicers sample near the eye centre at tt, where
their own kickback dips the eye most: hence 108 mV at tt against 126 mV before. The long run makes 10^6 decisions on those bits with seeded jitter and noise. A short
transistor run proves no low error rate: the lane's few hundred bits show only that the eye is open.

The lane simulates the pin slice in read mode less its replica and calibration comparator, which are off after
hold: the receive side (`rx_path`: CTLE, slicers, strobe path and demux), the pins' drivers behind their mode gates
(`pin_drivers`, TERM high: every slice terminates), and the transmit path as it runs in read mode (`tx_path_read`:
the transmit clock receiver and the serializer carrying the read gate's stream, and `read_gate`; the write strobe,
static in read mode, is its input load, its output held at its rest level by the bench). Its held code still comes
from the logic on the corner's replica sweep. The drivers hold their pull-down off at F = 127, every code switch on,
the most capacitance that the off pull-down shows a pad (22 to 37 fF, row above). The slicer clocks overshoot the rails by up to 0.17 V at ff_cold (design review B3): the code cell's
input devices couple the DQS receiver's fast edge onto its output.

The lane runs in read bursts at the DRAM's timing (datasheet, Read bursts): two bursts of 128 PRBS7 bits with the
pins released between them, the read gate at the position that the logic's training (the RTL in Icarus) finds on
the model at the corner, through the gate timing block's transistors, and every bit read from its latch at the
logic's read-out instant; the first burst finds where its data sits, the second is compared there with no shift
(rows above, CI run of `485d46c`). The first data bit's clock is measured against its own DRAM edge, as against a
mid-burst bit's: the channel moves the first DQS crossing at the pads after the static cycle, and the slicer clocks
do not follow that move (1.6 to 3.2 ps against the pads' crossing, the row beside it). A hand run of the lane at tt with the DRAM's
1.5-cycle postamble is in the datasheet (Read bursts).

The channel is the bench's own 50 ohm stripline ladder: 9.01 dB of insertion loss at 6 GHz, and its transient pulse
agrees with the inverse FFT of its S21 within 0.29 % of the peak (`channel` bench).

The logic's bench (`logic`, cocotb, model around the RTL) ran 69 cases with no failure, and the reset test found
no unknown output bit (CI run of `485d46c`).

The strobe path and the CTLE move the sampling point -0.052 ps per mV of a step on the IP's VDD (row above,
`strobe_supply` bench at tt): the strobe path's delay -0.0525 ps/mV, the CTLE's -0.001 (CI run of `485d46c`, with the
receiver's keepers' header). That is their share alone: the slicer's aperture and the DQ termination's pull to VDD,
which the bench leaves out, move the sampling point further the same way (later as VDD falls). So 10 mV rms of supply
noise below 500 MHz gives more than 0.5 ps rms of sampling-point jitter, beside the model's 1 ps rms (datasheet,
Strobe).

![Eye at the slicer input over both bursts' data bits, tt (lane bench, CI run of `485d46c`, schematic)](doc/plots/eye_tt.png)

![Bathtub at ss_cold, model](doc/plots/bathtub_ss.png)

The eye plot is the `lane` bench's plot of its tt waveforms in the CI run of `485d46c`; the bathtub was written by
the `model` bench at ss_cold (the worse slow corner for the opening) in the CI run of `0ef5e92`, whose model the
changes since leave as it was (its opening at 1e-12 reads 0.593 UI at ss_cold in both runs).

### Write path

A write burst as the logic sends it at WRITE_STROBE's defaults goes through the serializer, the write gates and
drivers, the IP's pads, the same stripline and the bench DRAM's pads (200 fF and 50 ohm to VDDQ) (`write_lane`
bench, 701 BSIM-CMG devices: the pin slice's `tx_path` and `pin_drivers`, and the CTLE and the DQS receiver off on
their pads). The logic releases the serializer one TX_CLK period before the preamble (TS low, TD
parked high), so DQ's post slice brings the line from the reset's full high to its repeated-high level; then come
one period of preamble (TS high, DQS toggling, TD parked), 33 words of PRBS7 (264 bits) and one period of
postamble. The bench DRAM counts the preamble's eight DQS crossings at its pads, takes the first data bit at the
next crossing and every later one at the one after, decides against 0.75 VDDQ and compares with the bits sent, in
order, with no offset search. The eye over every data bit is read at its centre and at the DQS crossing, where the
DRAM samples. DQ's driver is split into a main slice of three and a post-cursor slice of one; the DQS delay is three
code cells on the held word. Figures from the CI run of `485d46c` named above:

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

At the slow corners the height at the DQS crossing is set by data bit 0, the first zero after the lead-in's and the
preamble's 16 UI of ones, a longer run than PRBS7 holds; the zeros sit closer to 0.75 VDDQ than the ones, since the
opposed slices' levels lie some 20 mV above their linear shares. The model's eye height is 10 to 12 % below the
lane's, where it was within 6.5 % before the burst's first word was compared: its lowest traces are those first
zeros. The model's long run assumes 1 ps rms of random jitter on data and on strobe and 5 mV rms at the DRAM's
sampler; no DRAM receiver is modelled. The eye plot below is from the same run at tt.

![Eye at the DRAM pad, tt](doc/plots/write_eye_tt.png)

### Pin slice and turnaround

`spice/munodt.spice` is the pin slice's top (1,252 BSIM-CMG instances): `munodt_rx` (the receive side with the
replicas and the comparator), `tx_path` (transmit clock receiver, serializer, read gate, write strobe) and
`pin_drivers` (DQ main u = 3 and post u = 1, DQS_T and DQS_C u = 4, each slice behind its mode gate `tx_gate`, whose
TERM input terminates it in read mode, and a `dqs_split` for DQS_T's inverse). The read lane and the write lane
take their drivers and gates from it: the read lane runs `rx_path`, `pin_drivers` in read mode and the transmit path
in read mode (`tx_path_read`, 1,007 instances in all); the write lane runs `tx_path`, `pin_drivers` in write mode and
the receiver's inputs on their pads, off (693). The `turnaround` bench runs the pin slice less its replicas and
comparator (1,133 instances) at tt: bring-up's words, a write burst of 64 PRBS7 bits to the bench DRAM, the mode
change, a read burst of the same 64 bits from it at the trained gate. Figures from the CI run named above:

| Figure | Source | Limit | tt |
|---|---|---|---|
| Write burst: bits at the DRAM's DQS crossings, errors | schematic | at least 64, 0 | 64, 0 |
| Read burst: bits at the read-out's slots with no search, errors | schematic | at least 64, 0 | 64, 0 |
| DQS receiver clock edges from write mode's start to the read gate's opening | schematic | 0 | 0 |
| DQS_T at the IP before the change; to within 5 % of VDD after it (V; ps) | schematic | | 0.006; 896 |
| BSIM-CMG instances; CPU, whole bench (s) | | at most 1,200; 600 | 1,133; 689 (bring-up 116, run 571) |
| Mode gate: mode-table entries off their rail; D's delay added by TERM, worst edge (ps); both arrays on in a mode change (ps) | schematic | 0; at most 2.0; 0 | 0; 0.63 (0.59 to 0.76 over the corners); 0 |

The mode gate's figures at every corner are in the datasheet (Mode gate), with the turnaround's plot of the pads
(Pin slice: modes and turnaround). The logic's side, its waits and the trace of its pin outputs across a write,
the change and a read, is under The logic.

### Crossed corners

Beyond the five locked corners, every block's shortest bench (odt, slicer, strobe, demux) was run once at the
crossings that the specification's ranges allow, with `signoff sim signoff/munodt-crossed.toml BENCH --corner NAME`.
The cases that carry a row are kept in `signoff/munodt-crossed.toml`, which CI runs whole. ODT, held words, linearity,
the pull-down, the 100 ohm setting, the driver's edges and the duty error below, and the aperture at ff_cold_slow_rc,
are from the CI run above; the other figures are from
those `signoff sim` runs, the static demux's from one run at ss_cold_fast_rc by its designer (the other crossings
were not run for it; the dynamic demux before it read 256 bits with no error at all five).

| Figure | ss_cold_fast_rc | ss_hot_fast_rc | ff_hot_low_vdd | ff_cold_slow_rc | ff_hot_slow_rc |
|---|---|---|---|---|---|
| Process, supply, temperature, R, C | ss 0.665 V 0 C x0.85 x0.90 | ss 0.665 V 100 C x0.85 x0.90 | ff 0.665 V 100 C x0.85 x0.90 | ff 0.735 V 0 C x1.15 x1.10 | ff 0.735 V 100 C x1.15 x1.10 |
| ODT on each pin (ohm) | 50.5 | 50.4 | 50.3 | 49.8 | 50.0 |
| Held words E, F | 91, 69 | 101, 77 | 77, 53 | 85, 53 | 89, 57 |
| Driver pull-down on each pin (ohm) | 50.9 | 50.8 | 50.6 | 49.9 | 50.2 |
| ODT on DQ at the 100 ohm setting (ohm) | 102.1 | 101.8 | 102.1 | 100.8 | 101.2 |
| Driver pad edges, rise and fall (ps) | 15.4, 16.6 | 16.7, 17.6 | 13.9, 12.1 | 11.5, 10.6 | 12.5, 11.1 |
| ODT large-signal R, worst from R(VDD/2) | -10.7 % | -11.6 % | -5.9 % | -2.6 % | -3.4 % |
| Slicer aperture t_ap (ps) | schematic |  | 3.4 | 4.4 | 4.1 | 3.1 | 2.8 |
| Clock to Q (ps) | 20.9 | 21.6 | 15.6 | 13.5 | 14.2 |
| CTLE peaking at 6 GHz (dB) | 10.2 | 9.8 | 11.0 | 14.2 | 13.4 |
| DQS receiver duty error, code-cell loads (ps) | 1.39 | 0.75 | 0.44 | 0.93 | 1.45 |
| Static demux: data bits in three bursts, errors; after 1 us parked | 144, 0; 0 | not run | not run | not run | not run |

Two things failed. At ff_cold_slow_rc the slicer's aperture search stopped on a numerical breakpoint; it was mended
at its cause and is kept as the row `crossed_aperture`. At ss_cold_fast_rc the DQS receiver's duty error was 2.18 ps
against the plan's 2 ps with 3 fF loads; with the receiver resized for its real load, a code cell at the held code on
each output, and 20-fin keepers in its converter, it was 1.29 ps there; with the gated output stage of the read
bursts it is 1.39 ps there, and 0.44 to 1.45 ps at the other crossings (row `crossed_dqs_amp_duty`, met at every
crossing in the CI run above).

## The logic

The logic in `rtl/` (top `munodt_logic`) calibrates the terminations and the write driver's pull-down, holds and
loads both words, sets the pins' mode, sends read commands to the DRAM, times the read gate and the demux's reset,
reads the demux's latches, trains the gate's position, checks the lane and, in write mode, sends write bursts to the
serializer (**Write bursts** below). At reset release it runs CAL, PULL_DOWN, HOLD, LOAD, ALIGN (the gate's
training), CHECK and DONE by itself, with the idle window open, or ends in FAIL with a cause. In CAL a 6-bit counter
starts at 32 and drives the replica's six legs with its plain count, taking one comparator decision every four `clk`
(750 MHz). The loop is settled while the last four counts alternate between n and n+1, never with 0 or 63 among
them, and then offers 2n+1 to the hold register, the half-LSB leg filling the step. While settled, the first
decision that repeats the previous direction raises `left` in the next clock. `left` is a status: it re-opens
settling, and the held word keeps its value.

**The pull-down loop.** CAL ends on the pull-up loop's first settled word, which stays on the second u = 1 PMOS
replica as `pd_ref` (its half-LSB leg driven, so it sits at the odd word E). PULL_DOWN then turns the pull-down pair
on (`pd_en`), switches the one comparator to its node (`cmp_sel`) and runs the same loop on the NMOS replica's count
`pd_count`, from 32, as in Section II-E of Gabara and Knauer: the same rules (undithered count, settled on an
alternation away from 0 and 63, word 2n+1, `left` in one clock), in the other direction. A node above VDD/2 means
the NMOS replica is too weak, so its count steps up; `rtl/cal.sv` serves both loops through its parameter
`ABOVE_STEPS_DOWN`. The loop settles where the NMOS replica matches the PMOS replica at E, so a comparator offset
that moves E moves the pull-down node's threshold with it and cancels in F to first order. Each loop stops on the
edge that ends its state, so the comparator is clocked on one node at a time, and `cmp_clk` is shared.

HOLD waits for the idle window with the comparator on the pull-down node: the pull-down loop keeps tracking against
the stopped pull-up word, so the F that loads always matches the E that loads with it, and `left` and the settled
flag are the pull-down loop's. The pull-up loop keeps its count and word; a drift of the pull-up during a long wait
is left to the next recalibration. The hold registers take E and F (`code`, `drive_code`) together, only while the
idle window bit is set; the replicas, the divider and the comparator are then switched off. The load puts the read
side in reset (`rx_rst` high, the gate stream shut, reads in flight dropped), and LOAD releases it 9 clocks later,
then waits until the read side counts TX_CLK. ALIGN trains the read gate (**Gate training** below) and ends with two
check reads at the trained position. CHECK then sends read bursts of BURST's WORDS, one every 7 + WORDS clocks,
runs a self-seeding PRBS7 checker over CHECK_BITS bits of them and ends in DONE if it counted no error. Every state
has a time-out register, and a time-out, a read error, a gate never found or a checker error ends in FAIL with a
cause; each loop has its own time-out and cause. Both hold registers reset to 65, a mid-range word. The loops'
RTL (`rtl/cal.sv`, `rtl/hold.sv`) has not changed since the CI run of `0ef5e92`, whose `logic` bench (cocotb, RTL in
Icarus on the model's replica curves) gives the figures of this paragraph and the table below: both loops take 94
to 233 ns from reset release to the load of E and F over the five corners, within 1 µs; from count 32 to a rail and
back, the longest, is about 264 clocks (352 ns). On the transistor replica sweeps the `odt` bench reads 104.6 ns at
tt (results table).

The pull-down cases of the `logic` bench in that run (RTL in Icarus on model curves, not transistors). The NMOS
replica's curve at each corner is a model curve whose match, the NMOS fins that equal the PMOS replica at the held
E, is 0.69 to 0.75 of E: the `odt` bench's NMOS replica sweep on the schematic gives F = 61 on E = 87 at tt, and a
DC crossing of both replicas on the schematic gave the ratio at the other corners.

| Case | E | F | Match (NMOS fins) | Reset to load of E and F |
|---|---|---|---|---|
| `test_process` tt, 0.4 mV offset, 0.2 mV noise | 87 | 61 | 60.90 | 104.7 ns |
| ss_cold | 105 | 77 | 77.17 | 179.3 ns |
| ss_hot | 115 | 87 | 86.25 | 232.7 ns |
| ff_cold | 71 | 49 | 48.99 | 94.0 ns |
| ff_hot | 75 | 53 | 52.88 | 94.0 ns |
| `test_pull_down_cancels_offset`, -4 mV on both loops, tt | 85 | 61 | 60.90 for the offset-free E of 87 (59.5 if F followed E) | F's resistance -0.16 % off |
| +4 mV | 89 | 61 | 60.90 (62.3 if F followed E) | -0.16 % |
| `test_pull_down_replica_open`, NMOS replica open | | | node stuck at VDD, count 63 | FAIL, cause 8, 401 clocks in PULL_DOWN |
| PMOS replica open | | | node stuck at ground, count 0 | FAIL, cause 8, 401 clocks |

With the NMOS replica open nothing pulls the node down, and the PMOS replica holds it at VDD: every decision says
too weak, the count saturates at 63, and the rail rule keeps it from settling. The held words of the RTL on a pair of
curves come from `munodt.logic.held_codes` (the same testbench, `tb/held_code_tb.sv`), which the `odt` and `model`
benches run on the transistor sweeps; `held_code`, which the offset bench calls, is a thin wrapper of it that
returns the pull-up loop's first settled word and the time to it.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | [0] IDLE, idle window open; [1] RECAL, write 1, acts in DONE, both loops from their held counts; [2] RESTART, write 1, both loops from count 32; [3] CLEAR, write 1, clears the left flag and LEFTCNT, REFUSED and UNDERFLOW in WRITE_STATUS, and READ REFUSED in MODE; [4] WRITE, write 1, starts a write burst as `write_command` does; only [0] reads back | 0x0001 |
| 0x1 | STATUS | [2:0] state (0 CAL, 1 HOLD, 2 LOAD, 3 ALIGN, the gate's training, 4 CHECK, 5 DONE, 6 FAIL, 7 PULL_DOWN); [6:3] cause; [7] left seen; [8] done; [9] fail; [10] the check reads at the trained gate passed (high for the clock that ends ALIGN); [11] checker locked; [12] a read in flight; [13] calibration on; [14] hold loaded; [15] read error | 0x2000 |
| 0x2 | CODE | [6:0] held word E; [13:8] live count of the pull-up loop; [14] pull-up loop settled | 0x2041 |
| 0x3 to 0x7 | TIMEOUT_CAL, _HOLD, _LOAD, _ALIGN, _CHECK | `clk` cycles | 2048, 0xFFFF, 256, 1024, 4096 |
| 0x8 | RECAL_INTERVAL | units of 1024 `clk` in DONE; 0 is off | 0 |
| 0x9 | CHECK_BITS | bits that CHECK counts after lock | 1024 |
| 0xA, 0xB | ERRCNT, BITCNT | saturating counts of CHECK | 0 |
| 0xC | LEFTCNT | `left` events since CLEAR | 0 |
| 0xD | GATE_TRAIN | read only: [5:0] FIRST, the last training's first passing position (UI); [13:8] LAST, its last; [14] TRAINED, it set GATE; [15] NONE, no position passed | 0 |
| 0xE | WORD | read only: the last word read | 0 |
| 0xF | BURST | [3:0] WORDS, 16-bit words a read burst (0 is 16); [13:8] DELAY, `clk` cycles that a read waits before it goes to the TX_CLK side (the coarse delay); [14] LONG, the DRAM's 1.5-cycle postamble | 0x0801 |
| 0x10 | GATE | [5:0] the gate's position P (UI), the port's or the last training's | 0 |
| 0x11 | MODE | [1:0] MODE requested, 0 off, 1 read, 2 write (3 is taken as 0); [2] HUNDRED, the 100 ohm setting; read only: [5:4] mode in effect, [6] 100 ohm in effect, [7] change pending; [8] STREAM WAIT, read mode with the gate stream not running (starting after a change or a reset, or stopping for a change out of read mode): read commands are refused; [9] READ REFUSED, a read command not sent since CLEAR | 0x0111, 0x0011 once the gate stream runs |
| 0x12 | TIMEOUT_PULL_DOWN | `clk` cycles in PULL_DOWN | 2048 |
| 0x13 | DRIVE | read only: [6:0] held word F; [13:8] live count of the pull-down loop; [14] pull-down loop settled | 0x2041 |
| 0x14 | WRITE | [7:0] WORDS, 16-bit words a write burst (0 is refused); [9:8] SOURCE, 0 PRBS7, 1 the training word, 2 and 3 the controller's words on `wdata` | 0x0001 |
| 0x15 | WRITE_STROBE | [3:0] PREAMBLE, [11:8] POSTAMBLE: TX_CLK periods of `ts` high before and after a write burst's data (4 DQS cycles a period); write only with BUSY low | 0x0101 |
| 0x16 | WRITE_STATUS | read only: [0] BUSY, a write burst from its command until the `clk` side sees its end; [1] READY, write mode with the TX_CLK side out of reset; [2] REFUSED, a write command refused since CLEAR; [3] UNDERFLOW, a word missing in a burst since CLEAR; [4] `tck_en`; [15:8] write bursts ended, modulo 256 | 0x0010 |

The address `reg_addr` has five bits; 0x17 to 0x1F read 0. Writes land on the rising `clk` edge with `reg_we`;
`reg_rdata` follows `reg_addr` one clock later, and the port works from the third `clk` edge after `rst_n` rises.
FAIL causes: 1 CAL time-out (the reference is out of the array's reach), 2 HOLD time-out (no idle window), 3 LOAD
time-out (no transmit clock: the read side never counted TX_CLK), 4 ALIGN time-out (the training not over in
TIMEOUT_ALIGN), 5 CHECK time-out (no PRBS7 lock), 6 CHECK bit errors, 7 read error (a word overwritten in the FIFO
into `clk`, or a read that reached TX_CLK late or over one still being read), 8 PULL_DOWN time-out (the pull-down
node out of the NMOS replica's reach, or a replica of the pair open), 9 no gate position passed the training, 10 a
check read at the trained GATE did not read the training word.

**Modes and the 100 ohm setting.** MODE requests the pins' mode: read (`odt_en`: the PMOS legs terminate at
`odt_code`, the NMOS legs off; `ctle_en` high, which also biases the DQS receiver; `tck_en` high, so that TX_CLK
runs for the gate stream), write (`drive_en` and `tck_en`: the legs follow the data through the serializer, the
CTLE off) or off (every leg off, the CTLE off, `tck_en` low and TX_CLK stopped). A request is let through only on a
`clk` edge in DONE or FAIL with no read in flight (from the edge that takes its command until the TX_CLK side has
written its last word) and no write burst busy, and then takes effect with the serializer in reset and the read gate
low; MODE reads it as pending until then. Out of read mode, the gate stream stops first and the pins change 5 clocks
later, once the clk side has seen the serializer's reset; into read mode, from write, the pins change once BUSY has
fallen and the serializer's reset is seen, at least 48 UI after it, and read commands are taken from the fourth or
fifth clk edge after the change, once the gate stream is seen running (datasheet, Modes and registers: the turnaround). A
read command that is not sent (in write and off mode, before the stream runs, outside DONE) sets READ REFUSED; in
write and off mode the read side holds `rx_rst` high. A load or a RESTART puts the pins in read mode for the bring-up (a requested
write then takes effect again in DONE). After off, TX_CLK starts again at another phase against `clk`, which moves
every gate against the round trip, so a RECAL or a RESTART must train the gate again before reads. HUNDRED gives the
100 ohm termination by shifting the pull-up word right by one in read mode (Section III-B of the paper): `odt_code`
is E >> 1 in read mode with HUNDRED, else E. Every pin control is a register, so none glitches on the edge that
changes it.

| Port | Dir | Meaning |
|---|---|---|
| `cmp_clk`, `cmp_out` | out, in | the one calibration comparator's clock and decision |
| `cmp_sel` | out | 0: comparator on RCAL; 1: on the pull-down node |
| `cal_en` | out | comparator, VDD/2 divider and pull-up replica on (CAL, PULL_DOWN, HOLD) |
| `rep_count[5:0]` | out | pull-up replica's count (half-LSB leg tied off) |
| `pd_en` | out | pull-down pair on: the second PMOS replica and the NMOS replica (PULL_DOWN, HOLD) |
| `pd_ref[6:0]` | out | the second PMOS replica's word (half-LSB leg driven): the pull-up loop's settled word |
| `pd_count[5:0]` | out | NMOS replica's count (half-LSB leg tied off) |
| `code[6:0]` | out | held E: the strobe delay's code cells |
| `drive_code[6:0]` | out | held F: the pins' NMOS legs |
| `odt_code[6:0]` | out | the pins' PMOS word: E, or E >> 1 at the 100 ohm setting in read mode |
| `odt_en`, `drive_en`, `ctle_en` | out | read mode; write mode; CTLE on and DQS receiver biased (read mode only) |
| `tck_en` | out | read and write mode: the transmit clock receiver and the dividers run (the serializer's EN) |
| `tx_clk` | in | TX_CLK, 1.5 GHz from the serializer's dividers, at exactly 2:1 with `clk`, any phase; runs while `tck_en` is high |
| `td[7:0]`, `ts`, `ser_rst` | out | to the serializer, registers on the rising `tx_clk`: in write mode the word of a TX_CLK period (`td[0]` first out), the DQS toggle enable, the serializer's reset; in read mode `td` is the gate stream inverted, `ts` and `ser_rst` low |
| `read_command` | in | one `clk` pulse a read burst, taken in DONE and read mode once the gate stream runs; any other is refused and sets READ REFUSED |
| `dram_read` | out | one `clk` pulse a read sent to the DRAM: the controller's, and the sequencer's training and check reads |
| `e[7:0]`, `o[7:0]` | in | the demux's latches E0..E7, O0..O7, static; read on the rising `tx_clk` on the read-out's schedule |
| `rx_rst` | out | the demux's reset, a register on the rising `tx_clk`: low from the period before a read's gate stream to the period after its last sample |
| `word[15:0]`, `word_valid`, `pattern` | out | each burst's 16-bit words in `clk`, bit 0 first; the pattern that reads carry: low, the gate's training word; high from CHECK on, PRBS7 |
| `write_command` | in | one `clk` pulse a write burst |
| `wdata[15:0]`, `wvalid`, `wready` | in, in, out | the controller's words for SOURCE 2: one moves on each `clk` edge with `wvalid` and `wready` high |

**Read bursts.** Every read is a burst of BURST's WORDS 16-bit words (one in training), and the logic sends each one
to the DRAM itself as a `dram_read` pulse: the controller's `read_command`, or a training or check read of the
sequencer. In `clk` (`rtl/gate.sv`) a read waits DELAY clocks in a shift register, the coarse delay, and then goes
to the TX_CLK side as a toggle with its data held beside it: its stamp (the 4-bit `clk` count at that edge), its
gate position P (GATE, or the sweep's own count in training), its length and postamble, and the read-out's counts,
worked out in `clk` from P, LATENCY and the length so that the TX_CLK side only copies them and counts down. The
TX_CLK side (`rtl/read.sv`) takes the `clk` count in Gray code once as it leaves reset and counts TX_CLK edges from
twice it. A read fires on the edge before the one whose count is twice its stamp plus 4 clocks, so every read
reaches TX_CLK a fixed number of periods after its command, whatever the phase of the two clocks. That edge drops
`rx_rst`; the next, n0, launches stream positions 0 to 7 on `td` (`td[k]` of a word is position 8j + k, `td[0]`
first out, as write data), n0 + 1 positions 8 to 15, and so on. The gate is open over positions [P, P + L + 3), or
[P, P + L + 5) with LONG, for a burst of L bits. `td` carries it inverted, low while the gate is open, since
`read_gate` opens on the serializer's output low and the serializer's reset parks that output high. Through the gate
timing block, the gate for position p changes at t(n0) + (LATENCY + p) UI + d, with LATENCY = 7 (the logic's
parameter; datasheet, Read bursts), so `rx_rst` falls 8 + LATENCY + P UI before the gate opens, with the slicer
clocks at rest. `rx_rst` rises on the edge after the burst's last sample.

The read-out samples `e` and `o` on every rising TX_CLK. The sample of edge m sits at stream position 8(m − n0) −
LATENCY, and bit b_i (slicer i mod 2, slot ((i div 2) + 1) mod 8) is taken from the first sample at a position of
at least P + 6 + i; each sample gives the next eight bits (the first fewer), and a 24-bit buffer puts them into
16-bit words in bit order. The flops on `e` and `o` are a scheduled capture, not a synchroniser (a false path in the
constraint file): in the `demux` bench a bit is final at most 114.1 ps after its edge and its latch is chosen again
at least 1291 ps after it. The words cross into `clk` through a 4-word FIFO with a Gray write pointer (18 bits: the
word, a first-word flag and the mark); the `clk` side reads one a clock whenever it sees one, and a distance of five
or more is a read error, as is a read that reaches TX_CLK late or over one still being read (cause 7, STATUS[15]).
The controller's reads must lie at least 7 + WORDS clocks apart, as CHECK's do. Each burst's first word carries the
preamble's mark: slot 0 of both slicers read 1 in the first sample, where the preamble's toggle left its decisions
of DQ high until b14 and b15 overwrite them. A gate that saw no edge leaves the last burst's latches, whose slot 0
can't read both the preamble's 1s and a training word that ends in two 0s.

**Gate training.** ALIGN sweeps the gate over 48 positions, P = 0 to 47 UI in one-UI steps (three `clk` periods of
round trip): a BL16 read of the gate's training word 0x3B45 at each, 8 clocks apart. 0x3B45 is the training word
0xED14 rotated by two bits, so that its last two bits are 0 and a gate that closes early, leaving the preamble's 1s
in slot 0, fails. A position passes when its word is 0x3B45 with the preamble's mark; GATE_TRAIN keeps the first and
last passing positions, and GATE = floor((FIRST + LAST) / 2). Two check reads at GATE follow, the first with no read
before it, and each must read the word: a gate that sits on the next read's burst passes the sweep and fails there
(cause 10). No passing position is cause 9. In the `logic` bench the training set GATE 560.0 ns after the load at
all five corners, within the 1 µs of row `gate_train_time` (whose figure the `model` bench takes from the RTL's
training on the lane's gate run at each corner). DELAY must bring the round trip into the sweep; the training
wrapper that the lane and the model bench use (`munodt.logic.gate_training`, `tb/gate_train_tb.sv`) chooses it
for round trips of about 10.3 to 95 ns and trains in 549 to 628 ns. A RECAL or a RESTART trains again; a GATE
written by the port serves until then. Steps of one UI do not always leave half a UI of margin in the static cycle
(datasheet, Gate margin).

The read cases of the `logic` bench, from a signoff sim run after the gate stream's inversion (logic bench (cocotb,
model around the RTL): 64 cases, no failure, no output unknown after reset). The bench closes the model around the
RTL in Icarus: the replica and comparator, a bench DRAM at the DRAM's timing with a round trip of 20.6 ns from the
`dram_read` edge to S unless a case says otherwise, the gate stream's serializer path (LATENCY 7 UI, d = 21 ps), the
DQS receiver with its gate, and the demux's latch rings. (new) marks a case that came with the read bursts; the
others were rewritten for them.

| Case | Run | Checked |
|---|---|---|
| `test_process`, five corners | bring-up on each corner's replica curves, comparator offset and noise | DONE; GATE = floor((FIRST + LAST) / 2), set 560.0 ns after the load; CHECK's 1024 bits with no error |
| `test_round_trip_spread` (new), 9 steps | round trip 20.6 ns plus 0 to 1,208 ps in steps of 151 ps, TX_CLK phases 47 ps apart | GATE at the middle; every gate at GATE opens in the static cycle and closes in the postamble's static phase; 1024 bits, no error; margin 0.25, 0.00, 0.76, 0.51, 0.26, 0.01, 0.76, 0.52, 0.27 UI |
| `test_gate_stream` (new) | one controller read of 32 bits at GATE | `td` low over 35 contiguous positions, `ser_rst` and `ts` low; `rx_rst` low from 8 + LATENCY + P UI and d before the opening to the period after the last sample |
| `test_controller_reads` (new) | two reads of 8 words, 15 clocks apart, after DONE | 256 bits in order, the second at the first's GATE with no training between |
| `test_long_postamble` (new) | the DRAM's 1.5-cycle postamble with LONG; two reads of 4 words | the gate open L + 5 UI, closing in the postamble's last static phase; training, CHECK and every bit read |
| `test_no_burst` (new) | no DRAM | every position fails; FAIL, cause 9 |
| `test_gate_on_another_read` (new) | DELAY 16, one training spacing too long | four positions pass on the next reads' bursts; the first check read finds none; FAIL, cause 10 |
| `test_gate_registers` (new) | | BURST 0x0801, GATE 0 and GATE_TRAIN 0 after reset; BURST and GATE written and read back |
| `test_demux_model` (new) | the bench's read path alone: L = 32, the gate opened at S + 1 UI | L/2 + 1 evaluate edges on each slicer clock, none on the released pins or at the gate's edges; b_i in its slot; slot 0 holds the preamble's 1s until b14 and b15; a gate opened 1.5 UI late, on DQS_T high, makes an extra CLK_E edge |
| `test_code_load_retrains` | RECAL in DONE onto the ss_cold curve | the load holds the read side in reset, the gate trains again, CHECK reads with no error |
| `test_read_write_read` | two reads; 300 clocks of write mode with a read command; four reads | no read to the DRAM and `rx_rst` high in write mode; every word in order at the gate trained at bring-up |
| `test_mode_change_waits_for_read` | write asked for with a read in flight; then 100 ohm, off, read and RECAL | write mode 1 clock after the read ended in that run, 6 clocks since the turnaround (below); the read whole; `odt_code` E >> 1; after off a RECAL trains the gate again before a clean read |
| `test_state_timeout`, four states | no idle window; no TX_CLK; TIMEOUT_ALIGN 300, under the sweep's 384 clocks; no PRBS7 | FAIL with causes 2, 3, 4 and 5 after each time-out |

The fault `readout_slot_without_preamble` (Using it, below) reads b_i from slot (i div 2) mod 8: every word comes
out rotated by two bits, no position passes, and a run of the `logic` bench on that copy failed 38 of the 64 cases.

**Write bursts.** In read and write mode (`tck_en` high) the serializer's dividers run, and TX_CLK comes back from
them at exactly half the `clk` period, at a phase that nobody controls. Its side of the logic (`rtl/write.sv`,
`rtl/tx_fifo.sv`) has its own reset synchroniser, held while `tck_en` is low, so it leaves reset two TX_CLK edges
after the clock starts; in read mode it hands the serializer to the gate stream and empties its FIFO, and in write
mode READY follows two `clk` edges after it leaves reset. A write command (a `clk` pulse on `write_command`, or
CTRL's WRITE bit) is taken in write mode with no mode change pending, READY high, no burst busy and WORDS not 0; any
other is refused and sets REFUSED. The `clk` side then writes WORDS words of the chosen source into an 8-word FIFO
with Gray pointers each way, one a clock while it has room, the last one tagged: PRBS7 (x^7 + x^6 + 1, the read
side's checker's polynomial and bit order, from the all-ones seed of the model's `prbs7`, running on across bursts),
the training word 0xED14, or the controller's words on `wdata`, which move on a clock with `wvalid` and `wready`
both high. The TX_CLK side waits with the serializer in reset (`ser_rst` high, `ts` low, `td` parked at 0xFF, DQ
high) until it sees a word, then releases the serializer for one lead-in period (`ts` low, `td` parked: DQS stays
parked, and DQ's post-cursor slice leaves the reset's full high for the repeated high level one period before the
preamble, so that the first data bit starts from the level that a run of ones reaches), then PREAMBLE periods of
`ts` high with `td` parked, each word as two periods (low half first, `td[0]` the first bit out), POSTAMBLE periods
of `ts` high, and the serializer in reset again. The data follow the lead-in and the preamble (the lead-in alone
with PREAMBLE 0), so they leave a fixed time after the release, and a burst's first bit a fixed number of TX_CLK
periods after its command (6.15 periods for a 1-period preamble at the bench's phase: one `clk` to the FIFO, two
TX_CLK registers for its pointer, one to launch, the lead-in, the preamble). The controller's words must come at
full rate once a burst starts; a word that is late is an underflow: its periods send the park value, the words keep
their order and come later, and UNDERFLOW is set. BUSY lasts until the `clk` side sees the burst's end (a toggle
through two registers), and a command is taken again from the next clock. A mode change waits for BUSY to fall and
takes effect on the next edge, as one waits for a read; a load waits for it too, so a RECAL in write mode ends the
burst whole first, but a RESTART cuts it (the pins go to read mode at once, and within two TX_CLK periods the gate
stream takes the serializer: `ser_rst` and `ts` low, `td` 0xFF, the gate shut). Every output to the serializer is a
register on TX_CLK. The write mode's outputs from the logic's side were tested only around a behavioural TX_CLK
(below); the serializer's transistors are not in this bench.

The `logic` bench's write cases (figures from the `logic` bench in the CI run of `0ef5e92`, before the read side was
rebuilt, which passed all 74 cases; the same cases passed again in the 64-case run above; RTL in Icarus; TX_CLK
starts 2 ns after `tck_en` rises, a round figure of the bench, not a transistor result; every burst's periods are
taken at the rising TX_CLK and serialised in the case, low half first and `td[0]` first, and checked for `ser_rst`
low from the lead-in period to the postamble's last, `ts` low in the lead-in and high from the preamble's first
period on, parked outside the data, and no TX_CLK stop inside a burst). Each case reaches DONE on read bursts first
and then asks for write mode:

| Case | Bursts | Result |
|---|---|---|
| `test_write_prbs` | 40 words of PRBS7, preamble and postamble 1 | 640 bits equal to the model's PRBS7 from its seed, the bits that the same case's read bursts carried to the checker, which counted no error; first data bit 6.15 TX_CLK periods after the command's edge, 2 after `ser_rst` falls |
| `test_write_training`, preamble 4 or 0 | 8 training words (preamble 2, postamble 3); then 6 words of PRBS7 started by CTRL WRITE (preamble 4 or 0, postamble 0) | every word 0xED14; the PRBS7 from its seed |
| `test_write_bursts_gap`, 0 or 37 clocks more | two of 16 words, preamble 3, postamble 2, the second command as soon as BUSY falls, or 37 clocks later | `ser_rst` high over the whole gap (22 or 96 periods), the PRBS7 running on, the first data bit 8.15 periods after each command |
| `test_write_port_words`, preamble 1 or 15 | 100 random words from `wdata`, offered from the command | all in order, none lost; with preamble 1 one taken every clock, with 15 the FIFO fills and `wready` holds the port once (100 words in 104 clocks) |
| `test_write_port_underflow` | 30 words from `wdata`, `wvalid` low for 4 clocks before word 10 | 6 parked periods inside the burst, the 30 words in order, UNDERFLOW set, CLEAR clears it |
| `test_write_refused` | commands in read mode, with WORDS 0, during a burst | REFUSED each time, no burst started (in read mode `ser_rst` and `ts` stay low for the gate stream), the burst in progress whole |
| `test_mode_change_waits_for_write_burst` | 60 words; read mode asked 10 clocks in | the pins, `tck_en` and TX_CLK stay in write mode to the burst's end; read mode 1 clock after BUSY falls (3.93 clocks after the postamble's last period); a read burst then reads clean |
| `test_write_tx_clock_restart` | 12 words; mode off and write again; 12 words | TX_CLK stops, the outputs stay parked and READY low; a command before TX_CLK runs again is refused; TX_CLK back at another phase (430 ps against 100 ps), the PRBS7 running on, the first data bit 6.64 periods after the command |
| `test_write_cut_and_load_waits` | 120 words with a RECAL; 60 words with a RESTART | the load 1 clock after the burst's end, the burst whole; the RESTART cuts the next burst after 12 words; a clock after the pins change, the gate stream holds the serializer (`ser_rst` and `ts` low, `td` 0xFF) |
| `test_write_registers` | | WRITE, WRITE_STROBE and WRITE_STATUS after reset and written back; CTRL WRITE outside write mode sets REFUSED |
| `test_write_reader` | made-up periods, no simulation | the bench's reader gives 0xED14 from bit 0 for a one-word burst, and flags `ts` low in a burst, a missing lead-in, `ts` high or `td` not parked in the lead-in, a TX_CLK stop, and a preamble or postamble that is not parked |

On copies of the logic with one slip each (not kept faults), the `logic` bench's direct run failed: the high half
sent first, 10 cases; the preamble one period long, 10; the generator restarting each burst, 8; a mode change not
waiting for BUSY, `test_mode_change_waits_for_write_burst`; a load not waiting for it,
`test_write_cut_and_load_waits`; a command taken before READY, `test_write_tx_clock_restart`; an underflow not
flagged, `test_write_port_underflow`; a FIFO that never reads full, `test_write_port_words` with preamble 15.

**The turnaround.** The one serializer per pin carries write data in write mode and the read gate's stream in read
mode, so a change between them hands it over with the serializer parked (`ser_rst` high, `ts` low, `td` 0xFF) and the
read gate low, while TX_CLK runs on and the trained GATE and word boundary hold (`rtl/mode.sv`; datasheet, Modes and
registers, for the waits in `clk` and TX_CLK cycles). Out of read mode `stream` falls first, the transmit side parks
the serializer within two `clk` periods, and the pins change 5 clocks after `stream` fell, once `ser_rst` reads high
through two `clk` registers. From write mode the pins change once BUSY has fallen and `ser_rst` reads high, at least
three `clk` periods (48 UI) after the serializer was parked; the transmit side then starts the gate stream, shut, and
read commands are taken from the fourth or fifth `clk` edge after the change, once the clk side sees the stream
running:
before that a controller read is refused and flagged (MODE's STREAM WAIT and READ REFUSED), as a write command
before READY is, and the sequencer's LOAD waits. A read taken on the edge that would let a change through, or sent
on the edge before, holds the change as one in flight does. A RESTART still cuts a write burst and puts the pins in
read mode at once. The `logic` bench's turnaround cases (direct run of `tb/run_logic.py` on this change, model
around the RTL: 69 cases, no failure; the bench now also counts as a violation, which fails every case that checks
for them, an edge that changes `odt_en` or `drive_en` with `ser_rst` low or the bench's GATE_T high, but a
RESTART's, and a read sent to the DRAM without the gate stream running):

| Case | Run | Checked |
|---|---|---|
| `test_turnaround_write_read_write_read` | after bring-up: 5 PRBS7 words written, 4 read, 5 written, 4 read, each read on the first edge that takes it | 160 written bits in order as the bench takes them from `td`, 128 read bits in order at bring-up's GATE with no training since, gate margin 0.25 UI; the first read 4 clocks after `odt_en` rose; write mode 8 clocks after MODE; `odt_en` at least 73.5 UI after the write's last bit left the serializer |
| `test_turnaround_waits_for_write_burst` | read mode asked 10 clocks into a 30-word burst | pending, the pins in write mode to the burst's end, 480 bits whole; `odt_en` 48.8 UI after `ser_rst` rose, 41.5 UI after the postamble's last bit left the serializer; 64 bits read after |
| `test_turnaround_waits_for_read_burst` | write mode asked 3 clocks after a read of 8 words | pending, the pins in read mode until the read side finished; write mode 6 clocks after that, 3.55 clocks after `ser_rst` rose, `td` parked between; 128 bits read whole, 80 written after |
| `test_read_refused_before_stream` | a read one clock after `odt_en` rose; a read in write mode | both refused, not sent, READ REFUSED set, STREAM WAIT high meanwhile; CLEAR clears it; a read once the reads opened reads its words |
| `test_mode_write_on_a_read_edge` | MODE written on the edge that takes a controller read | the read goes out and comes back whole; write mode after it |

**Recalibration.** After hold the replica is off, and the termination drifts with temperature: the held code at
the slow corner moves from 105 cold to 115 hot, about 0.1 % of the termination per degree. Of the 10 % that the ODT
may deviate, calibration takes up to about 6 % (a fin of quantisation, the comparator's allowed offset and the
replica's matching), which leaves about 4 %, or 40 C of drift. Set RECAL_INTERVAL so that the die moves less than
40 C between recalibrations: even the longest interval, 65535 x 1024 clocks (89 ms), covers any drift slower than
about 450 C/s. A recalibration runs both loops again, each from its held count, holds the new words inside the idle
window with the same gated load, then trains the gate again and checks, so the DRAM must answer the training reads
and CHECK's PRBS7 reads again.

![Training trace, logic on the tt replica model](doc/plots/training_trace.png)

The training trace is from the `logic` bench's case `test_process` on the tt replica curves of the model (RTL in
Icarus), in the CI run of `0ef5e92`; the bench plots it with `munodt.training_trace`.

### Through the flow

`flow/run` takes `rtl/` through the kit's stock OpenROAD flow (asap7 platform under `$FLOW_HOME`): synthesis on the
slow library, then placement, clock trees, repair, routing and the final timing at the slow and fast corners with a
5 % derate, from `flow/config.mk` and the constraint file `flow/constraint.sdc` (ps and fF). Its two clocks are
`clk` at 750 MHz and TX_CLK at 1.5 GHz; each crossing between them (the two FIFOs' Gray pointers and the words they
guard, the read commands' toggle and the data held beside it, the `clk` count in Gray code, the flags) is held to
one TX_CLK period of data path, with its hold check cut; `td`, `ts`, `ser_rst` and `rx_rst` must settle within half
a TX_CLK period of the rising `tx_clk` at the ports; and `e` and `o`, the demux's latches, are a false path, since
the read-out takes them on a schedule. It prints the worst setup and hold slack over both corners, read from the
flow's report of each corner's worst paths, and the detailed router's last count of violations; a missing report or
a line it can't read fails it. The figures of the rebuilt read side are from a flow run of `e0bdefc` (the `flow`
bench), before the gate stream's inversion. In the clean-clone CI run of `485d46c`, with the turnaround's waits:
setup slack 14.0 ps (slow corner), hold slack 6.2 ps (fast corner), 0 route violations, 60.3 CPU-minutes. In the
clean-clone CI run of `132b70e`: setup slack 17.3 ps
(slow corner), hold slack 8.4 ps (fast corner), 0 route violations, 1053 um^2 of cells at 39 %, the transmit outputs
234 to 296 ps after the rising `tx_clk` at the slow corner, 48.5 CPU-minutes. In the run of `e0bdefc`: setup slack
21.1 ps (slow corner), hold slack 9.1 ps (fast corner), 0 route violations, on a block 55.9 um square, 1048 um^2 of
cells at 39 % with 1184 registers (6541 cells); 16.6 minutes and 47.0 CPU-minutes. The transmit outputs change 228
to 292 ps after the rising `tx_clk` at the slow corner (182.1 to 255.1 ps in the CI run of `0ef5e92`, before the
read side moved into TX_CLK and deepened its clock tree), where the serializer, gate timing and lane benches drive
them at 243 ps (pending, `tx_source_delay`). At global route the read side's sums first left -48 and -72.6 ps in
TX_CLK, and the read-out window's compare -3.3 ps: the sums are now worked out in `clk` and carried with the read,
and the window is a register set on the edge before it. In the CI run of `0ef5e92`, before the rebuild: setup slack
58.2 ps, hold slack 8.0 ps, 0 route violations, a block 51.2 um square, 868 um^2 of cells at 39 % with 959
registers, in 21.4 minutes and 49.5 CPU-minutes on four threads. The flow's own `make lvs` fails as installed, so
the layout is not compared with the netlist.

The flow runs a stage at a time and stops at the first stage whose setup slack nothing after it can recover. After
synthesis (the flow's timing report of the mapped netlist), floorplan, placement, clock tree and global route,
`flow/run` reads each path group's worst setup path from the stage's report (register to register from placement
on) and its window, the time from the launching clock to the capturing clock before the setup time. Resizing,
buffering and routing only shorten what lies in between, so a window shorter than the corner's shortest clock-to-Q
plus shortest setup over the kit's flip-flops (-1.1 ps slow, -11.4 ps fast: the setup tables go negative at slow
clock edges) can't be met; before the clock tree the window is the period less uncertainty. Such a stage ends the
run with `setup_slack_stage` naming it and its worst setup slack as `setup_slack_ps`, and the script exits 0, so
the row fails on its figure (the hold and route rows get none); a report it can't read still fails the script.
With the periods in ns (the planted slip) the flow stopped after synthesis at -4018.8 ps, a run of 38 s in the
fault stage of the CI run of `0ef5e92` (-2711.3 ps in 29 s and 30 CPU-seconds on two threads in an earlier one). In
the same CI run the product passed every stage (its tightest bound 292.3 ps, after synthesis and floorplan) and
routed to the end. `NUM_CORES` sets the flow's threads; without it, as in CI, it takes four, or one a
core where the machine has fewer.

The layout plot below is drawn from the routed layout of the `flow` bench in the CI run of `0ef5e92`, before the
read side was rebuilt.

![Routed munodt_logic, M2 to M5](doc/plots/layout.png)

## Using it

The project needs the sign-off command `signoff`, installed on the machine, which judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. What is still open is listed in
`signoff/pending`, with its reason.

| Command | What it does |
|---|---|
| `make lane` | the lane on transistors at the typical corner: its figures, and the eye plot in `doc/plots/eye_tt.png` |
| `make lane-cost` | the lane of commit `50e190d` (from its own tree, made in `build/lane_cost`) and the present lane side by side at tt and ff_cold: CPU ratio, crossings, decisions and eyes (design review V5); fails while the ratio is over 0.5 |
| `make flow` | the logic through the kit's OpenROAD flow into `build/flow`: its slacks and route violations, and the layout plot `doc/plots/layout.png` |
| `make test` | netlists from the schematics, then the unit tests and `signoff run` on every configuration in `signoff/` side by side (the unit tests and the crossed corners beside the locked ones, their output printed last), each part with its wall and CPU time |

`make test` also plants ten slips in copies of the project (the sign-off's fault runs, patches in `tests/faults/`),
each of which must fail a row that passes without it:

| Slip | Where | Caught by |
|---|---|---|
| the CTLE's tail degeneration resistor typed 200k for 200 | circuit (schematic) | `h_open_1e12` (model bench) |
| the calibration comparator's input pair at a tenth of its fins | circuit (schematic) | `cal_cmp_offset_3sigma_typical` (the offset bench's comparator half alone at tt, at the limit of `cal_offset_3sigma`; one run) |
| the settle rule forgets count 63 | logic | `logic_failures` (cocotb bench) |
| the read-out takes bit b_i from slot (i div 2) mod 8, forgetting the preamble's slot | logic | `logic_failures` (cocotb bench) |
| the pull-down's shared data switch typed with a fixed fin count, not scaled with the slices: the replica calibrates, the pin is weak | circuit (schematic) | `ron_pd_dq` (odt bench) |
| the pull-down loop left in the pull-up loop's direction | logic | `logic_failures` (cocotb bench) |
| the constraint file's clock periods in ns on a kit whose SDC is in ps | layout (flow) | `flow_setup_slack` |
| the transmit FIFO sends each word's high half first | logic | `logic_failures` (cocotb bench) |
| every code cell of the DQS write strobe takes the held word's bits in reverse order | circuit (SPICE level) | `write_strobe_delay` (write_strobe bench) |
| the mode gate's DN gated by EN alone, not by TERM: TERM and EN both high turn a slice's two arrays on together | circuit (schematic) | `tx_gate_mode_table` (tx_gate bench) |

The tools are xschem, ngspice with the kit's BSIM-CMG model, Icarus Verilog, Yosys (with `read_slang`), the stock
OpenROAD flow with its asap7 platform (`$FLOW_HOME`), KLayout (and its Python module, `$PYTHON_EXE`), Python 3
with numpy, scipy, matplotlib, pytest and cocotb, and the sign-off command. `.ci/run` installs the Python packages
into `build/venv`, calls `make test`, and ends with a table of each stage's wall time and CPU time (its children's
user and system time) and the totals. The clean-clone run of `485d46c` took 3450 s and 409.7 CPU-minutes on 8 cores,
over the 30 minutes and 200 CPU-minutes aimed at (pending, `ci_time`); its budget, a table of every run's instances,
UI simulated and measured CPU time, is in the failure notes (CI time).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `spice/` | the levels above them, written by hand |
| `benches/` | every bench's plain ngspice deck (each says how to run it by hand), the bench channel and the behavioural stand-ins |
| `flow/` | the logic's flow: configuration, constraint file, run script, the per-corner report and the layout plot's generator |
| `rtl/` | the logic, SystemVerilog |
| `tb/` | the logic's cocotb bench, its reset test and the Icarus harnesses that hold a code on a replica sweep, train the read gate and trace one turnaround |
| `model/munodt/` | the bench script (`python -m munodt.bench NAME`) and the models |
| `model/tests/` | unit tests |
| `signoff/` | the sign-off configurations (locked corners, crossed corners), the locked limits and the pending list |
| `tests/cases/` | test inputs written for this project |
| `tests/faults/` | deliberate test bugs, as patches that the sign-off's fault runs apply to a copy |
| `doc/` | datasheet, design review table (reStructuredText), failure notes, plots |
