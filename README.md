# bulrush-dq

bulrush-dq is the PHY of a DRAM controller's byte lane, its write-path transmitter and read-path
receiver: one GDDR6-style byte lane of eight single-ended DQ pins and a differential strobe
(DQS_t, DQS_c) at 12.8 Gb/s a pin, on the ASAP7 low-threshold models at VDD = VDDQ = 0.7 V ±5%
from -40 to 125 °C. It drives DRAM on the package over a 3 dB channel or DRAM on the board over
an 8 dB channel. Each pin is a segmented SST driver of 48 slices with a main and a post-cursor
tap, fed by an RTL 2:1 stage, a transistor 8:4 flip-flop mux and two quarter-rate 4:1 NAND muxes.
One replica bias, shared by all ten pins, sets the supply of every pull-down predriver (VPD) so
that each pull-down tracks its pull-up. The bring-up logic trims the bias op-amp's offset, finds
the ZQ code against the external 50 ohm resistor, holds a post-cursor weight for each pin and
sends and checks PRBS7. It is laid out by the kit's stock OpenROAD flow and timed at the slow and
fast corners. For reads the pins hold their calibrated pull-ups on as a 50 ohm termination, a
differential amplifier compares each DQ pad with a shared VREF, and the strobe pair, sent
edge-aligned by the DRAM, is amplified the same way, delayed by a 6-bit delay line to the bit
centre and buffered into the clocks of the sixteen StrongARM slicers. Read training in the logic
finds the strobe delay and VREF codes.

```
word[15:0] 800 MHz   d8[7:0] 1.6 GHz      q[3:0] 3.2 Gb/s             dm, dp 12.8 Gb/s
 ──► bq_ser16to8 ──► bq_ser8to4 ──┬► bq_mux4to1 main (pa pb pc pd) ──► bq_predrv x48 ──► bq_slice x48 ──► pad
  bq_logic (RTL) ▲                └► bq_mux4to1 post (pb pc pd pa) ──┘  PU on VDD, PD on VPD           200 fF
  bq_ctrl: trim, ZQ, weights, PRBS7, read training                                                      │
  bq_wordclk: one divider, clk_word out                                                 8 dB or 3 dB channel
 shared bias: bq_replica ── mid ──► bq_opamp (trim, cal, sense) ──► bq_vpdreg ──► VPD, C_dec 4 nF     ▼
                                                                                 DRAM pin 250 fF, 50 ohm to VDDQ
```

```
 read path, one DQ and the strobe pair (the DRAM end is a fixture: the lane's own 4:1 muxes, predrivers and slices)
 DQ pad ── bq_dq_term (n pull-ups on, 200 fF) ──► bq_rx_amp ──► outp, outn ──► bq_slicer on ck (rising), bq_slicer on ckb (falling)
 VREF ◄── bq_vref (64 codes, 0.50 to 0.95 VDDQ, 50 pF) ──┘ inn                         ▲
 DQS_t, DQS_c pads ──► bq_rx_amp ──► bq_rx_dly (64 codes) ──► bq_rx_clk ──► ck, ckb to all sixteen slicers
```

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), is the user guide. It gives the pins and
ports, the register map, bring-up and read training, both channel modes for writes and reads,
energy, impedance, de-emphasis, mismatch, the crossed corners, doubled wire loads and the logic's
routed timing, each figure with its source and run.

## Results

