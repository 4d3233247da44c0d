Design failures
===============

Each entry is a failure met while the lane was built, with its cause and the fix that was
made, or the attempts that were made where a row is still missed. Simulator traps come first,
then the blocks in data-path order. Every figure here is from a schematic run of the named
bench or of the lane, or from the model where the model is named, at typical unless a corner
is named.

Simulator and benches
---------------------

``m`` on a subcircuit instance is lost on the transistors
   Cause: ngspice 45 scales resistors and capacitors inside a subcircuit by the instance's
   ``m`` but does not pass it on to OSDI devices, so the first replica put mid at 0.422 V
   instead of 0.350 V. A nested ``m`` replaces the inner one instead of multiplying it.
   Fix: ``bq_slice`` and ``bq_predrv`` declare ``params: m=1`` and carry it on every
   device. No parent is instanced with ``m``, and the stand-in for the other seven DQs is built
   from predriver and slice groups at seven times the count.

A group at ``m = 0`` breaks the operating point
   Cause: a predriver or slice group at ``m = 0`` leaves its inner nodes with no DC path, and
   ngspice still exits 0. Fix: the leaves floor ``m`` at 0.001 of a slice, which is negligible
   against 50 ohm and in the VPD current.

The lane has no DC operating point
   Cause: the dynamic C2MOS nodes of the 8:4 mux float while the clocks stand still, and the
   strobe receiver and slicer latches sit at their balance points, so gmin and source stepping
   fail or end in NaN. Fix: the lane computes the operating point of the bias alone and starts
   from it with ``.ic``. Every other node starts at zero with ``uic`` and settles in the first
   8 ns, which the compare skips.

Lane time step collapsed after 1.3 ns
   Cause: pulse sources, bridge events and edges delayed by the T lines met within rounding,
   and ngspice cut the step to 1e-24 s and aborted ("timestep too small"). Fix:
   ``.option minbreak=1e-14`` in the lane deck, which merges such breakpoints.

Lane ran at 20 s a UI and aborted at 5 ns
   Cause: the fixture's 22 ps capture line, at the default ``rel``, set a breakpoint on every
   wiggle of the pin waveform. Fix: ``rel=10`` on that line, which brought the lane to about
   2.4 s a UI.

Equal times in the lane's waveform file
   Cause: after a collapsed step at ff, ``wrdata`` printed equal times, which the reader
   refuses. Fix: the lane resamples its vectors on the 1 ps grid with ``linearize`` before
   writing them.

Failed ``wrdata`` and ``meas`` still exit 0
   Cause: ngspice writes no file for an unknown vector and keeps the old value of a failed
   measure, with exit code 0. Fix: every script reads its files back, checks the end time of
   the run and stops on a missing or failed measure.

Control vectors vanish after an analysis
   Cause: vectors made in ``.control`` after an analysis are dropped at the next one, so the
   de-emphasis loop stopped after one pass with exit code 0. Fix: vectors are defined before
   the first analysis, and the deck ends with ``quit 1`` on any failure.

``d_cosim`` default delay
   Cause: the code model delays its outputs by 1 ns unless told otherwise, so the byte reached
   the 8:4 mux 390 ps after ``ck``. Fix: the delay is set to 100 ps.

The lane printed nothing while its transient ran
   Cause: the start-up file sets ``norefvalue``, which ngspice reads once at start-up, so no
   reference time reached the log. Fix: a run that reports progress gets the start-up file
   without that line, and the runner prints the last reference time every 30 s.

A stale start-up file overrode signoff's
   Cause: ngspice reads a ``.spiceinit`` in its working folder ahead of the one that
   ``SPICE_USERINIT_DIR`` names, so a file left in a run folder won. Fix: the one runner,
   ``bulrush.corner.run``, always writes the start-up file it means into the run folder, and the
   fixture's own runner and start-up file are gone.

Cheaper time-step settings collapsed the step at ff
   Cause: a 2 ps maximum step with reltol=2e-3 and KLU matched the 1 ps run at typical (eye
   height 126.43 against 126.45 mV, width 0.618 UI, energy within 0.1%, on the cells before the
   predriver change) for half the CPU a UI, but at ff (code 23, weight 4) the step collapsed on
   ``dram_st`` at 5.20 ns with ``xtrtol=7`` and at 26.60 ns without it. A 4 ps maximum step
   collapsed at 0.14 ns. Fix: see the next entry.

Lane crawled at ff near 0.8 ns
   Cause: with the balanced predriver, the lane at ff crawled from 0.8 ns with a time step near
   1 fs. The nodes that moved were the internal drain nodes of the seven-pin stand-in's
   predrivers and slices, ringing point to point at femtovolts, which is the trapezoidal rule's
   ringing on stiff nodes. With ``method=gear`` and the cheaper settings the run went through,
   but at typical it then collapsed at 2.03 ns on the branch of an ideal trim-bit source that
   fed a gate directly. Fix: the lane integrates with gear at a 2 ps maximum step, reltol=2e-3
   and KLU, and each trim bit reaches the bias through 100 ohm, as a register's output would.
   Short runs to 4 ns at tt, ss and ff then pass the places where they stopped. At tt (code 30,
   weight 5, trim 0, 258 bits) the 1 ps trapezoidal run and the new settings gave 0 errors each,
   eye heights of 141.49 and 141.02 mV, widths of 0.834 and 0.830 UI, 0.2641 and 0.2646 pJ/bit
   and 0.876 mV of VPD ripple, for 5.18 and 3.63 CPU-s a UI on a shared machine. At ff the new
   settings still cost about 5.7 CPU-s a UI.

Lane too slow for a 30-minute CI
   Cause: in the CI run of 09c199f the lane at ff cost 5.5 CPU-s a UI, 33 minutes of transient,
   and CI took 42 minutes. Alone on this machine (hand run of ``python -m bulrush.lane --corner
   ff --codes 23,4,0``, the codes that CI run found) it cost 1587 CPU-s, 4.45 a UI, of which
   about 270 s went on 0.8 to 1.1 ns; the first 1.1 ns averaged 24 Newton iterations a time
   point. A perf profile of the first 5 ns (with ``abstol=1e-10``) put 62% of the time in the
   kit's BSIM-CMG model and 17% in the maths library's pow, log and exp, so the cost is device
   evaluations times iterations.
   Three things made them: Newton's default 1e-12 A current check, which the fast corner did not
   meet for tens of iterations a time point (why was not traced); the four breakpoints that every
   trapezoid clock source sets in each period, ten sources in all, each followed by a few small
   steps; and the truncation tolerance, which XSPICE cuts to 1 for its bridges. Fix, each step
   compared with the run before it at the same codes:

   * ``abstol=1e-10``: at ff 1251 CPU-s, 3.51 a UI; eye 151.25 against 150.85 mV, 0.843 UI and
     0.2955 pJ/bit in both, VPD ripple 0.771 mV in both. At tt (code 30, weight 6) the cost did
     not change (1076 against 1058 CPU-s) and the eye agreed to 0.01 mV.
   * On the first 10 ns at ff with ``abstol=1e-10``: sine clock sources alone 405 against
     399 CPU-s, sines with ``xtrtol=7`` 247 CPU-s, and without the 24 bench buffers on the data
     bits (each bit through 1 kohm from its bridge instead) 230 CPU-s. ``xtrtol=7`` moved the
     DRAM pin by 0.42 mV rms against the same run without it, as much as the 2 ps maximum step
     moves it against 1 ps. Maximum steps of 3 ps and 4 ps collapsed near 0.1 ns.
   * All of it in the lane (``bench/lane.sp``, ``bench/lane_source.sp``): tt 717 CPU-s, 2.01 a
     UI, eye 146.20 mV and 0.835 UI against 144.30 mV and 0.840 UI, 0.2649 against
     0.2675 pJ/bit; ff 791 CPU-s, 2.22 a UI, 152.16 mV and 0.863 UI against 150.85 mV and
     0.843 UI, 0.2923 against 0.2955 pJ/bit; ss with its model first (code 40, weight 8)
     673 CPU-s, 1.89 a UI, 136.14 mV and 0.784 UI against 136 mV and 0.80 UI in the CI run of
     09c199f. Every run had 0 errors in 258 bits. The sines move the clock edges by about
     10 ps and shape them differently, which is where the changes of up to 2.4% in the eye come
     from; the model's own runs keep trapezoid clocks, because they start from an operating
     point, and its width error against the lane at ss went from 7.5% to 10.2%.
   * The lane's model runs only the 8 dB channel, five step runs at a time, about a minute at
     ss instead of three.

