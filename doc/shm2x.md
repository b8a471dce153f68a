# cuapair_shm2x, the 2x sub-harmonic down-mixer

The mixer is the integrated form of the 2x mixer of *340 GHz 2x and 4x sub-harmonic down-mixers using anti-parallel Schottky diode pairs in 0.13 um SiGe BiCMOS* (its Introduction and Section 3 give the topology and why even harmonics cancel). Two nfet_01v8_lvt switches take the place of the diode pair. Each switch is turned on by one narrow pulse per LO period, switch B half a period after switch A, so the pair conducts twice per LO period and its conductance repeats at 2fLO. The RF at 410 MHz mixes with 2fLO (400 MHz) down to 10 MHz. With the switches matched and the pulses exactly half a period apart, the conductance has no term at fLO, which rejects 1x mixing and cancels the LO at IF.

The schematic is the SPICE netlist `blocks/shm2x/shm2x.spice`, kept as source rather than generated. Every element in it is a kit device (nfet_01v8_lvt, pfet_01v8_lvt, res_high_po, cap_mim_m3_1), and the switch pair is the library cell `cuapair_swpair_w120`, read from its generated view. The block has no layout yet, so every figure here is from the schematic.

## Ports

| Port | Direction | Description |
|---|---|---|
| `RF` | in | 410 MHz from a 50 ohm source, DC at ground through the source |
| `LOP`, `LON` | in | 200 MHz in anti-phase from ground-referenced 50 ohm sources, 0 dBm available in total. No DC level is needed. The figures are for `LON` exactly `-LOP`: a phase or amplitude error between the two LO sides moves pulse B off half a period after pulse A and adds a 1x term, and an error of a few degrees can take `rej1x` under its limit |
| `IF` | out | 10 MHz into 1 kohm to ground |
| `VDD` | supply | 1.2 V nominal, 1.1 V to 1.32 V |
| `VSS` | ground | substrate |

## How it works

The LO goes straight into two all-pass phase networks. In each, an output node has a resistor from one LO side and a capacitor from the other (`IP` has its resistor from `LOP` and its cap from `LON`). With `LON = -LOP` such a node keeps the LO amplitude and lags it by 2 atan(wRC). The Q network's RC is about 13 times the I network's, which would put Q 118 degrees behind I if the networks were unloaded, at the point where the lag difference is stationary in RC. The squarers' input capacitance loads both networks and brings the difference closer to 90 degrees, and the Q network's value was chosen so that the resulting duty is centred over the corners.

Four squarers turn `IN`, `IP`, `QN` and `QP` into the square waves `I`, `IB`, `Q` and `QB`. A squarer is a CMOS inverter behind a coupling cap, biased at its own trip point by a resistor from its output to its input. Then `A = I and Q` and `B = not I and not Q`, each made by a NAND followed by a driver inverter. If Q lags I by 90 + theta degrees, `I and Q` is high for 90 - theta degrees of the period. B is made in the same way from the complements, so it is the same pulse half a period later. The two paths are identical in devices and loads, and the layout will draw them as mirror images.

Each driver reaches its switch gate through a MIM coupling cap, and the gate is held at the voltage of a replica bias through a res_high_po resistor. The replica is four diode-connected fingers of the switches' own size, fed from VDD through a resistor. No DC current flows in the gate resistor, so the mean gate voltage equals the replica voltage and tracks the switches over the corners. Because the gate is AC-coupled, a narrow pulse rises far above the mean and can lift the gate above the rail, which lowers the on-resistance. The levels, duty and edges that the gates see at tt are given in the report *The block's conversion loss against the conductance analysis* (`make analysis`). The IF node has a MIM hold cap.

Every edge of A and B comes from a different squarer, NAND and driver device. A squarer whose trip point is off moves both edges of its square wave, and because A falls on `I` falling and B falls on `IB` falling, it moves A and B in opposite directions. So every trip-point error between the paths appears as skew and, twice as strongly, as width difference. The LO crosses zero slowly at a squarer's input, so each millivolt of offset there costs picoseconds of timing (*cuapair-cells architecture*, section The mixer block). This is why the squarers carry most of the buffer's area.

## Sizes

