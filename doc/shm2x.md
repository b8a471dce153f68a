# cuapair_shm2x, the 2x sub-harmonic down-mixer

The mixer is the integrated form of the 2x mixer of the paper on 340 GHz 2x and 4x sub-harmonic down-mixers using anti-parallel Schottky diode pairs in 0.13 um SiGe BiCMOS (its Introduction and Section 3 give the topology and why even harmonics cancel). Two nfet_01v8_lvt switches take the place of the diode pair. Each switch is turned on by one narrow pulse per LO period, switch B half a period after switch A, so the pair conducts twice per LO period and its conductance repeats at 2fLO. The RF at 410 MHz mixes with 2fLO (400 MHz) down to 10 MHz. With the switches matched and the pulses exactly half a period apart, the conductance has no term at fLO, which rejects 1x mixing and cancels LO leakage.

The schematic is the SPICE netlist `blocks/shm2x/shm2x.spice`, kept as source rather than generated. Every element in it is a kit device (nfet_01v8_lvt, pfet_01v8_lvt, res_high_po, cap_mim_m3_1), and the switch pair is the library cell `cuapair_swpair_w120`, read from its generated view.

## Ports

| Port | Direction | Description |
|---|---|---|
| `RF` | in | 410 MHz from a 50 ohm source, DC at ground through the source |
| `LOP`, `LON` | in | 200 MHz in anti-phase from ground-referenced 50 ohm sources, 0 dBm available in total (0.447 V peak open-circuit a side). No DC level is needed |
| `IF` | out | 10 MHz into 1 kohm to ground |
| `VDD` | supply | 1.2 V nominal, 1.1 V to 1.32 V |
| `VSS` | ground | substrate |

## How the pulses are made

The LO goes straight into two all-pass phase networks. In each, an output node has a resistor from one LO side and a capacitor from the other (`IP` has its resistor from `LOP` and its cap from `LON`). With `LON = -LOP` such a node keeps the LO amplitude and lags it by 2 atan(wRC). The Q network's RC is about 13 times the I network's. Unloaded, that would put Q 118 degrees behind I, at the point where the lag difference is stationary in RC. The squarers' input capacitance loads both networks, and at the squarer inputs Q lags I by about 99 degrees at tt.

Four squarers turn `IN`, `IP`, `QN` and `QP` into the square waves `I`, `IB`, `Q` and `QB`. A squarer is a CMOS inverter behind a 2 pF coupling cap, biased at its own trip point by a 27.8 kohm resistor from its output to its input. Then `A = I and Q` and `B = not I and not Q`, each a NAND followed by a driver inverter. If Q lags I by 90 + theta degrees, `I and Q` is high for 90 - theta degrees, so the pulses are about 20 % wide. B is made in the same way from the complements, so it is the same pulse half a period later. The two paths are identical in devices and loads, and the layout will draw them as mirror images.

Each driver reaches its switch gate through a 2 pF MIM coupling cap. The gate is held at the voltage of a replica bias through 3.1 kohm of res_high_po. The replica is four diode-connected 7.5/0.15 um fingers, the same as the switch fingers, fed from VDD through 11.4 kohm. No DC current flows in the gate resistor, so the mean gate voltage equals the replica voltage, 0.48 V at tt. A 21 % pulse then swings the gate from 0.19 V to 1.35 V at tt. The IF node has a 5 pF MIM hold cap.

## Sizes and why

