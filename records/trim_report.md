# Trim report

This record is written by `tclsh scripts/trim_report.tcl record build/signoff/shim_rail/spec/trim records/trim_report.md "signoff run signoff/shim_rail.toml" 20` at revision 8d7b239. It reads the 20 mismatch samples that `signoff run signoff/shim_rail.toml` left in `build/signoff/shim_rail/spec/trim`, one trim bench log per sample.

Each sample was trimmed at tt and then measured with its code held at four supplies and temperatures. The untrimmed and held offsets are signed readings of V(IFP) - V(IFN), and the trimmed offset is absolute. Sigma is the sample standard deviation, divided by N - 1.

## Figures

| Figure | Value | Sample |
|---|---|---|
| untrimmed offset mean (mV) | 1.91 | |
| untrimmed offset sigma (mV) | 9.01 | |
| worst untrimmed offset (mV) | 17.95 | 7 |
| worst trimmed offset (mV) | 1.56 | 10 |
| worst held offset (mV) | 4.68 at 1.08 V and 85 C | 12 |
| codes with TRIM5 set | 7 of 20 | |
| largest magnitude | 6 | 7 |
| codes in range | 20 of 20 | |

## Samples

| Sample | Untrimmed (mV) | Code | Trimmed (mV) | Worst held (mV) |
|---|---|---|---|---|
| 1 | 5.69 | 2 | 0.29 | -0.78 |
| 2 | 3.34 | 1 | 0.40 | 0.73 |
| 3 | 7.00 | 2 | 1.26 | 2.84 |
| 4 | -2.32 | 33 | 0.50 | 1.01 |
| 5 | 8.86 | 3 | 0.30 | 1.58 |
| 6 | -8.86 | 35 | 0.43 | -2.31 |
| 7 | 17.95 | 6 | 0.17 | 3.09 |
| 8 | -4.75 | 34 | 0.52 | 1.62 |
| 9 | -11.34 | 36 | 0.29 | 2.63 |
| 10 | 7.53 | 2 | 1.56 | 1.93 |
| 11 | -2.59 | 33 | 0.18 | 0.65 |
| 12 | -16.15 | 38 | 1.38 | 4.68 |
| 13 | 13.66 | 5 | 0.87 | -3.53 |
| 14 | 2.96 | 1 | 0.15 | 1.27 |
| 15 | 2.83 | 1 | 0.07 | -0.30 |
| 16 | 8.51 | 3 | 0.13 | 1.64 |
| 17 | 1.42 | 0 | 1.42 | 1.85 |
| 18 | 3.86 | 1 | 0.98 | 1.30 |
| 19 | -11.33 | 36 | 0.00 | 1.41 |
| 20 | 11.96 | 4 | 0.25 | 1.97 |