| Part | Devices | Reason |
|---|---|---|
| I network | 1.04 kohm (two 2.08 kohm strips 5.73 um wide in parallel), 0.205 pF | A squarer sees one node of a network, so a relative RC error e between two nodes moves one edge by about 0.48 e / w. Wide, long strips keep e small |
| Q network | 2.80 kohm (one strip 5.73 um wide), 1 pF | The same matching, and a low enough impedance to drive a squarer. Its value sets the duty |
| Squarers | nfet 48/0.35, pfet 96/0.7, 2 pF in, 27.8 kohm feedback | Most of the area, for their trip-point offset (above). The high feedback resistance keeps the output from leaking back into the input |
| NAND | nfets 24/0.15 in series, pfets 24/0.35 | Small, so that it loads the squarers lightly |
| Driver | nfet 24/0.15, pfet 48/0.35 | Drives the 2 pF coupling cap in series with the gate |
| Coupling | 2 pF MIM a gate | Many times the gate capacitance of a 120 um switch, so most of the driver's swing reaches the gate |
| Replica and gate bias | 4 x 7.5/0.15 nfet, 11.4 kohm feed, 3.1 kohm a gate | The gate bias time constant (3.1 kohm and about 2.2 pF) is under 10 ns, and one low-impedance replica serves both gates, so they settle together |
| Switches | `cuapair_swpair_w120`, 16 fingers of 7.5/0.15 um a switch | More width buys little loss and costs gate drive (*What the conductance study tells us*) |
| Hold cap | 5 pF MIM | Holds IF between the switching instants and shunts what mismatch leaves of the LO |

The resistor lengths allow for the head resistance of res_high_po as well as its body, and the schematic's comments give the resulting values. The MIM caps are single devices in this schematic. The layout will build them from `mimarray` units, and the schematic will then repeat the unit instance.

## Testbench

`benches/conversion.sp` drives RF from a 50 ohm source with two tones. The 2x product of one lands at 10 MHz, and the other is a probe whose 1x product lands at 15 MHz. The LO is driven as the ports table gives it, and IF goes into 1 kohm. The tones and the coherent record are defined once, in `benches/lib/record.sp`, and the FFT bins follow from the tone frequencies. The deck writes the IF, both gates, the supply current and the open-circuit source voltages into the record, and `benches/lib/conversion.tcl` reads these figures from it with no window:

| Figure | Definition |
|---|---|
| `cl_db` | available power of the 410 MHz tone, read from the source's own column, minus the 10 MHz power in 1 kohm |
| `rej1x_db` | the 1x loss (probe tone available minus 15 MHz in 1 kohm) minus `cl_db` |
| `lo_iso_db` | the available LO power of both sides together minus the 200 MHz power in 1 kohm |
| `idd_ma` | the mean supply current over the record |
| `duty_a`, `duty_b`, `overlap_ps`, `skew_ps`, `width_ps`, `settle_mv` | the pulses at the two switch gates, read from the gate columns by the code of `benches/lib/drive.tcl` |

So each mismatch sample is simulated once for both the specification's rows and the drive rows. When either gate's mean moves between the two halves of the record by more than the limit of the row `drive_settle`, which the script reads from the configuration, the script prints the settling alone and withholds every other figure. The settling row then fails on its value, and the other rows have none. The deck runs at a tighter reltol than ngspice's default and the drive testbench, because the step control otherwise leaves a floor in the 15 MHz bin (*Design review*, case C1).

`benches/compression.sp` drives the block with one RF tone at 410 MHz and the same LO, and searches for the input 1 dB compression point inside one ngspice run (`alterparam` and `reset`). The first step is the reference at -30 dBm and the second is at -12 dBm. Each later step goes where the line through the last two steps, with log10 of the loss's rise over the reference against dBm, reaches 1 dB, and 0.05 dB beyond, so that the point is soon bracketed from both sides. No step moves more than 4 dB, and a step that would leave the bracket goes to its middle. The search stops once two steps 0.25 dB apart or less bracket the point, or after 12 steps. It steers by a DFT of the 10 MHz product taken inside ngspice, and the post script reads every record again on its own, so a badly placed step costs time but never gives a wrong point. Each step starts afresh and writes its own coherent record with the power it asks for, so each settles as the conversion testbench's record does. `benches/lib/compression.tcl` takes each record's available power and 10 MHz power as the conversion script does, sorts the steps by power, and stops on an unsettled step, a missing record, a record that does not ask for exactly one power, a power more than 0.05 dB off what its step asks for, or a run that did not write its count of steps. It prints `p1db_dbm`, the available power at which the loss first rises 1 dB above its value at -30 dBm, on the line between the two steps that bracket it. Those two steps may lie 0.3 dB apart at most. A run that never rises by 1 dB, or brackets the point only more coarsely, prints nothing and fails the row.