| Part | Devices | Reason |
|---|---|---|
| I network | 1.04 kohm (two 2.08 kohm strips of 5.73 um res_high_po in parallel), 0.205 pF | A squarer sees one node of a network, so a relative RC error e between two nodes moves one edge by about 0.48 e / w. Wide, long strips keep e near 0.1 % (about 0.4 ps) |
| Q network | 2.80 kohm (one 5.73 um strip), 1 pF | The same matching, and a low enough impedance to drive a squarer. Its value sets the duty |
| Squarers | nfet 48/0.35, pfet 96/0.7, 2 pF in, 27.8 kohm feedback | The squarers' trip-point mismatch is the largest source of skew, so they get most of the area. The high feedback resistance keeps the output square wave from leaking back into the input, which costs gain and width matching |
| NAND | nfets 24/0.15 in series, pfets 24/0.35 | A larger NAND loads the squarers and gained nothing in a sketch |
| Driver | nfet 24/0.15, pfet 48/0.35 | Drives the 2 pF coupling cap in series with the gate, about 0.17 pF. Twice the first size cut the width-difference sigma at ss_1v10 from 4.7 to 3.4 ps in a sketch of 40 samples |
| Coupling | 2 pF MIM a gate | Over ten times the gate capacitance of a 120 um switch |
| Replica and gate bias | 4 x 7.5/0.15 nfet, 11.4 kohm feed, 3.1 kohm a gate | The gate bias time constant (3.1 kohm and about 2.2 pF) is under 10 ns, and the replica's impedance is low enough that both gates settle together |
| Switches | `cuapair_swpair_w120`, 16 fingers of 7.5/0.15 um a switch | The conductance study (`doc/conductance.md`) |
| Hold cap | 5 pF MIM | Holds IF between the switching instants |

The resistor values were found by a DC simulation of each geometry at tt, because res_high_po has a head resistance besides its 325 ohm a square of body. The MIM caps are single devices in this schematic. The layout will build them from `mimarray` units, and the schematic will then repeat the unit instance.

The mean gate voltage of 0.48 V is above the 0.3 to 0.45 V that the first sketches used. The replica sets it at the switch fingers' own gate voltage for about 16 uA a finger, which tracks the switches over the corners. Whether a lower bias is worth a weaker replica is a question for the LO drive sweep of the specification's step 4.

## Drive figures

The drive rows read the two switch gates from the record of the conversion testbench (next section), so that each mismatch sample is simulated once. `benches/lib/conversion.tcl` takes them from the gate columns with the code of `benches/lib/drive.tcl`. The record holds 4096 points at 48.828125 ps (40 LO periods) from 200 ns. Each squarer's self-bias is an RC of about 28 kohm and 2.6 pF, but its loop settles faster: at ss_1v10 the mean of a squarer's input is within 0.1 mV of its final value after 150 ns, a time constant of about 35 ns. The drive testbench `benches/lodrive.sp` holds the same block and LO with RF through 50 ohm to ground and no tones, at a reltol of 1e-4. No row reads it now; it stays for studies of the drive alone (`signoff sim signoff/shm2x.toml lodrive`).

Figures of `signoff run signoff/shm2x.toml` on the schematic (the run of 2026-12-23 that the conversion figures below also come from), at the five corners of the specification and at two crossings of its ranges that the configuration adds (`ss_cold_1v10`: ss, -40 C, 1.1 V, low passives; `ff_hot_1v32`: ff, 85 C, 1.32 V, high passives), with 40 mismatch samples a corner for the sigma rows:

| Figure | Limit | tt | ss_1v10 | ss_1v32 | ff_1v10 | ff_1v32 | ss_cold_1v10 | ff_hot_1v32 |
|---|---|---|---|---|---|---|---|---|
| Duty of A | 0.15 to 0.25 | 0.2151 | 0.2240 | 0.2331 | 0.1986 | 0.2145 | 0.1554 | 0.2531 |
| Duty of B | 0.15 to 0.25 | 0.2151 | 0.2240 | 0.2331 | 0.1986 | 0.2145 | 0.1554 | 0.2531 |
| Overlap (ps) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Settling (mV) | at most 2 | 0.024 | 0.083 | 0.013 | 0.029 | 0.029 | 0.039 | 0.021 |
| Skew sigma, 40 samples (ps) | at most 3 | 1.98 | 2.53 | 1.62 | 2.50 | 1.63 | 3.72 | |
| Width difference sigma, 40 samples (ps) | at most 6 | 4.27 | 5.48 | 3.67 | 5.20 | 3.54 | 8.32 | |

