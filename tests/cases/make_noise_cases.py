"""Noise bench test inputs"""

# Writes noise_counts_known.txt and noise_waveform_*.dat beside this file; run it from anywhere with
# python tests/cases/make_noise_cases.py. The noise_pair_* and noise_run_* cases are cut from a tt run.

import math
from pathlib import Path
import numpy as np

CASES = Path(__file__).resolve().parent
PERIOD = 156.25e-12
VDD = 0.7
COMMON = 0.525
LEVELS = 13

# Counts of a known Gaussian
rng = np.random.default_rng(7)
offset, sigma, step, draws = 0.4e-3, 2.0e-3, 1.0e-3, 400
lines = ["# drawn with numpy default_rng(7), offset 0.4 mV, sigma 2.0 mV", "# input_mv ones decisions"]
for level in range(LEVELS):
    x = (level - 6) * step
    ones = int(np.sum(x + sigma * rng.standard_normal(draws) > offset))
    lines.append(f"{x * 1e3:.3f} {ones} {draws}")
(CASES / "noise_counts_known.txt").write_text("\n".join(lines) + "\n")

# Waveform of the transient deck: 6 cycles, four rows a cycle
def waveform(decisions, cycles, q_override=None):
    names = ["time", "v(clock_source)", "v(ref_source)", "v(xlevel6.clk)"]
    names += [f"v(xlevel{k}.q)" for k in range(LEVELS)]
    names += [f"v(xlevel{k}.source_in)" for k in range(LEVELS)]
    rows = []
    for cycle in range(cycles + 1):
        for j in range(4):
            moment = (cycle + j / 4 + 1 / 8) * PERIOD
            if moment > (cycles + 0.4) * PERIOD:
                continue
            clock = VDD / 2 + VDD / 2 * math.sin(2 * math.pi * (moment / PERIOD - 0.25))
            clk = VDD if (moment / PERIOD) % 1 > 0.3 and (moment / PERIOD) % 1 < 0.8 else 0.0
            last = math.floor(moment / PERIOD - 0.57)
            qs = []
            for k in range(LEVELS):
                q = 0.338 if last < 0 else VDD * decisions[k][min(last, cycles - 1)]
                if q_override and (k, cycle, j) in q_override:
                    q = q_override[(k, cycle, j)]
                qs.append(q)
            sources = [COMMON + (k - 6) * 1e-3 for k in range(LEVELS)]
            rows.append([moment, clock, COMMON, clk] + qs + sources)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    return text

cycles = 6
# level k is one for k >= 7, and level 6 goes 1 0 1 1 0 1; level 5 goes 0 0 0 1 0 0
decisions = [[1 if k >= 7 else 0] * cycles for k in range(LEVELS)]
decisions[6] = [1, 0, 1, 1, 0, 1]
decisions[5] = [0, 0, 0, 1, 0, 0]
ok = waveform(decisions, cycles)
(CASES / "noise_waveform_ok.dat").write_text(ok)

# Truncated: the last cycle is not read before the end
lines = ok.split("\n")
(CASES / "noise_waveform_truncated.dat").write_text("\n".join(lines[:-5]) + "\n")

# Garbled: a value in the middle is text
row = lines[10].split()
row[5] = "0.7x"
garbled = lines[:10] + [" ".join(row)] + lines[11:]
(CASES / "noise_waveform_garbled.dat").write_text("\n".join(garbled))

# One q between the rails at the read of cycle 3, level 9 (rows of cycle 4, j = 0 and 1)
between = waveform(decisions, cycles, {(9, 4, 0): 0.35, (9, 4, 1): 0.35})
(CASES / "noise_waveform_between.dat").write_text(between)

# Level 12's columns left out
header = lines[0].split()
keep = [i for i, name in enumerate(header) if "xlevel12." not in name]
dropped = [" ".join(line.split()[i] for i in keep) for line in lines if line]
(CASES / "noise_waveform_no_level.dat").write_text("\n".join(dropped) + "\n")