`benches/compression_sweep.sp` is the same testbench with 38 fixed steps from -30 dBm to +6 dBm, 0.25 dB apart from -9 to -1.5 dBm, and the same post script reads it. No row reads it. `make compression` runs it at every corner and sets its point beside the search's.

`benches/losweep.sp` is the conversion testbench with the available LO power of both sources together stepped from -30 dBm to +6 dBm in 1 dB steps in the same way. `benches/lib/losweep.tcl` reads each step's loss, the duty of each gate and the supply current, and finds the step of least loss with the span over which the loss stays within 1 dB of it, and the knee: the lowest step of the run of steps that holds 0 dBm and in which both gates pulse with a duty of 0.15 or more. No row reads it; `make losweep` runs it.

`benches/idler.sp` runs the block at tt with one 410 MHz tone four ways: the pair as built and a single switch, whose gate B the testbench holds at VSS through 1 milliohm on the block's own net `xdut.gb`, each with the RF port's idlers in 50 ohm (the source alone) and shorted by an ideal network of the testbench across the port. `benches/lib/idler.tcl` checks the two ports with the deck's AC analysis, checks each record, and prints `dcl_pair_db`, the magnitude of the pair's change of loss from the idlers shorted to the idlers in 50 ohm, and `dcl_single_db`, the single switch's rise. Section Idlers gives the network and the figures.

`benches/lodrive.sp` holds the same block and LO with RF through 50 ohm to ground and no tones. No row reads it, and it stays for studies of the drive alone (`signoff sim signoff/shm2x.toml lodrive`).

## Figures

Every figure in this section is from `signoff run signoff/shm2x.toml` at commit 9d5833e, on the schematic. It runs the five corners of the specification and three crossings of its ranges that `signoff/shm2x.toml` adds:

| Corner | Process | Temperature | Supply | Passives |
|---|---|---|---|---|
| `ss_cold_1v10` | ss | -40 C | 1.1 V | low |
| `ff_hot_1v32` | ff | 85 C | 1.32 V | high |
| `ff_hot_1v10` | ff | 85 C | 1.1 V | high |

The rows with a statistic take 40 mismatch samples at each corner where a value is given, and the other rows take one run a corner with no mismatch.

| Row | Limit | tt | ss_1v10 | ss_1v32 | ff_1v10 | ff_1v32 | ss_cold_1v10 | ff_hot_1v32 | ff_hot_1v10 |
|---|---|---|---|---|---|---|---|---|---|
| Conversion loss, `cl_ssb` (dB) | at most 15 | 10.99 | 11.24 | 11.43 | 10.66 | 10.96 | 10.16 | 11.98 | 12.20 |
| Input P1dB, `p1db` (dBm) | at least -10 | -4.01 | -4.02 | -2.42 | -5.52 | -3.89 | -7.73 | -1.99 | -3.17 |
| LO-to-IF isolation, `lo_iso`, mean - 3 sigma (dB) | at least 30 | 79.75 | 80.00 | 81.00 | 78.70 | 77.35 | | | |
| 1x rejection, `rej1x`, mean - 3 sigma (dB) | at least 25 | 37.45 | 34.29 | 39.37 | 36.28 | 39.76 | | | |
| Supply current, `idd` (mA) | at most 1.5 | 0.559 | 0.449 | 0.756 | 0.461 | 0.746 | 0.379 | 1.415 | 0.705 |
| Duty of A, `drive_duty_a` | 0.15 to 0.25 | 0.2151 | 0.2240 | 0.2331 | 0.1986 | 0.2145 | 0.1554 | 0.2531 | 0.2600 |
| Duty of B, `drive_duty_b` | 0.15 to 0.25 | 0.2151 | 0.2240 | 0.2331 | 0.1986 | 0.2145 | 0.1554 | 0.2531 | 0.2600 |
| Overlap, `drive_overlap` (ps) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Settling, `drive_settle` (mV) | at most 2 | 0.024 | 0.083 | 0.013 | 0.029 | 0.029 | 0.039 | 0.021 | 0.067 |
| Skew, `drive_skew`, sigma (ps) | at most 3 | 1.98 | 2.53 | 1.62 | 2.50 | 1.63 | 3.72 | | |
| Width difference, `drive_width`, sigma (ps) | at most 6 | 4.27 | 5.48 | 3.67 | 5.20 | 3.54 | 8.32 | | |

