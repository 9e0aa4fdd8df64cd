# Design failures

One note a failure: what went wrong, why, and what fixed it. Figures are from schematic simulations in ngspice.

## Calibration comparator and offset bench

**Comparator offset 3.4 mV from its own latch and its sources.** The first `cal_cmp` had a systematic offset of
+3.37 mV at ff_cold (7.22 mV at |mean| + 3 sigma against 8). A NAND latch straight on SB and RB loaded them
differently with the decision it held; matched inverters ahead of a NOR latch brought it to 2.3 mV. The rest was
kickback recovering through unequal source resistances (the divider against the replica node); an equal 1 pF on
both inputs brought it to 0.34 mV, the divider's own DC error.

**Shared enable coupled the instances.** The offset bench's first cal search drove the enables of its 41 parallel
comparators from one 1 kohm net and read -0.9 mV with no mismatch: kickback reached the shared net through the
divider switch's overlap capacitance. Each instance has its own enable source, and the cell buffers EN inside.

**Slow operating points of the parallel decks.** The decks of 40 instances took 300 to 480 Newton iterations with
gmin stepping. The nominal instance is solved alone first and its node voltages set every instance's `.nodeset`:
7 to 14 iterations.

**Noise referred behind the input capacitor.** The first comparator noise read 4.2 mV: it was referred to the source
behind the 1 pF, so the RC roll-off inflated it up to 33 GHz. Referred to the IN pin it is 0.33 mV at tt.

**Undecided latch under the fault.** With the input pair at a tenth of its fins, one latch at ss_cold was only
0.27 V apart 150 ps after the clock, and the run gave no figure. Decisions are read at 200 ps, where 0.3 VDD apart
counts as committed.

**A measure at the stop time.** `.meas ... find at=` the stop time failed as out of interval; it reads 1 ps before.

**Noise referred to the pin once the pin had a switch.** With the input select (design review W1), the 1 pF moved
behind the matched switches onto the input pair's gates, and the comparator's noise at tt read 2.37 mV rms in
place of 0.33: the noise run still referred it to the IN pin, which now follows the source at every frequency, so
the density referred to the source counted whole up to 33 GHz. Referred to the gate, where a DC shift of IN lands
whole, it is 0.33 mV again (odt bench at tt, schematic).

## Lane cost (design review V5, at the limit)

The lane must cost half its CPU time with the same answers. Where the time goes, measured at tt: 872 CPU-s in all,
of which the held code 16 s, the slicer's aperture search 81 s, the model's part 42 s, Python about 10 s, and the
transient 650 to 720 s. Profiled, the transient is 46 % BSIM-CMG evaluation, 15 % maths library and 7 % Jacobian:
some 930 devices a Newton iteration, 620 of them in the demux, 3.5 to 3.8 iterations a time point, and 87 % of the
steps at the 2 ps ceiling. Three attempts, each with `make lane-cost` or a 3 ns window at tt:

1. **A longer step.** 3 ps (PWL sources) and 4 ps stopped with "timestep too small" at the first slicer decisions
   (0.28 and 0.18 ns at tt), with and without `minbreak`, `rshunt`, `itl4=50`, `xmu=0.4`, and with gear at 4 ps and
   at 3 ps with `maxord=3`; 2.5 ps with B-source drivers ran at tt with a ratio of 0.845 but eye height 3.0 % off,
   and stopped at ff_cold (0.27 ns). Holding the step to 2 ps with a bench source until 1.6 ns let 4 ps run, but
   an 8 ns test cost 279 s against 196 s, and the clocks moved 0.41 ps.
2. **Tolerances and solvers.** reltol 2e-3 and 1e-2, abstol and vntol, KLU, bypass, gear, trtol 3 and 20: no
   change in the iterations a time point or the cost.
3. **Fewer source corners and aperture runs (kept).** The driver waveforms as B-sources of time, so that the PWL
   corners (three to four a UI) no longer cut the step: 9 % fewer Newton iterations, clocks within 0.07 ps. The
   aperture searched within a quarter UI of the clock edge: the same answer with 4 of 24 runs fewer. Side by side
   (`make lane-cost`): 784.6 against 869.0 CPU-s at tt (0.903) and 821.5 against 802.6 at ff_cold (1.024, the
   reference running last on a lighter machine), every bit decision the same, crossings within 0.18 ps, eye width
   within 0.1 % and height within 0.9 %.

The ratio of 0.5 stays out of reach with these settings: the time points are set by the circuit's edges at a 2 ps
step, and each costs the same evaluations. What would halve it is fewer devices a time point (the demux's
flip-flops are two thirds of them), not a setting.

4. **Fixed costs and the replica out of the lane (kept).** From here `make lane-cost` runs the lane of 50e190d
   from its own worktree, with its own netlists, code and settings, beside the present one. Timed from each
   run's files at tt in its run against 8a7e99f: the transient 545 s, the aperture search 37 s in 20 runs, the
   model's block runs 20 s, the held code 8 s and Python 9 s of the reference's 620 CPU-s. Five cuts, none of
   which moves a transistor answer:
   - The replica and the calibration comparator, off after hold, left the lane's deck: the lane takes the read
     path alone (`rx_path`, which `munodt_rx` now holds beside them), 921 devices in place of 985 (counted from
     the netlists, leaves included; the 930 quoted before for the whole lane was a lower count). The transient
     took 483 s against 545 s (-11 %; 7 % fewer devices, the rest the machine's load). Every crossing at tt is
     the same to 0.001 ps; the energy loses their leakage (0.80835 against 0.80838 pJ/bit).
   - The aperture is bisected over a sixteenth of a UI after the CLK crossing, then the next sixteenth if the
     flip lies beyond, and an end is checked only when no step confirmed it. The spans' ends are points of the
     search from a quarter UI either side, so the answer is the same (3.41797 ps at tt, 3.09245 ps at ff_cold,
     3.74349 ps with doubled wire loads at tt) in 10 runs in place of 20: 16.8 s against 36.9 s.
   - Each aperture run starts its first CLK edge at 30 ps in place of 100 ps, since nothing moves before it, and
     stops 1.75 UI after the test edge in place of 2 UI: 342 ps in place of 433 ps. Stopped at 400 ps, a run gave
     the same waveform point for point (runs rise_9 and fall_9 of 16a6747 at tt), but the decision is read at
     402 ps, 1.5 UI after the CLK crossing, which lags the source's edge by 11 ps; the decision now fails when it
     lies outside the run. The three apertures above came out the same with it.
   - The slicer input's delay behind the sent bits, a search of 2000 trials over the whole run, is found once
     a lane run in place of six times, and the lane's model no longer checks the CTLE fit on its training run
     (the model bench still prints it): 6.2 against 11.8 s of Python, profiled on the tables of the lane-cost
     runs at tt. Vectorising the search itself saved nothing (0.92 against 0.89 s).
   - Tried and not kept: cutting the model's block runs (7 s for the front end's 10.9 ns, 9 s for the kickback's
     2.5 ns with the whole strobe path) would change the model's figures for a few seconds a corner, and the
     held code's replica sweep (8 s) is the termination bench's deck.

   Side by side (8a7e99f against 50e190d, three runs at once on a machine shared with other jobs, CPU of each
   whole sign-off command): 535.7 against 620.7 CPU-s at tt (0.863) and 503.0 against 627.3 at ff_cold (0.802),
   every bit decision the same, clocks within 0.12 ps and data within 0.01 ps, eye width the same and height
   within 0.84 % (ff_cold; identical at tt).
5. **The lean demux (220 devices in place of 644).** With it the lane holds 497 devices (counted from the netlists). Side by side, e978705
   against 50e190d: 286.7 against 560.6 CPU-s at tt (0.511) and 261.7 against 587.1 at ff_cold (0.446); with the
   shorter aperture runs and no fit check, 7b3723f: 308.9 against 661.4 at tt (0.467) and 333.9 against 663.9
   at ff_cold (0.503); the same code again, 9fc31b8: 303.3 against 632.1 (0.480) and 349.5 against 652.6
   (0.536); after the logic's merge, 2d058ba: 313.7 against 638.7 (0.491) and 316.3 against 629.6 (0.502); and 42addcb,
   three lanes at once on an otherwise idle machine: 275.5 against 483.0 (0.570) and 224.0 against 490.6 (0.457).
   The slicers' decisions are the same: the new demux frames its words two bits later, so its stream is the
   reference's shifted by two bits, the same over the 262 bits that both hold; crossings within 0.002 ps at tt
   and 0.16 ps at ff_cold, eye width within 0.02 % and height within 0.8 %. At tt the transient took 255 s, the
   model's runs 21 s, the aperture 18 s, the held code 9 s and Python 6 s, against 575, 21, 45, 9 and 11 s
   (7b3723f). By the transient alone, the work that the demux set, the ratio was 0.44 to 0.49 in the last three
   runs.

A CPU figure carries the machine's load: alone at tt, the lane of 16a6747 printed 502.5 CPU-s beside two other
lanes, and that of 8a7e99f 519.0 CPU-s beside a router on 8 threads; e978705 and 7b3723f, some 6 CPU-s apart,
gave 0.511 and 0.467 at tt, and the reference itself 560.6 and 661.4 CPU-s. The same deck ran up to 1.5 times as
long in one run as in the other of the same pair (the model's kickback run, 12.4 against 8.6 s at tt in the run of
9fc31b8). The ratio now sits at 0.45 to 0.54, 0.49 on average over the eight, around 0.5: what is left is the
model's block runs (20 to 30 s), the aperture (18 to 25 s in 10 runs of a 31-device deck at a 0.1 ps step) and the
held code's replica sweep (8 to 12 s), about a fifth of the lane.

**Crossings moved with the step.** Read by straight-line interpolation between time points, a clock crossing moved
up to 0.49 ps between 2 and 3 ps spacing. The lane's waveforms are resampled to 0.25 ps through a cubic spline
before they are judged; the same reference settings then read 127.03 mV and 2.82 ps at tt (126.52 mV and 2.71 ps
before).

**Pad-to-slicer delay stopped the lane at ff_cold.** Pairing each pad crossing with the nearest slicer-input
crossing failed at ff_cold, where the CTLE's peaking puts the slicer input's crossing 42 ps ahead of the pad's,
more than half a UI, and a one-bit pad pulse dips only 26 mV past VREF. Each signal is now timed by the agreement
of its sign with the sent bits.

## Lane assembly

**A repeated time point stopped lane_wire2x at ff_hot.** In the first CI run of the doubled wire loads, the slicer's
aperture search at ff_hot stopped with "time does not rise strictly": ngspice had written the run's last time point
twice (with `minbreak=1e-17`, a breakpoint within it of the stop time). Every table read from wrdata now drops a row
whose time equals the one before it, keeping the later; a unit test holds the case.

