# Design review

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan. A
second reading of the plan later added three cases (S1 to S3), and a review of the first transistor lane added V1
to V9. Each finding below names the test or run that would show it again. Status says where that test stands
today.

| Tag | Failing case | Severity | Fix | Test or run | Status |
|---|---|---|---|---|---|
| R1 | The 200 ohm reference and the bench channel took `res_scale`, so calibration copied 230 ohm at ss and 170 ohm at ff and the pins missed 50 ohm by 15 % | high | RCAL, the channel, the pads and the 40 ohm driver are fixed bench parts; only on-die resistors take `res_scale` | `odt` rows at all five corners; a unit test that the channel, pads, driver and RCAL carry no corner scaling | `odt` 49.7 to 50.4 ohm at every corner; unit test in place |
| R2 | The dithered code on the replica made the comparator repeat its decision, "left" fired and the count limit-cycled 2 to 3 fins off | high | The replica takes the undithered count, the dither bit goes only into the held word (2n+1), settled means the count stayed within {n, n+1} (or {n-1, n, n+1}) over four decisions, and "left" fires in the decision that leaves that window | pytest of the calibration model at targets 2n+0.3, 2n+1.7 and 2n with a noisy comparator, and a target step that raises "left" at once | model tests in place; cocotb cases `test_noisy_target` (2n+0.3, 2n+1.7 and on a code, window opened at 0, 37, 101 and 333 clocks) and `test_left_latency` pass in the `logic` bench; the "no left in 200 decisions" on a code is superseded by V1 |
| R3 | A 52-fin comparator input pair gives 3 sigma = 8.8 mV, over the 8 mV budget, and input swapping leaves a dead band | medium | Input pair of at least 128 fins, latch of at least 32, equal source impedance, no swapping | row `cal_offset_3sigma` at every corner | met at every corner in the CI run of `8317474`: 3.79 to 4.44 mV over 40 seeds with a 256-fin input pair and 64-fin latch; the planted pair at a tenth of its fins (`cal_cmp_input_pair_tenth`) reads 12.2 mV at tt and is caught |
| R4 | CTLE and slicer offset budget had no margin: 3 sigma near 19 mV against 20 mV | medium | Total sigma at most 5 mV: slicer pair at least 40 fins a side, CTLE pair at least 40 fins, tails at least 64 fins, IN and REF halves loaded alike | row `offset_3sigma` at every corner | met at every corner in the CI run of `8317474`: 13.7 to 15.8 mV, sigma 4.5 to 5.2 mV over 40 seeds (the sigma just over 5 mV at ff_cold), the StrongARM's latch pair the largest share |
| R5 | Most of the strobe delay came from fixed devices that do not follow the code, so the sample point moved +8 to +18 ps at ss | high | Every inverting stage from the DQS amplifier to the StrongARM clock pin is a code cell with PMOS and NMOS arrays on the held code, legs copying the ODT leg, and the DQS amplifier's input stage is a scaled CTLE | `strobe` bench at all five corners; rows `sample_offset` | `sample_offset` met in the lane at every corner; after V4 the worst is 6.1 ps (ss_cold) in the CI run of `8317474`, the 4 ps stretch met only at tt; the DQS receiver's share is 12.3 ps at tt against the 10 ps planned, open as `dqs_amp_delay` |
| R6 | A PMOS-only leg is a current source over most of the swing: about 25 ohm near VDD and hundreds of ohm below 0.45 V | high | A series resistor in every leg, in replica and pins alike, so the PMOS stays in triode at the low level | pad DC sweep from 0.25 V to VDD in the `odt` bench (`odt_linearity_pct`); rows `energy` and `model_agreement` | worst -8.2 % at ss_hot; `energy` 0.80 pJ/bit at tt; the model comes later |
| R7 | CI would take 32 to 46 minutes on 8 cores | medium | Each bench computes only what it uses, circuit faults aim at short benches | `.ci/run` prints each stage's time | in place; the transistor lane alone takes about 15 minutes a corner, so the later benches need their own budget |
| R8 | A code load or an undriven DQS pair glitches the arrays and the strobe, and slips the dividers and FIFO | high | A read gate on the DQS amplifier rests its outputs low, and a code load drops the gate, holds the dividers and the receive-clock logic in reset, writes the arrays, waits at least 4 clocks, releases, realigns and checks | strobe bench gate-low case with both DQS pins at VDD; a cocotb case that loads a code while the receive clock runs | gate-low case in the strobe bench; cocotb case `test_code_load_with_rx_clk_running` passes in the `logic` bench |
| R9 | The sampling point was taken at the clock pin, not where the StrongARM samples, which is 3 to 6 ps later at ss | medium | An aperture bench gives t_ap at each corner, sample offset = t_CLK50 + t_ap - eye centre, and the strobe target is 0.5 UI + t_CTLE - t_ap | aperture measurement with known answers at plus and minus one UI, used by the lane | in place: t_ap 2.8 to 4.4 ps over corners |
| S1 | After a realign the eight-bit group can start at any of eight offsets, and a self-seeding PRBS7 checker counts no error at every one of them, so the sequencer reaches DONE with rotated words | high | Align on a fixed 16-bit training word whose rotations all differ, then run PRBS7; the cocotb bench starts from all eight offsets and compares whole word values | cocotb case `test_align_from_offset` at each of the eight offsets, words compared by value | passes in the `logic` bench; training word 0xED14, whose 16 rotations differ in at least 8 bits |
| S2 | The settled rule accepts an unreachable resistor: too low, the counter saturates at 63 (within {62, 63}); too high, it alternates 0 and 1, and a rail code is held | high | Never settled while the window holds count 0 or 63, so CAL runs to its time-out | calibration model tests with one resistor too low and one too high, both timing out; later the cocotb case | model tests in place; cocotb case `test_unreachable_reference` at 139.2 ohm (alternating 62/63), at 120 ohm and one too high, each ending in FAIL with cause 1 (CAL time-out); the planted fault `settled_accepts_rail` is caught by `logic_failures` |
| S3 | 127 bits give each slicer only half the patterns, so the doubled-wire eye reads 0.41 UI where all patterns give 0.36 UI | medium | Compare at least 254 bits in every lane run and fail a run that compares fewer | the lane bench refuses fewer than 254 compared bits | in place for `lane` and `lane_wire2x`, both comparing 264 bits; a unit test keeps the refusal for `lane_wire2x` |
| V1 | Settled on 40/41, a drift to 42 kept the window of three codes settled and "left" fired only at 43, eight clocks late | high | While settled, the first decision that repeats the previous direction raises "left" in the next clock; "left" re-opens settling, raises no FAIL, and the held word stays | cocotb `test_left_latency` measures the latency; `test_noisy_target` counts "left" on a code and checks the held word; the calibration model's tests restated for the rule | latency exactly 1 clock (1.333 ns); on a code "left" fires on about one decision in eight (21 of 243 decisions in the bench), held word within 1 fin |
| V2 | The codes of the `odt` and `lane` benches came from a Python loop, so a slip in the logic never reached a transistor row | high | Both benches sweep the replica on transistors and run the RTL in Icarus on that sweep, the comparator modelled as VDD/2, four clocks a decision | `odt` prints `cal_code` and `cal_time_ns`, `lane` prints `lane_code`, both from the RTL; pytest compares the RTL with the model's loop on the same curves | in place: in the CI run of `86b7ddc` the RTL held 87, 105, 115, 71 and 75 at tt, ss_cold, ss_hot, ff_cold and ff_hot, the codes that the loop gave before |
| V3 | At ff devices, 0 C, 0.735 V, R x1.15, C x1.10 the aperture search stopped with "timestep too small" at 356.917 ps: a source corner fell on a time point of the 0.1 ps step, and ngspice stepped onto a breakpoint 1e-23 s ahead. With that mended, the StrongARM's kickback re-crossed the pins and failed the search's single-crossing check | high | `minbreak=1e-17` in the slicer decks; only the search's lag run must cross zero once | row `crossed_aperture` in the crossed configuration at that corner; pytest of the deck option and the pin crossings | met, 3.74 ps; the aperture at tt and ff_cold is unchanged to 0.001 ps |
| V4 | Most of the strobe delay did not follow the code: the DQS amplifier's output stage was sized and benched for 3 fF but drives a code cell's 127 + 127 fins, so the eye centre came 6.3 to 7.4 ps after the sampling instant at ff and 4.4 to 5.0 ps before it at ss | high | Bench the amplifier with a code cell at the held code on each output, size its output stage for it, and centre with a load on the code cell's output, whose delay the code holds | the `slicer` bench's DQS receiver part on its code-cell load; the `strobe` bench's pad-to-clock delay and its read gate opening from rest; the lane's `strobe_delay_ps`, `data_delay_ps` and `sample_offset_signed_ps` at every corner; rows `sample_offset` and `sample_offset_wire2x` | in the CI run of `8317474` the signed offset is +0.9, -6.1, -5.4, +5.1 and +4.2 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot (was +2.7, -5.0, -4.5, +7.4, +6.3), and with doubled wire loads -0.45 to +0.02 ps from those; the strobe path's pad-to-clock delay is 18.2 to 30.9 ps and the data path's -20.6 to -13.8 ps; the read gate's clocks settle within 1 ps in 3 DQS edges at tt (`strobe` bench, `signoff sim`); the 4 ps stretch stays out of reach after three recorded attempts (failure notes) |
| V5 | The lane cost about 13 CPU-minutes a corner (2.5 CPU-s a simulated bit), so with `lane_wire2x` and 40 mismatch seeds at five corners CI would pass 30 minutes | medium | Halve the lane's work with the same answers | `make lane-cost`: both settings side by side at tt and ff_cold, the ratio of their CPU times (at most 0.5), clock and data crossings within 0.5 ps, every bit decision the same, eye width within 1 % and height within 3 % | not met: 0.903 at tt (784.6 against 869.0 CPU-s) and 1.024 at ff_cold, with every decision the same, crossings within 0.18 ps, width within 0.1 % and height within 0.9 %; three attempts in the failure notes, open as `lane_cost` |
| V6 | The block benches built their decks as Python strings (the slicer bench held 457 lines, most of them deck text), so a designer could neither read nor run a block bench as a deck | medium | Each deck is a plain ngspice file under `benches/` with its `.param` defaults and a header that says how to run it by hand; one runner (`spice.run_deck`) writes each run's top file and stimulus file beside the run, so that any run can be repeated with `ngspice -b`, checks the bench's constants against the deck's defaults, refuses a parameter that the deck lacks, and removes the deck's output files first | every block bench at tt before and after, with `signoff sim` (schematic): `slicer`, `strobe`, `odt`, `demux`, `offset`, `model`, and `channel` (its own fixed models) | done: every printed figure of the seven benches the same to its last digit before and after (CPU times aside), and the lane at tt the same in all 26 figures that are not CPU times; data files the same or apart by rounding (at most 8.75 uV, in the demux); two top files rerun by hand from another folder gave the bench's measures. The lane keeps its circuit in `benches/lane.sp` and writes its analysis, saves and energy lines, which its settings and the netlist's branches choose |
| V7 | The lane read its eye height inside the slicers' own kickback: about 30 mV of the 126.5 mV at tt, so a model of channel, ODT and CTLE alone read 155 mV, over 20 % off | high | The kickback is measured on a block bench (the CTLE driving both slicers, clocked through the strobe path at the held code) and added to the model as a template per slicer, decision and level at each clock edge | the lane prints `kickback_dip_mv` beside the eye height, and `eye_height_model_error_pct` at every corner (row `model_agreement`) | met at every corner in the CI run of `86b7ddc`: model within 1.0 to 6.7 % of the transistors; the dip reads 20.4 to 30.5 mV on transistors and 19.6 to 31.0 mV in the model |
| V8 | After hold the replica is off, so a swing from cold to hot moves the ODT unseen: a code held at ss_cold reads about 54.8 ohm at ss_hot | medium | A recalibration interval register: the sequencer wakes the replica and comparator, tracks from the held count and loads the new word inside the idle window with the gated load | cocotb `test_recal_interval_follows_temperature`: the ss_cold curve moves to the ss_hot one after hold | passes: the recalibration starts 1024 clocks after DONE from the held count and holds 115 within 1 fin; the interval needed is in the README |
| V9 | `make lane` on a fresh clone ended in `Error 1` before the eye plot was copied, because a row printed nothing | medium | The target reports unmet rows and fails only when the lane did not run to its figures | `make lane` on a fresh clone with an empty HOME: exit code and the plot's time stamp | on a fresh clone of `86b7ddc` with an empty HOME it exited 0, printed its table with every row met, and wrote `docs/plots/eye_tt.png` as its last step |