Lane and read benches waiting longer than their first settled bit
   Cause: the lane compared its 258 bits after 98 UI of settling and the read bench its 263
   after 57 UI, more than either needs. Eye rows taken over windows that start at each bit after
   PRBS7 reaches the pin (lane) or pad (read) are up to 4.7 mV low for windows starting at bits 0
   to 6 at ff on the lane, and 4.6 and 6.5 mV low at tt and ss for windows starting 4 to 6 UI
   after the read's arrival, and agree from bit 8 on (CI waveforms of 1386142 and hand runs in
   ``build/lane_cost`` and ``build/read_cost``, schematic). Fix: the lane keeps 11 bits of history
   before its window and proves at least 8.5, the read bench 10 (proving 7.5) after 8 idle bits,
   and both compare exactly 256 bits. The lane simulates 345 UI instead of 356 and the read bench
   298 instead of 322. The lane's Newton iterations fell 22% at tt and ss, where a 2 ps maximum
   step moved the eye by 0.3 mV and 0.001 UI at most, and 3% at ff. The read bench's fell 7%. The
   rows move by up to 1.4 mV and 0.0016 pJ/bit with the choice of the 256 bits alone, because a
   pattern bit and its copy 127 UI later leave through different serialiser slots.

VPD ripple read while VPD still settled
   Cause: with the lane's window moved earlier, the ripple row took in VPD's settling from the
   bias's own start (0.38 mV against 0.27 mV at tt). Fix: the ripple is taken from 20 UI after
   PRBS7 reaches the pin, and the row is as before.

Read bench one decision short at ff
   Cause: with the run's end tied to the last decision, a slicer clock edge fell within the
   amplifier's delay of the window's end at ff, and only 255 bits were compared. Fix: the bench
   runs one UI more and keeps the first 256 decisions.

Read bench's settling chosen at ff alone
   Cause: a history of 8 bits with 12 to prove, chosen from ff, left windows starting 6 UI after
   arrival 4.6 and 6.5 mV low at tt and ss. Fix: a history of 10 bits with 16 to prove.

Largest step of the read bench and the lane at ff
   Cause: the read bench collapsed at 1.75 ps at ff (pad_dq, 2.307 ns), and at tt and ss a 2 ps
   step moved the sampling instants by about 0.5 ps for each ps of step, more than 1.5 ps differs
   from 1 ps (trained strobe error 0.0411, 0.0462 and 0.0369 UI at 1.5, 2 and 1 ps at tt). Fix:
   the read bench keeps 1.5 ps at every corner. The lane ran through at 1.75 ps at ff with 9% fewer
   iterations and its eye within 0.13 mV, but keeps 1.5 ps there, because the read bench collapses
   at that step on the same channels.

Read start run twice
   Cause: the read bench's start run found an operating point and then threw away a 2 ns
   transient (7.3 CPU-s), each retry ran the operating point again, and the bias's operating point
   ran in the read model and again in the bench. Fix: the start deck runs the operating point or
   the transient, chosen by a parameter, and the bench takes VPD from the read model.

The DQ pin's first crossing was a start-up glitch
   Cause: at typical the pin crossed VREF at 1.5 ns, while the nodes charged from zero, and
   PRBS7 reached it only at 7.66 ns, so a check on the first crossing proves nothing. Fix: the
   lane times the word source in Icarus before the run, compares from 20 UI after the pattern
   reaches the pin, and fails unless the pin crosses VREF in the eight UIs from 16 UI before
   the first compared bit.

Comparator decisions stopped the transient
   Cause: near a metastable decision of the ZQ comparator, and on clock edges reached in long
   steps, ngspice ended with "timestep too small" under trapezoidal and gear integration alike,
   with ``chgtol`` from 1e-14 to 1e-16, ``reltol`` 5e-3 and ``trtol`` 20. A MOS capacitor written
   as ``m=8`` also failed at ff where the same capacitor as ``nfin=320`` ran. Fix: the comparator
   bench and the ZQ leg deck use gear, ``chgtol=1e-19``, ``reltol=2e-3``, ``rshunt=1e12`` and a
   breakpoint 100 ps before each clock edge (12 of 12 hand runs over corners and mismatch draws
   passed), and every MOS capacitor is written with its fins.

No operating point at -40 °C
   Cause: a node between two off devices (a NAND stack of the 4:1 mux, a predriver stack) is
   held only by leakage, which the slow and typical models nearly lose at -40 °C. The model's
   step and window decks failed at ss models, -40 °C and 0.665 V (the ``ss_cold`` crossing), and
   the deemph deck at ff from weight 1, with gmin stepping, source stepping and the transient
   operating point alike. Fix: ``.option rshunt=1e9`` in the deemph deck, which moves its levels
   by 7 µV or less. The same option at 1e10 let the model's decks solve at ``ss_cold``, but with
   the op-amp's constant-gm reference it broke their operating point at the locked ff ("trouble
   with node ibias"), so the model's decks carry no ``rshunt``, and ``doc/corners.rst`` lists the
   model at ``ss_cold`` as not solved.

Model's decks without an operating point at ff
   Cause: with the op-amp's constant-gm reference, the model's step and window decks found no
   operating point at ff ("trouble with node ibias"), although the bias alone solved there, and
   ``rshunt``, ``itl1``, more gmin and source steps, KLU, a looser ``gmin`` and dropping the
   nodesets did not help. The op-amp before the reference solved in the same deck. Fix: the two
   decks run at the lane's tolerances, ``reltol=2e-3`` and ``abstol=1e-10``, with which all eight
   step decks and the window deck solve at ff.

Source stepping alone failed at ff
   Cause: to save Newton iterations the deemph deck first skipped gmin stepping
   (``noopiter gminsteps=0``), which passed at tt and ss but failed every method at ff, and
   ngspice then spent 13 minutes on its transient fallback. Nodesets from the weight-0 operating
   point failed at ff weight 6. Fix: default stepping with ``rshunt``, about 35 s of CPU a corner.

A low slicer output read as a failed measure
   Cause: the slicer bench took any value below 0 V for its "measure failed" sentinel of -1,
   and at ff and -40 °C a low output sits at -0.47 mV, which gave four false failures. Fix: the
   sentinel is tested against -0.5 V.

Doubled wire loads ignored by the bias bench
   Cause: the bias decks set ``.param wscale=1`` after the corner header, and ngspice keeps the
   last ``.param``, so a header with ``wscale = 2`` was overridden. The lane's bias operating
   point and its front file did the same. Fix: every bench takes ``wscale`` from
   ``bulrush.corner.wire_scale``, which leaves a header's value alone.

Channels
--------

Ladder fit stalled
   Cause: the T line delay was fitted in seconds beside log-scaled element values. Fix: the
   delay is fitted in picoseconds.

DC resistance drifted in the fit
   Cause: the 3 dB ladder's DC gain was 1% low and its pulse 1.2% off. Fix: the DC resistance
   of each section is held at its physical value.

A garbled value passed the check
   Cause: ngspice reads ``1.7x9q`` as 1.7. Fix: the check refuses any line that the generator
   would not write before ngspice runs.

Inverse FFT overshoot
   Cause: the reference pulse was cut off at 100 GHz, which gave 1.5% overshoot on an ideal
   through. Fix: the full band to the Nyquist frequency of the 1 ps grid.

Logic and flow
--------------

Figures in this section are from the ``flow`` bench (routed layout, each corner timed alone with
extracted wires and the 5% derate) or from OpenROAD on the flow's intermediate databases where a
step is named.

The word clock's tree was skipped
   Cause: the stock step before the clock tree clones every clock inverter next to its
   registers. It cloned ``wordclk.word_gate``, which left ``clk_word`` on a net with no sinks,
   so the tree builder skipped it (CTS-0041) and the controller's registers hung on clones that
   carried no clock. Fix: the pre-tree hook sets ``dont_touch`` on the gate, and the bench fails
   on any tree-builder warning.

The error counts missed setup at slow through ripple adders
   Cause: the flow's default full-adder map built ripple chains in the checkers' error sums,
   -594 ps of setup slack at slow against -65 ps when abc maps the adders. Fix: ``config.mk``
   leaves ``ADDER_MAP_FILE`` empty.

The words to check left no room for the core's output delay
   Cause: with the port budgets counted from the registers' mean ``clk_word`` arrival, the path
   from ``check_word`` through the 16-bit error sum and the add into ``error_count`` missed
   setup at slow by 70.1 ps (hand run of the bench on db0f5f0). Fix: ``bq_ctrl`` registers the
   words to check for one word clock, as it does the user words (a8c1206). The ``signoff sim``
   run of the flow on cb0000a then left 32.3 ps of setup slack at slow.