**Stand-in demux ignored its reset.** In the behavioural development lane the divider ran straight through reset.
The digital nodes of the XSPICE stand-in were named `rst`, `qe` and `qo`, which ngspice, being case-blind, joined to
the analog ports `RST`, `QE` and `QO`. The digital nodes now carry their own names.

**Stand-in bridges ignored their delays.** The XSPICE bridges of the stand-ins were given 0.1 ps delays, below the
1 ps that ngspice accepts, and it warned on each of them. The delays are 1 ps.

**Transistor demux gave the lane no operating point.** With the transistor flops in the lane, ngspice stopped with
"Transient op failed, timestep too small": the latches and master-slave flops have no clean DC solution. The lane
now starts from zero with `uic` and ramps every supply and bench reference over 100 ps, and the reset is held until
1 ns, so nothing is compared before the circuit has settled.

**Sampling point 8.8 ps late with a two-cell strobe.** Sized on the slicer bench's CTLE delay, the two-cell
chain put the sampling instant 8.8 ps after the data eye centre in the transistor lane at tt, and 17 fF more of
middle-node load (added on a misread of the eye's sign) made it 15.6 ps. The CTLE delay of a single edge does not
tell where the eye of a lossy channel is centred, so the lane's own eye is the reference. Each clock is now one code
cell after the DQS amplifier, taken from the amplifier's other output, and the lane samples within 7.4 ps of the
centre at every corner. With the read gate low the clocks now rest high.

**Gear stalled on the channel at ff_cold.** With gear integration and a 2 ps largest step the lane stopped at
291 ps with "timestep too small" on a node of the DQ line. The lane runs with trapezoidal integration and a 2 ps
largest step; over the first 3.5 ns at tt its clock and data crossings agree with a 1 ps gear run within
0.05 ps.

**Aperture search stopped on a breakpoint.** At ff devices, 0 C, 0.735 V with on-die R x1.15 and C x1.10 the
slicer's aperture search stopped with "timestep too small" at 356.917 ps, under gear and under trapezoidal
integration alike. A source corner lay on the same 1 fs grid as the time points after a clock corner, and ngspice
kept a breakpoint 1e-23 s ahead and stepped onto it. The slicer decks set `minbreak=1e-17`; the aperture at tt and
ff_cold did not move.

**Kickback failed the aperture search's crossing check.** With that mended, a later run of the same search failed
"the step crossed zero 3 times at the pins": the StrongARM's kickback through the 450 ohm x1.15 source re-crossed
zero 4 and 5 ps after the step. Only the run that measures the pins' lag must now cross once.

**DQS receiver duty error at a crossing.** At ss devices, 0 C with on-die R x0.85 the receiver's outputs stay high
2.18 ps longer than half a period, over the plan's 2 ps: the input stage's crossing rises 27 mV and the converter's
trip does not follow. Both outputs stretch alike, so CLK_E to CLK_O stays within 0.005 ps. Open in the pending list;
it needs a change of the amplifier's converter.

## Termination

**12 kohm per fin ran out of code.** With 12 kohm in series with each lvt PMOS fin the replica needed 124 to 133
fins at ss_hot, beyond the 123 that the calibration loop can hold (no window touching count 63 may settle). The leg
is now an slvt PMOS with 10 kohm per fin, and the held code runs from 71 (ff_cold) to 115 (ss_hot).

**Replica sweep stopped on a recovered singular matrix.** A `.control` loop of `alter` and `op` over the code
starts each operating point from the last, and the NAND stacks fell back to gmin stepping, which printed
"singular matrix" on the way to a correct answer. The sweep now steps the code as a slow transient with a settling
check, the pin deck sets `.nodeset`s on the gate drivers, and the log check no longer treats a recovered singular
matrix as fatal.

## Data path

**Latch repeated its last decision.** With the first NAND SR latch, the StrongARM's SB and RB saw a load that
depended on the held Q, so at plus or minus 10 mV the slicer repeated its previous decision. The devices gated by SB
and RB were moved to the bottom of the stacks.

**Clock to Q too slow at ss.** The NAND latch gave 33 to 36 ps clock to Q at ss_cold against 25 ps. The latch now
pulls Q up directly from SB and QB down from an inverted copy, giving 22 ps.

**CTLE pair in triode.** With an slvt input pair, IN at VDD left the pair with 50 mV across it. The pair is lvt.

**Tail mismatch dominated the CTLE offset.** Undegenerated tails put 2.85 mV of output offset per mV of tail
threshold mismatch. A 200 ohm resistor under each tail and 3.2 kohm under the reference brought it to 0.9 mV/mV.

**Slicer offset over budget.** A 48-fin pair with an 8-fin latch gave 5.4 to 6.3 mV sigma, mostly from the latch
NMOS. The StrongARM is now 80 fins a side with 40-fin latch NMOS and 12-fin PMOS (4.4 mV over 20 seeds at tt).

**AC-coupled DQS amplifier drifted.** After a static DQS the AC-coupled converter came back with 9 and 16 ps
delays on its two outputs. The converter is DC-coupled skewed inverters with a cross-coupled pair.

**Duty error at ss_cold.** With a 1-fin cross-coupled pair the duty error was 2.0 ps, because the inverter trip
moves against the common mode with temperature. The pair is 6 fins and the stages were resized (1.0 ps at most).

**False operating points.** The OSDI BSIM-CMG operating point at times converged to 1e14 V or NaN, and a plain
`.op` left an evaluating slicer on its metastable point. The slicer benches use a transient operating point
(`optran`), a large shunt resistance and a rail check on every waveform.

## Strobe

**Strobe sized for the planned CTLE delay.** The first chain carried 40 fF on each middle node for a CTLE delay of
about +10 ps, but the slicer bench measures the CTLE's zero crossing 6 to 7 ps *ahead* of its input (the peaking
makes the output cross first), so the strobe came out 19 ps late at tt. The load was removed.

**Strobe bench had no operating point with a clock high at t = 0.** Newton found no solution for a StrongARM latch
clocked high from the start. The bench opens the read gate 10 ps into the run, as a real read gate would.

**Gated clocks read low after power-up.** The strobe bench's gate-low case first read the resting clocks 81 mV below
VDD at 100 ps, because the code cells settle with about a 20 ps time constant at the end of the supply ramp. The
droop is read from 200 ps, after which it is about 1 mV at most.

**DQS amplifier benched at 3 fF (V4).** The amplifier's output stage was sized and benched for 3 fF, but it drives
a code cell's input, 127 PMOS and 127 NMOS fins at every code. With that load its sampling edge took 11.6 ps at tt
and the CKC high time came about 3 ps short, because the stacked-PMOS rise took 10 ps against 5.6 ps for the fall.
The slicer bench now loads the amplifier with a code cell at the held code on each output, and the output stage was
resized (NOR PMOS stack 28 to 46 fins, NMOS 24 to 32).

**Resizing for speed broke the crossed duty row.** The first sizing that met the plan's 10 ps at tt (converter 52/26
fins, keepers 4, NOR 40/32: 9.85 ps) gave a duty error of 5.09, 3.08 and 2.70 ps at ss_cold_fast_rc,
ss_hot_fast_rc and ff_hot_slow_rc against 2 ps: the input common mode moves about 20 mV with on-die R, and 4-fin
keepers could not pull out the two converters' shared trip error. 20-fin keepers and a 64/32 converter hold it
(1.29 ps at worst of the crossings, then 0.58 to 1.61 ps); a 52-fin NOR PMOS gave 2.06 ps at ss_cold_fast_rc and
46 fins centred it. The cost is 12.3 ps for the amplifier at tt against the plan's 10 ps, which stays open as
`dqs_amp_delay` in `signoff/pending`.

**Stretch of 4 ps out of reach by sizing (three attempts).** Pad to CLK_E in ps at tt / ss_cold / ff_cold, from the
strobe bench's clock deck at the held codes; the stretch needs the ss_cold to ff_cold spread near 3 ps:

| Attempt | tt | ss_cold | ff_cold | Spread | Lane offset, signed, tt / ss_cold / ff_cold |
|---|---|---|---|---|---|
| before (output stage for 3 fF) | 19.00 | 23.62 | 15.58 | 8.04 | +2.7 / -5.0 / +7.4 |
| 1. converter x2 | 17.50 | 21.47 | 14.57 | 6.90 | not run |
| 2. converter 52/26, keepers 4, NOR 40/32, 7 fF on the code cell | 16.88 | 20.89 | 14.08 | 6.81 | +2.29 / -5.63 / +7.06 |
| 3. converter 64/32, keepers 20, NOR 46/32, 3 fF on the code cell (kept) | 20.72 | 25.05 | 17.45 | 7.60 | +0.84 / -6.22 / +5.07 |

