# The block's conversion loss against the conductance analysis

Written by `make analysis` (`tclsh analysis/block.tcl`) at commit fed1378. Edit that script, not this file. Every figure below is computed by that run.

The run simulates the conversion testbench (`benches/conversion.sp`) on the schematic of `cuapair_shm2x` at tt with no mismatch (`signoff sim signoff/shm2x.toml conversion --corner tt --schematic --samples 0 --out build/analysis/block/sim`), and reads the two switch gates from its coherent record. The conductance analysis (`analysis/conductance.tcl`) then predicts the loss of the pair, 16 fingers a switch as in `cuapair_swpair_w120`, with the g(VGS) table of one finger at tt, a 50 ohm source, 1 kohm and 5 pF at IF, and 24 sidebands each way.

## The drive the gates see

| Gate | Low (V) | High (V) | Mean (V) | Duty at half swing | Rise 10-90 % (ps) | Fall 90-10 % (ps) |
|---|---|---|---|---|---|---|
| a | 0.186 | 1.354 | 0.476 | 0.2151 | 130.3 | 80.9 |
| b | 0.186 | 1.354 | 0.476 | 0.2151 | 130.2 | 80.9 |

The trapezoid of the analysis takes gate A's duty, its swing from least to greatest (1.169 V), its mean as the bias, and a linear edge of 132.0 ps, the mean of its rise and fall times divided by 0.8. Gate B is the same trapezoid half a period later.

The edges are read on the record's 48.8 ps grid, where an edge of a few steps reads long: a linear 100 ps edge reads about 95 ps instead of 80 ps from 10 to 90 %. With edges 20 % shorter the trapezoid's loss is 11.14 dB, -0.01 dB from the figure below.

## Loss

| Source | Conversion loss (dB) | Minus the block (dB) |
|---|---|---|
| the block, conversion testbench | 10.99 | |
| analysis, trapezoid of the record's duty, swing, bias and edges | 11.15 | +0.16 |
| analysis, the record's own gate waveforms | 11.14 | +0.15 |

The trapezoid prediction is 0.16 dB from the block, within the 1.5 dB agreement that the conversion testbench's second source asks for.
Replacing the trapezoid by the recorded waveforms moves the prediction by -0.01 dB, which is the part of the difference that the trapezoid's shape explains. The rest, +0.15 dB, does not come from the drive's shape. The analysis takes each switch as a conductance that follows its gate with no charge, so the gate-drain and gate-source capacitances, the junction capacitances at RF and IF, and the on-resistance's dependence on the drain and source voltages are not in it, and it holds 5 pF at IF where the block has its MIM hold cap and the switches' junctions. The conductance study (Conductance analysis against ngspice, its table of predicted against simulated loss) finds a difference of the same sign between the analysis and the kit's devices driven by exact pulses.