Every binding row of the specification is met on the schematic at every corner that it runs, with no trim, for `LON` exactly `-LOP` (section Ports). The supply current has the least margin, at `ff_hot_1v32`. The input P1dB is least at `ss_cold_1v10`, 2.27 dB above its limit, and at the five corners of the specification at ff_1v10, 4.48 dB above it.

Over the eight corners that were run, the duty of both gates is least at `ss_cold_1v10` and greatest at `ff_hot_1v10`, the corners that combine cold with low passives and heat with high passives. It is over its limit at both fast and hot crossings, and the skew and width-difference sigmas are over their limits at `ss_cold_1v10`. These misses stand in `signoff/pending` under the drive rows. The fault `slow_gate_bias`, which makes both gate resistors ten times their value, fails the settling row in the same run. At the five corners of the specification every drive row is met, and the width difference has the least margin, at ss_1v10.

The LO-to-IF isolation has the widest margin, because the two gates' LO terms cancel at IF and the hold cap shunts what mismatch leaves.

## Compression

![IF power and conversion loss against available RF power at tt and ss_cold_1v10, drawn by make compression (tclsh analysis/compression_study.tcl) at commit 12acb44](results/compression.png)

*IF power at 10 MHz and conversion loss against available RF power at tt and at `ss_cold_1v10`, the corner of least P1dB, from the sweep, with the steps of the sign-off's search as rings. The picture is drawn by `make compression` (`tclsh analysis/compression_study.tcl`) at commit 12acb44, whose report, [Input 1 dB compression of the mixer](results/compression.md), gives the point of the sweep and of the search at all eight corners.*

| Corner | tt | ss_1v10 | ss_1v32 | ff_1v10 | ff_1v32 |
|---|---|---|---|---|---|
| `p1db_dbm`, the search in `signoff run signoff/shm2x.toml` (the CI run of commit ca09035) | -4.01 | -4.02 | -2.41 | -5.52 | -3.89 |
| `p1db_dbm`, the sweep in `make compression` at commit 12acb44 | -4.01 | -4.02 | -2.42 | -5.52 | -3.89 |

At the five corners the IF power reaches -15.4 to -12.8 dBm at most, at 0 to +3 dBm of RF, and falls beyond. As a second source, the same study runs the conversion testbench at tt with its 410 MHz tone at the point found there, -4.01 dBm. It reads a loss of 11.996 dB, 1.005 dB above the 10.992 dB of the testbench as it stands, where 1 dB within 0.2 dB is asked.

The SiGe 2x mixer of *340 GHz 2x and 4x sub-harmonic down-mixers using anti-parallel Schottky diode pairs in 0.13 um SiGe BiCMOS* has a measured input P1dB of -8 dBm at 325 GHz with 7 dBm of LO (its Section 4, Figure 8 and Table 1). Ours is a simulation of the schematic, not a measurement, and it reads 2.5 to 5.6 dB higher at the five corners. The two compress for different reasons. In the diode pair the LO alone swings the diodes' conductance, so the RF compresses it once its own swing on the diodes is no longer small against the LO's, and the point follows the LO power. In our mixer the buffer drives the gates from rail to rail about the replica's bias whatever the LO power, and the RF swings the switches' sources. At the step nearest the point the study's report reads the RF node at 0.24 to 0.46 V below ground, while the lower of the two gate levels is 0.01 to 0.36 V above it. On the RF's negative peaks an off switch then sees 0.47 to 0.60 V from gate to source, a narrower spread over the corners than either voltage alone has. The point is least at `ss_cold_1v10`, whose gates sit highest between pulses (0.36 V). This suggests that an off switch that begins to conduct on the RF's negative peaks sets the point, but no run of the project separates that from the on switch's resistance moving with the RF. A lower gate level between pulses may raise the point, and no run of the project has tried one.

## Cost of CI

CI must end within 60 minutes on two cores, and the extracted block will need much of that. The table gives each step of `.ci/run` on a clean clone of main at commit ca09035, held to two cores (`taskset -c 0,1`) with an empty HOME, while the machine's other cores were idle. The times within the mixer's sign-off are read from its run folders: each run's time from its deck to its post script's log, and each bench's span from the first run's start to the last run's end.

