bulrush-dq datasheet
====================

bulrush-dq is the PHY of one GDDR6-style byte lane of a DRAM controller, with its write
transmitter and its read receiver. The lane has eight single-ended DQ pins and a differential
strobe (DQS_t, DQS_c), each at 12.8 Gb/s (one UI is 78.125 ps). It is a pre-layout design on
the ASAP7 low-threshold models (``nmos_lvt``, ``pmos_lvt``) at VDD = VDDQ = 0.7 V ±5% from -40 to
125 °C. The analog blocks are schematics, and only the logic is laid out.

Each of the ten pins is a segmented SST driver of 48 slices with a main and a post-cursor tap.
Its data passes through a 2:1 stage in the logic, a transistor 8:4 flip-flop mux and two
quarter-rate 4:1 NAND muxes, one for each tap. One replica bias, shared by all ten pins, sets the
supply of every pull-down predriver (VPD), so that each pull-down tracks its pull-up. The logic
trims the bias op-amp's offset, sets the number of enabled slices against an external 50 ohm ZQ
resistor, holds a post-cursor weight for each pin, and sends and checks PRBS7.

For reads, every pin holds its calibrated pull-ups on as a 50 ohm termination to VDDQ. A
differential amplifier compares each DQ pad with a shared VREF, and a ninth amplifier takes the
strobe pair, which the DRAM sends edge-aligned with the data. A 6-bit delay line moves the
amplified strobe to the centre of the bit, and a clock buffer drives the sixteen StrongARM
slicers, two for each DQ and one on each strobe edge. Read training in the logic finds the strobe
delay and VREF codes.

Write path of one pin, with the shared bias and the ZQ leg::

   word[15:0] 800 MHz   d8[7:0] 1.6 GHz    q[3:0] 3.2 Gb/s             dm, dp 12.8 Gb/s
   ──► bq_ser16to8 ──► bq_ser8to4 ──┬► bq_mux4to1 main (pa pb pc pd) ──► bq_predrv x48 ──► bq_slice x48 ──► pad
       in bq_logic     ck, ckb      └► bq_mux4to1 post (pb pc pd pa) ──┘  PU on VDD, PD on VPD          200 fF
                                                                                                          │
   bq_bias: bq_replica ── mid ──► bq_opamp (trim, cal, sense) ──► bq_vpdreg ──► VPD, 4 nF      3 or 8 dB channel
   bq_zq: pull-up slices ── ZQ pin, 50 ohm to VSS ──► bq_zqcmp ──► zq_out                              ▼
                                                                                DRAM pin 250 fF, 50 ohm to VDDQ

Read path of one DQ and the strobe pair::

   DQ pad, n pull-ups on ──► bq_rx_amp ──┬► bq_slicer on ck, rising strobe edge ──► q, qb
   VREF ───────────────────────┘ inn     └► bq_slicer on ckb, falling strobe edge ──► q, qb
   bq_vref (64 codes, 0.50 to 0.95 of VDDQ, 50 pF) ──► VREF of all eight DQ amplifiers
   DQS_t, DQS_c pads ──► bq_rx_amp ──► bq_rx_dly (64 codes) ──► bq_rx_clk ──► ck, ckb to all sixteen slicers

Channel modes
-------------

The lane drives DRAM in one of two channel modes. For writes the modes differ only in the
post-cursor weight that you write for each pin. For reads the DRAM's own equalisation and the
trained codes follow the channel.

.. list-table:: Channel modes
   :header-rows: 1
   :widths: 16 44 20 20

   * - Mode
     - Channel
     - Loss at 6.4 GHz
     - Model
   * - Package
     - DRAM on the package
     - 3.0 dB
     - ``channel/ch3db.sp``
   * - Board
     - DRAM on the board, behind a connector
     - 8.0 dB
     - ``channel/ch8db.sp``

Both channels are the project's own scikit-rf RLGC ladders with skin and dielectric loss, written
by ``channel/make.py``. No compliance with a standard is claimed. Each channel ends at a DRAM pin
of 250 fF, terminated by 50 ohm to VDDQ, and each lane pin carries 200 fF of pad and ESD.

.. figure:: channel_loss.png

   Insertion loss of the two channel models, plotted by ``channel/make.py``.

What you supply
---------------

.. list-table:: Inputs to the lane
   :header-rows: 1
   :widths: 22 46 32

   * - Input
     - Value
     - Taken by
   * - Write words
     - One 16-bit word for each DQ at 800 MHz on ``user_word``, bit 0 sent first
     - ``bq_logic``
   * - 1.6 GHz clock
     - ``clk_1g6`` for the logic, and ``ck`` and ``ckb`` for every pin
     - ``bq_logic``, ``bq_ser8to4``
   * - 3.2 GHz phases
     - Eight phases 45° apart (p0 to p315). The DQ pins take p0, p90, p180 and p270 on pa to
       pd, and the strobe pins take p45, p135, p225 and p315, which centres the strobe on each
       DQ bit at the DRAM.
     - ``bq_ser8to4``, ``bq_mux4to1``
   * - Reference current
     - 10 µA drawn from ``ibias`` to VSS
     - ``bq_opamp`` in ``bq_bias``
   * - ZQ resistor
     - 50 ohm from the ZQ pin to VSS
     - ``bq_zq``
   * - Supplies
     - VDD and VDDQ, each 0.7 V ±5%
     - every block
   * - Read words
     - The slicers' decisions, brought by your read deserialiser to one 16-bit word for each DQ
       at 800 MHz on ``check_word``
     - PRBS7 checkers in ``bq_logic``

The testbenches feed each pin's ``ck``, ``ckb`` and phases through a two-stage clock buffer of its
own (12 fins), and that buffer is counted in the pin's energy. The read deserialiser that brings
the sixteen slicers' bits to 16-bit words is not part of the IP. It must also align the words,
because training can settle the strobe in either of two delay windows a UI apart (see Read
training).

The lane gives back the word clock ``clk_word`` (800 MHz) for your controller core, the register
read data, the ``ready`` and ``fail`` flags, the two slicer decisions of each DQ on every strobe
cycle, and the pads that drive the channel.

Pins and ports
--------------

Analog pins
~~~~~~~~~~~

Every analog block is one subcircuit under ``spice/``. In this pre-layout release the slice
counts of the driver and of the ZQ leg are instance parameters (``n`` from the logic's
``zq_code``, ``w`` from its ``post_weight`` and ``half`` from ``zq_half``). The trim, strobe delay
and VREF codes, ``cal`` and the ZQ comparator's clock and swap enter as nodes.

