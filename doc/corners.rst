Crossed corners
===============

The lane is signed off at three locked corners. Each pairs a process with one end of the supply,
temperature and resistor ranges, so the slow models meet the low supply, the hot end and high
resistors, and the fast models meet the high supply, the cold end and low resistors. The
specification's ranges (VDD = VDDQ = 0.7 V ±5%, -40 to 125 °C, resistors ±20%) also allow other
pairings. Before the corners count as closed, the shortest bench of each block runs once at four
of them, the crossings, by hand and outside CI. Every figure on this page comes from the schematic
(transistor netlists with the estimated wire loads), except the model's, which are marked as
such.

Locked corners
--------------

These are the corners of the sign-off limits and of ``CORNERS`` in ``bulrush/corner.py``. They
do not change. rspread scales the slice's ideal series resistors.

======  ======  ==========  ===========  =======
Corner  Models  VDD = VDDQ  Temperature  rspread
======  ======  ==========  ===========  =======
tt      tt      0.700 V     25 °C        1.0
ss      ss      0.665 V     125 °C       1.2
ff      ff      0.735 V     -40 °C       0.8
======  ======  ==========  ===========  =======

Crossings
---------

The crossings are held in ``CROSSINGS`` in ``bulrush/corner.py``. ``from_environment`` takes
their names for hand runs and refuses them under signoff, because signoff would otherwise run its
own corner under the crossing's name.

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 11 8 51

   * - Crossing
     - Models
     - VDD = VDDQ
     - Temperature
     - rspread
     - Why it is a risk
   * - ``ss_cold``
     - ss
     - 0.665 V
     - -40 °C
     - 1.2
     - At this low supply the threshold rises with cold, so slow devices can be slower cold than
       hot, and they leak least. Nodes held only by leakage are then hardest to solve.
   * - ``ff_hot_low``
     - ff
     - 0.665 V
     - 125 °C
     - 0.8
     - Fast devices with the least drive and the most leakage that the ranges allow. The ZQ code,
       the edge balance and the bias loop must hold between the locked extremes.
   * - ``ff_rslow``
     - ff
     - 0.735 V
     - -40 °C
     - 1.2
     - Fast transistors behind high resistors. The resistor carries most of the slice impedance,
       so the code and the predriver load move far from the locked ff.
   * - ``ss_rfast``
     - ss
     - 0.665 V
     - 125 °C
     - 0.8
     - Slow transistors behind low resistors. The transistor carries the largest share of the
       slice impedance, so pull-up and pull-down differ most and the edges are least balanced.

The strobe receiver, the slicer, the receiver amplifier and the strobe delay line have no slice
resistors, so for them ``ff_rslow`` is the same as ff and ``ss_rfast`` the same as ss. The VREF
generator's string and the read path's slices do scale with rspread.

Running the crossings
---------------------

Run every block at every crossing with ``make crossed``, which writes into ``build/crossed``, or
choose blocks and crossings yourself::

   python -m bulrush.crossed --blocks slicer bias --crossings ss_cold --folder DIR

To run the receiver by hand on one core, one run at a time, give ``--workers 1``::

   python -m bulrush.crossed --blocks rx_amp slicer rx_delay vref --crossings ss_cold ff_hot_low \
       --workers 1 --folder build/crossed_receiver

The script runs at most four blocks at a time (``--workers`` sets fewer), the read bench first
and the bias after every other block. The read bench runs as a command of its own, so its CPU
figures count only its own work. The bias bench runs two of its decks side by side, so the bias
runs of four crossings keep to eight ngspice processes. The script prints the figures of each run as ``block.crossing.figure = value`` lines
followed by the run's result, then a summary table, and writes ``results.json`` into the
folder. It exits 0 only when every run met every check. A result is one of the following:

* met: the bench ran and every check held;
* missed rows: the block worked, but a row or a project limit was missed;
* did not work: a check of the block's function failed, or a figure was missing or garbled;
* failed: the bench or its measurement stopped with an error, which includes a bit that differs
  from the pattern;
* not run: the block's bench module does not exist yet.

