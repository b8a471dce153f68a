# Conductance analysis against ngspice

Written by `make analysis` (`tclsh analysis/study.tcl`); edit those, not this file. Every figure below comes from that run.

The analysis (`analysis/conductance.tcl`) takes each switch's conductance from g(VGS) of one 7.5/0.15 um nfet_01v8_lvt finger at zero drain-source voltage, tabulated by an ngspice DC sweep (`analysis/gvgs.sp`) at the corner. The pair's g(t) over one LO period gives the Fourier terms of a conversion matrix over the sidebands fIF + n fLO (n = -24 to 24), closed by the 50 ohm source at every sideband and by 1 kohm in parallel with 5 pF at the IF port. The simulation (`analysis/core.sp`) drives the same pair of finger devices with ideal pulses and reads the 10 MHz product with the coherent 4096-point record (`benches/lib/spectrum.tcl`). The RF tone is 410 MHz at -30 dBm available. Gates are AC-coupled pulses of duty D (width at half swing), 50 ps edges, a swing about a bias of 0.4 V, switch B half an LO period after A. A sine drive of the same peak-to-peak swing is shown for comparison.

## Predicted against simulated loss

| Corner | Width a switch (um) | Drive | Duty | Swing (V) | Predicted (dB) | Simulated (dB) | Difference (dB) |
|---|---|---|---|---|---|---|---|
| tt | 120 | pulse | 0.15 | 0.9 | 10.21 | 10.01 | +0.20 |
| tt | 120 | pulse | 0.2 | 0.9 | 10.86 | 10.64 | +0.22 |
| tt | 120 | pulse | 0.25 | 0.9 | 12.08 | 11.85 | +0.23 |
| tt | 120 | pulse | 0.3 | 0.9 | 14.00 | 13.75 | +0.25 |
| tt | 120 | pulse | 0.4 | 0.9 | 21.38 | 20.85 | +0.53 |
| tt | 120 | pulse | 0.5 | 0.9 | 55.52 | 51.38 | +4.14 |
| tt | 120 | pulse | 0.15 | 1.2 | 10.17 | 9.94 | +0.23 |
| tt | 120 | pulse | 0.2 | 1.2 | 10.85 | 10.57 | +0.27 |
| tt | 120 | pulse | 0.25 | 1.2 | 12.09 | 11.81 | +0.27 |
| tt | 120 | pulse | 0.3 | 1.2 | 14.08 | 13.79 | +0.29 |
| tt | 120 | pulse | 0.4 | 1.2 | 21.72 | 20.98 | +0.74 |
| tt | 120 | pulse | 0.5 | 1.2 | 59.88 | 53.31 | +6.57 |
| tt | 120 | sine | - | 0.9 | 15.11 | 15.23 | -0.12 |
| tt | 120 | sine | - | 1.2 | 17.06 | 17.17 | -0.12 |
| tt | 240 | pulse | 0.15 | 0.9 | 10.13 | 9.84 | +0.30 |
| tt | 240 | pulse | 0.2 | 0.9 | 10.81 | 10.40 | +0.40 |
| tt | 240 | pulse | 0.25 | 0.9 | 12.06 | 11.70 | +0.35 |
| tt | 240 | pulse | 0.3 | 0.9 | 14.08 | 13.68 | +0.40 |
| tt | 240 | pulse | 0.4 | 0.9 | 21.82 | 20.86 | +0.96 |
| tt | 240 | pulse | 0.5 | 0.9 | 60.34 | 54.03 | +6.31 |
| tt | 240 | pulse | 0.15 | 1.2 | 10.12 | 9.80 | +0.32 |
| tt | 240 | pulse | 0.2 | 1.2 | 10.81 | 10.53 | +0.28 |
| tt | 240 | pulse | 0.25 | 1.2 | 12.10 | 11.76 | +0.34 |
| tt | 240 | pulse | 0.3 | 1.2 | 14.20 | 13.67 | +0.53 |
| tt | 240 | pulse | 0.4 | 1.2 | 22.15 | 21.13 | +1.02 |
| tt | 240 | pulse | 0.5 | 1.2 | 65.15 | 55.70 | +9.44 |
| tt | 240 | sine | - | 0.9 | 16.26 | 16.39 | -0.13 |
| tt | 240 | sine | - | 1.2 | 18.59 | 18.72 | -0.12 |
| tt | 480 | pulse | 0.15 | 0.9 | 10.11 | 9.86 | +0.26 |
| tt | 480 | pulse | 0.2 | 0.9 | 10.79 | 10.35 | +0.44 |
| tt | 480 | pulse | 0.25 | 0.9 | 12.10 | 11.61 | +0.49 |
| tt | 480 | pulse | 0.3 | 0.9 | 14.24 | 13.59 | +0.65 |
| tt | 480 | pulse | 0.4 | 0.9 | 22.22 | 20.97 | +1.26 |
| tt | 480 | pulse | 0.5 | 0.9 | 65.69 | 55.75 | +9.94 |
| tt | 480 | pulse | 0.15 | 1.2 | 10.10 | 9.77 | +0.33 |
| tt | 480 | pulse | 0.2 | 1.2 | 10.81 | 10.47 | +0.33 |
| tt | 480 | pulse | 0.25 | 1.2 | 12.18 | 11.49 | +0.69 |
| tt | 480 | pulse | 0.3 | 1.2 | 14.40 | 13.46 | +0.93 |
| tt | 480 | pulse | 0.4 | 1.2 | 22.48 | 21.23 | +1.25 |
| tt | 480 | pulse | 0.5 | 1.2 | 70.76 | 61.13 | +9.64 |
| tt | 480 | sine | - | 0.9 | 17.86 | 18.01 | -0.14 |
| tt | 480 | sine | - | 1.2 | 20.45 | 20.60 | -0.16 |
| ss_1v10 | 120 | pulse | 0.15 | 0.9 | 10.29 | 10.13 | +0.16 |
| ss_1v10 | 120 | pulse | 0.2 | 0.9 | 10.92 | 10.72 | +0.20 |
| ss_1v10 | 120 | pulse | 0.25 | 0.9 | 12.12 | 11.92 | +0.19 |
| ss_1v10 | 120 | pulse | 0.3 | 0.9 | 14.00 | 13.80 | +0.21 |
| ss_1v10 | 120 | pulse | 0.4 | 0.9 | 21.18 | 20.77 | +0.40 |
| ss_1v10 | 120 | pulse | 0.5 | 0.9 | 53.43 | 50.35 | +3.08 |
| ss_1v10 | 120 | pulse | 0.15 | 1.2 | 10.22 | 10.02 | +0.20 |
| ss_1v10 | 120 | pulse | 0.2 | 1.2 | 10.88 | 10.66 | +0.22 |
| ss_1v10 | 120 | pulse | 0.25 | 1.2 | 12.10 | 11.83 | +0.27 |
| ss_1v10 | 120 | pulse | 0.3 | 1.2 | 14.04 | 13.79 | +0.26 |
| ss_1v10 | 120 | pulse | 0.4 | 1.2 | 21.51 | 20.92 | +0.60 |
| ss_1v10 | 120 | pulse | 0.5 | 1.2 | 57.52 | 52.61 | +4.91 |
| ss_1v10 | 120 | sine | - | 0.9 | 15.16 | 15.27 | -0.11 |
| ss_1v10 | 120 | sine | - | 1.2 | 16.70 | 16.81 | -0.11 |
| ss_1v10 | 240 | pulse | 0.15 | 0.9 | 10.19 | 9.91 | +0.27 |
| ss_1v10 | 240 | pulse | 0.2 | 0.9 | 10.83 | 10.48 | +0.35 |
| ss_1v10 | 240 | pulse | 0.25 | 0.9 | 12.06 | 11.75 | +0.31 |
| ss_1v10 | 240 | pulse | 0.3 | 0.9 | 14.03 | 13.63 | +0.40 |
| ss_1v10 | 240 | pulse | 0.4 | 0.9 | 21.61 | 20.82 | +0.78 |
| ss_1v10 | 240 | pulse | 0.5 | 0.9 | 57.86 | 53.40 | +4.46 |
| ss_1v10 | 240 | pulse | 0.15 | 1.2 | 10.14 | 9.91 | +0.23 |
| ss_1v10 | 240 | pulse | 0.2 | 1.2 | 10.82 | 10.52 | +0.31 |
| ss_1v10 | 240 | pulse | 0.25 | 1.2 | 12.08 | 11.79 | +0.29 |
| ss_1v10 | 240 | pulse | 0.3 | 1.2 | 14.13 | 13.73 | +0.40 |
| ss_1v10 | 240 | pulse | 0.4 | 1.2 | 21.96 | 21.01 | +0.95 |
| ss_1v10 | 240 | pulse | 0.5 | 1.2 | 62.54 | 55.80 | +6.73 |
| ss_1v10 | 240 | sine | - | 0.9 | 16.22 | 16.34 | -0.12 |
| ss_1v10 | 240 | sine | - | 1.2 | 18.23 | 18.34 | -0.11 |
| ss_1v10 | 480 | pulse | 0.15 | 0.9 | 10.17 | 9.91 | +0.27 |
| ss_1v10 | 480 | pulse | 0.2 | 0.9 | 10.81 | 10.41 | +0.40 |
| ss_1v10 | 480 | pulse | 0.25 | 0.9 | 12.08 | 11.64 | +0.43 |
| ss_1v10 | 480 | pulse | 0.3 | 0.9 | 14.16 | 13.57 | +0.59 |
| ss_1v10 | 480 | pulse | 0.4 | 0.9 | 22.04 | 20.86 | +1.18 |
| ss_1v10 | 480 | pulse | 0.5 | 0.9 | 62.98 | 55.82 | +7.15 |
| ss_1v10 | 480 | pulse | 0.15 | 1.2 | 10.12 | 9.81 | +0.31 |
| ss_1v10 | 480 | pulse | 0.2 | 1.2 | 10.81 | 10.52 | +0.29 |
| ss_1v10 | 480 | pulse | 0.25 | 1.2 | 12.13 | 11.48 | +0.66 |
| ss_1v10 | 480 | pulse | 0.3 | 1.2 | 14.30 | 13.65 | +0.66 |
| ss_1v10 | 480 | pulse | 0.4 | 1.2 | 22.34 | 21.16 | +1.18 |
| ss_1v10 | 480 | pulse | 0.5 | 1.2 | 68.01 | 59.80 | +8.21 |
| ss_1v10 | 480 | sine | - | 0.9 | 17.89 | 18.00 | -0.12 |
| ss_1v10 | 480 | sine | - | 1.2 | 20.19 | 20.32 | -0.12 |