| Step | Time | What runs |
|---|---|---|
| packages, tools and every view from source | 1 s | the five primitives drawn in Magic |
| `make test` | 2 min 37 s | the layout checks of the five primitives and 580 unit tests |
| `signoff run signoff/primitives.toml` | 37 s | DRC, LVS, extraction, LEF, the `swpair` bench and 11 planted faults |
| `signoff run signoff/shm2x.toml`, rows | 30 min 12 s | 257 ngspice runs on the schematic, two at a time |
| of which conversion | 248 runs, 2895 s of CPU (11.7 s a run), 27 min 50 s from first start to last end | 8 plain runs and 40 mismatch samples at each of six corners |
| of which compression | 8 runs of 5 or 6 steps, 428 s of CPU, 3 min 34 s span | the search at every corner, begun with the first conversion runs |
| of which idler | 1 run, 151 s | the four cases at tt, begun after the last conversion run, so that one core stood idle meanwhile |
| `signoff run signoff/shm2x.toml`, planted faults | 1 min 23 s | `slow_gate_bias` on the settling row at every corner |
| whole run | 34 min 53 s | |

Before the compression row ran the search (commit b99236d), the 38-step sweep took 302 to 371 s a corner in the same kind of run and the whole run 47 min 31 s.

## LO drive

![Conversion loss, duty of each gate and supply current against LO power at the eight corners, drawn by make losweep (tclsh analysis/losweep_study.tcl) at commit 6c19e69](results/losweep.png)

*Conversion loss, the duty of gate A (dots) and gate B (rings), and the supply current against the available LO power of both sources together, at the eight corners of the configuration. The picture is drawn by `make losweep` (`tclsh analysis/losweep_study.tcl`) at commit 6c19e69, whose report, [LO drive sweep of the mixer](results/losweep.md), gives the figures below.*

All figures in this section are from that run, on the schematic with no mismatch.

| Corner | Knee (dBm) | Margin of 0 dBm (dB) | Least loss (dB) at (dBm) | Loss at 0 dBm (dB) | Supply at 0 dBm (mA) | Supply at least loss (mA) |
|---|---|---|---|---|---|---|
| tt | -20 | 20 | 10.32 at -21 | 10.99 | 0.559 | 0.773 |
| ss_1v10 | -16 | 16 | 10.50 at -16 | 11.24 | 0.448 | 0.487 |
| ss_1v32 | -22 | 22 | 10.43 at -22 | 11.43 | 0.756 | 1.300 |
| ff_1v10 | -16 | 16 | 10.19 at -17 | 10.66 | 0.461 | 0.423 |
| ff_1v32 | -26 | 26 | 10.24 at -27 | 10.96 | 0.746 | 1.383 |
| ss_cold_1v10 | -1 | 1 | 10.10 at -3 | 10.16 | 0.379 | 0.345 |
| ff_hot_1v32 | -25 | 25 | 10.46 at -25 | 11.98 | 1.415 | 2.908 |
| ff_hot_1v10 | -24 | 24 | 10.54 at -24 | 12.20 | 0.705 | 1.296 |

The buffer squares the LO, so once the gates pulse the loss moves little with the LO: from the knee up to +6 dBm it stays within 1 dB of its least at tt, ss_1v10, ff_1v10 and ss_cold_1v10, and rises 1.12 to 1.80 dB above it at the others. The least is not on a plateau above the knee. It lies at the knee or one or two steps below it at every corner, where the pulses are narrowest, and at four corners its duty is under 0.15. This agrees with the conductance study, which finds narrow pulses best. The supply current does not rise with the LO as it would in a pumped diode mixer: at six corners it is lower at 0 dBm than at the step of least loss. The squarers sit near their trip points and draw crowbar current, which a larger LO cuts by swinging them through faster.

At the five corners of the specification the knee lies 16 to 26 dB under the specified 0 dBm. At the crossing `ss_cold_1v10` it lies at -1 dBm, 1 dB under, because the squarers' pfets are starved at -40 C and 1.1 V (*Design review*, cases E2 and W1). At both fast and hot crossings the duty at 0 dBm is over 0.25, as the drive rows already show; it lies inside the window from -25 to -19 dBm at `ff_hot_1v32` and from -24 to -18 dBm at `ff_hot_1v10`. The drive testbench, run at `ss_cold_1v10` at -2 and -1 dBm, reads the same duties as the sweep to three decimals (0.145 under the window and 0.151 inside it).