Every drive row is met at the five corners of the specification. At the crossings, the duty of the fast and hot one is 0.2531, over the 0.25 limit, and the slow and cold one gives a skew sigma of 3.72 ps and a width-difference sigma of 8.32 ps, over the 3 ps and 6 ps budgets. These misses stand in `signoff/pending` under the drive rows. The width row has the least margin at the five corners, 5.48 ps at ss_1v10 against 6 ps. The figures are within 0.06 ps and 0.0001 of duty of those that the drive testbench gave before the rows moved; the conversion testbench adds the RF tones and runs at a tighter reltol.

The mean of the skew over the 40 samples is 0.12 to 0.23 ps at the five corners, within 1 standard error (0.26 to 0.40 ps) of zero at each, and the mean of the width difference is -0.33 to 0.19 ps, within 0.56 to 0.87 ps (`analysis/rejection_study.tcl`, the same samples). The nominal runs read skews under 0.11 ps and width differences under 0.09 ps. So the pulses have no mean skew, with mismatch or without. The transistor-level sketches behind the mixer section of the architecture saw a mean skew of 5 to 10 ps with mismatch on. Their decks are not in the project, so we could not rerun them. In our own early sketches a mean offset of about 1 ps, in width, came from a record that began before the squarers' self-bias had settled, and it was there with mismatch off too. With the two paths identical and the record settled, a mean skew could only come from a difference between the paths that mismatch spreads unevenly, and none shows.

The current is summed at ff_1v32, the worst of the five corners, with each part on its own supply in a split copy of the schematic:

| Part | Current at ff_1v32 |
|---|---|
| Four squarers | 0.357 mA |
| Two NANDs and drivers, gate drive included | 0.298 mA |
| Replica and gate bias | 0.091 mA |
| Total | 0.746 mA |

The gate drive itself is about 2 C V f = 0.09 mA, with C the coupling cap in series with the gate (about 0.17 pF). The buffer, squarers and paths together, takes 0.66 mA, under the 1.1 mA that the current budget leaves for it. At the fast and hot crossing the squarers draw more, and the total is 1.42 mA.

## Conversion figures

`benches/conversion.sp` drives RF from a 50 ohm source with two tones, each -30 dBm available: 410 MHz, whose 2x product lands at 10 MHz, and 215 MHz, whose 1x product lands at 15 MHz. The LO is 0 dBm in total from two ground-referenced 50 ohm sources, and IF goes into 1 kohm. The deck writes the IF, both gates, the supply current and the three open-circuit source voltages into one coherent record, and `benches/lib/conversion.tcl` reads the bins at 10, 15, 200, 215 and 410 MHz from it with no window:

| Figure | Definition |
|---|---|
| `cl_db` | available power of the 410 MHz tone, read from the source's own column, minus the 10 MHz power in 1 kohm |
| `rej1x_db` | the 1x loss (215 MHz available minus 15 MHz in 1 kohm) minus `cl_db` |
| `lo_iso_db` | the available LO power of both sides together minus the 200 MHz power in 1 kohm |
| `idd_ma` | the mean supply current over the record |

A record that is not exactly 4096 uniform points from 200 ns fails. When either gate's mean moves by more than 2 mV between the two halves of the record, the script prints the settling alone and withholds every other figure, so the settling row fails on its value and the other rows have none. The deck runs at a reltol of 3e-5. At 1e-4 the step control alone left a 15 MHz product 65.5 dB under the 10 MHz one at tt with no mismatch, and the rejection statistic at ff_1v10 read 34.9 dB against 36.6 dB at 1e-5 (single `signoff sim` runs of 40 samples). At 3e-5 the nominal rejection is 78.5 to 104 dB at the corners and the statistic at ff_1v10 is 36.3 dB. One run at tt takes 10.4 s of CPU alone on a core, 0.6 s of it reading the models and the rest the transient, about 1.5 times the cost at 1e-4. A whole `.ci/run` on 2 CPUs took 1577 s at commit 24376b5, 1442 s of it for the 247 conversion runs of `signoff run signoff/shm2x.toml`.