Each crossing uses the ZQ code that 50 ohm needs there. The slice table of
``bench/model_dc.sp`` at the crossing gives the real-valued count n_real, and the serialiser, mux
and windows blocks run at the nearest whole count. The zq, deemph and read blocks take the code
that the logic finds on the model, which is the same except at ``ss_cold``, where it is 35. All
four codes lie inside the logic's ZQ window of 22 to 40.

========  ==========  ==========  ========  ========
          ss_cold     ff_hot_low  ff_rslow  ss_rfast
========  ==========  ==========  ========  ========
n_real    35.512      25.733      31.109    32.280
Code      36          26          31        32
========  ==========  ==========  ========  ========

.. list-table:: Blocks and their benches
   :header-rows: 1
   :widths: 10 16 26 24 24

   * - Block
     - Cells
     - Bench
     - Worked when
     - Rows and limits
   * - ``serialiser``
     - bq_ser8to4
     - ``bench/ser_tb.sp`` through ``bulrush.serial_check``, 140 bits
     - PRBS7 aligns with no error, the post stream is main a UI later, the strobe alternates
     - byte and window margins above 0 ps
   * - ``mux``
     - bq_mux4to1, bq_predrv, bq_slice
     - ``bench/pin_edges.sp`` (``bulrush.edges``), w = 4, 8 dB channel
     - the clock-and-run pattern arrives at the DRAM pin without error
     - rows ``eye_height`` (60 mV) and ``eye_width`` (0.50 UI), which the specification sets on the
       lane at ss, on this one-pin bench
   * - ``windows``
     - bq_mux4to1, bq_predrv, bq_slice
     - ``bench/model_mux.sp`` (``bulrush.model`` ``run_mux``), w = 0, 3 dB channel
     - edges come from all four windows
     - none, the spread is printed
   * - ``receiver``
     - dram_dqs_rx
     - ``bulrush.fixture`` ``receiver_delay``
     - both strobe-to-clock delays lie within one UI
     - none
   * - ``rx_amp``
     - bq_rx_amp
     - ``bulrush.rx_amp`` ``measure``: ``bench/rx_amp_tb.sp`` and one offset deck a device
     - read-like steps pass within a UI
     - offset sigma 1.5 mV or less, bandwidth 8 GHz or more, gain 1 or more over the common-mode
       range
   * - ``slicer``
     - bq_slicer, bq_rx_amp
     - ``bulrush.slicer`` ``measure``: ``bench/slicer_tb.sp`` with the capture line at the
       crossing's receiver delay, and ``bench/slicer_amp.sp``
     - every decision of the 1 to 20 mV sweep and every DRAM end capture is right
     - clock-to-q at 1 mV 40 ps or less, alone and behind the amplifier
   * - ``rx_delay``
     - bq_rx_dly, bq_rx_clk
     - ``bulrush.rx_delay`` ``measure``: ``bench/rx_delay_tb.sp``, both halves of the codes, and
       the amplifier bench for the data centre
     - a data centre lies inside the delay table
     - monotonic, steps 2.5 ps or less, range at least the fixed delay's spread from ss to ff and
       half a UI (79.7 ps)
   * - ``vref``
     - bq_vref
     - ``bulrush.vref`` ``measure``: table, settling and ripple decks
     - VREF rises with every code
     - codes 0 and 63 within half a step of 0.50 and 0.95 of VDDQ, steps 5.5 mV or less, ripple
       2 mV or less
   * - ``read``
     - the read path and the DRAM fixture
     - ``bulrush.read`` ``trained_run``: the read model, the receiver blocks' checks, the
       logic's read training on its 8 dB table, then ``bench/read.sp`` at the trained codes
     - PRBS7 arrives at the slicers without error
     - rows ``read_*``, of which ``read_eye_height`` and ``read_eye_width`` are set at ss and
       ``read_train_time`` is printed only
   * - ``bias``
     - bq_replica, bq_opamp, bq_vpdreg
     - the six decks of ``bulrush.bias`` (offset, trim, loop, start-up, toggle and the loop at
       the toggling load), trim 0
     - every deck runs and VPD discharges before cal falls
     - rows ``bias_*``, ``lane_ripple`` on the bench's ten toggling pins, VPD 0.40 to 0.58 V