.. list-table:: Analog subcircuits and their pins
   :header-rows: 1
   :widths: 16 36 48

   * - Subcircuit
     - Pins and parameters
     - Connection
   * - ``bq_dq_tx``
     - ``d0`` to ``d7``, ``ck``, ``ckb``, ``pa``, ``pb``, ``pc``, ``pd``, ``pad``, ``dm``,
       ``dp``, ``vdd``, ``vddq``, ``vpd``, ``vss``, parameters ``n`` and ``w``
     - One transmitter, ten in the lane. ``d0`` to ``d7`` take the pin's byte of ``d8``. ``pad``
       is the pin. ``dm`` and ``dp`` are the main and post data of the 4:1 muxes, which the
       testbenches use to drive the stand-in for the other seven DQs.
   * - ``bq_dq_term``
     - ``pad``, ``vdd``, ``vddq``, ``vpd``, ``vss``, parameter ``n``
     - The same pin in read mode, with the n pull-up slices on and static inputs, as the read
       bench uses it.
   * - ``bq_bias``
     - ``vddq``, ``trim0`` to ``trim5``, ``cal``, ``ibias``, ``vpd``, ``mid``, ``sense``,
       ``vdd``, ``vss``
     - Shared bias. ``trim0`` to ``trim5`` and ``cal`` come from the logic (``trim5`` is the
       sign), ``sense`` goes to ``trim_sense``, and ``vpd`` feeds the pull-down predrivers of all
       ten pins. ``mid`` is the replica's midpoint.
   * - ``bq_zq``
     - ``zq``, ``clk``, ``swap``, ``out``, ``vdd``, ``vddq``, ``vss``, parameters ``n``,
       ``half`` and ``rzq``
     - ZQ leg and comparator. ``clk`` and ``swap`` come from ``zq_clk`` and ``zq_swap``, and
       ``out`` goes to ``zq_out``. The subcircuit holds the 200 fF pad load and the external
       resistor (``rzq`` = 50 ohm) as stated parts.
   * - ``bq_rx_amp``
     - ``inp``, ``inn``, ``outp``, ``outn``, ``vdd``, ``vss``
     - Input amplifier. One for each DQ (pad against VREF) and one for the strobe (DQS_t
       against DQS_c).
   * - ``bq_rx_dly``
     - ``inp``, ``inn``, ``code0`` to ``code5``, ``out``, ``vdd``, ``vss``
     - Strobe delay line on the strobe amplifier's outputs, set by ``rx_delay_code``.
   * - ``bq_rx_clk``
     - ``in``, ``ck``, ``ckb``, ``vdd``, ``vss``
     - Strobe clock buffer, driving the clocks of all sixteen slicers.
   * - ``bq_slicer``
     - ``inp``, ``inn``, ``clk``, ``q``, ``qb``, ``vdd``, ``vss``
     - StrongARM slicer with an SR latch, two for each DQ on its amplifier's outputs, one on
       ``ck`` and one on ``ckb``. ``q`` and ``qb`` go to your read deserialiser.
   * - ``bq_vref``
     - ``code0`` to ``code5``, ``vref``, ``vddq``, ``vss``
     - VREF generator for the eight DQ amplifiers, set by ``vref_code``.

.. list-table:: Supplies and rails
   :header-rows: 1
   :widths: 12 30 58

   * - Name
     - Level
     - Use
   * - VDD
     - 0.7 V ±5%
     - Muxes, predrivers (pull-up side), bias, ZQ comparator, receiver and logic
   * - VDDQ
     - 0.7 V ±5%
     - Slices and termination, replica, ZQ leg and the VREF string
   * - VPD
     - 0.453 to 0.496 V (schematic, bias, CI run of 833504e)
     - Internal rail of the pull-down predrivers, set by the bias and decoupled by a stated
       ideal 4 nF
   * - VSS
     - 0 V
     - Ground of every block

The kit has no resistor or capacitor models. The slices' series resistors (1040 ohm × rspread
each), the VDDQ/2 divider, the op-amp's reference resistor, the VREF string, the decoupling
capacitors and the ZQ resistor are therefore ideal and stated in the netlists.

Logic ports
~~~~~~~~~~~

The top of the logic is ``bq_logic`` (``rtl/bq_logic.sv``). Its pins are numbered 0 to 7 for DQ0
to DQ7, 8 for DQS_t and 9 for DQS_c, and a pin's field k sits at bits ``16k + 15`` to ``16k`` of
a word bus, ``8k + 7`` to ``8k`` of ``d8`` and ``4k + 3`` to ``4k`` of ``post_weight``.