Reset release from ``clk_1g6`` into the word clock's registers
   Cause: the timer checked the removal of ``rst_sync_n`` at each ``clk_word`` register against
   the word clock edge of the same ``clk_1g6`` edge, which arrives later by the divider, its gate
   and the tree, -124 ps at fast and -233 ps at slow on the database after the tree. The flow
   spent 2.5 to 5 minutes on hold buffers for it. That edge never comes, because the same reset
   holds the divider, so the first word clock edge after release is one ``clk_1g6`` cycle later.
   Fix: the SDC drops the hold check from ``clk_1g6`` to ``clk_word`` and keeps the recovery
   check (c58bd6d).

Hold repair chased misses that each corner alone does not have
   Cause: with both corners loaded in one session, OpenROAD gives the fast corner the slow
   corner's delay up to the word clock's divider (285 ps instead of 149 ps), so repair saw
   -140 ps of hold at fast on every ``clk_word`` register that a run of the fast corner alone
   shows met (+0.3 ps), and spent 4 to 5 minutes a pass on them. Fix: hold repair after the tree
   makes one pass, there is no repair after global routing, and the rows take each corner's
   routed timing loaded alone. Routed hold slack at fast came out at +9.1 to +11.1 ps.

The flow takes 28 minutes on its two cores
   Cause: detailed routing of about 6,900 nets takes 17 to 20 minutes and 34 CPU-minutes, two
   passes of about 7 minutes each before the violations fall from about 1,300 to a few tens
   (hand run of 9850cad: 1666 s and 47 CPU-minutes in all). Attempts: pin access once, in
   global routing, and no repair after it (2 minutes less); utilisation 30% at density 0.45,
   55% at density 0.70 and two sites of cell padding, each of which left the first pass of
   detailed routing at 14 to 16 CPU-minutes (hand runs of the flow's stages to routing on the
   trees of c58bd6d and 9850cad); the word registers of ``bq_ctrl`` without reset, 288 fewer set-reset flops
   and tie cells (9850cad); the benches that signoff must finish before it starts the flow at
   normal priority. The flow fault stops at the constraints check on the floorplan, in 114 s.
   The flow was not made shorter: ``.ci/run`` of 756470e took 41 min 49 s, the flow 1615 s and
   2769 CPU-s of it. After the cuts to the lane, the read bench and the bias, the clean-clone
   ``.ci/run`` of e7996d9 took 21 min 55 s, and its flow started 3.6 minutes into the spec phase,
   took 13.6 minutes and 1305 CPU-s, and ended the phase.

Serialiser
----------

Static flip-flops too slow to simulate
   Cause: static C2MOS flops for all eight bits (370 devices) cost 35 s of CPU for each ns of
   lane. Fix: latches for bits 4 to 7 only and dynamic C2MOS stages (120 devices).

Retiming two UI early
   Cause: the post window was left only the clock-to-output delay as hold margin. Fix: streams
   are retimed one UI before their window, with a p180 centring flop for streams 1 to 3.

Reset test missed the per-pin divider
   Cause: the straddling reset was placed at a falling clock edge, where a divider in every pin
   still passed. Fix: the case straddles a rising edge, and the per-pin divider fails it.

Predriver and slice
-------------------

Pull-down turned off late
   Cause: an undersized NAND PMOS in the pull-down path left the pull-down on 7 ps after the
   pull-up turned on. Fix: the NAND and data PMOS were widened, which brings the two paths
   within 0.1 to 1.0 ps.

Eye crossing above VREF at every corner
   Cause: the pull-down's gate swings only to VPD, so its slice turns on late in the gate's edge
   and the pad fell about 9 ps later than it rose. The eye at the DRAM pin crossed 19 (ff), 23 (tt)
   and 30 mV (ss) above VREF and was 0.49 UI wide at ss (``python -m bulrush.edges``, one pin, 8 dB
   channel, n for 50 ohm, w = 4). Fix: the predriver delays the pull-up turn-on and hastens the
   pull-down turn-on (a 36-fin VPD output device, a faster ``pd_gate_b``), so falling pad edges lead
   by about 6 ps, and the crossing is within 2 mV of VREF at every corner in the same runs.

Falling edge looks faster than the rising one after short runs
   Cause: timed against the levels at the end of runs of four or more bits, the fall at the DRAM
   pin was 15% shorter than the rise at ss, because the low level settles more slowly through the
   8 dB channel and still lies about 20 mV above its DC value after four bits. Fix: none needed in
   the circuit. The measure is kept as it is, and the balanced predriver brings the ratio to 0.91
   at ss.

Headroom at the fast corner
   Cause: with a 16-fin pull-down the fast corner at -40 °C needed VPD = 0.590 V, 145 mV below
   VDD. Fix: 20 fins, which puts VPD at 0.45 to 0.50 V at every corner.

Bias
----

Trim step too large
   Cause: the input pair's gm was below the estimate, so a step was 1.6 mV. Fix: the trim
   reference diode went from 32 to 48 fins.

Decoupling of 1 nF unstable
   Cause: 52.7° of phase margin at the toggling load at typical. Fix: C_dec = 4 nF, which
   gives 78° or more at every corner.

VPD too slow to leave trim
   Cause: the 100 µA bleeder alone needs microseconds to empty C_dec. Fix: a 128-fin
   discharge device pulls VPD down while ``cal`` is high, so the loop always starts from below.

Cal held for a fixed 500 ns in the bias bench
   Cause: the start-up run held ``cal`` for a fixed 500 ns from time zero, so neither the discharge
   time nor the start-up after the logic's real trim length was measured. Fix: the bench takes
   ``CAL_CLOCKS`` from ``rtl/bq_timing.svh``, raises ``cal`` on VPD at VDD, prints ``discharge_ns``,
   and fails when VPD has not fallen 20 mV below its regulated value before ``cal`` falls.

Trim range of 2 sigma
   Cause: the op-amp's offset sigma was 14.3 mV (per-device sensitivity run, tt, ss and ff), most
   of it from the 4-fin load mirror, against a trim range of ±30 to ±40 mV, and the step was a
   fixed copy of ibias into a weak-inversion pair, so it followed kT/q (0.98 mV at ff, 1.31 mV
   at ss). Fix: 128-fin loads and pair, which bring the sigma to 4.9 mV, and a constant-gm
   reference that biases the pair, so a fixed trim current gives a step that does not follow
   kT/q (0.95 to 1.28 mV). The range is 6.1 to 7.9 sigma at the three corners (``bias`` bench).

Trim not monotonic under mismatch
   Cause: the unit sinks of 1 to 16 fins ran at 0.21 µA a fin in weak inversion, so a threshold
   offset of 26 mV/sqrt(nfin) was a 40 to 75% current error on the small bits. In the
   ``mismatch`` bench, seed 11 gave +14.2 mV at code +15 and +1.7 mV at +16, the search stopped
   at +7 with 6.9 mV left, and the worst trimmed mismatch was 4.2% (untrimmed 14.6%). Fix: PMOS
   trim sources mirrored from the ibias diode, each device a stack of eight, so a unit
   mismatches by about 8% and the top bit by 0.35 to 0.58 LSB (one sigma). A first version with
   a single-device mirror still had a full-scale error of 20 to 40%.

Phase margin of 58° after the op-amp grew
   Cause: a 256-fin gain device put its Miller capacitance on the first stage and brought that
   pole near the 50 MHz crossover (57.8° at the toggling load at tt). Fix: 64-fin gain and source
   devices at the load's current density, 67.5° or more at every corner.

Trim step spread by the reference's own mismatch
   Cause: the constant-gm reference was a weak-inversion beta multiplier of 32 and 128 fins with
   a 16-fin NMOS mirror, whose current is about n·UT·ln 4 over Rref, 47 mV across the resistor.
   A few millivolts of threshold between its devices moved the reference current, the pair's gm
   and the trim step, which spread from 0.64 to 2.38 mV over mismatch seeds 1 to 20 at tt (nominal
   1.1 mV), and only the reference caused it. A step that small narrows a die's trim range, and
   one that large leaves up to 2.4 mV after trim (1.6% of pull-up to pull-down mismatch on seed
   14). Fix: the loop devices are stacks (four deep at 256 and 2048 fins, ratio 8, so 60 mV lies
   across Rref), the NMOS mirror is twelve deep in strong inversion, and the tail is a stack of
   the same depth. Over the same seeds the step is now 1.00 to 1.45 mV (sigma 8.7% with every
   device drawn, 5.4% from the reference alone).

Phase margin lost to a stacked second-stage source
   Cause: with the reference, the second stage's current source was first built as a stack too.
   Its output resistance added about 5 dB of gain and moved the crossover at the toggling load
   from 55 to 75 MHz: 41.3° at tt in a hand run of the loop deck, and 52.8° at ss in
   ``signoff run`` on ff22c1c, against the 60° row. Fix: one 64-fin source device, at the current
   that the stage carried before, which gives 67.6°, 73.0° and 68.8° at tt, ss and ff (``bias``
   bench, hand runs).

ZQ comparator
-------------

