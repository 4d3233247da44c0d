Design failures
===============

Each entry is a failure met while the lane was built, with its cause and the fix that was
made. Simulator traps come first, then the blocks in data-path order. Every figure here is
from a schematic run of the block's own testbench or of the lane, at typical unless a corner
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

DRAM fixture
------------

Strobe receiver stuck at a high common mode
   Cause: a tail device with its gate at VDD ran in triode, so its current grew with the
   common mode and pulled the amplifier output below the next inverter's threshold. Fix: a
   mirrored tail and a wider PMOS mirror.

Slicer hysteresis
   Cause: the NAND latch loaded the two StrongARM outputs unequally, depending on the state it
   held, which gave up to 5 mV of hysteresis. Fix: equal inverter pairs ahead of the latch.
