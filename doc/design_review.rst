Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan. Findings R1 to R10 came from that review. Figures in the table are from schematic runs of
the ``bias`` bench at tt, ss and ff. S1 to S3 came from a second reading of the plan
and were each checked against the design as built. Every finding has a test or a run that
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
     - ``deemph`` bench at ss and a cocotb case of w = 15 at n = 22. Not built yet, listed in
       ``signoff/pending`` (``deemph_*``, ``logic_sequencer``).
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
     - cocotb cases of 25 ohm, 100 ohm, an open pin and a large offset. Not built yet, listed
       (``logic_zq_fail``, ``zq_window``).
   * - R6
     - The timing margin was read at VREF although the budget allows 8 mV of VREF error and
       slicer offset.
     - medium
     - Read the margin from the 1e-12 contour at VREF ± 8 mV.
     - The model's margin and its unit test. Not built yet, listed (``margin_*``).
   * - R7
     - ``.noise`` of a StrongARM latch gives no meaningful σ.
     - medium
     - Slicer noise from a transient run with seeded noise sources and a swept input.
     - The model's slicer noise bench. Not built yet, listed (``model_noise``).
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
     - ``zq`` and ``mismatch`` benches. Not built yet, listed (``z_*``, ``pupd_*``,
       ``cell_bq_zqcmp``).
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
     - 25 ohm and 100 ohm cases on the slow and fast models. Not built yet, listed
       (``zq_window``).
   * - S3
     - With a divider in every pin, a reset released one 1.6 GHz cycle late sends the high byte
       first, and two pins whose resets straddle a clock edge are 8 UI apart.
     - medium
     - One divider for the lane (``bq_wordclk``) with a synchronised reset. It brings out the
       word clock on which words are launched, and a shared byte select.
     - ``tests/test_ser16to8.py``: two DQs, reset released in both phases and straddling a
       rising edge.