Kickback decided 30 mV the wrong way
   Cause: with the swap switches closed through the decision, the 5 kohm reference recovered
   from the input pair's kickback far more slowly than the 25 ohm pin. Fix: the switches open
   while the clock is high, and the pair decides on 16 fF hold capacitors.

Gates pulled down by the tail
   Cause: with the switches open and no hold capacitors, the tail's fall pulled both gates down
   by 180 mV and the latch did not reach a rail in 1.25 ns. Fix: the 16 fF hold capacitors.

Offset that the swap did not cancel
   Cause: the switches' charge split unequally between the low-impedance pin and the 5 kohm
   reference, which gave 0.85 to 1.04 mV of offset with the same sign at both swap settings.
   Fix: 160 fF on the reference input, which brings it to -0.06 mV at tt, ss and ff.

Model
-----

Op-amp offset sweep took a minute
   Cause: one fine sweep of inn over +-80 mV at each of the 63 trim codes spent most of its
   points in the high-gain region, where each point needs many Newton steps (56 s at typical).
   Fix: each code sweeps 3 mV at 0.1 mV about the crossing that the two codes before it predict,
   and only the first two codes, or one whose crossing falls outside, start with a 2 mV coarse
   sweep. The trim bits are changed with ``alter`` on their sources, which needs no reset.

Driver impedance against code is slow
   Cause: every code is an ``alterparam`` and a reset, and the bias then needs dynamic gmin
   stepping for its operating point, about 1.5 s a code. Fix: only codes 20 to 44 in steps of 8
   are run. The ZQ loop uses the slice table, which is one DC sweep.

Control vectors lost between the two op-amp sweeps
   Cause: the coarse crossing made after the first ``dc`` was gone at the second. Fix: every
   vector of the deck is defined before the first analysis, and the supply is read with
   ``@vvdd[dc]`` instead of from an operating point.

Edges recorded in one run were not independent
   Cause: the 8 dB channel's skin-effect stages have time constants up to 19 ns, so the rising
   edge was still 11 mV short of VDDQ 4 ns later, when the falling step started, and the falling
   response carried the rest of the rising tail. Fix: each edge is its own run from the
   operating point, which costs about the same CPU time as one long run.

Truncated tails made the worst-case eye too kind
   Cause: a record that stops before the tail has settled leaves out part of the intersymbol
   interference that peak distortion analysis must count in full. Fix: each record is continued
   as an exponential, fitted to its last 0.6 ns, to the level at which the opposite run starts,
   and a record more than 10% of the swing short of that level fails the bench.

Ends of the step runs missed by half a picosecond
   Cause: ``linearize`` puts its last point on the 1 ps grid, below a stop time of 8437.5 ps.
   Fix: stop times are rounded up to whole picoseconds, and the check allows half a step.

False mux edges where the two clock patterns meet
   Cause: the edge search ran over the two patterns joined together, which found a crossing in
   the gap and gave 5 ps of spread from four equal windows. Fix: each pattern is searched on its
   own, and the delay is a circular mean because the pad delay can sit near a whole UI.

Step runs over the CPU budget
   Cause: the eight step runs and the mux run took 243 s of CPU at typical with a 1 ps maximum
   step. Fix: a 2 ps maximum step, kept after the whole model at typical gave the same result at
   both settings (8 dB margins 24.1 and 24.3 mV, 0.147 and 0.148 UI; 3 dB margins 86.3 mV and
   0.350 UI at both) for 167 s of CPU.

Model margins on the 8 dB channel
---------------------------------

The first model missed the 8 dB rows (20 mV and 0.15 UI) at ss, and the timing row at tt.
Three changes to the 4:1 mux and the predriver were tried and none is kept, so ``bq_mux4to1``
and ``bq_predrv`` are as they were before. The cause turned out to lie in the model's tails, and
the last entry of this section gives the correction and the figures after it. Every margin
below comes from ``bulrush.model`` at a hand-run corner, each run in its own folder. The
edge-balance figures come from the pin-edges bench (one pin, 8 dB channel, w 4) at the code of
each corner.

Figures of the first model, before the tail correction:

======  ============  ============  ===========  ================  ======  ============
Corner  8 dB margin   3 dB margin   Mux spread   PDA height,       Weight  Rows
                                                 width (8 dB)      (8 dB)
======  ============  ============  ===========  ================  ======  ============
tt      24.1 mV,      86.3 mV,      6.21 ps      100.9 mV,         5       UI missed
        0.147 UI      0.350 UI                   0.464 UI
ss      9.3 mV,       77.0 mV,      9.44 ps      82.7 mV,          7       both missed
        0.036 UI      0.315 UI                   0.283 UI
ff      34.0 mV,      93.5 mV,      4.84 ps      115.6 mV,         4       met
        0.198 UI      0.356 UI                   0.550 UI
======  ============  ============  ===========  ================  ======  ============

The pin edges of the design as it stands, for comparison with the attempts:

======  ==================  =========
Corner  Crossing from VREF  Fall/rise
======  ==================  =========
tt      -0.8 mV             0.927
ss      +0.9 mV             0.906
ff      -1.5 mV             0.934
======  ==================  =========

Mux windows up to 9.4 ps apart (first attempt, not kept)
   Cause: the NAND4 that merges the four windows was one series stack with w0 at the top and w3
   at the bottom. A window whose input sits low in the stack must charge or discharge the nodes
   above it, so the windows differed in edge time by 6.2 (tt), 9.4 (ss) and 4.8 ps (ff). Change:
   the pull-down became four parallel stacks of 1-fin devices, each with the windows in a
   rotated order, so that every window sits once at each position. The spread fell to 0.23 ps
   (tt), 0.25 ps (ss) and 0.23 ps (ff), and the jitter term fell to the stated 5 ps. The margins
   still fell, to 22.8 mV and 0.122 UI at tt and 5.2 mV and 0.010 UI at ss (PDA 107.1 mV and
   0.397 UI, w 6, at tt and 88.0 mV and 0.174 UI, w 8, at ss). The step runs all leave from
   window 0, which in the single stack had the fastest rise and the slowest fall of the four.
   With equal windows the step runs see the mean window, in which the pad rises about 9 ps later
   against its fall, and the worst-case eye at ss moved from 17 to 24 mV below VREF. The mean
   mux delay also grew by 2 to 4.5 ps (at ss 70.0 to 74.4 ps rising and 72.8 to 75.9 ps
   falling), because the rising output now charges the stack nodes between it and the device
   that turns off. At ff an 8 dB post-tap step run failed its operating point (gmin and source
   stepping both fail, "trouble with node ibias"), so the model did not finish there.

Worst-case eye below VREF (second attempt, not kept)
   Change: on top of the rotated stacks, the predriver turned the pull-up on earlier
   (``Npu_inv_p`` 1 to 3 fins, ``Npu_n1`` and ``Npu_n2`` 3 to 4 fins), to bring the pad's rise
   back level with its fall in the step runs. The 8 dB margins were 26.0 mV and 0.153 UI at tt
   (PDA 107.1 mV and 0.460 UI, w 6) and 9.9 mV and 0.054 UI at ss (87.6 mV and 0.261 UI, w 8),
   with the 3 dB margins at 87.0 mV and 0.349 UI (tt) and 76.1 mV and 0.345 UI (ss). The pin
   edges stayed balanced, as in the table below. It was not kept because an 8 dB post-tap
   step run at ff still failed its operating point, so the model can't run at ff. Checked with
   ``.op`` alone on their decks, most post-tap step runs at ff failed with 2-fin NAND4 pull-ups
   for each of the three window orders tried.

   ======  ==================  =========
   Corner  Crossing from VREF  Fall/rise
   ======  ==================  =========
   tt      +2.3 mV             0.927
   ss      +4.0 mV             0.912
   ff      +1.5 mV             0.933
   ======  ==================  =========