Other sizings (NOR x2 alone, the converter's trip raised, keepers of 16, converter x3) fell between these. The
converter's pull-up, which makes the sampling edge, is driven from a drain low of about 0.28 V, and its speed alone
moves about 6 ps from ff to ss, while the data eye centre moves about 4.4 ps the other way; the code cell's load
cannot correct that, since its delay scales with the capacitance (0.40, 0.45 and 0.50 ps per fF at ff_cold, tt and
ss_cold). A load switched by the complement of the code (127 - E, 56 fins at ff and 22 at ss) would add delay at ff
and take it away at ss; it is a new cell and was not built. The lane offsets above are from `signoff sim` lanes of
each sizing (schematic); the kept design's figures in CI are in the datasheet.

**Strobe bench's estimate far from the lane.** The strobe bench's single-edge `strobe_error_ps` reads -11.3 ps at tt
where the lane reads +0.84 ps; the lane stays the reference for the sampling point, and the strobe bench's change
in pad-to-clock delay predicted the lane's change in offset within 0.14, 0.21 and 0.46 ps at tt, ss_cold and ff_cold.

**Two benches ran each transient twice.** The slicer bench's DQS receiver run and the strobe bench's clock run
held a `.meas` line and a control section with `run`; in batch mode ngspice then runs the transient once for the
`.meas` and again for the `run` (a test deck took 350 against 162 CPU-s). Their measures now read the control
section's run.

**Supply staircase timed the wrong edges.** The first cut of the strobe bench's supply runs (design review B5) left
out the pad crossings of the run's last half period, as the clock run does, so the last level kept two of its three
DQS_C edges; and each level's timed window ran into the next step's ramp, so its supply average read part of the
step. The unit tests on synthetic waveforms caught both before a transistor run. Now only the last quarter period
is left out (the clocks follow their pads by 19 to 23 ps at tt, and a later edge fails the pairing), and each window
ends an eighth of a period before the next step.

**The gated receiver for read bursts (design review D1, D6).** Two failures while the DQS receiver was made to stay
biased through read mode with its output alone gated (`signoff sim` runs of the `strobe`, `slicer` and crossed
`slicer_dqs_amp` benches, schematic):
- *The gated outputs moved once the bias stayed on.* With EN low, the converters' outputs still toggle with DQS and
  moved CKT and CKC 33 mV at tt through the output devices' gate-drain capacitance (the slicer clocks 16.5 mV)
  against 4-fin hold devices. Fix: 16-fin holds, 11 mV on the clocks (1.6 % of VDD), 0.05 ps on the sampling edge.
- *The first NAND stage skewed CKC's duty.* A single 24-fin pull-up over a 48 and 64-fin NMOS stack gave CKC a 13.06
  ps rise against an 11.72 ps fall at tt, 1.34 ps of duty error against 0.35 before. Fix: 27 fins over 40 and 64,
  12.33 against 12.13 ps, 0.26 ps at tt and at most 1.45 ps at the crossed corners.
- *Open: the strobe bench's supply part stops at ff_cold* on its range check, before and after this change: the code
  cells' Miller kick takes the slicer clocks 0.18 to 0.20 V below VSS there. No row runs that part off tt; the
  `strobe_timing` bench gives the other corners' timing without it (pending: `strobe_kick`).

## Demux

**Demux bench past its time limit.** Device evaluation took 90 % of the first tt run, which ran past 15 minutes.
The flop lost its QB, the maximum step went to 2 ps (crossings agree within 0.8 ps with a 0.5 ps run), and the run
was cut to 32 words. A 4 ps step stopped with "timestep too small" at ff_cold.

**Reset floated with the clock resting high.** The first dynamic demux (215 devices) cleared each flop only on the
node that its resting clock leaves floating, taking CLK_O as resting low; for the synchroniser and the counter that
was the slave. The strobe path rests CLK_E and CLK_O high while the read gate is low, and those five masters would
then float for as long as the strobe is parked. Their D is low in reset, so they now clear master and slave
(`flop_clear`) and hold with CLK_O resting either way.

**First-word search met the PRBS7 repeat.** The bench's search for the first word matched the same eight bits one
PRBS7 period later when started past them. It now searches one period from the first bit taken after RST falls.

**Slicer-like stimulus arrived early.** The bench's data changed 9.3 ps after its clock, not about 20 ps, because
the clock drivers carry the slicer pin load. The data sources start 10.7 ps later and the bench checks the delay.

**The static demux (read bursts).** Four failures while the ring demux that replaced the dynamic one was built
(`signoff sim` runs of the `demux` bench, schematic, design review D2):
- *The 1 us park could not share the bursts' run.* With a largest step of 1 ns, 100 ps or 20 ps ngspice stopped with
  "timestep too small" as the counters switched (tt); a tighter charge tolerance failed later or needed twice the
  points of a 2 ps step. Fix: the bursts run at a 2 ps largest step and save their last state; the park is a second
  run from it, every node set, stepping at up to 1 ns since nothing switches.
- *The stimulus's slicer outputs came 7.5 ps late* (27.9 ps after their clocks, not about 20): the bench counted a
  half-ramp term twice. Fix: the delay from mid-ramp; the bench's 15 to 25 ps check reads 16.6 to 22.7 ps.
- *Side O's first decision would have landed in slot 1* (found working out the timing, before a run): CLK_O parks
  high, so its first edge after a park is a fall, which steps its counter before the first evaluate edge. Fix: side
  O's decode one Johnson state later, so that O_7 is the open latch in reset and the first CLK_O rise lands in O_0.
- *Not all of the last 16 bits can be held over the park.* The last CLK_E fall steps the even counter, so the latch
  of b_(L-16) reopens 15 UI after its edge and follows b_(L-2). The logic reads it on schedule first (6 UI after its
  edge); `held_errors` compares the 16 outputs with what the demux model says they hold.

## Read bursts

**The gate's opening counted as a release edge.** With RST falling as the read gate opens on a parked DQS (DQS_T
low, DQS_C high), a `lane_burst` run at tt (`burst_A`, schematic) put the first data bit at bit 2 of the second word, not
bit 0, and lost the last two bits of each burst: 2 errors in the first burst of 48 bits and 2 in the second of 128.
Cause: while the DQS receiver's bias comes up from rest, its outputs both rise for a moment, so CLK_O falls 34 ps
after the gate's 50 % and rises again at 99 ps, a full-swing pulse that the demux's synchroniser takes as its first
edge (a hand run of the strobe deck, the gate opening on a parked DQS, showed the same pulse). The demux then released
one preamble edge early, and the 3-cycle postamble, sized for a word boundary on the first data bit, ended before
the word holding the last two bits was registered. Fix: RST falls one logic clock (1.333 ns) after the gate
opens, past the pulse, with DQS still parked; the first preamble edge comes two unit intervals later.

**Clocks settle slower after a parked DQS than after a running one.** The strobe bench's clocks settle to 1 ps in 3
DQS edges when the gate opens on a running DQS with ideal pads. In the lane, after DQS has been parked through the
channel, the first preamble edges came 21 to 22 ps early (CLK_E) and 11 to 12 ps late (CLK_O), and the two clocks
converged alternately, within 1 ps after 13 edges in the first burst and 27 in the second (run `burst_2`, tt,
schematic); the clocks of the first data bits sample up to 2.3 and 3.5 ps from the steady instant. Not fixed: the
eye over the second burst's data is as wide as the lane's (datasheet, read bursts), and a 3-cycle
preamble is what the demux's release count needs; a longer one would not reach 1 ps either.

**The drivers ran off the rails after the last burst.** With the postamble lengthened to the 7 cycles that the
logic's burst window needs, the `lane_burst` run at tt stopped at 25.37 ns with "timestep too small" on a node of
the DQ line, under trapezoidal and gear integration alike (run `burst_post7`, schematic). The CTLE's OUTN had been
climbing since 24.03 ns, to 10 V, and DQS_T's driver was heading below -5 V. Cause: past its last point, an ngspice
B-source's `pwl(time, ...)` goes on along its last segment (a three-point test deck reads 19.2 V at 3 ns on a ramp
that ended at 1 V at 1.1 ns), and the drivers' PWL ended on the ramp of their last change. The earlier run whose rows
were met (`burst_3`) had the same ramp after its second burst's data, outside the bits that it compared. Fix: one
PWL for the lane's and the burst run's drivers (`pattern.pwl_points`), which ends on a flat point at the last slot's
end; a unit test holds it. The lane at tt gave the same 264 decisions, eye height (109.25 mV) and width (0.901 UI)
after the change as before it (`signoff sim` at tt, schematic): its last driver change comes after its compared
words.

## Read gate timing and training

**The read gate landed 0.3 UI early.** The first `read_gate`, a NAND and one inverter (about 8 ps), put GATE_T 18.5
to 30.5 ps short of a whole UI after its TX_CLK rise: d = -0.37 UI at ss_cold, past the 0.3 UI of `gate_residual`
(`gate_timing` at tt, ss_cold and ff_hot, schematic). Cause: the serializer's OUT changes only 6.5 to 6.7 UI after the
TX_CLK rise that launched its word, since TX_CLK itself comes late through the dividers. Fix: more small LVT inverters
that follow the dividers across corners (LATENCY 7 UI at every corner).

**A serializer in reset opened the gate.** The serializer's reset parks its OUT high, and the first `read_gate` was
OUT AND MODE, so the gate stood open whenever the serializer was held in reset in read mode, which the logic does at
the read mode's start. Fix: the stream is inverted (GATE_T = MODE and not OUT, five stages), so that a serializer
parked by its reset keeps the gate shut; the logic sends the gate inverted on td. At tt the residual moved from
-3.7 to -9.6 ps (`gate_timing` at tt, schematic), inside its 25 ps.

**One-UI steps can't guarantee half a UI of gate margin (open).** Every pass or fail boundary of the training is a
DQS edge a whole number of UI from the static cycle's start S, so a sweep in one-UI steps shows which UI the gate
falls in, never where inside it. The passing range is four positions (gate opening from S - 1 to S + 3 UI; an opening
in the release passes, since the gated receiver rests in the static state, and one in the preamble's first high UI
passes, since the gate's own edge then samples the preamble's high DQ), and its middle rounded down opens the gate
anywhere in (S, S + 1] UI: 0.00 to 0.76 UI in the nine round trips of the logic bench's spread case (model around the
RTL). No burst failed, since the gated receiver makes no edge of its own in either static phase, but half a UI is not
guaranteed. Fix, not built: gate steps of half a UI (a half-UI delayed copy of GATE_T chosen by a register bit),
which put the rounded-down middle in (S + 0.5, S + 1] UI (pending: `gate_margin`).

**Stale latches passed a gate that saw no burst.** The demux's static latches keep the last burst, so a gate that
saw no edge re-read the training word and passed (logic bench). Fix: each burst's first sample must read the
preamble's 1 in slot 0 of both slicers, and a position passes only with it.

**Arithmetic on the 1.5 GHz path.** The flow's global route left -48 ps, then -72.6 ps, on chained adds in TX_CLK
(P + 16 W + 3 and the ceiling of (P + 6 + LATENCY) / 8), then -3.3 ps from the read-out window's compare through the
chunk stage. Fix: the adds are made in `clk` (750 MHz) and carried with each read, and the window is a register set
on the edge before, from down-counters.

**A leftover read toggle became a read after each load.** Resetting the read side at LOAD took the clk side's last
toggle again as a new read, which set the error flag and ended the RECAL bring-up in FAIL cause 7 (logic bench).
Fix: the toggle counts as seen until the side's TX_CLK count starts.

**A stale write burst after a read-mode spell.** With TX_CLK running in read mode, the transmit side of the write
FIFO was no longer reset between write bursts; its read pointer kept its place while the clk side cleared, and old
words went out as a burst (logic bench). Fix: in read mode that side is flushed and its end and underflow flags
cleared.

## Eye measurements

**The read eye's height was read where the slicers do not sample.** The lane printed the height at the eye's
centre, but at the slow corners the slicers sample 5.8 to 6.5 ps away, where their own kickback dip (about 20 mV)
sits: 129.0 and 123.5 mV were printed at ss_cold and ss_hot, while at the sampling instant the eye is 88.4 and 83.8
mV (`signoff sim` of `49027e4`, schematic; design review D10). The lane's measuring function had no test, so a worst
pick turned into a best, the slicer's falling clock edge or a dropped aperture all passed. Fix: the lane also prints
the worse slicer's height at its CLK 50 % crossing plus the aperture (`eye_height_at_sample_mv`, per slicer beside
it), and the measuring functions are tested on tables of known answer with unequal slicers in both orders, unequal
supplies, energy windows that a shift moves, and a NaN or a missing column, which every level refuses.

## Channel

**Fixed Foster corners missed the loss law.** Skin and dielectric branches placed a decade apart gave R 25 % and G
33 % off their square-root and linear laws. Fitting the corners too brought them within 4 % and 5 %.

