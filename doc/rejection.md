# 1x rejection in the mixer

The mixer rejects 1x mixing because its two switches conduct alike, half an LO period apart, so their conductance has no term at fLO. Mismatch breaks that in two ways that matter here. The two gate pulses differ in timing, and the switches themselves differ. The rejection row (`rej1x`) is judged on mean - 3 sigma of 40 mismatch samples at each of the five corners of the specification, so what counts is the spread of the dB figure, not its mean.

The architecture (*cuapair-cells architecture*, section The mixer block) models the rejection from the gates' timing alone. With dt the skew of the pulse centres, dw the width difference and D the duty, the timing error is e = dt + j dw / (2 tan(pi D)), and the rejection is 47.5 dB - 20 log10(|e| / 5 ps). The drive's budgets (a skew sigma of 3 ps and a width-difference sigma of 6 ps) were set from that model, and the study below checks whether the model holds on the block.

## The study

`make rejection` runs the conversion testbench on the schematic with the samples and seeds of the sign-off, with `signoff sim ... --out` into its own folder under `build/`, and writes the report *1x rejection over mismatch* with its histogram at the worst corner. Every figure is in that report ([results/rejection.md](results/rejection.md)), which names the make target and the commit it was run at. `make rejection REUSE=1` writes the report again from the samples that its last run kept.

The report sets each sample's measured rejection against these predictions:

| Prediction | Input |
|---|---|
| Skew and width | the architecture's model, fed the sample's own dt and dw |
| Skew alone, width alone | the same model with one part of the error set to zero |
| Gate waveforms | the conductance analysis (`analysis/conductance.tcl`) run on the sample's own recorded gate waveforms, with both switches matched |
| The drive's sigmas | the model fed normal draws with the corner's measured sigmas, 1000 sets of 40 samples, giving a median and a 10th to 90th percentile band of the statistic |

Note that the duty difference of A and B is dw over the LO period, so it says nothing that dw does not.

## What it shows

The measured statistic lies inside the band that the drive's sigmas predict at every corner. The architecture's skew and width budgets therefore carry over to the row, so a drive within them can be expected to meet `rej1x`.

Skew and width together follow the samples much better than either alone, and the skew alone better than the width alone. Both parts of the timing error matter, the skew more.

Fed each sample's own skew and width, though, the model gives a statistic under the measured one at every corner, and the samples show why. Where the width difference dominates, the model predicts several dB less rejection than was measured, while samples dominated by skew agree closely. The model takes the width difference at half the gate swing as the width difference of the switches' conductance pulses. A switch conducts mostly over the upper part of each gate edge, so where a width difference comes with unequal edges or levels, the conductance pulses differ by less than the half-swing widths suggest.

The conductance analysis on the recorded waveforms sees the whole edge, and it follows the samples best at every corner. What it leaves out is the switches' own threshold mismatch and the devices' charge, and these may account for the rest of the difference. No run has separated them.

## Open items

The report gives no mean of the skew over the samples, so whether mismatch leaves a mean skew between the two paths is not shown by any run of the project. The study runs on the schematic only, and it needs to be run again on the extracted block once the layout exists.
