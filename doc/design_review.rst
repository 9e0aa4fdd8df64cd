Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan. A
second reading of the plan later added three cases (S1 to S3), a review of the first transistor lane added V1
to V9, and a review of the specification as built, with the plan beyond it, added B1 to B6 and W1 to W5 (the ones
that the receive path's, the write driver's and the write lane's changes answer are below; W4 and B2 belong to the
byte and later margin work). A review of the write path as built, with the plan for read bursts, the pin and the
byte, added D1 to D10; all but D3, which belongs to the byte, are answered below.
Each finding below names the test or run that would show it again. Status says where that test stands
today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 25 30

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The 200 ohm reference and the bench channel took ``res_scale``, so calibration copied 230 ohm at ss and 170 ohm at ff and the pins missed 50 ohm by 15 %
     - high
     - RCAL, the channel, the pads and the 40 ohm driver are fixed bench parts; only on-die resistors take ``res_scale``
     - ``odt`` rows at all five corners; a unit test that the channel, pads, driver and RCAL carry no corner scaling
     - ``odt`` 49.7 to 50.4 ohm at every corner; unit test in place
   * - R2
     - The dithered code on the replica made the comparator repeat its decision, "left" fired and the count limit-cycled 2 to 3 fins off
     - high
     - The replica takes the undithered count, the dither bit goes only into the held word (2n+1), settled means the count stayed within {n, n+1} (or {n-1, n, n+1}) over four decisions, and "left" fires in the decision that leaves that window
     - pytest of the calibration model at targets 2n+0.3, 2n+1.7 and 2n with a noisy comparator, and a target step that raises "left" at once
     - model tests in place; cocotb cases ``test_noisy_target`` (2n+0.3, 2n+1.7 and on a code, window opened at 0, 37, 101 and 333 clocks) and ``test_left_latency`` pass in the ``logic`` bench; the "no left in 200 decisions" on a code is superseded by V1
   * - R3
     - A 52-fin comparator input pair gives 3 sigma = 8.8 mV, over the 8 mV budget, and input swapping leaves a dead band
     - medium
     - Input pair of at least 128 fins, latch of at least 32, equal source impedance, no swapping
     - row ``cal_offset_3sigma`` at every corner
     - met at every corner in the CI run of ``8317474``: 3.79 to 4.44 mV over 40 seeds with a 256-fin input pair and 64-fin latch; the planted pair at a tenth of its fins (``cal_cmp_input_pair_tenth``) reads 12.2 mV at tt and is caught
   * - R4
     - CTLE and slicer offset budget had no margin: 3 sigma near 19 mV against 20 mV
     - medium
     - Total sigma at most 5 mV: slicer pair at least 40 fins a side, CTLE pair at least 40 fins, tails at least 64 fins, IN and REF halves loaded alike
     - row ``offset_3sigma`` at every corner
     - met at every corner in the CI run of ``8317474``: 13.7 to 15.8 mV, sigma 4.5 to 5.2 mV over 40 seeds (the sigma just over 5 mV at ff_cold), the StrongARM's latch pair the largest share
   * - R5
     - Most of the strobe delay came from fixed devices that do not follow the code, so the sample point moved +8 to +18 ps at ss
     - high
     - Every inverting stage from the DQS amplifier to the StrongARM clock pin is a code cell with PMOS and NMOS arrays on the held code, legs copying the ODT leg, and the DQS amplifier's input stage is a scaled CTLE
     - ``strobe`` bench at all five corners; rows ``sample_offset``
     - ``sample_offset`` met in the lane at every corner; after V4 the worst is 6.1 ps (ss_cold) in the CI run of ``8317474``, the 4 ps stretch met only at tt; the DQS receiver's share is 12.3 ps at tt against the 10 ps planned, open as ``dqs_amp_delay``
   * - R6
     - A PMOS-only leg is a current source over most of the swing: about 25 ohm near VDD and hundreds of ohm below 0.45 V
     - high
     - A series resistor in every leg, in replica and pins alike, so the PMOS stays in triode at the low level
     - pad DC sweep from 0.25 V to VDD in the ``odt`` bench (``odt_linearity_pct``); rows ``energy`` and ``model_agreement``
     - worst -8.2 % at ss_hot; ``energy`` 0.80 pJ/bit at tt; the model comes later
   * - R7
     - CI would take 32 to 46 minutes on 8 cores
     - medium
     - Each bench computes only what it uses, circuit faults aim at short benches
     - ``.ci/run`` prints each stage's time
     - in place: ``.ci/run`` prints each stage's wall and CPU time and the totals; 1581 s and 116.6 CPU-minutes on 8 cores in the clean-clone run of ``012aabb`` (design review B4, W5)
   * - R8
     - A code load or an undriven DQS pair glitches the arrays and the strobe, and slips the dividers and FIFO
     - high
     - A read gate on the DQS amplifier rests its outputs low, and a code load drops the gate, holds the dividers and the receive-clock logic in reset, writes the arrays, waits at least 4 clocks, releases, realigns and checks
     - strobe bench gate-low case with both DQS pins at VDD; a cocotb case that loads a code while the receive clock runs
     - gate-low case in the strobe bench; cocotb case ``test_code_load_with_rx_clk_running`` passes in the ``logic`` bench
   * - R9
     - The sampling point was taken at the clock pin, not where the StrongARM samples, which is 3 to 6 ps later at ss
     - medium
     - An aperture bench gives t_ap at each corner, sample offset = t_CLK50 + t_ap - eye centre, and the strobe target is 0.5 UI + t_CTLE - t_ap
     - aperture measurement with known answers at plus and minus one UI, used by the lane
     - in place: t_ap 2.8 to 4.4 ps over corners
   * - S1
     - After a realign the eight-bit group can start at any of eight offsets, and a self-seeding PRBS7 checker counts no error at every one of them, so the sequencer reaches DONE with rotated words
     - high
     - Align on a fixed 16-bit training word whose rotations all differ, then run PRBS7; the cocotb bench starts from all eight offsets and compares whole word values
     - cocotb case ``test_align_from_offset`` at each of the eight offsets, words compared by value
     - passes in the ``logic`` bench; training word 0xED14, whose 16 rotations differ in at least 8 bits
   * - S2
     - The settled rule accepts an unreachable resistor: too low, the counter saturates at 63 (within {62, 63}); too high, it alternates 0 and 1, and a rail code is held
     - high
     - Never settled while the window holds count 0 or 63, so CAL runs to its time-out
     - calibration model tests with one resistor too low and one too high, both timing out; later the cocotb case
     - model tests in place; cocotb case ``test_unreachable_reference`` at 139.2 ohm (alternating 62/63), at 120 ohm and one too high, each ending in FAIL with cause 1 (CAL time-out); the planted fault ``settled_accepts_rail`` is caught by ``logic_failures``
   * - S3
     - 127 bits give each slicer only half the patterns, so the doubled-wire eye reads 0.41 UI where all patterns give 0.36 UI
     - medium
     - Compare at least 254 bits in every lane run and fail a run that compares fewer
     - the lane bench refuses fewer than 254 compared bits
     - in place for ``lane`` and ``lane_wire2x``, both comparing 264 bits; a unit test keeps the refusal for ``lane_wire2x``
   * - V1
     - Settled on 40/41, a drift to 42 kept the window of three codes settled and "left" fired only at 43, eight clocks late
     - high
     - While settled, the first decision that repeats the previous direction raises "left" in the next clock; "left" re-opens settling, raises no FAIL, and the held word stays
     - cocotb ``test_left_latency`` measures the latency; ``test_noisy_target`` counts "left" on a code and checks the held word; the calibration model's tests restated for the rule
     - latency exactly 1 clock (1.333 ns); on a code "left" fires on about one decision in eight (21 of 243 decisions in the bench), held word within 1 fin
   * - V2
     - The codes of the ``odt`` and ``lane`` benches came from a Python loop, so a slip in the logic never reached a transistor row
     - high
     - Both benches sweep the replica on transistors and run the RTL in Icarus on that sweep, the comparator modelled as VDD/2, four clocks a decision
     - ``odt`` prints ``cal_code`` and ``cal_time_ns``, ``lane`` prints ``lane_code``, both from the RTL; pytest compares the RTL with the model's loop on the same curves
     - in place: in the CI run of ``86b7ddc`` the RTL held 87, 105, 115, 71 and 75 at tt, ss_cold, ss_hot, ff_cold and ff_hot, the codes that the loop gave before
   * - V3
     - At ff devices, 0 C, 0.735 V, R x1.15, C x1.10 the aperture search stopped with "timestep too small" at 356.917 ps: a source corner fell on a time point of the 0.1 ps step, and ngspice stepped onto a breakpoint 1e-23 s ahead. With that mended, the StrongARM's kickback re-crossed the pins and failed the search's single-crossing check
     - high
     - ``minbreak=1e-17`` in the slicer decks; only the search's lag run must cross zero once
     - row ``crossed_aperture`` in the crossed configuration at that corner; pytest of the deck option and the pin crossings
     - met, 3.74 ps; the aperture at tt and ff_cold is unchanged to 0.001 ps
   * - V4
     - Most of the strobe delay did not follow the code: the DQS amplifier's output stage was sized and benched for 3 fF but drives a code cell's 127 + 127 fins, so the eye centre came 6.3 to 7.4 ps after the sampling instant at ff and 4.4 to 5.0 ps before it at ss
     - high
     - Bench the amplifier with a code cell at the held code on each output, size its output stage for it, and centre with a load on the code cell's output, whose delay the code holds
     - the ``slicer`` bench's DQS receiver part on its code-cell load; the ``strobe`` bench's pad-to-clock delay and its read gate opening from rest; the lane's ``strobe_delay_ps``, ``data_delay_ps`` and ``sample_offset_signed_ps`` at every corner; rows ``sample_offset`` and ``sample_offset_wire2x``
     - in the CI run of ``8317474`` the signed offset is +0.9, -6.1, -5.4, +5.1 and +4.2 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot (was +2.7, -5.0, -4.5, +7.4, +6.3), and with doubled wire loads -0.45 to +0.02 ps from those; the strobe path's pad-to-clock delay is 18.2 to 30.9 ps and the data path's -20.6 to -13.8 ps; the read gate's clocks settle within 1 ps in 3 DQS edges at tt (``strobe`` bench, ``signoff sim``); the 4 ps stretch stays out of reach after three recorded attempts (failure notes)
   * - V5
     - The lane cost about 13 CPU-minutes a corner (2.5 CPU-s a simulated bit), so with ``lane_wire2x`` and 40 mismatch seeds at five corners CI would pass 30 minutes
     - medium
     - Halve the lane's work with the same answers
     - ``make lane-cost``: the lane of ``50e190d`` from its own tree and the present lane side by side at tt and ff_cold, the ratio of their CPU times (at most 0.5), clock and data crossings within 0.5 ps, every bit decision the same, eye width within 1 % and height within 3 %
     - at the limit: with the stepping settings alone 0.903 at tt and 1.024 at ff_cold (three attempts in the failure notes); with the 220-device demux, the replica and comparator out of the lane and a shorter aperture search, the last run gave 0.491 at tt (313.7 against 638.7 CPU-s) and 0.502 at ff_cold, and nine runs 0.45 to 0.57 (the reference's own CPU time moved from 480 to 664 s between runs), with every decision the same, crossings within 0.16 ps, width within 0.02 % and height within 0.8 %; open as ``lane_cost``. The lane's whole bench is 254 to 286 CPU-s a corner in the CI run of ``b4380e1``, and 221 to 246 CPU-s with the drivers on its pads in that of ``012aabb`` (not compared with the reference in one run)
   * - V6
     - The block benches built their decks as Python strings (the slicer bench held 457 lines, most of them deck text), so a designer could neither read nor run a block bench as a deck
     - medium
     - Each deck is a plain ngspice file under ``benches/`` with its ``.param`` defaults and a header that says how to run it by hand; one runner (``spice.run_deck``) writes each run's top file and stimulus file beside the run, so that any run can be repeated with ``ngspice -b``, checks the bench's constants against the deck's defaults, refuses a parameter that the deck lacks, and removes the deck's output files first
     - every block bench at tt before and after, with ``signoff sim`` (schematic): ``slicer``, ``strobe``, ``odt``, ``demux``, ``offset``, ``model``, and ``channel`` (its own fixed models)
     - done: every printed figure of the seven benches the same to its last digit before and after (CPU times aside), and the lane at tt the same in all 26 figures that are not CPU times; data files the same or apart by rounding (at most 8.75 uV, in the demux); two top files rerun by hand from another folder gave the bench's measures. The lane keeps its circuit in ``benches/lane.sp`` and writes its analysis, saves and energy lines, which its settings and the netlist's branches choose
   * - V7
     - The lane read its eye height inside the slicers' own kickback: about 30 mV of the 126.5 mV at tt, so a model of channel, ODT and CTLE alone read 155 mV, over 20 % off
     - high
     - The kickback is measured on a block bench (the CTLE driving both slicers, clocked through the strobe path at the held code) and added to the model as a template per slicer, decision and level at each clock edge
     - the lane prints ``kickback_dip_mv`` beside the eye height, and ``eye_height_model_error_pct`` at every corner (row ``model_agreement``)
     - met at every corner in the CI run of ``86b7ddc``: model within 1.0 to 6.7 % of the transistors; the dip reads 20.4 to 30.5 mV on transistors and 19.6 to 31.0 mV in the model
   * - V8
     - After hold the replica is off, so a swing from cold to hot moves the ODT unseen: a code held at ss_cold reads about 54.8 ohm at ss_hot
     - medium
     - A recalibration interval register: the sequencer wakes the replica and comparator, tracks from the held count and loads the new word inside the idle window with the gated load
     - cocotb ``test_recal_interval_follows_temperature``: the ss_cold curve moves to the ss_hot one after hold
     - passes: the recalibration starts 1024 clocks after DONE from the held count and holds 115 within 1 fin; the interval needed is in the README
   * - V9
     - ``make lane`` on a fresh clone ended in ``Error 1`` before the eye plot was copied, because a row printed nothing
     - medium
     - The target reports unmet rows and fails only when the lane did not run to its figures
     - ``make lane`` on a fresh clone with an empty HOME: exit code and the plot's time stamp
     - on a fresh clone of ``86b7ddc`` with an empty HOME it exited 0, printed its table with every row met, and wrote ``docs/plots/eye_tt.png`` as its last step
   * - B1
     - The receive path assumed a free-running DQS: when the read gate drops between read bursts RX_CLK stops, the FIFO read on and failed with cause 7, and handled like a load the dividers restarted on whichever strobe edge came first, so the word boundary moved from burst to burst
     - high
     - Burst mode: the read gate follows read commands, the FIFO's read side stops and both pointers hold while it is low, the demux sits in a static reset and releases on its third CLK_O edge after RST falls, RST falls one clock after the gate opens (past the DQS receiver's turn-on pulse), and only the bursts' data groups enter the FIFO, tagged, so the slip that ALIGN found on the first burst holds
     - cocotb burst cases (gaps of 3.3 to 23 clocks, slips 0 to 15, no training word after the first burst, words in flight at the closing, a short postamble); the ``demux`` bench's release count at every corner (rows ``demux_release_edges``, ``demux_errors``); the transistor run ``lane_burst`` at tt (rows ``burst_errors``, ``burst_bits``); the fault ``burst_read_runs_on``
     - in the CI run of ``012aabb``: the logic bench 60 cases, 0 failures; ``lane_burst`` 128 bits after the gap at the held boundary, 0 errors (and 48 of 48 in the first burst); release on the third CLK_O edge at every corner; the fault caught (17 failures). The receiver needs a 7-cycle DQS postamble, open as ``burst_postamble`` Superseded by the read bursts at a DRAM's timing (D1, D2, D4, D6): burst mode, the release count, ``lane_burst`` and the fault ``burst_read_runs_on`` went with the dynamic demux; the FIFO now takes the read-out in TX_CLK, the demux is reset between bursts with its latches held, and every read is a burst (read lane at every corner, logic bench, ``demux_hold``); ``burst_postamble`` is closed in the CI run of ``132b70e``
   * - B3
     - The slicer clocks overshoot the rails, -0.13 V and 0.79 V at tt, as the code cell's input devices couple the DQS receiver's fast edge onto its output
     - low
     - Bound it when the strobe path is next resized (the byte's fan-out); until then print it
     - the lane prints ``clock_min_v`` and ``clock_max_v`` at every corner
     - printed in the CI run of ``012aabb``: -0.17 V to 0.85 V at worst (ff_cold); not yet bounded
   * - B4
     - CI took 49 to 56 minutes: two rounds of ten lane runs of 13.5 CPU-minutes, then a fault stage bound by a whole flow on the slipped constraints
     - medium
     - A demux of at most 250 devices (220), the replica and comparator out of the lane, a shorter aperture search, and a flow that stops at the first stage whose setup slack no later stage can recover
     - ``.ci/run`` on a clean clone: each stage's wall and CPU time and the totals
     - the clean-clone run of ``b4380e1``: 1597 s wall and 124.0 CPU-minutes on 8 cores (the locked configuration 1427 s: its benches 915 s, the five faults 511 s side by side, bound by the offset bench's rerun for ``cal_cmp_input_pair_tenth``); the lane 254 to 286 CPU-s a corner; the slipped flow stopped after synthesis in 26 s. With the write driver, that of ``012aabb``: 1581 s and 116.6 CPU-minutes (the locked configuration 1443 s: its benches 844 s, the seven faults 599 s, bound by the same rerun, 587 s)
   * - B6
     - The review table was not where the specification keeps it
     - low
     - The review table is ``doc/design_review.rst``, reStructuredText, with the datasheet, failure notes and plots beside it in ``doc/``
     - the file's place, and a docutils parse of it without warnings
     - done
   * - W3
     - Every return from a write to a read lost the word: the mode change drops the read gate and the dividers restart at an arbitrary phase
     - high
     - As B1: a return to read is a read burst after a gap; a mode change takes effect only with the read gate low
     - as B1, and the logic bench's read-write-read case
     - as B1 for the read side, and the cocotb case ``test_read_write_read_bursts`` (read bursts, 300 clocks of write mode, four read bursts with no training word: every word in order, no slip) with the modes of the logic; the write path's serializer is not built yet
   * - B5
     - The sampling point's supply sensitivity was unmeasured: the strobe path is some 23 ps of CMOS from pad to clock and the data path a resistor-loaded CTLE, so supply noise moves the sampling instant against the eye, while the model assumes 1 ps rms of random jitter and nothing for supply
     - medium
     - A strobe bench case at tt with a 35 mV step and a 500 MHz sine on the IP's VDD, the CTLE's delay under the same step, and the sampling-point jitter for a stated supply noise in the datasheet
     - the ``strobe_supply`` bench at tt (row ``sampling_supply``, within 0.10 ps/mV either way)
     - met in the CI run of ``012aabb``: the strobe path and the CTLE move the sampling point -0.052 ps/mV against the eye (the strobe path -0.0525, the CTLE -0.001; a step up -0.043), their share alone: the slicer's aperture and the DQ termination's pull to VDD, not in the bench, move it further the same way; a 20 mV sine at 500 MHz moves the clocks 1.88 ps peak to peak, following as a step does; 10 mV rms of supply noise gives more than 0.52 ps rms of jitter (datasheet, Strobe)
   * - W1
     - The pull-down loop could balance only with no pull-down: built on the RCAL node, the divider has the 200 ohm bench resistor to ground in parallel, so the count runs to 0 and CAL times out at every corner; the replica's half-LSB leg was tied off, so it could not sit at an odd held word
     - high
     - A second u = 1 PMOS replica at the pull-up loop's word, its half-LSB leg driven, over a u = 1 NMOS replica on the pull-down count, on a node of its own; the one comparator's input pair behind matched switches (RCAL or that node) with the same switch on its reference side and the decoupling behind the switches; the pull-down loop is the pull-up loop's module with its direction inverted, run after it, and both words load together in the idle window
     - the ``odt`` bench at every corner: the NMOS replica's sweep on transistors at the held E, the RTL in Icarus on both sweeps, F and the pull-down on each pin (rows ``ron_pd_dq``, ``ron_pd_dqs_t``, ``ron_pd_dqs_c``) and ``drive_cal_time`` on the ``model`` bench; cocotb ``test_process``, ``test_pull_down_replica_open`` (its own cause 8), ``test_pull_down_cancels_offset``; the faults ``pull_down_direction_of_pull_up`` and ``nmos_array_data_switch_unscaled``
     - met at every corner in the CI run of ``012aabb``: F of 47 to 83 fins, the pull-down 49.8 to 50.6 ohm on each pin (49.9 to 50.9 ohm at the five crossed corners), both words loaded 99 to 217 ns after reset; the open NMOS replica ends in FAIL with cause 8; a 4 mV offset on both loops moves E by 2 fins and leaves F on its match; the faults caught (55 logic failures; the unscaled data switch reads 68 to 85 ohm)
   * - W2
     - The write strobe delay was sized from a lightly loaded cell: the read strobe's code cell (8.4 ps) drives a StrongARM clock and 3 fF; in a chain each cell drives the next cell's 254 fins, so five cells gave 76 ps, 34 ps past the DQ eye centre at the DRAM pad
     - high
     - The chain sized on a block bench where each cell drives the next and the last drives the DQS write gate and the DQS_T and DQS_C pre-drivers: three code cells of u = 1 on E and 20 fF (13.4 ps a cell at tt), 53.5 ps between the pads, which is half a UI and the 11 to 15 ps by which the DQ eye's centre at the DRAM pad lags the middle of its pad crossings (two cells at half a UI put the strobe 10.8 and 14.6 ps early there); the byte's per-bit transmit delay is the byte's
     - ``write_strobe`` bench at every corner (row ``write_strobe_delay``, 49.5 to 57.5 ps) and its fault ``write_strobe_code_bits_reversed``; the write lane's DQS offset at the DRAM pad at every corner (rows ``write_dqs_offset`` and ``write_dqs_offset_stretch``)
     - met at every corner in the CI run of ``d225c05``: 52.3 to 54.7 ps between the pads, the DQS crossing -6.4 to +3.3 ps from the DQ eye centre at the DRAM pad (within 8; the 4 ps stretch missed at ss_cold and ss_hot, -4.7 and -6.4 ps); the reversed code bits caught
   * - W5
     - CI could not hold the planned runs: the driver's legs and pre-drivers added at least 63 instances to each read pad, the write lane as first drawn was about 1,000 instances, and four lane-class benches at five corners took 45 to 50 minutes
     - medium
     - Budgets in instances: at most 40 added to each read pad (the driver adds 16: the NMOS array's code switch a leg and one shared data switch, and one pre-driver of four devices for each array, shared by the four slices); the write lane at most 650 (it is 583: ``tck_amp`` 26, ``ser`` 185, ``write_strobe`` 126, three write gates 42, four drivers 204) and three lane-class benches in CI; the offset bench in parts, so that the comparator's fault reruns its half alone, and the crossed configuration beside the unit tests
     - ``.ci/run``'s stage times; the driver's instance count, which a unit test reads from the netlists against the file's header
     - not met: the clean-clone run of ``d225c05`` took 2496 s and 268.6 CPU-minutes (the write lane 467 to 564 CPU-s a corner, the flow 1387 s from its start 613 s into the locked benches, the faults 399 s); the same read lane took 1.6 times the CPU of the run of ``012aabb`` (1581 s, 116.6 CPU-minutes) on that run's machine (391 CPU-s for the read lane at tt alone on an idle machine, against 246); open as ``ci_time``; with the pin slice (CI run of ``485d46c``) the instance budgets are missed too: the write lane is 701 (the receiver's inputs off on its pads 39, the read gate 12, four mode gates of 26 and the DQS split, was three write gates of 14), and each read pad adds more than 40 over its bare array: DQS_T and DQS_C 44 each (the driver's 16, its mode gate, half the split), DQ 119 (two slices' arrays and pre-drivers, two mode gates); open as ``instance_budgets``
   * - D1
     - With both receiver outputs resting low when the gate is low, opening and closing the gate in the DRAM's static preamble and postamble (DQS_C high) raised and dropped CLK_O, so a BL16 burst gave CLK_E 9 evaluate edges and CLK_O 10, and the two halves of the demux paired each even bit with the wrong odd bit
     - high
     - The DQS receiver stays biased through read mode (ON) and EN gates its output stage alone, CKT's stage NOR-type (rests low) and CKC's NAND-type (rests high), so the gated clocks rest as a static DQS leaves them (CLK_E low, CLK_O high) and the gate's edges in a static phase make none of their own; the demux's counters are static and held in reset between bursts
     - the read lane's evaluate edges at each slicer clock in each burst (row ``burst_clock_edges``) and its second burst compared at the first's boundary; ``strobe_gate`` bench (rows ``gate_glitch`` and ``gate_rest``, the gate toggled while DQS is static, the rest levels with the pins released); the crossed duty row
     - met in the CI run of ``132b70e``: 65 evaluate edges on each slicer clock in every burst at every corner, none in the gaps, the second burst at the first's boundary with no bit shift; ``strobe_gate``: the largest glitch on either slicer clock as the gate opens and closes on a static DQS 0.18 to 0.35 % of VDD, the gated clocks' rest within 1.2 to 2.0 % of their rails, at every corner; crossed duty error at most 1.45 (0.44 to 1.45 over the five crossings, CI's crossed configuration) ps
   * - D2
     - The word was registered by RX_CLK, the strobe divided by four, 2.5 strobe periods after its last bit, so a burst's last group waited for strobe edges that a DRAM's half-cycle postamble never gives, and over the gap the dynamic flops could not hold it
     - high
     - A static demux of 294 devices: per slicer eight latches chosen one-hot by a static Johnson counter on that slicer's own clock, each bit final on its own edge; the logic samples all sixteen on TX_CLK and takes each bit on its schedule from the trained gate, the last ones after the gate closes with no strobe edge; every node that holds data across a gap is static
     - the read lane's every data bit of two bursts with a half-cycle postamble, the last group included (rows ``read_postamble``, ``prbs_errors``); ``demux`` bench (row ``demux_hold``, a burst's last bits read after 1 us with the clocks parked; a 1.5-cycle postamble burst); the logic's ``test_long_postamble``; a hand run of the lane at tt with a 1.5-cycle postamble
     - met in the CI run of ``132b70e``: 256 bits and no error at every corner with no DQS crossing after the last bit's, ``demux_hold`` 0 errors at every corner (144 bits of three bursts with no error, a bit final 75 to 114 ps after its edge and its latch chosen again 1,291 to 1,314 ps after it, 294 devices); the demux bench's 1.5-cycle burst and ``test_long_postamble`` with no error; the lane's hand run at tt with the 1.5-cycle postamble read 256 bits with no error, two crossings after the last bit's, 66 evaluate edges a burst on each clock (datasheet, Read bursts)
   * - D4
     - The gate had to open inside the DRAM's 167 ps static preamble cycle and close inside its 83 ps postamble, but GATE stepped in 1,333 ps ``clk`` periods, the arrival moved with an unmeasured round trip, and the bench placed the gate knowing its own DRAM
     - high
     - The gate timing block: the write path's transmit clock receiver and serializer carry the logic's gate stream (inverted) in read mode into a ``read_gate`` cell on the receiver's EN, one-UI steps from TX_CLK; the logic trains the position over 48 one-UI steps with BL16 reads of 0x3B45 at bring-up and keeps the middle of the passing range in GATE (UI); no passing position ends in FAIL cause 9; the lane's gate comes from that training (the RTL in Icarus) on the model at the corner through the gate timing block's transistors
     - ``gate_timing`` bench at every corner (rows ``gate_latency``, ``gate_residual``, ``gate_step_min``, ``gate_step_max``, ``gate_monotonic``, ``gate_width``); the logic bench's round trip spread over a whole ``clk`` period (nine round trips) and its no-burst case; row ``gate_train_time`` (model bench, every corner); the read lane at every corner
     - met in the CI run of ``132b70e``: ``gate_timing`` LATENCY 7 UI at every corner, residual -12.0 to -6.2 ps, steps 82.0 to 84.6 ps, monotonic; the gate trained to 24 UI (positions 23 to 26 pass) in 560 ns at every corner, opening 0.47 to 0.53 UI after the static cycle's start at the IP's pads; open: with one-UI steps the training can't tell where inside a UI the gate falls, so over the logic bench's nine round trips the opening lay 0.00 to 0.76 UI from its static phase's nearer end (model); half-UI steps are not built (``gate_margin``)
   * - D5
     - CI's total stood at 268.6 CPU-minutes, past 200, before the turnaround and the byte; held to two cores a run took 7703 s and failed, since the flow had not finished inside its bench's 40 minutes while the other benches shared its cores
     - high
     - A budget table of instances times bit times at the measured rates in the failure notes (CI time), closed before a run is added; the flow's cells a site apart (pin access 0.8 CPU-minutes a run, was 4.4) on four threads at most, 90 minutes for its bench; the unit tests beside the locked configuration; the comparator's fault on a row of its own at tt (one run, was five one after another); the turnaround within 1,200 instances and 10 CPU-minutes (its issue)
     - ``.ci/run``'s stage table on a clean clone; the ``turnaround`` bench's instance count (row ``turnaround_instances``, at most 1,200) and its printed CPU time
     - not met: the clean-clone run of ``485d46c`` took 3450 s and 409.7 CPU-minutes on 8 cores (the read lanes 155.6 CPU-minutes at 1,007 instances, the write lane 57.3 at 701, the flow 60.3, the faults 342 s side by side), on a machine that ran the unchanged demux bench in 1.5 times its CPU of the run of ``132b70e`` (2573 s, 283.3 CPU-minutes); the turnaround at tt: 1,133 instances (met) and 11.5 CPU-minutes (missed; about 8 at the earlier run's rates), its rows met (64 bits each way, 0 errors, no DQS receiver edge between the bursts); the budget table is in the failure notes (CI time). Not run on two cores: some 205 minutes of CPU-bound work there, past CI's 120. Open as ``ci_time``
   * - D6
     - The burst bench drove DQS parked where a DRAM releases it; the receiver, biased off with the gate, needed 35 strobe edges to settle within 1 ps, sampled a burst's first bits up to 3.4 ps off, and at ff_cold the first preamble edge after a park came some 16 ps early
     - high
     - The bench DRAM switches its 40 ohm drivers off between bursts (the IP's ODT pulls the pins to VDD) and sends a static driven cycle and one toggling cycle before the data; the receiver stays biased through read mode and only its output is gated, opening and closing in driven static phases
     - the read lane at every corner in bursts with the pins released (rows ``read_bursts``, ``read_preamble``, ``burst_first_bit_clock``: the slicer clock at a burst's first data bit against one in mid-burst, each against its own DRAM edge)
     - met in the CI run of ``132b70e``: the first bit's clock 0.48, 0.79, 0.55, 0.62 and 0.95 ps off at tt, ss_cold, ss_hot, ff_cold and ff_hot; against the crossing at the IP's pads, printed beside it, 1.6 to 3.2 ps, since the channel moves the first crossing after the static cycle and the clocks do not follow it; the ``lane_burst`` bench is gone
   * - D7
     - The write lane started DQS with its first data word and left that word's runt crossings out of the eye; with them the height at the DQS crossing is 54.4 mV at ss_cold, and a DRAM would take that word as data
     - high
     - The bench sends the logic's burst: the serializer released one period before the preamble (DQ at its repeated high, DQS parked), one preamble period of TS high with TD parked, the data, a postamble; every data bit compared
     - the ``write_lane`` rows over every data bit of the burst at five corners
     - met in the CI run of ``0ef5e92``: 264 data bits at the DRAM's fixed positions with 0 errors at every corner, the height at the DQS crossing 73.2 and 71.5 mV at ss_cold and ss_hot, every write row met over every data bit
   * - D8
     - The write lane's DRAM found its bits at any UI offset, so a whole-UI slip between DQS and DQ could not show; it did hide one: DQS = CK made the preamble seven crossings long and put data bit 0 on a falling DQS_T edge
     - high
     - The bench DRAM takes bit 0 at the crossing after the preamble's eight and every later bit at the next, with no search; the serializer's DQS = CKB while TS is high, high in TD0's UI, its latch held by EN while the clocks are parked
     - unit tests that move DQ by one UI against the strobe (errors counted) and by none (no errors); row ``ser_dqs_phase`` (UIs of wrong DQS phase in the serializer bench, every corner); ``write_prbs_errors`` at the fixed positions
     - met in the CI run of ``0ef5e92``: ``write_prbs_errors`` 0 and ``ser_dqs_phase`` 0 at every corner; the slip that the search had hidden read 131 of 264 bits in error before the serializer's fix (failure notes, Write lane); the one-UI unit tests in place
   * - D9
     - The write lane's measurement tests missed slips: the eye's worse side alone, a 0.5 VDDQ threshold, VDD for VDDQ, an energy window moved by 8 UI, a NaN that gave NaN figures; the height was read at the eye's centre only
     - medium
     - Tests with unequal eye sides in both orders, unequal supplies, rising currents that a window shift changes (relative tolerance), a NaN in every column at every level; ``eye_height_at_strobe_mv`` printed beside the centre's
     - the write lane's unit tests; row ``write_eye_height_at_strobe`` (at least 70 mV at ss_cold and ss_hot)
     - tests in place, each slip of the review planted by hand on a copy failing at least one; ``write_eye_height_at_strobe`` met in the CI run of ``0ef5e92``: 73.2 and 71.5 mV at ss_cold and ss_hot (80.1 and 82.1 at the eye centre)
   * - D10
     - The read eye's height was read at the eye's centre, while the slicers sample 3.8 to 6.5 ps away at four corners where their own kickback dip sits (88.4 and 83.8 mV at the instant at ss_cold and ss_hot against 129.0 and 123.5 printed); ``judge()`` had no test
     - high
     - ``eye_height_at_sample_mv``: the worse slicer's height at its CLK 50 % crossing plus the aperture, per slicer beside it; tests of ``judge()`` and the timing functions on tables of known answer (factor 2, falling edge, aperture flipped or dropped, thresholds, unequal slicers in both orders, energy window, NaN and missing columns at every level)
     - row ``eye_height_at_sample`` (at least 60 mV at ss_cold and ss_hot); the lane's unit tests
     - met in the CI run of ``0ef5e92``: 88.4 and 83.8 mV at the sampling instant at ss_cold and ss_hot (129.0 and 123.5 at the eye centre), 108.8, 125.9 and 105.7 mV at tt, ff_cold and ff_hot; every mutation that the review listed is caught by a test