A user of the block at the five corners needs an LO of -13 dBm or more to keep 3 dB above the highest knee there (-16 dBm); at `ss_cold_1v10` it needs +2 dBm. Driving harder than 0 dBm buys nothing: the loss at +6 dBm is 0.03 to 0.21 dB higher than at 0 dBm at every corner but `ff_hot_1v10`, where it is 0.09 dB lower, and the current moves by -0.45 to +0.05 mA.

With the ideal drive of the conductance analysis at ss_1v10, the block's own edges (164 ps rising, 100 ps falling from 10 to 90 %) and its supply, the search of `make losweep` finds its least loss, 10.15 dB, at duty 0.125, a swing of 1.1 V and a mean gate voltage of 0.4 V. The duty and the mean lie inside the ranges searched. The swing lies at its bound, the supply, so the search does not show what a larger swing would give; a gate swing beyond the supply would need more than the buffer's rail. The block's gate swings 1.063 V about 0.480 V with a duty of 0.224, which the analysis reads at 11.37 dB. The block thus gives away about 1.2 dB against the ideal drive (1.22 dB in the analysis, 1.20 dB in the kit's devices driven by ideal pulses). Holding the duty to the window of the drive rows accounts for 0.08 dB of it; the rest is where the block's duty and mean sit inside the window. In current, the block draws 0.448 mA at 0 dBm against 0.487 mA at -16 dBm, where its loss is least and 0.74 dB lower.

The SiGe 2x mixer of *340 GHz 2x and 4x sub-harmonic down-mixers using anti-parallel Schottky diode pairs in 0.13 um SiGe BiCMOS* finds its optimum LO power at about 10 dBm in simulation, and was measured at 7 dBm because of its source (Section 4, Figure 6). The copy of the paper that the project holds gives the figure's caption and the optimum in its text but not the curve, so the shapes are compared only as that text allows. In both mixers too weak an LO leaves the loss high, and both have an LO power of least loss. They differ above it. The diode pair is pumped by the LO itself, so its conductance waveform, and with it the loss, keeps changing with the LO power on both sides of the optimum. Our switches are driven by a squaring buffer whose output swings from rail to rail once it switches, so above the knee the gates barely change and the loss stays nearly flat, while the least lies at the knee, where the pulses are narrowest. At the five corners our loss is least at -27 to -16 dBm of LO, 26 to 37 dB under the paper's simulated optimum, because the LO drives only the inputs of the squarers and the buffer's supply drives the switches, where the paper's diodes are pumped by the LO alone.

## Idlers

*Design of a 400 GHz Schottky Mixer for High-Performance Operation* by Siles, Grajal and Krozer finds that the conversion loss of its anti-parallel pair is unchanged when all idler impedances are 50 ohm instead of short circuits, while that of a single-diode mixer degrades (Section IV, Fig. 9). The paper names as idlers the even-order frequency components, whose currents cancel within the pair. In our pair the switches' conductance holds only even harmonics of fLO, so at the RF port the sidebands fIF + n fLO with n odd carry no current, and the gates' charge reaches the port only at even harmonics of fLO. The testbench therefore takes as idlers the sidebands with n odd (190, 210, 590, 610 MHz and on) and the multiples of fLO, and keeps the sidebands with n even (10, 390, 410, 790, 810 MHz and on) at 50 ohm in both cases.

2fLO (400 MHz) lies only 10 MHz from the RF (410 MHz), and the idlers 190 and 210 MHz straddle fLO, so the short is a network of high Q. It is a series cap and a chain of 25 parallel tanks (`benches/lib/idler_trap.sp`, written by `tclsh analysis/idler_network.tcl`), one resonant at each sideband with n even up to |n| = 24, so the port is open there, exactly. Between two poles its reactance passes through zero once, and the tanks' caps are solved to put that zero at each multiple of fLO, with the reactance fIF either side under 0.8 ohm. By the scan that chose its two free values, which the project does not keep, its slowest natural mode with the port decays with a time constant of 58 ns, so the idler testbench starts its record at 400 ns, not at the 200 ns of the other testbenches, and the post script checks that the 10 MHz product moves by under 0.05 dB between the record's halves. The deck checks the network with an AC analysis at every multiple of fIF up to 4.81 GHz: at the 25 kept sidebands the shorted port agrees with the open one within 1 %, and at the 48 idlers the open port is 50 ohm within 1 % and the shorted one under 1 ohm. The transient runs with a largest step of 20 ps, because at the default step the trapezoidal rule moves the network's poles enough to unbalance the port at 410 MHz (*Design review*, case I2).

