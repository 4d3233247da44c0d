Crossed corners
===============

The lane is signed off at three locked corners. Each pairs a process with one end of the supply,
temperature and resistor ranges, so the slow models meet the low supply, the hot end and high
resistors, and the fast models meet the high supply, the cold end and low resistors. The
specification's ranges (VDD = VDDQ = 0.7 V ±5%, -40 to 125 °C, resistors ±20%) also allow other
pairings. Before the corners count as closed, the shortest bench of each block runs once at four
of them, the crossings, by hand and outside CI. Every figure on this page comes from the schematic
(transistor netlists with the estimated wire loads), none from the model.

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

The ZQ comparator, zq and deemph benches join later. ``--blocks zqcmp zq deemph`` calls
``measure`` in ``bulrush.zqcmp``, ``calibrate`` in ``bulrush.zq`` and ``run`` in
``bulrush.deemph`` with the crossing's setting, because their mains take only the locked corners,
and holds the figures to the rows of those benches.

Results
-------

The runs below were made in the working tree on top of commit cce7b53, with the script on this
page. Run folders are under ``/work/runs/crossed``.

.. list-table::
   :header-rows: 1
   :widths: 10 10 9 37 17

   * - Block
     - Crossing
     - Result
     - Figures
     - Run folder
   * - serialiser
     - ss_cold
     - met
     - 142 bits, 0 errors, window margins 58.2 and 90.1 ps, rise 10.5 ps
     - ``ser``
   * - serialiser
     - ff_hot_low
     - met
     - 142 bits, 0 errors, window margins 61.2 and 88.4 ps, rise 10.2 ps
     - ``ser``
   * - serialiser
     - ff_rslow
     - met
     - 141 bits, 0 errors, window margins 62.7 and 86.1 ps, rise 7.3 ps
     - ``ser``
   * - serialiser
     - ss_rfast
     - met
     - 142 bits, 0 errors, window margins 56.5 and 91.9 ps, rise 14.3 ps
     - ``ser``
   * - mux
     - ss_cold
     - met
     - 0 errors, eye 124.0 mV and 0.753 UI, fall/rise 0.928, crossing -2.3 mV from VREF
     - ``mux_ss_cold``
   * - mux
     - ff_hot_low
     - met
     - 0 errors, eye 129.6 mV and 0.791 UI, fall/rise 0.920, crossing -3.0 mV
     - ``run1``
   * - mux
     - ff_rslow
     - met
     - 0 errors, eye 141.5 mV and 0.804 UI, fall/rise 0.984, crossing -2.7 mV
     - ``run1``
   * - mux
     - ss_rfast
     - met
     - 0 errors, eye 121.8 mV and 0.730 UI, fall/rise 0.851, crossing +4.5 mV
     - ``run1``
   * - windows
     - ss_cold
     - failed
     - no operating point, see below
     - ``windows``
   * - windows
     - ff_hot_low
     - met
     - spread 6.31 ps
     - ``windows``
   * - windows
     - ff_rslow
     - met
     - spread 4.88 ps
     - ``windows``
   * - windows
     - ss_rfast
     - met
     - spread 9.42 ps
     - ``windows``
   * - receiver
     - ss_cold
     - met
     - rise 24.15 ps, fall 25.32 ps
     - ``run1``
   * - receiver
     - ff_hot_low
     - met
     - rise 21.75 ps, fall 23.76 ps
     - ``run1``
   * - receiver
     - ff_rslow
     - met
     - rise 17.92 ps, fall 18.89 ps
     - ``run1``
   * - receiver
     - ss_rfast
     - met
     - rise 27.63 ps, fall 30.10 ps
     - ``run1``
   * - slicer
     - ss_cold
     - missed rows
     - decisions and captures right, 1 mV resolved in 46.1 ps
     - ``run1``
   * - slicer
     - ff_hot_low
     - met
     - decisions and captures right, 1 mV resolved in 38.7 ps
     - ``run1``
   * - slicer
     - ff_rslow
     - met
     - decisions and captures right, 1 mV resolved in 29.3 ps
     - ``run1``
   * - slicer
     - ss_rfast
     - missed rows
     - decisions and captures right, 1 mV resolved in 52.9 ps
     - ``run1``
   * - bias
     - ss_cold
     - met
     - VPD 0.478 V, headroom 187 mV, gain 52.3 dB, margin 69.6°, sag 0.89 mV, ripple 0.30 mV,
       start-up 271 ns (435 word clocks of settle)
     - ``bias``
   * - bias
     - ff_hot_low
     - met
     - VPD 0.456 V, headroom 209 mV, gain 44.6 dB, margin 83.6°, sag 2.40 mV, ripple 0.34 mV,
       start-up 223 ns (357)
     - ``bias``
   * - bias
     - ff_rslow
     - met
     - VPD 0.479 V, headroom 256 mV, gain 49.2 dB, margin 81.8°, sag 2.05 mV, ripple 0.37 mV,
       start-up 160 ns (257)
     - ``bias_head``
   * - bias
     - ss_rfast
     - met
     - VPD 0.467 V, headroom 199 mV, gain 45.9 dB, margin 77.4°, sag 1.23 mV, ripple 0.29 mV,
       start-up 296 ns (475)
     - ``bias_head``