Figures of the same `signoff run signoff/shm2x.toml` on the schematic. The leakage and rejection rows take mean - 3 sigma of 40 mismatch samples at the five corners of the specification; the loss and current rows hold at every corner, the two added crossings included.

| Row | Limit | tt | ss_1v10 | ss_1v32 | ff_1v10 | ff_1v32 | ss_cold_1v10 | ff_hot_1v32 | Worst |
|---|---|---|---|---|---|---|---|---|---|
| `cl_ssb` (dB) | at most 15 | 10.99 | 11.24 | 11.43 | 10.66 | 10.96 | 10.16 | 11.98 | 11.98, ff_hot_1v32 (11.43, ss_1v32, of the five) |
| `lo_iso`, mean - 3 sigma (dB) | at least 30 | 79.75 | 80.00 | 81.00 | 78.70 | 77.35 | | | 77.35, ff_1v32 |
| `rej1x`, mean - 3 sigma (dB) | at least 25 | 37.45 | 34.29 | 39.37 | 36.28 | 39.76 | | | 34.29, ss_1v10 |
| `idd` (mA) | at most 1.5 | 0.559 | 0.449 | 0.756 | 0.461 | 0.746 | 0.379 | 1.415 | 1.415, ff_hot_1v32 (0.756, ss_1v32, of the five) |

All four rows are met on the schematic with no trim, and wait for the layout in `signoff/pending`. The rejection's mean over the samples is 55.7 to 59.5 dB and its sigma 6.5 to 7.1 dB; the leakage's mean is 92.3 to 95.2 dB (`doc/results/rejection.md`). The leakage has the widest margin: with no mismatch it is 122 to 132 dB below the LO, because the two gates' LO terms cancel at IF, and the 5 pF hold cap shunts what mismatch leaves (design review, R7).

![Histogram of rej1x_db at ss_1v10, made by analysis/rejection_study.tcl](results/rejection.png)

### What spreads the rejection

`analysis/rejection_study.tcl` reruns the conversion testbench with the sign-off's samples and seeds (its statistic at each corner equals the sign-off's) and sets each sample's rejection against three predictions, written to `doc/results/rejection.md` with every sample of the worst corner:
- from the gates' skew dt and width difference dw, 47.5 dB - 20 log10(|e| / 5 ps) with e = dt + j dw / (2 tan(pi D)), the model of the architecture's mixer section;
- from the skew alone, and from the width difference alone (the duty difference of A and B is dw over the period, so it says the same);
- from the conductance analysis run on each sample's own recorded gate waveforms, with both switches matched.

It also draws 1000 sets of 40 samples from normal skews and width differences with each corner's measured sigmas, which gives the statistic that the drive's sigmas predict.

| Corner | Skew sigma (ps) | Width sigma (ps) | Predicted from the sigmas, median (10th to 90th percentile) (dB) | Measured (dB) |
|---|---|---|---|---|
| tt | 1.98 | 4.27 | 37.18 (33.80 to 39.79) | 37.45 |
| ss_1v10 | 2.53 | 5.48 | 35.36 (32.04 to 38.03) | 34.29 |
| ss_1v32 | 1.62 | 3.67 | 39.32 (35.97 to 42.00) | 39.37 |
| ff_1v10 | 2.50 | 5.20 | 34.71 (31.32 to 37.28) | 36.28 |
| ff_1v32 | 1.63 | 3.54 | 38.82 (35.44 to 41.40) | 39.76 |

The measured statistic lies within -1.1 to +1.6 dB of the median that the sigmas predict, inside the 10th to 90th percentile at every corner, so the architecture's skew and width budgets carry over to the row.