Faster NAND4 pull-ups (third attempt, not kept)
   Change: the rotated stacks with 3-fin NAND4 pull-ups instead of 2. The mean mux delay at ss
   became 68.7 ps rising and 77.4 ps falling, against 70.0 and 72.8 ps for the single stack.
   With these the operating point of all eight step runs converged at tt, ss and ff (each
   checked with ``.op`` on its own deck). In the mux run at ss the pad's mean rising edge then
   leads its falling edge by 2.7 ps, where it lagged by 4.9 ps with 2-fin pull-ups. The
   predriver was therefore run with its original sizes and with ``Npu_n1`` and ``Npu_n2`` at 1,
   2 and 4 fins, and once more at 4 fins with ``Npd_out_p`` cut from 36 to 30 fins to slow the
   pad's fall. The best at ss was the last, with 9.1 mV and 0.062 UI (PDA 82.8 mV and 0.279 UI,
   w 7) and 33.6 mV and 0.196 UI at ff (115.5 mV and 0.545 UI, w 4). With 4 fins alone the
   margins were 23.7 mV and 0.152 UI at tt (PDA 101.0 mV and 0.457 UI, w 5) and 8.9 mV and 0.060
   UI at ss (83.3 mV and 0.274 UI, w 7). The original predriver gave 8.6 mV and 0.057 UI at ss,
   and 1 fin gave 6.2 mV and 0.031 UI. The 3 dB margins stayed within 1.1 mV of the design as it
   stands, except with 1 fin (73.9 mV at ss). In every variant the fall/rise ratio at ss was
   below 0.90, as listed below, so the edges are more than 10% apart. At tt the pin edges were
   run for 2 fins only (+2.0 mV, 0.920). Runs not listed here were not made.

   ===================  ==================  =========
   ``Npu_n1``, ss       Crossing from VREF  Fall/rise
   ===================  ==================  =========
   1 fin                +1.8 mV             0.874
   2 fins               +5.0 mV             0.891
   3 fins (original)    +6.4 mV             0.895
   4 fins               +7.2 mV             0.897
   4 fins, 30-fin       +8.1 mV             0.892
   ``Npd_out_p``
   ===================  ==================  =========

What limited the 8 dB rows at ss
   The DC levels put the eye centre 2.5 mV above VREF at ss, yet the worst-case eye sits 17 mV
   below it. Its worst one is 84.6 mV under the one level and its worst zero only 45.5 mV over
   the zero level. Nearly all of that comes from the continued tails of the step records. At
   the end of the record, 1.6 ns after the edge, the rising step is 12.65 mV short of its final
   level with a fitted time constant of 2.61 ns, and the falling step 11.28 mV short with
   2.35 ns. Summed over the bits after the record, the continued tail is 422 mV for the rising
   step and 339 mV for the falling one. Peak distortion analysis toggles every one of those
   bits, so their difference pulls the worst one down far more than it lifts the worst zero.

   The difference in the tails comes from the source impedance that the channel sees in the
   two states. A DC sweep of 40 slices at ss gives 47.4 ohm (incremental) for the pull-up with
   the pad at VDDQ, and 60.6 to 62.9 ohm for the pull-down with the pad at the low level
   (0.32 to 0.335 V, VPD 0.451 V), where its large-signal value is 49.3 ohm. With only VPD on
   its gate, the pull-down transistor is close to saturation at the low level. The lower
   impedance in the high state leaves a larger and slower skin-effect tail on the rising step.

   The recorded responses of the design as it stands show how much is at stake, with the model's
   own jitter terms. When each rising response is replaced by the mirror image of the falling
   one, as a linear driver would give, the 8 dB margins become 45.9 mV and 0.251 UI at ss and
   47.4 mV and 0.270 UI at tt. Mirroring only the part more than 1.6 ns after the edge reaches
   the DRAM pin gives 44.7 mV and 0.230 UI at ss. Edge timing can't make up for it. Moving the
   rising responses earlier gains about 1 mV a ps at ss, and even 16 ps gives only 18.9 mV and
   0.108 UI, while the pin-edge crossing rises by about 2 mV a ps and the fall/rise ratio drops.
   These figures are sums over the recorded responses, not circuit runs.

   The rotated NAND4 stacks remain worth having for the lane, where all four windows carry
   data, once the model's step runs converge with them at ff.

Model tails frozen in one driver state
   Cause: each step record holds the driver in its final state for the whole continued tail, so
   the pull-up's lower source impedance gives the rising step a larger and slower tail than the
   falling one. Superposed for a pattern, the unequal tails add up over every earlier pair of
   edges. In a pattern the driver changes state every few bits, and the transistor lane shows
   no such drift. Against the lane at ss (n 40, w 7, 258 bits), the model's PRBS7 waveform sat
   24 mV below the lane's on average, with 25.8 mV rms difference and 14% width error, and its
   crossings sat 7 ps late on rising and 5 ps early on falling edges, where the lane's are
   centred. The worst-case eye took the same drift, which is what put it 17 mV below VREF. Fix:
   after the shortest record ends, each tap's rising and falling tails are replaced by the odd
   part of the two (half their difference), faded in over the last 0.6 ns of the record, while
   the measured edges themselves are kept. Against the same lane run the model's waveform then
   sits 7 mV below the lane's, with 10.8 mV rms difference, 3.4% height and 9.1% width error, and
   centred crossings. The 8 dB margins became 49.6 mV and 0.265 UI at tt, 44.5 mV and 0.233 UI
   at ss, and 50.8 mV and 0.274 UI at ff (``python -m bulrush.model`` at each corner), with the
   3 dB margins within about 1 mV of the first model.

DRAM fixture
------------

Strobe receiver stuck at a high common mode
   Cause: a tail device with its gate at VDD ran in triode, so its current grew with the
   common mode and pulled the amplifier output below the next inverter's threshold. Fix: a
   mirrored tail and a wider PMOS mirror.

Slicer hysteresis
   Cause: the NAND latch loaded the two StrongARM outputs unequally, depending on the state it
   held, which gave up to 5 mV of hysteresis. Fix: equal inverter pairs ahead of the latch.

Slicer noise bench at seven times its CPU budget
   Cause: seeded noise held for 1 ps at every slicer input puts a breakpoint on every
   picosecond, and ngspice takes four or five steps between breakpoints. Seven slicers over
   twenty cycles took 65 CPU-s against 9 CPU-s without noise (schematic runs at tt in
   ``build/slicer_noise_seven_slicers/tt``). Fix: 2 ps input pulses showed that the decision follows
   its input only from about 2 ps before to 8 ps after clk crosses VDD/2 at tt, ss and ff (same
   folder), so ``bench/slicer_noise.sp`` draws PWL noise in that window alone, placed by a short
   run without noise, with KLU and a sine clock source.

Slicer noise bench time step collapsed at ff
   Cause: left to the DC solution, the set-reset latches sat between the rails, and at ff the
   first decision collapsed the step at qb. With the latches started at q low, a 3 ps maximum
   step still collapsed at the third decision at ff, and 5 ps collapsed it at tt. Fix: ``.ic``
   with q low on every slicer and a 2 ps maximum step.

Slicer noise above the stated 1.0 mV rms
   Cause: the input pair discharges node_p and node_n within a few picoseconds, so the decision
   takes its input over a window of about 5 ps and integrates the pair's 7.0 to 12.5 nV/rtHz
   over a noise bandwidth of 70 to 130 GHz. ``python -m bulrush.noise`` measures 2.71 mV rms at
   tt, 3.33 mV at ss and 2.52 mV at ff, each with about 10% statistical error (schematic, 299
   decisions a corner, working tree on top of 2f8aca6, ``build/slicer_noise/tt``, ``ss`` and
   ``ff``), against the 1.0 mV that the model states. The same deck at tt with the density set by
   hand gave 5.33 mV at 3.9 times the density, 1.97 times the sigma
   (``build/slicer_noise_four_times_density/tt``), and decided every cycle alike within 0.05 mV without noise
   (``build/slicer_noise_without_noise/tt``), so the figure is the circuit's and not the simulator's.
   Not mended: at 7.03 sigma a side it takes 11 to 16 mV more of the voltage margin than the
   model allows for.

Bias bench took 12 to 14 minutes a corner
   Cause: the six decks ran one after another, and the static-to-toggling run, 150 ns at a 1 ps
   maximum step, took 513 to 532 of the 677 to 780 CPU-s that the bench used (schematic, hand
   runs of f65c30b in ``build/bias_serial/tt``, ``ss`` and ``ff``, 718 to
   820 s a corner). The step set that cost, not the tolerances: with the lane's reltol=2e-3 and
   abstol=1e-10 at 1 ps the run took 542 CPU-s at tt (``build/bias_toggle_lane_tolerances/tt``). Fix: the
   decks run side by side, each in its own folder under the corner's, and the loop at the
   toggling load starts when the toggle run ends. The toggle run takes a 3 ps maximum step. Alone,
   the toggle deck cost these CPU seconds (``build/bias_toggle_step``, 4 ps at tt only):

   ====  ===  ===  ===
   Step  tt   ss   ff
   ====  ===  ===  ===
   1 ps  532  513  530
   2 ps  315  275  482
   3 ps  214  230  252
   4 ps  195
   ====  ===  ===  ===

   At 3 ps every figure of the bench is that of the serial runs, except the three that the
   toggle run sets, below (working tree on top of e57ea73, ``build/bias/tt``, ``ss`` and
   ``ff``, three runs at a time). Those runs took 276, 238 and 349 s.

   ======================  ==============  ==============  ==============
   Figure                  tt, 1 and 3 ps  ss, 1 and 3 ps  ff, 1 and 3 ps
   ======================  ==============  ==============  ==============
   VPD sag (mV)            1.1217, 1.1241  1.3337, 1.3361  1.1569, 1.1590
   VPD ripple (mV)         0.3460, 0.3467  0.2910, 0.2916  0.3938, 0.3954
   Phase margin (deg)      67.62, 67.59    72.98, 72.95    68.83, 68.82
   ======================  ==============  ==============  ==============

