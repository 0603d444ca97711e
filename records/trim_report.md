# Trim report

This record is written by `tclsh scripts/trim_report.tcl record build/signoff/shim_rail/spec/trim records/trim_report.md "signoff run signoff/shim_rail.toml" 20` at revision b8d5cb4. It reads the 20 mismatch samples that `signoff run signoff/shim_rail.toml` left in `build/signoff/shim_rail/spec/trim`, one trim bench log per sample.

Each sample was trimmed at tt and then measured with its code held at four supplies and temperatures. The untrimmed and held offsets are signed readings of V(IFP) - V(IFN), and the trimmed offset is absolute. Sigma is the sample standard deviation, divided by N - 1.

## Figures

| Figure | Value | Sample |
|---|---|---|
| untrimmed offset mean (mV) | -1.42 | |
| untrimmed offset sigma (mV) | 8.15 | |
| worst untrimmed offset (mV) | -20.13 | 14 |
| worst trimmed offset (mV) | 1.34 | 4 |
| worst held offset (mV) | 4.01 at 1.08 V and 85 C | 14 |
| codes with TRIM5 set | 10 of 20 | |
| largest magnitude | 7 | 14 |
| codes in range | 20 of 20 | |

## Samples

| Sample | Untrimmed (mV) | Code | Trimmed (mV) | Worst held (mV) |
|---|---|---|---|---|
| 1 | 1.68 | 1 | 1.19 | -2.34 |
| 2 | -5.09 | 34 | 0.82 | 2.06 |
| 3 | 5.81 | 2 | 0.24 | 0.67 |
| 4 | 7.42 | 3 | 1.34 | -2.76 |
| 5 | 1.90 | 1 | 0.89 | -1.50 |
| 6 | -14.37 | 37 | 0.24 | -2.83 |
| 7 | 14.88 | 5 | 0.03 | 3.15 |
| 8 | 2.24 | 1 | 0.68 | -1.30 |
| 9 | 2.48 | 1 | 0.50 | -1.41 |
| 10 | -11.30 | 36 | 0.13 | 1.92 |
| 11 | -4.98 | 34 | 0.85 | 2.11 |
| 12 | 5.43 | 2 | 0.16 | -1.49 |
| 13 | 3.72 | 1 | 0.84 | 1.16 |
| 14 | -20.13 | 39 | 0.58 | 4.01 |
| 15 | -0.81 | 32 | 0.81 | -1.27 |
| 16 | -8.15 | 35 | 0.15 | 2.18 |
| 17 | -8.34 | 35 | 0.11 | 1.86 |
| 18 | 1.23 | 0 | 1.23 | 1.46 |
| 19 | -0.37 | 32 | 0.37 | -0.90 |
| 20 | -1.57 | 33 | 1.18 | 1.30 |