The serialiser bench takes about 16 minutes at tt for its 40 ns. At the crossings it compares 140
bits, one PRBS7 period and a few more, so it stops at 20.1 ns (``serial_check --bits``) and takes
4 to 6 minutes.

The ZQ comparator, zq and deemph blocks call ``measure`` in ``bulrush.zqcmp``, ``calibrate`` in
``bulrush.zq`` and ``run`` in ``bulrush.deemph`` with the crossing's setting, because their mains
take only the locked corners, and hold the figures to the rows of those benches: impedance 45 to
55 ohm, and de-emphasis under 0.1 dB at weight 0, 6 dB or more at the top and steps of 2 dB or
less. The zq and deemph blocks calibrate on the model at the crossing, so their codes come from
the logic with the comparator measured there.

Results
-------

Every block ran at every crossing in one ``make crossed`` on commit e7996d9, in ``build/crossed``
(schematic), and all 52 runs met every check and row. The four read runs went first and held all
four workers for 870 to 1344 s. The other blocks took the workers as they came free, and the four
bias runs went last, side by side, in 96 to 115 s. The whole run took about 36 minutes from its
first run file to ``results.json``, and its runs add up to 134 minutes. The model and the lane,
which ``make crossed`` does not run, were run by hand at ``ss_cold`` (below).

.. list-table:: Write path, strobe receiver and ZQ at the crossings (schematic)
   :header-rows: 1
   :widths: 11 10 11 68

   * - Block
     - Crossing
     - Result
     - Figures
   * - serialiser
     - all four
     - met
     - 141 or 142 bits, 0 errors, byte hold 108.7 ps or more, window setup margin 56.5 ps
       (``ss_rfast``) to 62.7 ps (``ff_rslow``) and hold 86.1 to 91.9 ps, slowest edge 7.5 ps
       (``ff_rslow``) to 14.3 ps (``ss_rfast``), 258 to 339 s a run
   * - mux
     - ``ss_cold``
     - met
     - 0 errors in 88 bits, eye 124.0 mV and 0.753 UI, fall/rise 0.929, crossing -2.4 mV from VREF
   * - mux
     - ``ff_hot_low``
     - met
     - 0 errors in 88 bits, eye 129.8 mV and 0.787 UI, fall/rise 0.923, crossing -3.5 mV
   * - mux
     - ``ff_rslow``
     - met
     - 0 errors in 88 bits, eye 141.5 mV and 0.804 UI, fall/rise 0.985, crossing -2.8 mV
   * - mux
     - ``ss_rfast``
     - met
     - 0 errors in 87 bits, eye 121.9 mV and 0.730 UI, fall/rise 0.852, crossing +4.3 mV
   * - windows
     - all four
     - met
     - spread 6.69, 6.31, 4.88 and 9.43 ps at ``ss_cold``, ``ff_hot_low``, ``ff_rslow`` and
       ``ss_rfast``
   * - receiver
     - all four
     - met
     - mean delay 26.1, 24.3, 19.6 and 30.7 ps, in the same order
   * - zqcmp
     - all four
     - met
     - offset -0.054 to -0.059 mV straight and swapped, smallest input 0.060 to 0.062 mV, slowest
       decision 62 ps (``ff_rslow``) to 105 ps (``ss_rfast``)
   * - zq
     - all four
     - met
     - n = 35, 26, 31 and 32, pull-up 50.73, 49.49, 50.18 and 50.44 ohm, pull-down 50.79,
       49.26, 50.22 and 50.30 ohm, leg decisions as the model's
   * - deemph
     - all four
     - met
     - 0.0004 to 0.0006 dB at weight 0, 7.94 to 8.85 dB at the top, largest step 1.06 to 1.30 dB,
       counted up to the first weight past 6 dB

At ``ss_rfast`` the falling edge at the DRAM pin is 15% faster than the rising one (fall/rise
0.852) and the eye crosses 4.3 mV above VREF, the widest imbalance of the crossings. No row sets
the ratio, and the eye there is 121.9 mV and 0.730 UI, the smallest of the four.

