# What the conductance study tells us

The conductance analysis predicts the switch pair's conversion loss from the Fourier terms of its conductance over one LO period. `make analysis` compares it with three ngspice decks driven by the same ideal pulses: the device deck with the kit's nfet_01v8_lvt fingers, a slow deck with the same fingers whose times and hold cap are stretched 1000 times, and a table deck whose behavioural switches follow the analysis' own g(VGS) table. Every figure below is taken from the report *Conductance analysis against ngspice*, written by `make analysis` at commit fed1378. The report only states figures, and this note draws the conclusions from them.

The three decks split any difference between the analysis and the device deck into three parts:

| Difference | What it measures |
|---|---|
| predicted - table deck | the analysis' own arithmetic, mostly the cut at 24 sidebands, because the table deck simulates the same model with every sideband |
| table deck - slow deck | how far the devices conduct differently from g(VGS) at 1 mV drain-source voltage |
| slow deck - device deck | the devices' charge, because stretching the times divides the charge currents by 1000 and leaves each termination as it was |

## The offset below 50 % duty

For every pulse below 50 % duty the analysis reads 0.16 to 1.52 dB more loss than the device deck (report, section Where the decks differ). The decks split it as follows:

| Part | Below 50 % duty (dB) |
|---|---|
| predicted - table deck | +0.02 to +1.12 |
| table deck - slow deck | -0.05 to +0.04 |
| slow deck - device deck | +0.06 to +0.44 |

Most of the offset is the analysis' truncation at 24 sidebands, and the rest, up to 0.44 dB, is the devices' charge, which lowers the loss. The devices conduct as the g(VGS) table says to within 0.05 dB. More sidebands close the gap: at 480 um a switch, duty 0.25 and k = 1 the prediction at tt falls from 12.18 dB at 24 sidebands to 11.93 dB at 96, against 11.88 dB in the table deck.

What we do not know:

- which charge lowers the loss (gate overlap, junctions or the channel), because no deck removes them one at a time.
- why the truncation error grows with width and duty. We expect the sharper conductance edges of a wider pair to need more sidebands, but no run separates the two.
- how many sidebands bring the analysis within 0.1 dB everywhere, because only two duties at one width were run at 48 and 96 sidebands.

With sines the analysis agrees with the table deck within 0.01 dB and reads 0.11 to 0.16 dB less loss than the device deck. That part comes from the devices' conduction (table deck - slow deck is -0.12 to -0.10 dB), and no run shows which property of the device causes it.

## 50 % duty

The misses at 50 % duty do not come from the devices' capacitances. The table deck, which carries no charge at all, reads 49.13 to 57.53 dB there, and the device deck 50.97 to 59.51 dB. The devices' charge raises the loss at 50 % duty (slow deck - device deck is -4.20 to -0.25 dB) instead of setting what is left of the product. The misses come from the analysis, whose prediction lies 4.57 to 13.23 dB above the table deck. At 96 sidebands the prediction is still 1.94 to 2.91 dB above the table deck at the two points run, so the analysis has not converged there.

At 50 % duty the pair's 2fLO conductance term is only 1.37 to 1.47 % of its mean, against 86 % at duty 0.15, so the product depends on small details of each switch's edges, and a 1.5 dB agreement is not a useful test at that duty. The devices also conduct differently from g(VGS) there by -0.43 to +1.57 dB (table deck - slow deck), and no run has shown why. None of this changes the drive: 50 % duty loses 51 to 60 dB in the device deck, so the pair must be driven with narrow pulses.

## The drive of least loss at ss_1v10

The search of the analysis at ss_1v10, with a swing of 0.917 V (k = 0.833 on the 1.1 V supply), finds its lowest loss, 9.99 dB, at 480 um a switch, duty 0.1 and bias 0.25 V. Both the duty and the bias lie inside the range searched. At that drive the device deck reads 9.35 dB. Going from 120 to 480 um a switch buys only 0.30 dB, so the block uses 120 um a switch (`cuapair_swpair_w120`) and keeps the gate capacitance that the LO buffer and the coupling caps must drive small. Within the 15 to 25 % duty window of the LO buffer, the best is 10.10 dB at duty 0.15, only 0.11 dB above the search's lowest, so the buffer's duty window costs little.

The search ranks its points with the analysis at 24 sidebands, and the device deck was run only at the best point. A neighbouring point that the analysis puts within a few tenths of a dB of it may be as good in the device deck.

The study holds only the ideal drive and the pair with its 5 pF hold cap. The LO buffer, the coupling caps, the bias resistors and mismatch are not in it. The block's own loss is set against the analysis in the report *The block's conversion loss against the conductance analysis*, also written by `make analysis`.