.. list-table:: Ports of bq_logic
   :header-rows: 1
   :widths: 18 8 8 14 52

   * - Port
     - Dir
     - Width
     - Clock
     - Function
   * - ``clk_1g6``
     - in
     - 1
     - clock
     - 1.6 GHz clock (625 ps)
   * - ``rst_n``
     - in
     - 1
     - async
     - Reset, low active, released through two ``clk_1g6`` flops
   * - ``reg_addr``
     - in
     - 6
     - ``clk_word``
     - Register address
   * - ``reg_wdata``
     - in
     - 8
     - ``clk_word``
     - Register write data
   * - ``reg_write``
     - in
     - 1
     - ``clk_word``
     - Register write, one a word clock
   * - ``user_word``
     - in
     - 128
     - ``clk_word``
     - Words of DQ0 to DQ7
   * - ``check_word``
     - in
     - 128
     - ``clk_word``
     - Words for the PRBS7 checkers of DQ0 to DQ7 (a loopback, or the DRAM's read data)
   * - ``trim_sense``
     - in
     - 1
     - async
     - Op-amp sense from ``bq_bias``, synchronised inside
   * - ``zq_out``
     - in
     - 1
     - async
     - ZQ comparator decision from ``bq_zq``, synchronised inside
   * - ``reg_rdata``
     - out
     - 8
     - ``clk_word``
     - Register read data, one word clock after the address
   * - ``clk_word``
     - out
     - 1
     - clock
     - 800 MHz word clock, ``clk_1g6`` divided by two once for the whole lane
   * - ``d8``
     - out
     - 80
     - ``clk_1g6``
     - Bytes to the 8:4 muxes of the ten pins, low byte of each word first
   * - ``zq_code``
     - out
     - 6
     - ``clk_word``
     - Pull-up slice count n
   * - ``post_weight``
     - out
     - 40
     - ``clk_word``
     - Post-cursor weight w of each pin, clamped to floor(n/3), and 0 in read mode
   * - ``trim``
     - out
     - 6
     - ``clk_word``
     - Op-amp trim, bit 5 the sign (1 negative) and bits 4:0 the magnitude
   * - ``cal``
     - out
     - 1
     - ``clk_word``
     - Trim mode of the bias
   * - ``zq_clk``, ``zq_swap``, ``zq_half``
     - out
     - 1 each
     - ``clk_word``
     - ZQ comparator clock, its input swap, and the half-strength slice during the search
   * - ``rx_delay_code``
     - out
     - 6
     - ``clk_word``
     - Strobe delay code
   * - ``vref_code``
     - out
     - 6
     - ``clk_word``
     - VREF code
   * - ``read_mode``
     - out
     - 1
     - ``clk_word``
     - Read mode, in which every pin sends all ones at weight 0 and terminates
   * - ``ready``, ``fail``
     - out
     - 1 each
     - ``clk_word``
     - Bring-up done, or failed with a cause in the status register

Every output of ``bq_logic`` has a reset value. The word registers that feed the 2:1 stages have
none, because the 2:1 stages send their own reset bytes until the first word clock after reset
loads them.

The layout's constraints (``flow/bq_logic.sdc``) set the timing that your controller core must
meet at the ports. Budgets on ``clk_word`` count from the word clock's mean arrival at the
block's registers.

.. list-table:: Port timing of the laid-out logic
   :header-rows: 1
   :widths: 36 64

   * - Ports
     - Constraint
   * - ``reg_addr``, ``reg_wdata``, ``reg_write``, ``user_word``, ``check_word``
     - Input delay 400 ps at most and 30 ps at least after ``clk_word``
   * - ``reg_rdata``, ``ready``, ``fail``
     - Output delay 400 ps (setup of your flops) and -30 ps (hold)
   * - ``zq_code``, ``post_weight``, ``trim``, ``cal``, ``zq_*``, ``rx_delay_code``,
       ``vref_code``, ``read_mode``
     - Settled 400 ps before the next ``clk_word`` edge, no hold check, because every step waits
       word clocks before it uses them
   * - ``rst_n``, ``trim_sense``, ``zq_out``
     - Asynchronous, each reaching its synchroniser within 625 ps
   * - ``d8``
     - Output delays by bit group against ``clk_1g6`` (see Logic timing)
   * - All clocks
     - 10 ps of uncertainty and a 5% derate (early 0.95, late 1.05)

Registers
---------

Registers are written on ``reg_addr``, ``reg_wdata`` and ``reg_write``, one write a word clock.
Read data appears on ``reg_rdata`` one word clock after the address. An address that is not
listed reads 0.

.. list-table:: Register map (rtl/bq_ctrl.sv)
   :header-rows: 1
   :widths: 12 16 12 10 50

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - control
     - W, bit 1 R
     - 0x00
     - Bit 0 start (self-clearing), bit 1 prbs_enable, bit 2 check_clear (self-clearing)
   * - 0x01
     - status
     - R
     - 0x00
     - Bit 0 ready, bit 1 fail, bit 2 busy, bits 5:3 cause (0 none, 1 trim_range, 2 zq_window,
       3 trim_watchdog, 4 settle_watchdog, 5 zq_watchdog)
   * - 0x02
     - zq_code
     - R
     - 30
     - Bits 5:0 pull-up slice count n
   * - 0x03
     - trim
     - R
     - 0
     - Bit 5 sign (1 negative), bits 4:0 magnitude
   * - 0x04 to 0x0D
     - post_weight
     - R/W
     - 0
     - Bits 3:0 weight w of DQ0 to DQ7, DQS_t and DQS_c, read back clamped to floor(n/3)
   * - 0x0E
     - lock
     - R
     - 0x00
     - Bit k set while the checker of DQk is locked
   * - 0x0F
     - lock of the strobes
     - R
     - 0x00
     - Reads 0, because the strobes have no checker
   * - 0x10 to 0x1F
     - error_count
     - R
     - 0
     - Saturating 16-bit error count of DQk, low byte at 0x10 + 2k and high byte at 0x11 + 2k
   * - 0x20 to 0x23
     - error_count of the strobes
     - R
     - 0
     - Read 0
   * - 0x24
     - read_control
     - W, bit 1 R
     - 0x00
     - Bit 0 read_start (self-clearing), bit 1 read_mode
   * - 0x25
     - read_status
     - R
     - 0x00
     - Bit 0 done, bit 1 fail, bit 2 busy, bits 5:3 cause (0 none, 1 read_window,
       2 read_aborted, 3 read_not_ready, 4 read_timeout), bit 6 window_at_end
   * - 0x26
     - vref_start
     - R/W
     - 36
     - Bits 5:0 VREF code at which the delay sweep runs
   * - 0x27
     - min_run
     - R/W
     - 12
     - Bits 5:0 shortest run of passing delay codes that training accepts
   * - 0x28
     - rx_delay_code
     - R, W while training is idle
     - 32
     - Bits 5:0 strobe delay code
   * - 0x29
     - vref_code
     - R, W while training is idle
     - 36
     - Bits 5:0 VREF code
   * - 0x2A, 0x2B
     - window_first, window_last
     - R
     - 0
     - First and last delay code of the passing run that training took
   * - 0x2C, 0x2D
     - vref_low, vref_high
     - R
     - 0
     - VREF codes of the failing edges found below and above the start code

Every write to 0x00 loads prbs_enable from bit 1, and every write to 0x24 loads read_mode from
bit 1. To keep PRBS7 running while you clear the checkers, write 0x06 to control. To start read
training in read mode, write 0x03 to read_control. A write of 0x01 alone would end read mode.

The weight registers keep their values in read mode, and the ``post_weight`` outputs return to
them when read mode ends. A failed bring-up returns ``zq_code`` to 30 and ``trim`` to 0. A failed
read training returns only ``rx_delay_code`` and ``vref_code`` to their reset values, and leaves
the ZQ code, the trim and bring-up's status alone.

Bring-up
--------

Bring-up calibrates the bias and the drivers. Do the following in this order:

1. Apply VDD and VDDQ, run ``clk_1g6``, ``ck``, ``ckb`` and the eight phases, draw 10 µA from
   ``ibias`` and fit the 50 ohm ZQ resistor.
2. Hold ``rst_n`` low, then release it. The logic releases its own reset two ``clk_1g6`` cycles
   later, and ``clk_word`` starts.
3. Write 0x01 to control (0x00). Bring-up runs its three steps on the word clock.
4. Poll status (0x01) until ready or fail is set. On a failure the cause field names the step.
5. Write the post-cursor weight of each pin for your channel mode into 0x04 to 0x0D (see Writes
   and reads).
6. To check the link, write 0x06 to control, so that every DQ sends PRBS7, and read the lock
   (0x0E) and error counts (0x10 onwards) of the words that return on ``check_word``.

The ZQ code and trim hold the impedance within 45 to 55 ohm only near the die temperature and
supplies at which bring-up ran, and a code found at one end of the temperature range fails that
limit at the other, so run bring-up again after the temperature or the supplies have moved. No
run of this project holds a code across conditions: the zq bench calibrates and measures at the
same corner.

The three steps are these.

Trim
   ``cal`` is raised, which turns the op-amp's inverting input onto VDDQ/2, holds the VPD pass
   device off and discharges the decoupling. The logic finds the 6-bit sign-magnitude trim code
   by successive approximation on ``trim_sense``, waiting 64 word clocks a step. ``cal`` stays
   high for 480 word clocks whatever the search took, because VPD must discharge below its
   target before the loop restarts. The step fails with trim_range only when ``sense`` has not
   changed sign at the end code.
Settle
   ``cal`` falls and the loop brings VPD up from below. The logic waits 512 word clocks, at
   least twice the slowest VPD start-up that the bias bench measures.
ZQ
   The logic runs a 6-bit search of the slice count against the ZQ resistor, waiting 8 word
   clocks a step for the ZQ pin to settle before it clocks the comparator. One half-strength
   slice in the leg makes the search round to the nearest code. A second search follows with the
   comparator's inputs swapped. The code is the rounded mean of the two, which cancels the
   comparator's offset. A code outside 22 to 40 fails with zq_window. The window comes from the
   model's ZQ leg at ff and ss (``rtl/bq_zq_window.svh``), and in the logic bench 25 ohm, 100 ohm
   and an open ZQ pin fail this way at tt, ss and ff. The code sets the pull-up, and the
   pull-down follows through VPD.

Each step has its own watchdog, and a step that overruns fails with its own cause. The lengths
are in ``rtl/bq_timing.svh``. The times below are in word clocks of 1.25 ns. The ZQ time is the
total less the trim and settle steps.

.. list-table:: Bring-up time (logic on the model, CI run of 833504e)
   :header-rows: 1
   :widths: 30 16 16 38

   * - Step
     - Word clocks
     - ns
     - Watchdog (word clocks)
   * - Trim, ``cal`` high
     - 480
     - 600
     - 448 for the search
   * - Settle
     - 512
     - 640
     - 576
   * - ZQ, two searches of 6 steps
     - 168
     - 210
     - 256
   * - Bring-up at tt, ss and ff
     - 1160
     - 1450
     -

.. figure:: training_tt.png

   Bring-up on the model's comparators at tt (logic on the model, from ``make plots`` on 833504e).

The PRBS7 generator uses x^7 + x^6 + 1, 16 bits a word, first bit in bit 0, and sends the same
word on all eight DQs. A checker locks only on a non-zero seed followed by 32 clean bits, counts
errors only while locked, and relocks after a word with four or more errors. check_clear and read
training clear the counts.

Read training
-------------

Read training finds the strobe delay and VREF codes of the receiver. It is a step of its own,
started by a register write once bring-up is ready, and it is not part of bring-up's time. Do the
following:

1. Complete bring-up (ready set).
2. Have the DRAM send PRBS7 (x^7 + x^6 + 1) on every DQ, and feed the deserialised slicer words
   of DQ0 to DQ7 to ``check_word``.
3. If you need other values, write vref_start (0x26) and min_run (0x27).
4. Write 0x03 to read_control (0x24), which sets read_mode and starts training. In read mode
   every pin sends all ones at weight 0, and its n pull-up slices then terminate the pad at
   50 ohm to VDDQ.
5. Poll read_status (0x25) until done or fail is set, then read the codes (0x28, 0x29) and the
   run taken (0x2A to 0x2D).
6. Keep read mode set while you read. Write 0x00 to read_control before you write again.

Training holds VREF at the start code and sweeps the strobe delay through all 64 codes. Each code
is held for 4 word clocks of data path latency, then the eight checkers are cleared, given 3 words
to lock and 16 words to count. A code passes only when every checker is locked with no error,
because a code with errors every few dozen bits never locks. The delay is set to the centre of the
longest run of passing codes that reaches neither code 0 nor code 63, the lower of two equal runs.
A run cut by a range end is taken only when no other run is as long as min_run, and
window_at_end then reads 1. At that delay, VREF steps down and then up from the start code, each
one-code step waiting 18 word clocks (one VREF time constant at ss) and each jump 90, and is set
halfway between the first failing codes on either side. An edge that is not found is taken at
the range end.

The latency of 4 word clocks covers your read data path from a code change to the first word on
``check_word`` that the new code decided. A longer path needs ``READ_LATENCY_CLOCKS`` raised in
``rtl/bq_timing.svh``.

Because the delay range spans more than one UI at every corner, there are two passing windows,
and the rising-edge slicers may take a bit one UI later at one corner than at another. Your read
deserialiser's word alignment must absorb it.

.. list-table:: Read training causes
   :header-rows: 1
   :widths: 20 8 72

   * - Cause
     - Code
     - When
   * - read_window
     - 1
     - No run of passing delay codes is as long as min_run, or the start code fails at the chosen
       delay
   * - read_aborted
     - 2
     - A bring-up start arrives during training, and bring-up then runs as usual
   * - read_not_ready
     - 3
     - Training is started while bring-up is not ready
   * - read_timeout
     - 4
     - Training runs past 6144 word clocks (7.68 µs)

A training that completes takes this many word clocks::

   1848 + 38 × (vref_high - vref_low - 1)

The count is added up from the waits in ``rtl/bq_timing.svh`` and the states of ``bq_ctrl``. The
sweep takes 1622 (a jump of 90 and a count of 20 at the first delay code, then 63 codes of 24).
The choice of delay, the start code, the jump above the start code, the choice of VREF and the
final jump take 1, 24, 110, 1 and 90, and every further VREF code takes 38. The count gives every
completed training of the logic bench and the read bench in the CI run of 833504e.

.. list-table:: Read training time (logic on the read model, CI run of 833504e)
   :header-rows: 1
   :widths: 28 24 24 24

   * - Channel
     - tt
     - ss
     - ff
   * - 8 dB, read bench (word clocks, µs)
     - 2760, 3.45
     - 2760, 3.45
     - 2646, 3.31
   * - 3 dB, logic bench (word clocks, µs)
     - 3444, 4.31
     - 3406, 4.26
     - 3330, 4.16
   * - 3 dB, read bench of make package-channel on 833504e (word clocks, µs)
     - 3368, 4.21
     - 3406, 4.26
     - 3406, 4.26

Training takes longer on the 3 dB channel, because the taller eye puts the VREF edges further
apart (16 and 59 at tt, against 24 and 49 on the 8 dB channel). The stretch limit of the
specification is 4096 word clocks.

.. figure:: read_training_ss.png

   Read training at ss, delay sweep and VREF search (logic on the read model, from
   ``make plots`` on 833504e).

Writes and reads
----------------

How the figures are made
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this section names its source and its run. The figures of the CI run of 833504e
come from the ``signoff run`` of that commit in a clean clone, which ended SIGNOFF PASS with 44 of
44 items met and 4 of 4 planted faults caught. Three sources are used.

Schematic
   Transistor netlists with estimated wire loads of 0.15 fF on every local net, the stated pad
   loads, and the stated ideal resistors and capacitors.
Model
   Peak distortion analysis with double edge responses, built from the rising and falling step
   responses of the same corner's transistor pin, which lets unequal edges show. Margins are
   estimates at 1e-12 (Q = 7.03). From each side they subtract 7.03 times the slicer noise, 5 mV
   of VREF error and 3 mV of slicer offset, and they read the timing margin from the 1e-12
   contour at VREF ± 8 mV.
Routed layout
   The logic only.

The lane testbench holds one DQ and the strobe pair complete on transistors, the shared bias, the
other seven DQs as one pin's predriver and slice groups at seven times the count on the DQ's data,
three channels and a DRAM fixture with a strobe receiver and two slicers. It runs PRBS7 from the
logic's generator at the ZQ, trim and weight codes that the logic found on the model of the same
corner, simulates 345 UI and compares the 256 bits that follow the first settled one.

The read testbench holds one DQ and the strobe pair. Its DRAM transmitter is a fixture built from
the lane's own 4:1 muxes, predrivers and slices. The read eye therefore carries the same
equalisation as the write eye, and no claim is made for a DRAM's driver. The testbench also holds
the channels, the lane's terminating pins, the amplifiers, the strobe delay line, the strobe clock
buffer loaded by all sixteen slicers, the DQ's two slicers and the VREF generator, at the codes
that read training found on the read model. Because a read switches no bias loop, its VPD rails
are stated ideal sources at the bias's operating point. It simulates 298 UI and compares 256
bits.

A PRBS7 run gives the count of bits it compared, and proves no low error rate. Only the model's
margins speak to a rate, and they are estimates.

Post-cursor weights
~~~~~~~~~~~~~~~~~~~

The model picks the post-cursor weight of each channel mode by margin at each corner. The weight
moves w of the n enabled slices onto the post tap, and the ideal de-emphasis is
20·log10(n/(n - 2w)). On reads the lane's own weights are 0, and the weight that counts is the
DRAM transmitter's, which the read model chooses for the fixture.

.. list-table:: Codes and weights at each corner
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - ZQ code n, trim code (CI run of 833504e)
     - 30, 0
     - 40, 0
     - 23, 0
     - logic on the model
   * - Write weight, 8 dB (CI run of 833504e)
     - 6
     - 8
     - 4
     - model
   * - Write weight, 3 dB (CI run of 833504e)
     - 3
     - 5
     - 2
     - model
   * - Largest weight the logic allows, floor(n/3) (CI run of 833504e)
     - 10
     - 13
     - 7
     - logic on the model
   * - DRAM read weight, 8 dB (CI run of 833504e)
     - 6
     - 8
     - 4
     - read model
   * - DRAM read weight, 3 dB (make package-channel on 833504e)
     - 2
     - 3
     - 2
     - read model

Writes on the 8 dB channel
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Writes, 8 dB board channel (CI run of 833504e)
   :header-rows: 1
   :widths: 36 12 12 12 16 12

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - PRBS7 errors, bits compared
     - 0, 256
     - 0, 256
     - 0, 256
     - 0, 254 or more
     - schematic, lane
   * - Far-end eye height at the DRAM pin (mV)
     - 147.5
     - 137.8
     - 152.5
     - 60 or more at ss
     - schematic, lane
   * - Far-end eye width at the DRAM pin (UI)
     - 0.835
     - 0.788
     - 0.865
     - 0.50 or more at ss
     - schematic, lane
   * - Model's pattern eye on the same bits (mV, UI)
     - 149.7, 0.872
     - 141.3, 0.864
     - 152.6, 0.855
     -
     - model
   * - Model against lane, height and width (%)
     - 1.4, 4.5
     - 2.6, 9.7
     - 0.1, 1.1
     - 20 or less
     - model and schematic
   * - VPD ripple in the lane (mV)
     - 1.04
     - 1.69
     - 1.01
     - 5 or less
     - schematic, lane
   * - Maximum time step (ps)
     - 2
     - 2
     - 1.5
     -
     - lane

.. figure:: eye_ss.png

   Far-end write eye at the DRAM pin on the 8 dB channel at ss (schematic, lane, from
   ``make plots`` on 833504e).

Writes on the 3 dB channel
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make package-channel`` runs the lane and the read bench on the package channel at tt, ss and
ff, at the codes that the logic finds on the model of that channel. The lane's figures are these.

.. list-table:: Writes, 3 dB package channel (make package-channel on 833504e)
   :header-rows: 1
   :widths: 36 12 12 12 16 12

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Codes: ZQ n, trim, 3 dB weight
     - 30, 0, 3
     - 40, 0, 5
     - 23, 0, 2
     -
     - logic on the model
   * - PRBS7 errors, bits compared
     - 0, 256
     - 0, 256
     - 0, 256
     - 0, 254 or more
     - schematic, lane
   * - Far-end eye height at the DRAM pin (mV)
     - 230.2
     - 209.5
     - 247.7
     -
     - schematic, lane
   * - Far-end eye width at the DRAM pin (UI)
     - 0.889
     - 0.848
     - 0.909
     -
     - schematic, lane
   * - Model against lane, height and width (%)
     - 1.3, 3.7
     - 1.3, 3.2
     - 2.2, 1.1
     - 20 or less
     - model and schematic
   * - Energy per bit of one DQ (pJ)
     - 0.250
     - 0.230
     - 0.276
     -
     - schematic, lane

Write margins
~~~~~~~~~~~~~

The margins are estimates from the model. They assume the slicer noise that the slicer's
transistor noise bench measures at each corner, 0.5 ps rms of random jitter, and 5 ps of
deterministic jitter and skew, or the measured spread of the 4:1 mux's four windows where that is
larger.

.. list-table:: Write margins at 1e-12 (model, CI run of 833504e)
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Margin, 8 dB (mV, UI)
     - 46.1, 0.248
     - 38.9, 0.204
     - 47.3, 0.260
     - 20, 0.15 or more
   * - Margin, 3 dB (mV, UI)
     - 81.6, 0.353
     - 71.0, 0.307
     - 89.9, 0.361
     - 20, 0.15 or more
   * - Worst-case eye, 8 dB (mV, UI)
     - 131.7, 0.666
     - 122.8, 0.618
     - 132.5, 0.673
     -
   * - Worst-case eye, 3 dB (mV, UI)
     - 213.7, 0.876
     - 192.7, 0.824
     - 231.0, 0.877
     -
   * - Rise and fall at the DRAM pin, 8 dB, 20 to 80% (ps)
     - 134.0, 135.3
     - 133.9, 135.8
     - 134.0, 135.0
     -
   * - Rise and fall at the DRAM pin, 3 dB, 20 to 80% (ps)
     - 38.0, 38.9
     - 38.3, 39.6
     - 37.9, 38.6
     -
   * - Slicer noise, measured (mV rms)
     - 1.54
     - 1.90
     - 1.52
     -
   * - Random jitter (ps rms)
     - 0.5
     - 0.5
     - 0.5
     -
   * - Mux window spread (ps), deterministic jitter used (ps)
     - 6.24, 6.24
     - 9.44, 9.44
     - 4.84, 5.00
     -

The thinnest margin is the 8 dB timing margin at ss, 0.204 UI against 0.15.

.. figure:: write_scan_8db_ss.png

   Write margin scan and bathtubs on the 8 dB channel at ss (model, from ``make plots`` on 833504e).

.. figure:: write_scan_3db_ss.png

   Write margin scan and bathtubs on the 3 dB channel at ss (model, from ``make plots`` on 833504e).

Reads on the 8 dB channel
~~~~~~~~~~~~~~~~~~~~~~~~~

The read eye is measured at the lane's pad and VREF at the VREF generator's output. The figures at
the read model's own codes come from the same transistor run, with each slicer's sampling instant
moved by the delay table's difference between the two delay codes and VREF by the VREF table's.

.. list-table:: Reads, 8 dB board channel (CI run of 833504e)
   :header-rows: 1
   :widths: 36 12 12 12 16 12

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Trained strobe delay and VREF codes
     - 30, 36
     - 50, 37
     - 46, 36
     -
     - logic on the read model
   * - Read model's own codes
     - 30, 36
     - 11, 37
     - 48, 36
     -
     - read model
   * - Passing run taken, VREF edges
     - 13 to 47, 24 and 49
     - 38 to 62, 25 and 50
     - 29 to 63 (at the end), 25 and 47
     -
     - logic on the read model
   * - PRBS7 errors, bits compared
     - 0, 256
     - 0, 256
     - 0, 256
     - 0, 254 or more
     - schematic, read
   * - Eye height at the pad (mV)
     - 141.2
     - 130.8
     - 146.7
     - 60 or more at ss
     - schematic, read
   * - Eye width at the pad (UI)
     - 0.838
     - 0.774
     - 0.855
     - 0.50 or more at ss
     - schematic, read
   * - Sampling instant from the eye's centre, trained codes (UI)
     - 0.061
     - 0.077
     - 0.031
     - 0.1 or less
     - schematic, read
   * - VREF from the eye's middle, trained codes (% of height)
     - 0.64
     - 1.50
     - 1.26
     - 10 or less
     - schematic, read
   * - The same two at the read model's codes (UI, %)
     - 0.061, 0.64
     - 0.057, 1.12
     - 0.065, 1.09
     -
     - schematic, read
   * - VREF (V), drift through the compare window (mV)
     - 0.5299, 0.15
     - 0.5082, 0.14
     - 0.5563, 0.21
     -
     - schematic, read

At ss the read model's own centre, delay code 11, lies in the earlier of the two passing windows,
and training takes the later one (38 to 62), about one UI later. At ff both windows at the start
code reach a range end, so training takes the run cut by code 63.

.. figure:: read_eye_ss.png

   Read eye at the lane's pad on the 8 dB channel at ss (schematic, read bench, from
   ``make plots`` on 833504e).

