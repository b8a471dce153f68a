# Idler terminations of the mixer

Written by `make idler` (`tclsh analysis/idler_study.tcl`) at commit 4667c21. Edit that script, not this file.

The idler testbench (`benches/idler.sp`) runs the block at tt on the schematic with one 410 MHz tone at -30 dBm and the conversion testbench's LO, four ways: the pair as built and a single switch (gate B held at VSS through 1 milliohm by the testbench), each with the RF port's idlers in 50 ohm (the source alone) and shorted. The short is the ideal network `benches/lib/idler_trap.sp` across the port, open at every sideband fIF + n fLO with n even up to |n| = 24 and a short at the idlers, the sidebands with n odd, and at every multiple of fLO. Its port check (`benches/lib/idler.tcl`) held at every one of those frequencies in this run.

| Case | Conversion loss (dB) |
|---|---|
| pair, short | 11.110 |
| pair, 50 ohm | 10.991 |
| single, short | 11.649 |
| single, 50 ohm | 12.382 |

From the idlers shorted to the idlers in 50 ohm the pair's loss changes by 0.12 dB (`dcl_pair_db`, at most 0.5 dB asked) and the single switch's rises by 0.73 dB (`dcl_single_db`, at least 1 dB asked). The pair's row is met. The single switch's row is not met.

## Currents at the RF port

The block's current at the RF port, the source's current less the idler branch's, read from each record's spectrum (uA, amplitude):

| Case | 10 MHz | 190 MHz | 200 MHz | 210 MHz | 390 MHz | 400 MHz | 410 MHz | 590 MHz | 610 MHz |
|---|---|---|---|---|---|---|---|---|---|
| pair, short | 13.03 | 0.01 | 0.11 | 0.04 | 34.61 | 135.53 | 70.57 | 0.10 | 0.05 |
| pair, 50 ohm | 13.34 | 0.07 | 0.01 | 0.04 | 33.92 | 82.33 | 69.01 | 0.05 | 0.07 |
| single, short | 12.27 | 8.31 | 43.75 | 28.26 | 17.34 | 67.90 | 45.25 | 20.68 | 48.45 |
| single, 50 ohm | 11.29 | 5.02 | 32.86 | 23.18 | 11.62 | 48.27 | 35.48 | 15.09 | 36.59 |

## The conductance analysis

The conductance analysis (`analysis/conductance.tcl`, 24 sidebands, g(VGS) of one finger at tt, no charge) takes gate A's drive from the pair's record in 50 ohm: duty 0.2151, swing 1.167 V, mean 0.476 V and linear edges of 132 ps. It reads the loss with a 50 ohm source at every sideband, and with a short at every sideband with n odd, for the pair and for switch A alone:

| Switches | Idlers shorted (dB) | Idlers in 50 ohm (dB) | Change (dB) |
|---|---|---|---|
| pair | 11.150 | 11.150 | +0.000 |
| single | 11.730 | 12.530 | +0.801 |