Model's decks at ``ss_cold`` still without an operating point
   Cause: without ``rshunt`` the step and window decks still had no operating point at
   ``ss_cold``. On the working tree on top of 2f8aca6 seven of the nine decks solved at n = 36
   and the two post-tap decks starting low ended in NaN after gmin and source stepping
   (``build/model_decks_n36/ss_cold``). Holding any one of several unrelated nodes let
   the 3 dB one pass, and ``.nodeset`` on the weak nodes or ``.ic`` on the bias nodes did not, so
   the outcome hung on the path of the stepping. The weak nodes are not only those between two
   off devices in the 4:1 mux's NAND stacks. A node reached through one device passing a weak
   level, the stack under a disabled tri-state in the predriver, and the enable stacks of the
   unused slices are as weak, and the pin failed the same way with an ideal VPD in place of the
   bias (these trials in ``build/model_decks_held_nodes/ss_cold``). Fix: both decks hold each such node
   with ``.ic`` (without ``uic``) at its level for the phases and data at t = 0, which ngspice keeps during the operating point alone, and a test
   checks the levels against a switch-level evaluation of the stacks. All nine decks then solve at
   ``ss_cold`` in dynamic gmin stepping, and the model at tt, ss and ff agrees with the runs
   without holds to within numerical noise (``build/model_with_holds``, Crossed corners, Results).

Timing margin at ss missed at doubled wire loads
   Cause: the 4:1 mux combines its four windows in one NAND4 stack. The window at the top of the
   stack releases the output through no inner node and the one at the bottom through three, so
   the windows' edges at the pad differ by 6.2, 9.4 and 4.8 ps at tt, ss and ff and by 8.8, 15.1
   and 6.3 ps at doubled wire loads, and the model takes that spread as deterministic jitter. In
   ``make wires`` on 5ade421 (``build/wires_first``, ``doc/wire_loads.rst``) the model's 8 dB
   timing margin at ss falls from 0.153 UI to 0.126 UI at doubled loads, against 0.15. The
   transistor lane there stays error-free with a 123.1 mV and 0.725 UI eye (schematic).
   Attempt: four NAND4 stacks in parallel, one fin each, the window inputs in rotated order, so
   every window meets every place in a stack once (commit dd12935). The window spread fell to
   0.24 ps at every corner and load (``build/model_rotated_mux``, model), and with four-fin
   pull-ups the model's 8 dB timing margin at ss rose to 0.172 UI and to 0.182 UI at doubled
   loads (``build/wires_rotated``). With two-fin pull-ups the rising edge charged the inner
   nodes of three stacks and came 9.2 ps later at ss, and with three-fin ones the model's 3 dB
   falling step at tt collapsed its time step. But the transistor lane lost eye width at every
   corner, 0.837, 0.788 and 0.864 UI at tt, ss and ff down to 0.787, 0.724 and 0.810 UI, and
   0.725 down to 0.611 UI at ss with doubled loads, because the charge left on twelve inner nodes
   now depends on the bits before, which the model's step responses do not see. Its width error
   against the lane rose to 20.0% at ss and 40.8% at ss with doubled loads (``build/wires_rotated``,
   schematic and model). The single stack was put back. Mended by the resized slicer, whose
   lower noise raised the margin at normal loads to 0.204 UI: in ``make wires`` on e7996d9
   (``build/wires``, ``doc/wire_loads.rst``) the mux's spread at ss grows from 9.4 to 15.1 ps at
   doubled loads as before, and the margin falls to 0.165 UI, within the 0.15 of the row.

Bias start-up and toggling loop at the crossings
   Cause: in ``make crossed`` on d49aa11 (``build/crossed``, schematic) the start-up deck
   collapsed its time step 35 to 57 ps after the fall of cal at ``ff_hot_low`` and
   ``ff_rslow``, and at ``ss_cold`` the loop at the toggling load found no operating point,
   with NaN on the inner nodes of the op-amp's trim sources. A trim source whose bit is clear had
   no DC path, so its stack floated up to VDD on leakage alone. Attempts
   (``build/bias_crossed_attempts``): gear integration ran ``ff_hot_low`` but collapsed at tt; a
   200 ps maximum step and 20 fF on each trim input left the collapse in place; switches that
   sink a clear bit's source to ground let the loop at ``ss_cold`` solve, but left 49.6° of phase
   margin there. Fix: the three entries below. The whole bias bench now runs at every corner and
   crossing (``build/bias_after_opamp_tie``, ``build/bias_opamp`` and ``build/bias_crossings``,
   schematic), with a phase margin of 72.3° at ``ss_cold`` and 80° or more elsewhere.

Clear trim sources without a DC path
   Cause: see above. Fix: a one-fin PMOS on each of the five magnitude bits ties a clear bit's tap
   to VDD, so the clear stack sits where it used to float and carries no current. The ties follow
   every other device of the op-amp, so the mismatch bench's draws of the op-amp's own devices
   are unchanged. The worst trimmed impedance error of 14 seeds is 1.10% (``build/mismatch_opamp/tt``).

Phase margin of 49.6° at ``ss_cold``
   Cause: the sink was not the cause, because the op-amp with the ties alone gives the same 49.6°
   at 76.5 MHz. The op-amp's gain is highest in the cold (56.0 dB at ``ss_cold`` against 52.1 dB at
   tt and 45.3 dB at ``ff_hot_low``), the crossover follows that gain times the pass device's gm,
   and 0.79 mA of toggling load moves it from 24.7 to 76.5 MHz, where the op-amp's two inner poles
   (about 195 MHz at ``first`` and 230 MHz at the pass gate) take 40°. Fix: ``Rfirst``, 50 kohm
   times rspread across the first stage's load, holds that stage's gain (27.3 dB down to 21.6 dB
   at ``ss_cold``) and raises its pole. The crossover at the toggling load falls to 43.6 MHz and
   the margin rises to 72.3° there, and to 80.0, 81.5 and 80.8° at tt, ss and ff
   (``build/bias_opamp``). The op-amp's gain falls to 46.9, 43.8 and 46.4 dB at tt, ss and ff
   (52.1, 48.3 and 51.7 before), 41.5 dB at ``ff_hot_low``, and the VPD sag rises to 1.89, 2.15
   and 1.94 mV (3.38 mV at ``ff_hot_low``). The VPD ripple in the lane rose from 0.27, 0.79 and
   0.53 mV at tt, ss and ff (the ``.ci/run`` of 1386142) to 1.04, 1.69 and 1.01 mV (the ``.ci/run`` of e7996d9),
   within the 5 mV of the row. Not kept: a lag network of 1 pF and 45 kohm kept the gain
   and gave 71.5°, but its slow tail stretched the start-up at ``ss_rfast`` from 279 to 915 ns;
   a 128-fin second-stage source lost its operating point at ``ss_cold``, and with a 128-fin gain
   device as well gave 46.6°; 30 kohm put the gain at 39.7 dB at ``ff_hot_low``.

Bias start-up step collapse after the fall of cal
   Cause: the step grew to 12 to 23 ps while the op-amp's output and the pass gate slewed 0.25 to
   0.4 V after cal fell, and ngspice then cut it below its minimum. The node that ngspice names is
   only the first free node of the netlist (t0, and calin once the trim resistors moved). The
   collapse stayed with the load removed, with xmu = 0.45, itl4 = 200, abstol = 1e-10, rshunt, and
   2 fF or an inverter on the sense node, and it cleared with breakpoints 1 ps apart over that
   window or with trtol of 1 or 3. Driving cal and the trim bits through the flop's 1 kohm alone
   moved the collapse to tt, ff and ``ss_cold``. Fix: cal and the trim bits come through 1 kohm
   as from the logic's flops, cal falls in 12 ps, and its source has a corner every 5 ps for
   300 ps after the fall, which holds the step short there. The deck ran with 10 ps spacing too,
   so 5 ps leaves a factor of two (``build/bias_startup_final``).

Start-up, toggle and trim decks without an operating point once the trim ties were in
   Cause: with VPD held at VDD by ``.ic`` the 240-fin pass device is off at zero drain voltage, and
   ngspice reported a singular matrix at the pass device in the start-up deck at ``ss_cold``. The
   toggle deck at ``ss_cold`` and the op-amp's trim sweep at ``ff_rslow`` (code 20, at the bias
   diode's node) then found no operating point either. Fix: ``rshunt`` of 1 Tohm in those three
   decks. The figures match the runs without it where both ran. Starting VPD 1 mV lower also
   solved the start-up deck but moved the discharge time by 0.7 ns, so it was not used.