`make idler` (`tclsh analysis/idler_study.tcl`) at commit 4667c21 writes the report [Idler terminations of the mixer](results/idler.md), from which these figures come:

| Case | Idlers shorted (dB) | Idlers in 50 ohm (dB) | Change (dB) | Row |
|---|---|---|---|---|
| pair | 11.110 | 10.991 | 0.12 | `idler_pair`, at most 0.5: met on the schematic |
| single switch | 11.649 | 12.382 | +0.73 | `idler_single`, at least 1: not met |
| pair, conductance analysis | 11.150 | 11.150 | +0.000 | |
| switch A alone, conductance analysis | 11.730 | 12.530 | +0.801 | |

The pair reproduces the paper: its loss moves by 0.12 dB, and the conductance analysis, which carries no charge and terminates each sideband exactly, reads no change at all. The single switch degrades as the paper says, by 0.73 dB, but not by the 1 dB of its row, which stands in `signoff/pending`. In the single switch the idler that carries the most current is 3fLO + fIF (610 MHz): with the idlers in 50 ohm the block drives 36.6 uA into the port there, 23.2 uA at fLO + fIF (210 MHz), 15.1 uA at 3fLO - fIF (590 MHz) and 5.0 uA at fLO - fIF (190 MHz), against 35.5 uA at the RF itself. By arithmetic on those currents the four idlers then take 25 ohm times the sum of their squares, 53 nW, as much as the 58 nW that reaches the IF (a loss of 12.38 dB from 1 uW). Shorting them returns that power to the mixing. The analysis, at the same drive with every sideband terminated exactly, gives 0.80 dB, so the 1 dB of the row lies beyond what this switch and drive give, and it is no shortfall of the testbench. The paper gives no figure for its single diode's degradation, so the row's 1 dB is the project's own reading of it.

Each run of the four cases made while building the testbench (`signoff sim signoff/shm2x.toml idler --corner tt`) took 2.7 to 2.8 minutes of one core, which a sign-off of the mixer now spends as well.

## Studies

`make analysis` runs the conversion testbench at tt with no mismatch, reads the drive that the gates see, and predicts the loss with the conductance analysis, once from a trapezoid of that duty, swing, bias and edges and once from the recorded gate waveforms. Its report, *The block's conversion loss against the conductance analysis*, gives both against the block's loss and the 1.5 dB agreement asked of the analysis.

The spread of the 1x rejection over mismatch, and how well the gates' timing explains it, is studied in [1x rejection in the mixer](rejection.md).

## Outside the corners

The specification's ranges allow more crossings than the three of the configuration (for example ss at 85 C with low passives, or ff at -40 C with high passives). None of them is a corner of the configuration or has any other run in the project, and the crossing runs stand open in `signoff/pending` (`brief:study:crossings`).

With the LO off, the squarers sit at their trip points and draw their full crowbar current. No row of the specification holds the block with its LO off, and no run of the project holds it with the LO off. The LO drive sweep's lowest step, -30 dBm, where no corner pulses, reads 0.061 mA at `ss_cold_1v10` up to 2.775 mA at `ff_hot_1v32`, over the 1.5 mA of the row `idd` (which holds at 0 dBm), and 1.231 mA at ff_1v32, the highest of the five corners. So a user of the block should gate its supply or its LO path when the mixer is not in use.

## Open items

The single switch's degradation under idlers in 50 ohm is 0.73 dB, under the 1 dB of its row. The knee of the buffer lies 1 dB under the specified LO at `ss_cold_1v10` (*Design review*, case W1). The MIM caps will be drawn as `mimarray` units, and the block will then be laid out with its two paths as mirror images. Every row of the block stands in `signoff/pending` until the layout exists, because a row is signed off only on the extracted layout. The drive misses at the crossings stand there with them. The specification's planted patch that widens one switch by 20 percent must fail the isolation and rejection rows, but a switch 20 % wider meets both rows at every corner of the specification, so neither row catches the patch (*Design review*, case R7). The patch is not written yet, and when it is written it stays a listed miss with its figures (`brief:fault:wide_switch_iso`, `brief:fault:wide_switch_rej`).
