Crossed corners
===============

The lane is signed off at three locked corners. Each pairs a process with one end of the supply,
temperature and resistor ranges, so the slow models meet the low supply, the hot end and high
resistors, and the fast models meet the high supply, the cold end and low resistors. The
specification's ranges (VDD = VDDQ = 0.7 V ±5%, -40 to 125 °C, resistors ±20%) also allow other
pairings. Before the corners count as closed, the shortest bench of each block runs once at four
of them, the crossings, by hand and outside CI. Every figure on this page comes from the schematic
(transistor netlists with the estimated wire loads), except the model's margins at ``ss_cold``,
which are marked as such.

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

The script runs at most four blocks at a time (``--workers`` sets fewer), and the bias after
every other block. The bias bench itself runs up to four ngspice processes side by side. It prints the figures of each run as ``block.crossing.figure = value``
lines followed by the run's result, then a summary table, and writes ``results.json`` into the
folder. It exits 0 only when every run met every check. A result is one of the following:

* met: the bench ran and every check held;
* missed rows: the block worked, but a row or a project limit was missed;
* did not work: a check of the block's function failed, or a figure was missing or garbled;
* failed: the bench or its measurement stopped with an error, which includes a bit that differs
  from the pattern;
* not run: the block's bench module does not exist yet.

Each crossing uses the ZQ code that 50 ohm needs there. The slice table of
``bench/model_dc.sp`` at the crossing gives the real-valued count n_real, and the code is the
nearest whole count, which is what the ZQ search returns. All four codes lie inside the logic's
ZQ window of 22 to 40.

========  ==========  ==========  ========  ========
          ss_cold     ff_hot_low  ff_rslow  ss_rfast
========  ==========  ==========  ========  ========
n_real    35.513      25.733      31.109    32.280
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
       half a UI (79.8 ps)
   * - ``vref``
     - bq_vref
     - ``bulrush.vref`` ``measure``: table, settling and ripple decks
     - VREF rises with every code
     - codes 0 and 63 within half a step of 0.50 and 0.95 of VDDQ, steps 5.5 mV or less, ripple
       2 mV or less
   * - ``read``
     - the read path and the DRAM fixture
     - ``bulrush.read`` ``trained_run``: the read model, the logic's read training on its 8 dB
       table, then ``bench/read.sp`` at the trained codes
     - PRBS7 arrives at the slicers without error
     - rows ``read_*``, of which ``read_eye_height`` and ``read_eye_width`` are set at ss and
       ``read_train_time`` is printed only
   * - ``bias``
     - bq_replica, bq_opamp, bq_vpdreg
     - the four decks of ``bulrush.bias``, trim 0
     - every deck runs and VPD discharges before cal falls
     - rows ``bias_*``, ``lane_ripple`` on the bench's ten toggling pins, VPD 0.40 to 0.58 V

The serialiser bench takes about 16 minutes at tt for its 40 ns. At the crossings it compares 140
bits, one PRBS7 period and a few more, so it stops at 20.1 ns (``serial_check --bits``) and takes
about 8 minutes.

The ZQ comparator, zq and deemph blocks call ``measure`` in ``bulrush.zqcmp``, ``calibrate`` in
``bulrush.zq`` and ``run`` in ``bulrush.deemph`` with the crossing's setting, because their mains
take only the locked corners, and hold the figures to the rows of those benches: impedance 45 to
55 ohm, and de-emphasis under 0.1 dB at weight 0, 6 dB or more at the top and steps of 2 dB or
less. The zq and deemph blocks calibrate on the model at the crossing, so their codes come from
the logic with the comparator measured there.

Results
-------

Every block of the write path ran at every crossing in one ``make crossed`` on commit d49aa11,
in ``build/crossed``, four blocks at a time (schematic). The slicer has been resized since then,
so its rows in the table below are those of the old slicer. The receiver's blocks and the read
bench joined ``make crossed`` later. The blocks were run by hand at all four crossings and the read
bench at ``ss_cold`` and ``ff_hot_low`` (below). The model and the lane, which ``bulrush.crossed`` does not run, were run by hand at
``ss_cold`` (below).