The skew and width together follow the samples with a correlation of 0.92 to 0.95, the skew alone 0.67 to 0.80 and the width alone 0.32 to 0.58, so both parts of the timing error matter, the skew more. Sample by sample, though, the statistic predicted from each sample's own skew and width is 30.9 to 37.4 dB, 2.0 to 5.0 dB under the measured one, more than 3 dB at ss_1v10, ff_1v10 and ff_1v32. The samples show why: where the width difference dominates, the formula reads low (at ss_1v10, a sample with 15.0 ps of width difference and 0.3 ps of skew is predicted at 42.5 dB and measures 47.6 dB), while the five samples with more than 4 ps of skew agree within 0.4 dB. The formula takes the width difference at half the gate swing as the width difference of the switches' conductance pulses. A switch's conductance rises mostly over the upper part of each gate edge (at tt a finger conducts 3 % of its conductance at 1.35 V when its gate is at 0.6 V and 27 % at 0.8 V, on a pulse from 0.19 to 1.35 V whose half swing is 0.77 V; the g(VGS) table that `analysis/block.tcl` runs), so the width at half the swing is not the conductance's width, and where a width difference comes with unequal edges or levels the conductance pulses differ by less, as the analysis on the waveforms shows. The analysis on the recorded gate waveforms, which sees the whole edge, follows the samples with a correlation of 0.98 to 0.99 and an rms error of 1.0 to 2.1 dB, and its statistic is within -0.1 to +2.7 dB of the measured one at every corner. That analysis leaves out the switches' own threshold mismatch and the devices' charge, which may account for what is left; no run has separated them.

### The loss against the conductance analysis

`analysis/block.tcl` (part of `make analysis`) runs the testbench at tt with no mismatch, reads the drive the gates actually see (low 0.186 V, high 1.354 V, mean 0.476 V, duty 0.215, 10-90 % rise 130 ps and fall 81 ps) and predicts the loss with the conductance analysis of step 1 (`doc/results/block.md`). The trapezoid of that duty, swing, bias and edges predicts 11.15 dB against the block's 10.99 dB, 0.16 dB apart, within the 1.5 dB asked of it. The recorded gate waveforms predict 11.14 dB, so the trapezoid's shape accounts for 0.01 dB. The rest is not from the drive; the analysis leaves out the switches' charge, their junctions at RF and IF, and the hold cap beyond 5 pF. The study of step 1 finds a difference of the same sign between the analysis and the kit's devices under exact pulses.

## Crossings, weak LO and no LO

Outside CI, `benches/lodrive.sp` was run once at each of ten crossings of the specification's ranges, on the schematic with no mismatch, by a shell loop of ngspice runs with the kit's corner files:

| Condition | Duty | Current |
|---|---|---|
| ss, -40 C, 1.1 V, low passives | 0.155 | 0.38 mA |
| ss, -40 C, 1.1 V, high passives | 0.172 | 0.35 mA |
| ss, -40 C, 1.32 V, high passives | 0.188 | 0.49 mA |
| ss, 85 C, low passives, 1.1 V and 1.32 V | 0.206 and 0.217 | 0.48 and 0.80 mA |
| ff, -40 C, high passives, 1.1 V and 1.32 V | 0.212 and 0.227 | 0.42 and 0.69 mA |
| ff, 85 C, low passives, 1.1 V and 1.32 V | 0.242 and 0.236 | 0.75 and 1.47 mA |
| ff, 85 C, 1.32 V, high passives | 0.253 | 1.42 mA |

The duty spans 0.155 to 0.253 over the whole range, about as wide as the 15 to 25 % window. Cold narrows the pulses, because the squarers' pfets weaken and their outputs spend less of the period high, and high passives widen them. Balancing the squarers' pfets against their nfets raised the duty at every crossing without narrowing the spread, and a faster squarer pfet (96/0.5) cut the spread to 0.082 but drew 1.78 mA at ff, 85 C and 1.32 V. So the network is set to centre the spread, and the two ends are kept as corners of the configuration.

At -6 dBm of LO the duty stays at 0.20 to 0.23 at the five corners, and the current rises to at most 0.98 mA (ss_1v32). With no LO at all the squarers sit at their trip points and draw their full crowbar current: 0.59 mA at tt, 1.10 mA at ss_1v32 and ff_1v32, and 2.73 mA at ff, 85 C and 1.32 V. No row of the specification covers the block with its LO off, but a user of the block should gate its supply or its LO path when the mixer is not in use.