At tt 6 of the points differ by more than 1.5 dB (largest 9.94 dB):

- 120 um, pulse, duty 0.5, swing 0.9 V: predicted 55.52 dB, simulated 51.38 dB
- 120 um, pulse, duty 0.5, swing 1.2 V: predicted 59.88 dB, simulated 53.31 dB
- 240 um, pulse, duty 0.5, swing 0.9 V: predicted 60.34 dB, simulated 54.03 dB
- 240 um, pulse, duty 0.5, swing 1.2 V: predicted 65.15 dB, simulated 55.70 dB
- 480 um, pulse, duty 0.5, swing 0.9 V: predicted 65.69 dB, simulated 55.75 dB
- 480 um, pulse, duty 0.5, swing 1.2 V: predicted 70.76 dB, simulated 61.13 dB

The points that differ most are those at 50 % duty, where the two switches' conductances nearly add up to a constant and the 2fLO term almost cancels, so the loss is 50 to 70 dB. The analysis leaves out the device capacitances, and we expect them to set what remains of the product there. That was not checked by a run.

![predicted against simulated loss](analysis.png)

## Lowest loss at ss_1v10

The analysis searched widths of 120, 240, 360, 480 um a switch, duties of 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5 and biases of 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7 V at ss_1v10, with a swing of 0.917 V (1.1 V through a coupling cap of five gate capacitances). The lowest predicted loss is 10.10 dB at 480 um a switch, duty 0.15 and bias 0.3 V. The core deck simulated at that drive reads 9.60 dB, which is below the 15 dB limit.

| Width a switch (um) | Lowest predicted loss (dB) | Duty | Bias (V) |
|---|---|---|---|
| 120 | 10.29 | 0.15 | 0.4 |
| 240 | 10.16 | 0.15 | 0.3 |
| 360 | 10.12 | 0.15 | 0.3 |
| 480 | 10.10 | 0.15 | 0.3 |

The optimum duty sits at the narrowest pulse searched, which is also the narrowest that the LO buffer is planned to make. Width buys little once the drive is ideal, so the choice of width for the block will rest on the gate capacitance that the LO buffer and the coupling caps must drive, and on matching.

The search holds only the ideal drive and the pair with its 5 pF hold cap. The LO buffer, the coupling caps and the bias resistors are not in it, and neither is mismatch.