Every figure below comes from the `signoff run signoff/bulrush.toml` that `.ci/run` started on
commit 833504e in a clean clone with an empty HOME on 8 unshared cores, unless it names another
run. That run ended SIGNOFF PASS after 24 min 13 s, with 44 of 44 specification items met and 4 of
4 planted faults caught. The analog figures are from the schematic (transistor netlists with
estimated wire loads of 0.15 fF a net), and the logic's from its routed layout. Margins are model
estimates at 1e-12 from the edge responses of the same corner's transistors. They assume the
slicer noise that the slicer's transistor noise bench measures at that corner (1.54, 1.90 and
1.52 mV rms at tt, ss and ff), 0.5 ps rms of random jitter, and 5 ps of deterministic jitter or
the measured spread of the 4:1 mux's windows where that is larger (6.2, 9.4 and 5.0 ps). The lane
and the read bench run PRBS7 on transistors at the codes that the logic found on the model of
their corner and compare 256 bits after the first settled one, which proves no low error rate.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Codes from the logic: ZQ n, trim, 8 dB weight | 30, 0, 6 | 40, 0, 8 | 23, 0, 4 | | logic on the model |
| Writes, 8 dB: PRBS7 errors in bits compared | 0 in 256 | 0 in 256 | 0 in 256 | 0, 254 bits or more | schematic, lane |
| Writes, 8 dB: far-end eye height (mV) and width (UI) | 147.5, 0.835 | 137.8, 0.788 | 152.5, 0.865 | 60, 0.50 or more at ss | schematic, lane |
| Writes: model against lane, eye height and width (%) | 1.4, 4.5 | 2.6, 9.7 | 0.1, 1.1 | 20 or less | model and schematic |
| Writes: margin, 8 dB channel (mV, UI) | 46.1, 0.248 | 38.9, 0.204 | 47.3, 0.260 | 20, 0.15 or more | model |
| Writes: margin, 3 dB channel (mV, UI) | 81.6, 0.353 | 71.0, 0.307 | 89.9, 0.361 | 20, 0.15 or more | model |
| Writes: energy per bit of one DQ (pJ) | 0.263 | 0.239 | 0.290 | 0.8 or less at tt | schematic, lane |
| Pull-up and pull-down after calibration (ohm) | 50.1, 50.1 | 49.7, 49.5 | 49.9, 50.0 | 45 to 55 | schematic, zq |
| Pull-up to pull-down mismatch, 20 seeds, trimmed and untrimmed (%) | 1.14, 4.79 | | | 6 or less (untrimmed: stretch) | schematic, mismatch |
| De-emphasis at weight 0, largest, largest step (dB) | | 0.0004, 8.70, 0.89 up to 6 dB and 1.14 over every weight | | 0.1 or less, 6 or more, 2 or less | schematic, deemph |
| Bring-up time (word clocks) | 1160 | 1160 | 1160 | 4096 or less (stretch) | logic on the model |
| Reads, 8 dB: trained strobe delay and VREF codes | 30, 36 | 50, 37 | 46, 36 | | logic on the read model |
| Reads, 8 dB: PRBS7 errors in bits compared | 0 in 256 | 0 in 256 | 0 in 256 | 0, 254 bits or more | schematic, read |
| Reads, 8 dB: eye height (mV) and width (UI) at the pad | 141.2, 0.838 | 130.8, 0.774 | 146.7, 0.855 | 60, 0.50 or more at ss | schematic, read |
| Reads: sampling instant (UI) and VREF (%) from the eye's centre | 0.061, 0.64 | 0.077, 1.50 | 0.031, 1.26 | 0.1, 10 or less | schematic, read |
| Reads: training time (word clocks) | 2760 | 2760 | 2646 | 4096 or less (stretch) | logic on the read model |
| Reads: energy per bit of one DQ (pJ) | 0.296 | 0.263 | 0.336 | | schematic, read |
| Bias: headroom (mV), op-amp gain (dB), phase margin (deg) | 220, 46.9, 80.0 | 212, 43.8, 81.5 | 239, 46.4, 80.8 | 150, 40, 60 or more | schematic, bias |
| Bias: VPD sag (mV), twice the start-up (word clocks), ripple in the lane (mV) | 1.89, 360, 1.04 | 2.15, 425, 1.69 | 1.94, 260, 1.01 | 5, 512, 5 or less | schematic, bias and lane |
| Logic: worst setup and hold slack at slow and at fast (ps) | 35.0, 25.6 and 255.3, 10.2 | | | 0 or more | routed layout, flow |

