# Conductance analysis against ngspice

Written by `make analysis` (`tclsh analysis/study.tcl`) at commit fed1378. Edit that script, not this file. Every figure and every statement below is computed by that run.

The analysis (`analysis/conductance.tcl`) takes each switch's conductance from g(VGS) of one 7.5/0.15 um nfet_01v8_lvt finger of `cuapair_swpair_w120` at zero drain-source voltage, tabulated by an ngspice DC sweep (`analysis/gvgs.sp`) at the corner. The pair's g(t) over one LO period gives the Fourier terms of a conversion matrix over the sidebands fIF + n fLO (n = -24 to 24), closed by the 50 ohm source at every sideband and by 1 kohm in parallel with 5 pF at the IF port. The RF tone is 410 MHz at -30 dBm available. Gates are AC-coupled pulses of duty D (width at half swing) with 50 ps edges about a bias of 0.4 V, switch B half an LO period after A. A sine drive of the same peak-to-peak swing is shown for comparison.

The gate swing is the corner's supply times a coupling ratio k of 0.833 or 1.000, so it is 1.000 and 1.200 V at tt (supply 1.20 V), and 0.917 and 1.100 V at ss_1v10 (supply 1.10 V). The study writes the supply into every deck as `vdd`, and the gate swing read back from every record is within 0.41 mV of k times that supply.

Three decks read the 10 MHz product of the same drive from the coherent 4096-point record (`benches/lib/spectrum.tcl`), all from `analysis/core.sp`:

| Deck | Switches | Times and hold cap |
|---|---|---|
| device | nfet_01v8_lvt fingers of the kit's model | as given |
| slow | the same fingers | every time and the hold cap multiplied by 1000, so that each termination is the same at its sideband and the devices' charge currents are divided by 1000 |
| table | behavioural switches that follow the analysis' g(VGS) table and carry no charge | as given |

## Predicted against simulated loss