Bias decks longer than their figures
   Cause: the start-up run went on 2 µs after the fall of cal, and the toggle run spent 10 ns
   static and 150 ns in all, while VPD settles within 300 ns of the fall (281 ns at
   ``ss_rfast``) and is flat in the static part. Fix: the start-up run ends 600 ns after the fall,
   and the toggle run has 2 ns static and stops after seven PRBS7 periods of settling and the two
   periods of its ripple window (91.3 ns). Stops at 41.7 and 51.6 ns read the ripple at
   ``ff_hot_low`` 9% and 24% high, because the op-amp with ``Rfirst`` settles slower. Every figure
   stays within its numerical noise, and the bias decks at tt, ss and ff cost 462 CPU-s against
   843 in one run on the same op-amp (``build/bias_before_opamp_tie``, ``build/bias_after_opamp_tie``).
   A larger step did not pay: 4 and 6 ps cost the toggle run no less than 3 ps, and a 1 ns step in
   the start-up deck collapsed at ``ss_rfast``.

A pending row under a stretch row that is not measured
   Cause: the ``.ci/run`` of 62f156c in a clean clone ended SIGNOFF FAIL after 1553 s, because
   ``signoff/pending`` held a row for ``read_train_time``. That row is a stretch row, which
   signoff prints as not measured while the read bench does not exist, so nothing failed under
   the pending row, and signoff fails such a row. Fix: the row went, and the reason of the
   project's own ``read_training`` row now says that ``read_train_time`` is printed as not
   measured until the read training is built.

Read path
---------

Slicer took 52.9 ps to resolve 1 mV at ss
   Cause: the NAND set-reset latch let q fall only after qb had risen, about 9 ps later, and
   the small StrongARM core regenerated slowly after both outputs dipped together. Fix: a
   set-reset latch that pulls each output up from its own side and down from the other, so q
   moves in one gate, and a core two to four times larger (tail 16 fins, pair 16, cross-coupled
   8 and 4). ``python -m bulrush.slicer`` gives 24.0, 32.6 and 18.2 ps at tt, ss and ff
   (schematic, ``build/slicer``, commit 9059f1c).

Slicer noise sweep too narrow for the resized slicer
   Cause: the resized slicer decides over about 90 GHz at ss to 190 GHz at ff, and a sweep step
   sized for 100 GHz reached only 1.63 sigma beyond the offset at ff, where the bench needs 2.
   Fix: the sweep is sized for 200 GHz (commit e70bbe7). The measured noise fell with the
   larger pair, to 1.54, 1.90 and 1.52 mV rms at tt, ss and ff (schematic, ``build/slicer``).

Amplifier gain collapsed with its inputs at VDD
   Cause: the first amplifier, with 1 kohm loads and about 0.2 V across them, let its drains
   fall below the gates less a threshold, so the pair went into triode and the gain fell to 0.6
   to 0.9. Fix: a pair of 720 fins a side in weak inversion on 500 ohm stated loads, with about
   0.12 V across them.

Amplifier gain spread from 2.5 at ss to 5.5 at ff
   Cause: in weak inversion the transconductance follows the temperature. Fix: 20 ohm of stated
   degeneration a side, which leaves 2.2 to 4.3 (``python -m bulrush.rx_amp``, ``build/rx_amp``,
   schematic).

Slicer bench read a passing slicer as failed
   Cause: for inputs below its resolution the slicer deck leaves "measure out of interval"
   lines, which ``corner.run`` treats as fatal, and the crossed run forgave only a failed verdict.
   Fix: ``slicer.run_tolerant`` lets those measure lines through, and only with exactly one
   verdict line in the log.

Strobe delay's binary weights were wrong
   Cause: the 0.15 fF wire load of each switched-load net is about one unit of load, so the
   step from code 0 to 1 was 3.9 ps and the step from code 15 to 16 fell by 5.9 ps at ss. Fix:
   each load net's wire load scales with its bit's weight, because the net runs past that many
   units.

Strobe delay bench had no operating point at code 31
   Cause: gmin and source stepping failed in the whole strobe path, though the delay line alone
   solved. Fix: the transient starts from ``uic``.

Strobe delay's rising and falling delays 8.5 ps apart at ss
   Cause: two loaded stages of 5 fins carried about 30 ps of added delay each at code 31, with
   slews near the 78 ps half period, so the falling steps shrank to 0.68 ps. Fix: four loaded
   stages of 10 fins, within 1.43 ps of each other.

VREF generator found no operating point without gmin stepping
   Cause: Newton did not converge on the transmission-gate tree at any code, whatever the
   tolerances, ``rshunt`` or ``itl1``. Fix: each code gets a few Newton iterations before gmin
   stepping, with KLU (``.option klu itl2=10``), which also cut the table from 91 to 37 CPU-s.

VREF table without an operating point at two crossings
   Cause: with KLU the table's DC sweep found no operating point at code 14 at ``ss_cold`` and at
   code 13 at ``ss_rfast``. The failure is numerical, because the tree still conducts there (one
   code's time constant 23.9 ns at ``ss_cold`` against 23.0 ns at ss). None of these worked at
   every corner: ``itl2=100`` with abstol 1e-10, ``rshunt`` (mended ``ss_cold``, broke ss and
   ff), ``pivrel=1e-6``, Sparse 1.3 alone (mended both crossings, broke tt and ss), a fresh
   operating point at each code, and on code 14 alone gmin, gmin steps, ``pivtol``, source steps
   and ``itl1`` (``build/vref_table_trials``, schematic). Fix: the sweep runs with KLU first and
   again with Sparse 1.3 when KLU misses a code, and the bench prints how many sweeps it ran.
   Sparse costs 34 CPU-s at ``ss_cold`` and 262 to 424 CPU-s at ``ss_rfast``.

VREF ripple deck's step collapsed at ``ss_cold``
   Cause: 53.9 ps into the run the step collapsed with a singular matrix in a slicer's output
   buffer. Sparse 1.3, ``rshunt``, pivot settings, the trapezoidal rule, reltol 2e-3, a 1 or 2 ps
   ``maxstep`` option and gmin did not help (``build/vref_ripple_trials``). Fix: a 2 ps maximum step
   on the ``.tran`` line at the crossings, 4 ps at tt, ss and ff as before. At ``ff_hot_low`` the
   ripple moved from 1.057 to 1.051 mV.

Read bench's CPU under ``make crossed`` counted other blocks
   Cause: ``make crossed`` on e7996d9 called the read bench inside its own process, beside the
   other blocks' threads, and the read bench counts the CPU of its process and its finished
   children. Its read model, block and training figures took in the other crossings' work (the
   training 164 CPU-s at ``ff_hot_low`` against about 10 elsewhere). Its transient's CPU, read from
   its own ngspice run, was right. Fix: ``make crossed`` runs the read bench as a command of its
   own and reads the figures it prints.

Bias runs of four crossings on sixteen ngspice processes
   Cause: ``make crossed`` starts the bias of the four crossings together, and each ran up to four
   decks side by side, so up to sixteen ngspice runs shared the eight cores for about two
   minutes. Fix: the bias runs two decks at a time under ``make crossed``.

VREF ripple close to its limit with the real amplifiers
   Cause: with the real amplifiers' inputs on VREF, 30 pF gave 1.82 mV of ripple at tt, where a
   stand-in input pair had predicted 1.2 mV. Fix: 50 pF, with the tree twice as wide and the
   string cut from 1 kohm to 800 ohm so that the time constant at ss stays at 23 ns. The ripple
   is 1.10, 0.89 and 1.32 mV at tt, ss and ff (``python -m bulrush.vref``, ``build/vref``,
   schematic).

Strobe delay could not reach the data centre with 32 codes
   Cause: every CMOS stage is about 1.6 times slower at ss than at ff and a switched-load step
   1.75 times, so with the step held to 2.5 ps at ss the 32-code line spanned only 37.9 ps at
   ff, against the 71 ps that the fixed path's spread and half a UI need. From the strobe pin to
   the sampling clock it spanned 81.4 to 148.6 ps at ss, 61.5 to 112.1 ps at tt and 49.2 to
   87.5 ps at ff, while the slicers must sample UI/2 + k UI after the data (about 46 or 124 ps
   with the amplifier's delay), so at tt the best code sampled 12.2 ps early, 0.156 UI (schematic,
   ``build/rx_delay``, and the read model at tt on 3e883ce). Attempts with 32 codes: two loaded
   stages (35.7 ps at ff), four loaded stages (37.9 ps), switched varactor loads (a step ratio of
   1.16 between ss and ff, but 40 ps more fixed delay) and current-starved stages near the
   zero-temperature-coefficient bias (rising and falling delays 20 to 50 ps apart). Fix: a 6-bit
   code on eight loaded stages of 19 fins, 64 steps of 2.43, 1.85 and 1.40 ps at most at ss, tt
   and ff, over 143.3, 107.5 and 82.1 ps (``python -m bulrush.rx_delay``, ``build/rx_delay6``,
   schematic, 7629632). The centre then lies 20.2 ps above the table's start at ss and 21.4 ps
   below its end at ff, so read training will reach one eye edge there only at the range end.