.. list-table::
   :header-rows: 1
   :widths: 11 10 11 68

   * - Block
     - Crossing
     - Result
     - Figures
   * - serialiser
     - all four
     - met
     - 141 or 142 bits, 0 errors, window setup margin 56.5 to 62.7 ps and hold 86.1 to 91.9 ps,
       edges 7.3 ps (``ff_rslow``) to 14.3 ps (``ss_rfast``)
   * - mux
     - ``ss_cold``
     - met
     - 0 errors, eye 124.0 mV and 0.754 UI, fall/rise 0.929, crossing -2.5 mV from VREF
   * - mux
     - ``ff_hot_low``
     - met
     - 0 errors, eye 129.6 mV and 0.790 UI, fall/rise 0.921, crossing -3.2 mV
   * - mux
     - ``ff_rslow``
     - met
     - 0 errors, eye 141.5 mV and 0.804 UI, fall/rise 0.985, crossing -2.9 mV
   * - mux
     - ``ss_rfast``
     - met
     - 0 errors, eye 121.8 mV and 0.729 UI, fall/rise 0.852, crossing +4.5 mV
   * - windows
     - all four
     - met
     - spread 6.69, 6.31, 4.88 and 9.43 ps at ``ss_cold``, ``ff_hot_low``, ``ff_rslow`` and
       ``ss_rfast``
   * - receiver
     - all four
     - met
     - mean delay 24.7, 22.8, 18.4 and 28.9 ps, in the same order
   * - slicer (before the resize)
     - ``ff_hot_low``, ``ff_rslow``
     - met
     - decisions and captures right, 1 mV resolved in 38.7 and 29.3 ps
   * - slicer (before the resize)
     - ``ss_cold``, ``ss_rfast``
     - missed rows
     - decisions and captures right, 1 mV resolved in 46.1 and 52.9 ps, against the bench's 40 ps
   * - zqcmp
     - all four
     - met
     - offset -0.054 to -0.059 mV straight and swapped, smallest input 0.060 to 0.062 mV, slowest
       decision 62 ps (``ff_rslow``) to 105 ps (``ss_rfast``)
   * - zq
     - all four
     - met
     - n = 35, 26, 31 and 32, pull-up 50.73, 49.49, 50.18 and 50.44 ohm, pull-down 50.76,
       49.34, 50.20 and 50.36 ohm, leg decisions as the model's
   * - deemph
     - all four
     - met
     - 0.0004 to 0.0006 dB at weight 0, 7.94 to 8.85 dB at the top, largest step 1.05 to 1.30 dB
   * - bias
     - ``ss_rfast``
     - met
     - VPD 0.467 V, headroom 198 mV, gain 48.0 dB, margin 70.9°, sag 0.96 mV, ripple 0.30 mV,
       start-up 279 ns (447 word clocks of settle), trim step 0.95 mV, range 5.8 σ
   * - bias
     - ``ff_hot_low``, ``ff_rslow``
     - failed
     - the start-up deck collapsed its time step just after the fall of cal
   * - bias
     - ``ss_cold``
     - failed
     - the loop at the toggling load has no operating point

The start-up deck failed at ``ff_hot_low`` and ``ff_rslow`` 35 and 57 ps after the fall of cal,
with ngspice naming the trim input t0, and the loop at the toggling load found no operating point
at ``ss_cold``, with NaN on the inner nodes of the op-amp's trim sources. Their other decks ran
(offset, trim, loop and static-to-toggling at each). ``doc/failures.rst`` lists what was tried:
gear integration, a shorter step, capacitance on the trim inputs, and switches that sink a clear
bit's source. The last let the loop at ``ss_cold`` solve and gave 49.6° of phase margin at the
toggling load, under the 60° of the row, but broke the start-up deck at ss, so it was not kept.
Both cases are open in ``signoff/pending`` (``crossed_bias_startup_ff``, ``crossed_bias_ss_cold``).

Receiver and read path at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The receiver's own benches ran by hand on one core through ``bulrush.crossed --workers 1``, the
amplifier, slicer and strobe delay line in ``build/crossed_receiver`` and the VREF generator,
after the two repairs below, in ``build/crossed_vref``. The read bench ran at ``ss_cold`` with
``python -m bulrush.read --corner ss_cold --workers 1`` in ``build/read/ss_cold`` and at
``ff_hot_low`` through ``bulrush.crossed --blocks read --workers 1`` in ``build/crossed_read``.
Every figure in the table is from a schematic run, and the read bench's codes come from the
logic's read training on the read model at the same crossing. The strobe delay line in these
runs is the working tree's redesign for doubled wire loads as it stood when each run started.
Every block and the read bench met every check and row at both crossings.

