# bulrush-dq

bulrush-dq is the PHY of a DRAM controller's byte lane, its write-path transmitter and read-path
receiver: one GDDR6-style byte lane of eight
single-ended DQ pins and a differential strobe (DQS_t, DQS_c) at 12.8 Gb/s a pin, on the ASAP7
low-threshold models at VDD = VDDQ = 0.7 V ±5% from -40 to 125 °C. Each pin is a segmented SST
driver of 48 slices with a main and a post-cursor tap, fed by an RTL 2:1 stage, a transistor 8:4
flip-flop mux and two quarter-rate 4:1 NAND muxes. One replica bias, shared by all ten pins,
sets the supply of every pull-down predriver (VPD) so that each pull-down tracks its pull-up.
The bring-up logic trims the bias op-amp's offset, finds the ZQ code against the external 50 ohm
resistor, holds a post-cursor weight for each pin and sends and checks PRBS7. It is laid out by
the kit's stock OpenROAD flow and timed at the slow and fast corners. For reads the pins hold
their calibrated pull-ups on as a 50 ohm termination, a differential amplifier compares each DQ
pad with a shared VREF, and the strobe pair, sent edge-aligned by the DRAM, is amplified the same
way, delayed by a 6-bit delay line of 63 switched load units to the bit centre and buffered
into the clocks of the sixteen StrongARM slicers.