Every bias run used ``spice/bq_opamp.sp`` as committed (git blob fbca01afdf). The file changed in
the working tree while the bias runs were going, so the ff_rslow and ss_rfast runs were made again
with a copy of the committed file (``bias_head``). The two runs that had taken the changed file
(blob bff7b8aa43, folder ``bias``) stopped in the start-up deck at 602 ns, just after cal falls,
with a time step that collapsed on the trim bit node ``t0``.

The window run at ``ss_cold`` has no operating point. Gmin and source stepping both fail and every
node ends at NaN, in ``bench/model_mux.sp`` and in the model's step deck ``bench/model_step.sp``
alike. The same decks converge at -20 °C and with the ff models at -40 °C, and fail with the tt
models at -40 °C and 0.665 V. One ``bq_mux4to1`` alone fails in the same way with every phase and
data input low, and converges at -20 °C. At -40 °C the off devices of the slow and typical models
leak so little that a node between two of them in a NAND stack is held by almost nothing, and
Newton's method ends in NaN. With ``.option rshunt=1e10`` in the decks (0.1 nA/V from every node
to ground) both converge. VPD then moves by 4 µV against the bias alone, the spread at
``ss_cold`` is 6.74 ps, and the spread at ``ff_rslow`` stays at 4.88 ps. Neither deck carries the
option yet, so the model, and the lane's codes that come from it, can't be run at ``ss_cold``.
The pin-edge bench and the lane start from ``.ic`` with ``uic`` and are not affected.

The slicer bench allows 40 ps for the slower clock-to-q edge at 1 mV. The slicer takes 46.1 ps at
``ss_cold`` and 52.9 ps at ``ss_rfast``, which is the locked ss, where the bench had not been run
before. Every decision and capture is still right. In the lane the slicer outputs are read a UI
and the capture delay after each strobe crossing, about 100 ps after the clock, so the lane does
not depend on the 40 ps. The limit holds at tt (38.7 ps) and ff (29.3 ps) (folder
``scratch/try``).

At ``ss_rfast`` the falling edge at the DRAM pin is 15% faster than the rising one (fall/rise
0.851). The same bench at ss gives 0.907, with an eye of 118.2 mV and 0.712 UI (folder
``scratch/try/ss``), so the eye at ``ss_rfast`` is still the wider of the two. No row sets the
ratio. The settle that the bias needs at ``ss_rfast``, 475 word clocks, is the largest of the
locked corners and the crossings (448 at ss in the sign-off run) and leaves 37 of the logic's 512.

Not run
-------

* The ZQ comparator, zq and deemph benches, which join later.
* The lane and the model at the crossings. The model's decks have no operating point at
  ``ss_cold`` (see above), so the lane's codes could not come from the model there.
* The mismatch bench and the doubled wire loads at the crossings.
* The bias at the crossings with the op-amp that is being redesigned, which stopped at two of
  them as described above.
* ``make crossed`` as one run. The results come from the separate runs named in the table.