## Logic

**Comparator clocked after power-down.** The calibration enable fell on the load edge while the loop raised the
comparator clock on that same edge. The sequencer now stops the loop on that edge.

**Held word taken before the leaving check.** A load could land while the settle rule was still judging the
decision that leaves the alternation; the on-code cocotb case with the idle window opening at clock 900 caught it.
The load waits while a judgement is pending.

**Register writes lost after reset.** The reset synchroniser holds the registers for two edges after `rst_n`
rises, and the bench wrote earlier. The port is usable from the third edge, and the bench waits for it.

**Rail fault went unseen.** The 120 ohm "too low" case sticks at count 63 and never alternates, so a settle rule
that forgot count 63 still passed. A 139.2 ohm case (125 fins, alternating 62/63) was added; the 120 ohm case stays.

**Icarus refused the first compile.** `matches` and `checker` are SystemVerilog keywords. Renamed.

**Half a clock of parked DQS leaves no room for the gate.** The burst bench was first planned with gaps of 0.5, 2.7
and 20 clocks between bursts. The read gate is a `clk` register and must be low for at least a clock inside the
parked time, with margins before the preamble and after the postamble, so it can't close in half a clock; held
open, it would leave the dividers running, and the pre- and postamble's edges would move the group boundary. The
bench runs the shortest spacing the gate allows (gaps of 1.31 to 1.88 clocks), then 1 and 19 clocks more; shorter
gaps are not supported, and the README says what the DRAM's timing must give.

**Freeze unseen by the bench.** The read side reads exactly WORDS + 1 words a burst, so a read side left reading
while the gate was low only took the words still in flight a little earlier, and every case passed with it. The
bench now compares both FIFO pointers at each closing and opening of the gate.

**A tag check that could not fire.** The read side first also flagged a burst's tag out of place, but a burst
short of its last word always meets an empty FIFO first, so the check never fired; it was removed. The aligner
takes the tag.

**`tagged` is a keyword.** Icarus refused a wire of that name. Renamed.

**Burst logic on thin timing margins.** A flow run stopped after global routing had 34.6 ps of setup slack on the
receive side, where a subtraction and compare of the group count sat before the FIFO's write at 1.5 GHz, and the
next had 13.2 ps in `clk`, where the read window subtracted one from DELAY before its 64-way mux and synthesis
folded LENGTH - 1 and the window's decrement into one subtractor behind it. The first data group is now flagged
an edge ahead, and the window selects on DELAY and loads LENGTH as they are; the whole flow then ended with 108.2
ps of setup slack at the slow corner (195.4 ps before burst mode).

**Demux reset fell with the gate.** In burst mode `rx_rst` was the read gate's inverse. In a transistor run of the
whole read path at tt (the `lane_burst` bench, DQS parked between bursts), the DQS receiver's bias came up from rest
when the gate opened, and CLK_O made a full-swing pulse, falling about 34 ps and rising about 100 ps after the gate.
With RST already low, the demux's release synchroniser counted that pulse as a preamble edge, the word boundary
moved by two bits and each burst lost its last bits. The bench had passed it: its demux restarted RX_CLK a fixed
count of DQS edges into the preamble and knew no turn-on pulse. `rx_rst` now falls one clock after the gate opens,
with DQS still parked, and rises one clock before the gate closes, before the closing's CLK_E edge; the bench's
model counts CLK_O edges, the pulse included, from the fall of `rx_rst`, and fails 16 cases on the old timing.

**The status bits moved twice.** Widening the cause to four bits for the pull-down time-out first pushed `settled`
to STATUS[7] and the left flag out of STATUS, and `test_left_latency` read a left flag of 0. STATUS keeps its left
flag at [7]; each loop's settled flag is in CODE[14] and DRIVE[14].

**The left share of the on-code case fell to 0.** Once the pull-up loop stops on its first settled word, only the
pull-down loop runs in HOLD, and with its target between two codes it never left (0 of 206 decisions with the
window opening at clock 900). The case now puts the pull-down target on a code as well and counts that loop's
decisions: 18 of 206.

**A wait with no limit hung the fault run.** Under the pull-down direction fault the receiver never turns on, and
`test_burst_registers_and_gate` waited for it with a bare loop: 101 s of one core in a direct run, and a `signoff sim`
run of the bench still going after 13 minutes. Every wait on a signal in the bench is now bounded by a count of
clocks and fails past it; the fault run takes 31 s and fails 55 of 60 cases.

**The return to read looked short of its last words.** The first check of `test_read_write_read_bursts` asked for
every word sent after write mode, but the last burst's last two words wait in the FIFO for the next burst to open
the gate, as designed. The case now takes the count in flight at the last closing from the bench.

**The pull-down loop's cases ran on a guessed NMOS replica.** The logic bench's NMOS replica curves were set before
any NMOS replica sweep had run, with an NMOS fin at 0.90 of a PMOS fin, so F sat at 79 for E = 87 at tt. The `odt`
bench's sweep on the schematic gave F = 61 (a match at 0.70 of E), and a DC crossing of both replicas at the other
corners 0.69 to 0.75. The curves now take those ratios. Two cases leaned on the guess: the recalibration case
expected F = 79 and 95, and the offset case asked F following E to land 1.5 fins off, which at 0.70 is 1.4; the first
now compares with the match on each E, the second with an F that follows E. A third, the register case, read MODE
after the first load had put a requested 100 ohm setting into effect: the faster calibration (104.7 ns at tt, was
136.7) loaded before the case's reads, so the case now closes the idle window first.

**Icarus refused the write source's multiplexer.** The source chose PRBS7, the training word or `wdata` in an
`always_comb` case with a part-select of the generator's next state, which Icarus refuses ("constant selects in
always_* processes are not fully supported"). Continuous assignments replaced it.

**The bench's TX_CLK read an unknown `tck_en`.** The behavioural TX_CLK, which follows `tck_en`, started before
the first reset took hold, read X at time 0 and failed the bench's first case (`test_process` at tt), and in every
later case it ran on for one period from the case before, which the new case recorded as a parked period. It now
starts from the first falling `clk` edge after reset is asserted.

**BUSY read on the edge that dropped `tck_en`.** The RESTART case expected BUSY low as soon as the pins went to read
mode; the `clk` side of the write path empties on the next edge, from the registered `tck_en`, as designed. The case
reads it a clock later.

**The bench's burst reader failed on a cut burst.** Its own case (`test_write_reader`, made-up periods) found that a
burst cut inside its preamble, with no data period yet, indexed past the run's end. A cut run now gives its data
periods, if any, and only a finished run must hold its preamble and postamble.

## Model

**Superposed CTLE edges drifted.** Adding up rising and falling edge responses at the CTLE output drifted about
100 mV over the lane (127 mV rms error at tt): the rise overshoots to +152 mV and settles at +84 mV, the fall stops
at its DC level, and the even part accumulates edge by edge. Edges are now superposed only at the DQ pin, and the
CTLE is modelled by the state of its degeneration.

**Termination curvature at mid-swing.** The pin's odd part alone left about 3 mV of error at mid-swing. The sum now
passes through the termination's static curve from a DC sweep of the driver, leaving at most 1.3 mV on the fitting
pattern.

**The front end had no DC start.** The channel's skin-effect tail settles in about 4.4 ns, so a 500 ps `optran` start
left DQ 44 mV off its level, and a plain `.op` left the evaluating slicer on its metastable point. The front-end
bench starts from 0 V like the lane, and each tail is extended by an exponential fit.

**Model without kickback read 156 mV against 126.5 mV at tt.** The kickback is a dip about 5 ps wide just after
each clock crossing that grows with the input level (25 mV at 72 mV input, 11 mV at 38 mV). Templates are kept per
slicer, decision sign and level.

**A free cubic for the degeneration ran away.** Fitted to 2.9 mV, it diverged on a CTLE with a thousand-fold smaller
capacitor. The relaxation form with an exact step and a ridge on the output fit replaced it, at some cost in
accuracy (fit 2.9 to 3.6 mV rms).

**Blocks over the lane's budget.** The first block runs cost about 56 CPU-s at tt against one minute for the lane's
model part. An 11 ns front end, a 2.5 ns kickback run and a CTLE-only rest run cost 29 to 44 s.

**The CTLE capacitor slip does not move the horizontal opening.** With the degeneration capacitor off by a unit
prefix either way, or the degeneration resistor by a thousand, the model bench still gave 0.25 to 0.30 UI at
ss_cold: the unequalised eye stays about 0.5 UI wide. On transistors the 100 pF slip failed `sample_offset`
instead (18.6 ps). The planted model fault is therefore the tail degeneration resistor typed 200k for 200, which
closes the eye.

## Logic through the flow

**The PRBS checker missed the slow corner by 330 ps.** The first run of the stock flow (asap7, slow and fast
corners, 5 % derate) ended clock tree synthesis at -326 ps of setup slack and global routing at -423 ps, and the
flow's repair did not close it: one 750 MHz clock held the next-word prediction, a ones count of its 16 differing
bits and the 16-bit saturating add of the error counter, some 1,600 ps at the slow corner. The count now runs two
clocks behind the comparison (the differing bits are registered, then their number, then the add), and `finished`
follows the last word's count, so the sequencer still reads the whole count when the check ends. The cocotb bench
passed all 36 cases on it unchanged, and the flow's next run ended routing with 195.4 ps of setup slack at the slow
corner.

