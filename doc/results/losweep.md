# LO drive sweep of the mixer

Written by `make losweep` (`tclsh analysis/losweep_study.tcl`) at commit 6c19e69. Edit that script, not this file.

The LO sweep testbench (`benches/losweep.sp`) is the conversion testbench with the available LO power of both sources together stepped from -30 to +6 dBm in 1 dB steps, each step a fresh run with its own coherent record, at each corner of `signoff/shm2x.toml`, on the schematic with no mismatch. The RF tones stay at -30 dBm. `benches/lib/losweep.tcl` reads each step's loss, the duty of each gate (time above half its swing over the LO period) and the mean supply current. A gate makes no pulse when its swing is under 0.1 V, when it never rises through half its swing, when it rises more than once a period or when it makes too few whole pulses; a duty under 0.15 counts as no pulse for the knee, and one over 0.25 as a pulse over the duty window of the drive rows.

The knee is the lowest step of the run of steps that holds the specified 0 dBm and in which both gates pulse with a duty of 0.15 or more; one step below it the buffer no longer does. The margin is the specified drive less the knee, to the sweep's 1 dB. The least loss is the least over the steps; its 1 dB span ends where the loss crosses 1 dB above it, on the line between two steps, or at the sweep's end.

| Corner | Least loss (dB) | At (dBm) | Within 1 dB from (dBm) | To (dBm) | Loss at 0 dBm (dB) | Knee (dBm) | Margin (dB) | Duty at 0 dBm | Steps with duty within 0.15 to 0.25, lowest to highest (dBm) | Supply at 0 dBm (mA) | Supply at least loss (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt` | 10.32 | -21 | -22.1 | at least 6.0 | 10.99 | -20 | 20 | 0.215 | -20 to +6 | 0.559 | 0.773 |
| `ss_1v10` | 10.50 | -16 | -16.9 | at least 6.0 | 11.24 | -16 | 16 | 0.224 | -16 to +6 | 0.448 | 0.487 |
| `ss_1v32` | 10.43 | -22 | -23.3 | 0.3 | 11.43 | -22 | 22 | 0.233 | -22 to +6 | 0.756 | 1.300 |
| `ff_1v10` | 10.19 | -17 | -18.3 | at least 6.0 | 10.66 | -16 | 16 | 0.199 | -16 to +6 | 0.461 | 0.423 |
| `ff_1v32` | 10.24 | -27 | -28.0 | -22.5 | 10.96 | -26 | 26 | 0.214 | -26 to +6 | 0.746 | 1.383 |
| `ss_cold_1v10` | 10.10 | -3 | -4.1 | at least 6.0 | 10.16 | -1 | 1 | 0.155 | -1 to +6 | 0.379 | 0.345 |
| `ff_hot_1v32` | 10.46 | -25 | -26.3 | -21.1 | 11.98 | -25 | 25 | 0.253 | -25 to -19 | 1.415 | 2.908 |
| `ff_hot_1v10` | 10.54 | -24 | -25.0 | -19.7 | 12.20 | -24 | 24 | 0.260 | -24 to -18 | 0.705 | 1.296 |

The margin is least at `ss_cold_1v10`, 1 dB, where the buffer first makes pulses of 0.15 duty or more at -1 dBm. The margin is under 3 dB at `ss_cold_1v10` (1 dB).

At the specified drive the duty lies over 0.25 at `ff_hot_1v32` (0.253), `ff_hot_1v10` (0.260).

The step of least loss lies below the knee or has a duty under 0.15 at 4 of the 8 corners: `tt` (0.145), `ff_1v10` (0.141), `ff_1v32` (0.135), `ss_cold_1v10` (0.135).

At the sweep's ends, and the most that the loss rises above its least from the knee up:

| Corner | Supply at -30 dBm (mA) | Loss at +6 dBm (dB) | Minus the loss at 0 dBm (dB) | Supply at +6 dBm (mA) | Most loss from the knee up, above the least (dB) |
|---|---|---|---|---|---|
| `tt` | 0.597 | 11.09 | +0.10 | 0.536 | 0.81 |
| `ss_1v10` | 0.333 | 11.36 | +0.12 | 0.450 | 0.86 |
| `ss_1v32` | 1.099 | 11.55 | +0.13 | 0.639 | 1.12 |
| `ff_1v10` | 0.243 | 10.79 | +0.13 | 0.483 | 0.61 |
| `ff_1v32` | 1.231 | 11.04 | +0.08 | 0.671 | 1.39 |
| `ss_cold_1v10` | 0.061 | 10.36 | +0.21 | 0.431 | 0.26 |
| `ff_hot_1v32` | 2.775 | 12.01 | +0.03 | 0.964 | 1.65 |
| `ff_hot_1v10` | 1.157 | 12.11 | -0.09 | 0.584 | 1.80 |

The supply current at 0 dBm is below that at the step of least loss at 6 of the 8 corners: `tt`, `ss_1v10`, `ss_1v32`, `ff_1v32`, `ff_hot_1v32`, `ff_hot_1v10`.

## The knee read again

The drive testbench (`benches/lodrive.sp`: the same block and LO with the RF port at 50 ohm, no RF tone, and its own tolerance) was run at `ss_cold_1v10` at the knee and one step below it, from copies of the deck and the configuration under `build/losweep`, and its record read with the same code:

| LO (dBm) | Sweep, duty of A and B | Drive testbench, duty of A and B | Drive testbench against the window | Agree |
|---|---|---|---|---|
| -2 | 0.145, 0.145 | 0.145, 0.145 | under | yes |
| -1 | 0.151, 0.151 | 0.151, 0.151 | within | yes |

Agreement asks for the same place against the window and duties within 0.005 of each other. Both steps agree.

## The drive of least loss at ss_1v10

At `ss_1v10` and 0 dBm the block's gate A swings 1.063 V about a mean of 0.480 V with a duty of 0.224, and its edges take 164 ps rising and 100 ps falling from 10 to 90 %. The conductance analysis of step 1 (`analysis/conductance.tcl`, 16 fingers a switch, g(VGS) of the corner, 24 sidebands) reads 11.37 dB for a trapezoid of that duty, swing and mean with linear edges of 165 ps (the mean 10-90 % time divided by 0.8); the block's own loss at that step is 11.24 dB.

The analysis then searched duty, swing and mean gate voltage on a grid of 0.025, 0.05 V and 0.05 V steps with those edges, starting from duties 0.15 to 0.25, swings 0.90 to 1.10 V and means 0.3 to 0.5 V, and extended a range by a step whenever the least lay on its edge, 2 rounds and 60 points in all. The bounds are: a pulse longer at half swing than one edge, so that it has a top (duty over 0.033), and at most half a period; a swing of at most the supply, 1.1 V, as the k of step 1 is at most 1; a mean below the supply and at least 0.05 V, so the gate's low level stays inside the g(VGS) table.

| Axis | Searched | Least loss at | Where it lies |
|---|---|---|---|
| duty | 0.1 to 0.25 | 0.125 | inside the range |
| swing | 0.9 to 1.1 V | 1.1 V | at its bound, the highest allowed |
| mean | 0.25 to 0.5 V | 0.4 V | inside the range |

With the duty held to the drive rows' window of 0.15 to 0.25, the same search finds 10.22 dB at duty 0.15, swing 1.1 V and mean 0.3 V, 0.08 dB above the least without that hold.

The analysis' least is 10.15 dB, 1.22 dB under its reading at the block's drive. The kit's devices in the core deck of the conductance study (`analysis/core.sp`, ideal pulses, the pair with its 5 pF hold cap) read 11.28 dB at the block's drive and 10.08 dB at the least, 1.20 dB apart. So the block's drive gives away about 1.2 dB at `ss_1v10` against the best ideal drive of its edges and supply. In the analysis 0.08 dB of it is the hold to the duty window, and 1.15 dB is where the block's duty and mean sit inside the window.

In current, the block draws 0.448 mA at 0 dBm and 0.487 mA at -16 dBm, the LO power of its least loss in the sweep, which is 0.74 dB under its loss at 0 dBm. The analysis holds no buffer, so it gives no current for its drive.

![Conversion loss, duty of each gate and supply current against LO power, made by make losweep at commit 6c19e69](losweep.png)
