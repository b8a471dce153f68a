# 1x rejection over mismatch

Written by `make rejection` (`tclsh analysis/rejection_study.tcl`) at commit fed1378. Edit that script, not this file. Every figure below is computed from the conversion testbench on the schematic of `cuapair_shm2x` with 40 mismatch samples at each corner of the rej1x row (`signoff sim signoff/shm2x.toml conversion --corner tt,ss_1v10,ss_1v32,ff_1v10,ff_1v32 --schematic --samples 40 --out build/rejection/sim`, the samples and seeds of the sign-off run).

Each sample's rejection is predicted from its gates' skew dt and width difference dw as 47.5 dB - 20 log10(|e| / 5 ps) with e = dt + j dw / (2 tan(pi D)), D the mean duty of the two gates. The prediction holds the switches matched and takes only the gates' timing, so it reads high where the switches themselves, the coupling caps or anything else adds a 1x term. The duty difference of A and B is dw over the 5 ns period, so it carries the same information as dw.

## Statistic at each corner

| Corner | Mean (dB) | Sigma (dB) | Mean - 3 sigma (dB) | Predicted from skew and width (dB) | Predicted from the gate waveforms (dB) | r, skew and width | r, skew alone | r, width alone | r, gate waveforms | rms error, skew and width (dB) | rms error, gate waveforms (dB) | lo_iso mean - 3 sigma (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 58.01 | 6.85 | 37.45 | 34.91 | 37.12 | 0.940 | 0.668 | 0.328 | 0.981 | 3.74 | 1.34 | 79.75 |
| ss_1v10 | 55.67 | 7.13 | 34.29 | 30.90 | 31.59 | 0.930 | 0.689 | 0.484 | 0.976 | 3.48 | 2.07 | 80.00 |
| ss_1v32 | 59.12 | 6.58 | 39.37 | 37.40 | 38.50 | 0.930 | 0.686 | 0.316 | 0.987 | 3.19 | 1.20 | 81.00 |
| ff_1v10 | 55.91 | 6.54 | 36.28 | 31.28 | 36.42 | 0.948 | 0.795 | 0.583 | 0.992 | 3.82 | 1.02 | 78.70 |
| ff_1v32 | 59.46 | 6.57 | 39.76 | 36.34 | 38.49 | 0.919 | 0.729 | 0.345 | 0.991 | 3.96 | 1.17 | 77.35 |

## What the drive's sigmas predict

The same model, fed not with each sample's own skew and width difference but with normal draws of the corner's measured sigmas at its mean duty, gives the statistic that those sigmas predict for a set of 40 samples: the median and the 10th and 90th percentiles over 1000 sets (Tcl's generator, seed 20261223).

| Corner | Skew sigma (ps) | Width difference sigma (ps) | Predicted mean - 3 sigma, median (dB) | 10th to 90th percentile (dB) | Measured mean - 3 sigma (dB) |
|---|---|---|---|---|---|
| tt | 1.98 | 4.27 | 37.18 | 33.80 to 39.79 | 37.45 |
| ss_1v10 | 2.53 | 5.48 | 35.36 | 32.04 to 38.03 | 34.29 |
| ss_1v32 | 1.62 | 3.67 | 39.32 | 35.97 to 42.00 | 39.37 |
| ff_1v10 | 2.50 | 5.20 | 34.71 | 31.32 to 37.28 | 36.28 |
| ff_1v32 | 1.63 | 3.54 | 38.82 | 35.44 to 41.40 | 39.76 |

The last prediction of the first table runs the conductance analysis (`analysis/conductance.tcl`) on each sample's own recorded gate waveforms, with the g(VGS) table of one finger at the corner's process and temperature and both switches matched, 16 fingers a switch as in `cuapair_swpair_w120`: the 1x loss at 15 MHz minus the 2x loss at 10 MHz. It sees each gate's whole pulse, so a width difference that comes from unequal edges counts only as far as it changes the switches' conductance.

The least statistic is 34.29 dB at ss_1v10, 9.29 dB above the 25 dB limit.
The prediction that follows the samples best (the highest correlation r) is the gate waveforms at every corner.
The measured statistic minus the median that the drive's sigmas predict is -1.08 to +1.57 dB over the corners.
The measured statistic minus the one predicted from skew and width is +1.97 to +5.00 dB over the corners; over 3 dB at ss_1v10 (+3.39 dB), ff_1v10 (+5.00 dB), ff_1v32 (+3.41 dB).
The measured statistic minus the one predicted from the gate waveforms is -0.14 to +2.70 dB over the corners; no corner differs by more than 3 dB.

## Samples at ss_1v10

![Histogram of rej1x_db at ss_1v10, made by make rejection at commit fed1378](rejection.png)

| Sample | Skew (ps) | Width difference (ps) | Duty A - B (1e-3) | rej1x (dB) | From skew and width (dB) | Skew alone (dB) | Width alone (dB) | From the gate waveforms (dB) |
|---|---|---|---|---|---|---|---|---|
| 1 | -5.07 | -5.67 | -1.134 | 46.15 | 45.81 | 47.38 | 51.00 | 45.86 |
| 2 | -0.86 | -3.08 | -0.615 | 57.09 | 55.40 | 62.76 | 56.29 | 57.57 |
| 3 | +1.18 | -0.47 | -0.095 | 60.38 | 59.84 | 60.08 | 72.58 | 59.29 |
| 4 | +2.91 | -12.20 | -2.441 | 47.75 | 43.70 | 52.19 | 44.36 | 48.09 |
| 5 | +3.22 | +3.86 | +0.771 | 50.53 | 49.57 | 51.32 | 54.37 | 50.02 |
| 6 | +0.06 | -2.88 | -0.576 | 56.99 | 56.83 | 85.98 | 56.83 | 59.31 |
| 7 | +0.80 | -1.68 | -0.336 | 61.74 | 59.39 | 63.41 | 61.58 | 61.99 |
| 8 | -0.14 | -8.03 | -1.606 | 53.54 | 47.98 | 78.74 | 47.98 | 53.25 |
| 9 | -0.06 | +0.57 | +0.114 | 75.75 | 70.72 | 86.04 | 70.85 | 80.45 |
| 10 | -1.82 | +11.29 | +2.259 | 49.85 | 44.67 | 56.27 | 44.99 | 50.23 |
| 11 | +2.29 | +1.52 | +0.305 | 53.79 | 53.67 | 54.29 | 62.43 | 53.18 |
| 12 | -0.47 | +9.25 | +1.851 | 53.76 | 46.70 | 68.08 | 46.73 | 53.87 |
| 13 | -0.45 | +9.05 | +1.810 | 52.30 | 46.92 | 68.45 | 46.95 | 52.28 |
| 14 | -2.48 | +10.26 | +2.051 | 49.42 | 45.19 | 53.58 | 45.87 | 49.99 |
| 15 | -1.89 | +0.92 | +0.183 | 55.73 | 55.62 | 55.96 | 66.84 | 55.45 |
| 16 | -0.35 | +1.08 | +0.217 | 67.86 | 64.21 | 70.52 | 65.36 | 67.15 |
| 17 | -4.87 | +4.23 | +0.845 | 46.90 | 46.71 | 47.72 | 53.53 | 47.02 |
| 18 | +0.38 | -5.28 | -1.056 | 56.93 | 51.54 | 69.83 | 51.61 | 56.57 |
| 19 | +0.29 | -1.10 | -0.221 | 60.33 | 64.42 | 72.31 | 65.18 | 63.73 |
| 20 | -0.68 | -2.34 | -0.467 | 58.72 | 57.74 | 64.81 | 58.69 | 57.73 |
| 21 | +6.38 | +3.22 | +0.645 | 44.79 | 45.01 | 45.38 | 55.92 | 44.50 |
| 22 | +5.98 | -0.91 | -0.183 | 45.60 | 45.92 | 45.95 | 66.81 | 45.27 |
| 23 | +2.58 | -6.58 | -1.315 | 51.58 | 48.12 | 53.24 | 49.71 | 50.92 |
| 24 | +6.69 | +0.31 | +0.062 | 44.67 | 44.97 | 44.98 | 76.30 | 44.27 |
| 25 | -0.13 | +0.27 | +0.055 | 69.18 | 75.20 | 79.27 | 77.36 | 78.45 |
| 26 | -2.16 | +1.87 | +0.374 | 54.29 | 53.78 | 54.78 | 60.65 | 54.35 |
| 27 | -3.51 | -3.84 | -0.769 | 49.28 | 49.06 | 50.57 | 54.38 | 49.16 |
| 28 | -0.39 | -3.29 | -0.658 | 58.41 | 55.54 | 69.55 | 55.72 | 60.77 |
| 29 | -0.57 | -2.89 | -0.577 | 62.87 | 56.44 | 66.44 | 56.90 | 62.89 |
| 30 | +1.58 | -3.92 | -0.783 | 54.80 | 52.53 | 57.49 | 54.19 | 55.42 |
| 31 | -0.76 | +2.13 | +0.427 | 60.26 | 58.14 | 63.84 | 59.51 | 60.86 |
| 32 | +0.30 | -14.97 | -2.995 | 47.59 | 42.54 | 72.08 | 42.55 | 48.02 |
| 33 | -2.06 | +5.40 | +1.081 | 53.84 | 49.92 | 55.19 | 51.45 | 53.41 |
| 34 | +0.73 | +2.73 | +0.547 | 59.91 | 56.57 | 64.21 | 57.39 | 59.67 |
| 35 | +1.23 | -0.13 | -0.027 | 58.16 | 59.65 | 59.66 | 83.54 | 58.76 |
| 36 | +0.19 | -3.10 | -0.619 | 57.87 | 56.19 | 75.90 | 56.24 | 63.42 |
| 37 | -0.76 | +1.71 | +0.342 | 61.00 | 59.48 | 63.91 | 61.42 | 62.37 |
| 38 | +2.35 | +4.89 | +0.979 | 52.03 | 50.05 | 54.05 | 52.26 | 51.58 |
| 39 | -0.40 | +1.17 | +0.234 | 69.03 | 63.42 | 69.34 | 64.70 | 68.33 |
| 40 | +0.07 | -4.82 | -0.964 | 56.25 | 52.41 | 84.22 | 52.41 | 56.30 |