Reads on the 3 dB channel
~~~~~~~~~~~~~~~~~~~~~~~~~

These are the read bench's figures from ``make package-channel``.

.. list-table:: Reads, 3 dB package channel (make package-channel on 833504e)
   :header-rows: 1
   :widths: 36 12 12 12 16 12

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Trained strobe delay and VREF codes
     - 29, 37
     - 49, 38
     - 44, 37
     -
     - logic on the read model
   * - Passing run taken, VREF edges
     - 10 to 49, 17 and 58
     - 35 to 63 (at the end), 17 and 59
     - 25 to 63 (at the end), 16 and 58
     -
     - logic on the read model
   * - Read training time (word clocks)
     - 3368
     - 3406
     - 3406
     - 4096 or less (stretch)
     - logic on the read model
   * - PRBS7 errors, bits compared
     - 0, 256
     - 0, 256
     - 0, 256
     - 0, 254 or more
     - schematic, read
   * - Eye height at the pad (mV)
     - 226.7
     - 213.7
     - 240.7
     -
     - schematic, read
   * - Eye width at the pad (UI)
     - 0.869
     - 0.828
     - 0.881
     -
     - schematic, read
   * - Sampling instant from the eye's centre, trained codes (UI)
     - 0.008
     - 0.015
     - 0.031
     - 0.1 or less
     - schematic, read
   * - VREF from the eye's middle, trained codes (% of height)
     - 0.47
     - 1.66
     - 0.51
     - 10 or less
     - schematic, read
   * - Energy per bit of one DQ (pJ)
     - 0.290
     - 0.259
     - 0.329
     -
     - schematic, read