On the 3 dB package channel the lane and the read bench ran once at each corner at the codes
that the logic found on the model of that channel (`make package-channel` on 833504e, schematic,
`doc/package_channel.rst`). Writes compared 256 bits with no error at tt, ss and ff, with far-end
eyes of 230.2, 209.5 and 247.7 mV and 0.889, 0.848 and 0.909 UI, and the model within 2.2% in
height and 3.7% in width. Reads compared 256 bits with no error, with eyes at the pad of 226.7,
213.7 and 240.7 mV and 0.869, 0.828 and 0.881 UI, the trained sampling instant 0.008 to 0.031 UI
and VREF 0.47 to 1.66% from the eye's centre.

The read energy of one DQ counts its termination, its amplifier, its two slicers and an eighth of
the strobe path (the strobe pins' terminations, the strobe amplifier, the delay line and the
slicer clock buffers) and of the VREF generator. The ss timing margin on the 8 dB channel, 0.204 UI
against 0.15, is the thinnest model figure, and at doubled wire loads it falls to 0.165 UI
(`make wires` on e7996d9, `doc/wire_loads.rst`). The four crossed corners of process, supply and
temperature are in `doc/corners.rst` (`make crossed` on e7996d9), and every design failure met
on the way, with its fix, is in `doc/failures.rst`.

The plots in `doc/` come from `make -j4 plots` in a clean clone of 833504e, each named in its
caption, and the datasheet shows them.

The release run, `signoff run signoff/bulrush.toml --release` on 0715500 in a clean clone with an
empty HOME, took 22 min 42 s, gave every figure of the CI run above again, and ended with this last
line:

```
SIGNOFF PASS bulrush: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

`.ci/run` on 833504e took 24 min 13 s, within the 30-minute aim, and 8,735 CPU-s of the machine's
8 cores (146 CPU-minutes, 6.0 cores busy on average, 5.2 CPU-s of steal). Its phases were 23 s of
set-up, 136 s of unit tests (1085 passed), 1154 s of specification benches and 138 s of faults.
The longest benches were the flow (910 s), the read bench (626 to 740 s, transient 1.62, 1.38 and
1.72 CPU-s a UI over 298 UI at tt, ss and ff, read model 278 to 313 CPU-s) and the lane (581 to
731 s, transient 1.10, 1.05 and 1.47 CPU-s a UI over 345 UI). Every time-out in
`signoff/bulrush.toml` is at least four times the bench's time in this run. CPU figures compare
only within one run, because the machine's speed varies: the same lane transient cost 0.88, 0.82
and 1.16 CPU-s a UI in the clean-clone run of 8443f1f.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: the leaf blocks (`bq_*.sp`, the ZQ comparator `bq_zqcmp.sp` and the receiver's `bq_rx_amp.sp`, `bq_rx_dly.sp`, `bq_rx_clk.sp`, `bq_slicer.sp` and `bq_vref.sp` among them) and the parents `bq_dq_drv.sp` (4:1 muxes to pad), `bq_dq_tx.sp`, `bq_dq_term.sp` (a pin terminating in read mode), `bq_bias.sp` and `bq_zq.sp` (ZQ leg and comparator) |
| `spice/dram/` | The DRAM end, a test fixture: strobe receiver, `dram_end.sp` (which instances the IP's slicer) and the read transmitter `dram_tx.sp` |
| `rtl/` | The logic in SystemVerilog: `bq_logic`, the controller `bq_ctrl`, PRBS7, the word clock and the 2:1 stage, with the timing and the ZQ window |
| `flow/` | The logic's layout: `run.sh` runs the stock OpenROAD flow with `config.mk`, the constraints `bq_logic.sdc`, two hooks around the clock tree, the constraints check before placement and the routed timing of each corner |
| `channel/` | `make.py` and the two channel ladders it writes |
| `bench/` | Plain ngspice decks of the lane, the model and the block benches, the 8:4 mux's input timing, the lane's clock and word source, the reset test, the read bench with its start deck, and the cocotb bench (`bench/logic/`) with the read model's error tables that it trains on (`bench/logic/read_tables/`, written by `make read-tables`) |
| `bulrush/` | The scripts that run the decks and measure: lane, model (DC tables, ZQ comparator, slicer noise, peak distortion analysis), bias, zq, deemph, mismatch, pin edges, bring-up on the model, logic bench, reset test, the flow bench, the 8:4 mux's input timing, the read bench and read model, the receiver blocks' benches (`rx_amp`, `slicer`, `rx_delay`, `vref`, judged together by `receiver`), crossed corners, doubled wire loads and the 3 dB package channel on transistors (`package_channel`), with the deck helpers they share (`decks.py`) and the progress follower of `make lane` (`follow.py`) |
| `tests/` | Unit tests, with the inputs they need in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet, the design review, design failures, the 3 dB package channel on transistors, crossed corners, doubled wire loads and the datasheet's plots |
| `signoff/` | The sign-off configuration, the locked limits and the open items |

## Quick start

You need the tools of the `chip` machine image (ngspice 45 with the OSDI BSIM-CMG model, Icarus
Verilog, the ASAP7 kit in `$PDK_ROOT`, OpenROAD, Yosys and the OpenROAD flow scripts in
`$FLOW_HOME`) and `signoff`, the project's sign-off command. Both
commands below make a Python environment in `.venv` first.

```
make lane     # the model, then the whole transistor lane at its codes, at the typical corner
make check    # unit tests, the open items, then signoff run on signoff/bulrush.toml
```

`make lane` runs `signoff sim` on the lane bench and shows the bench's progress while it runs:
the model's steps, then the simulated time of the transient every 30 seconds. It ends with the
lane's figures and rows, and exits 0 when the rows hold and with `signoff sim`'s status when they
don't. From a fresh clone of 99799e4 with an empty HOME, on 8 cores of which another run used two, it
took 13 minutes, the Python environment included, and the transient cost 1.84 CPU-s a UI.

`make lane CORNER=ss` runs another corner. For margins only, `make model` runs the model at one
corner in about 2 minutes. `make bias`, `make zq`, `make deemph`, `make mismatch`, `make logic`,
`make reset`, `make flow` and `make read` run one bench alone, `make read-model` runs the read model with its margin scan, `make read-tables` writes the read model's error tables of both channels at tt, ss and ff into `bench/logic/read_tables` for the logic bench (about 11 minutes on three cores), and `make receiver` runs the four receiver blocks' benches at one corner; the flow needs the OpenROAD flow scripts in
`$FLOW_HOME` and takes about 28 minutes on two cores. `make mux-timing` finds the 8:4 mux's input
timing at ss (`CORNER=ff` for fast, about 25 minutes a corner), from which the constraints take
the output delays of the bytes. Three longer runs stay outside CI and record their results in
`doc/`: `make wires` runs the model, the lane and the read bench at normal and doubled wire loads
at tt, ss and ff (`doc/wire_loads.rst`), and `make crossed` runs each block's shortest bench, the
receiver blocks' own benches and the read bench at its trained codes at the four crossed corners
(`doc/corners.rst`). `make package-channel` runs the lane and the read bench on the 3 dB package
channel at tt, ss and ff, judges their figures against the specification's limits and writes
`doc/package_channel.rst`. `make -j4 plots` runs the write model, the read bench and the lane at ss
and the bring-up on the model at tt side by side, and writes the datasheet's plots into `doc/`.

## Sign-off

`signoff` is a tool the project needs and does not provide. `make check` ends with
`signoff run signoff/bulrush.toml`, whose last line is its verdict. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list. `signoff` judges only its own items, and the project lists its own open items in
`signoff/pending` beside them. That list is empty, so no row of the specification stands open
and none is out of reach. A release is cut with
`PATH=$PWD/.venv/bin:$PATH signoff run signoff/bulrush.toml --release`, which allows nothing open.