Strobe delay's falling edge late with eight stages
   Cause: the eight-stage line first kept the 3-fin inverters after the input stage while its
   first loaded stage grew to 19 fins, and their slow edges made the falling strobe 5.3 to 8.8
   ps later than the rising one at ss. Fix: 6-fin inverters and 2-fin keepers, about a third of
   the first loaded stage, which leaves 0.67 ps at worst.

Stepped strobe delay bench read a step too large
   Cause: one transient steps the code every six UI, and the first strobe edge after a change read
   up to 0.6 ps from its static value at ss, because each edge's delay depends on the edge
   already in the line, so a 2.84 ps step was printed where the static runs gave about 2.3 ps.
   Fix: the edges in the first 120 ps after a change are not measured, and the first code of a
   half is held one strobe period longer. The stepped delays match runs at one code within 0.01
   ps at codes 31, 32, 47 and 48 at ss (``build/rx_delay6/static``).

Strobe delay at doubled wire loads
   Cause: about half of each of the 504 small load units was its stated 0.15 fF wire, so at
   ``wscale`` = 2 the step at ss grew to 2.36 to 3.71 ps over codes 0 to 31, and at codes 62 and
   63 the line's output peaked at only 0.62 and 0.41 V, so the strobe was lost at code 63
   (``--wscale 2``, ``build/rx_delay6/ss_wire2``, schematic). Fix: 63 large units, each an 8-fin
   transmission gate onto a 30-fin gate capacitor with one wire of its own, about 2 fF of devices
   against 0.15 fF of wire. Bits 3 to 5 put 1, 2 and 4 units on every stage, bit 2 uses stages 1
   to 4, bit 1 stages 5 and 6, and bit 0 is two half units on stages 7 and 8. The worst step is
   now 1.99, 2.41 and 1.76 ps at tt, ss and ff at normal loads and 1.99, 2.36 and 1.74 ps at
   doubled loads, the range grows 6 to 7.5% with the doubled wires (50% before), and the strobe
   is kept at every code (``build/rx_delay/C_wW``, schematic). The bench costs 11% less CPU.

Strobe delay's bit 0 heavy as two half units
   Cause: each half unit of bit 0 carried its own wire and hold device, so the bit-0 steps came
   out 2.27 ps against about 1.98 ps on average at ss (``build/rx_delay_units/v1``, schematic).
   Fix: bit 0's capacitors are trimmed to 11 and 7 fins.

Strobe delay's bit 0 unbalanced on one stage
   Cause: bit 0 as one unit on one stage loaded only one edge's node, so at ff its rising steps
   were 0.67 ps against 0.90 ps falling and the rise and fall delays differed by 1.27 ps
   (``build/rx_delay_units/v3``). Fix: half units on stages 7 and 8, so every bit loads as many
   rising as falling nodes.

Large carries from the last stage's units
   Cause: behind the small output inverter a full unit on stage 8 was worth about 1.2 units
   elsewhere, so every carry into bits 3 to 5 was 2.5 to 2.67 ps at ss with doubled loads
   (``build/rx_delay_units/v2``). Fix: four-fifths units on stage 8. A stronger 23-fin stage 8
   was tried instead and not kept (rise and fall 0.90 ps apart at ff, worst step 2.49 ps at ss,
   ``v6``), and so were split NMOS and PMOS capacitors (worst step 2.45 to 2.53 ps at ss with
   doubled loads, ``v7`` and ``v8``).

Read model's worst-case error rate near one in a shut eye
   Cause: where the eye is shut from both sides, both worst-case levels miss the threshold and
   their rates add to almost one. Fix: the rate is capped at 0.5.

Read bench time step collapsed at ff
   Cause: at a 2 ps maximum step the step collapsed to 2.5e-24 s at 1.569 ns at ff, with
   ngspice naming the DQ pad. It stayed at the same instant under the trapezoidal rule, abstol
   1e-9, ``itl4=50``, gmin 1e-10, ``rshunt``, ``minbreak=1e-13`` and either channel
   orientation, and starting the pads at VDDQ moved it to 1.766 ns. At 2.5 and 3 ps it collapsed
   on a phase buffer's input at 0.34 and 0.19 ns, and at ss a 4 ps step collapsed at 1.878 ns.
   Fix: a 1.5 ps maximum step at every corner, which runs through at tt, ss and ff. With an
   ideal VREF stand-in at ss, a 3 ps step cost 24% less than 2 ps and kept the eye within 0.7 mV
   and 0.001 UI, but moved the amplifier's delay and the sampling offsets by 1 to 1.25 ps, so it
   was not kept.

Read bench at 3.5 to 4 CPU-s a UI
   Cause: the fixture's three transmitters, the channels and the terminating pins alone cost 1.36
   CPU-s a UI at a 2 ps step. The VREF generator's 276 static transistors raised the bench to 2.1
   to 2.5 at the same time points and iterations, the eight-stage delay line added more, and the
   1.5 ps step brought it to 3.53, 3.56 and 3.98 at ss, tt and ff (hand runs of 08fe6aa,
   ``build/read``). The transient cost 1.13 to 1.31 CPU-s a UI in the clean-clone ``.ci/run``
   of e7996d9, whose machine was not shared, and CPU is compared only within one run.

Read bench had no operating point
   Cause: without ``uic`` the operating point met singular matrices at inner nodes of the delay
   line and the VREF tree and ended in NaN. Fix: the bench starts from ``uic``, with VREF set to
   its code's level by ``.ic``. VREF then dips by about 1.7 mV after the start and recovers with
   the generator's time constant, so it moves by about 1 mV over the compared bits, and the
   figures use its mean.

A swapped pair of read slicers passed the compare
   Cause: swapping the rising and falling slicers' outputs only moves the decisions by one bit,
   which the compare's pattern search absorbs. Fix: each decision stays tied to its own clock
   edge in the eye measurement, so a swap misplaces the eye, and a test covers it.

Lane time step collapsed at ff with the resized slicer
   Cause: in the ``.ci/run`` of 3407f75 the lane at ff stopped at 9.9 ns with the step at
   2.5e-24 s and ngspice naming the DRAM strobe pin, once the fixture instanced the resized
   slicer. Hand runs of the same deck to 11 ns collapsed again at 9.9 ns at a 2 ps maximum step,
   at 10.76 ns with reltol=1e-3 and at 4.8 ns with the strobe receiver's output drivers doubled.
   Fix: a 1.5 ps maximum step, which ran through with 30381 Newton iterations to 11 ns where the
   2 ps run had taken 47900 to 9.9 ns. The same run found that the read bench's slicer bench
   needs the DRAM fixture's strobe receiver among the bench's cells.

Mismatch bench timed out beside the read benches
   Cause: in the ``.ci/run`` of f181895 the mismatch bench, started at a lowered priority, had
   not finished after its 30 minutes, because the three read benches, the three lanes and the
   flow kept every core busy (load average above 15 on 8 cores). Every other bench and row
   passed there. Fix: the mismatch bench runs at normal priority, with 60 minutes allowed.

VREF drifted through the compare window after an ``.ic`` on every named node
   Cause: the read bench started VREF alone at its level with ``.ic`` and ``uic``, so the DQ
   amplifier's input gate charged from VREF's decoupling and VREF rose from 506.8 to 507.7 mV
   through the compare window at ss (hand run at the read model's codes, ``build/read/ss_before_repair``).
   Setting every named node of the VREF generator and the amplifiers to its operating point made
   it worse: VREF dipped 5.8 mV in the first nanosecond and drifted 2.7 mV through the window
   (``build/read/ss_model_codes_named_nodes``), because the devices' internal nodes can't take
   an ``.ic`` and start at zero, drawing their charge from the decoupling. The VREF generator
   alone with every named node set dipped 7.5 mV, and stayed flat without the forced start
   (``build/read/start_check``). Fix: ``bench/read_start.sp`` finds the operating point of the
   VREF generator and the amplifiers and runs 2 ns from it, and ``bulrush.read`` raises VREF's
   start value by the loss that run shows until VREF holds within 0.05 mV (three runs and
   +5.96 mV at ss). VREF then moved 0.12 mV through the window at ss
   (``build/read/ss_model_codes``, schematic).