At ss and ff both passing runs at the start code reach a range end on this channel, so training
takes the run cut by code 63 and sets window_at_end. The logic bench of the CI run of 833504e
trains on the read model's committed 3 dB tables (``bench/logic/read_tables``, written by
``make read-tables``) and lands 0.004, 0.017 and 0.077 UI from the model's centre at tt, ss and ff
(logic on the read model).

Read margins
~~~~~~~~~~~~

The read model estimates the read margins at 1e-12 in the same way as the write margins, with the
stated 1.0 mV rms of slicer noise, 0.5 ps rms of random jitter and 5 ps of deterministic jitter.
It does not use the slicer noise that the noise bench measures (1.52 to 1.90 mV rms over the
corners), and its margins are therefore larger than margins with the measured noise would be.

.. list-table:: Read margins at 1e-12 (read model)
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Margin, 8 dB (mV, UI)
     - 48.6, 0.269
     - 43.8, 0.258
     - 49.3, 0.274
     - CI run of 833504e
   * - Worst-case eye, 8 dB (mV, UI)
     - 127.3, 0.692
     - 117.7, 0.671
     - 128.6, 0.702
     - CI run of 833504e
   * - Margin, 3 dB (mV, UI)
     - 92.3, 0.361
     - 86.2, 0.350
     - 99.3, 0.354
     - make package-channel on 833504e
   * - Worst-case eye, 3 dB (mV, UI)
     - 214.7, 0.876
     - 202.5, 0.854
     - 228.6, 0.861
     - make package-channel on 833504e

