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

The strobe receiver and the slicer have no slice resistors, so for them ``ff_rslow`` is the same
as ff and ``ss_rfast`` the same as ss.

Running the crossings
---------------------

Run every block at every crossing with ``make crossed``, which writes into ``build/crossed``, or
choose blocks and crossings yourself::

   python -m bulrush.crossed --blocks slicer bias --crossings ss_cold --folder DIR

The script runs at most two ngspice processes at a time (``--workers 1`` for one), and the bias
after every other block. It prints the figures of each run as ``block.crossing.figure = value``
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
   * - ``slicer``
     - dram_slicer
     - ``bench/slicer_tb.sp``, capture line at the crossing's receiver delay
     - every decision of the 1 to 20 mV sweep and every DRAM end capture is right
     - the bench's 40 ps limit on the slower clock-to-q edge at 1 mV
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

The runs below were made with ``python -m bulrush.crossed`` in three parts, because the blocks
were finished one after another. Run folders are under ``/work/runs`` on the build machine.

* ``crossed/run1``, ``ser`` and ``crossed/bias_head``: the serialiser, mux, receiver and slicer on
  commit cce7b53 with the working tree of that time (these blocks have not changed since), and
  the bias with the op-amp of cce7b53.
* ``crossed2``: the ZQ comparator and the window run on commit 60390ca.
* ``crossed3``: the bias, zq and deemph blocks on commit b9a05d1, which has the op-amp with the
  constant-gm reference built of stacks. ``crossed4``: the window run at ``ss_cold`` on ff22c1c.
* ``build/work/cold/model_ss_cold`` and ``build/work/cold/lane_ss_cold`` in the project: the model
  (with the window run) and the lane at ``ss_cold``, run by hand with ``bulrush.model`` and
  ``bulrush.lane`` rather than ``bulrush.crossed``, on commit e57ea73 with uncommitted changes,
  which include the held stack nodes in the model's decks.