.. list-table:: Receiver and read path at ss_cold and ff_hot_low (schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ``ss_cold``
     - ``ff_hot_low``
     - Limit
   * - Amplifier gain at the read eye's common mode, lowest gain (common mode)
     - 3.22, 3.15 (0.45 V)
     - 2.61, 1.24 (0.665 V)
     - 1 or more
   * - Amplifier bandwidth into two slicers (GHz), delay (ps)
     - 27.0, 5.8
     - 26.4, 6.7
     - 8 or more
   * - Amplifier offset sigma (mV)
     - 1.37
     - 1.37
     - 1.5 or less
   * - Slicer clock-to-q at 1 mV alone, behind the amplifier (ps)
     - 28.8, 27.1
     - 24.2, 23.2
     - 40 or less
   * - Slicer decisions of the sweep and DRAM end captures
     - all right
     - all right
     - all right
   * - Strobe delay: largest step, range (ps)
     - 2.13, 108.7
     - 2.04, 102.1
     - 2.5 or less, 79.7 or more
   * - Strobe delay: fixed delay at code 0, data centre code (ps, code)
     - 81.6, 22
     - 73.8, 28
     - none
   * - VREF generator: code 0 and 63 (of VDDQ), largest step (mV)
     - 0.500, 0.950, 4.75
     - 0.500, 0.949, 4.84
     - within half a step of 0.50 and 0.95, 5.5 or less
   * - VREF one-code time constant (ns), ripple (mV)
     - 23.9, 0.96
     - 14.8, 1.05
     - ripple 2 or less
   * - Read codes: ZQ n, trim, read weight
     - 35, 0, 6
     - 26, 0, 5
     - none
   * - Trained strobe delay and VREF codes (read model's own)
     - 23, 36 (23, 37)
     - 29, 36 (29, 36)
     - none
   * - Passing delay codes taken, VREF edges, training time (word clocks)
     - 8 to 38, 25 and 48, 2684
     - 13 to 45, 24 and 48, 2722
     - 4096 or less (stretch)
   * - PRBS7 errors, bits compared
     - 0, 256
     - 0, 256
     - 0, 254 or more
   * - Eye height and width at the pad
     - 130.1 mV, 0.827 UI
     - 132.5 mV, 0.810 UI
     - 60 mV, 0.50 UI, set at ss
   * - Sampling instant from the eye's centre (UI), VREF from its middle (%)
     - 0.067, 1.35
     - 0.080, 1.28
     - 0.1 or less, 10 or less
   * - The same at the read model's codes
     - 0.067, 2.28
     - 0.080, 1.28
     - none
   * - Read transient (UI, CPU-s, CPU-s a UI)
     - 298, 668, 2.24
     - 298, 376, 1.26
     - none

The fixed delay of the strobe path at both crossings lies between those at ss and ff (97.5 and 56.8
ps), so the range limit that their spread sets covers the crossings. At ``ff_hot_low`` the
amplifier's gain falls to 1.24 at a common mode of VDD, the lowest of any corner run, and stays
above 1. The trained sampling instant lies 0.067 UI from the eye's centre at ``ss_cold`` and 0.080
UI at ``ff_hot_low``, which leaves 0.020 UI under the 0.1 UI of ``read_delay_error``. On the read
model the 8 dB read margins are 41.7 mV and 0.262 UI at weight 6 at ``ss_cold`` and 44.8 mV and
0.266 UI at weight 5 at ``ff_hot_low`` (model).

The four receiver blocks then ran at ``ss_rfast`` and ``ff_rslow`` in the same way, in
``build/crossed_receiver_other`` (schematic), and met every check. Their figures there are those
of ss and ff, because only the VREF generator's string scales with rspread.

.. list-table:: Receiver blocks at ss_rfast and ff_rslow (schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ``ss_rfast``
     - ``ff_rslow``
     - Limit
   * - Amplifier lowest gain (common mode), bandwidth (GHz)
     - 1.77 (0.665 V), 32.0
     - 3.99 (0.735 V), 21.5
     - 1 or more, 8 or more
   * - Slicer clock-to-q at 1 mV alone, behind the amplifier (ps)
     - 32.6, 31.7
     - 18.2, 16.7
     - 40 or less
   * - Strobe delay: largest step, range (ps)
     - 2.40, 124.5
     - 1.76, 83.5
     - 2.5 or less, 79.7 or more
   * - VREF generator: code 63 (of VDDQ), largest step (mV), ripple (mV)
     - 0.949, 4.83, 0.88
     - 0.950, 5.25, 1.30
     - 0.95, 5.5 or less, 2 or less

The strobe delay line leaves the least room at these two: 0.10 ps under its 2.5 ps step at
``ss_rfast`` and 3.8 ps over its range limit at ``ff_rslow``.

Two decks of the VREF generator failed at ``ss_cold`` and were repaired. The table deck's DC sweep
found no operating point at code 14 with KLU, and neither more Newton iterations, a larger
abstol, a 1 Tohm shunt on every node nor a smaller pivot ratio cured it at every corner. With the
Sparse 1.3 solver the sweep solved every code at ``ss_cold`` and ``ss_rfast``, but not at tt and
ss, where KLU does. ``bulrush.vref`` therefore runs the sweep with KLU and, when that fails, once
more with Sparse 1.3, and prints the attempts as ``table_attempts``. The KLU sweep also fails at
``ss_rfast`` (code 13) and solves at ``ff_hot_low`` and ``ff_rslow``. A failed sweep is
numerical only, because the one-code time constant at ``ss_cold`` (23.9 ns) is close to that at
ss (23.0 ns). Sparse 1.3 is slow on this sweep, 34 CPU-s at ``ss_cold`` but 424 CPU-s at
``ss_rfast``. The trial sweeps are in ``build/vref_table_trials``.

The ripple deck's time step collapsed 54 ps into the run at ``ss_cold``, in the output buffer of a
slicer, at its 4 ps maximum step. Sparse 1.3, a shunt on every node, other pivot settings,
trapezoidal integration and ``.option maxstep`` of 1 and 2 ps did not help, and a 2 ps maximum
step on the ``.tran`` line did (``build/vref_ripple_trials``). The deck now takes its maximum step
from ``ripple_step``, which ``bulrush.vref`` sets to 4 ps at tt, ss and ff, as before, and to 2 ps
at every crossing. At ``ff_hot_low`` the ripple was 1.057 mV at 4 ps and 1.051 mV at 2 ps.

In ``make crossed`` the read bench runs at all four crossings, first, with one read model run at a
time. At ``ss_cold`` it took 22.8 minutes pinned to one core, of which the read model took 567
CPU-s, the amplifier and slicer benches 36 CPU-s, the training 14 CPU-s and the transient 668 CPU-s
(2.24 CPU-s a UI). At ``ff_hot_low`` the same parts took 257, 27, 10 and 376 CPU-s (1.26 CPU-s a
UI), in 19.2 minutes on a core that it shared with the VREF runs. At ``ss_rfast`` the read model's
VREF table will need Sparse 1.3, about 420 CPU-s more. The read bench runs the amplifier and slicer
benches again, and the strobe delay bench runs the amplifier bench once more, which adds under 100
CPU-s a crossing.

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
model in ``build/model_measured_noise/ss_cold`` on commit 2161b45 with the held nodes added. The lane
ran at weight 7, which the model still chooses with the measured noise. The pin-edge bench and the lane start from ``.ic`` with ``uic`` and were not
affected by the operating point.

The slicer bench allows 40 ps for the slower clock-to-q edge at 1 mV. Before its resize the
slicer took 46.1 ps at ``ss_cold`` and 52.9 ps at ``ss_rfast``, which is the locked ss for the
slicer, because it has no slice resistors. Every decision and capture was still right. The
resized slicer resolves 1 mV in 28.8, 24.2, 18.2 and 32.6 ps at ``ss_cold``, ``ff_hot_low``,
``ff_rslow`` and ``ss_rfast`` (below).

At ``ss_rfast`` the falling edge at the DRAM pin is 15% faster than the rising one (fall/rise
0.852) and the eye crosses 4.5 mV above VREF, the widest imbalance of the crossings. No row sets
the ratio, and the eye there is 121.8 mV and 0.729 UI. The bias at ``ss_rfast`` needs 447 word
clocks of settle, the most of any corner or crossing that ran, and leaves 65 of the logic's 512.

Not run
-------

* The lane and the model at ``ff_hot_low``, ``ff_rslow`` and ``ss_rfast``.
* The read bench at ``ff_rslow`` and ``ss_rfast``.
* The mismatch bench and the doubled wire loads at the crossings.
* The bias's start-up at ``ff_hot_low`` and ``ff_rslow`` and its loop at the toggling load at
  ``ss_cold``, whose decks fail as described above.