.. figure:: read_scan_8db_ss.png

   Read margin scan and bathtub on the 8 dB channel at ss, with the read model's own codes
   marked (read model, from ``make plots`` on 833504e).

.. figure:: read_scan_3db_ss.png

   Read margin scan and bathtub on the 3 dB channel at ss, with the read model's own codes
   marked (read model, from ``make plots`` on 833504e).

Energy
~~~~~~

The write energy is that of one DQ on the 8 dB channel, with its termination current and a tenth
of the replica and op-amp, measured on the lane's own supply sources. The muxes and predrivers
include the pin's clock buffers.

.. list-table:: Energy per bit of a write, one DQ (schematic, lane, CI run of 833504e)
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Part (pJ/bit)
     - tt
     - ss
     - ff
     - Limit
   * - Termination
     - 0.184
     - 0.166
     - 0.204
     -
   * - Driver, from its own VDDQ
     - 0.034
     - 0.030
     - 0.036
     -
   * - Muxes, predrivers and clock buffers
     - 0.034
     - 0.035
     - 0.037
     -
   * - VPD current, counted at VDD
     - 0.005
     - 0.005
     - 0.004
     -
   * - A tenth of the bias
     - 0.006
     - 0.003
     - 0.008
     -
   * - Total
     - 0.263
     - 0.239
     - 0.290
     - 0.8 or less at tt

The read energy is measured on the read bench for one DQ on the 8 dB channel.

.. list-table:: Energy per bit of a read, one DQ, 8 dB channel (schematic, read bench, CI run of 833504e)
   :header-rows: 1
   :widths: 22 12 12 12 42

   * - Part (pJ/bit)
     - tt
     - ss
     - ff
     - Counted
   * - Termination
     - 0.187
     - 0.170
     - 0.206
     - The DQ pin's pull-ups from VDDQ
   * - Amplifier
     - 0.040
     - 0.032
     - 0.050
     - The DQ's input amplifier
   * - Slicers
     - 0.0023
     - 0.0020
     - 0.0029
     - The DQ's two slicers
   * - Strobe clocks
     - 0.060
     - 0.055
     - 0.069
     - An eighth of the strobe pins' termination, the strobe amplifier, the delay line and the clock buffers
   * - VREF generator
     - 0.0060
     - 0.0045
     - 0.0082
     - An eighth of the generator
   * - Total
     - 0.296
     - 0.263
     - 0.336
     - One DQ a bit read

The amplifiers and slicers of the other seven DQs, which load the strobe clocks in the same
testbench, draw 0.043, 0.035 and 0.053 pJ a bit a pin at tt, ss and ff, the same as the DQ's
own amplifier and slicers. The DRAM's transmitter is the DRAM's and is not counted.

Impedance and de-emphasis
~~~~~~~~~~~~~~~~~~~~~~~~~

The zq bench runs the logic on the model's comparators and then the driver's DC operating point at
the code found. The deemph bench drives 50 ohm at the calibrated code and sweeps the weight.

.. list-table:: Impedance after calibration (schematic, zq, CI run of 833504e)
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Pull-up, pull-down (ohm)
     - 50.10, 50.07
     - 49.72, 49.55
     - 49.93, 49.98
     - 45 to 55
   * - Real-valued count for 50 ohm, code found
     - 30.06, 30
     - 39.78, 40
     - 22.97, 23
     - 22 to 40
   * - ZQ comparator offset, smallest input resolved (mV)
     - -0.057, 0.062
     - -0.055, 0.061
     - -0.058, 0.062
     -

.. list-table:: De-emphasis at n = 40, ss (schematic, deemph, CI run of 833504e)
   :header-rows: 1
   :widths: 14 18 18 14 18 18

   * - Weight
     - Measured (dB)
     - Ideal (dB)
     - Weight
     - Measured (dB)
     - Ideal (dB)
   * - 0
     - 0.000
     - 0.000
     - 7
     - 3.478
     - 3.742
   * - 1
     - 0.404
     - 0.446
     - 8
     - 4.141
     - 4.437
   * - 2
     - 0.833
     - 0.915
     - 9
     - 4.867
     - 5.193
   * - 3
     - 1.290
     - 1.412
     - 10
     - 5.668
     - 6.021
   * - 4
     - 1.779
     - 1.938
     - 11
     - 6.557
     - 6.936
   * - 5
     - 2.303
     - 2.499
     - 12
     - 7.557
     - 7.959
   * - 6
     - 2.867
     - 3.098
     - 13
     - 8.696
     - 9.119

Weights 14 and 15 are clamped to 13 at n = 40. At weight 0 the de-emphasis is 0.0004 dB, 6 dB is
first passed at weight 11, the largest is 8.70 dB, and the largest step is 0.89 dB up to weight 11
and 1.14 dB over every weight (12 to 13). The specification's limits at ss are 0.1 dB or less at
weight 0, 6 dB or more, and steps of 2 dB or less.