**The slack reader stopped on its first line.** OpenSTA's end-point report puts the cell after the pin, so a line
has six words, not five; the reader failed (as it should on a line it can't read) on the first run. It now takes the
slack as the number before `(MET)` or `(VIOLATED)`, and still fails on a line where that is not a number, or when a
corner's section has no path.

**Detailed routing is most of the flow's cost.** The router took 20 of the flow's 28 CPU-minutes, with 942
violations after its first pass, 65 after the second and none after the fourth. Spreading the cells (core
utilisation 30 %, placement density 0.45) or packing them (55 %, 0.65) routed clean too, at the same or higher CPU
time (28 and 40 CPU-minutes), so the first floorplan (40 %, 0.55) stays, and the flow runs a thread a core.

**The serializer's inputs were first held to a third of a TX_CLK period.** The first constraint on `td`, `ts` and
`ser_rst` asked them to settle within 222 ps of the rising `tx_clk` at the ports. After placement the worst path,
`ser_rst`'s register through its inverter and the flow's output buffer, arrived at 182 ps at the slow corner with
ideal clocks, 19.9 ps of slack before the clock tree added its insertion delay, which no later stage gives back. The
run was stopped in the clock tree stage; the constraint is now half a period (333 ps), and the window that the
routed block gives is read from the flow's report of those outputs.

## The flow's early stop

**The slipped constraints ran the whole flow.** With the clock periods in ns (the planted slip) the flow went to
the end in CI's fault runs (1,119 to 1,216 s, CI time below), to report a slack that synthesis had already settled. `flow/run` now runs the
flow a stage at a time and, after synthesis, floorplan, placement, clock tree and global route, reads each path
group's worst setup path in the stage's report (register to register where the stage reports it). Its window, from
the launching clock at the start to the capturing clock before the setup or recovery time, must hold the corner's
shortest clock-to-Q plus shortest setup; resizing, buffering and routing only shorten what lies between, so a
window below that stops the flow with the stage's slack as its figure. Before the clock tree the window is the
period less uncertainty; the stock tree is built for zero skew, and round a loop of registers the skews add to zero,
so no tree lengthens every path. A tighter bound from what repair gains was not used: there is no measure of it
here, and the first run of this block lost slack from clock tree to global route. In the `signoff sim` run of the
flow bench on the slip (two threads), the flow stopped after synthesis: the reset synchroniser's path into a set pin
had -18.7 ps from clock to clock against a floor of -1.1 ps (clock-to-Q 65.3 ps, setup -66.4 ps), and the stage's
setup slack was -2711.3 ps; the run took 29 s and 30 CPU-seconds. The same run on the product went on at every
stage and routed with the figures of CI (setup 195.4 ps, hold 10.4 ps, no violations), in 702 s and 19.5
CPU-minutes. Both runs read only the first path of each report section; the reader that takes every path group
came after them and was tried on their reports, where it gives the same stops and the same printed slacks.

**The register floor is not clock-to-Q plus setup of one table entry.** The setup tables of the kit's flip-flops go
negative at slow clock edges (-66.4 ps at the slow corner, -43.6 ps at the fast), where clock-to-Q is longest, and
the two registers of a path need not share a slew, so the floor takes each minimum separately: -1.1 ps at the slow
corner, -11.4 ps at the fast. It still stops the slip, whose windows are near -19 ps, but not a crossing held to its
0.667 ps `set_max_delay` alone.

**The first early stop could not read synthesis.** The first run on the slip failed on its synthesis report: a long
register name puts the path's start kind on the next line, and the reader wanted both on one. It now takes them
across the line break, and reads a recovery check (an asynchronous set or reset) like setup: the worst synthesis
path was the reset net, unbuffered at 402 loads until placement repairs it.

## Plain-deck benches (design review V6)

**A hand-off parameter replaced its own default.** The first run of the termination bench on its plain deck failed
on `.param sweep_start={sweep_start} is not a plain number`: the reader of a deck's defaults let the `.csparam` that
hands a parameter to the control section replace the `.param` that sets it. A `.param` now wins over a `.csparam` of
the same name (unit test), and the next run gave the same figures as before.

**A deck's parameter line read past its end.** The pattern for `.param` lines took the next line too; it was caught
by reading, before a run, and now stops at the line's end.

**What ngspice does with a deck's values.** Found while moving the decks, each checked on this machine: a value in
braces is rounded to 15 significant digits (`{0.49-0.05/2}` is 0.465), and `$&vector` in a control section to 6, so
values that need more are passed through `.csparam` and measures read vectors by name; a later `.param` wins, which
lets a run's values follow the deck's defaults; ngspice looks for a relative `.include` in the folder it runs in
first, so a run's top file must not be named like a deck that another deck includes (the runner refuses it); and a
misspelt `.param` is taken without a word, so the runner refuses a parameter that the deck does not define.

## CI time

**CI took over twice the 25 minutes aimed at.** The clean-clone runs of cecc499 and 998b17f took 3151 s and 3347 s
on 8 cores, some 280 CPU-minutes: ten lane runs (lane and lane_wire2x at five corners) of about 800 CPU-s each,
the flow's 28 CPU-minutes, the layout fault's whole flow on slipped constraints (1,119 to 1,216 s, 50 CPU-minutes),
the offset and model benches and their faults, and the rest. Ten 800 s runs on 8 cores take two rounds, 1,732 to
1,959 s as run, and the fault stage waited on the slipped flow. Attempts before: the lane at half its cost by its
stepping (three, under Lane cost: none halved it); the flow's floorplan spread and packed (Logic through the flow:
the router was no faster); the flow on a thread a core beside the lane's second round (1,732 s with it against
1,774 s without it in the run of 9e4df78).

Fix: the cost is BSIM-CMG devices times time points, so the demux went from 644 devices to 220, the replica and the
comparator (off after hold) left the lane's deck, and the aperture search runs 10 shorter decks in place of 20;
the lane's whole bench is 254 to 286 CPU-s a corner and `lane_wire2x` 226 to 267 in the clean-clone run of
b4380e1. The flow stops at the first stage whose setup slack no later stage can recover, so the layout fault's run
ends after synthesis in 26 s. That run took 1597 s on 8 cores and 124.0 CPU-minutes in all (`.ci/run`'s stage
table): the crossed configuration 109 s, the locked one 1427 s (its benches 915 s, ending with the flow's 8.6
minutes, which started after the first lanes had ended; the five faults 511 s side by side, bound by the offset bench's rerun at five corners
for `cal_cmp_input_pair_tenth`, 508 s), the Python environment, netlists and unit tests 61 s. The same run on 2
cores would take about 62 minutes of CPU-bound work, inside CI's 120.

**The same CI took 235 s more on a slower machine moment.** Three clean-clone runs with the write driver took
1581 s (012aabb), 1595 s (3ef189d) and 1816 s (5f9d107, whose changes since are review mends that leave every
figure the same). In the last, the same benches used some 19 % more CPU (139.3 CPU-minutes against 116.6; the lane
266 to 305 CPU-s a corner against 221 to 246), with nothing else running, so its wall time passed the 30 minutes
aimed at by 16 s. Two parts set the wall time: the locked configuration's benches end with the flow, about 9.5
minutes, which the order of the specification's rows starts only some 7 minutes in, and the faults, which follow,
are bound by the offset bench's rerun at five corners one after another for `cal_cmp_input_pair_tenth` (587 s).
Neither is cut yet; the item stands in the pending list as `ci_time`.

**The comparator's fault reran the whole offset bench.** At tt the offset bench took 164.4 CPU-s (the CTLE half
74.9, the comparator half 64.3, the model's ODT at the comparator's spread about 25), and `cal_cmp_input_pair_tenth`
reran all of it at five corners one after another (587 s in CI). The lane took 353.0 CPU-s at tt on a shared
machine: held code 16 s (the replica staircase 13.3 CPU-s), pad capacitance 0.2, aperture 28 in 10 runs, the model's
block runs 29.4, the transient about 275. Fix: the offset bench runs in parts, and the fault fails a project row at
`cal_offset_3sigma`'s limit on the comparator half alone (`offset_cal_cmp`, 63.9 CPU-s at tt; 11.4 mV at ss_cold with
the fault, `signoff sim` on a patched copy). The replica and pull-down staircases step at up to 10 ps: settled levels
within 0.12 uV of the 2 ps runs at all ten corners, 3.4 to 4.5 and 1.8 to 2.6 CPU-s in place of 12.0 to 16.0 and 6.8
to 9.5, and the lane's figures the same line for line at tt and ss_hot. `make test` runs the crossed configuration
beside the unit tests and the locked configuration. The aperture search and the model's block runs were left as
they are, since any cut there moves their answers.