.. list-table::
   :header-rows: 1
   :widths: 10 10 9 40 14

   * - Block
     - Crossing
     - Result
     - Figures
     - Run
   * - serialiser
     - ss_cold
     - met
     - 142 bits, 0 errors, window margins 58.2 and 90.1 ps, rise 10.5 ps
     - ``crossed/ser``
   * - serialiser
     - ff_hot_low
     - met
     - 142 bits, 0 errors, window margins 61.2 and 88.4 ps, rise 10.2 ps
     - ``crossed/ser``
   * - serialiser
     - ff_rslow
     - met
     - 141 bits, 0 errors, window margins 62.7 and 86.1 ps, rise 7.3 ps
     - ``crossed/ser``
   * - serialiser
     - ss_rfast
     - met
     - 142 bits, 0 errors, window margins 56.5 and 91.9 ps, rise 14.3 ps
     - ``crossed/ser``
   * - mux
     - ss_cold
     - met
     - 0 errors, eye 124.0 mV and 0.753 UI, fall/rise 0.928, crossing -2.3 mV from VREF
     - ``crossed/mux_ss_cold``
   * - mux
     - ff_hot_low
     - met
     - 0 errors, eye 129.6 mV and 0.791 UI, fall/rise 0.920, crossing -3.0 mV
     - ``crossed/run1``
   * - mux
     - ff_rslow
     - met
     - 0 errors, eye 141.5 mV and 0.804 UI, fall/rise 0.984, crossing -2.7 mV
     - ``crossed/run1``
   * - mux
     - ss_rfast
     - met
     - 0 errors, eye 121.8 mV and 0.730 UI, fall/rise 0.851, crossing +4.5 mV
     - ``crossed/run1``
   * - windows
     - ss_cold
     - met
     - spread 6.69 ps
     - ``build/work/cold/model_ss_cold``
   * - windows
     - ff_hot_low
     - met
     - spread 6.31 ps
     - ``crossed2``
   * - windows
     - ff_rslow
     - met
     - spread 4.88 ps
     - ``crossed2``
   * - windows
     - ss_rfast
     - met
     - spread 9.42 ps
     - ``crossed2``
   * - receiver
     - ss_cold
     - met
     - rise 24.15 ps, fall 25.32 ps
     - ``crossed/run1``
   * - receiver
     - ff_hot_low
     - met
     - rise 21.75 ps, fall 23.76 ps
     - ``crossed/run1``
   * - receiver
     - ff_rslow
     - met
     - rise 17.92 ps, fall 18.89 ps
     - ``crossed/run1``
   * - receiver
     - ss_rfast
     - met
     - rise 27.63 ps, fall 30.10 ps
     - ``crossed/run1``
   * - slicer
     - ss_cold
     - missed rows
     - decisions and captures right, 1 mV resolved in 46.1 ps
     - ``crossed/run1``
   * - slicer
     - ff_hot_low
     - met
     - decisions and captures right, 1 mV resolved in 38.7 ps
     - ``crossed/run1``
   * - slicer
     - ff_rslow
     - met
     - decisions and captures right, 1 mV resolved in 29.3 ps
     - ``crossed/run1``
   * - slicer
     - ss_rfast
     - missed rows
     - decisions and captures right, 1 mV resolved in 52.9 ps
     - ``crossed/run1``
   * - zqcmp
     - ss_cold
     - met
     - offset -0.059 mV straight, -0.059 mV swapped, smallest input 0.062 mV, slowest decision 103 ps
     - ``crossed2``
   * - zqcmp
     - ff_hot_low
     - met
     - offset -0.054 mV straight, -0.054 mV swapped, smallest input 0.060 mV, slowest decision 75 ps
     - ``crossed2``
   * - zqcmp
     - ff_rslow
     - met
     - offset -0.058 mV straight, -0.057 mV swapped, smallest input 0.062 mV, slowest decision 62 ps
     - ``crossed2``
   * - zqcmp
     - ss_rfast
     - met
     - offset -0.055 mV straight, -0.055 mV swapped, smallest input 0.061 mV, slowest decision 105 ps
     - ``crossed2``
   * - zq
     - ss_cold
     - met
     - n = 35, trim 0, pull-up 50.73 ohm, pull-down 50.72 ohm, leg decisions as the model's
     - ``crossed3``
   * - zq
     - ff_hot_low
     - met
     - n = 26, trim 0, pull-up 49.49 ohm, pull-down 49.32 ohm, leg decisions as the model's
     - ``crossed3``
   * - zq
     - ff_rslow
     - met
     - n = 31, trim 0, pull-up 50.18 ohm, pull-down 50.13 ohm, leg decisions as the model's
     - ``crossed3``
   * - zq
     - ss_rfast
     - met
     - n = 32, trim 0, pull-up 50.44 ohm, pull-down 50.35 ohm, leg decisions as the model's
     - ``crossed3``
   * - deemph
     - ss_cold
     - met
     - n = 35, 0.0004 dB at weight 0, 8.19 dB at the top, largest step 1.06 dB
     - ``crossed3``
   * - deemph
     - ff_hot_low
     - met
     - n = 26, 0.0006 dB at weight 0, 7.94 dB at the top, largest step 1.30 dB
     - ``crossed3``
   * - deemph
     - ff_rslow
     - met
     - n = 31, 0.0005 dB at weight 0, 8.86 dB at the top, largest step 1.08 dB
     - ``crossed3``
   * - deemph
     - ss_rfast
     - met
     - n = 32, 0.0005 dB at weight 0, 8.29 dB at the top, largest step 1.15 dB
     - ``crossed3``
   * - bias
     - ss_cold
     - met
     - op-amp of cce7b53: VPD 0.478 V, headroom 187 mV, gain 52.3 dB, margin 69.6°, sag 0.89 mV,
       ripple 0.30 mV, start-up 271 ns (435 word clocks of settle)
     - ``crossed/bias``
   * - bias
     - ff_hot_low
     - met
     - VPD 0.458 V, headroom 207 mV, gain 49.9 dB, margin 67.2°, sag 1.37 mV, ripple 0.37 mV,
       start-up 209 ns (335), trim step 0.87 mV, range 26.1 mV, 5.3 sigma
     - ``crossed3``
   * - bias
     - ff_rslow
     - met
     - op-amp of cce7b53: VPD 0.479 V, headroom 256 mV, gain 49.2 dB, margin 81.8°, sag 2.05 mV,
       ripple 0.37 mV, start-up 160 ns (257)
     - ``crossed/bias_head``
   * - bias
     - ss_rfast
     - met
     - op-amp of cce7b53: VPD 0.467 V, headroom 199 mV, gain 45.9 dB, margin 77.4°, sag 1.23 mV,
       ripple 0.29 mV, start-up 296 ns (475)
     - ``crossed/bias_head``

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
the same working tree (on top of 2f8aca6, ``build/work/cold/before_CORNER`` without and
``build/work/cold/model_CORNER`` with them, model). The codes are unchanged (zq_code 30, 40 and 23,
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
``build/work/cold/model_ss_cold`` and the lane, which runs the model on the 8 dB channel first, in
``build/work/cold/lane_ss_cold``. Both found the same codes. The logic settles on zq_code 35, one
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
model in ``build/work/lead/model_ss_cold`` on commit 2161b45 with the held nodes added. The lane
ran at weight 7, which the model still chooses with the measured noise. The pin-edge bench and the lane start from ``.ic`` with ``uic`` and were not
affected by the operating point.

The slicer bench allows 40 ps for the slower clock-to-q edge at 1 mV. The slicer takes 46.1 ps at
``ss_cold`` and 52.9 ps at ``ss_rfast``, which is the locked ss, where the bench had not been run
before. Every decision and capture is still right. In the lane the slicer outputs are read a UI
and the capture delay after each strobe crossing, about 100 ps after the clock, so the lane does
not depend on the 40 ps. The limit holds at tt (38.7 ps) and ff (29.3 ps) (folder
``crossed/scratch/try``). The miss is open in ``signoff/pending`` (``slicer_clock_to_q``).

At ``ss_rfast`` the falling edge at the DRAM pin is 15% faster than the rising one (fall/rise
0.851). The same bench at ss gives 0.907, with an eye of 118.2 mV and 0.712 UI (folder
``crossed/scratch/try/ss``), so the eye at ``ss_rfast`` is still the wider of the two. No row sets the
ratio. With the op-amp of cce7b53 the settle that the bias needs at ``ss_rfast``, 475 word
clocks, was the largest of the locked corners and the crossings, and left 37 of the logic's 512.

Not run
-------

* The lane and the model at ``ff_hot_low``, ``ff_rslow`` and ``ss_rfast``.
* The mismatch bench and the doubled wire loads at the crossings.
* The bias with the present op-amp at ``ss_cold``, ``ff_rslow`` and ``ss_rfast``. Those rows
  come from the op-amp of cce7b53, before the trim range was widened; ``crossed3`` was still
  running them when this page was written.
* ``make crossed`` as one run. The results come from the separate runs named in the table.