Mismatch and offsets
~~~~~~~~~~~~~~~~~~~~

The mismatch bench draws the threshold of every device of the replica, op-amp, ZQ comparator, one
driver's slice groups and the eight DQ amplifiers as N(0, σ) with σ = 26 mV / sqrt(nfin × m), for
fixed seeds 1 to 20 at tt. It runs the trim search in ngspice, the ZQ loop with that seed's
comparator offset, and measures the pull-up and pull-down at VDDQ/2.

.. list-table:: Mismatch over 20 seeds at tt (schematic, mismatch, CI run of 833504e)
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - Pull-up to pull-down mismatch, worst, after trim (%)
     - 1.14
     - 6 or less
   * - The same before trim (%)
     - 4.79
     - 6 or less (stretch)
   * - Worst pull-up and pull-down (ohm)
     - 48.44, 48.02
     -
   * - Op-amp offset over the seeds (mV), trim codes found
     - -8.56 to +9.80, -9 to +9
     -
   * - DQ amplifier offset, worst of 160 (mV)
     - 4.46
     -
   * - VREF error left by one VREF for eight DQs, half the spread of a seed's offsets, worst
       (mV, % of the 127.3 mV read eye)
     - 2.99, 2.35
     -

A comparator offset of several mV moves some seeds one ZQ code up, which sets the worst
impedance. The bias bench and the read bench compute the offset sigma of the op-amp and of the
receiver amplifier from the stated per-device mismatch.

.. list-table:: Offset sigma and trim (schematic, CI run of 833504e)
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Op-amp offset sigma (mV)
     - 4.87
     - 4.93
     - 4.84
     -
   * - Trim step, range (mV)
     - 1.17, 35.1
     - 1.35, 40.0
     - 0.97, 29.1
     -
   * - Trim range over the offset sigma
     - 7.2
     - 8.1
     - 6.0
     - 4 or more
   * - Receiver amplifier offset sigma (mV)
     - 1.37
     - 1.37
     - 1.37
     - 1.5 or less

Bias
~~~~

.. list-table:: Bias (schematic, bias, CI run of 833504e)
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - VPD (V)
     - 0.480
     - 0.453
     - 0.496
     - 0.40 to 0.58
   * - Headroom VDD - VPD (mV)
     - 219.6
     - 212.4
     - 239.3
     - 150 or more
   * - Op-amp gain at its operating point (dB)
     - 46.9
     - 43.8
     - 46.4
     - 40 or more
   * - Loop phase margin (°)
     - 80.0
     - 81.5
     - 80.8
     - 60 or more
   * - VPD sag, ten pins from static to toggling (mV)
     - 1.89
     - 2.15
     - 1.94
     - 5 or less
   * - VPD discharge with ``cal`` held 600 ns, start-up after it (ns)
     - 174, 224
     - 247, 265
     - 129, 162
     - discharge under 600
   * - Twice the start-up (word clocks)
     - 360
     - 425
     - 260
     - 512 or less

Read receiver blocks
~~~~~~~~~~~~~~~~~~~~

The read bench checks each receiver block on its own testbench at every corner before the
transient. The VREF time constant comes from the read model's settling run of the VREF
generator.

.. list-table:: Receiver blocks (schematic, read, CI run of 833504e)
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Amplifier gain, lowest over the common-mode range
     - 2.89
     - 1.77
     - 3.99
     - 1 or more
   * - Amplifier bandwidth into two slicers (GHz)
     - 25.6
     - 32.0
     - 21.5
     -
   * - Amplifier offset sigma (mV)
     - 1.37
     - 1.37
     - 1.37
     - 1.5 or less
   * - Slicer clock-to-q at 1 mV, alone and behind the amplifier (ps)
     - 24.0, 22.7
     - 32.6, 31.7
     - 18.2, 16.7
     - 40 or less
   * - Strobe delay, largest step (ps)
     - 1.99
     - 2.40
     - 1.76
     - 2.5 or less
   * - Strobe delay, range from code 0 to 63 (ps)
     - 99.8
     - 124.5
     - 83.5
     - 79.7 or more
   * - VREF at code 0 and 63 (of VDDQ)
     - 0.500, 0.950
     - 0.500, 0.949
     - 0.500, 0.950
     - 0.50, 0.95 within half a step
   * - VREF largest step (mV)
     - 5.00
     - 4.84
     - 5.25
     -
   * - VREF one-code time constant (ns)
     - 17.7
     - 23.0
     - 13.3
     -
   * - VREF ripple in the read bench, peak to peak (mV)
     - 0.24
     - 0.21
     - 0.34
     -

The delay range must cover the spread of the clock buffers' delay from ss to ff and half a UI,
which is 79.7 ps. The VREF code k sits at 0.50 + 0.45 k / 63 of VDDQ. The start code 36 is
therefore 0.757 of VDDQ, where the read eye's middle lies at every corner.

Doubled wire loads
~~~~~~~~~~~~~~~~~~

No analog block is drawn, so the wire loads are estimates. ``make wires`` on e7996d9 ran the
model, the lane and the read bench at tt, ss and ff at the normal loads and again with every wire
load doubled. Every run finished, and no figure missed a limit of the specification. These are
the largest moves (the Doubled wire loads page has every figure).

.. list-table:: Doubled wire loads (make wires on e7996d9)
   :header-rows: 1
   :widths: 44 10 14 14 18

   * - Figure
     - Corner
     - Normal
     - Doubled
     - Source
   * - Write margin, 8 dB (UI)
     - ss
     - 0.204
     - 0.165
     - model
   * - Write margin, 8 dB (mV)
     - tt
     - 46.1
     - 41.6
     - model
   * - Write margin, 3 dB (UI)
     - ss
     - 0.307
     - 0.262
     - model
   * - Deterministic jitter (ps)
     - ss
     - 9.45
     - 15.11
     - model
   * - Write eye, 8 dB (mV, UI)
     - ss
     - 137.8, 0.788
     - 124.6, 0.725
     - schematic, lane
   * - Model against lane, height and width (%)
     - ss
     - 2.6, 9.7
     - 8.3, 11.7
     - model and schematic
   * - Energy per bit of one DQ (pJ)
     - ss
     - 0.2387
     - 0.2463
     - schematic, lane
   * - Read eye at the pad (mV, UI)
     - ss
     - 130.8, 0.774
     - 115.0, 0.708
     - schematic, read
   * - Trained VREF from the eye's middle (%)
     - ff
     - 1.26
     - 3.77
     - schematic, read
   * - Trained sampling instant from the eye's centre (UI)
     - ff
     - 0.031
     - 0.059
     - schematic, read
   * - Strobe delay largest step (ps), range (ps)
     - ss
     - 2.405, 124.5
     - 2.363, 133.9
     - schematic, read model

The write and read PRBS7 runs stayed error-free over 256 bits at every corner at both loads. The
model's weights moved by one at three places (8 dB and 3 dB at tt, 3 dB at ff), and the ZQ and
trim codes did not move. The 8 dB timing margin at ss falls most, because the 4:1 mux's window
spread, which sets the deterministic jitter there, grows from 9.45 to 15.11 ps.

Crossed corners
---------------

