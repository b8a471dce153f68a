# Input 1 dB compression of the mixer

Written by `make compression` (`tclsh analysis/compression_study.tcl`) at commit 12acb44. Edit that script, not this file.

The compression sweep (`benches/compression_sweep.sp`) steps the available power of one 410 MHz tone from -30 dBm to +6 dBm in 38 steps, each a fresh run with its own coherent record, at each corner of `signoff/shm2x.toml`, on the schematic with no mismatch. The point is the available power at which the loss first rises 1 dB above its value at -30 dBm, on the line between the two steps that bracket it (`benches/lib/compression.tcl`). The row `p1db` asks for at least -10 dBm.

| Corner | P1dB (dBm) | Margin (dB) | Loss at -30 dBm (dB) | Most IF power (dBm) | At RF (dBm) |
|---|---|---|---|---|---|
| `tt` | -4.01 | 5.99 | 10.99 | -13.83 | 2.99 |
| `ss_1v10` | -4.02 | 5.98 | 11.23 | -14.10 | 2.99 |
| `ss_1v32` | -2.42 | 7.58 | 11.43 | -12.78 | 2.99 |
| `ff_1v10` | -5.52 | 4.48 | 10.65 | -15.40 | -0.01 |
| `ff_1v32` | -3.89 | 6.11 | 10.96 | -14.26 | 2.99 |
| `ss_cold_1v10` | -7.73 | 2.27 | 10.16 | -16.01 | 5.99 |
| `ff_hot_1v32` | -1.99 | 8.01 | 11.98 | -12.98 | 2.99 |
| `ff_hot_1v10` | -3.17 | 6.83 | 12.19 | -14.43 | 2.99 |

The point is least at `ss_cold_1v10`, -7.73 dBm.

## The sign-off's search

The row `p1db` reads the compression testbench (`benches/compression.sp`), which searches for the point in one run a corner. After the reference at -30 dBm and a step at -12 dBm, each step goes where the line through the last two steps, log10 of the rise against dBm, meets 1 dB, until two steps close around the point bracket it. The same post script reads both testbenches, and it refuses two steps that bracket the point more than 0.3 dB apart.

| Corner | Sweep (dBm) | Search (dBm) | Search less sweep (dB) | Steps of the search | Steps that bracket the point (dBm) |
|---|---|---|---|---|---|
| `tt` | -4.009 | -4.009 | +0.000 | 5 | -4.058, -4.006 |
| `ss_1v10` | -4.024 | -4.024 | +0.000 | 5 | -4.073, -4.006 |
| `ss_1v32` | -2.416 | -2.414 | +0.002 | 6 | -2.453, -2.367 |
| `ff_1v10` | -5.524 | -5.524 | +0.000 | 5 | -5.546, -5.316 |
| `ff_1v32` | -3.895 | -3.892 | +0.003 | 5 | -4.007, -3.869 |
| `ss_cold_1v10` | -7.727 | -7.726 | +0.000 | 5 | -7.776, -7.694 |
| `ff_hot_1v32` | -1.990 | -1.989 | +0.000 | 6 | -2.001, -1.940 |
| `ff_hot_1v10` | -3.175 | -3.173 | +0.002 | 6 | -3.223, -3.152 |

The search lies within 0.1 dB of the sweep at every corner.

At the step nearest the point, the RF node's swing and the lower of the two gates' least voltages, read from that step's record:

| Corner | Step (dBm) | RF node, least (V) | RF node, most (V) | Gates' least (V) | Gates' least minus RF node's least (V) |
|---|---|---|---|---|---|
| `tt` | -4.01 | -0.368 | 0.410 | 0.168 | 0.536 |
| `ss_1v10` | -4.01 | -0.359 | 0.402 | 0.201 | 0.560 |
| `ss_1v32` | -2.51 | -0.423 | 0.474 | 0.127 | 0.550 |
| `ff_1v10` | -5.51 | -0.319 | 0.344 | 0.190 | 0.509 |
| `ff_1v32` | -4.01 | -0.390 | 0.403 | 0.101 | 0.491 |
| `ss_cold_1v10` | -7.76 | -0.244 | 0.267 | 0.359 | 0.604 |
| `ff_hot_1v32` | -2.01 | -0.456 | 0.502 | 0.010 | 0.466 |
| `ff_hot_1v10` | -3.26 | -0.399 | 0.434 | 0.069 | 0.468 |

## Second source

A copy of the conversion testbench with its 410 MHz tone at -4.01 dBm available (0.3986 V open circuit), the point found at tt, reads a loss of 11.996 dB at tt, against 10.992 dB as the testbench stands at -30 dBm: a rise of 1.005 dB, where 1 dB within 0.2 dB is expected. The two agree.

![IF power and conversion loss against available RF power at tt and ss_cold_1v10, made by make compression at commit 12acb44](compression.png)
