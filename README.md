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

Every figure below is from the schematic (transistor netlists with estimated wire loads), made
by the run named beside it. No figure comes from a layout, and the model is not built yet.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| PRBS7 errors, 8 dB channel, post-cursor on, typical | see below | 0 | schematic | `make lane` (tt) |

The open rows and parts are listed in `signoff/pending`, each with its reason.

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