The three locked corners pair each process with one end of the supply, temperature and resistor
ranges (tt at 0.700 V and 25 °C, ss at 0.665 V, 125 °C and rspread 1.2, ff at 0.735 V, -40 °C
and rspread 0.8). ``make crossed`` on e7996d9 ran the shortest bench of each block, the receiver's
own benches and the read bench at four other pairings (schematic). All 52 runs met every check
and row.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 16 12 16 16 12 28

   * - Crossing
     - Models
     - VDD = VDDQ
     - Temperature
     - rspread
     - ZQ code (logic on the model)
   * - ``ss_cold``
     - ss
     - 0.665 V
     - -40 °C
     - 1.2
     - 35
   * - ``ff_hot_low``
     - ff
     - 0.665 V
     - 125 °C
     - 0.8
     - 26
   * - ``ff_rslow``
     - ff
     - 0.735 V
     - -40 °C
     - 1.2
     - 31
   * - ``ss_rfast``
     - ss
     - 0.665 V
     - 125 °C
     - 0.8
     - 32

.. list-table:: Worst figure of each block over the crossings (schematic, make crossed on e7996d9)
   :header-rows: 1
   :widths: 18 46 16 20

   * - Block
     - Worst figure
     - Crossing
     - Limit
   * - Serialiser
     - 0 errors in 141 or 142 bits, window setup margin 56.5 ps
     - ``ss_rfast``
     - above 0 ps
   * - 4:1 mux, predriver and slice
     - Eye at the DRAM pin 121.9 mV and 0.730 UI, 0 errors in 87 bits, fall over rise 0.852
     - ``ss_rfast``
     - 60 mV, 0.50 UI
   * - 4:1 mux windows
     - Spread 9.43 ps
     - ``ss_rfast``
     -
   * - ZQ comparator
     - Slowest decision 105 ps, offset -0.054 to -0.059 mV
     - ``ss_rfast``
     -
   * - ZQ loop
     - Pull-up 49.49 ohm and pull-down 49.26 ohm (lowest), 50.73 and 50.79 ohm (highest)
     - ``ff_hot_low``, ``ss_cold``
     - 45 to 55 ohm
   * - De-emphasis
     - 7.94 dB at the top, largest step 1.30 dB, counted up to the first weight past 6 dB
     -
     - 6 dB or more, 2 dB or less
   * - Bias
     - Gain 41.4 dB, sag 3.38 mV and trim range 5.3 σ at ``ff_hot_low``, phase margin 72.3°
       and headroom 187.0 mV at ``ss_cold``, settle 450 word clocks at ``ss_rfast``
     - as named
     - 40 dB, 5 mV, 4 σ, 60°, 150 mV, 512 word clocks
   * - Amplifier
     - Lowest gain 1.24 (inputs at 0.665 V)
     - ``ff_hot_low``
     - 1 or more
   * - Slicer
     - Clock-to-q 32.6 ps at 1 mV
     - ``ss_rfast``
     - 40 ps or less
   * - Strobe delay
     - Largest step 2.40 ps, and shortest range 83.5 ps at ``ff_rslow``
     - ``ss_rfast``
     - 2.5 ps, 79.7 ps
   * - VREF generator
     - Largest step 5.25 mV and ripple 1.30 mV at ``ff_rslow``, time constant 23.9 ns at
       ``ss_cold``
     - as named
     - 5.5 mV, 2 mV
   * - Read bench
     - 0 errors in 256 bits, eye 126.2 mV and 0.718 UI, sampling 0.081 UI and VREF 6.58% from
       the centre
     - ``ss_rfast``
     - 60 mV, 0.50 UI, 0.1 UI, 10%
   * - Read training
     - 2722 word clocks
     - ``ff_hot_low``
     - 4096 (stretch)

The model and the lane were run by hand at ``ss_cold`` only (Crossed corners, section Model and
lane at ss_cold). The lane compared 258 bits with no error and gave a far-end eye of 137.7 mV and
0.816 UI and 0.235 pJ/bit (schematic). With the
slicer noise measured there, 2.47 mV rms, the model's margins are 34.36 mV and 0.209 UI on the
8 dB channel and 65.26 mV and 0.332 UI on the 3 dB channel (model, 2161b45). The lane and the
model at the other three crossings, and the mismatch and doubled-load runs at the crossings, were
not run. The Crossed corners page has every figure.

Logic timing
------------

The logic is laid out by the stock OpenROAD flow for ASAP7 (``flow/``). It is synthesised at the
WC corner, and placement, clock tree and routing repair its timing at the slow and fast corners.
Each corner is timed alone with extracted wires and a 5% derate.

.. list-table:: Routed timing of bq_logic (routed layout, CI run of 833504e)
   :header-rows: 1
   :widths: 40 18 42

   * - Figure
     - Value
     - Limit
   * - Router violations
     - 0
     - 0
   * - Derate as the timer applies it (%)
     - 5.0
     - 5 or more
   * - Word clock and 2:1 stage periods (ns)
     - 1.250, 0.625
     - 1.25, 0.625 or less
   * - Worst setup and hold slack at slow (ps)
     - 35.0, 25.6
     - 0 or more
   * - Worst setup and hold slack at fast (ps)
     - 255.3, 10.2
     - 0 or more

The worst setup path at slow ends in a PRBS7 checker's error count (``clk_word``), and the worst
hold path at slow at the register that takes ``check_word``. At fast the worst setup is on a byte
of ``d8`` (``clk_1g6``) and the worst hold on ``reg_rdata``.

The bytes leave the logic towards the transistor 8:4 muxes, which take them on ``ck`` and the
quarter-rate phases rather than on the next rising edge of ``clk_1g6``. Each bit group is therefore
timed as an output against ``clk_1g6``, with delays from the 8:4 mux's input timing at ss and ff
(``make mux-timing`` at 61fa835, schematic).

.. list-table:: Output timing of the bytes d8 (flow/bq_logic.sdc)
   :header-rows: 1
   :widths: 20 24 20 36

   * - Bits of each byte
     - Taken by
     - Output delay, max and min (ps)
     - Latest change that the mux still sends
   * - 4 to 7
     - latches closing on the rising edge of ``ck``
     - 18, -3
     - 17.9 ps before the next rising edge of ``ck``
   * - 1 to 3
     - p180
     - 196, 175
     - 429.7 ps after the launching edge
   * - 0
     - p270
     - 120, 97
     - 505.6 ps after the launching edge

Limits not met
--------------

Every limit of the specification is met in the CI run of 833504e, and so is every limit that the
project adds (the bias, the VPD ripple in the lane and the DRAM fixture's match). None is out of
reach. The stretch rows are printed and gate nothing. Their figures in that run are these.

.. list-table:: Stretch rows (CI run of 833504e)
   :header-rows: 1
   :widths: 50 30 20

   * - Row
     - Figure
     - Limit
   * - Pull-up to pull-down mismatch before trim (schematic)
     - 4.79%
     - 6% or less
   * - Calibration and trim time (logic on the model)
     - 1160 word clocks at tt, ss and ff
     - 4096 or less
   * - Read training time (logic on the read model)
     - 2646 to 2760 word clocks
     - 4096 or less
   * - Slicer noise assumed by the model (measured on the schematic)
     - 1.52 to 1.90 mV rms
     - none
   * - Random jitter assumed by the model
     - 0.5 ps rms
     - none
   * - Deterministic jitter assumed by the model
     - 5.0 to 9.44 ps
     - none
   * - VPD start-up after ``cal`` falls (schematic)
     - 162 to 265 ns
     - none

No limit of the specification applies to the 3 dB channel on transistors. Its figures are those
of ``make package-channel`` above.