```
word[15:0] 800 MHz   d8[7:0] 1.6 GHz      q[3:0] 3.2 Gb/s             dm, dp 12.8 Gb/s
 ──► bq_ser16to8 ──► bq_ser8to4 ──┬► bq_mux4to1 main (pa pb pc pd) ──► bq_predrv x48 ──► bq_slice x48 ──► pad
  bq_logic (RTL) ▲                └► bq_mux4to1 post (pb pc pd pa) ──┘  PU on VDD, PD on VPD           200 fF
  bq_ctrl: trim, ZQ, weights, PRBS7                                                                     │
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

## Results

Every figure below comes from the `signoff run signoff/bulrush.toml` that `.ci/run` started on
commit e7996d9 in a clean clone with an empty HOME on 8 unshared cores, unless a figure names
another run. That run ended SIGNOFF PASS after 21 min 55 s: 44 of 44 specification items met and
4 of 4 planted faults caught. `signoff` judges only its own items, so the project's open items in
`signoff/pending` (below) still stand. All figures of the lane and the read path are from the
schematic (transistor netlists with estimated wire loads of 0.15 fF a net), except margins, which
are model estimates at 1e-12 from the edge responses of the same corner's transistors, with the
slicer noise measured on its transistor noise bench at that corner, 0.5 ps rms of random jitter
and 5 ps of deterministic jitter and skew, or the measured spread of the 4:1 mux's windows where
that is larger. The logic's figures are from its routed layout. No analog figure comes from a
layout. The lane runs PRBS7 on the 8 dB channel at the ZQ code, trim code and 8 dB post-cursor
weight that the logic found on the model of that corner. It simulates 345 UI with a maximum step of
2 ps at tt and ss and 1.5 ps at ff, and compares the 256 bits that follow the first settled one.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Codes from the logic: ZQ n, trim, 8 dB weight | 30, 0, 6 | 40, 0, 8 | 23, 0, 4 | | model, logic |
| PRBS7 errors | 0 | 0 | 0 | 0 | schematic, lane |
| Bits compared after settling | 256 | 256 | 256 | 254 or more | schematic, lane |
| Far-end eye height (mV) | 147.5 | 137.8 | 152.5 | 60 or more at ss | schematic, lane |
| Far-end eye width (UI) | 0.835 | 0.788 | 0.865 | 0.50 or more at ss | schematic, lane |
| Energy per bit of one DQ (pJ) | 0.263 | 0.239 | 0.290 | 0.8 or less at tt | schematic, lane |
| VPD ripple in the lane (mV) | 1.04 | 1.69 | 1.01 | 5 or less | schematic, lane |
| Model against lane, eye height (%) | 1.4 | 2.6 | 0.1 | 20 or less | model and schematic, lane |
| Model against lane, eye width (%) | 4.5 | 9.7 | 1.1 | 20 or less | model and schematic, lane |
| Lane cost (CPU-s a UI, 8 cores shared) | 0.97 | 0.92 | 1.24 | | lane |
| Margin, 8 dB channel (mV, UI) | 46.1, 0.248 | 38.9, 0.204 | 47.3, 0.260 | 20, 0.15 or more | model |
| Margin, 3 dB channel (mV, UI) | 81.6, 0.353 | 71.0, 0.307 | 89.9, 0.361 | 20, 0.15 or more | model |
| Post-cursor weight, 8 dB and 3 dB | 6, 3 | 8, 5 | 4, 2 | | model |
| Slicer noise used (mV rms), measured | 1.54 | 1.90 | 1.52 | | schematic, slicer noise bench in model |
| Deterministic jitter used (ps) | 6.2 | 9.4 | 5.0 | | model (mux spread, or 5) |
| Bring-up time (word clocks) | 1160 | 1160 | 1160 | 4096 or less (stretch) | logic on the model |
| Pull-up and pull-down after calibration (ohm) | 50.1, 50.1 | 49.7, 49.5 | 49.9, 50.0 | 45 to 55 | schematic, zq |
| ZQ comparator offset, smallest input (mV) | -0.057, 0.062 | -0.055, 0.061 | -0.058, 0.062 | | schematic, zq |
| De-emphasis at weight 0, largest, largest step (dB) | | 0.0004, 8.70, 0.89 | | 0.1 or less, 6 or more, 2 or less at ss | schematic, deemph |
| Pull-up to pull-down mismatch, 20 seeds, trimmed and untrimmed (%) | 1.14, 4.79 | | | 6 or less (untrimmed: stretch) | schematic, mismatch |
| Worst pull-up and pull-down over the seeds (ohm) | 48.4, 48.0 | | | | schematic, mismatch |
| VPD (V) | 0.480 | 0.453 | 0.496 | 0.40 to 0.58 | schematic, bias |
| Headroom VDD - VPD (mV) | 220 | 212 | 239 | 150 or more | schematic, bias |
| Op-amp gain at its operating point (dB) | 46.9 | 43.8 | 46.4 | 40 or more | schematic, bias |
| Bias loop phase margin (deg) | 80.0 | 81.5 | 80.8 | 60 or more | schematic, bias |
| VPD sag, static to toggling (mV) | 1.89 | 2.15 | 1.94 | 5 or less | schematic, bias |
| VPD discharge in cal, start-up after it (ns) | 174, 224 | 247, 265 | 129, 162 | cal 600 | schematic, bias |
| Twice the start-up, in word clocks | 360 | 425 | 260 | 512 or less | schematic, bias |
| Op-amp trim step, range (mV) | 1.17, 35.1 | 1.35, 40.0 | 0.97, 29.1 | | schematic, bias |
| Op-amp offset sigma (mV), range over sigma | 4.87, 7.2 | 4.93, 8.1 | 4.84, 6.0 | 4 or more | schematic, bias |

The ss timing margin on the 8 dB channel, 0.204 UI against 0.15, is the thinnest model figure.
Before the slicer was resized it was 0.153 UI. At doubled wire loads it falls to 0.165 UI, because
the 4:1 mux's window spread grows from 9.4 to 15.1 ps, and the read bench there stays error-free
with a 115.0 mV and 0.708 UI eye (`make wires` on e7996d9, model and schematic,
`doc/wire_loads.rst`). The
op-amp's first stage carries a 50 kohm resistor across its load (Rfirst), which holds the bias
loop's phase margin at the cold crossing and costs the op-amp about 5 dB of gain, and the source of
each clear trim bit is tied to VDD so that it cannot float (`doc/failures.rst`). The VPD ripple in
the lane rose to 1.0 to 1.7 mV with Rfirst and stays within its 5 mV. The slicer noise is measured
at each corner by a transient run of the slicer with seeded noise sources and a swept input
(`bench/slicer_noise.sp`). The logic bench passed all 47 of its cases, 31 of bring-up and 16 of read
training, on the model's comparators and the read model's error tables of 743c2be at tt, ss and ff
(`failures` 0, `zq_out_of_range_flagged` 1), and the reset test found no unknown output of
`bq_logic`. PRBS7 rows count the bits simulated, so they prove no low error rate, and the margins
are estimates. The 8 dB margins rest on the model's treatment of the channel's slow tail, which
`doc/failures.rst` describes together with the transistor run that supports it.

The read bench runs the read model at its corner, the logic's read training on the model's 8 dB
error table (Icarus), and then the read path on transistors at the strobe delay and VREF codes that
the training found. Like the lane, it compares the 256 bits that follow the first settled one, here
in 298 UI with a maximum step of 1.5 ps. The eye is measured at the lane's pad and VREF at the VREF
generator's output. The errors at the read model's own codes are taken from the same transistor run,
with each slicer's sampling instant moved by the strobe delay table's difference between the two
codes and VREF by the VREF table's.

| Read figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Codes: ZQ n, trim, read weight | 30, 0, 6 | 40, 0, 8 | 23, 0, 4 | | read model, logic |
| Trained strobe delay and VREF codes | 30, 36 | 50, 37 | 46, 36 | | logic on the read model |
| Read model's own codes at its eye centre | 30, 36 | 11, 37 | 48, 36 | | read model |
| Run of passing delay codes taken, VREF edges | 13 to 47, 24 and 49 | 38 to 62, 25 and 50 | 29 to 63 (at code 63), 25 and 47 | | logic on the read model |
| Read training time (word clocks) | 2760 | 2760 | 2646 | 4096 or less (stretch) | logic on the read model |
| PRBS7 errors, bits compared | 0, 256 | 0, 256 | 0, 256 | 0, 254 or more | schematic, read |
| Eye height at the pad (mV) | 141.2 | 130.8 | 146.7 | 60 or more at ss | schematic, read |
| Eye width at the pad (UI) | 0.838 | 0.774 | 0.855 | 0.50 or more at ss | schematic, read |
| Sampling instant from the eye's centre, trained codes (UI) | 0.061 | 0.077 | 0.031 | 0.1 or less | schematic, read |
| VREF from the eye's middle, trained codes (% of height) | 0.64 | 1.50 | 1.26 | 10 or less | schematic, read |
| The same at the read model's codes (UI, %) | 0.061, 0.64 | 0.057, 1.12 | 0.065, 1.09 | | schematic, read |
| VREF (V), drift through the compare window (mV) | 0.5299, 0.15 | 0.5082, 0.14 | 0.5563, 0.21 | | schematic, read |
| Read margin, 8 dB channel (mV, UI) | 48.6, 0.269 | 43.8, 0.258 | 49.3, 0.274 | | model, read model |
| Read transient cost (CPU-s a UI, 8 cores shared) | 1.27 | 1.13 | 1.31 | | read |

The delay range spans more than one UI, so the passing delay codes form two runs at every corner. At
ff both runs at the VREF start code reach a range end (0 to 9 and 29 to 63 in the read model), so
training takes the run cut by code 63. At ss the read model's own centre, code 11, lies in the
earlier run, and training takes the later run (38 to 62), which reaches neither end, about one UI
later. On the read model's tables of the 3 dB channel the training lands 0.004, 0.017 and 0.077 UI
from the model's centre at tt, ss and ff, and takes up to 3444 word clocks at tt, because its VREF
search covers about 43 codes (logic bench, same run). The mismatch bench draws the eight DQ
amplifiers of each of its 20 seeds at tt: the worst amplifier offset is 4.46 mV, and the worst VREF
error that training leaves with one VREF for eight pins, half the spread of a seed's offsets, is
2.99 mV, 2.3% of the read model's 127.3 mV PDA eye at tt (schematic, mismatch).

The receiver blocks are judged by the read bench at every corner on their own benches and on the
read model's tables, with these figures.

| Block figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Amplifier gain, lowest over its common-mode range, and bandwidth into two slicers (GHz) | 2.89, 25.6 | 1.77, 32.0 | 3.99, 21.5 | gain 1 or more |
| Amplifier input offset sigma (mV) | 1.37 | 1.37 | 1.37 | 1.5 or less |
| Slicer clock-to-q at 1 mV (ps) | 24.0 | 32.6 | 18.2 | 40 or less |
| Strobe delay: largest step, range (ps) | 1.99, 99.8 | 2.40, 124.5 | 1.76, 83.5 | 2.5 or less, 79.7 or more |
| VREF generator: code 0 and 63 (of VDDQ), largest step (mV) | 0.500, 0.950, 5.00 | 0.500, 0.949, 4.84 | 0.500, 0.950, 5.25 | 0.50, 0.95 |
| VREF time constant of a one-code step (ns) | 17.7 | 23.0 | 13.3 | |

The VREF time constants come from the read model's own run of the VREF generator's settling deck in
the read bench. The VREF ripple with sixteen amplifier inputs switching in phase is 1.10, 0.89 and
1.32 mV at tt, ss and ff on the VREF generator's own bench (`make receiver`, `build/vref` after
b74f0dc), within 2 mV.

The logic's layout comes from the stock OpenROAD flow on ASAP7 (`flow/`), timed with extracted
wires and a 5% derate at each corner loaded alone. The worst setup path at slow lies in a PRBS7
checker's error count, which read training did not change.

| Figure of the logic, routed layout | Value | Limit |
|---|---|---|
| Router violations | 0 | 0 |
| Derate as the timer applies it (%) | 5.0 | 5 or more |
| Word clock and 2:1 stage periods (ns) | 1.250, 0.625 | 1.25, 0.625 or less |
| Worst setup and hold slack at slow (ps) | 35.0, 25.6 | 0 or more |
| Worst setup and hold slack at fast (ps) | 255.3, 10.2 | 0 or more |

The bytes into the 8:4 muxes are timed by bit group, with output delays from the mux's input
timing at ss and ff (`make mux-timing`, schematic, 61fa835): bits 4 to 7 by the rising edge of ck
less 18 ps and not before 3 ps after it, bits 1 to 3 by 429 ps and bit 0 by 505 ps after the edge
that launched them.

At typical the energy of one DQ splits into 0.184 pJ of termination, 0.034 pJ from the
driver's own VDDQ, 0.034 pJ of muxes, predrivers and the pin's clock buffers, 0.005 pJ of VPD
current counted at VDD and 0.006 pJ for a tenth of the bias.

`.ci/run` on e7996d9 took 21 min 55 s, within the 30-minute aim, and about 129 CPU-minutes of
the machine's 8 cores (7,761 CPU-s, 5.9 cores busy on average, 4.9 CPU-s of steal). The phase
times that it prints at its end are 22 s of set-up, 119 s of unit tests (1008 passed), a
specification phase of 1035 s and 138 s of faults. The benches of the specification phase took
these times.

| Bench | Wall time at tt, ss, ff (s) | CPU |
|---|---|---|
| lane | 528, 509, 636 | transient 0.97, 0.92, 1.24 CPU-s a UI |
| read | 607, 534, 593 | transient 1.27, 1.13, 1.31 CPU-s a UI, read model 277, 253, 284 CPU-s |
| flow | 818 | 1305 CPU-s |
| model | 300, 273, 283 | 178, 171, 191 CPU-s |
| bias | 319, 183, 180 | decks 174, 139, 174 CPU-s |
| mismatch | 238 at tt | 385 CPU-s |
| logic | 112 | |
| zq | 81, 65, 81 | 70, 53, 75 CPU-s |
| deemph | 105 at ss | |

The flow started 217 s into the specification phase, after the logic bench, and finished last. Every
time-out in `signoff/bulrush.toml` is at least twice the bench's time in this run. CPU figures
compare only within one run, because the machine's speed varies. The lane cost 1.52, 1.42 and 1.61
CPU-s a UI at tt, ss and ff in the run of 1386142 and 0.97, 0.92 and 1.24 here, while its Newton
iterations a UI fell by 19 to 20% at tt and ss and hardly at all at ff, so fewer iterations account
for only part of the change.

The plots come from `make plots` in a clean clone of 6c2ab01, and each names its run in a caption:
the eye from the lane at typical (schematic, 146.3 mV and 0.837 UI, 0 errors in 258 bits), the
worst-case eyes from the model (8 dB 38.1 mV and 0.211 UI, 3 dB 73.4 mV and 0.339 UI) and the
bring-up trace from the logic on the model (ZQ code 30, trim 0, 1160 word clocks).

![Far-end eye at typical](doc/eye_tt.png)

![Worst-case eye of the model, 8 dB channel, typical](doc/margin_8db.png)

![Worst-case eye of the model, 3 dB channel, typical](doc/margin_3db.png)

The channels are the project's own scikit-rf models (`channel/make.py`), 3.0 dB and 8.0 dB at
6.4 GHz. No compliance with a standard is claimed.

![Channel loss](doc/channel_loss.png)

The open rows and parts are listed in `signoff/pending`, each with its reason.

## Bring-up

A write of the start bit (register 0x00, bit 0) starts bring-up on the word clock. The trim step
holds `cal` high for 480 word clocks and searches the op-amp's trim code on its `sense` output.
The settle step then waits 512 word clocks while VPD starts up from below. The ZQ step runs two
6-bit searches against the 50 ohm resistor, the second with the comparator's inputs swapped, and
takes their rounded mean. A code outside 22 to 40 (`rtl/bq_zq_window.svh`, written by
`make window` from the model at ff and ss) fails with cause `zq_window`. The status register
(0x01) then shows ready or fail with its cause. Write the post-cursor weight of each pin into
0x04 to 0x0D; it reads back clamped to floor(n/3). Set `prbs_enable` to send PRBS7 on the DQs,
and read each checker's lock (0x0E) and error count (0x10 onwards).

![Bring-up on the model at typical](doc/training_tt.png)

## Read training

Read training finds the strobe delay and VREF codes of the receiver. Start it once bring-up is
ready and the DRAM sends PRBS7 on every DQ. Set `read_mode` first (0x24, bit 1), so that every
pin sends all ones at weight 0 and its calibrated pull-up slices terminate the pad at 50 ohm,
then write `read_start` (0x24, bit 0).

Training holds VREF at the start code (0x26, reset 36, 0.757 of VDDQ) and sweeps the strobe
delay through all 64 codes. Each code is held for 4 word clocks of latency, then the eight
checkers are cleared, lock within 3 words and count for 16. A code passes only when every checker
is locked with no error, because a code with errors every few dozen bits never locks. The delay
is set to the centre of the longest run of passing codes that reaches neither code 0 nor code 63,
the lower of two equal runs. A run cut by a range end is taken only when no other run is as long
as the minimum run (0x27, reset 12). VREF is then stepped down and up from the start code at that
delay, each one-code step waiting 18 word clocks (one VREF time constant at ss) and each jump 90,
and set halfway between the first failing codes on either side. An edge not found is taken at the
range end.

Training has its own status and failure path. A failure returns only the strobe delay and VREF
codes to their reset values (32 and 36) and leaves the ZQ code, the trim and bring-up's status
alone.

| Cause | Code | When |
|---|---|---|
| `read_window` | 1 | no run of passing delay codes is as long as the minimum run, or the start code fails at the chosen delay |
| `read_aborted` | 2 | a bring-up start arrives during training; bring-up then runs as usual |
| `read_not_ready` | 3 | training is started while bring-up is not ready |
| `read_timeout` | 4 | training runs past 6144 word clocks |

The delay range spans more than one UI, so there are two passing windows at every corner, and the
rising-edge slicers may take a bit one UI later at one corner than at another. The read
deserialiser's word alignment, which is not part of this receiver, absorbs that. `window_first`,
`window_last` and `window_at_end` report the run taken.

## Registers

Registers are written one a word clock on `reg_addr`, `reg_wdata` and `reg_write`, and read data
appears on `reg_rdata` one word clock after the address.

| Register | Address | Access | Fields |
|---|---|---|---|
| control | 0x00 | write, bit 1 read back | bit 0 start (self-clearing), bit 1 prbs_enable, bit 2 check_clear (self-clearing) |
| status | 0x01 | read | bit 0 ready, bit 1 fail, bit 2 busy, bits 5:3 cause (0 none, 1 trim_range, 2 zq_window, 3 trim_watchdog, 4 settle_watchdog, 5 zq_watchdog) |
| zq_code | 0x02 | read | pull-up slice count n |
| trim | 0x03 | read | op-amp trim, bit 5 sign, bits 4:0 magnitude |
| post_weight | 0x04 to 0x0D | read and write | weight w of DQ0 to DQ7, DQS_t and DQS_c, read back clamped to floor(n/3) |
| lock | 0x0E, 0x0F | read | checker lock, one bit a DQ (0x0F reads 0) |
| error_count | 0x10 to 0x23 | read | low and high byte of each pin's saturating count (the strobes read 0) |
| read_control | 0x24 | write, bit 1 read back | bit 0 read_start (self-clearing), bit 1 read_mode |
| read_status | 0x25 | read | bit 0 done, bit 1 fail, bit 2 busy, bits 5:3 cause, bit 6 window_at_end |
| vref_start | 0x26 | read and write | VREF start code, reset 36 |
| min_run | 0x27 | read and write | minimum passing run in delay codes, reset 12 |
| rx_delay_code | 0x28 | read, and write while training is idle | strobe delay code, reset 32 |
| vref_code | 0x29 | read, and write while training is idle | VREF code, reset 36 |
| window_first, window_last | 0x2A, 0x2B | read | first and last delay code of the run taken |
| vref_low, vref_high | 0x2C, 0x2D | read | VREF edge codes found below and above the start code |

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: the leaf blocks (`bq_*.sp`, the ZQ comparator `bq_zqcmp.sp` and the receiver's `bq_rx_amp.sp`, `bq_rx_dly.sp`, `bq_rx_clk.sp`, `bq_slicer.sp` and `bq_vref.sp` among them) and the parents `bq_dq_drv.sp` (4:1 muxes to pad), `bq_dq_tx.sp`, `bq_dq_term.sp` (a pin terminating in read mode), `bq_bias.sp` and `bq_zq.sp` (ZQ leg and comparator) |
| `spice/dram/` | The DRAM end, a test fixture: strobe receiver, `dram_end.sp` (which instances the IP's slicer) and the read transmitter `dram_tx.sp` |
| `rtl/` | The logic in SystemVerilog: `bq_logic`, the controller `bq_ctrl`, PRBS7, the word clock and the 2:1 stage, with the timing and the ZQ window |
| `flow/` | The logic's layout: `run.sh` runs the stock OpenROAD flow with `config.mk`, the constraints `bq_logic.sdc`, two hooks around the clock tree, the constraints check before placement and the routed timing of each corner |
| `channel/` | `make.py` and the two channel ladders it writes |
| `bench/` | Plain ngspice decks of the lane, the model and the block benches, the 8:4 mux's input timing, the lane's clock and word source, the reset test, the read bench with its start deck, and the cocotb bench (`bench/logic/`) with the read model's error tables that it trains on (`bench/logic/read_tables/`, written by `make read-tables`) |
| `bulrush/` | The scripts that run the decks and measure: lane, model (DC tables, ZQ comparator, slicer noise, peak distortion analysis), bias, zq, deemph, mismatch, pin edges, bring-up on the model, logic bench, reset test, the flow bench, the 8:4 mux's input timing, the read bench and read model, the receiver blocks' benches (`rx_amp`, `slicer`, `rx_delay`, `vref`, judged together by `receiver`), crossed corners and doubled wire loads, with the deck helpers they share (`decks.py`) and the progress follower of `make lane` (`follow.py`) |
| `tests/` | Unit tests, with the inputs they need in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Design review, design failures, crossed corners, doubled wire loads and plots |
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
`doc/package_channel.rst`.

## Sign-off

`signoff` is a tool the project needs and does not provide. `make check` ends with
`signoff run signoff/bulrush.toml`, whose last line is its verdict. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list. `signoff` judges only its own items, so the project's own open items in `signoff/pending`
(now only the datasheet) stand beside a
`SIGNOFF PASS`, and the IP is not released while any row stands there.