**With the write lane, CI took 2496 s and 268.6 CPU-minutes.** The clean-clone run of `d225c05` passed every row
and fault, but its locked benches took 2001 s: the flow started 613 s in (the rows' order puts it after the read
lanes) and took 1387 s, its detailed route 48 CPU-minutes on the logic grown by the write side (958 registers, was
714), while the five write lanes (467 to 564 CPU-s each) and the block benches ran beside it; the faults took 399 s
(the comparator's fault on its half alone, 130 s a corner). That day's machine was slower: the read lane at tt
alone on an idle machine took 391 CPU-s, against 246 in the run of `012aabb`, a factor of 1.6 that would bring
this run to about 1570 s and 169 CPU-minutes. The flow alone on the idle machine (`signoff sim`, after the CI run)
took 939 s, its route 43 CPU-minutes. Not yet cut: the flow's route, and the write lane's transient (490 CPU-s
at tt for 269 bits at a 2.2 ps largest step).

**The budget, and where it stands.** What costs is BSIM-CMG instances times time points, so every transistor run
below is counted in instances and UI simulated, at the rate that the clean-clone CI run of `132b70e` measured (8
cores, empty HOME; CPU-seconds of each bench as it printed them, the flow's from its step logs, the rest from
`.ci/run`'s stage table). The CI aims at 30 minutes on 8 cores and 200 CPU-minutes in all; a run is added only
after its row in this table.

| Run | BSIM-CMG instances | UI simulated | Runs | CPU-s a run | CPU-minutes | CPU-ms per instance-UI |
|---|---|---|---|---|---|---|
| read lane (`lane`), whole bench, in bursts | 847 | 360 | 5 | 598 to 649 | 52.3 | 2.06 |
| `lane_wire2x`, in bursts | 847 | 360 | 5 | 561 to 691 | 51.6 | 2.03 |
| write lane (`write_lane`) | 584 | 319 | 5 | 457 to 514 | 40.7 | 2.62 |
| demux (static ring, bursts and the 1 us park) | 294 | | 5 | 104 to 115 | 9.2 | |
| gate timing (`gate_timing`) | 224 | | 5 | 90 to 98 | 7.9 | |
| serializer (`ser`) | 212 | 128 | 5 | 58 to 61 | 5.0 | 2.20 |
| offset, 40 seeds a half | | | 5 | 133 to 143 | 11.6 | |
| `offset_cal_cmp` | | | 5 | 56 to 62 | 4.9 | |
| model (with the gate run and the gate's training) | | | 5 | 120 to 156 | 12.1 | |
| `strobe_supply` | | | 1 | 166 | 2.8 | |
| `write_strobe` | | | 5 | 17 to 20 | 1.5 | |
| flow (6,500 cells, four threads) | | | 1 | 2911 | 48.5 | |
| `strobe_gate`, `odt`, `channel`, `logic` and the nine faults (the rest of the locked run) | | | | | 24.7 | |
| crossed configuration | | | | | 8.8 | |
| unit tests, netlists, Python environment | | | | | 1.7 | |
| total | | | | | 283.3 | |

The lane-class benches take 144.6 CPU-minutes, the flow 48.5. The read lanes grew from 545 to 847 instances (the
gate timing block's 224, the static demux's 294 in place of 220, the gated receiver's four more) over 360 UI (two
bursts of 128 bits, the release between them and the bring-up before them) in place of 310: 67 CPU-minutes before
(35.8 and 31.6), 104 now, at the same 2.0 to 2.1 CPU-ms per instance-UI. The run took 2573 s: the locked
configuration 2534 s (its benches 2277 s, the faults 256 s side by side), with the crossed configuration (202 s) and
the unit tests (134 s) beside it. The CPU total is 283.3 CPU-minutes against the 200 aimed at; on two cores it would
need some 142 minutes of CPU-bound work, past CI's 120, and no two-core run was made. `lane_burst` (5.7 CPU-minutes)
went, its rows taken over by the lane's own bursts; the gate timing bench (7.9), the `strobe_gate` bench (about 5.5
by the receiver's designer's runs: no CPU figure is printed) and the model bench's gate run (about 50 CPU-s a corner)
came. What would cut next: `lane_wire2x`'s gate timing block (224 of its 847 instances; its rows are the eye width
and the sampling point, which the gate does not touch, so a gate from the bench there would save about 13
CPU-minutes, but the lane and `lane_wire2x` then no longer share a deck), the offset bench's comparator half run
twice (4.9), the demux bench's breakpoints.

**With the pin slice, CI took 3450 s and 409.7 CPU-minutes.** The clean-clone run of `485d46c` (one pin netlist,
the mode gates, the turnaround) was green, on a slower machine than the run of `132b70e`: the demux bench, whose
circuit and deck no change touched, took 164 to 171 CPU-s a corner against 104 to 115, a factor of 1.5, and the
serializer bench 81 to 89 against 58 to 61 with 6 % more instances. The budget at that run's rates:

| Run | BSIM-CMG instances | UI simulated | Runs | CPU-s a run | CPU-minutes | CPU-ms per instance-UI |
|---|---|---|---|---|---|---|
| read lane (`lane`), whole bench, on the pin slice's parts | 1,007 | 360 | 5 | 918 to 1004 | 80.4 | 2.66 |
| `lane_wire2x` | 1,007 | 360 | 5 | 874 to 931 | 75.2 | 2.49 |
| write lane (`write_lane`), on the pin slice's parts | 701 | 319 | 5 | 633 to 740 | 57.3 | 3.08 |
| turnaround (`turnaround`), tt only; its transient 571 CPU-s | 1,133 | 248 | 1 | 689 | 11.5 | 2.03 |
| demux | 294 | | 5 | 164 to 171 | 13.9 | |
| gate timing (`gate_timing`), with DQ's two mode gates on OUT | 276 | | 5 | 163 to 178 | 14.2 | |
| serializer (`ser`), with the read gate on OUT | 224 | 128 | 5 | 81 to 89 | 7.1 | 2.96 |
| mode gate (`tx_gate`) | | | 5 | 25 to 43 | 2.7 | |
| offset, 40 seeds a half | | | 5 | 158 to 171 | 13.7 | |
| `offset_cal_cmp` | | | 5 | 73 to 79 | 6.3 | |
| model (with the gate run and the gate's training) | | | 5 | 171 to 184 | 14.9 | |
| `strobe_supply` | | | 1 | 204 | 3.4 | |
| `write_strobe` | | | 5 | 27 to 32 | 2.4 | |
| flow (four threads) | | | 1 | 3618 | 60.3 | |
| `strobe_gate`, `odt`, `channel`, `logic` and the ten faults (the rest of the locked run) | | | | | 35.0 | |
| crossed configuration | | | | | 9.6 | |
| unit tests, netlists, Python environment | | | | | 1.9 | |
| total | | | | | 409.7 | |

The read lanes grew from 847 to 1,007 instances (the pins' four mode gates and the DQS split, the DQ pin's second
slice of pre-drivers, the gate timing's own), the write lane from 584 to 701 (the CTLE and the DQS receiver off on
their pads, the read gate, the fourth gate and the split). The turnaround is 1,133 instances over 248 UI at the
lanes' rate, 11.5 CPU-minutes with its bring-up (116 CPU-s: both calibration loops and the gate run), past the 10 of
design review D5; at the rates of the run of `132b70e` (a third less CPU for the same work) it would take about 8.
The turnaround's write and read bursts are at their 64-bit floor, and its mode change comes at the earliest instant
that the turnaround's rule allows (16 UI after the postamble left the serializer), not at the logic's own later one,
which keeps the run some 25 UI shorter; the DRAM's read latency is left out. What would cut next
is as below: `lane_wire2x`'s gate timing block, the offset bench's comparator half run twice, the demux bench's
breakpoints.

Before the read bursts, the clean-clone run of `0ef5e92` took 2232 s and 243.4 CPU-minutes (the read lanes 67.4,
the write lane 42.2, `lane_burst` 5.7, the demux 12.7, the flow 49.5 on four threads). Cuts made for that run,
against the run of `4cc0b0c` (2475 s, 259.7 CPU-minutes): the flow's cells a site apart at 35 % utilisation (pin
access 0.8 CPU-minutes a run, was 4.4; routing's first pass still leaves 1,437 violations, not from congestion, since
M2 and M3 are a quarter used, and its first two passes are some 27 CPU-minutes on four threads), the flow on four
threads at most (more threads cost more CPU for the same route: four cost 20 to 30 % more than one on pin access),
the comparator's fault on a row of its own at tt (one run in place of five one after another; the fault stage 191
s, was 399), and the unit tests beside the locked configuration. Tried and left: routing only up to M5 (4 % faster
on the first pass), and pushing the global routes off M2 and M3 (slower). Not cut: the lanes' bits, corners and
seeds, which no row may lose.

## Write driver

**The pull-down crossed the pull-up at the top of the count.** The first `nmos_array` (10 kohm a fin, a shared
data switch of u*64 fins) reached the u = 1 PMOS replica's 200 ohm at count 63 at tt, outside the window of 16 to
48. An NMOS fin at VDD/2 is about 5 kohm, not the 2 kohm guessed, and the data switch took 95 ohm of the
replica's 300 at mid-count, which also lifted the common node and took gate drive from the code switches. At 6
kohm and u*128 it crossed at count 38 at tt but 48 at ss_cold. With 4 kohm a fin and u*192 it crosses at 24
(ff_cold) to 42 (ss_hot); DC sweeps of both u = 1 replicas at pad = VDD/2, schematic.

**Pad edges faster than 10 ps.** With the termination NANDs' EN devices at leg/4 and plain pre-drivers, the pad
fell in 8.1 ps (20-80 %) at ff_cold into 50 ohm and the bench pad. The pad's own RC (25 ohm and about 240 fF)
nearly sets that, and the NMOS legs reach their full conductance early in the data switch's gate ramp, so a
faster or slower ramp barely moved it until the ramp took some 30 ps. Fix: the pull-down's pre-driver turns the
data switch on through a last-stage PMOS of u fins; the NANDs' stack stays at leg/16, which sets the rising edge.
At the five corners the edges are 10.7 to 17.4 ps (the odt bench, one corner a run, fixed pull-down codes,
schematic).

**Break-before-make by skew alone left a gap on the rising edge.** The pull-up's path has three stages (two
inverters and the NANDs), the pull-down's two. With both pre-drivers' first stages skewed to turn on late, the
falling edge was clean but on the rising edge the pull-down let go 7 to 10 ps before the pull-up took over. Fix:
the pull-down's pre-driver is sized slower on both edges to match the NAND's stage, and only turn-on is slow in
each array.

**Two overlap measures that did not measure overlap.** Gates at VDD/2 showed a 14 to 22 ps gap on the falling
edge while the pad had already fallen: the slow data switch conducts from about 30 % of its swing. The arrays'
leg currents above 10 % of their steady values showed 16 ps of overlap on the rising edge, but that current was
the off pull-down's internal nodes charging through its leg resistors. The overlap is taken where each gate
passes 30 % of its swing from off, about the slvt threshold: at most 2.7 ps an edge at the five corners.

**The crossed corners' configuration lacked the driver's cells.** The `odt` bench of `signoff/munodt-crossed.toml`
still listed only the termination array and the comparator when the bench began to build the pull-down replica and
the driver, so its decks would have met an unknown subcircuit at every crossing. It was found by reading the
configuration while the first clean-clone run was in its unit tests; that run was stopped and the bench's cell
list mended, with the pull-down and the 100 ohm setting added as rows at the crossings. The stopped run's make,
left running in a folder already removed, wrote 37 s of unit tests into the next run's stage table, whose total
(1617 s) counts them; the run itself took 1581 s.

## Transmit clock and serializer

**The bench read the first bit a UI late at ss_cold.** It showed one error, an offset of one bit and 41 ps of OUT
low "in reset". TX_CLK lags the CK rise that makes it by 0.45 to 0.6 UI, depending on the corner, so a fixed
"launch plus so many UI" search picked the wrong clock edge. Fix: the first bit is counted in whole UI from the
last CK rise before the launch edge.

**DQS left 19 ps after OUT.** With one output inverter into the first code cell's 16 fF, DQS left at 29.4 ps
against OUT's 10.4 at tt. Fix: two output stages on both, DQS's scaled up and OUT's down, within 0.7 ps at every
corner; OUT's edges are slower (13 ps at tt), which the write gate rebuffers.

**ff_cold stopped with "timestep too small".** The serializer bench stopped at 2.402 ns on node tck_t with a 2 ps
largest step, and minbreak, trap, reltol, abstol, itl4 and another header size did not help, though the waveforms
before the stop were sane. A 2.2 ps largest step runs at all five corners and is the bench's setting; 5 and 10 ps
abort. The cause was not found.

**EN rose during TCK_T's rising edge.** At 200 ps it risked a short first CK pulse. EN rises at 490 ps, in
TCK_T's low half, and the parked current is read over the whole TCK period before it.

**The serializer's window missed the routed logic.** TX_CLK was first the clk4 divider's master node, a quarter
period after clk4, and the 8:4 stage took the words from about 160 to 490 ps after TX_CLK's rise, sized for a
clock-to-output of 30 to 60 ps. The routed logic launches `td`, `ts` and `ser_rst` 181 to 243 ps after TX_CLK at the
flow's slow library and 87 to 114 ps at its fast one. Fix: TX_CLK is clk4 through two inverters, so the window is
about 320 to 655 ps after it; the bench launches the words at 243 ps at the slow corners, 87 ps at the fast ones
and 165 ps at tt, with 65 ps of setup left at the slow corners and 112 ps of hold at the fast ones (ser bench).
The first TX_CLK period after EN then comes up to 4 ps short, and the words' own edges move TX_CLK by up to 1.4 ps
(ss_hot): the bench checks the periods from the second on, and the words' run against the clock run within 3 ps.

**The post-cursor's latches on OUT itself moved OUT.** The first OUT_POST_B took OUT straight into its two latches,
whose nodes carry the 2:1's gates: each latch that opens shares its node, holding OUT's bit of two UI before, with
OUT just before OUT switches, and OUT's load grew by some 10 fins. OUT's shortest UI fell from 0.983 to 0.962 and its
clock-to-output grew 1.2 ps at tt (ser bench, schematic). Fix: the latches take a one-fin tap of OUT (not OUT): 0.982
and +0.3 ps.