Receiver and read path at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The read bench's codes come from the logic's read training on the read model at the same
crossing. Every receiver block and the read bench met every check and row at all four crossings.

.. list-table:: Receiver and read path at the crossings (schematic)
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ff_rslow``
     - ``ss_rfast``
     - Limit
   * - Amplifier gain, lowest gain (common mode)
     - 3.22, 3.15 (0.45 V)
     - 2.61, 1.24 (0.665 V)
     - 4.30, 3.99 (0.735 V)
     - 2.21, 1.77 (0.665 V)
     - 1 or more
   * - Amplifier bandwidth into two slicers (GHz), delay (ps)
     - 27.0, 5.8
     - 26.4, 6.7
     - 21.5, 6.1
     - 32.0, 6.4
     - 8 or more
   * - Amplifier offset sigma (mV)
     - 1.37
     - 1.37
     - 1.37
     - 1.37
     - 1.5 or less
   * - Slicer clock-to-q at 1 mV alone, behind the amplifier (ps)
     - 28.8, 27.1
     - 24.2, 23.2
     - 18.2, 16.7
     - 32.6, 31.7
     - 40 or less
   * - Slicer decisions of the sweep and DRAM end captures
     - all right
     - all right
     - all right
     - all right
     - all right
   * - Strobe delay: largest step, range (ps)
     - 2.13, 108.7
     - 2.04, 102.1
     - 1.76, 83.5
     - 2.40, 124.5
     - 2.5 or less, 79.7 or more
   * - Strobe delay: fixed delay at code 0 (ps), data centre code
     - 81.6, 22
     - 73.8, 28
     - 56.8, 47
     - 97.5, 50
     - none
   * - VREF generator: code 0 and 63 (of VDDQ), largest step (mV)
     - 0.500, 0.950, 4.75
     - 0.500, 0.949, 4.84
     - 0.500, 0.950, 5.25
     - 0.500, 0.949, 4.83
     - within half a step of 0.50 and 0.95, 5.5 or less
   * - VREF one-code time constant (ns), ripple (mV)
     - 23.9, 0.96
     - 14.8, 1.05
     - 17.4, 1.30
     - 19.0, 0.88
     - ripple 2 or less
   * - VREF table sweeps run
     - 2
     - 1
     - 1
     - 2
     - none
   * - Read codes: ZQ n, trim, read weight
     - 35, 0, 6
     - 26, 0, 5
     - 31, 0, 6
     - 32, 0, 6
     - none
   * - Read model's 8 dB margins (model)
     - 41.7 mV, 0.262 UI
     - 44.8 mV, 0.266 UI
     - 52.8 mV, 0.274 UI
     - 33.5 mV, 0.208 UI
     - none
   * - Trained strobe delay and VREF codes (read model's own)
     - 23, 36 (23, 37)
     - 29, 36 (29, 36)
     - 46, 35 (48, 36)
     - 50, 39 (12, 39)
     - none
   * - Passing delay codes taken, VREF edges
     - 8 to 38, 25 and 48
     - 13 to 45, 24 and 48
     - 29 to 63, 24 and 47
     - 42 to 59, 30 and 49
     - none
   * - Training time (word clocks)
     - 2684
     - 2722
     - 2684
     - 2532
     - 4096 or less (stretch)
   * - PRBS7 errors, bits compared
     - 0, 256
     - 0, 256
     - 0, 256
     - 0, 256
     - 0, 254 or more
   * - Eye height and width at the pad
     - 130.1 mV, 0.828 UI
     - 132.5 mV, 0.810 UI
     - 150.4 mV, 0.874 UI
     - 126.2 mV, 0.718 UI
     - 60 mV, 0.50 UI, set at ss
   * - Sampling instant from the eye's centre (UI), VREF from its middle (%)
     - 0.067, 1.44
     - 0.080, 1.28
     - 0.037, 3.02
     - 0.081, 6.58
     - 0.1 or less, 10 or less
   * - The same at the read model's codes
     - 0.067, 2.19
     - 0.080, 1.28
     - 0.071, 0.35
     - 0.090, 6.82
     - none
   * - Read transient: UI, CPU-s, CPU-s a UI
     - 298, 424, 1.42
     - 298, 416, 1.39
     - 298, 440, 1.48
     - 298, 373, 1.25
     - none
   * - Wall time of the transient and of the whole read run (s)
     - 586, 1048
     - 596, 870
     - 634, 968
     - 540, 1344
     - none

In this run the read bench was called inside ``bulrush.crossed``'s own process, so its read model,
block and training CPU figures took in other blocks' work and are left out. The read bench now
runs as a command of its own, and ``python -m bulrush.crossed --blocks read`` after that change
(``build/crossed_read_command``, four crossings at once, schematic) gave the same codes, errors
and read rows at every crossing, with the read model at 323, 228, 270 and 575 CPU-s, the
receiver blocks' checks at 24 to 26 CPU-s and the training at 9 to 11 CPU-s at ``ss_cold``,
``ff_hot_low``, ``ff_rslow`` and ``ss_rfast``. The read models at ``ss_cold`` and ``ss_rfast`` include the VREF
table's second sweep with Sparse 1.3, which costs most at ``ss_rfast``.

The read bench's tightest figure is the trained sampling instant, 0.081 UI from the eye's centre
at ``ss_rfast`` and 0.080 UI at ``ff_hot_low``, which leaves 0.019 UI under the 0.1 UI of
``read_delay_error``. The trained VREF lies 6.58% of the eye height from its middle at
``ss_rfast``, against 10%, and 3.02% or less at the other three. The training needs at most 2722
word clocks, against the stretch goal of 4096.

At ``ss_rfast`` the strobe delay's range (124.5 ps) is longer than a UI, so the read model passes
two delay windows at VREF code 36 (codes 4 to 20 and 43 to 58). The training settled in the later
one on code 50, and the read model chose code 12, which samples 0.090 UI from the centre. At
``ff_rslow`` the window that the training found runs to the last code, 63, and the trained code
46 lies two below the read model's 48.

The strobe delay line leaves the least room of the receiver's blocks. Its largest step is 2.40 ps
at ``ss_rfast``, 0.10 ps under the 2.5 ps limit, and its range is 83.5 ps at ``ff_rslow``, 3.9 ps
over the 79.7 ps that the fixed delay's spread from ss to ff and half a UI need. The fixed delays
at ``ss_cold`` and ``ff_hot_low`` (81.6 and 73.8 ps) lie between those at ss and ff (97.5 and
56.8 ps), so the range limit covers the crossings. The amplifier's gain falls to 1.24 at
``ff_hot_low`` with its inputs at VDD, the lowest of the run, against 1. The VREF generator's
largest step is 5.25 mV at ``ff_rslow``, against 5.5 mV, and the slicer's slowest clock-to-q at
1 mV is 32.6 ps at ``ss_rfast``, against 40 ps.

At ``ss_cold`` and ``ss_rfast`` KLU found no operating point in the VREF table at codes 14 and 13,
so both the VREF bench and the read model ran the table again with Sparse 1.3. At ``ss_rfast`` that
table took 252 of the VREF bench's 363 CPU-s, and the VREF run took 407 s. The ripple deck ran with
its 2 ps maximum step at every crossing. Both repairs are described in Design failures, section
Read path ("VREF table without an operating point at two crossings" and "VREF ripple deck's step
collapsed at ``ss_cold``").

Only the transient's CPU time is given for the read bench, because it is measured on its own
ngspice process. The read model, block and training CPU figures in ``results.json`` count every
ngspice run that ended in the same Python process meanwhile, so under ``make crossed`` they include
the other crossings' work.

Bias at the crossings
~~~~~~~~~~~~~~~~~~~~~

The bias bench ran all six of its decks at every crossing, with trim 0.

.. list-table:: Bias at the crossings (schematic)
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ff_rslow``
     - ``ss_rfast``
     - Limit
   * - VPD (V)
     - 0.478
     - 0.459
     - 0.479
     - 0.467
     - 0.40 to 0.58
   * - Headroom (mV)
     - 187.0
     - 206.5
     - 255.9
     - 197.8
     - 150 or more
   * - Op-amp gain (dB)
     - 49.3
     - 41.4
     - 46.4
     - 43.1
     - 40 or more
   * - Phase margin, bleeder only to full load (°)
     - 72.3
     - 85.8
     - 81.8
     - 81.0
     - 60 or more
   * - VPD sag, static to toggling (mV)
     - 1.23
     - 3.38
     - 2.84
     - 1.58
     - 5 or less
   * - VPD ripple, ten pins toggling (mV)
     - 0.31
     - 0.34
     - 0.37
     - 0.29
     - 5 or less
   * - VPD discharge with cal held 600 ns (ns)
     - 196
     - 151
     - 138
     - 231
     - under 600
   * - Start-up after cal falls (ns)
     - 258
     - 222
     - 159
     - 281
     - none (stretch)
   * - Settle needed (word clocks)
     - 414
     - 356
     - 255
     - 450
     - 512 or less
   * - Trim step (mV), trim range over the offset sigma
     - 1.32, 7.9 σ
     - 0.87, 5.3 σ
     - 1.73, 10.9 σ
     - 0.95, 5.6 σ
     - range 4 σ or more
   * - Wall time (s)
     - 107
     - 104
     - 115
     - 96
     - none

The op-amp's gain at ``ff_hot_low``, 41.4 dB, is the bias figure closest to its row of 40 dB. The
phase margin is lowest at ``ss_cold``, 72.3° against 60°, and the settle at ``ss_rfast`` needs 450
word clocks, which leaves 62 of the logic's 512. The trim range is smallest at ``ff_hot_low``,
5.3 σ against 4 σ. The bias failures of earlier runs at these crossings and their repairs are
described in Design failures, section Bias.

Model and lane at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

The model's step and window decks (``bench/model_step.sp``, ``bench/model_mux.sp``) had no
operating point at ``ss_cold``. With the slow models at -40 °C, a node between two off devices in a
stack of the 4:1 mux or the predriver, or one reached only through a device passing a weak level,
is held by almost nothing, and Newton's method ended in NaN. ``.option rshunt=1e10`` cured it
there but broke the constant-gm reference at the locked ff. The decks now hold each of these
nodes with ``.ic`` at its level for the phases and data at t = 0. ngspice keeps a node given by
``.ic`` without ``uic`` at that level during the operating point and releases it when the
transient starts, so the channel still starts settled. The mux stacks switch within the first
clock period, before any edge that is measured, and a predriver node that still floats sits
behind a device that is held off. Starting from the bias's operating point with
``uic``, as the lane does, was not chosen, because the 8 dB channel would then need tens of ns to
settle before the step. ``tests/test_model.py`` checks the held levels against a switch-level
evaluation of the stacks. All nine decks at ``ss_cold`` now solve in dynamic gmin stepping. At tt
and ss one deck each still fell back to source stepping after gmin stepping failed, and at ff none
did. Without the holds two decks did so at tt, one at ss and two at ff.

The holds leave the locked corners where they were. Each corner was run with and without them on
the same working tree (on top of 2f8aca6, ``build/model_without_holds/CORNER`` without and
``build/model_with_holds/CORNER`` with them, model). The codes are unchanged (zq_code 30, 40 and 23,
trim 0), the records before the step are identical, and at every weight from 0 to 10 the margins
moved by 0.08 mV and 0.0005 UI or less, rise and fall by 0.003 ps or less and the window spread
by 0.0013 ps or less. The only visible change is the 3 dB weight at tt, where weights 2 and 3 score
within 0.001 of each other and the choice went from 2 to 3. Changing the maximum time step from 2
to 1.9 ps moves the 3 dB step records by 0.3 and 0.9 mV, against 1.2 and 1.0 mV for the holds in
the same two runs, so these differences are numerical noise.

.. list-table:: Model with and without the held nodes at the locked corners (model)
   :header-rows: 1
   :widths: 10 10 26 26 14

   * - Corner
     - Holds
     - 8 dB margins (weight)
     - 3 dB margins (weight)
     - Spread
   * - tt
     - without
     - 49.77 mV, 0.2647 UI (6)
     - 86.56 mV, 0.3591 UI (2)
     - 6.24 ps
   * - tt
     - with
     - 49.72 mV, 0.2650 UI (6)
     - 85.38 mV, 0.3590 UI (3)
     - 6.24 ps
   * - ss
     - without
     - 44.78 mV, 0.2329 UI (8)
     - 77.13 mV, 0.3172 UI (5)
     - 9.45 ps
   * - ss
     - with
     - 44.77 mV, 0.2329 UI (8)
     - 77.12 mV, 0.3171 UI (5)
     - 9.45 ps
   * - ff
     - without
     - 50.89 mV, 0.2741 UI (4)
     - 93.54 mV, 0.3667 UI (2)
     - 4.84 ps
   * - ff
     - with
     - 50.89 mV, 0.2741 UI (4)
     - 93.55 mV, 0.3666 UI (2)
     - 4.84 ps

At ``ss_cold`` the model and the lane were then run by hand, the model on both channels in
``build/model/ss_cold`` and the lane, which runs the model on the 8 dB channel first, in
``build/lane/ss_cold``. Both found the same codes. The logic settles on zq_code 35, one
below the nearest whole count to n_real in the table above, as in the zq row at ``ss_cold``. Every
row of the model and the lane is met there, including those that the limits set only at ss or tt.

.. list-table:: Model and lane at ss_cold
   :header-rows: 1
   :widths: 44 32 24

   * - Figure
     - Value
     - Row
   * - Codes from the logic on the model
     - zq_code 35, trim 0, weights read back as 11, 1160 word clocks
     - at most 4096 word clocks
   * - 8 dB margins (model)
     - 44.36 mV and 0.258 UI at weight 7
     - 20 mV and 0.15 UI
   * - 8 dB PDA eye, rise and fall (model)
     - 123.1 mV and 0.691 UI, 134.1 ps and 135.5 ps
     - none
   * - 3 dB margins (model)
     - 75.58 mV and 0.351 UI at weight 4
     - 20 mV and 0.15 UI
   * - Window spread, deterministic jitter (model)
     - 6.69 ps
     - none
   * - Model run
     - 348 CPU-s, 197 s with two ngspice runs at a time
     - none
   * - Lane codes
     - n = 35, w = 7, trim 0
     - none
   * - PRBS7 bits compared and errors
     - 258 bits, 0 errors
     - at least 254 bits, 0 errors
   * - Far-end eye at the DRAM pin
     - 137.7 mV and 0.816 UI
     - 60 mV and 0.50 UI, set at ss
   * - Energy of one DQ
     - 0.235 pJ/bit
     - 0.8 pJ/bit, set at tt
   * - VPD and its ripple
     - 0.4777 V, 0.51 mV
     - none
   * - Model eye against the lane
     - 141.2 mV and 0.867 UI, height error 2.5%, width error 6.2%
     - 20% each
   * - Lane transient
     - 356 UI in 772 CPU-s and 777 s, 2.17 CPU-s a UI
     - none

The lane's transient took 2.17 CPU-s a UI, a little above the 1.8 to 2.1 of the locked corners,
and the lane command took 1052 CPU-s and 944 s in all, its model run included. The strobe
receiver delay was 24.7 ps and the fixture's late copy of the pin differed from the pin by
0.013% in height.

The margins above assume the stated 1.0 mV rms of slicer noise. The model now measures that
noise itself (``bulrush.noise``), and at ``ss_cold`` it measured 2.47 mV rms (±0.25 mV), which
leaves 34.36 mV and 0.209 UI at weight 7 on the 8 dB channel and 65.26 mV and 0.332 UI at weight
4 on the 3 dB channel, with the same codes (zq_code 35, trim 0). These figures come from the
model in ``build/model_measured_noise/ss_cold`` on commit 2161b45 with the held nodes added.
The lane ran at weight 7, which the model still chooses with the measured noise. The pin-edge
bench and the lane start from ``.ic`` with ``uic`` and were not affected by the operating point.

Not run
-------

* The lane and the model at ``ff_hot_low``, ``ff_rslow`` and ``ss_rfast``.
* The mismatch bench and the doubled wire loads at the crossings.
