# Trim report

This record is written by `tclsh scripts/trim_report.tcl record build/signoff/shim_rail/spec/trim records/trim_report.md "signoff run signoff/shim_rail.toml" 20` at revision e15830b. It reads the 20 mismatch samples that `signoff run signoff/shim_rail.toml` left in `build/signoff/shim_rail/spec/trim`, one trim bench log per sample.

Each sample was trimmed at tt and then measured with its code held at four supplies and temperatures. The untrimmed and held offsets are signed readings of V(IFP) - V(IFN), and the trimmed offset is absolute. Sigma is the sample standard deviation, divided by N - 1.

## Figures

| Figure | Value | Sample |
|---|---|---|
| untrimmed offset mean (mV) | -2.05 | |
| untrimmed offset sigma (mV) | 10.55 | |
| worst untrimmed offset (mV) | 34.84 | 16 |
| worst trimmed offset (mV) | 1.48 | 7 |
| worst held offset (mV) | 6.95 at 1.32 V and -40 C | 16 |
| codes with TRIM5 set | 14 of 20 | |
| largest magnitude | 12 | 16 |
| codes in range | 20 of 20 | |

## Samples

| Sample | Untrimmed (mV) | Code | Trimmed (mV) | Worst held (mV) |
|---|---|---|---|---|
| 1 | -12.25 | 36 | 1.00 | -3.38 |
| 2 | -4.70 | 34 | 1.39 | 3.10 |
| 3 | 2.84 | 1 | 0.03 | 0.17 |
| 4 | -4.81 | 34 | 1.03 | 2.07 |
| 5 | -10.45 | 36 | 1.09 | 4.30 |
| 6 | 3.43 | 1 | 0.54 | 1.98 |
| 7 | -13.45 | 36 | 1.48 | -3.41 |
| 8 | 1.22 | 0 | 1.22 | 2.09 |
| 9 | -5.06 | 34 | 1.08 | 2.79 |
| 10 | -3.39 | 33 | 0.48 | -1.59 |
| 11 | -2.75 | 33 | 0.35 | 0.79 |
| 12 | 4.88 | 2 | 1.06 | -2.16 |
| 13 | -0.12 | 32 | 0.12 | -0.57 |
| 14 | -5.34 | 34 | 0.34 | 2.16 |
| 15 | -14.70 | 37 | 0.12 | -2.96 |
| 16 | 34.84 | 12 | 0.10 | 6.95 |
| 17 | 5.67 | 2 | 0.06 | 1.50 |
| 18 | -10.58 | 36 | 1.22 | 3.41 |
| 19 | -2.01 | 33 | 0.82 | 1.12 |
| 20 | -4.29 | 33 | 1.28 | -2.25 |
