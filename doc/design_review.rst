Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan. Findings R1 to R10 came from that review, S1 to S3 from a second reading of the plan, A1 to A5
from a review of the revised plan, B1 to B6 from a reading of the lane as built, C1 to C5 from a
third reading after three landings, D1 to D4 from a review of the plan for the flow and the CI budget, E1 to E5 from a review of the
read path, and F1 to F5 from a review of the read training and the CI budget against the read
model's error tables. Each was
checked against the design. Figures in the table are from schematic runs of the ``bias`` bench and
the pin-edge bench at tt, ss and ff, unless the model is named. Every finding has a test or a run that
covers it, or an open row in ``signoff/pending`` until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - A de-emphasis sweep of weights 0 to 7 reaches only 3.7 dB at the slow corner (n = 40),
       and at n = 22 a weight of 12 or more inverts the data.
     - high
     - Sweep the 4-bit weight 0 to 15 at the calibrated code. The logic clamps the weight to
       n/3.
     - ``logic`` bench case ``weight_clamp_n22``: w = 15 written at n = 22 reads back 7
       (``logic_failures``). ``deemph`` bench at every corner: the driver into 50 ohm at the
       calibrated code, weights 0 to 15 as the logic clamps them (``deemph_*`` at ss), and the
       planted fault ``circuit_post_polarity``.
   * - R2
     - The PMOS pass device only sources, so after trim VPD falls by leakage alone and bring-up
       times out or runs with an overdriven pull-down.
     - high
     - The pass device is held off while ``cal`` is high, a 100 µA bleeder sinks VPD, and a
       discharge device empties C_dec during trim, so the loop always starts from below.
     - ``bias`` bench at every corner: start-up from VPD at VDD after ``cal`` is released
       (``bias_startup``).
   * - R3
     - A single bench inverter inverts every data bit and turns p0 into p180.
     - high
     - Every bench buffer has two inverters, each phase source gives its named phase, and no
       stage inverts data.
     - ``lane`` bit compare (``prbs_tt``), and the compare's tests, which tell a complemented
       PRBS7 (63 errors a period) from a shifted one (none).
   * - R4
     - A lossless line hanging open from the DRAM pin loads it with -j Z0 cot(ωτ) and rings.
     - high
     - A unity buffer (fixture only) senses the pin into a 50 ohm line matched at both ends,
       delayed by the strobe receiver's delay at the corner.
     - ``lane`` prints ``fixture_height_error_pct``, the eye height at the slicer input against
       the pin, with the same strobe instants moved by the line delay.
   * - R5
     - ZQ failure is flagged only at codes 0 and 48, so 100 ohm, an open pin and an
       out-of-range trim all report ready.
     - medium
     - A fail flag when the final code is outside the window that 50 ohm gives, or when trim
       ends at a range end.
     - ``logic`` bench: 25 ohm, 100 ohm and an open pin at tt, ss and ff fail with cause
       ``zq_window`` (``logic_zq_fail``), and an op-amp offset beyond the trim range fails with
       ``trim_range`` (``logic_failures``).
   * - R6
     - The timing margin was read at VREF although the budget allows 8 mV of VREF error and
       slicer offset.
     - medium
     - Read the margin from the 1e-12 contour at VREF ± 8 mV.
     - ``tests/test_pda.py`` (margins of a known eye), and the ``model`` bench rows
       ``margin_*_ui`` at every corner.
   * - R7
     - ``.noise`` of a StrongARM latch gives no meaningful σ.
     - medium
     - Slicer noise from a transient run with seeded noise sources and a swept input.
       ``bench/slicer_noise_pair.sp`` takes the input pair's density from ``.noise`` at the bias
       it has while it decides, and ``bench/slicer_noise.sp`` runs thirteen slicers 0.5 σ apart
       with seeded noise in their decision window. ``bulrush.noise`` fits P(one) to a Gaussian.
       It measures 2.5 to 3.3 mV rms, not the 1.0 mV that was stated, and the model takes the
       measured figure at each corner.
     - ``model`` bench at every corner (``model_noise`` prints the measured σ, and the margins
       use it); ``tests/test_noise.py`` (a known σ, a swapped sign, garbled and missing runs).
   * - R8
     - A pull-down sized for VPD = 0.60 V at ss needs more than VDD at ff and -40 °C, and a
       one-stage op-amp leaves 25 mV at mid.
     - medium
     - The pull-down is 20 fins, so VPD is 0.45 to 0.50 V at every corner, and a two-stage
       op-amp gives 45.8 dB or more.
     - ``bias`` bench DC run at every corner (``bias_headroom``, ``bias_gain``).
   * - R9
     - A ZQ search that stops at the first code below 50 ohm, plus the allowed mismatch and
       comparator offset, can put the pull-down under 45 ohm.
     - medium
     - Two searches with the comparator inputs swapped, and pull-up to pull-down matching
       designed for 3%.
     - ``zq`` bench at every corner (``z_pullup``, ``z_pulldown``); ``mismatch`` bench, seeds 1
       to 20 at tt with the comparator's drawn offset, prints the worst r_pu and r_pd
       (``pupd_*``).
   * - R10
     - One predriver at m = 7 stood in for the other seven DQs, a third of the real VPD load.
     - medium
     - The lane carries a whole pin's predriver and slice groups at seven times the count,
       switching on the DQ's data.
     - ``lane`` prints ``vpd_ripple_mv`` (``lane_ripple``). The ``bias`` bench checks phase
       margin at full load (``bias_phase_margin``).
   * - S1
     - Eight DQs going from static to toggling step the VPD load up, and 200 pF can't hold VPD
       while the loop catches up.
     - medium
     - The measured step is 0.64 mA for ten pins at typical, smaller than the 9 mA estimate.
       C_dec is 4 nF, set by the phase margin at the toggling load. The sag is 1.1 to 1.4 mV.
     - ``bias`` bench static-to-toggling run at every corner (``bias_sag``).
   * - S2
     - The ZQ fail window of codes 18 to 44 accepts 100 ohm at the slow corner (n = 20) and
       25 ohm at the fast corner (n = 44).
     - medium
     - The window must be the codes that 50 ohm gives over corners and resistor spread, with
       no added allowance.
     - ``logic`` bench: 25 ohm and 100 ohm at tt, ss and ff on the model's own DC tables, and a
       check that the committed window equals floor(n_ff) to ceil(n_ss) (``logic_zq_fail``).
   * - S3
     - With a divider in every pin, a reset released one 1.6 GHz cycle late sends the high byte
       first, and two pins whose resets straddle a clock edge are 8 UI apart.
     - medium
     - One divider for the lane (``bq_wordclk``) with a synchronised reset. It brings out the
       word clock on which words are launched, and a shared byte select.
     - ``tests/test_ser16to8.py``: two DQs, reset released in both phases and straddling a
       rising edge.
   * - A1
     - At ss, 50 ohm needs n = 39.78. A successive-approximation search returns the floor, so a
       window "as found" ends at 39, and a comparator offset of 1 to 3 mV then fails bring-up with
       the specified resistor. At ff the code lands a whole step low.
     - high
     - One of the leg's slices is a half-strength slice during the search (``zq_half``), so each
       search returns the nearest code. The window is floor(n_ff) to ceil(n_ss) from the model's
       DC sweep, written by ``python -m bulrush.window`` (22 to 40). Note that with an offset
       near half a step the two whole-number searches differ by one, and the rounded mean then
       lands one step high (31 instead of 30 at tt with ±3 mV, about 48.5 ohm), inside the
       impedance row.
     - ``logic`` bench: 50 ohm at tt, ss and ff with the comparator's offset at 0, +3 and -3 mV,
       each code within 0.5 step plus the offset in steps of n_real (``logic_failures``). It
       also checks the committed window against its own DC runs. ``zq`` bench at every corner:
       the logic on the model with the transistor comparator's measured offset and smallest
       input, then the transistor leg and comparator at n - 1, n and n + 1 must decide as the
       model did (``z_*``). ``mismatch`` bench: the ZQ loop with each seed's comparator, whose
       drawn offsets of up to about 13 mV put 5 of 20 seeds one step high (n = 31, 48.4 ohm).
   * - A2
     - A checker that locks on its first seven bits locks on idle zeros when ``prbs_enable`` and
       ``check_clear`` are written together, and then counts about 64 errors a period.
     - high
     - A checker locks only on a non-zero seed confirmed by 32 clean bits, counts only while
       locked, relocks after a word with four or more errors and shows its lock.
     - ``logic`` bench: enable and clear in one write with idle words first, an error inside the
       lock window, and one later error counted exactly once (``logic_failures``).
   * - A3
     - The op-amp's offset σ is about 14 mV, so a ±31 mV trim range fails 3 to 9% of dice at
       cold, and the trim step falls with temperature.
     - high
     - The logic flags ``trim_range`` only when sense has not changed sign at the end code. The
       op-amp has 128-fin loads and pair (offset sigma 4.9 mV from the stated per-device sigma),
       a constant-gm reference that biases the pair, so a fixed trim current gives a step that
       does not follow kT/q (0.95 to 1.28 mV), and trim sources built as stacks of eight devices
       for matching. The range is 6.1 to 7.9 sigma at tt, ss and ff. The reference is built of
       matched stacks, so its own mismatch moves the step by about 5% (one sigma); over 20 seeds
       the step is 1.00 to 1.45 mV.
     - ``bias`` bench at every corner: ``trim_range_sigma`` from a per-device sensitivity run and
       the trim sweep (own row ``bias_trim_range``, 4 or more). ``mismatch`` bench: each seed's
       untrimmed offset and its trim code. ``logic`` bench: an offset beyond the range, a stuck
       sense, and an offset just inside the range, which must not flag.
   * - A4
     - A 43 ps PDA width at VREF ± 8 mV leaves 0.138 UI of timing margin, below the 0.15 UI row,
       because the 1e-12 contour lies 7.03σ inside the PDA boundary.
     - medium
     - The model reads the PDA width at VREF ± 15 mV and chooses the post-cursor weight of each
       channel by margin. Its step tails past the record are made odd, because tails frozen in
       one driver state made a pattern drift that the transistor lane does not show
       (``doc/failures.rst``).
     - ``tests/test_pda.py`` (margin arithmetic on a known eye); ``model`` bench rows
       ``margin_*_ui`` at every corner.
   * - A5
     - Settle alone is 960 to 1,520 word clocks and the discharge needs about 400 more, and a
       trim cut short leaves VPD above its target when ``cal`` falls.
     - medium
     - ``cal`` is held for ``CAL_CLOCKS`` (``rtl/bq_timing.svh``), at least the discharge time,
       and the bias bench measures start-up from exactly that trim length.
     - ``bias`` bench prints ``discharge_ns`` and ``startup_ns``; the ``model`` bench prints
       ``cal_word_clocks`` (``cal_time``).
   * - B1
     - The lane cost 4.1 to 7.4 CPU-s a UI in CI, and CI took 52 minutes with the lane and the bias
       only.
     - high
     - The compare starts 20 UI after PRBS7 reaches the pin (356 UI in all instead of 406), and
       the lane integrates with gear at a 2 ps maximum step, reltol=2e-3 and KLU, which the
       trapezoidal rule could not do at ff. Newton's current check stops at 1e-10 A, the clocks
       are sines (no breakpoints) with the usual truncation tolerance (``xtrtol=7``), the data
       bits reach the serialiser through 1 kohm without bench buffers, and the lane's model runs
       only the 8 dB channel, five runs at a time: alone, 2.0, 1.9 and 2.2 CPU-s a UI at tt, ss
       and ff, with each eye compared at the old and new settings (``doc/failures.rst``). In the
       CI run of 2a1b587 the lane cost 1.86, 1.78 and 2.04 CPU-s a UI and the whole CI run took
       19 minutes.
     - The lane prints ``cpu_s_per_ui``; the CI run's time.
   * - B2
     - Code 30, set by hand for tt, leaves 66 ohm at ss, and weight 3 was set by hand.
     - medium
     - The lane runs at the codes that the logic finds on the model at that corner, and the model
       chooses the weight of each channel by margin.
     - ``lane`` at every corner (``prbs_corners``, ``eye_*``).
   * - B3
     - The first bits after a static period are never compared on transistors.
     - low
     - Covered by the bias bench's static-to-toggling run.
     - ``bias_sag``.
   * - B4
     - The fixture had its own ngspice runner and start-up file.
     - low
     - One runner, ``bulrush.corner.run``, for every deck.
     - The lane and its tests.
   * - B5
     - At ss with n = 40 the eye crossed about 30 mV above VREF, so the eye was 0.48 UI wide.
     - high
     - The predriver delays the pull-up turn-on and hastens the pull-down turn-on, so the
       crossing at the DRAM pin is within 2 mV of VREF at tt, ss and ff (pin-edge bench, one pin,
       8 dB channel, w = 4), and the model chooses the weight.
     - ``eye_width`` at ss; the model prints the rising and falling edge times side by side;
       ``python -m bulrush.edges`` at each corner.
   * - B6
     - ``make lane`` ran 36 minutes silently and ended with make's Error 1.
     - medium
     - The lane prints the simulated time as it runs, exits 0 when its rows hold, and ``make
       model`` gives the margins at one corner in a few minutes.
     - The README's two commands from a fresh clone.
   * - C1
     - ``.ci/run`` took 38 minutes on 8 cores. The bias bench ran its six decks one after another,
       15 to 17 minutes a corner, and started 8 to 12 minutes in. The faults then ran for 10.6
       minutes after the spec.
     - high
     - signoff starts command benches from a pool of eight in the order of the first row that
       names them, the locked rows first, and runs the faults after the spec from a pool of
       four. The bias's rows are the project's own and come last, so the bias can't start in the
       first batch. Instead every bench runs its independent decks side by side: the bias's six
       decks (its static-to-toggling run now at a 3 ps maximum step, compared at 1 ps), the
       op-amp trim table in three runs beside the driver and the ZQ comparator, the model's steps,
       mux run and noise bench at once, and the logic bench's three corners at once. Benches off
       the lane's chain run at a lower priority, so the lanes keep their cores. Each fault stays
       on the shortest bench that moves its row.
     - ``.ci/run`` of 8e861f4 in a clean clone with an empty HOME on 8 cores: 24 min 18 s,
       SIGNOFF OPEN with only the flow and read rows open. The lanes ended 16 to 19 minutes in,
       the bias started 11 minutes in and took 7.5 to 8 minutes a corner, the specification
       phase took 1060 s and the faults 309 s.
   * - C2
     - ``make lane`` printed nothing for 15 minutes.
     - medium
     - ``make lane`` starts ``signoff sim`` in the background and shows the lane's progress lines
       from its ``command.log`` (``bulrush.follow``), the simulated time every 30 s during the
       transient and a line of its own after 50 s without one, then prints the figures and rows
       and exits with ``signoff sim``'s status.
     - The README's ``make lane`` from a fresh clone of 99799e4: 13 minutes, exit 0;
       ``tests/test_follow.py``.
   * - C3
     - The model's step and window decks had no operating point at ss models, -40 °C and 0.665 V.
     - medium
     - The decks hold the weak inner nodes of the mux and predriver stacks with ``.ic`` without
       ``uic``, which ngspice keeps during the operating point alone.
     - The model and the lane at ``ss_cold`` by hand (``doc/corners.rst``);
       ``tests/test_model.py`` checks the held levels against a switch-level evaluation.
   * - C4
     - ``bulrush/lane.py``, ``model.py`` and ``dc.py`` imported each other.
     - low
     - The trim bits, the front file and the bias operating point live in ``bulrush/decks.py``.
       The lane imports the model, and ``make wires`` runs the model and lane commands.
     - ``tests/test_decks.py`` fails if any module imports ``bulrush.lane``.
   * - C5
     - ``doc/corners.rst`` named folders on one machine, and the plots were old.
     - low
     - Run folders are named relative to the project. Each plot names in a caption the commit
       it was made from, the corner, and whether it comes from the model or the schematic.
     - ``doc/corners.rst`` and ``doc/wire_loads.rst`` name ``build/`` folders. The plots were made
       again by ``make plots`` in a clean clone of 6c2ab01; ``tests/test_caption.py``.
   * - D1
     - The faults run after the spec, and a flow fault with OpenROAD on all cores would push CI
       past 30 minutes.
     - high
     - The flow runs on two cores at normal priority, beside the lanes, and checks its
       constraints on the floorplan, where it stops when the derate works backwards, so the
       flow fault ends in about 2 minutes. signoff starts the flow only after the lane,
       impedance, mismatch, de-emphasis, model, logic and reset benches have freed places, so the
       impedance, de-emphasis and logic benches run at normal priority to free them sooner. The
       flow itself takes 28 minutes and 47 CPU-minutes (hand run of 9850cad), 34 of them in
       detailed routing, which no placement setting tried made shorter (``doc/failures.rst``).
     - ``.ci/run`` of 756470e in a clean clone with an empty HOME on 8 cores: 41 min 49 s,
       SIGNOFF OPEN. The flow started 6 minutes into the specification phase and ended it after
       33, and the four faults took 419 s. Not met: ``ci_time`` in ``signoff/pending``.
   * - D2
     - In ``bq_wordclk`` the register ``phase`` was at once the word clock, the ``clk_word``
       output port and the byte select of the ten 2:1 stages, with no gate after it for the
       generated clock.
     - high
     - The divider's register drives the word clock through the inverter ``wordclk.word_gate``,
       a kit cell named in the RTL, where the SDC creates ``clk_word``. The pre-tree hook keeps
       it whole, because the stock step clones a clock inverter next to its registers and the
       tree builder then skipped ``clk_word`` with no sinks. ``byte_sel`` has a register of its
       own with the same reset. Only input ports get port buffers.
     - The ``flow`` bench fails on a tree-builder warning, a clock net without a tree or a
       register clock pin off its clock's tree (``tests/test_flow.py``). The logic bench, the
       reset test and the lane passed unchanged in the ``.ci/run`` of 756470e.
   * - D3
     - One output delay equal to a latch's setup would pass bytes that the 8:4 mux takes on p180
       or p270, well before the next rising edge.
     - high
     - ``bench/ser8to4_timing.sp`` bisects, for each bit group, the latest and earliest data
       change that the mux still sends right, against the lane's ck at the mux. At ss and ff
       (schematic, 61fa835) bits 4 to 7 must change by 607.1 and 614.5 ps and not before -4.8 and
       +2.5 ps, bits 1 to 3 by 429.7 and 444.2 ps, and bit 0 by 505.6 and 522.1 ps. The SDC
       times each group against ``clk_1g6`` with the worse of the two: -max 18, 196 and 120 ps,
       and -min -3 ps for the hold of bits 4 to 7 at the rising edge.
     - ``flow_setup_slow`` at 63.7 ps and ``flow_hold_fast`` at 9.1 ps in the ``.ci/run`` of
       756470e; ``make mux-timing``;
       ``tests/test_mux_timing.py``.
   * - D4
     - ORFS does not rebuild after a change to ``config.mk`` or a hook alone, and a derate read
       from the SDC's text prints 5% even with early and late swapped.
     - medium
     - ``flow/run.sh`` refuses a work folder that is not empty, and the bench gives each run a
       new one. The derate is the ratio of a buffer's arrival step to its arc delay in the
       timer, the smaller of late - 1 and 1 - early over cell and wire arcs. The flow fault
       ``flow_derate_swap`` swaps early and late in the SDC.
     - The flow fault caught in the ``.ci/run`` of 756470e, ``flow_derate`` at -5%, the flow
       stopped at its constraints check; ``tests/test_flow.py``.
   * - E1
     - The strobe passes through clock buffers that the data does not, 18 to 30 ps in the
       fixture's one-slicer receiver and more for sixteen slicers, and that delay moves with
       corner, so a fixed strobe path samples away from the data centre.
     - high
     - The DRAM fixture sends the strobe edge-aligned, and the lane delays it with a trained
       delay line, ``bq_rx_dly``. With 32 codes of 2.5 ps at most no code reached the centre at
       tt and ff, so the line has a 6-bit code: 64 steps of 2.43, 1.85 and 1.40 ps at most over
       143.3, 107.5 and 82.1 ps at ss, tt and ff, against a range of 79.8 ps (the fixed path's
       spread plus half a UI). ``bq_rx_clk`` drives all sixteen slicer clocks, and every bench
       of the strobe path loads it with them.
     - ``python -m bulrush.rx_delay`` at tt, ss and ff (schematic, 7629632, ``build/rx_delay6``).
       The read bench at the codes that the logic trains on the read model, at every corner
       (``read_prbs``, ``read_delay_error``, schematic, the ``.ci/run`` of 1386142): 0 errors in
       263 bits at every corner, the slicers sampling 0.040, 0.038 and 0.018 UI from the pad
       eye's centre at tt, ss and ff, against 0.062 to 0.070 UI at the read model's own codes.
   * - E2
     - A VREF range of 0.30 of VDDQ is narrower than the 3 dB read eye, and a code with errors
       every few dozen bits never locks and passes.
     - high
     - ``bq_vref`` spans 0.50 to 0.95 of VDDQ in 64 steps. The failing-code rule belongs to the
       read training.
     - ``python -m bulrush.vref`` at tt, ss and ff (schematic, ``build/vref``): code 0 at 0.500
       and code 63 at 0.950, 0.949 and 0.950 of VDDQ, monotonic, steps of 4.1 to 5.25 mV, ripple
       of 1.10, 0.89 and 1.32 mV with sixteen amplifier inputs switching in phase. Read training
       counts a code as failing when a checker has errors or has not locked by the end of its
       hold. The ``logic`` bench trains on the read model's tables of both channels at tt, ss
       and ff, and case ``read_frequent_errors`` puts a ratio of 0.1 on the run that training
       would otherwise take: the checkers never lock there, and training takes the run outside
       it (``logic_failures``, RTL on the model, the ``.ci/run`` of 1386142).
   * - E3
     - Two searches of about 40 to 64 codes each would push bring-up past ``cal_time``.
     - medium
     - Read training is a step of its own. The VREF generator's slowest one-code time constant is
       23 ns (19 word clocks) at ss, and a jump to the middle code settles within half a step in
       about four of them.
     - ``python -m bulrush.vref`` at ss (schematic, ``build/vref/ss``). The ``logic`` bench
       prints ``train_word_clocks``, 3406 at most over both channels and three corners, and the
       read bench prints it at its own corner (``read_train_time``, stretch, RTL on the model,
       the ``.ci/run`` of 1386142).
   * - E4
     - Eight untrimmed DQ amplifiers share one VREF, and a 16-fin pair has 9.2 mV of offset
       sigma.
     - medium
     - ``bq_rx_amp`` has an input pair of 720 fins a side in weak inversion. Shifting each device
       by its own sigma gives 1.37 mV of input offset sigma at tt, ss and ff, all of it from the
       pair.
     - ``python -m bulrush.rx_amp`` at tt, ss and ff (schematic, ``build/rx_amp``), and the read
       bench's block checks at each corner. The ``mismatch`` bench draws the eight DQ
       amplifiers of each of its 20 seeds and prints the worst offset, 4.46 mV, and the
       worst VREF error that training leaves with one VREF for eight pins, half the spread of a
       seed's offsets, 2.99 mV, 2.3% of the read model's PDA eye at tt (schematic, the ``.ci/run`` of 1386142).
   * - E5
     - A read bench behind three clocked serialisers and transmitters would cost about 3.5
       CPU-s a UI.
     - medium
     - The read bench holds only what a read switches: the fixture's transmitters from the 4:1
       muxes, the lane's terminating slices held on, no bias loop, no serialiser. It still costs
       3.5 to 4.0 CPU-s a UI, because the fixture, channels and terminating pins alone cost 1.4
       at a 2 ps step, the static VREF tree and the delay line add about 1, and the time step
       collapses at ff above 1.5 ps.
     - The read bench prints ``cpu_s_per_ui``: 3.53, 3.56 and 3.98 at ss, tt and ff (hand runs of
       08fe6aa, ``build/read``), and 1.64, 1.84 and 1.96 in the ``.ci/run`` of 1386142, whose
       machine was not shared. CPU is compared only within one run (F5). Not met: ``ci_time`` in
       ``signoff/pending``.
   * - F1
     - VREF code 32 lies 21 to 23 mV below the read eye's middle, so a delay sweep there sees a
       narrower eye, and an eye that just meets the read rows at ss would fail with
       ``read_window``.
     - high
     - The sweep runs at the VREF start code, a register with reset value 36 (0.757 of VDDQ),
       and ``read_window`` is judged there. At code 36 the read model's passing runs are 13 to
       43 at tt, 33 to 53 at ss and 29 to 63 at ff on the 8 dB channel.
     - ``logic`` bench cases ``read_tt_8db`` to ``read_ff_3db`` on the read model's tables, and
       ``read_ss_8db_shrunk`` on the ss 8 dB eye scaled to a PDA eye of 60 mV and 0.50 UI,
       which trains on the run 35 to 51 and lands 1.4% and 0.007 UI from its centre (RTL on the
       model, the ``.ci/run`` of 1386142). The tables are ``bench/logic/read_tables``, written by
       ``make read-tables``.
   * - F2
     - Bring-up's failure branch returns the ZQ code and trim to their defaults, so a read
       training failure that took it would leave every driver uncalibrated while status shows
       ready.
     - high
     - Training has its own done, fail and cause in ``read_status`` (0x25) and its own
       failure path, which returns only the strobe delay and VREF codes to 32 and 36. A
       bring-up start during training ends it with ``read_aborted``, and training started
       before ready fails with ``read_not_ready``.
     - ``logic`` bench cases ``read_closed_eye`` (``read_window``, ZQ code and trim unchanged),
       ``read_aborted``, ``read_not_ready`` and ``read_reset``; Icarus cases in
       ``tests/cases/ctrl_tb.sv``, with ``read_timeout`` reached by forcing the watchdog
       (``tests/test_ctrl.py``).
   * - F3
     - The delay step differs 1.8 times over corners and within the line, the two passing
       windows at ss are equal in time, and a run may be cut by code 0 or 63.
     - medium
     - The minimum run is a register (0x27, reset 12). The longest run inside the range is
       preferred, the lower of two equal runs, and a run cut by a range end is taken only when
       no other run is long enough. ``window_first`` and ``window_last`` (0x2A, 0x2B) and
       ``window_at_end`` in ``read_status`` report the run taken. At ff both channels train on
       the run cut by code 63, and on the 3 dB channel the strobe lands 0.082 UI from the
       model's centre, the closest of the six tables to the 0.1 UI limit.
     - ``logic`` bench cases ``read_equal_windows``, ``read_window_at_end`` and
       ``read_inner_before_end`` against a Python reference of the rule
       (``tests/test_training.py``). The read bench prints the window taken and the pattern
       shift (the ``.ci/run`` of 1386142).
   * - F4
     - The CI budget table did not add up and set the read transient below what its fixture,
       channels and terminating pins alone cost.
     - high
     - The budget is rebuilt from the measured spec phase, each line at a cost its contents can
       reach, with the cut named for each line.
     - The clean-clone ``.ci/run`` time and the CPU that each bench prints. The budget's cuts
       are made: the lane and the read bench compare 256 bits from the first settled bit (345
       and 298 UI simulated instead of 356 and 322), the lane takes a 2 ps step at tt and ss,
       the read start runs nothing twice, and the bias decks end when their figures are settled
       (``doc/failures.rst``). The ``.ci/run`` of e7996d9 in a clean clone with an empty HOME on
       8 unshared cores took 21 min 55 s and about 129 CPU-minutes, with the lane transient at
       0.92 to 1.24 CPU-s a UI, the read transient at 1.13 to 1.31, the read model at 253 to 284
       CPU-s a corner and the bias decks at 139 to 174 CPU-s a corner.
   * - F5
     - The run time was taken as all CPU over 8 cores, but set-up and faults run outside the
       spec phase, and the same decks cost up to 1.9 times more CPU on a slow day, which ran the
       model bench out of its 15 minutes.
     - medium
     - Run time is the set-up, plus the spec's CPU over its busy cores, plus the fault phase.
       CPU is compared only within one run, and every bench's time-out in
       ``signoff/bulrush.toml`` leaves room for a machine twice as slow (the model bench 30
       minutes, the read bench and the mismatch bench 90).
     - ``.ci/run`` prints its phase times. The clean-clone ``.ci/run`` of e7996d9: set-up 22 s,
       unit tests 119 s, a spec phase of 1035 s and faults for 138 s, 1315 s in all, every bench
       within half its time-out. The spec phase ended with the flow, which started 3.6 minutes
       in and took 13.6 minutes.