| Corner | Width a switch (um) | Drive | Duty | k | Swing (V) | Predicted (dB) | Table deck (dB) | Slow deck (dB) | Device deck (dB) | Predicted - device (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 120 | pulse | 0.15 | 0.833 | 1.000 | 10.19 | 10.16 | 10.16 | 10.03 | +0.16 |
| tt | 120 | pulse | 0.2 | 0.833 | 1.000 | 10.85 | 10.76 | 10.78 | 10.62 | +0.24 |
| tt | 120 | pulse | 0.25 | 0.833 | 1.000 | 12.08 | 11.96 | 11.96 | 11.85 | +0.22 |
| tt | 120 | pulse | 0.3 | 0.833 | 1.000 | 14.03 | 13.88 | 13.84 | 13.75 | +0.28 |
| tt | 120 | pulse | 0.4 | 0.833 | 1.000 | 21.51 | 21.00 | 21.04 | 20.89 | +0.62 |
| tt | 120 | pulse | 0.5 | 0.833 | 1.000 | 57.20 | 50.27 | 50.54 | 51.93 | +5.26 |
| tt | 120 | pulse | 0.15 | 1.000 | 1.200 | 10.17 | 10.13 | 10.13 | 9.93 | +0.24 |
| tt | 120 | pulse | 0.2 | 1.000 | 1.200 | 10.85 | 10.74 | 10.75 | 10.58 | +0.27 |
| tt | 120 | pulse | 0.25 | 1.000 | 1.200 | 12.09 | 11.94 | 11.95 | 11.79 | +0.30 |
| tt | 120 | pulse | 0.3 | 1.000 | 1.200 | 14.08 | 13.88 | 13.86 | 13.80 | +0.27 |
| tt | 120 | pulse | 0.4 | 1.000 | 1.200 | 21.72 | 21.11 | 21.14 | 20.98 | +0.74 |
| tt | 120 | pulse | 0.5 | 1.000 | 1.200 | 59.88 | 51.95 | 52.29 | 52.53 | +7.35 |
| tt | 120 | sine | - | 0.833 | 1.000 | 15.75 | 15.74 | 15.86 | 15.86 | -0.12 |
| tt | 120 | sine | - | 1.000 | 1.200 | 17.06 | 17.06 | 17.16 | 17.17 | -0.12 |
| tt | 240 | pulse | 0.15 | 0.833 | 1.000 | 10.13 | 10.06 | 10.07 | 9.79 | +0.34 |
| tt | 240 | pulse | 0.2 | 0.833 | 1.000 | 10.81 | 10.68 | 10.70 | 10.45 | +0.36 |
| tt | 240 | pulse | 0.25 | 0.833 | 1.000 | 12.07 | 11.90 | 11.91 | 11.69 | +0.38 |
| tt | 240 | pulse | 0.3 | 0.833 | 1.000 | 14.12 | 13.86 | 13.84 | 13.66 | +0.46 |
| tt | 240 | pulse | 0.4 | 0.833 | 1.000 | 21.96 | 21.17 | 21.20 | 20.98 | +0.98 |
| tt | 240 | pulse | 0.5 | 0.833 | 1.000 | 62.22 | 52.14 | 52.44 | 55.25 | +6.97 |
| tt | 240 | pulse | 0.15 | 1.000 | 1.200 | 10.12 | 10.05 | 10.06 | 9.82 | +0.30 |
| tt | 240 | pulse | 0.2 | 1.000 | 1.200 | 10.81 | 10.67 | 10.69 | 10.54 | +0.27 |
| tt | 240 | pulse | 0.25 | 1.000 | 1.200 | 12.10 | 11.90 | 11.92 | 11.79 | +0.31 |
| tt | 240 | pulse | 0.3 | 1.000 | 1.200 | 14.20 | 13.87 | 13.87 | 13.73 | +0.47 |
| tt | 240 | pulse | 0.4 | 1.000 | 1.200 | 22.15 | 21.25 | 21.29 | 21.13 | +1.02 |
| tt | 240 | pulse | 0.5 | 1.000 | 1.200 | 65.15 | 54.38 | 53.98 | 54.91 | +10.24 |
| tt | 240 | sine | - | 0.833 | 1.000 | 17.05 | 17.05 | 17.16 | 17.18 | -0.13 |
| tt | 240 | sine | - | 1.000 | 1.200 | 18.59 | 18.59 | 18.69 | 18.72 | -0.12 |
| tt | 480 | pulse | 0.15 | 0.833 | 1.000 | 10.11 | 10.03 | 10.04 | 9.76 | +0.35 |
| tt | 480 | pulse | 0.2 | 0.833 | 1.000 | 10.80 | 10.65 | 10.67 | 10.48 | +0.32 |
| tt | 480 | pulse | 0.25 | 0.833 | 1.000 | 12.13 | 11.88 | 11.90 | 11.72 | +0.41 |
| tt | 480 | pulse | 0.3 | 0.833 | 1.000 | 14.30 | 13.87 | 13.86 | 13.57 | +0.73 |
| tt | 480 | pulse | 0.4 | 0.833 | 1.000 | 22.33 | 21.31 | 21.33 | 20.94 | +1.39 |
| tt | 480 | pulse | 0.5 | 0.833 | 1.000 | 67.69 | 54.50 | 54.50 | 58.71 | +8.98 |
| tt | 480 | pulse | 0.15 | 1.000 | 1.200 | 10.10 | 10.02 | 10.03 | 9.74 | +0.36 |
| tt | 480 | pulse | 0.2 | 1.000 | 1.200 | 10.81 | 10.64 | 10.65 | 10.45 | +0.36 |
| tt | 480 | pulse | 0.25 | 1.000 | 1.200 | 12.18 | 11.88 | 11.90 | 11.50 | +0.67 |
| tt | 480 | pulse | 0.3 | 1.000 | 1.200 | 14.40 | 13.88 | 13.88 | 13.61 | +0.78 |
| tt | 480 | pulse | 0.4 | 1.000 | 1.200 | 22.48 | 21.36 | 21.41 | 20.97 | +1.52 |
| tt | 480 | pulse | 0.5 | 1.000 | 1.200 | 70.76 | 57.53 | 55.96 | 59.51 | +11.25 |
| tt | 480 | sine | - | 0.833 | 1.000 | 18.77 | 18.76 | 18.88 | 18.91 | -0.15 |
| tt | 480 | sine | - | 1.000 | 1.200 | 20.45 | 20.44 | 20.54 | 20.60 | -0.16 |
| ss_1v10 | 120 | pulse | 0.15 | 0.833 | 0.917 | 10.29 | 10.27 | 10.27 | 10.12 | +0.16 |
| ss_1v10 | 120 | pulse | 0.2 | 0.833 | 0.917 | 10.91 | 10.85 | 10.86 | 10.74 | +0.17 |
| ss_1v10 | 120 | pulse | 0.25 | 0.833 | 0.917 | 12.11 | 12.02 | 12.02 | 11.91 | +0.20 |
| ss_1v10 | 120 | pulse | 0.3 | 0.833 | 0.917 | 14.00 | 13.90 | 13.88 | 13.79 | +0.21 |
| ss_1v10 | 120 | pulse | 0.4 | 0.833 | 0.917 | 21.20 | 20.87 | 20.90 | 20.78 | +0.42 |
| ss_1v10 | 120 | pulse | 0.5 | 0.833 | 0.917 | 53.70 | 49.13 | 49.22 | 50.97 | +2.72 |
| ss_1v10 | 120 | pulse | 0.15 | 1.000 | 1.100 | 10.24 | 10.21 | 10.21 | 10.05 | +0.19 |
| ss_1v10 | 120 | pulse | 0.2 | 1.000 | 1.100 | 10.89 | 10.80 | 10.82 | 10.68 | +0.20 |
| ss_1v10 | 120 | pulse | 0.25 | 1.000 | 1.100 | 12.10 | 11.99 | 12.00 | 11.91 | +0.19 |
| ss_1v10 | 120 | pulse | 0.3 | 1.000 | 1.100 | 14.03 | 13.90 | 13.85 | 13.75 | +0.28 |
| ss_1v10 | 120 | pulse | 0.4 | 1.000 | 1.100 | 21.42 | 20.97 | 21.00 | 20.90 | +0.52 |
| ss_1v10 | 120 | pulse | 0.5 | 1.000 | 1.100 | 56.32 | 50.52 | 50.94 | 52.11 | +4.21 |
| ss_1v10 | 120 | sine | - | 0.833 | 0.917 | 15.23 | 15.23 | 15.34 | 15.34 | -0.11 |
| ss_1v10 | 120 | sine | - | 1.000 | 1.100 | 16.15 | 16.15 | 16.26 | 16.26 | -0.11 |
| ss_1v10 | 240 | pulse | 0.15 | 0.833 | 0.917 | 10.18 | 10.14 | 10.14 | 9.91 | +0.27 |
| ss_1v10 | 240 | pulse | 0.2 | 0.833 | 0.917 | 10.83 | 10.73 | 10.75 | 10.52 | +0.31 |
| ss_1v10 | 240 | pulse | 0.25 | 0.833 | 0.917 | 12.06 | 11.93 | 11.93 | 11.72 | +0.34 |
| ss_1v10 | 240 | pulse | 0.3 | 0.833 | 0.917 | 14.04 | 13.86 | 13.84 | 13.63 | +0.40 |
| ss_1v10 | 240 | pulse | 0.4 | 0.833 | 0.917 | 21.63 | 21.05 | 21.07 | 20.80 | +0.84 |
| ss_1v10 | 240 | pulse | 0.5 | 0.833 | 0.917 | 58.18 | 50.89 | 51.05 | 53.10 | +5.08 |
| ss_1v10 | 240 | pulse | 0.15 | 1.000 | 1.100 | 10.15 | 10.10 | 10.11 | 9.86 | +0.30 |
| ss_1v10 | 240 | pulse | 0.2 | 1.000 | 1.100 | 10.82 | 10.71 | 10.73 | 10.51 | +0.32 |
| ss_1v10 | 240 | pulse | 0.25 | 1.000 | 1.100 | 12.07 | 11.92 | 11.93 | 11.67 | +0.41 |
| ss_1v10 | 240 | pulse | 0.3 | 1.000 | 1.100 | 14.10 | 13.87 | 13.83 | 13.70 | +0.40 |
| ss_1v10 | 240 | pulse | 0.4 | 1.000 | 1.100 | 21.86 | 21.15 | 21.19 | 20.97 | +0.89 |
| ss_1v10 | 240 | pulse | 0.5 | 1.000 | 1.100 | 61.20 | 52.49 | 52.77 | 55.35 | +5.85 |
| ss_1v10 | 240 | sine | - | 0.833 | 0.917 | 16.33 | 16.33 | 16.45 | 16.45 | -0.12 |
| ss_1v10 | 240 | sine | - | 1.000 | 1.100 | 17.56 | 17.55 | 17.66 | 17.67 | -0.11 |
| ss_1v10 | 480 | pulse | 0.15 | 0.833 | 0.917 | 10.17 | 10.10 | 10.11 | 9.87 | +0.30 |
| ss_1v10 | 480 | pulse | 0.2 | 0.833 | 0.917 | 10.81 | 10.69 | 10.71 | 10.33 | +0.48 |
| ss_1v10 | 480 | pulse | 0.25 | 0.833 | 0.917 | 12.08 | 11.90 | 11.90 | 11.65 | +0.43 |
| ss_1v10 | 480 | pulse | 0.3 | 0.833 | 0.917 | 14.17 | 13.86 | 13.85 | 13.56 | +0.61 |
| ss_1v10 | 480 | pulse | 0.4 | 0.833 | 0.917 | 22.06 | 21.21 | 21.23 | 20.92 | +1.14 |
| ss_1v10 | 480 | pulse | 0.5 | 0.833 | 0.917 | 63.32 | 53.01 | 53.05 | 56.90 | +6.42 |
| ss_1v10 | 480 | pulse | 0.15 | 1.000 | 1.100 | 10.14 | 10.06 | 10.08 | 9.80 | +0.34 |
| ss_1v10 | 480 | pulse | 0.2 | 1.000 | 1.100 | 10.81 | 10.67 | 10.68 | 10.48 | +0.33 |
| ss_1v10 | 480 | pulse | 0.25 | 1.000 | 1.100 | 12.11 | 11.89 | 11.92 | 11.65 | +0.47 |
| ss_1v10 | 480 | pulse | 0.3 | 1.000 | 1.100 | 14.26 | 13.87 | 13.85 | 13.63 | +0.63 |
| ss_1v10 | 480 | pulse | 0.4 | 1.000 | 1.100 | 22.26 | 21.30 | 21.34 | 21.15 | +1.11 |
| ss_1v10 | 480 | pulse | 0.5 | 1.000 | 1.100 | 66.59 | 55.13 | 54.52 | 58.12 | +8.47 |
| ss_1v10 | 480 | sine | - | 0.833 | 0.917 | 18.02 | 18.01 | 18.13 | 18.14 | -0.12 |
| ss_1v10 | 480 | sine | - | 1.000 | 1.100 | 19.45 | 19.44 | 19.55 | 19.57 | -0.12 |

![predicted against simulated loss](analysis.png)

## Points beyond 1.5 dB

At tt 7 of the 42 points differ by more than 1.5 dB (largest 11.25 dB):

- 120 um, pulse, duty 0.5, k = 0.833, swing 1.000 V: predicted 57.20 dB, device deck 51.93 dB
- 120 um, pulse, duty 0.5, k = 1.000, swing 1.200 V: predicted 59.88 dB, device deck 52.53 dB
- 240 um, pulse, duty 0.5, k = 0.833, swing 1.000 V: predicted 62.22 dB, device deck 55.25 dB
- 240 um, pulse, duty 0.5, k = 1.000, swing 1.200 V: predicted 65.15 dB, device deck 54.91 dB
- 480 um, pulse, duty 0.5, k = 0.833, swing 1.000 V: predicted 67.69 dB, device deck 58.71 dB
- 480 um, pulse, duty 0.4, k = 1.000, swing 1.200 V: predicted 22.48 dB, device deck 20.97 dB
- 480 um, pulse, duty 0.5, k = 1.000, swing 1.200 V: predicted 70.76 dB, device deck 59.51 dB

At ss_1v10 6 of the 42 points differ by more than 1.5 dB (largest 8.47 dB):

- 120 um, pulse, duty 0.5, k = 0.833, swing 0.917 V: predicted 53.70 dB, device deck 50.97 dB
- 120 um, pulse, duty 0.5, k = 1.000, swing 1.100 V: predicted 56.32 dB, device deck 52.11 dB
- 240 um, pulse, duty 0.5, k = 0.833, swing 0.917 V: predicted 58.18 dB, device deck 53.10 dB
- 240 um, pulse, duty 0.5, k = 1.000, swing 1.100 V: predicted 61.20 dB, device deck 55.35 dB
- 480 um, pulse, duty 0.5, k = 0.833, swing 0.917 V: predicted 63.32 dB, device deck 56.90 dB
- 480 um, pulse, duty 0.5, k = 1.000, swing 1.100 V: predicted 66.59 dB, device deck 58.12 dB

## Where the decks differ

At 50 % duty the device deck reads 50.97 to 59.51 dB and the analysis predicts 53.70 to 70.76 dB. The analysis puts the pair's 2fLO conductance term there at 1.37 to 1.47 % of its mean conductance, against 86.3 to 86.4 % at duty 0.15.

Each difference in the table below is taken point by point over both corners and every width and k, and given as its least and greatest value.

| Difference (dB) | Pulses below 50 % duty | Pulses at 50 % duty | Sines |
|---|---|---|---|
| predicted - device deck | +0.16 to +1.52 | +2.72 to +11.25 | -0.16 to -0.11 |
| predicted - table deck: the analysis against its own model | +0.02 to +1.12 | +4.57 to +13.23 | +0.00 to +0.01 |
| table deck - slow deck: g(VGS) against the devices with their charge currents divided by 1000 | -0.05 to +0.04 | -0.43 to +1.57 | -0.12 to -0.10 |
| slow deck - device deck: the devices' charge | +0.06 to +0.44 | -4.20 to -0.25 | -0.06 to +0.00 |

The predicted loss is above that of the device deck by 0.16 to 1.52 dB at every pulse point below 50 % duty.
The predicted loss is above that of the table deck by 0.02 to 1.12 dB at every pulse point below 50 % duty.

The analysis was also run with more sidebands at 480 um a switch and k = 1:

| Corner | Duty | 24 sidebands (dB) | 48 sidebands (dB) | 96 sidebands (dB) | Table deck (dB) |
|---|---|---|---|---|---|
| tt | 0.25 | 12.18 | 12.01 | 11.93 | 11.88 |
| tt | 0.5 | 70.76 | 67.16 | 60.44 | 57.53 |
| ss_1v10 | 0.25 | 12.11 | 11.98 | 11.92 | 11.89 |
| ss_1v10 | 0.5 | 66.59 | 63.09 | 57.07 | 55.13 |

Going from 24 to 96 sidebands changes the prediction at these points by -10.32 to -0.19 dB. Its distance from the table deck is 0.22 to 13.23 dB at 24 sidebands and 0.03 to 2.91 dB at 96.

## Lowest loss at ss_1v10

The analysis searched widths of 120, 240, 360, 480 um a switch, duties of 0.05 to 0.5 in steps of 0.05 and biases of 0.0 to 0.7 V in steps of 0.05 V at ss_1v10, with a swing of 0.917 V (k = 0.833 at 1.10 V). The lowest predicted loss is 9.99 dB at 480 um a switch, duty 0.1 and bias 0.25 V.

The optimum duty, 0.1, lies inside the range searched (0.05 to 0.5). The optimum bias, 0.25 V, lies inside the range searched (0.0 V to 0.7 V). The optimum width, 480 um, is the highest searched, so the search does not show whether a value above it would do better.

The device deck at that drive reads 9.35 dB, 0.64 dB below the predicted loss and below the specification's 15 dB limit of SSB conversion loss.

| Width a switch (um) | Lowest predicted loss (dB) | Duty | Bias (V) | At the edge of the search |
|---|---|---|---|---|
| 120 | 10.29 | 0.15 | 0.4 | no |
| 240 | 10.10 | 0.1 | 0.3 | no |
| 360 | 10.02 | 0.1 | 0.3 | no |
| 480 | 9.99 | 0.1 | 0.25 | no |

Going from 120 to 480 um a switch lowers the lowest predicted loss by 0.30 dB.
Within the duties of 0.15 to 0.25 that the LO buffer is to make, the lowest predicted loss is 10.10 dB at 480 um, duty 0.15 (the narrowest of that range) and bias 0.25 V, 0.11 dB above the search's lowest.

The search and the decks hold only the ideal drive and the pair with its 5 pF hold cap. The LO buffer, the coupling caps and the bias resistors are not in them, and neither is mismatch.