## Choosing the buffer

Each of the four pulse edges comes from a different squarer, NAND and driver device. A squarer whose trip point is off by dV moves both edges of its square wave, widening or narrowing it, and because A falls on `I` falling and B falls on `IB` falling, that moves A and B in opposite directions. So every trip-point error between the paths appears as skew and, twice as strongly, as width difference. The LO crosses zero at only about 0.4 to 0.5 mV/ps at a squarer's input, which is why the squarers carry most of the buffer's area.

We tried these buffers in sketches on the kit's models with its mismatch (decks kept outside the project, run with ngspice's default reltol, so their sigmas carry some numerical noise and compare the designs only roughly; each sigma is also uncertain by a tenth to a quarter from the sample count):

| Buffer | Samples | Skew sigma | Width sigma | Current |
|---|---|---|---|---|
| Phase networks, a resistor-loaded nfet comparator (16/0.5) for I and for Q, AC-coupled squarers (4/0.15 nfet) | 15 at tt | 6.5 ps | 15 ps | 0.60 mA at tt |
| The same with a 48/0.5 comparator pair and 8/0.15 squarers | 12 at tt | 4.9 ps | 9.5 ps | 0.79 mA at tt |
| Four comparators with mirror loads, one for each of I, IB, Q, QB | 12 at tt | 8.0 ps | 19 ps | 0.51 mA at tt |
| 64/0.5 comparators, 16/0.15 squarers | 40 at ss_1v10 (`signoff run`) | 5.76 ps | 12.5 ps | 1.43 mA at ff_1v32 |
| Two comparator stages in series | 16 at ss_1v10 | 4.2 ps | 12.5 ps | 1.41 mA at ff_1v32 |
| No comparators, 32/0.25 squarers on the networks | 16 at ss_1v10 | 4.3 ps | 12.3 ps | 0.85 mA at ff_1v32 |
| No comparators, 48/0.35 squarers, wide network resistors, 6 pF LO coupling caps | 40 at ss_1v10 | 2.53 ps | 5.29 ps | 0.80 mA at ff_1v32 |
| The block as built, without LO coupling caps | 40 at each corner (`signoff run`) | 2.55 ps at worst | 5.42 ps at worst | 0.75 mA at ff_1v32 |

The comparators did not help: their outputs were too slow to steepen the edges for the squarers behind them, and their own offset was already near the budget. Switching mismatch on in one group of devices at a time in a sketch at ss_1v10 (16 samples a group, with 32/0.25 squarers) put the squarers' transistors first (about 3.0 ps of skew and 5.6 ps of width), then the NANDs, drivers and replica (1.5 and 3.9 ps), the squarers' resistors and caps (0.7 and 1.3 ps) and the phase networks (0.6 and 1.3 ps). Narrow network resistors had given the networks 3.2 and 6.8 ps, because a single-ended squarer does feel the phase error of its own node. Faster squarer self-bias (12 kohm feedback) raised the width sigma at ss_1v10 from 5.3 to 7.5 ps in 40 samples.

## Settling

Every bias node must settle before the record. The gate bias settles in under 10 ns and the squarers' self-bias loop with a time constant of about 35 ns at ss_1v10, so the record starts at 200 ns. The settling row holds each gate's mean voltage to within 2 mV between the two halves of the conversion record; past that, the conversion script gives the settling alone. The planted fault `slow_gate_bias` draws both gate resistors for ten times their resistance (31 kohm, time constant about 75 ns), and the settling row fails on it in `signoff run`.

## Open items

The RF power sweep (P1dB), the LO drive sweep and the idler testbench are the next steps of the specification. The MIM caps will be drawn as `mimarray` units, and the block will then be laid out with its two paths as mirror images. The conversion and drive rows stand in `signoff/pending` until the layout exists, because a row is signed off only on the extracted layout, and the drive misses at the two crossings stand there with them.
