# bulrush-dq

bulrush-dq is the write-path transmitter of a DRAM controller: one GDDR6-style byte lane of eight
single-ended DQ pins and a differential strobe (DQS_t, DQS_c) at 12.8 Gb/s a pin, on the ASAP7
low-threshold models at VDD = VDDQ = 0.7 V ±5% from -40 to 125 °C. Each pin is a segmented SST
driver of 48 slices with a main and a post-cursor tap, fed by an RTL 2:1 stage, a transistor 8:4
flip-flop mux and two quarter-rate 4:1 NAND muxes. One replica bias, shared by all ten pins,
sets the supply of every pull-down predriver (VPD) so that each pull-down tracks its pull-up.

```
word[15:0] 800 MHz   d8[7:0] 1.6 GHz      q[3:0] 3.2 Gb/s             dm, dp 12.8 Gb/s
 ──► bq_ser16to8 ──► bq_ser8to4 ──┬► bq_mux4to1 main (pa pb pc pd) ──► bq_predrv x48 ──► bq_slice x48 ──► pad
     (RTL)  ▲                     └► bq_mux4to1 post (pb pc pd pa) ──┘  PU on VDD, PD on VPD           200 fF
     bq_wordclk: one divider, clk_word out                                                              │
                                                                                        8 dB or 3 dB channel
 shared bias: bq_replica ── mid ──► bq_opamp (trim, cal) ──► bq_vpdreg ──► VPD, C_dec 4 nF           ▼
                                                                                 DRAM pin 250 fF, 50 ohm to VDDQ
```

## Results

Every figure below is from the schematic (transistor netlists with estimated wire loads of
0.15 fF a net). None comes from a layout, and the model is not built yet. The lane ran the
8 dB channel with PRBS7 and the post-cursor on, at ZQ code 30, post-cursor weight 3 and trim
code 0, which are set by hand until the logic finds them. The lane figures come from
`python -m bulrush.lane --corner C`, the same script that `make lane` runs through signoff, and
the bias figures from `python -m bulrush.bias --corner C`. The sign-off run of `make check`
printed the same figures at every corner.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors | 0 | 9 | 0 | 0 | schematic, lane |
| Bits compared after settling | 302 | 301 | 301 | 254 or more | schematic, lane |
| Far-end eye height (mV) | 126 | 90 | 157 | 60 or more at ss | schematic, lane |
| Far-end eye width (UI) | 0.62 | 0.08 | 0.76 | 0.50 or more at ss | schematic, lane |
| Energy per bit of one DQ (pJ) | 0.236 | 0.172 | 0.308 | 0.8 or less at tt | schematic, lane |
| VPD ripple in the lane (mV) | 0.99 | 1.33 | 0.98 | 5 or less | schematic, lane |
| VPD (V) | 0.480 | 0.451 | 0.496 | 0.40 to 0.58 | schematic, bias |
| Headroom VDD - VPD (mV) | 220 | 214 | 240 | 150 or more | schematic, bias |
| Op-amp gain at its operating point (dB) | 50.0 | 45.8 | 49.3 | 40 or more | schematic, bias |
| Bias loop phase margin (deg) | 78 | 82 | 79 | 60 or more | schematic, bias |
| VPD sag, static to toggling (mV) | 1.09 | 1.39 | 1.15 | 5 or less | schematic, bias |

At ss the hand-set code 30 leaves the pull-down at about 66 ohm, so the DRAM pin swings between
0.43 and 0.64 V and its centre sits 36 mV above VREF. The eye is 90 mV high but nearly closed
at VREF, and that causes both the errors and the narrow width at ss. The ZQ loop will set the
code for each corner.

The typical energy splits into 0.176 pJ of termination, 0.023 pJ from the driver's own VDDQ,
0.028 pJ of muxes, predrivers and the pin's clock buffers, 0.004 pJ of VPD current counted at
VDD and 0.006 pJ for a tenth of the bias.

![Far-end eye at typical](doc/eye_tt.png)

The channels are the project's own scikit-rf models (`channel/make.py`), 3.0 dB and 8.0 dB at
6.4 GHz. No compliance with a standard is claimed.

![Channel loss](doc/channel_loss.png)

The open rows and parts are listed in `signoff/pending`, each with its reason.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: the leaf blocks (`bq_*.sp`) and the parents `bq_dq_tx.sp` and `bq_bias.sp` |
| `spice/dram/` | The DRAM end, a test fixture: strobe receiver, slicer and `dram_end.sp` |
| `rtl/` | The lane word clock and the 2:1 stage in SystemVerilog |
| `channel/` | `make.py` and the two channel ladders it writes |
| `bench/` | Block testbenches and the lane's clock and word source |
| `bulrush/` | The lane and bias benches, the measurements and the serialiser check |
| `tests/` | Unit tests, with the inputs they need in `tests/cases/` |
| `doc/` | Design review, design failures and plots |
| `signoff/` | The sign-off configuration, the locked limits and the open items |

## Quick start

You need the tools of the `chip` machine image (ngspice 45 with the OSDI BSIM-CMG model, Icarus
Verilog, the ASAP7 kit in `$PDK_ROOT`) and `signoff`, the project's sign-off command. Both
commands below make a Python environment in `.venv` first.

```
make lane     # the whole transistor lane at the typical corner, printing its figures
make check    # unit tests, the open items, then signoff run on signoff/bulrush.toml
```

`make lane CORNER=ss` runs another corner. `make bias` runs the bias bench alone.

## Sign-off

`signoff` is a tool the project needs and does not provide. `make check` ends with
`signoff run signoff/bulrush.toml`, whose last line is its verdict. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending
list, so the lane is not signed off while any row stands in `signoff/pending`.