**A post-cursor latch floated with the clocks at rest.** With EN low CK rests low, so the latch open while CK is high
stayed shut on a floating node that drifted into the 2:1's gates: 17.0 uA with EN low against 7.2 (ser bench, tt).
Fix: a one-fin PMOS on EN holds that node high while EN is low; 7.2 uA.

**A reset taken straight from RST would cut the burst's last post-cursors.** RST reaches the 8:4 stage with the
word after the last, some 12 UI after that word's TX_CLK edge, while the last word's bits still leave OUT for 3 UI
more; forcing OUT_POST_B high from there would have driven TD5..TD7 of every burst's last word without their
post-cursor (by reading the stage's timing, before any run). Fix: run_post, RST's run retimed on clk2 low and on CK
low like the DQS stage's TS, changes where the reset's first parked bit reaches OUT: the last word's
post-cursors whole and both outputs high in the two UIs after it at the five corners (ser bench, RST raised with the
word after the last).

## Write strobe

**A capacitor alone, a gate load alone or a third cell each left a corner spread.** Two u = 1 cells with 25 fF on
the output gave 41.9 to 44.6 ps from DQ pad to DQS pads at four corners (ff_hot not run), ss the latest: the
capacitor follows cap_scale, and the uncompensated stages (the serializer's stage into 254 fins of code cell, the
write gate and pre-drivers) are some 4 ps later at ss_hot than at ff_cold. 300 fins a side of slvt gate in its place
gave 43.6 to 49.4 ps, ff the latest. Three cells and no load gave 39.0 to 45.2 ps (126 instances), ff the latest: a
lightly loaded cell is some 4 ps slower at ff than at ss. Fix: two cells and a load of about equal delay shares, 13
fF and 80 fins a side: 41.10 to 42.88 ps over the five corners, 86 instances (write_strobe bench, schematic; the
three tries by hand on the same deck at the datasheet's held words).

**The first delay measure was biased by the DQ pad's skew.** Its falling crossing comes 5.6 ps later after the
source than its rising one at tt, so the DQS crossing after a DQ crossing alternates (45.6 and 36.0 ps), and a mean
over seven crossings read 41.49 ps where whole periods give 40.80 (by hand, an early sizing). Fix: the bench
measures whole periods, one rising and one falling DQ crossing each, and fails otherwise; the DQS crossing's
distance from the DQ eye centre, which the DQ skew does not move, is a figure of its own.

**A stuck DQS pad passed for crossings.** With DQS_T held high and DQS_C swinging to VDD, DQS_T - DQS_C touches 0 V
at each of DQS_C's tops, and the crossing search read those as crossings (unit test). Fix: the pads' difference must
swing at least 10 % of VDD either side of 0 V.

## Write lane

**The step response's end was not its level.** The model's step bench first ramped its supplies under `uic` and let
each step settle for 1.8 ns. The DRAM pad's falling step was then still about 30 mV above the DC low: the line's
slowest dielectric branch (87.8 kohm and 28.4 fF a section) has a 2.5 ns time constant, and the ramp itself left
the high level rising 1 mV in 100 ps. A fit toward the level just before the rising step crossed that level in its
last 0.4 ns and failed. Fix: the step bench starts from its operating point with the line settled high (static
gates only, no latch), and a second copy of the pin, held low, gives the DC level that the fall settles to.

**Two step responses left a residue at every pair of edges.** With the rise and the fall each carried on past the
run by its own exponential (2.0 and 1.5 ns), every fall and rise of a pattern left the difference of the two
extrapolations behind, and over 283 bits of PRBS7 the model's DRAM pad drifted 34 mV above the lane's: its eye
read -14 mV against the lane's 65 mV (tt, stand-in transmit path, schematic drivers). Fix: the model keeps half
the difference of the two responses, one tail for both edges, and half their sum (the edges' own difference)
tapered to zero by 0.6 ns, so the line's tails cancel over a pattern as a linear line's do; the model's DRAM pad is
then within 1.7 mV rms of the lane's and the eye heights 65.8 against 64.8 mV. A unit test with two slow tails that
one exponential can't follow keeps it (within 2 mV over 300 bits).

**Edges timed at the driver's inputs.** Timing the model's edges at UP's VDD/2 crossings put the model's eye centre
4.7 ps from the lane's and its height at 86 against 65 mV: the stand-in's UP and DN ramp together through an RC,
the write gate's (in the step bench) do not, and the pad moved 3 to 5 ps later after the stand-in's edges than
after the gate's. Fix: the edges are timed where the IP pad crosses its middle level, in the step run and in the
lane alike; the model is then the driver's edge and the channel, and the serializer's timing is the lane's own.

**Crossings of a strobe that was not driven yet.** Before write mode both DQS pads sit at VDDQ through the DRAM's
terminations and their difference wanders through zero. A filter that kept only crossings with 20 mV either side
half a UI away also dropped the falling crossing of the first DQS pulse out of park at ff_hot, which crosses zero by
28 mV, and the check that crossings lie one UI apart failed. Fix: crossings count from the first time that DQS is
parked low at the DRAM pad, and the spacing is checked only over the crossings that the DRAM takes data at (since the
write preamble, below, those after the preamble's eight).

**The lane stopped at ff_cold on the TCK pins.** With trap, a 1 ps print step and a 2 ps largest step (the read
lane's settings) the write lane ran at tt, ss_cold and ss_hot but stopped at ff_cold with "timestep too small"
(2.5e-24 s) at 2.90 ns on the TCK pin (50 ohm and 5 fF, a 0.25 ps time constant), 7 ps after a corner of the TCK
source; gear stopped there too (2.74 ns), as did minbreak alone, and a 0.5 ps print step. A 3 ps largest step had
stopped the same way at tt. Runs of the first 3.2 ns by hand: 2.2 ps and 1.5 ps largest steps both pass. Fix: gear,
minbreak, a 0.5 ps print step and a 2.2 ps largest step, the serializer bench's settings; the tt figures moved by
1.7 mV of eye height (56.4 to 54.7 mV, trap to gear at 2 ps) and 0.4 ps of DQS offset.

**A step bench with stiffer held words than the lane's.** The step bench first held E and F on ideal sources, where
the lane's bench takes them through 1 kohm (as the read lane's does) to all three drivers and the strobe delay's
code cells. The arrays' edges kick the code switches' gates through their overlap capacitance, and with 1 kohm
behind them the DRAM pad fell 1.1 ps later in the lane than the model said; at ss_cold the model's eye was 36.8
against the lane's 30.1 mV (22 %, over the row's 20 %), the lone zeros 3 to 4 mV shallower in the lane. A 1 ps
step in the step bench against the lane's 2 ps moved nothing (20.7 against 22.4 %). Fix: the step bench takes the
held words through 1 kohm too, and steps at 2 ps as the lane does: 30.3 against 30.1 mV at ss_cold (0.7 %), the
DRAM pad within 1.6 mV rms of the lane's (first transmit path, schematic).

**The first transistor write lane closed its eye.** With the serializer, the write gates and one u = 4 driver a
pin, the lane read 56.4 mV by 0.41 UI and one error at tt, 21.5 mV by 0.20 UI and 16 errors at ss_cold (schematic,
`signoff sim`). Two causes, each seen in the lane's own waveforms: the falling pad edge came 9 ps (tt) to 13 ps
(ss_cold) after the rising one at the DRAM pad, since the pull-down's pre-driver turns its data switch on slowly by
design, and the channel's 9 dB at 6 GHz left the first post-cursor unequalised. Fixes: the write gate delays the
pull-down's release and the pull-up's turn-on (Write gate, below), and DQ's pin is split into a main driver of
three slices and a post-cursor driver of one slice on the bit before, inverted. Then 107.6 mV by 0.80 UI at tt and
84.5 mV by 0.67 UI at ss_cold, no errors (CI run of `d225c05`).

**The strobe at half a UI came early at the DRAM pad.** With the DQS delay at 41.5 ps between the pads, the DQS
crossing at the DRAM pad was 10.8 ps (tt) and 14.6 ps (ss_cold) before the DQ eye centre: past the channel the DQ
eye's centre lags the middle of its pad crossings, while DQS, a square wave with no ISI of its own, crosses on
time. Fix: a third code cell and 20 fF on the delay's output (52.6 ps between the pads at tt), the DQS gate's
outputs crossed to the pads since three cells invert; the DQS offset is then -6.4 to +3.3 ps at the five corners.
The block row moved with it, to 53.5 ps within 4 ps.

**The model put the split pin's levels at their linear shares.** With the post-cursor slice the model's eye was
13 to 28 % above the lane's (96.2 against 79.0 mV at ss_cold), both its ones and zeros some 14 mV lower than the
lane's. Where the slices oppose each other the arrays' resistance moves with the pad's level: at ss_cold the DRAM
pad sits at 605.0 mV with the main slice up and the post slice down, 22.7 mV above its linear share, and at 434.8 mV
the other way round, 17.9 mV above. Fix: the step bench carries the split pin as the lane does, takes those two DC
levels from operating points, and the model adds each state's difference from its share through the line's step
response: 0.1 to 6.5 % from the lane's eye height at the five corners (CI run of `d225c05`).

**The write lane stopped at ff_hot on the TCK pins.** With the serializer bench's stepping (gear, minbreak, 2.2 ps)
the lane still stopped with "timestep too small" at ff_hot, at 14.07 ns, on node tck_t; 10 fF on each TCK pin in
place of 5 fF stopped it at 10.74 ns. The TCK source was a pulse, whose every corner is a breakpoint from which
ngspice restarts its step at a tenth. Fix: the TCK legs are a squared sine as B-sources (tanh(2.5 sin), 12.6 ps from
20 to 80 %), in the serializer bench and the write lane alike, with no breakpoints: the lane then ran at all five
corners at 2.2 ps. The serializer bench, with the same source, stopped at ff_cold at 3.55 ns on tck_t at 2.2 ps,
whatever minbreak (1e-17 to 1e-13), rshunt or reltol; it runs at a largest step of 1.8 ps at all five corners.
The cause was not found.

**The write lane left its first word out, and found its bits at any UI offset.** The bench started DQS with the
first data word and skipped that word's eight crossings as settling; they are runts, and with them the height at the
DQS crossing was 54.4 mV at ss_cold. Its PRBS alignment also took whatever UI offset fitted the DRAM's decisions,
so a whole-UI slip between DQS and DQ could not show (design review D7, D8). Fix: the bench sends the logic's
burst (reset, one preamble period of TS high with TD parked, the data, a postamble), and its DRAM takes bit 0 at
the crossing after the preamble's eight, every later bit at the next, compared in order with no search; a unit test
moves DQ by one UI against the strobe and counts the errors.

**The write preamble carried seven DQS crossings.** With that DRAM the lane read every bit one UI late: 131 of 264
in error at tt and ss_cold (`signoff sim` of `29a47b2`, schematic). The serializer made DQS = CK while TS was high,
and each word's TD0 leaves on CK's fall, so DQS was low in the first UI of every TS period: the preamble's eighth
crossing fell on data bit 0, on a falling DQS_T edge, where a DRAM takes its even bits on the rising one. The
former bench's alignment search had hidden it. Fix: the serializer's DQS stage runs on swapped clocks (the retimed
TS taken while CK is high and shown while CK is low), so DQS = CKB while TS is high, high in TD0's UI; the
serializer bench counts the UIs in which DQS has the wrong phase (row `ser_dqs_phase`, 0 at tt and ff_cold by
`signoff sim`). The DRAM then reads 0 errors at tt, ss_cold and ss_hot.

**The swapped DQS latch floated with the clocks parked.** The first lane with the swapped stage still read 131
errors: its DQS latch is shut while CK is low, and with EN low CK parks low, so the latch's node kept whatever the
supplies' ramp left there and DQS made one crossing 1.8 ns before the burst, which the DRAM counted as the
preamble's first. Fix: a 1-fin PMOS on EN holds that node high while EN is low (DQS low), as the dividers' hold
gates do.

**The model missed the post slice's fall in the preamble.** With the preamble in the bench, the write model's eye
at the DRAM pad read -27.4, -24.3 and -16.0 mV at ss_cold, ss_hot and tt (117 to 135 % off the lane's): the model
parked the post slice high with the main one until the main slice's second edge, while after the serializer's reset
the post slice falls at the preamble's first UI, the parked bit's inverse, with the main slice still high. Fix:
the model takes that fall (the main slice's first edge less the burst's lead of ones and the preamble's UIs), and
its DRAM pad then follows the lane's through the preamble within 3 mV; its eye height is 12 to 14 % below the
lane's at tt and the slow corners (recomputed from those runs' waveforms), its lowest traces the burst's first zeros.

**The first data bit after the park sets the write eye at the strobe.** With the fixed serializer the height at the
DQS crossing is 71.5 and 69.5 mV at ss_cold and ss_hot against 78.5 and 80.6 mV at the eye centre (`signoff sim` of
`3e0ecc3`, schematic). Bit 0, the first 0 after the preamble's ones, is 34.7 mV from 0.75 VDDQ at the strobe at
ss_hot, every other bit at least 39.0 mV: its edge comes some 8 ps after other falling edges, since the reset parks
DQ at the full high (both slices up) and 8 UI of preamble at the repeated high do not settle the line (the DRAM pad
still falls 1.5 mV between 400 and 600 ps after the post slice's fall). The zeros also sit closer to the reference
than the ones (worst one 72.9 mV), since the opposed slices' levels sit some 20 mV above their linear shares. Fix:
the logic releases the serializer one TX_CLK period before the preamble, with TS low and TD parked, so the post
slice falls 16 UI before bit 0 and the pad settles at the repeated high: 74.1 and 72.1 mV at the DQS crossing at
ss_cold and ss_hot, bit 0's falling crossing 24.2 ps before its strobe where the data's other falls are 22.7 to 31.7
ps before theirs (`signoff sim` of `45229ed`, schematic). Bit 0 still sets the height (36.1 mV against 39.2 mV for
the next bit at ss_hot), since 16 UI of ones are a longer run than PRBS7 holds.

**The write lane stopped at ff_hot on the TCK pins again.** In the clean-clone CI run of `363de09` (the burst with
its lead-in, one period longer) the ff_hot lane stopped with "timestep too small" at 5.13 ns on node tck_t at the
2.2 ps largest step; the other four corners ran. Fix: a largest step of 1.8 ps, the serializer bench's: at ff_hot
both 2.0 and 1.8 ps ran to the end (`signoff sim`, schematic) in 462 and 460 CPU-s of transient, with every figure
within 0.1 mV and 0.1 ps of each other, so the smaller step costs nothing here.

## Write gate

**A weaker pull-up turn-on alone barely moved the pad.** The pull-up's series PMOS in UP's NOR at 2 fins made UP
rise 8 ps later, but the pad only 1.9 ps later at tt: into the DRAM's 50 ohm to VDDQ the pad rises as soon as the
pull-down lets go. Fix: DN's fall is delayed too (its NMOS at 4 fins).

**Delaying DN's fall alone made the arrays overlap.** With UP's series PMOS left at 16 fins, both arrays' gates were
past 30 % of their swing together for 4.6 ps at tt and 5.4 ps at ss_cold. Fix: UP's rise at 2 fins, so the pull-up
turns on no earlier than the pull-down lets go.

**One gate delay can't take out a skew that grows fivefold over the corners.** The skew to remove is 1.3 ps at ff_hot
and 10.2 ps at ss_hot, while a gate's delay moves some 30 % between those corners; rvt, lvt and sram flavours in
the NORs tracked no better. What is left is -3.6 to +4.0 ps, balanced about zero (hand runs, not a bench).

**The DQS pads can't both match through one gate.** Each edge of the DQS gate is one pad's rise and the other pad's
fall, so its sizes set the sum of the two pads' skews; the differential crossings are kept centred, and each DQS
pad's own fall lags its rise 1.4 to 4.6 ps more than before.

## Mode gate and pin slice

**Both arrays on for 4.3 ps on a mode change.** The first mode gate (commit 4d27092) gated DN by TERM only through
DN's enable, NAND(EN, not TERM), three stages from TERM, while TERM reached UP in two (the NOR of D and TERM, then
UP's NOR). With TERM rising 20 ps before EN fell in write mode at D low, a gate's UP and DN were both above VDD/2 for
up to 4.3 ps at tt (tx_gate bench, schematic). Fix: TERM also enters DN's NOR itself, an 8-fin NMOS to VSS and a
32-fin series PMOS on the rail side, so DN falls one stage after TERM rises; the overlap is 0 at every corner (row
`tx_gate_mode_overlap`), the lower of UP and DN peaking at 7.5 % of VDD, for 0.46 to 0.76 ps more on DN's rise.

**A crossed DQS gate can't terminate.** The write path drove DQS_T's pre-drivers from DQS_C's gate crossed (UP_T =
DN_C). In read mode that gate's DN is low and UP high, so crossed it would pull DQS_T down while DQS_C terminates.
Fix: each DQS pin has its own mode gate, DQS_T's on the inverse of the write strobe from `dqs_split` (an inverter
beside an always-on pass gate of matched delay). It adds that stage to DQS's path: the write lane's DQS crossing at
the DRAM came 1.0 ps earlier against the DQ eye centre at tt (-1.45 ps, was -0.47) and 0.8 ps earlier at ss_hot
(-7.28, was -6.48; the row's limit is 8) in `signoff sim` runs of the write lane on the pin slice's parts.

**Two serializers would not fit the turnaround's budget.** The plan's read lane held the write serializer in reset
and timed its gate through a serializer of its own (the gate timing block's); the pin slice with both, less its
replicas and comparator, would be some 1,345 instances against the 1,200 of design review D5. One serializer serves
both directions instead: the data in write mode, the gate stream in read mode, where DQ's two mode gates hold their
slices in termination whatever it carries. The read lane therefore runs the serializer on the gate stream (as it
did) and holds only the write strobe, static in read mode, at its rest level through the bench's 1 kohm; the mode
gates' load on OUT moved GATE_T some 5 ps later (gate timing d -5.0 to -0.7 ps, was -12.0 to -6.2).

**The turnaround's settling window ended on the read's preamble.** The first turnaround run timed each IP pad's
settling after the ODT came on up to S plus the flight, the instant the DRAM's static cycle reaches the pads, so
DQS_T was already falling there and the bench stopped ("the pad has not settled"), though the pads had settled about
1 ns after the change. Fix: the window ends a UI before the preamble reaches the pads.

**The gate run stopped at ff_cold on a DQS edge that the receiver's output led.** The lane's gate run pairs each
DQS edge at the pads with the receiver output's rise after it, within a UI. With the keepers' header the receiver
was about 1 ps faster, and at ff_cold the third edge's output rose 0.2 ps before its pad's zero crossing (the
crossing moves with the static cycle's ISI), so that edge had no partner and the lane and model benches stopped
there: the clean-clone CI run of `fb01435` was red at ff_cold. Fix: each pad edge takes the output rise within
half a UI either side (an output's rises are two UI apart), with unit tests of a leading output and of one a UI
late; the receiver's mean delay at ff_cold reads 6.23 ps from that run's waveforms (6.82 in the run of `132b70e`).

**A mode change could cut a read sent on the edge before it.** The sequencer let a change through as soon as the
coarse delay's shift register and the read side were empty; a read taken on the edge before (`dram_read` high) was
in neither yet, so a MODE write on the same edge as a controller read switched the pins to write mode under it. On a
copy with the old rule, `test_mode_write_on_a_read_edge` got back 3 of the read's 4 words, and not its own (`logic`
bench, model around the RTL). Fix: a read taken on this edge or sent on the edge before counts as in flight.

**MODE's reset value moved with a new status bit.** The turnaround's first version added a read-only "gate stream
running" bit to MODE, which reads 1 once TX_CLK runs, so MODE read 0x0111 where 0x0011 is documented and
`test_register_reset_values` failed. Fix: the bit became STREAM WAIT, high only while read mode waits for the
stream (at a change, or after reset), so MODE reads 0x0011 once the stream runs.

**A bench helper asked for the turnaround with a read still in flight.** The new case's first run timed out waiting
for write mode: `after_reads` returned on the edge that took the read, before the read had entered the coarse
delay's shift register, so the case asked for the change with the read in flight for 63 more clocks. Fix: the
helper waits one more clock before checking for the read's end.

**The DQS receiver drew 0.78 mA while off.** With ON low (write and off mode) the receiver's tails are off and
both input drains sit at VDD through their loads, so both converters pull both outputs low while each keeper's
20-fin PMOS holds its own up: 0.78 mA from VDD at ss_hot with the pads parked (operating point of the cell on the
write lane's pads, schematic), some 0.05 pJ/bit of the write lane's energy. No earlier bench had the receiver off:
the read lane holds ON high throughout, and the write lane had no receiver on its pads until the pin slice put one
there. Fix: a header on the keepers' PMOS, off with ON low; off, the cell draws 3.8 uA at ss_hot (on, with the
pads at VDD, 1.00 mA as before). At 64 fins (SLVT) the header weakened the keepers enough that the crossed duty error
rose from 1.39 to 2.34 ps at ss_cold_fast_rc (row `crossed_dqs_amp_duty`, at most 2; the receiver 1 ps faster), at 256
fins it is 1.64 ps there and 1.41 at ff_hot_slow_rc (`signoff sim` of `slicer_dqs_amp`, schematic).
